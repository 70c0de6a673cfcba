import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP_CELL = ROOT / "ip" / "hebrailamp.sp"
WIRE_BLOCK = "hebrailamp_wires"


class NetlistError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise NetlistError(f"{name} is not set")
    return value


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise NetlistError(f"the sign-off netlist holds no subcircuit {name}: the bench's cell must list it")
    return match.group(0)


def amplifier(blocks, directory, required):
    """The sign-off netlist with the top cell's wiring, written beside the run.

    Every required block must be in the netlist and, but for the wire estimates, be made of the
    kit's hv transistors; every cell that the top cell places must be there too.
    """
    text = Path(blocks).read_text()
    for name in required:
        body = subcircuit(text, name)
        if name != WIRE_BLOCK and not re.search(r"^\s*x\S*\s.*\bsg13_hv_[np]mos\b", body, re.MULTILINE | re.IGNORECASE):
            raise NetlistError(f"{name} holds no sg13_hv transistor")
    top = [line for line in TOP_CELL.read_text().splitlines() if not line.lower().startswith(".include")]
    for line in top:
        if line.lower().startswith("x"):
            subcircuit(text, line.split()[-1])
    netlist = Path(directory) / "amplifier.spice"
    netlist.write_text("\n".join(top) + "\n" + text)
    return netlist
