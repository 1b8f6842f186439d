# ==============================================================================
# deck.py   Deck assembly and ngspice runs for command benches
# ==============================================================================

import os
import re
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


def with_code_bits(text):
    return text.replace("{code_bits}", CODE_BITS)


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
