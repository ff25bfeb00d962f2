import math
import re
from pathlib import Path

import pytest
import yaml

from dinar import ngspice, render

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizes.yaml"
CELL = ROOT / "build" / "cells" / "input_pair.spice"
CASES = ROOT / "tests" / "cases" / "pair_bench"
NAMES = ("id_p_ua", "id_n_ua", "gm_p_ms", "gm_n_ms", "vn_pair_nv")
TOLERANCE = 0.25

# physical constants
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12

# sg13_lv_nmos model card
TOXO = 2.2404e-9
UO = 0.045582
NFALW = 7.616e25
LINTNOI = -3.7e-8
ALPNOI = 1.869

# textbook values
SLOPE = 1.3
GAMMA = 2.0 / 3.0


def figures(text, names=NAMES):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name}: {value!r} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure printed for {', '.join(missing)}")
    return found


def hand(pair, temp_c=27.0, f_hz=1e6):
    """gm of one side and the pair's input noise density, from the sizes."""
    kt = BOLTZMANN * (temp_c + 273.15)
    ut = kt / CHARGE
    cox = 3.9 * EPSILON_0 / TOXO
    w = pair["w_um"] * 1e-6
    l = pair["l_um"] * 1e-6
    id_a = pair["id_ua"] * 1e-6

    # EKV interpolation, from weak to strong inversion
    ispec = 2 * SLOPE * UO * cox * ut**2 * w / l
    ic = id_a / ispec
    gm = id_a / (SLOPE * ut) * 2 / (1 + math.sqrt(1 + 4 * ic))

    # thermal, per device at its gate
    thermal = 4 * kt * GAMMA / gm

    # Flicker from the PSP number-fluctuation term in weak inversion, where the
    # gate noise is q kT NFA / (Cox^2 f). NFALW is given for a 1 um by 1 um device.
    reduction = (1 - 2 * LINTNOI / l) ** -ALPNOI
    nfa = NFALW * reduction * (1e-6 / w) * (1e-6 / l)
    flicker = CHARGE * kt * nfa / (cox**2 * f_hz)

    return gm, math.sqrt(2 * (thermal + flicker))


@pytest.fixture(scope="module")
def pair():
    if not (SIZES.exists() and CELL.exists()):
        pytest.fail("build/sizes.yaml and build/cells/input_pair.spice are missing; run make")
    return yaml.safe_load(SIZES.read_text())["input_pair"]


@pytest.fixture(scope="module")
def printed(pair, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_bench")
    bench = render.render("input_pair/benches/input_pair.sp.j2", folder / "bench.sp", sizes={"input_pair": pair})
    title, body = bench.read_text().split("\n", 1)

    # models, temperature and supply, as signoff gives them at tt
    header = [
        title,
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        f".include {CELL}",
    ]
    (folder / "deck.sp").write_text("\n".join(header) + "\n" + body)
    return figures(ngspice.run(folder))


def test_tail_splits_evenly(printed, pair):
    assert printed["id_p_ua"] == pytest.approx(pair["id_ua"], rel=0.01)
    assert printed["id_n_ua"] == pytest.approx(pair["id_ua"], rel=0.01)


def test_gm_against_hand(printed, pair):
    gm_ms = hand(pair)[0] * 1e3
    assert printed["gm_p_ms"] == pytest.approx(printed["gm_n_ms"], rel=0.01)
    assert printed["gm_p_ms"] == pytest.approx(gm_ms, rel=TOLERANCE)


def test_noise_against_hand(printed, pair):
    vn_nv = hand(pair)[1] * 1e9
    assert printed["vn_pair_nv"] == pytest.approx(vn_nv, rel=TOLERANCE)


def test_hand_numbers():
    # At W/L = 400/0.5 and 400 uA a side: mu Cox 703 uA/V^2, Ispec 978 uA, IC 0.41, gm 9.07 mS,
    # and a device adds 1.22e-18 V^2/Hz of thermal and 0.82e-18 V^2/Hz of flicker noise.
    gm, vn = hand({"w_um": 400.0, "l_um": 0.5, "id_ua": 400.0})
    assert gm * 1e3 == pytest.approx(9.07, abs=0.01)
    assert vn * 1e9 == pytest.approx(2.02, abs=0.01)


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="vn_pair_nv"):
        figures((CASES / "missing_vn.txt").read_text())


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="gm_p_ms"):
        figures((CASES / "garbled_gm.txt").read_text())
