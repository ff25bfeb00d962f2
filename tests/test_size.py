import pytest

from dinar import render, size

START = {"w_um": 400, "l_um": 0.5, "finger_um": 5, "rows": 4, "id_ua": 400, "vcm_v": 0.55}


def centroid(patterns, kind):
    places = [(column, row) for row, pattern in enumerate(patterns)
              for column, unit in enumerate(pattern) if unit == kind]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def test_starting_pair():
    pair = size.input_pair(START)
    assert pair["fingers"] == 80
    assert pair["units_per_row"] == 20
    assert len(pair["patterns"]) == 4
    assert all(len(p) == 20 for p in pair["patterns"])
    assert sum(p.count("A") for p in pair["patterns"]) * 2 == pair["fingers"]
    assert pair["dummy_fingers"] == 8
    assert pair["dummy_w_um"] == pytest.approx(40)


@pytest.mark.parametrize("width, rows", [(400, 2), (400, 4), (480, 8)])
def test_common_centroid(width, rows):
    pair = size.input_pair(dict(START, w_um=width, rows=rows))
    assert centroid(pair["patterns"], "A") == pytest.approx(centroid(pair["patterns"], "B"))
    for pattern in pair["patterns"]:
        assert pattern.count("A") == pattern.count("B")


def test_rows_alternate():
    patterns = size.input_pair(START)["patterns"]
    assert patterns[0] != patterns[1]
    assert patterns[0] == patterns[3]


@pytest.mark.parametrize("change, words", [
    ({"w_um": 402.5}, "whole number"),
    ({"rows": 3}, "even"),
    ({"rows": 0}, "even"),
    ({"w_um": 200}, "multiple of 4"),
    ({"w_um": 410}, "don't split"),
])
def test_bad_pair(change, words):
    with pytest.raises(size.SizeError, match=words):
        size.input_pair(dict(START, **change))


def test_rendered_netlist(tmp_path):
    sizes = {"input_pair": size.input_pair(START)}
    netlist = render.cells(sizes, tmp_path)[0].read_text()
    assert ".subckt input_pair inp inn dp dn tail vss" in netlist
    assert netlist.count("sg13_lv_nmos w=400u l=0.5u ng=80") == 2
    assert "xdummy tail vss tail vss sg13_lv_nmos w=40u l=0.5u ng=8" in netlist


def test_rendered_layout_script(tmp_path):
    from dinar import layout
    sizes = {"input_pair": size.input_pair(START)}
    script = layout.scripts(sizes, tmp_path)[0].read_text()
    assert "set patterns {ABBAABBAABBAABBAABBA BAABBAABBAABBAABBAAB" in script
    assert "set units_per_row 20" in script
