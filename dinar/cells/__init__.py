"""The readout's cells, one folder each, with their netlist, layout and testbench templates."""

from pathlib import Path

FOLDER = Path(__file__).resolve().parent

# in build order, every cell after the cells it holds
CELLS = ("input_pair", "ota", "amp", "wake", "bias")
# the cells that each one places
SUBCELLS = {"ota": ("input_pair",), "amp": ("ota",)}

NETLIST = "netlist.spice.j2"
LAYOUT = "layout.tcl.j2"
BENCHES = "benches"
# shared Magic procedures, sourced by every layout script
MAGIC_HELPERS = "magic.tcl"


class CellError(Exception):
    pass


class SizeError(Exception):
    pass


def folder(cell):
    if cell not in CELLS:
        raise CellError(f"no cell {cell!r}; the cells are {', '.join(CELLS)}")
    return FOLDER / cell


def drawn():
    """The cells that have a layout script, in build order."""
    return [cell for cell in CELLS if (folder(cell) / LAYOUT).is_file()]


def templates(cell):
    """Template names of one cell, relative to the cells folder: netlist, layout or None, benches."""
    base = folder(cell)
    layout = f"{cell}/{LAYOUT}" if (base / LAYOUT).is_file() else None
    benches = sorted(f"{cell}/{BENCHES}/{path.name}" for path in (base / BENCHES).glob("*.sp.j2"))
    return f"{cell}/{NETLIST}", layout, benches


def make_rules():
    """Make rules that draw every subcell before the cell that places it."""
    rules = []
    for cell in drawn():
        placed = [f"build/gds/{sub}.gds" for sub in SUBCELLS.get(cell, ()) if sub in drawn()]
        if placed:
            rules.append(f"build/gds/{cell}.gds: {' '.join(placed)}")
    return rules
