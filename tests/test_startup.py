import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dinar import ngspice, render, startup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
SPEC = ROOT / startup.SPEC

# The testbench's timing, sampled every 2.5 ns so that the measurement's 5 ns grid, which starts
# half a step after each fall of pd, lands on the samples and no interpolation blurs a limit.
STEP = 2.5e-9
TIME = np.arange(12001) * STEP
FALLS = (1e-6, 16e-6)
ENDS = (15e-6, 30e-6)
SPAN_US = 14.0
VDD = 1.2

VCM = 0.575
TONE = 3e-3
GAIN = 10 ** (24 / 20)
AMPLITUDE = GAIN * TONE
PHASES = (0, 90, 180, 270)

# windows of 4 us stepping by 0.25 us, so the first centre is 2 us after pd falls
FIRST_CENTRE_US = 2.0
QUANTUM_US = 0.25

# 100 nV/rtHz at the output, a bus noise of 6.3 nV/rtHz times the gain, white over the fits' 5 ns
# grid, which takes every other sample
NOISE_DENSITY = 100e-9
NOISE_SIGMA = NOISE_DENSITY / math.sqrt(2 * 2 * STEP)


def pd_wave():
    edge = STEP
    corners = [0, FALLS[0] - edge, FALLS[0] + edge, ENDS[0] - edge, ENDS[0] + edge,
               FALLS[1] - edge, FALLS[1] + edge, ENDS[1]]
    return np.interp(TIME, corners, [VDD, VDD, 0, 0, VDD, VDD, 0, 0])


def settled(release, channel, since):
    return np.zeros_like(since), np.zeros_like(since)


def dc_step(at_us, after):
    # The output sits at 0 V until the step, so any window that reaches back before it is far off.
    def errors(release, channel, since):
        return np.where(since < at_us * 1e-6, -1.0, after), np.zeros_like(since)
    return errors


def amplitude_step(at_us, after):
    def errors(release, channel, since):
        return np.zeros_like(since), np.where(since < at_us * 1e-6, -1.0, after)
    return errors


def lag(tau_us):
    def errors(release, channel, since):
        return -np.exp(-since / (tau_us * 1e-6)), np.zeros_like(since)
    return errors


def outputs(errors=settled, final_dc=VCM, amplitude=AMPLITUDE, noise=0.0, seed=1):
    # Each output is 0 V while pd is high and follows errors(release, channel, time since pd fell)
    # as relative errors of its DC and amplitude while pd is low.
    generator = np.random.default_rng(seed)
    found = []
    for channel, phase in enumerate(PHASES):
        dc, envelope = np.zeros_like(TIME), np.zeros_like(TIME)
        for release, (fall, end) in enumerate(zip(FALLS, ENDS)):
            inside = (TIME >= fall) & (TIME <= end)
            dc_error, amplitude_error = errors(release, channel, TIME[inside] - fall)
            dc[inside] = final_dc * (1 + dc_error)
            envelope[inside] = amplitude * (1 + amplitude_error)
        tone = envelope * np.sin(2 * math.pi * startup.TONE_HZ * TIME + math.radians(phase))
        found.append(dc + tone + noise * generator.standard_normal(len(TIME)))
    return found


def write_wave(folder, channels, pd=None):
    columns = []
    for values in [pd_wave() if pd is None else pd] + list(channels):
        columns += [TIME, values]
    np.savetxt(folder / startup.WAVE, np.column_stack(columns), fmt="% .8e", delimiter=" ")


def write_final(folder, dc=(VCM,) * 4, gain=(GAIN,) * 4, vcm=VCM, tone=TONE):
    lines = [f"vcm_v = {vcm:.6e}", f"tone_v = {tone:.6e}"]
    lines += [f"dc_out{k}_v = {value:.9e}" for k, value in enumerate(dc)]
    lines += [f"gain_out{k} = {value:.9e}" for k, value in enumerate(gain)]
    (folder / startup.FINAL).write_text("\n".join(lines) + "\n")


def measure(folder):
    return startup.measure(folder, SPEC)


def post(folder):
    return subprocess.run([sys.executable, "-m", "dinar.startup"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def every(figures, value):
    return {name: value for name in figures}


# Noise alone

def test_noise_alone_is_settled_from_the_first_window(tmp_path):
    write_wave(tmp_path, outputs(noise=NOISE_SIGMA))
    write_final(tmp_path)
    figures = measure(tmp_path)
    assert len(figures) == 11
    assert figures == pytest.approx(every(figures, FIRST_CENTRE_US), abs=1e-9)


def test_noise_moves_a_fitted_amplitude_well_under_0_2_percent():
    # sqrt(density^2 / 4 us) / amplitude is 0.105%
    deviations = []
    for release in startup.releases("synthetic", TIME, pd_wave()):
        for values in outputs(noise=NOISE_SIGMA, seed=2):
            _, _, amplitude = startup.fits(TIME, values, release)
            deviations.append(amplitude / AMPLITUDE - 1)
    scatter = np.sqrt(np.mean(np.square(deviations)))
    assert scatter < 0.0015
    assert scatter == pytest.approx(0.00105, rel=0.25)


# Settling just inside and just outside 1%, at a known time

# The output jumps to its residual error 3.2 us after pd falls. The first window that starts after
# that starts at 3.25 us, so its centre is 5.25 us after the fall, and the window before it holds
# 0.2 us of the output before the step. A residual past 1% never settles,
# and the release then counts its whole span of 14 us.
@pytest.mark.parametrize("residual, expected", [
    (0.0099, 5.25), (-0.0099, 5.25), (0.0101, SPAN_US), (-0.0101, SPAN_US),
])
def test_dc_limit(tmp_path, residual, expected):
    write_wave(tmp_path, outputs(dc_step(3.2, residual)))
    write_final(tmp_path)
    figures = measure(tmp_path)
    assert figures == pytest.approx(every(figures, expected), abs=1e-9)


@pytest.mark.parametrize("residual, expected", [
    (0.0099, 5.25), (-0.0099, 5.25), (0.0101, SPAN_US), (-0.0101, SPAN_US),
])
def test_amplitude_limit(tmp_path, residual, expected):
    write_wave(tmp_path, outputs(amplitude_step(3.2, residual)))
    write_final(tmp_path)
    figures = measure(tmp_path)
    assert figures == pytest.approx(every(figures, expected), abs=1e-9)


# Against a hand calculation

def sine_on_steps(largest, seed=3):
    # 14 us of a 1 MHz tone on the level of vcm, on steps drawn between a fifth of largest and largest
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, int(14e-6 / (0.2 * largest)) + 1) * largest
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 14e-6]


def test_cubic_resampling_against_hand_calculation():
    # Straight lines between points h apart lower a sine's amplitude by (pi f h)^2 / 3, 0.53% at
    # 40 ns, so a tone at its final amplitude would read half the 1% tolerance low. The cubic
    # keeps every window's amplitude within 0.01% at steps up to 40 ns, at eight phases.
    largest = startup.LARGEST_STEP_S
    hand = (math.pi * startup.TONE_HZ * largest) ** 2 / 3
    assert hand == pytest.approx(0.0053, abs=0.0001)
    time = sine_on_steps(largest)
    release = startup.Release(0.0, time[-1])
    for phase in np.linspace(0, 2 * math.pi, 9)[:-1]:
        values = VCM + AMPLITUDE * np.sin(2 * math.pi * startup.TONE_HZ * time + phase)
        _, dc, amplitude = startup.fits(time, values, release)
        assert np.max(np.abs(amplitude / AMPLITUDE - 1)) < 1e-4
        assert np.max(np.abs(dc / VCM - 1)) < 1e-5

    # Straight lines on the same points lose what the hand calculation gives for their steps: with
    # steps spread evenly from 0.2 to 1 times the largest, and each weighted by its length, the
    # mean square step is (1 - 0.2^4) / (4 * 0.8 * 0.6) = 0.52 of the largest's.
    grid = 5e-9 * (np.arange(2800) + 0.5)
    tone = AMPLITUDE * np.sin(2 * math.pi * startup.TONE_HZ * grid)
    lines = np.interp(grid, time, VCM + AMPLITUDE * np.sin(2 * math.pi * startup.TONE_HZ * time)) - VCM
    loss = 1 - np.dot(lines, tone) / np.dot(tone, tone)
    assert loss == pytest.approx(0.52 * hand, rel=0.1)


@pytest.mark.parametrize("spacing, refused", [(40e-9, False), (41e-9, True)])
def test_largest_step(tmp_path, spacing, refused):
    time = np.arange(0, 30e-6, spacing)
    columns = []
    for values in [np.full_like(time, VDD)] + [np.full_like(time, VCM)] * 4:
        columns += [time, values]
    np.savetxt(tmp_path / startup.WAVE, np.column_stack(columns), fmt="% .8e")
    if refused:
        with pytest.raises(startup.StartupError, match="ns apart"):
            startup.read_wave(tmp_path / startup.WAVE)
    else:
        assert len(startup.read_wave(tmp_path / startup.WAVE)[0]) == len(time)


def test_first_order_step_against_hand_calculation(tmp_path):
    # The output rises from 0 V to its final DC with tau = 1 us at every tone phase. Its error is
    # within 1% after tau ln 100 = 4.605 us. A window's fit gives the mean error over its 4 us,
    # sinh(x) / x = 1.813 times the error at its centre (x = 2 us / tau), so the fits come within
    # 1% at tau ln(100 sinh(x) / x) = 5.200 us. Windows are centred every 0.25 us, and the first
    # centre after that is 5.25 us, 0.65 us above tau ln 100, where a factor of 2 in tau would
    # give 2.6 us or 10.4 us.
    tau_us = 1.0
    x = 2.0 / tau_us
    hand_us = tau_us * math.log(100)
    fitted_us = tau_us * math.log(100 * math.sinh(x) / x)
    expected = math.ceil(fitted_us / QUANTUM_US) * QUANTUM_US
    assert expected == 5.25

    write_wave(tmp_path, outputs(lag(tau_us)))
    write_final(tmp_path)
    figures = measure(tmp_path)
    assert figures == pytest.approx(every(figures, expected), abs=1e-9)

    # the window's mean adds 0.595 us to tau ln 100, and the grid up to 0.25 us more
    assert 0 < figures["t_settle_us"] - hand_us <= (fitted_us - hand_us) + QUANTUM_US


def test_behavioural_run_against_hand_calculation(tmp_path):
    # The DC lags with tau = 1.04 us, and the tone is at its full amplitude from pd's fall. After
    # the full power-down the error starts at 100%, so the fits settle at tau ln(100 sinh(x) / x)
    # = 5.366 us, 5.5 us on the window grid. The pd pulse of 1 us takes 1 - exp(-1 us / tau) = 62%
    # of the DC away, which settles at 4.865 us, 5.0 us on the grid. The run's trnoise does not
    # repeat, and at both windows the DC error is 0.13% of its 1% limit inside, about 20 times its
    # scatter.
    shutil.copy(CASES / "behavioural.sp", tmp_path)
    ngspice.run(tmp_path, "behavioural.sp")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    first = [float(printed[f"t_settle_first_out{k}_us"]) for k in range(4)]
    second = [float(printed[f"t_settle_second_out{k}_us"]) for k in range(4)]
    assert first == [5.5] * 4
    assert second == [5.0] * 4
    assert float(printed["t_settle_us"]) == 5.5


# A dead amplifier

def test_no_amplitude_prints_the_span(tmp_path):
    channels = outputs()
    channels[1] = np.where(pd_wave() < VDD / 2, VCM, 0.0)
    write_wave(tmp_path, channels)
    write_final(tmp_path, gain=(GAIN, 0.0, GAIN, GAIN))
    figures = measure(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_first_out1_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_second_out1_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_first_out0_us"] == pytest.approx(FIRST_CENTRE_US)


def test_dc_outside_the_output_range_prints_the_span(tmp_path):
    # an output held at vss, which the waveform settles to as well
    channels = outputs()
    channels[2] = outputs(final_dc=0.0)[2]
    write_wave(tmp_path, channels)
    write_final(tmp_path, dc=(VCM, VCM, 0.0, VCM))
    figures = measure(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_first_out2_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_second_out2_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_first_out0_us"] == pytest.approx(FIRST_CENTRE_US)


@pytest.mark.parametrize("side, past, expected", [
    (0, -0.01, SPAN_US), (0, 0.01, FIRST_CENTRE_US), (1, -0.01, FIRST_CENTRE_US), (1, 0.01, SPAN_US),
], ids=["below_min", "above_min", "below_max", "above_max"])
def test_gain_row_limits(tmp_path, side, past, expected):
    gain_db = startup.gain_limits(SPEC)[side] + past
    amplitude = 10 ** (gain_db / 20) * TONE
    write_wave(tmp_path, outputs(amplitude=amplitude))
    write_final(tmp_path, gain=(10 ** (gain_db / 20),) * 4)
    assert measure(tmp_path)["t_settle_us"] == pytest.approx(expected)


@pytest.mark.parametrize("offset, expected", [
    (-0.201, SPAN_US), (-0.199, FIRST_CENTRE_US), (0.199, FIRST_CENTRE_US), (0.201, SPAN_US),
])
def test_output_range_limits(tmp_path, offset, expected):
    write_wave(tmp_path, outputs(final_dc=VCM + offset))
    write_final(tmp_path, dc=(VCM + offset,) * 4)
    assert measure(tmp_path)["t_settle_us"] == pytest.approx(expected)


# The worst channel and release

# a step 0.7, 1.2, 2.2 or 3.2 us after pd falls settles at 2.75, 3.25, 4.25 or 5.25 us
STEPS_US = (0.7, 1.2, 2.2, 3.2)
SETTLED_US = (2.75, 3.25, 4.25, 5.25)


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_worst_channel(tmp_path, order):
    steps, expected = STEPS_US[::order], SETTLED_US[::order]

    def errors(release, channel, since):
        return dc_step(steps[channel], 0.0)(release, channel, since)

    write_wave(tmp_path, outputs(errors))
    write_final(tmp_path)
    figures = measure(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(5.25)
    assert figures["t_settle_first_us"] == pytest.approx(5.25)
    assert figures["t_settle_second_us"] == pytest.approx(5.25)
    for k in range(4):
        assert figures[f"t_settle_first_out{k}_us"] == pytest.approx(expected[k])
        assert figures[f"t_settle_second_out{k}_us"] == pytest.approx(expected[k])


@pytest.mark.parametrize("first, second", [(3.2, 1.2), (1.2, 3.2)], ids=["first_worse", "second_worse"])
def test_worse_release(tmp_path, first, second):
    def errors(release, channel, since):
        return dc_step((first, second)[release], 0.0)(release, channel, since)

    write_wave(tmp_path, outputs(errors))
    write_final(tmp_path)
    figures = measure(tmp_path)
    expected_first, expected_second = (5.25, 3.25) if first > second else (3.25, 5.25)
    assert figures["t_settle_us"] == pytest.approx(5.25)
    assert figures["t_settle_first_us"] == pytest.approx(expected_first)
    assert figures["t_settle_second_us"] == pytest.approx(expected_second)


# The post script

def test_post_prints_every_figure(tmp_path):
    write_wave(tmp_path, outputs(dc_step(3.2, 0.0)))
    write_final(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["t_settle_us", "t_settle_first_us", "t_settle_second_us"] + [
        f"t_settle_{release}_out{k}_us" for release in ("first", "second") for k in range(4)]
    assert result.stdout.splitlines()[0] == "t_settle_us = 5.25"


# Bad inputs

def good_inputs(folder):
    write_wave(folder, outputs())
    write_final(folder)


@pytest.mark.parametrize("case, file, words", [
    (None, startup.WAVE, "No such file"),
    ("empty.txt", startup.WAVE, "empty"),
    ("garbled_wave.txt", startup.WAVE, "is no number"),
    ("short_row.txt", startup.WAVE, "9 columns"),
    ("not_finite_wave.txt", startup.WAVE, "is not finite"),
    ("backwards.txt", startup.WAVE, "time runs backwards"),
    ("time_columns_differ.txt", startup.WAVE, "time columns differ"),
    ("coarse.txt", startup.WAVE, "ns apart"),
    (None, startup.FINAL, "No such file"),
    ("empty.txt", startup.FINAL, "empty"),
    ("garbled_final.txt", startup.FINAL, "is no number"),
    ("complex_gain.txt", startup.FINAL, "not written as name = number"),
    ("no_gain.txt", startup.FINAL, "no gain_out3"),
    ("twice.txt", startup.FINAL, "dc_out1_v is given twice"),
], ids=lambda value: str(value))
def test_bad_input_fails(tmp_path, case, file, words):
    good_inputs(tmp_path)
    (tmp_path / file).unlink()
    if case:
        shutil.copy(CASES / case, tmp_path / file)
    result = post(tmp_path)
    assert result.returncode != 0
    assert file in result.stderr and words in result.stderr, result.stderr
    assert result.stdout == ""


def test_pd_that_never_falls_fails(tmp_path):
    write_wave(tmp_path, outputs(), pd=np.full_like(TIME, VDD))
    write_final(tmp_path)
    with pytest.raises(startup.StartupError, match="pd never switches"):
        measure(tmp_path)


def test_a_single_release_fails(tmp_path):
    write_wave(tmp_path, outputs(), pd=np.interp(TIME, [0, 1e-6, 1.005e-6, 30e-6], [VDD, VDD, 0, 0]))
    write_final(tmp_path)
    with pytest.raises(startup.StartupError, match="pd falls 1 times"):
        measure(tmp_path)


# The testbench as rendered

@pytest.fixture(scope="module")
def deck(sizes, tmp_path_factory):
    written = render.cell("amp", sizes, tmp_path_factory.mktemp("amp"))
    return next(path for path in written if path.name == "amp_startup.sp").read_text()


def test_deck_noise_sources(deck, sizes):
    # Four Gaussian sources, each a level held for its step, whose density at 1 MHz, the tone's,
    # is the noise budget: held levels of sigma have 2 sigma^2 step sinc^2(f step)
    found = re.findall(r"^vnoise\d \S+ \S+ dc 0 trrandom\(2 (\S+) 0 (\S+) 0\)$", deck, re.M)
    assert len(found) == 4
    for step, sigma in found:
        x = math.pi * startup.TONE_HZ * float(step)
        at_tone = float(sigma) * math.sqrt(2 * float(step)) * math.sin(x) / x
        assert at_tone == pytest.approx(sizes["budgets"]["noise_nv"] * 1e-9, rel=1e-4)
        # and towards DC no more than 10% denser
        assert 1 < x / math.sin(x) < 1.1


def test_deck_noise_steps_stay_off_the_corners_of_pd(deck):
    step = float(re.search(r"trrandom\(2 (\S+) ", deck).group(1))
    pwl = re.search(r"^vpd pd 0 dc 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    corners = [float(word.rstrip("u")) * 1e-6 for word in pwl[0::2] if word != "0"]
    assert len(corners) == 6
    for corner in corners:
        nearest = round(corner / step) * step
        assert abs(corner - nearest) >= 5e-9, corner


def test_deck_steps_within_what_the_fits_allow(deck):
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert float(tran.group(3)) <= startup.LARGEST_STEP_S

