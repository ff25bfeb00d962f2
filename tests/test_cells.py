import tomllib
from pathlib import Path

import pytest

from dinar import cells, render

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "readout.toml"


def library():
    config = tomllib.loads(CONFIG.read_text())
    listed = config["library"]["cells"]
    own = {entry["name"]: entry for entry in config.get("cell", [])}
    return config["library"], listed, own


def test_signoff_lists_every_cell():
    _, listed, _ = library()
    assert [cell for cell in listed if cell in cells.CELLS] == list(cells.CELLS)


def test_signoff_layouts_follow_the_drawn_cells():
    defaults, listed, own = library()
    for cell in cells.CELLS:
        layout = own.get(cell, {}).get("layout", defaults["layout"])
        if cell in cells.drawn():
            assert layout == defaults["layout"] == "build/gds/{cell}.gds", cell
        else:
            assert layout == "", f"{cell} has no layout script, so signoff must not look for its GDS"


def test_subcells_come_first():
    for cell, placed in cells.SUBCELLS.items():
        for sub in placed:
            assert cells.CELLS.index(sub) < cells.CELLS.index(cell)


def test_make_rules_draw_subcells_first(monkeypatch):
    monkeypatch.setattr(cells, "drawn", lambda: ["input_pair", "ota"])
    assert cells.make_rules() == ["build/gds/ota.gds: build/gds/input_pair.gds"]
    monkeypatch.setattr(cells, "drawn", lambda: ["input_pair"])
    assert cells.make_rules() == []


def test_unknown_cell_fails():
    with pytest.raises(cells.CellError, match="nocell"):
        cells.folder("nocell")


def test_every_cell_renders_its_netlist(tmp_path):
    sizes = __import__("yaml").safe_load((ROOT / "build" / "sizes.yaml").read_text())
    for cell in cells.CELLS:
        netlist = render.cell(cell, sizes, tmp_path)[0]
        assert f".subckt {cell} " in netlist.read_text()


def test_makefile_takes_the_list_from_dinar():
    assert "$(DINAR) cells --drawn" in (ROOT / "Makefile").read_text()
