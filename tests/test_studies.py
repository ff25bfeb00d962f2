import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("study", ROOT / "studies" / "run.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

TPD = study.TPD
GRID = study.GRID
HOP = 10e-9
WIDTH = int(round(2 * study.PERIOD / GRID))
OMEGA = 2 * math.pi / study.PERIOD
DC = 0.55
TONE = 3e-3
LIMIT = 0.01


def write_release(folder, t, out):
    vcm = np.full_like(t, DC)
    np.savetxt(folder / "release.dat", np.column_stack([t, out, vcm, vcm]), fmt="%.8e",
               header="time v(out) v(inp) v(inn)", comments=" ")


def release(tmp_path, out_of_time, length=8e-6, dc_v=DC, ac_v=TONE, **options):
    t = np.arange(0, length + GRID / 2, GRID)
    write_release(tmp_path, t, out_of_time(t))
    return study.release_figures(tmp_path, {"out_dc_v": dc_v, "out_ac_v": ac_v}, **options)


def first_centre_after_pd():
    centres = (np.arange(0, 2000, 2) + (WIDTH - 1) / 2) * GRID
    return centres[centres >= TPD][0] - TPD


# fit

def test_fit_gives_dc_and_peak_amplitude_of_a_tone():
    t = np.arange(0, 6e-6, GRID)
    centres, levels, amplitudes = study.fit(t, DC + TONE * np.sin(OMEGA * t + 0.7))
    assert np.allclose(levels, DC, rtol=0, atol=1e-9)
    assert np.allclose(amplitudes, TONE, rtol=0, atol=1e-9)
    assert centres[0] == pytest.approx(t[:WIDTH].mean(), abs=1e-15)
    assert np.allclose(np.diff(centres), HOP, rtol=0, atol=1e-15)


def test_fit_level_is_the_value_at_the_window_centre():
    slope = 2e3
    t = np.arange(0, 6e-6, GRID)
    ramp = DC + slope * (t - 3e-6)
    centres, levels, amplitudes = study.fit(t, ramp + TONE * np.cos(OMEGA * t))
    assert np.allclose(levels, DC + slope * (centres - 3e-6), rtol=0, atol=1e-9)
    assert np.allclose(amplitudes, TONE, rtol=0, atol=1e-9)


def test_fit_last_window_ends_at_the_last_sample():
    t = np.arange(WIDTH + 10 * 2) * GRID
    centres, _, _ = study.fit(t, np.full_like(t, DC))
    assert len(centres) == 11
    assert centres[-1] == pytest.approx(t[-WIDTH:].mean(), abs=1e-15)


# settle

CENTRES = TPD + np.arange(-20, 40) * HOP + HOP / 4


def wrong_at(*indices):
    wrong = np.zeros(len(CENTRES), dtype=bool)
    wrong[list(indices)] = True
    return wrong


def test_settle_ignores_windows_before_pd():
    assert study.settle(CENTRES, wrong_at(0, 5, 19)) == pytest.approx(HOP / 4)


def test_settle_is_the_window_after_the_last_wrong_one():
    assert study.settle(CENTRES, wrong_at(25)) == pytest.approx(6 * HOP + HOP / 4)
    assert study.settle(CENTRES, wrong_at(22, 30)) == pytest.approx(11 * HOP + HOP / 4)
    assert study.settle(CENTRES, wrong_at(58)) == pytest.approx(39 * HOP + HOP / 4)


def test_settle_is_none_when_the_last_window_is_wrong():
    assert study.settle(CENTRES, wrong_at(59)) is None
    assert study.settle(CENTRES, wrong_at(25, 59)) is None


# worst

@pytest.mark.parametrize("values, expected", [
    ([1e-6, 2e-6], 2e-6),
    ([2e-6, 1e-6], 2e-6),
    ([None, 2e-6], None),
    ([2e-6, None], None),
])
def test_worst_over_all_phases(values, expected):
    assert study.worst([{"t": value} for value in values], "t") == expected


@pytest.mark.parametrize("largest", [0, 90, 180, 270])
def test_worst_over_bench_phases_picks_the_largest_of_the_four(largest):
    values = {phase: 1e-6 + phase * 1e-9 for phase in study.PHASES}
    values[largest] = 9e-6
    values[30] = 20e-6
    rows = [{"t": values[phase]} for phase in study.PHASES]
    assert study.worst(rows, "t", study.BENCH_PHASES) == 9e-6
    assert study.worst(rows, "t") == 20e-6


def test_worst_over_bench_phases_skips_a_none_elsewhere():
    rows = [{"t": None if phase == 30 else 1e-6} for phase in study.PHASES]
    assert study.worst(rows, "t", study.BENCH_PHASES) == 1e-6
    assert study.worst(rows, "t") is None


# waveform

def test_waveform_resamples_the_column_onto_the_grid(tmp_path):
    t = np.concatenate([[0], np.cumsum(np.tile([1e-9, 3e-9, 0.5e-9, 7e-9], 250))])
    np.savetxt(tmp_path / "release.dat", np.column_stack([t, 1 + 1e6 * t, 2 - 1e6 * t]), fmt="%.10e",
               header="time v(out) v(inp)", comments=" ")
    grid, out = study.waveform(tmp_path, "release.dat", 1)
    _, inp = study.waveform(tmp_path, "release.dat", 2)
    assert grid[0] == 0
    assert np.allclose(np.diff(grid), GRID, rtol=0, atol=1e-15)
    assert grid[-1] <= t[-1]
    assert np.allclose(out, 1 + 1e6 * grid, rtol=0, atol=1e-9)
    assert np.allclose(inp, 2 - 1e6 * grid, rtol=0, atol=1e-9)


def test_waveform_reads_an_ngspice_file(tmp_path):
    (tmp_path / "release.dat").write_text(
        " time            v(out)          v(inp)          v(inn)         \n"
        " 0.00000000e+00  5.50000000e-01  5.50000000e-01  5.50000000e-01 \n"
        " 5.00000000e-09  5.60000000e-01  5.50000853e-01  5.50000001e-01 \n"
        " 1.00000000e-08  5.80000000e-01  5.50000853e-01  5.50000001e-01 \n")
    grid, out = study.waveform(tmp_path, "release.dat", 1)
    assert np.allclose(grid, [0, 5e-9], rtol=0, atol=1e-18)
    assert np.allclose(out, [0.55, 0.56], rtol=0, atol=1e-12)


def test_waveform_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.waveform(tmp_path, "release.dat", 1)


@pytest.mark.parametrize("garble", [
    " 5.00000000e-09  5.5000X000e-01  5.50000853e-01\n",
    " 5.00000000e-09  5.50000000e-01\n",
    " 5.00000000e-09  nan  5.50000853e-01\n",
    " 5.00000000e-09  5.50000000e-01  inf\n",
    " 1.00000000e-08  5.50000000e-01  5.50000853e-01\n",
])
def test_waveform_garbled_file_fails(tmp_path, garble):
    (tmp_path / "release.dat").write_text(
        " time v(out) v(inp)\n"
        " 0.00000000e+00  5.50000000e-01  5.50000000e-01\n"
        " 1.00000000e-08  5.50000000e-01  5.50000853e-01\n"
        + garble +
        " 2.00000000e-08  5.50000000e-01  5.50000853e-01\n")
    with pytest.raises(ValueError):
        study.waveform(tmp_path, "release.dat", 1)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_waveform_file_without_data_fails(tmp_path):
    (tmp_path / "release.dat").write_text(" time v(out) v(inp)\n")
    with pytest.raises(ValueError):
        study.waveform(tmp_path, "release.dat", 1)


# deck

RELEASE_DECK = ROOT / "studies" / "release.sp"
WAKE_DECK = ROOT / "studies" / "wake.sp"


def changed_lines(source, params):
    before = source.read_text().splitlines()
    after = study.deck(source, params).splitlines()
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


def test_deck_replaces_only_the_named_values():
    changes = changed_lines(RELEASE_DECK, {"rf": "0.36Meg", "phase": "90"})
    assert changes == [
        (".param vcm=0.55 vbus=0.29 tone=3m phase=0", ".param vcm=0.55 vbus=0.29 tone=3m phase=90"),
        (".param cin=10p cgp=1p c1=15p cgn=1p c2=1p rb=3.2Meg rf=2.2Meg",
         ".param cin=10p cgp=1p c1=15p cgn=1p c2=1p rb=3.2Meg rf=0.36Meg"),
    ]


def test_deck_does_not_match_a_longer_name():
    assert changed_lines(RELEASE_DECK, {"step": "28m", "tstop": "80u"}) == [
        (".param step=0 tstep=2.81u", ".param step=28m tstep=2.81u"),
        (".param tstop=20u released=0", ".param tstop=80u released=0"),
    ]


@pytest.mark.parametrize("source, params", [
    *[(RELEASE_DECK, dict(params, phase="30")) for params in study.RELEASE.values()],
    *[(RELEASE_DECK, params) for params in study.LATE_STEP.values()],
    *[(WAKE_DECK, params) for params in study.WAKE.values()],
])
def test_deck_takes_every_variant(source, params):
    changes = changed_lines(source, params)
    assert len(changes) <= len(params)
    text = study.deck(source, params)
    for name, value in params.items():
        assert f" {name}={value}" in text


def test_deck_without_the_param_fails():
    with pytest.raises(SystemExit):
        study.deck(RELEASE_DECK, {"rf": "1Meg", "rload": "1Meg"})


def test_deck_with_two_matching_params_fails(tmp_path):
    source = tmp_path / "release.sp"
    source.write_text(RELEASE_DECK.read_text().replace(".end\n", ".param rf=1Meg\n.end\n"))
    with pytest.raises(SystemExit):
        study.deck(source, {"rf": "0.36Meg"})


# release_figures

def test_release_of_a_settled_tone(tmp_path):
    figures = release(tmp_path, lambda t: DC + TONE * np.sin(OMEGA * t))
    expected = first_centre_after_pd()
    assert 0 <= expected < HOP
    assert figures["t_dc"] == pytest.approx(expected, abs=1e-12)
    assert figures["t_amplitude"] == pytest.approx(expected, abs=1e-12)
    assert figures["t_settle"] == pytest.approx(expected, abs=1e-12)
    assert figures["dc_error_5us_mv"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("error, settled", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_release_dc_limit(tmp_path, error, settled):
    figures = release(tmp_path, lambda t: DC * (1 + error) + TONE * np.sin(OMEGA * t))
    expected = first_centre_after_pd() if settled else None
    assert figures["t_dc"] == pytest.approx(expected, abs=1e-12)
    assert figures["t_settle"] == pytest.approx(expected, abs=1e-12)
    assert figures["t_amplitude"] == pytest.approx(first_centre_after_pd(), abs=1e-12)
    assert figures["dc_error_5us_mv"] == pytest.approx(DC * error * 1e3, abs=1e-5)


@pytest.mark.parametrize("error, settled", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_release_amplitude_limit(tmp_path, error, settled):
    figures = release(tmp_path, lambda t: DC + TONE * (1 + error) * np.cos(OMEGA * t + 1.1))
    expected = first_centre_after_pd() if settled else None
    assert figures["t_amplitude"] == pytest.approx(expected, abs=1e-12)
    assert figures["t_settle"] == pytest.approx(expected, abs=1e-12)
    assert figures["t_dc"] == pytest.approx(first_centre_after_pd(), abs=1e-12)


def test_release_without_tone_judges_dc_only(tmp_path):
    figures = release(tmp_path, lambda t: DC + 0 * t, ac_v=0)
    assert figures["t_amplitude"] == pytest.approx(first_centre_after_pd(), abs=1e-12)
    assert figures["t_settle"] == pytest.approx(first_centre_after_pd(), abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_release_dc_error_falling_through_the_limit(tmp_path, sign):
    # error 2% at pd, falling by 0.25% per us, so 1% at 4 us and 0.75% at 5 us
    def out(t):
        return DC * (1 + sign * (0.02 - 2.5e3 * (t - TPD))) + TONE * np.sin(OMEGA * t)

    figures = release(tmp_path, out)
    assert 4e-6 <= figures["t_dc"] <= 4e-6 + HOP
    assert figures["t_settle"] == figures["t_dc"]
    assert figures["dc_error_5us_mv"] == pytest.approx(sign * DC * 0.0075 * 1e3, abs=0.01)

    centres, levels = figures["centres"], figures["levels"]
    index = np.argmin(np.abs(centres - TPD - figures["t_dc"]))
    assert abs(levels[index] - DC) <= LIMIT * DC < abs(levels[index - 1] - DC)


@pytest.mark.parametrize("error", [0.1, -0.1])
def test_release_exponential_settles_at_tau_ln_error_over_limit(tmp_path, error):
    tau = 2e-6

    def out(t):
        return DC * (1 + error * np.exp(-(t - TPD) / tau))

    figures = release(tmp_path, out, ac_v=0)

    # the fitted level is the mean over the window, sinh(x)/x above the value at its centre
    half = study.PERIOD / tau
    expected = tau * math.log(abs(error) * math.sinh(half) / half / LIMIT)
    assert expected <= figures["t_dc"] <= expected + HOP
    assert figures["dc_error_5us_mv"] == pytest.approx(
        DC * error * math.exp(-5e-6 / tau) * math.sinh(half) / half * 1e3, rel=2e-3)


def test_release_judged_up_to_end(tmp_path):
    def out(t):
        return DC * np.where(t <= 6e-6, 1, 1.1) + TONE * np.sin(OMEGA * t)

    figures = release(tmp_path, out, end=6e-6)
    assert figures["t_dc"] == pytest.approx(first_centre_after_pd(), abs=1e-12)
    last_sample = figures["centres"][-1] + (WIDTH - 1) / 2 * GRID
    assert 6e-6 - HOP < last_sample < 6e-6 + 1e-12
    assert release(tmp_path, out)["t_dc"] is None


def test_release_final_dc_given_overrides_the_operating_point(tmp_path):
    def out(t):
        return 0.6 + TONE * np.sin(OMEGA * t)

    assert release(tmp_path, out, dc_final=0.6)["t_dc"] == pytest.approx(first_centre_after_pd(), abs=1e-12)
    assert release(tmp_path, out)["t_dc"] is None


def test_release_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        study.release_figures(tmp_path, {"out_dc_v": DC, "out_ac_v": TONE})


def test_release_missing_figure_fails(tmp_path):
    t = np.arange(0, 6e-6, GRID)
    write_release(tmp_path, t, np.full_like(t, DC))
    with pytest.raises(KeyError):
        study.release_figures(tmp_path, {"out_dc_v": DC})
