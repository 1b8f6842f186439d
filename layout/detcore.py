# ==============================================================================
# detcore.py   Layout of the matched detector core
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------------------
# Device sizes, as in spice/detcore.sp (um)
# ------------------------------------------------------------------------------

CB_SIDE   = 7.0      # XCb1, XCb2
CE_SIDE   = 17.0     # XCe1, XCe2
CF_SIDE   = 25.8     # XCf, XCfr
RE_W      = 0.5      # XRe*, XReb (rsil)
RE_L      = 3.0
RB_W      = 1.0      # XRb* (rhigh)
RB_L      = 0.58
RO_W      = 1.0      # XRo, XRoa..h (rsil)
RO_L      = 108.0
RS_W      = 2.0      # XRsd, XRsr (rhigh)
RS_L      = 0.73

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

PITCH     = 7.0      # replica HBT pitch
PAIR_X    = 7.0      # Q1 at -PAIR_X, Q2 at +PAIR_X
PAIR_GAP  = 2.0      # between the pair and the first replica
LEAD_X    = 2.0      # emitter leads, either side of the centre line
PLATE_SHIFT = 1.0    # emitter plates back from the leads
LANE      = 2.2      # base and collector lines beside each HBT
RAIL_Y    = -3.33    # substrate rail on the HBT rings
REP_Y     = -4.4     # rep bus, Metal3
DET_Y     = -5.4     # det bus, Metal3
HEAD_Y    = -6.6     # upper heads of Re, Rb, Rsd and Rsr
TRIMR_Y   = -8.8     # trimr bus, Metal3
ROW_PITCH = 2.4      # load array
MIM_GAP   = 0.6      # MIM to its own Metal5 plate edge
OUT       = "build/layout/detcore.gds"

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("detcore")
library = pya.Library.library_by_name("SG13_dev")

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
PAD_SIZE = [0.4, 0.4, 0.4, 0.4, 0.62, 1.9, 2.0]
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width):
    half = width / 2
    if y1 == y2:
        rect(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        rect(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def stack(x, y, bottom, top_metal):
    low, high = METALS.index(bottom), METALS.index(top_metal)
    for level in range(low, high + 1):
        half = PAD_SIZE[level] / 2
        rect(METALS[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = CUT_SIZE[level] / 2
        rect(CUTS[level], x - half, y - half, x + half, y + half)


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def pcell(name, params, x, y, rotation=0, mirror=False):
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(name), params)
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    top.insert(pya.DCellInstArray(variant, transform))
    return layout.cell(variant)


def um(value):
    return "%gu" % value


def ptap_strip(x1, x2, y):
    rect("Activ", x1, y - 0.25, x2, y + 0.25)
    rect("pSD", x1 - 0.1, y - 0.35, x2 + 0.1, y + 0.35)
    rect("Metal1", x1, y - 0.27, x2, y + 0.27)
    contact_x = x1 + 0.2
    while contact_x + 0.2 <= x2:
        rect("Cont", contact_x, y - 0.08, contact_x + 0.16, y + 0.08)
        contact_x += 0.4

# ------------------------------------------------------------------------------
# HBT row
# ------------------------------------------------------------------------------

# Common centroid: detector pair in the middle, the two replica halves
# mirrored about it, the bias diode and dummies at the ends.
left = ["D", "D", "Q3a", "Q3b", "Q3c", "Q3d", "Q4a", "Q4b", "Q4c", "Q4d"]
right = ["Q4e", "Q4f", "Q4g", "Q4h", "Q3e", "Q3f", "Q3g", "Q3h", "Qb", "D"]
row = []
for index, name in enumerate(reversed(left)):
    row.append((name, -PAIR_X - PAIR_GAP - PITCH * (index + 1)))
row += [("Q1", -PAIR_X), ("Q2", PAIR_X)]
for index, name in enumerate(right):
    row.append((name, PAIR_X + PAIR_GAP + PITCH * (index + 1)))
row.sort(key=lambda item: item[1])
row_left = row[0][1] - 3.35
row_right = row[-1][1] + 3.35

for name, x in row:
    pcell("npn13G2", {"Nx": 1}, x, 0.0, mirror=True)

# Rings at the replica pitch sit closer than the pSD spacing, so their
# implants are joined across each gap.
for (_, x), (_, next_x) in zip(row, row[1:]):
    if next_x - x < 6.7 + 0.31:
        rect("pSD", x + 3.2, -3.78, next_x - 3.2, 3.33)

# substrate contacts on the lower side of every ring
rect("Metal1", row_left, RAIL_Y - 0.27, row_right, RAIL_Y + 0.27)
for name, x in row:
    contact_x = x - 2.95
    while contact_x < x + 2.9:
        rect("Cont", contact_x, RAIL_Y - 0.08, contact_x + 0.16, RAIL_Y + 0.08)
        contact_x += 0.4

# ------------------------------------------------------------------------------
# Columns below the row
# ------------------------------------------------------------------------------

rb_y = HEAD_Y - RB_L - 0.28
re_y = HEAD_Y - RE_L - 0.2
rb_low = rb_y - 0.28
re_low = re_y - 0.2
vss_y = re_low

lines = {}
for name, x in row:
    side = -1 if x < 0 else 1
    base_x, collector_x = x + side * LANE, x - side * LANE

    # dummies: base, emitter and collector on one Metal1 plate to the rail
    if name == "D":
        rect("Metal1", x - 0.975, -1.26, x + 0.975, 1.26)
        rect("Metal1", x - 0.3, RAIL_Y, x + 0.3, -1.0)
        continue

    # base and collector pads out to their lanes
    rect("Metal1", base_x + side * 0.25, 0.97, x + side * 0.9, 1.31)
    stack(base_x, 1.14, "Metal1", "Metal2")
    lines[name] = (base_x, x, collector_x)

    # the bias diode joins its collector to the base lane
    if name == "Qb":
        rect("Metal1", base_x - 0.25, -1.30, base_x + 0.25, 1.31)
        rect("Metal1", x + side * 0.9, -1.30, base_x + side * 0.25, -0.96)
        wire("Metal2", base_x, 1.14, base_x, HEAD_Y, 0.3)
        wire("Metal2", x, 0.0, x, HEAD_Y, 0.3)
        pcell("rsil", {"w": um(RE_W), "l": um(RE_L)}, x - RE_W / 2, re_y)
        stack(x, HEAD_Y, "Metal1", "Metal2")
        continue

    rect("Metal1", collector_x - side * 0.25, -1.30, x - side * 0.9, -0.96)
    stack(collector_x, -1.13, "Metal1", "Metal2")

    # emitter line and resistor
    wire("Metal2", x, 0.0, x, HEAD_Y, 0.3)
    pcell("rsil", {"w": um(RE_W), "l": um(RE_L)}, x - RE_W / 2, re_y)
    stack(x, HEAD_Y, "Metal1", "Metal2")

    # base line and resistor
    wire("Metal2", base_x, 1.14, base_x, HEAD_Y, 0.3)
    pcell("rhigh", {"w": um(RB_W), "l": um(RB_L)}, base_x - RB_W / 2, rb_y)
    stack(base_x, HEAD_Y, "Metal1", "Metal2")

    # collector to its bus
    if name in ("Q1", "Q2"):
        wire("Metal2", collector_x, -1.13, collector_x, DET_Y, 0.3)
        stack(collector_x, DET_Y, "Metal2", "Metal3")
        stack(base_x, rb_low, "Metal1", "Metal4")
    else:
        wire("Metal2", collector_x, -1.13, collector_x, REP_Y, 0.3)
        stack(collector_x, REP_Y, "Metal2", "Metal3")
        stack(base_x, rb_low, "Metal1", "Metal3")
        wire("Metal3", base_x, rb_low, base_x, TRIMR_Y, 0.4)

replica_lanes = [lines[name][2] for name in lines if name.startswith("Q3") or name.startswith("Q4")]
rep_right = RO_L / 2 + 3.5
det_right = RO_L / 2 + 1.8
det_left = row_left + 1.5
wire("Metal3", min(replica_lanes), REP_Y, max(replica_lanes + [rep_right]), REP_Y, 0.4)
wire("Metal3", det_left, DET_Y, det_right, DET_Y, 0.4)

# ------------------------------------------------------------------------------
# Bias: diode, trim resistors and trim buses
# ------------------------------------------------------------------------------

bias_x = dict(row)["Qb"]
ibc_x = lines["Qb"][0]
rsr_x = bias_x + 4.5
rsd_x = bias_x + 8.0
rs_y = HEAD_Y - RS_L - 0.28
rs_low = rs_y - 0.28
pcell("rhigh", {"w": um(RS_W), "l": um(RS_L)}, rsr_x - RS_W / 2, rs_y)
pcell("rhigh", {"w": um(RS_W), "l": um(RS_L)}, rsd_x - RS_W / 2, rs_y)
wire("Metal2", ibc_x, HEAD_Y, rsd_x, HEAD_Y, 0.3)
for x in (rsr_x, rsd_x):
    stack(x, HEAD_Y, "Metal1", "Metal2")

stack(rsr_x, rs_low, "Metal1", "Metal3")
wire("Metal3", rsr_x, rs_low, rsr_x, TRIMR_Y, 0.4)
trimr_lanes = [lines[name][0] for name in lines if name[:2] in ("Q3", "Q4")]
wire("Metal3", min(trimr_lanes), TRIMR_Y, rsr_x, TRIMR_Y, 0.4)

stack(rsd_x, rs_low, "Metal1", "Metal4")
wire("Metal4", lines["Q1"][0], rb_low, rsd_x, rb_low, 0.4)

# ------------------------------------------------------------------------------
# Emitter resistors to vss, substrate ties
# ------------------------------------------------------------------------------

wire("Metal1", row_left, vss_y, row_right, vss_y, 0.4)
strip_y = vss_y - 1.2
ptap_strip(row_left, row_right, strip_y)
for x in (row_left + 0.3, row_right - 0.3):
    wire("Metal1", x, RAIL_Y, x, strip_y, 0.6)

# ------------------------------------------------------------------------------
# Load array
# ------------------------------------------------------------------------------

# XRo in the middle of the eight replica copies; all identical straight units
load_names = ["XRoa", "XRob", "XRoc", "XRod", "XRo", "XRoe", "XRof", "XRog", "XRoh"]
load_top = strip_y - 2.5
load_east = RO_L / 2
load_west = -RO_L / 2
head_east = load_east + 0.2
head_west = load_west - 0.2
rep_bar = load_east + 0.95
load_rows = []
for index, name in enumerate(load_names):
    y = load_top - ROW_PITCH * index
    pcell("rsil", {"w": um(RO_W), "l": um(RO_L)}, load_east, y, rotation=90)
    centre = y + RO_W / 2
    load_rows.append((name, centre))
    if name != "XRo":
        rect("Metal1", head_east - 0.13, centre - 0.48, rep_bar + 0.3, centre + 0.48)
        stack(rep_bar, centre, "Metal1", "Metal2")
    else:
        det_row = centre
        stack(head_east, centre, "Metal1", "Metal5")
        wire("Metal5", head_east, centre, det_right, centre, 0.6)
load_bottom = load_rows[-1][1]

# vdd on the west heads, rep bar on the east heads
rect("Metal1", head_west - 0.3, load_bottom - 0.48, head_west + 0.13, load_top + RO_W / 2 + 0.48)
wire("Metal2", rep_bar, load_rows[0][1], rep_bar, load_bottom, 0.3)
wire("Metal2", rep_bar, load_rows[0][1], rep_right, load_rows[0][1], 0.4)
stack(rep_right, load_rows[0][1], "Metal2", "Metal5")
stack(rep_right, REP_Y, "Metal3", "Metal5")
stack(det_right, DET_Y, "Metal3", "Metal5")
wire("Metal5", det_right, DET_Y, det_right, det_row, 0.6)

# ------------------------------------------------------------------------------
# RF bypass capacitors
# ------------------------------------------------------------------------------

bypass_top = load_bottom - 4.0
bypass_y = bypass_top - CF_SIDE
cf_x = -load_east + 1.0
cfr_x = load_east - 1.0 - CF_SIDE
pcell("cmim", {"w": um(CF_SIDE), "l": um(CF_SIDE)}, cf_x, bypass_y)
pcell("cmim", {"w": um(CF_SIDE), "l": um(CF_SIDE)}, cfr_x, bypass_y)

# bottom plates to a tie strip above them
tie_y = bypass_top + MIM_GAP + 1.0
ptap_strip(row_left, row_right, tie_y)
for x in (row_left + 0.3, row_right - 0.3):
    wire("Metal1", x, strip_y, x, tie_y, 0.6)
for plate_x in (cf_x, cfr_x):
    rect("Metal5", plate_x - MIM_GAP, bypass_top, plate_x + CF_SIDE + MIM_GAP, tie_y + 0.3)
    x = plate_x + 1.0
    while x < plate_x + CF_SIDE:
        stack(x, tie_y, "Metal1", "Metal5")
        x += 2.0

# det down the west side to XCf, rep down the east side to XCfr
det_west = row_left + 1.5
stack(det_west, DET_Y, "Metal3", "Metal5")
strap_y = bypass_top - 2.0
wire("Metal5", det_west, DET_Y, det_west, strap_y, 0.6)
stack(det_west, strap_y, "Metal5", "TopMetal1")
wire("TopMetal1", det_west, strap_y, cf_x + 2.0, strap_y, 1.64)
wire("Metal5", rep_right, REP_Y, rep_right, strap_y, 0.6)
stack(rep_right, strap_y, "Metal5", "TopMetal1")
wire("TopMetal1", rep_right, strap_y, cfr_x + CF_SIDE - 2.0, strap_y, 1.64)

# ------------------------------------------------------------------------------
# Coupling capacitors
# ------------------------------------------------------------------------------

# Each side stacks its base cap over its HBT and the other HBT's emitter cap
# above that, so the two top plates of one input join on TopMetal1 with no
# feed line. The emitter leads run down the centre gap on Metal5 and cross
# once, e1 dropping to Metal4 under e2.
plate_y = 3.5 + MIM_GAP
ce_y = plate_y + CB_SIDE + 3 * MIM_GAP
for side, base_name in ((-1, "Q1"), (1, "Q2")):
    base_x = lines[base_name][0]
    pcell("cmim", {"w": um(CB_SIDE), "l": um(CB_SIDE)}, side * PAIR_X - CB_SIDE / 2, plate_y)
    stack(base_x, 1.14, "Metal2", "Metal5")
    wire("Metal5", base_x, 1.14, base_x, plate_y - MIM_GAP, 0.6)

    lead_x = side * LEAD_X
    ce_x = side * (LEAD_X + 0.3 + PLATE_SHIFT + MIM_GAP) - (CE_SIDE if side < 0 else 0)
    pcell("cmim", {"w": um(CE_SIDE), "l": um(CE_SIDE)}, ce_x, ce_y)
    rect("Metal5", lead_x - 0.3 * side, ce_y - MIM_GAP, side * (LEAD_X + 0.3 + PLATE_SHIFT + 0.1), ce_y)

    # top plates of one input joined across the plate gap
    bridge_x = side * PAIR_X
    wire("TopMetal1", bridge_x, plate_y + CB_SIDE - 1.0, bridge_x, ce_y + 1.0, 1.9)

# e2 from the left stack to Q2 on Metal5
wire("Metal5", -LEAD_X, ce_y - MIM_GAP, -LEAD_X, 0.4, 0.6)
wire("Metal5", -LEAD_X, 0.4, PAIR_X, 0.4, 0.5)
stack(PAIR_X, 0.4, "Metal2", "Metal5")

# e1 from the right stack to Q1, on Metal4 below the crossing
wire("Metal5", LEAD_X, ce_y - MIM_GAP, LEAD_X, 1.3, 0.6)
stack(LEAD_X, 1.3, "Metal4", "Metal5")
wire("Metal4", LEAD_X, 1.3, LEAD_X, -0.4, 0.5)
wire("Metal4", LEAD_X, -0.4, -PAIR_X, -0.4, 0.5)
stack(-PAIR_X, -0.4, "Metal2", "Metal4")

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("TopMetal1", "rfp", -PAIR_X, plate_y + CB_SIDE + MIM_GAP)
label("TopMetal1", "rfn", PAIR_X, plate_y + CB_SIDE + MIM_GAP)
label("Metal3", "det", 0.0, DET_Y)
label("Metal3", "rep", min(replica_lanes), REP_Y)
label("Metal4", "trimd", 0.0, rb_low)
label("Metal3", "trimr", min(trimr_lanes), TRIMR_Y)
label("Metal2", "ibc", ibc_x, -3.0)
label("Metal1", "vdd", head_west - 0.1, load_top)
label("Metal1", "vss", row_left + 0.3, RAIL_Y)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
