# ==============================================================================
# deck.py   Deck assembly and ngspice runs for command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (Path(folder) / ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
