import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from dinar import detector, ngspice, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "readout.yaml"
LOADED = spec.load(SPEC)
DIODE = detector.from_spec(LOADED.detector)
BIAS = LOADED.detector["bias_ua"] * 1e-6
TEMPS = sorted({corner["temp"] for corner in LOADED.corners})
BIASES = (10e-6, BIAS, 150e-6)
NAMES = ("bus_v", "z_ohm", "vn_nv")

# ngspice solves the operating point to its reltol of 1e-3, and converges well inside it
TOLERANCE = 1e-4


def deck(current_a, temp_c):
    return f"""sbd: bias, impedance and noise at 1 MHz from an ideal current source
.include detector.spice
.temp {temp_c:g}
ibias 0 a dc {current_a:.6g} ac 1
d1 a 0 {detector.NAME}

.control
set num_threads=1
op
let bus_v = v(a)
print bus_v
ac lin 1 1meg 1meg
let z_ohm = mag(v(a))
print z_ohm
noise v(a) ibias lin 1 1meg 1meg
setplot noise1
let vn_nv = 1e9 * onoise_spectrum
print vn_nv
.endc

.end
"""


def figures(text):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if name in NAMES:
            found[name] = float(value)
    missing = [name for name in NAMES if name not in found]
    assert not missing, f"no figure printed for {', '.join(missing)}:\n{text[-2000:]}"
    return found


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("detector")
    detector.write(DIODE, folder / "detector.spice")
    results = {}
    for temp_c in TEMPS:
        for current_a in BIASES:
            name = f"t{temp_c:g}_i{current_a * 1e6:g}"
            (folder / f"{name}.sp").write_text(deck(current_a, temp_c))
            results[temp_c, current_a] = figures(ngspice.run(folder, f"{name}.sp", f"{name}.log"))
    return results


CASES = [(temp_c, current_a) for temp_c in TEMPS for current_a in BIASES]
IDS = [f"{temp_c:g}C-{current_a * 1e6:g}uA" for temp_c, current_a in CASES]


# Against ngspice

@pytest.mark.parametrize("temp_c, current_a", CASES, ids=IDS)
def test_bus_voltage_against_ngspice(simulated, temp_c, current_a):
    predicted = detector.operating_point(DIODE, current_a, temp_c).bus_v
    assert simulated[temp_c, current_a]["bus_v"] == pytest.approx(predicted, rel=TOLERANCE)


@pytest.mark.parametrize("temp_c, current_a", CASES, ids=IDS)
def test_rj_against_ngspice(simulated, temp_c, current_a):
    rj = simulated[temp_c, current_a]["z_ohm"] - DIODE.rs_ohm
    assert rj == pytest.approx(detector.operating_point(DIODE, current_a, temp_c).rj_ohm, rel=TOLERANCE)


@pytest.mark.parametrize("temp_c, current_a", CASES, ids=IDS)
def test_noise_against_ngspice(simulated, temp_c, current_a):
    predicted = detector.noise(DIODE, current_a, temp_c, 1e6).density * 1e9
    assert simulated[temp_c, current_a]["vn_nv"] == pytest.approx(predicted, rel=TOLERANCE)


def test_fitted_kf_gives_the_noise_point_in_ngspice(simulated):
    point = LOADED.detector
    assert point["noise_mhz"] == 1.0 and point["noise_temp_c"] in TEMPS
    assert simulated[point["noise_temp_c"], BIAS]["vn_nv"] == pytest.approx(point["noise_nv"], rel=TOLERANCE)


# Hand numbers for the spec's diode at 50 uA

def test_hand_numbers():
    # n kT/(q I) alone gives 698 Ohm at 27 C. With the knee at 80 uA, s = 1.163, which
    # raises rj by (1 + s)/(1 + s/2) = 1.368 wherever Is is small beside I.
    typical = detector.operating_point(DIODE, BIAS, 27)
    assert typical.rj_plain_ohm == pytest.approx(698.4, abs=0.1)
    assert typical.knee == pytest.approx(1.1626, abs=1e-4)
    assert typical.rj_ohm == pytest.approx(954.9, abs=0.1)
    assert DIODE.kf == pytest.approx(1.149e-12, rel=1e-3)

    rj = {temp_c: detector.operating_point(DIODE, BIAS, temp_c).rj_ohm for temp_c in (-40, 27, 125)}
    bus = {temp_c: detector.operating_point(DIODE, BIAS, temp_c).bus_v for temp_c in (-40, 27, 125)}
    vn = {temp_c: detector.noise(DIODE, BIAS, temp_c, 1e6).density * 1e9 for temp_c in (-40, 27, 125)}
    assert rj == pytest.approx({-40: 741.9, 27: 954.9, 125: 1211.8}, abs=0.1)
    assert bus == pytest.approx({-40: 0.392, 27: 0.293, 125: 0.146}, abs=0.001)
    assert vn == pytest.approx({-40: 6.37, 27: 8.20, 125: 10.40}, abs=0.01)


def test_saturation_current_at_125c_adds_to_the_slope():
    # Is grows to about 4.9 uA at 125 C, so leaving it out would put rj 4.5% high
    hot = detector.operating_point(DIODE, BIAS, 125)
    assert hot.saturation_a == pytest.approx(4.92e-6, rel=0.01)
    without = hot.rj_ohm * (BIAS * (1 + hot.knee) + hot.saturation_a) / (BIAS * (1 + hot.knee))
    assert without / hot.rj_ohm == pytest.approx(1.0455, abs=1e-3)


def test_saturation_current_is_unscaled_at_tnom():
    assert detector.saturation_current(DIODE, detector.TNOM_C) == pytest.approx(DIODE.is_a, rel=1e-12)


# Knee

@pytest.mark.parametrize("current_a", [1e-9, 10e-6, 80e-6, 1e-3])
def test_knee_returns_the_exponential_current(current_a):
    s = detector.knee(current_a, DIODE.ikf_a)
    exponential = current_a * (1 + s)
    assert s == pytest.approx(math.sqrt(exponential / DIODE.ikf_a), rel=1e-12)


def test_without_knee_rj_is_the_plain_value():
    plain = replace(DIODE, ikf_a=0.0)
    point = detector.operating_point(plain, BIAS, 27)
    assert point.knee == 0.0
    assert point.rj_ohm == pytest.approx(point.rj_plain_ohm, rel=1e-3)


def test_rj_is_the_slope_of_the_bus_voltage():
    step = 1e-9
    for temp_c in TEMPS:
        lower = detector.operating_point(DIODE, BIAS - step, temp_c).junction_v
        upper = detector.operating_point(DIODE, BIAS + step, temp_c).junction_v
        slope = (upper - lower) / (2 * step)
        assert slope == pytest.approx(detector.operating_point(DIODE, BIAS, temp_c).rj_ohm, rel=1e-6)


# Fit

def test_fit_is_exact_at_its_point():
    detector_spec = LOADED.detector
    vn = detector.noise(DIODE, BIAS, detector_spec["noise_temp_c"], detector_spec["noise_mhz"] * 1e6)
    assert vn.density == pytest.approx(detector_spec["noise_nv"] * 1e-9, rel=1e-12)
    assert vn.flicker > vn.shot > vn.series


def test_fit_below_the_floor_fails():
    with pytest.raises(detector.DetectorError, match="below the 3.86 nV/rtHz"):
        detector.fit_kf(DIODE, BIAS, 2e-9, 1e6, 27)


@pytest.mark.parametrize("current_a", [0.0, -50e-6, math.nan])
def test_bias_not_positive_fails(current_a):
    with pytest.raises(detector.DetectorError, match="not a positive number"):
        detector.operating_point(DIODE, current_a, 27)


# Model card

def test_card_carries_every_parameter():
    text = detector.card(DIODE)
    assert text.startswith(f"* {detector.NAME}: ")
    assert f".model {detector.NAME} d level=1\n" in text
    values = dict(re.findall(r"(\w+)=(\S+)", text))
    expected = {"is": DIODE.is_a, "n": DIODE.n, "rs": DIODE.rs_ohm, "ikf": DIODE.ikf_a, "eg": DIODE.eg_ev,
                "xti": DIODE.xti, "tnom": detector.TNOM_C, "kf": DIODE.kf, "af": DIODE.af, "level": 1}
    assert set(values) == set(expected)
    for key, value in expected.items():
        assert float(values[key]) == pytest.approx(value, rel=1e-6), key


def test_card_takes_another_name(tmp_path):
    path = detector.write(DIODE, tmp_path / "models" / "other.spice", name="sbd_hot")
    assert path.read_text() == detector.card(DIODE, name="sbd_hot")
    assert ".model sbd_hot d " in path.read_text()
