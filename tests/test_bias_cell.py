import re

import pytest

from dinar import render


@pytest.fixture(scope="module")
def written(sizes, tmp_path_factory):
    return render.cell("bias", sizes, tmp_path_factory.mktemp("bias"))


def elements(netlist):
    return {fields[0]: fields[1:] for fields in (line.split() for line in netlist.splitlines())
            if fields and fields[0].startswith("x")}


def test_ports(written):
    assert ".subckt bias iref pd bias vcm rowbias sink vdd vss" in written[0].read_text()


def test_wake_copy_is_built_like_the_row_copy(written):
    netlist = elements(written[0].read_text())
    copy, cascode = netlist["xwake_copy"], netlist["xwake_cascode"]
    assert copy[:3] == ["wake_tail", "bias", "vss"]
    assert cascode[:3] == ["sink", "vcm_copy", "wake_tail"]
    assert copy[4:] == netlist["xrow_copy"][4:]
    assert cascode[4:] == netlist["xrow_cascode"][4:]


def test_layout_draws_the_copy_and_its_pin(written):
    layout = written[1].read_text()
    assert re.search(r"\[list wake_copy nmos .* vss wake_tail bias vss\]", layout)
    assert re.search(r"\[list wake_cascode nmos .* wake_tail sink vcm_copy vss\]", layout)
    assert "set pins {iref pd bias vcm rowbias sink vdd vss}" in layout


def test_bench_loads_the_copy(written):
    bench = next(path for path in written if path.name == "bias_op.sp").read_text()
    assert "xbias iref pd bias vcm rowbias sink vdd 0 bias" in bench
    assert re.search(r"^vsink sink 0 dc", bench, re.M)
    assert 'echo "sink_ua = $&sink_ua"' in bench
