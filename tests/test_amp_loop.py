from pathlib import Path

import pytest

from dinar.cells.amp import loop

CASES = Path(__file__).resolve().parent / "cases" / "amp_loop"


def case(name):
    return (CASES / name).read_text()


def body(text):
    return [line.split() for line in text.splitlines()[1:-1]]


# opening the loop

def test_flat_moves_every_pair_gate_on_n():
    text, moved = loop.opened(case("flat.spice"))
    lines = body(text)
    assert text.splitlines()[0] == ".subckt amp_loop in out vcm bias pd rstp rstn vdda vdd vss n ng"
    assert moved == 2
    gates = {words[0]: words[2] for words in lines if words[0] in ("X2", "X8", "X25", "X70", "X71")}
    assert gates == {"X2": "p", "X8": "ng", "X25": "ng", "X70": "rstn", "X71": "rstn_b"}


def test_flat_keeps_everything_else_on_n():
    lines = body(loop.opened(case("flat.spice"))[0])
    on_n = {words[0] for words in lines if "n" in words[1:]}
    # the feedback capacitor, the rstn gate and the wiring stay on the network's node
    assert on_n == {"X16", "X70", "X71", "C0"}


def test_continuation_is_joined():
    lines = body(loop.opened(case("flat.spice"))[0])
    x25 = next(words for words in lines if words[0] == "X25")
    assert "as=0.95p" in x25 and x25[2] == "ng"


def test_hierarchical_moves_the_ota_input():
    text, moved = loop.opened(case("hierarchical.spice"))
    assert moved == 1
    ota = next(words for words in body(text) if words[0] == "xota")
    assert ota == ["xota", "p", "ng", "out", "bias", "local", "vss", "ota"]
    # only the amp is copied
    assert ".subckt ota" not in text


@pytest.mark.parametrize("name, words", [
    ("no_gate_on_n.spice", "negative input is on nfb"),
    ("no_ends.spice", "no .ends"),
])
def test_bad_netlist_fails(name, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.opened(case(name))


def test_no_amp_fails():
    with pytest.raises(loop.LoopError, match="no .subckt amp"):
        loop.opened(".subckt ota inp inn out bias vdd vss\n.ends\n")


def test_flat_without_gate_on_n_fails():
    text = case("flat.spice").replace("xota_tail n xota_m", "xota_tail nx xota_m").replace("xota_m n xota_tail", "xota_m nx xota_tail")
    with pytest.raises(loop.LoopError, match="no OTA input is on n"):
        loop.opened(text)


def test_port_named_like_the_break_fails():
    text = case("hierarchical.spice").replace("vdda vdd vss\nxheader", "vdda vdd vss ng\nxheader")
    with pytest.raises(loop.LoopError, match="already has a port"):
        loop.opened(text)


# figures from the run

LOG = "\n".join(f"{name} = {value}" for name, value in zip(loop.FIGURES, (0.52, 77.0, 66.5, 11.8, 12.1, 8.6)))


def test_figures():
    found = loop.figures("Doing analysis at TEMP = 27\n" + LOG + "\npm_deg = 76.5\n")
    # the last printed value counts
    assert found["pm_deg"] == 76.5 and found["pm_rst_deg"] == 66.5


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("pm_rst_deg = 66.5\n", ""), "no pm_rst_deg"),
    (lambda text: text.replace("pm_deg = 77.0", "pm_deg = 7x"), "no number"),
    (lambda text: "", "no vcm_v"),
])
def test_bad_figures_fail(change, words):
    with pytest.raises(loop.LoopError, match=words):
        loop.figures(change(LOG + "\n"))
