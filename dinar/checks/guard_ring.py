"""Guard-ring rule for the input pair, on its own or placed in a larger cell.

Every gate of the pair (GatPoly over Activ) must lie in a hole of the merged p-tap (Activ with pSD),
in a hole of the Metal1 over that p-tap, and in a hole of the part of that Metal1 that is contacted.
The Metal1 must also be the polygon that carries the vss label. We work on the flattened, merged
layers, so the ring and the strips between rows may be drawn in any number of pieces.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
METAL1_NUMBER = 8
GDS_HEADER = b"\x00\x06\x00\x02"

# Every contact is grown by half this gap, so a longer stretch of ring without
# contacts opens the contacted ring just as a cut in the metal would.
CONTACT_GAP_UM = 1.0
SHOWN = 5


@dataclass
class Result:
    passed: bool
    messages: list = field(default_factory=list)


def _fail(message):
    return Result(False, [message])


def _region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _placements(layout, cell, target, trans=None):
    """Every transformation that places the cell target in cell, arrays included."""
    trans = trans or db.ICplxTrans()
    if cell.cell_index() == target.cell_index():
        yield trans
        return
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for each in instance.cell_inst.each_cplx_trans():
            yield from _placements(layout, child, target, trans * each)


def _gates(layout, top, within):
    """GatPoly over Activ of within, wherever it is placed in top."""
    placed = layout.cell(within)
    local = _region(layout, placed, GATPOLY) & _region(layout, placed, ACTIV)
    gates = db.Region()
    for trans in _placements(layout, top, placed):
        gates += local.transformed(trans)
    return gates


def _vss_labels(layout, top):
    on_metal1 = db.Texts()
    elsewhere = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        texts = db.Texts(top.begin_shapes_rec(index)).with_text("vss", False)
        if texts.is_empty():
            continue
        if info.layer == METAL1_NUMBER:
            on_metal1 += texts
        else:
            elsewhere.append(f"{info.layer}/{info.datatype}")
    return on_metal1, elsewhere


def _where(gates, dbu):
    places = []
    ordered = sorted(gates.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    for polygon in ordered[:SHOWN]:
        centre = polygon.bbox().center()
        places.append(f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})")
    more = ", ..." if gates.count() > SHOWN else ""
    return ", ".join(places) + more


def check(gds, cell="input_pair", within=None):
    """The rule on cell; with within, only on the gates of that subcell wherever it is placed."""
    path = Path(gds)
    if not path.is_file():
        return _fail(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            return _fail(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return _fail(f"{path}: unreadable GDS ({error})")
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        return _fail(f"{path}: no cell {cell} (cells: {names})")

    within = within or cell
    if layout.cell(within) is None:
        return _fail(f"{path}: no subcell {within} in {cell}")

    # layers
    activ = _region(layout, top, ACTIV)
    gates = _gates(layout, top, within)
    if gates.is_empty():
        return _fail(f"{cell}: no gates (GatPoly over Activ) in {within}")
    tap = activ & _region(layout, top, PSD)
    metal1 = _region(layout, top, METAL1)
    tap_metal = tap & metal1
    reach = round(CONTACT_GAP_UM / 2 / layout.dbu)
    contacted = tap_metal & _region(layout, top, CONT).inside(tap_metal).sized(reach)

    # vss pin
    messages = []
    labels, elsewhere = _vss_labels(layout, top)
    if labels.is_empty():
        found = f" (found on {', '.join(elsewhere)})" if elsewhere else ""
        messages.append(f"{cell}: no vss label on Metal1{found}")
    tied = contacted & metal1.interacting(labels)

    # rings from the outside in
    stages = [
        (tap, "no closed p-tap ring"),
        (tap_metal, "no closed Metal1 over the p-tap ring"),
        (contacted, f"a stretch of ring longer than {CONTACT_GAP_UM:g} um without contacts"),
        (tied, "ring Metal1 not tied to the vss pin"),
    ]
    remaining = gates
    for ring, reason in stages:
        remaining, missed = remaining.split_inside(ring.holes())
        if not missed.is_empty():
            messages.append(f"{cell}: {missed.count()} of {gates.count()} gates with {reason}, "
                            f"at {_where(missed, layout.dbu)} um")

    passed = remaining.count() == gates.count()
    if passed:
        of = f" of {within}" if within != cell else ""
        messages.append(f"{cell}: {gates.count()} gates{of}, each in a closed, contacted p-tap ring tied to vss")
    return Result(passed, messages)
