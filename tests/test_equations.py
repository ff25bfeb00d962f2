import math

import pytest

from dinar import equations
from dinar.network import boltzmann_t

PF = 1e-12


def device(gm, gds=1e-9, cgg=0.0, cgd=0.0, noisy=False):
    """An operating point with chosen small-signal values, noiseless unless asked."""
    return {"gm": gm, "gds": gds, "cgg": cgg, "cgd": cgd, "sth": 1e-24 if noisy else 0.0, "sfl": 0.0, "id_ua": 0.0}


def ideal_ops(gm1=10e-3, gm2=1.0):
    """A Miller OTA whose first stage is an integrator gm1/(s Cc) and whose second stage is stiff."""
    return {
        "pair": device(gm1),
        "load": device(1.0),
        "stage2": device(gm2),
        "sink": device(1e-9),
        "tail": device(1e-6),
        "reference": device(1e-3),
    }


def ideal_plan(**change):
    values = {
        "cin": 15 * PF, "c1": 42.2 * PF, "c2": 2.5 * PF, "rf": 1e12, "rb": 1e12, "rb_segments": 1,
        "c_rb": 0.0, "cc": 10 * PF, "rz": 1.0, "cload": 2 * PF, "r_reset": 1.0, "r_amux": 0.0,
        "rj_ohm": 1e-3, "rs_ohm": 1e-3, "c_pixel": 0.0, "r_switch": 1e-3,
        "bus": {"sections": 4, "r_ohm": 1e-3, "c_f": 1e-18},
    }
    values.update(change)
    return values


# Closed forms against numbers worked out from their definitions

def test_ideal_gain_hand():
    # (1 + 44.2/2.5) 15/17 = 18.68 x 0.88235 = 16.482, 24.34 dB
    gain = equations.ideal_gain(15 * PF, 2 * PF, 42.2 * PF, 2 * PF, 2.5 * PF)
    assert gain == pytest.approx(16.482, abs=1e-3)
    assert equations.db(gain) == pytest.approx(24.34, abs=0.01)


def test_feedback_factor_hand():
    assert equations.feedback_factor(42.2 * PF, 2 * PF, 2.5 * PF) == pytest.approx(2.5 / 46.7)


def test_rb_noise_hand():
    # sqrt(4kT/3.2 MOhm) at 27 C is 71.97 fA/rtHz, over 2 pi 1 MHz 15 pF gives 0.7637 nV/rtHz
    assert equations.rb_noise(3.2e6, 15 * PF, 27.0) * 1e9 == pytest.approx(0.7637, abs=1e-3)


def test_rf_noise_hand():
    # sqrt(4kT/0.36 MOhm) at 125 C is 247.1 fA/rtHz, into C1 + C2 = 44.7 pF: 0.8799 nV/rtHz
    assert equations.rf_noise(0.36e6, 42.2 * PF, 2.5 * PF, 125.0) * 1e9 == pytest.approx(0.8799, abs=1e-3)


def test_switch_noise_hand():
    # 40 Ohm at 27 C: 0.8143 nV/rtHz
    assert equations.switch_noise(40.0, 27.0) * 1e9 == pytest.approx(0.8143, abs=1e-3)


def test_switch_limits():
    assert equations.switch_ron_limit(954.85) == pytest.approx(47.74, abs=0.01)
    # 1 / (200 uA/V^2 per um x 10 um x 0.5 V) = 1 kOhm
    assert equations.triode_ron(200e-6, 10.0, 0.5) == pytest.approx(1e3)
    with pytest.raises(equations.EquationError, match="off"):
        equations.triode_ron(200e-6, 10.0, -0.01)


def test_serial_equal_amplifiers_drop_6_db():
    merged, drop = equations.serial([9e-18] * 4)
    assert merged == pytest.approx(9e-18 / 4)
    assert drop == pytest.approx(10 * math.log10(4), abs=1e-9)


@pytest.mark.parametrize("own", [[1e-18, 2e-18, 3e-18, 4e-18], [4e-18, 3e-18, 2e-18, 1e-18]])
def test_serial_mismatched_amplifiers_still_drop_6_db(own):
    # mean of v_k^2 over (1/N^2) sum v_k^2 is exactly N
    merged, drop = equations.serial(own)
    assert merged == pytest.approx(10e-18 / 16)
    assert drop == pytest.approx(6.0206, abs=1e-4)


def test_serial_shared_part_does_not_scale():
    # own 4e-18 each and 1e-18 shared: 2e-18 merged against 5e-18 alone, 3.98 dB
    merged, drop = equations.serial([4e-18] * 4, shared=1e-18)
    assert merged == pytest.approx(2e-18)
    assert drop == pytest.approx(10 * math.log10(2.5), abs=1e-9)


@pytest.mark.parametrize("own, shared", [([], 0.0), ([1e-18, -1e-18], 0.0), ([1e-18], -1e-18), ([0.0, 0.0], 0.0)])
def test_serial_bad_input_fails(own, shared):
    with pytest.raises(equations.EquationError):
        equations.serial(own, shared)


def test_supply_hand():
    ops = {"tail": {"id_ua": 780.0}, "sink": {"id_ua": 80.0}}
    assert equations.supply(ops) == pytest.approx(860.0)


# The network in the limits where the closed forms hold

def test_network_gain_with_stiff_ota_is_the_ideal_gain():
    plan = ideal_plan(c_wire_p=2 * PF)
    ops = ideal_ops(gm1=1e3)
    expected = equations.ideal_gain(15 * PF, 2 * PF, 42.2 * PF, 0.0, 2.5 * PF)
    assert abs(equations.gain(plan, ops, 27.0)) == pytest.approx(expected, rel=1e-3)


def test_network_bandwidth_is_beta_times_gbw():
    # an integrator of 10 mS into 10 pF is 159.2 MHz, times 2.5/44.7 is 8.90 MHz
    plan = ideal_plan()
    expected = 10e-3 / (2 * math.pi * 10 * PF) * 2.5 / 44.7
    assert equations.bandwidth(plan, ideal_ops(), 27.0) == pytest.approx(expected, rel=0.02)


def test_network_phase_margin_of_two_poles():
    # gm2 = 0.2 mS into 2 pF plus C2 in series with C1 puts the second pole near 7.5 MHz, and Rz = 1/gm2
    # cancels the Miller zero, so T = beta gm1/(s Cc) / (1 + s/p2)
    gm2 = 0.2e-3
    plan = ideal_plan(rz=1 / gm2)
    ops = ideal_ops(gm2=gm2)
    load = 2 * PF + 1 / (1 / (2.5 * PF) + 1 / (42.2 * PF))
    pole = gm2 / (2 * math.pi * load)
    unity = 10e-3 / (2 * math.pi * 10 * PF) * 2.5 / 44.7
    crossing = unity / math.sqrt((1 + math.sqrt(1 + 4 * (unity / pole) ** 2)) / 2)
    expected = 90 - math.degrees(math.atan(crossing / pole))
    margin, found = equations.phase_margin(plan, ops, 27.0)
    assert found == pytest.approx(crossing, rel=0.05)
    assert margin == pytest.approx(expected, abs=3.0)


def test_reset_path_raises_the_feedback_to_one():
    # a 1 Ohm reset path makes the loop a follower, crossing near the OTA's own 159 MHz
    plan = ideal_plan()
    _, normal = equations.phase_margin(plan, ideal_ops(), 27.0)
    _, reset = equations.phase_margin(plan, ideal_ops(), 27.0, reset=True)
    assert normal == pytest.approx(8.9e6, rel=0.05)
    assert reset == pytest.approx(159.2e6, rel=0.1)


def test_network_rf_noise_is_the_closed_form():
    plan = ideal_plan(rf=10e6)
    total, parts = equations.noise(plan, ideal_ops(gm1=1e3), 125.0)
    expected = equations.rf_noise(10e6, 42.2 * PF, 2.5 * PF, 125.0)
    assert parts["rf"] == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in parts.values())), rel=1e-9)


def test_network_lumped_rb_noise_is_the_closed_form():
    plan = ideal_plan(rb=3.2e6)
    _, parts = equations.noise(plan, ideal_ops(gm1=1e3), 27.0)
    assert parts["rb"] == pytest.approx(equations.rb_noise(3.2e6, 15 * PF, 27.0), rel=0.01)


def test_spread_rb_is_noisier_than_lumped():
    # 0.57 pF along 3.2 MOhm shunts its far end at 1 MHz
    lumped = equations.noise(ideal_plan(rb=3.2e6), ideal_ops(gm1=1e3), 27.0)[1]["rb"]
    spread = equations.noise(ideal_plan(rb=3.2e6, rb_segments=8, c_rb=0.57 * PF), ideal_ops(gm1=1e3), 27.0)[1]["rb"]
    assert spread > 1.3 * lumped


def test_amux_switch_noise_reaches_the_input_as_its_own():
    plan = ideal_plan(r_amux=40.0)
    _, parts = equations.noise(plan, ideal_ops(gm1=1e3), 27.0)
    assert parts["amux"] == pytest.approx(equations.switch_noise(40.0, 27.0), rel=0.01)


def test_pair_noise_reaches_the_input_as_its_gate_noise():
    # a noisy pair of 10 mS, each side 1e-24 A^2/Hz, is 2e-24/gm^2 at its gates
    ops = ideal_ops(gm1=10e-3)
    ops["pair"] = device(10e-3, noisy=True)
    plan = ideal_plan(cc=1 * PF)
    _, parts = equations.noise(plan, ops, 27.0)
    assert parts["pair"] == pytest.approx(math.sqrt(2e-24) / 10e-3, rel=0.02)


# Picking among crossings and peaks

def single_pole(gain, pole):
    return lambda f: gain / (1 + 1j * f / pole)


def test_upper_edge_of_a_single_pole():
    assert equations.upper_edge(single_pole(10.0, 1e6)) == pytest.approx(1e6, rel=1e-4)


def test_upper_edge_is_taken_below_the_peak():
    # a band-pass with a resonant peak: the edge is 3 dB under the peak, not under the low-frequency value
    def response(f):
        s = 1j * f / 1e6
        return s / (s * s + 0.2 * s + 1)
    edge = equations.upper_edge(response)
    peak = abs(response(1e6))
    assert abs(response(edge)) == pytest.approx(peak / math.sqrt(2), rel=1e-3)
    assert edge > 1e6


def test_upper_edge_that_never_falls_fails():
    with pytest.raises(equations.EquationError, match="does not fall"):
        equations.upper_edge(lambda f: 1.0)


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_worst_of_two_crossings(order):
    # |T| falls through 1 twice with different phases; the margin taken is the smaller one
    low_phase, high_phase = (-150.0, -100.0) if order == "worse first" else (-100.0, -150.0)

    def loop(f):
        if f < 1e6:
            return 2 * (1e5 / f) * cmath_rect(low_phase)
        if f < 1e7:
            return 2 * (3e6 / f) * cmath_rect(high_phase)
        return 0.1 * cmath_rect(high_phase)

    found = equations.margins(loop, low=1e4, high=1e8)
    assert [round(margin) for margin, _ in found] == [round(180 + low_phase), round(180 + high_phase)]
    margin, crossing = equations.worst_margin(found)
    assert margin == pytest.approx(30.0, abs=0.5)
    assert crossing == pytest.approx(6e6, rel=1e-3)


def cmath_rect(degrees):
    return complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


def test_loop_that_never_crosses_fails():
    with pytest.raises(equations.EquationError, match="never falls"):
        equations.margins(lambda f: 0.5)


def test_lag_past_180_is_a_negative_margin():
    # three poles at 1 MHz under a gain of 100: far past 180 degrees at the crossing
    loop = lambda f: 100 / (1 + 1j * f / 1e6) ** 3
    margin, _ = equations.margins(loop)[0]
    assert margin < 0


def test_unknown_source_fails():
    with pytest.raises(equations.EquationError, match="unknown source"):
        equations.channel(ideal_plan(), ideal_ops(), 27.0, source="antenna")
