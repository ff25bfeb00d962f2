import re

import pytest

from dinar import kit, ngspice


SS_HOT = {"name": "ss_hot", "temp": 125, "res": "wcs", "cap": "wcs"}
FF_COLD = {"name": "ff_cold", "temp": -40, "res": "bcs", "cap": "bcs"}
TT = {"name": "tt", "temp": 27}


def test_typical_is_one():
    assert kit.rppd_scale(TT) == pytest.approx(1.0)
    assert kit.cmim_scale(TT) == pytest.approx(1.0)


def test_rppd_scale_hand():
    # 286/260 = 1.1, and 1 + 170e-6 x 98 + 0.4e-6 x 98^2 = 1.020502
    assert kit.rppd_scale(SS_HOT) == pytest.approx(1.1 * 1.020502, rel=1e-6)
    # 234/260 = 0.9, and 1 - 170e-6 x 67 + 0.4e-6 x 67^2 = 0.990406
    assert kit.rppd_scale(FF_COLD) == pytest.approx(0.9 * 0.990406, rel=1e-6)


def test_cmim_scale_hand():
    assert kit.cmim_scale(SS_HOT) == pytest.approx(1.1 * (1 + 3.6e-6 * 98), rel=1e-9)


def test_rb_line_capacitance_hand():
    # 3.2 MOhm of 0.5 um rppd is 6153.8 um long: 276.9 fF over its area and 307.7 fF along its edges
    assert kit.rppd_length_um(3.2e6, 0.5) == pytest.approx(6153.85, abs=0.01)
    assert kit.rppd_capacitance(3.2e6, 0.5) * 1e15 == pytest.approx(584.6, abs=0.1)


def test_rppd_scale_against_ngspice(tmp_path):
    # the kit's model at ss_hot over its value at 27 C with the typical sheet
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "rppd over temperature",
        ".lib cornerRES.lib res_wcs",
        "i1 0 a dc 1u",
        "xr a 0 0 rppd w=0.5e-6 l=100e-6 b=0",
        ".control",
        "set num_threads=1",
        "set temp = 27",
        "op",
        "print v(a)",
        "set temp = 125",
        "op",
        "print v(a)",
        ".endc",
        ".end",
    ]) + "\n")
    output = ngspice.run(tmp_path)
    cold, hot = [float(v) for v in re.findall(r"^v\(a\) = (\S+)", output, re.MULTILINE)]
    assert hot / cold == pytest.approx(kit.rppd_scale(SS_HOT) / 1.1, rel=1e-3)
