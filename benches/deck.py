# ==============================================================================
# deck.py   Deck assembly and ngspice runs for command benches
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Control lines that set the code drivers vb0 to vb5 (bit 0 first) from the
# vector rest, which they use up; the deck defines supply. A bench writes
# {code_bits} where they go.
CODE_BITS = """foreach index 0 1 2 3 4 5
  let level = (rest - 2*floor(rest/2))*supply
  let rest = floor(rest/2)
  alter vb$index dc = $&level
end"""


def subcircuits(text):
    """Names and bodies of the .subckt blocks in a SPICE text."""
    pattern = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*$", re.I | re.M | re.S)
    return {match.group(1).lower(): match.group(0) for match in pattern.finditer(text)}


def without_includes(path):
    return "\n".join(line for line in Path(path).read_text().splitlines()
                     if not line.lower().startswith(".include"))


def assemble(title, sources, bench, kit_cells=("sg13g2_buf_1", "sg13g2_buf_2")):
    """A deck of the corner header and netlist that signoff gives, the kit
    cells that the netlist lacks, the project's upper levels (sources, with
    their includes dropped) and the bench text."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    defined = subcircuits(Path(netlist).read_text())
    kit = subcircuits(KIT_CELLS.read_text())
    cells = [kit[name] for name in kit_cells if name not in defined]
    levels = [without_includes(ROOT / source) for source in sources]
    text = "\n".join([title, f".include {header}", f".include {netlist}", *cells, *levels, bench])
    return text.replace("$ROOT", str(ROOT))


# Supply, bias, the 2 pF ADC loads, and the kit buffers that drive code, cal
# and strobe from the sources vb0 to vb5, vcal and vstb. A bench writes
# {supply}, {drivers} or {selector}, {rf_source}, {trip_comparator} and
# {trip_search} where they go.
SUPPLY = """* ------------------------------------------------------------------------------
* Supply, bias and loads
* ------------------------------------------------------------------------------

Vdd     vdd 0 {vdd}
Ibias   0 ibias 10u
Ribias  ibias 0 1meg
Cibias  ibias 0 1p
Xloadp  outp 0 cap_cmim w=36.5u l=36.5u
Xloadn  outn 0 cap_cmim w=36.5u l=36.5u"""

DRIVERS = """* ------------------------------------------------------------------------------
* Code, cal and strobe through kit buffers
* ------------------------------------------------------------------------------

Vb0     b0  0 0
Vb1     b1  0 0
Vb2     b2  0 0
Vb3     b3  0 0
Vb4     b4  0 0
Vb5     b5  0 {vdd}
Vcal    bc  0 {cal_level}
Vstb    bs  0 0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd 0                                              drivers"""

# The same buffers driven from B-sources of one node, select, which the deck
# drives: at select s, code s and cal high for s below 64, code s - 64 and cal
# low above. Between two whole values each bit moves linearly from one code's
# level to the next, so that a ramp of select gives the bits edges.
SELECTOR = """* ------------------------------------------------------------------------------
* Code and cal through kit buffers, selected by select
* ------------------------------------------------------------------------------

.func bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func level(x, w) {(1 - x + floor(x))*bit(floor(x), w) + (x - floor(x))*bit(floor(x) + 1, w)}
Bb0     b0  0 v = {vdd}*level(v(select), 1)
Bb1     b1  0 v = {vdd}*level(v(select), 2)
Bb2     b2  0 v = {vdd}*level(v(select), 4)
Bb3     b3  0 v = {vdd}*level(v(select), 8)
Bb4     b4  0 v = {vdd}*level(v(select), 16)
Bb5     b5  0 v = {vdd}*level(v(select), 32)
Bcal    bc  0 v = {vdd}*(1 - bit(floor(v(select) + 0.5), 64))
Vstb    bs  0 0
Xdrv    b0 b1 b2 b3 b4 b5 bc bs code0 code1 code2 code3 code4 code5
+       cal strobe vdd 0                                              drivers"""

RF_SOURCE = """Vrfp    srcp 0 dc 0 sin(0 0 79e9)
Vrfn    srcn 0 dc 0 sin(0 0 79e9)
Rsrcp   srcp rfp 50
Rsrcn   srcn rfn 50"""


# A second StrongARM on its own inputs, and the bisection of its trip point at
# the common mode held in the vector common; the deck defines half, low, high,
# middle, count and trip in the constant plot, and trip_deck sets the clock
# edge, the span, the decisions and the run length.
TRIP_COMPARATOR = """* ------------------------------------------------------------------------------
* Second comparator for the trip point
* ------------------------------------------------------------------------------

Vcm2    cm2 0 0.4
Voff2   inp2 cm2 0
Rcm2    cm2 inn2 1
Vclk2   clks2 0 pulse(0 {vdd} {trip_delay} 1n 1n 49n 100n)
Xdclk2  clk2 clks2 vdd 0 sg13g2_buf_2
Xcmp2   inp2 inn2 clk2 q2 qb2 vdd 0                                   strongarm"""

TRIP_SEARCH = """* ------------------------------------------------------------------------------
* Comparator trip point by bisection, at the outputs' common mode
* ------------------------------------------------------------------------------

* One decision a run, at a 25 ps step limit. With longer steps the latch's
* regeneration from a small imbalance is lost, and the trip moves by up to
* 11 mV (trip.sp).
alter vcm2 dc = $&common
let low = -{trip_span}
let high = {trip_span}
let count = 0
while count < {trip_decisions}
  let middle = (low + high)/2
  alter voff2 dc = $&middle
  tran 1n {trip_stop} 0 25p
  if v(q2)[length(time)-1] gt half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let trip = (low + high)/2"""


# The comparator alone at the calibration common mode, for the benches that
# read its trip point outside the channel deck. Its instance draws its own
# mismatch there.
TRIP_DECK = """
Vdd     vdd 0 {vdd}

{trip_comparator}

.option reltol=1e-5 vntol=1e-8 abstol=1e-12 method=gear{options}

.control
set num_threads=1
let supply = @vdd[dc]
let half = supply/2
let common = {common}
let low = 0
let high = 0
let middle = 0
let count = 0
let trip = 0

{trip_search}
echo "trip $&trip" > trip.txt
quit
.endc
.end
"""


def expand(text, cal_level="0"):
    """text with the shared bench parts and code-bit lines put in; cal is
    driven at cal_level."""
    for key, part in (("{supply}", SUPPLY), ("{drivers}", DRIVERS), ("{selector}", SELECTOR),
                      ("{rf_source}", RF_SOURCE),
                      ("{trip_comparator}", TRIP_COMPARATOR), ("{trip_search}", TRIP_SEARCH),
                      ("{code_bits}", CODE_BITS)):
        text = text.replace(key, part)
    return text.replace("{cal_level}", cal_level)


def typical_header(title, seed=None):
    """Title and typical-corner lines (27 C, 1.2 V) for a deck run outside
    signoff; with a seed, the kit's mismatch libraries and that seed."""
    models = KIT / "libs.tech/ngspice/models"
    suffix = "" if seed is None else "_mismatch"
    lines = [title] + [f".lib {models}/{library}.lib {corner}{suffix}" for library, corner in (
        ("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"),
        ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ"))]
    lines.append(f".lib {models}/cornerDIO.lib dio_tt")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [".temp 27", ".param vdd=1.2", f".include {KIT_CELLS}"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    """Run one deck in folder with ngspice; exit on any error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = Path(folder) / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).splitlines()
    failed = [line for line in output
              if line.lstrip().lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        sys.exit(f"ngspice failed on {name} with code {result.returncode}; see {log}")


def write_spiceinit(folder):
    """The .spiceinit that a deck run outside signoff needs: the kit's OSDI
    models, and no model check."""
    osdi = KIT / "libs.tech/ngspice/osdi"
    (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))


def trip_deck(common, options="", span=20e-3, decisions=12, delay=5e-9, stop=30e-9):
    """The trip-point deck at input common mode common (V), with options
    added to its .option line: decisions between -span and +span (V), the
    clock rising at delay and each decision read at stop (s)."""
    text = expand(TRIP_DECK.replace("{options}", f" {options}" if options else ""))
    for key, value in (("{common}", common), ("{trip_span}", span), ("{trip_decisions}", decisions),
                       ("{trip_delay}", delay), ("{trip_stop}", stop)):
        text = text.replace(key, f"{value:.9g}")
    return text


def report_cpu():
    """Print the CPU time of this script and of the simulations it waited
    for, in ngspice's own wording, so that the run's log holds it."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"Total CPU time (seconds) = {seconds:.1f}")
