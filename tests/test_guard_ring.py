import random
import re
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from dinar.checks import guard_ring
from dinar.checks.guard_ring import ACTIV, CONT, CONTACT_GAP_UM, METAL1, PSD

BUILT = Path(__file__).resolve().parents[1] / "build" / "gds" / "input_pair.gds"
SIZES = Path(__file__).resolve().parents[1] / "build" / "sizes.yaml"
METAL1_PIN = (8, 2)
RING_LAYERS = [ACTIV, PSD, CONT, METAL1, METAL1_PIN]
CUT_UM = 0.22


@pytest.fixture
def built():
    assert BUILT.is_file(), f"{BUILT} is missing, run make first"
    return BUILT


def drawn_gates():
    """Gates of the pair and its dummies, and its rows, as dinar size drew it."""
    pair = yaml.safe_load(SIZES.read_text())["input_pair"]
    return 2 * pair["fingers"] + pair["dummy_fingers"], pair["rows"]


def load(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("input_pair")
    top.flatten(-1, True)
    return layout, top


def region(layout, top, layer):
    return db.Region(top.shapes(layout.find_layer(*layer)))


def erase(layout, top, layers, area):
    for layer in layers:
        shapes = top.shapes(layout.find_layer(*layer))
        kept = db.Region(shapes)
        kept = kept.not_interacting(area) if layer == CONT else kept - area
        shapes.clear()
        shapes.insert(kept)


def save(layout, path):
    layout.write(str(path))
    return path


def tap(layout, top):
    return region(layout, top, ACTIV) & region(layout, top, PSD)


def right_side_cut(layout, top, height_um):
    # across the right side of the ring, level with the middle of the first row
    ring = tap(layout, top)
    row = list(ring.holes().each())[0].bbox()
    x = ring.bbox().right
    y = row.center().y
    half = round(0.5 / layout.dbu)
    return db.Region(db.Box(x - half, y, x + half, y + round(height_um / layout.dbu)))


def right_side_contacts(layout, top):
    ring = tap(layout, top)
    side = ring & db.Region(db.Box(ring.bbox().right - round(0.3 / layout.dbu), ring.bbox().bottom,
                                   ring.bbox().right, ring.bbox().top))
    contacts = region(layout, top, CONT).inside(side)
    return sorted(contacts.each(), key=lambda polygon: polygon.bbox().bottom)


# drawn pair

def test_drawn_pair_passes(built):
    result = guard_ring.check(built)
    assert result.passed, result.messages


# cuts

def test_gap_through_all_layers_fails(built, tmp_path):
    layout, top = load(built)
    erase(layout, top, RING_LAYERS, right_side_cut(layout, top, CUT_UM))
    result = guard_ring.check(save(layout, tmp_path / "gap.gds"))
    assert not result.passed
    # the cut opens the ring beside one row of the pair
    gates, rows = drawn_gates()
    expected = f"{gates // rows} of {gates} gates with no closed p-tap ring"
    assert any(expected in line for line in result.messages), result.messages


@pytest.mark.parametrize("layers, reason", [
    ([METAL1, METAL1_PIN], "no closed Metal1"),
    ([ACTIV, PSD], "no closed p-tap ring"),
], ids=["metal1", "ptap"])
def test_cut_of_one_layer_fails(built, tmp_path, layers, reason):
    layout, top = load(built)
    erase(layout, top, layers, right_side_cut(layout, top, CUT_UM))
    result = guard_ring.check(save(layout, tmp_path / "cut.gds"))
    assert not result.passed
    assert any(reason in line for line in result.messages)


@pytest.mark.parametrize("removed, passes", [(2, True), (3, False)])
def test_contact_gap(built, tmp_path, removed, passes):
    layout, top = load(built)
    contacts = right_side_contacts(layout, top)
    middle = len(contacts) // 8
    gone = contacts[middle:middle + removed]
    gap = (contacts[middle + removed].bbox().bottom - contacts[middle - 1].bbox().top) * layout.dbu
    assert (gap <= CONTACT_GAP_UM) == passes
    erase(layout, top, [CONT], db.Region(gone))
    result = guard_ring.check(save(layout, tmp_path / "contacts.gds"))
    assert result.passed == passes, result.messages
    assert passes or any("without contacts" in line for line in result.messages)


def test_no_ring_fails(built, tmp_path):
    layout, top = load(built)
    erase(layout, top, RING_LAYERS, tap(layout, top))
    result = guard_ring.check(save(layout, tmp_path / "bare.gds"))
    assert not result.passed
    gates, _ = drawn_gates()
    assert any(f"{gates} of {gates} gates with no closed p-tap ring" in line for line in result.messages)


def test_vss_label_missing_fails(built, tmp_path):
    layout, top = load(built)
    top.shapes(layout.find_layer(8, 25)).clear()
    result = guard_ring.check(save(layout, tmp_path / "unlabelled.gds"))
    assert not result.passed
    assert any("no vss label" in line for line in result.messages)


# bad inputs

def test_missing_gds_fails(tmp_path):
    result = guard_ring.check(tmp_path / "absent.gds")
    assert not result.passed
    assert "no such GDS file" in result.messages[0]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    result = guard_ring.check(path)
    assert not result.passed
    assert "not a GDS file" in result.messages[0]


def test_garbled_after_header_fails(tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + random.Random(2).randbytes(4096))
    result = guard_ring.check(path)
    assert not result.passed
    assert "unreadable GDS" in result.messages[0]


def test_gds_without_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    result = guard_ring.check(save(layout, tmp_path / "other.gds"))
    assert not result.passed
    assert "no cell input_pair" in result.messages[0]


# the pair placed in a larger cell

def wrapped(pair_layout, pair_top, path, places=((0, 0),), stray=True):
    """A cell ota that places the pair, with a bare gate of its own outside the ring."""
    layout = db.Layout()
    layout.dbu = pair_layout.dbu
    placed = layout.create_cell("input_pair")
    for index in pair_layout.layer_indexes():
        info = pair_layout.get_info(index)
        placed.shapes(layout.layer(info)).insert(pair_top.shapes(index))
    top = layout.create_cell("ota")
    for x_um, y_um in places:
        top.insert(db.CellInstArray(placed.cell_index(), db.Trans(db.Vector(round(x_um / layout.dbu), round(y_um / layout.dbu)))))
    if stray:
        box = db.Box(-20000, -20000, -19000, -18000)
        top.shapes(layout.layer(*ACTIV)).insert(box)
        top.shapes(layout.layer(5, 0)).insert(db.Box(-19600, -20100, -19400, -17900))
    return save(layout, path)


def test_placed_pair_passes(built, tmp_path):
    layout, top = load(built)
    gds = wrapped(layout, top, tmp_path / "ota.gds", places=((0, 0), (300, 40)))
    result = guard_ring.check(gds, cell="ota", within="input_pair")
    count, _ = drawn_gates()
    assert result.passed, result.messages
    assert f"ota: {2 * count} gates of input_pair" in result.messages[0]


def test_placed_pair_without_within_counts_the_stray_gate(built, tmp_path):
    layout, top = load(built)
    gds = wrapped(layout, top, tmp_path / "ota.gds")
    result = guard_ring.check(gds, cell="ota")
    assert not result.passed
    assert "1 of" in result.messages[0]


def test_placed_pair_with_a_cut_fails_where_it_is_placed(built, tmp_path):
    layout, top = load(built)
    erase(layout, top, RING_LAYERS, right_side_cut(layout, top, CUT_UM))
    gds = wrapped(layout, top, tmp_path / "ota.gds", places=((1000, 0),), stray=False)
    result = guard_ring.check(gds, cell="ota", within="input_pair")
    assert not result.passed
    assert "no closed p-tap ring" in result.messages[0]
    # every place it names lies in the shifted copy
    xs = [float(x) for x in re.findall(r"\((-?[0-9.]+),", result.messages[0])]
    assert xs and min(xs) > 1000, result.messages[0]


def test_missing_subcell_fails(built, tmp_path):
    layout, top = load(built)
    gds = wrapped(layout, top, tmp_path / "ota.gds")
    result = guard_ring.check(gds, cell="ota", within="nopair")
    assert not result.passed
    assert "no subcell nopair" in result.messages[0]


PLACED_IN = ["ota", "amp"]


@pytest.mark.parametrize("cell", PLACED_IN)
def test_drawn_cell_keeps_the_pair_ring(cell):
    gds = BUILT.parent / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing, run make first"
    result = guard_ring.check(gds, cell=cell, within="input_pair")
    assert result.passed, result.messages


@pytest.mark.parametrize("cell", PLACED_IN)
def test_cut_in_the_placed_pair_fails(cell, tmp_path):
    gds = BUILT.parent / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing, run make first"
    layout = db.Layout()
    layout.read(str(gds))
    pair = layout.cell("input_pair")
    pair.flatten(-1, True)
    erase(layout, pair, RING_LAYERS, right_side_cut(layout, pair, CUT_UM))
    result = guard_ring.check(save(layout, tmp_path / f"{cell}_cut.gds"), cell=cell, within="input_pair")
    assert not result.passed
    assert any("no closed p-tap ring" in line for line in result.messages), result.messages
