# The amp_loop testbench, run by signoff once for each corner and sample on the netlist it gives

import os
import re
import sys
from pathlib import Path

import yaml

from dinar import ngspice, render

CELL = "amp"
OPENED = "amp_loop"
NODE = "n"
GATE = "ng"
OTA = "ota"
DECK = "loop.sp"
OPENED_FILE = "opened.spice"
SIZES = Path("build") / "sizes.yaml"
FIGURES = ("vcm_v", "pm_deg", "pm_rst_deg", "crossing_mhz", "crossing_rst_mhz", "loop_gain_1mhz")
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


class LoopError(Exception):
    pass


def _lines(text):
    """Netlist lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit(text, name):
    """The lines of .subckt name up to its .ends."""
    lines = _lines(text)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise LoopError(f"no .subckt {name} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f".subckt {name} has no .ends")
    return lines[start:end + 1]


def _open_line(line):
    """The line with the OTA's negative input moved from n to the gate port, and whether it moved."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return line, False
    nodes = [word for word in words[1:] if "=" not in word]
    model = nodes[-1] if nodes else ""
    # the ota placed whole, in the schematic: inp inn out bias vdd vss
    if model == OTA:
        if words[2] != NODE:
            raise LoopError(f"the ota's negative input is on {words[2]}, not {NODE}: {line.strip()}")
        return " ".join([words[0], words[1], GATE] + words[3:]), True
    # a transistor of the flat extraction: drain gate source body
    if MOS.match(model) and len(nodes) >= 5 and nodes[1] == NODE:
        return " ".join([words[0], words[1], GATE] + words[3:]), True
    return line, False


def opened(text):
    """The amp subcircuit of the netlist as amp_loop, with n and the OTA's negative input as two more ports.

    The copy is the netlist's own amp, extracted or schematic, so the loop is broken exactly at the gate
    and every parasitic of the network stays in place.
    """
    lines = subcircuit(text, CELL)
    header = lines[0].split()
    if NODE in header[2:] or GATE in header[2:]:
        raise LoopError(f"amp already has a port named {NODE} or {GATE}")
    result = [" ".join([".subckt", OPENED] + header[2:] + [NODE, GATE])]
    moved = 0
    for line in lines[1:-1]:
        line, changed = _open_line(line)
        moved += changed
        result.append(line)
    if not moved:
        raise LoopError(f"no OTA input is on {NODE} in amp, so the loop can't be opened there")
    result.append(f".ends {OPENED}")
    return "\n".join(result) + "\n", moved


def figures(log):
    """The figures that the deck prints as 'name = number'."""
    found = {}
    for name in FIGURES:
        printed = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if not printed:
            raise LoopError(f"the run printed no {name}")
        try:
            found[name] = float(printed[-1])
        except ValueError:
            raise LoopError(f"{name} = {printed[-1]} is no number") from None
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        text = netlist.read_text()
        sizes = yaml.safe_load(SIZES.read_text())
        corner = sizes["amp"]["corners"][os.environ["SIGNOFF_CORNER"]]
        loop, moved = opened(text)
        (folder / OPENED_FILE).write_text(f"* amp opened at the OTA's negative input, {moved} devices moved\n" + loop)
        render.render("amp/loop.sp.j2", folder / DECK, sizes=sizes, header=os.environ["SIGNOFF_HEADER"],
                      netlist=str(netlist), opened=OPENED_FILE, bus_v=corner["bus_v"])
        found = figures(ngspice.run(folder, DECK))
    except (OSError, KeyError, LoopError, ngspice.NgspiceError) as error:
        print(f"amp_loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
