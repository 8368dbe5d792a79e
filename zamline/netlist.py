"""Netlist one xschem leaf as a SPICE subcircuit with the parameters of its symbol."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/xschemrc")


def symbol_parameters(symbol):
    """The template of a leaf's symbol, less its instance name, as SPICE parameter text."""
    symbol = Path(symbol)
    if not symbol.exists():
        return ""
    text = symbol.read_text()
    match = re.search(r'template="([^"]*)"', text)
    if not match:
        return ""
    pairs = re.findall(r"(\w+)=(\S+)", match[1])
    return " ".join(f"{name}={value}" for name, value in pairs if name != "name")


def netlist(schematic, output):
    schematic, output = Path(schematic).resolve(), Path(output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "raw.spice"
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                        "--tcl", "set top_is_subckt 1; set undo_type memory",
                        "-o", folder, "-N", raw.name, str(schematic)],
                       check=True, cwd=folder, stdout=subprocess.DEVNULL)
        text = raw.read_text()
    name = schematic.stem
    header = re.search(rf"(?m)^\.subckt {re.escape(name)}\b.*$", text)
    if not header:
        sys.exit(f"{schematic}: xschem wrote no .subckt {name}")

    # Subcircuit parameters come from the symbol, which xschem leaves off a top-level .subckt.
    parameters = symbol_parameters(schematic.with_suffix(".sym"))
    if parameters:
        text = text[:header.end()] + " " + parameters + text[header.end():]
    output.write_text(f"* {name}: netlisted by zamline.netlist from {schematic.name}\n" + text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m zamline.netlist CELL.sch OUT.spice")
    netlist(sys.argv[1], sys.argv[2])
