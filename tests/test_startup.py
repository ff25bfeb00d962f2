import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from dinar import ngspice, render, startup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
SPEC = ROOT / startup.SPEC
CONFIG = ROOT / "signoff" / "readout.toml"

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

# windows of 2 us stepping by 0.25 us, so the first centre is 1 us after pd falls
FIRST_CENTRE_US = 1.0
QUANTUM_US = 0.25

# 100 nV/rtHz at the output, a bus noise of 6.3 nV/rtHz times the gain, white over the fits' 5 ns
# grid, which takes every other sample
NOISE_DENSITY = 100e-9
NOISE_SIGMA = NOISE_DENSITY / math.sqrt(2 * 2 * STEP)

# The bus noise as the testbench holds it, in levels of 194 ns. The level that starts after
# sample i's time is found in whole numbers, because 194 ns is 77.6 samples.
NOISE_STEP = 194e-9
SLOT = (np.arange(len(TIME)) * 25 + 1939) // 1940 - 1

# The noisiest bench of the measurement is the readout's, whose bus carries about 10.6 nV/rtHz
# at ss_hot (design review of the readout plan, finding 29). Held levels of sigma have the density
# 2 sigma^2 step sinc^2(f step), here set at 1 MHz.
BUS_DENSITY = 10.6e-9
BUS_SIGMA = (BUS_DENSITY / math.sqrt(2 * NOISE_STEP) * math.pi * 1e6 * NOISE_STEP
             / math.sin(math.pi * 1e6 * NOISE_STEP))

# An amplifier's transfer for the noise: Rb Cin's high pass, a closed-loop pole, and the gain
# scaled to GAIN at the tone
TAU_INPUT = 35e-6
TAU_LOOP = 1 / (2 * math.pi * 10e6)
SWEEP_HZ = 1e3 * 10 ** (np.arange(51) / 10)


def shape(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return s * TAU_INPUT / (1 + s * TAU_INPUT) / (1 + s * TAU_LOOP)


SCALE = GAIN / abs(shape(1e6))


def transfer(frequency):
    return SCALE * shape(frequency)


# its response to held levels, as a sum of step responses from the two time constants
def held_response(levels):
    edges = np.arange(len(levels)) * NOISE_STEP
    jumps = np.diff(levels, prepend=0.0)
    response = np.zeros_like(TIME)
    for edge, jump in zip(edges, jumps):
        since = TIME - edge
        later = since > 0
        response[later] += jump * SCALE * TAU_INPUT / (TAU_INPUT - TAU_LOOP) * (
            np.exp(-since[later] / TAU_INPUT) - np.exp(-since[later] / TAU_LOOP))
    return response


def bus_levels(seed, sigma=BUS_SIGMA):
    return np.random.default_rng(seed).normal(0, sigma, (4, SLOT.max() + 1))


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


def write_wave(folder, channels, pd=None, upto=None):
    kept = slice(None) if upto is None else TIME <= upto + STEP / 2
    columns = []
    for values in [pd_wave() if pd is None else pd] + list(channels):
        columns += [TIME[kept], values[kept]]
    np.savetxt(folder / startup.WAVE, np.column_stack(columns), fmt="% .8e", delimiter=" ")


def write_final(folder, dc=(VCM,) * 4, gain=(GAIN,) * 4, vcm=VCM, tone=TONE):
    lines = [f"vcm_v = {vcm:.6e}", f"tone_v = {tone:.6e}"]
    lines += [f"dc_out{k}_v = {value:.9e}" for k, value in enumerate(dc)]
    lines += [f"gain_out{k} = {value:.9e}" for k, value in enumerate(gain)]
    (folder / startup.FINAL).write_text("\n".join(lines) + "\n")


def write_schedule(folder, stopped=None):
    lines = ["pd_falls_us = 1 16", "pd_rises_us = 15", "end_us = 30", "noise_step_ns = 194"]
    if stopped is not None:
        lines.append(f"stopped_us = {stopped * 1e6:g}")
    (folder / startup.SCHEDULE).write_text("\n".join(lines) + "\n")


# the noise sources at the waveform's points, each level held as trrandom holds it
def write_noise(folder, levels=None):
    columns = []
    for k in range(4):
        values = np.zeros_like(TIME) if levels is None else np.where(SLOT >= 0, levels[k][SLOT], 0.0)
        columns += [TIME, values]
    np.savetxt(folder / startup.NOISE, np.column_stack(columns), fmt="% .8e", delimiter=" ")


# each channel's flat gain, or the given transfer at every channel
def write_sweep(folder, gain=(GAIN,) * 4, response=None, frequency=SWEEP_HZ):
    columns = []
    for k in range(4):
        values = np.full(len(frequency), gain[k], dtype=complex) if response is None else response(frequency)
        columns += [frequency, values.real, values.imag]
    np.savetxt(folder / startup.SWEEP, np.column_stack(columns), fmt="% .9e", delimiter=" ")


# a whole run without bus noise
def write_run(folder, channels, dc=(VCM,) * 4, gain=(GAIN,) * 4):
    write_schedule(folder)
    write_wave(folder, channels)
    write_noise(folder)
    write_final(folder, dc=dc, gain=gain)
    write_sweep(folder, gain=gain)


def measure(folder):
    return startup.measure(folder, SPEC)


def post(folder):
    return subprocess.run([sys.executable, "-m", "dinar.startup"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def every(figures, value):
    return {name: value for name in figures}


# Noise alone

def noisy_run(folder, seed, record=True):
    levels = bus_levels(seed)
    channels = [values + held_response(levels[k]) for k, values in enumerate(outputs())]
    write_schedule(folder)
    write_wave(folder, channels)
    write_noise(folder, levels if record else None)
    write_final(folder)
    write_sweep(folder, response=transfer)


def test_noise_alone_is_settled_from_the_first_window(tmp_path):
    noisy_run(tmp_path, seed=4)
    figures = measure(tmp_path)
    assert len(figures) == 11
    assert figures == pytest.approx(every(figures, FIRST_CENTRE_US), abs=1e-9)


def amplitude_scatter(folder):
    schedule = startup.read_schedule(folder / startup.SCHEDULE)
    time, _, channels = startup.read_wave(folder / startup.WAVE)
    levels = startup.read_noise(folder / startup.NOISE, time, schedule)
    sweep = startup.read_sweep(folder / startup.SWEEP, startup.TONE_HZ, startup.read_final(folder / startup.FINAL))
    deviations = []
    for k, values in enumerate(channels):
        noise = startup.noise_response(levels[k], NOISE_STEP, sweep.frequency, sweep.response[k])
        for release in schedule.releases():
            _, _, amplitude = startup.fits(time, values, release, noise)
            deviations.append(amplitude / AMPLITUDE - 1)
    return np.sqrt(np.mean(np.square(deviations)))


def test_subtraction_takes_the_noise_off_the_fits(tmp_path):
    # Without the record, the noise moves a two-cycle fit's amplitude by the output density over
    # sqrt(2 us), 10.6 nV/rtHz times the gain of 15.85, so 119 uV or 0.250% of 47.6 mV. With it,
    # what is left is the filter's own error.
    hand = BUS_DENSITY * GAIN / math.sqrt(2e-6) / AMPLITUDE
    assert hand == pytest.approx(0.0025, abs=0.0001)
    noisy_run(tmp_path, seed=5, record=False)
    assert amplitude_scatter(tmp_path) == pytest.approx(hand, rel=0.25)
    noisy_run(tmp_path, seed=5)
    assert amplitude_scatter(tmp_path) < hand / 100


def test_noise_that_no_record_holds_moves_a_fitted_amplitude_by_its_density():
    # sqrt(density^2 / 2 us) / amplitude is 0.149%
    deviations = []
    schedule_releases = [startup.Release(fall, end) for fall, end in zip(FALLS, ENDS)]
    for release in schedule_releases:
        for values in outputs(noise=NOISE_SIGMA, seed=2):
            _, _, amplitude = startup.fits(TIME, values, release)
            deviations.append(amplitude / AMPLITUDE - 1)
    scatter = np.sqrt(np.mean(np.square(deviations)))
    assert scatter < 0.002
    assert scatter == pytest.approx(0.00149, rel=0.25)


# Settling just inside and just outside 1%, at a known time

# The output jumps to its residual error 3.2 us after pd falls. The first window that starts after
# that starts at 3.25 us, so its centre is 4.25 us after the fall, and the window before it holds
# 0.2 us of the output before the step. A residual past 1% never settles,
# and the release then counts its whole span of 14 us.
@pytest.mark.parametrize("residual, expected", [
    (0.0099, 4.25), (-0.0099, 4.25), (0.0101, SPAN_US), (-0.0101, SPAN_US),
])
def test_dc_limit(tmp_path, residual, expected):
    write_run(tmp_path, outputs(dc_step(3.2, residual)))
    figures = measure(tmp_path)
    assert figures == pytest.approx(every(figures, expected), abs=1e-9)


@pytest.mark.parametrize("residual, expected", [
    (0.0099, 4.25), (-0.0099, 4.25), (0.0101, SPAN_US), (-0.0101, SPAN_US),
])
def test_amplitude_limit(tmp_path, residual, expected):
    write_run(tmp_path, outputs(amplitude_step(3.2, residual)))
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
    # within 1% after tau ln 100 = 4.605 us. A window's fit gives the mean error over its 2 us,
    # sinh(x) / x = 1.175 times the error at its centre (x = 1 us / tau), so the fits come within
    # 1% at tau ln(100 sinh(x) / x) = 4.767 us. Windows are centred every 0.25 us, and the first
    # centre after that is 5.0 us, 0.4 us above tau ln 100, where a factor of 2 in tau would
    # give 2.5 us or 9.75 us.
    tau_us = 1.0
    x = 1.0 / tau_us
    hand_us = tau_us * math.log(100)
    fitted_us = tau_us * math.log(100 * math.sinh(x) / x)
    expected = math.ceil(fitted_us / QUANTUM_US) * QUANTUM_US
    assert expected == 5.0

    write_run(tmp_path, outputs(lag(tau_us)))
    figures = measure(tmp_path)
    assert figures == pytest.approx(every(figures, expected), abs=1e-9)

    # the window's mean adds 0.161 us to tau ln 100, and the grid up to 0.25 us more
    assert 0 < figures["t_settle_us"] - hand_us <= (fitted_us - hand_us) + QUANTUM_US


def test_behavioural_run_against_hand_calculation(tmp_path):
    # The DC lags with tau = 1.04 us, and the tone is at its full amplitude from pd's fall. After
    # the full power-down the error starts at 100%, so the fits settle at tau ln(100 sinh(x) / x)
    # = 4.945 us (x = 1 us / tau), 5.0 us on the window grid. The pd pulse of 1 us takes
    # 1 - exp(-1 us / tau) = 62% of the DC away, which settles at 4.445 us, 4.5 us on the grid.
    # The deck's noise is held levels with its record, as the testbench's, so the run also checks
    # the record and the sweep against what ngspice writes.
    shutil.copy(CASES / "behavioural.sp", tmp_path)
    ngspice.run(tmp_path, "behavioural.sp")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    first = [float(printed[f"t_settle_first_out{k}_us"]) for k in range(4)]
    second = [float(printed[f"t_settle_second_out{k}_us"]) for k in range(4)]
    assert first == [5.0] * 4
    assert second == [4.5] * 4
    assert float(printed["t_settle_us"]) == 5.0


# A recorded release

NOISELESS = CASES / "noiseless"
TOLERANCE_PD = 0.01


# the run's points without bus noise, in the files that the measurement reads
def noiseless_run(folder):
    table = np.loadtxt(NOISELESS / "wave.txt")
    time = table[:, 0] * 1e-9
    columns = []
    for values in table[:, 1:].T:
        columns += [time, values]
    np.savetxt(folder / startup.WAVE, np.column_stack(columns), fmt="% .10e")
    noise = []
    for k in range(4):
        noise += [time, np.zeros_like(time)]
    np.savetxt(folder / startup.NOISE, np.column_stack(noise), fmt="% .10e")
    for name in (startup.SCHEDULE, startup.FINAL, startup.SWEEP):
        shutil.copy(NOISELESS / name.removeprefix("startup_"), folder / name)
    return time, table[:, 1], table[:, 2:].T


# From the release's fall to the last point outside the band that the settled waveform sweeps
# when its DC and its amplitude each move by 1%. The outputs start to fall as soon as pd starts to
# rise, before its mid level, so only the points with pd within 1% of vss count.
def sample_by_sample(time, pd, values, release, dc, amplitude, phase):
    inside = (time > release.fall) & (time <= release.end) & (pd < TOLERANCE_PD * pd.max())
    angle = 2 * math.pi * startup.TONE_HZ * time[inside] + phase
    error = values[inside] - (dc + amplitude * np.sin(angle))
    bound = startup.TOLERANCE * (abs(dc) + amplitude * np.abs(np.sin(angle)))
    outside = np.flatnonzero(np.abs(error) > bound)
    return (time[inside][outside[-1]] - release.fall) * 1e6 if outside.size else 0.0


def test_noiseless_release_against_its_samples(tmp_path):
    time, pd, channels = noiseless_run(tmp_path)
    figures = measure(tmp_path)
    schedule = startup.read_schedule(tmp_path / startup.SCHEDULE)
    final = startup.read_final(tmp_path / startup.FINAL)
    sweep = startup.read_sweep(tmp_path / startup.SWEEP, startup.TONE_HZ, final)
    at_tone = sweep.response[:, int(np.argmin(np.abs(sweep.frequency - startup.TONE_HZ)))]
    for name, release in zip(startup.RELEASES, schedule.releases()):
        for k, values in enumerate(channels):
            phase = math.radians(PHASES[k]) + np.angle(at_tone[k])
            samples = sample_by_sample(time, pd, values, release, final.dc[k], final.tone * abs(at_tone[k]), phase)
            windowed = figures[f"t_settle_{name}_out{k}_us"]
            assert samples <= windowed <= samples + 1.0, (name, k, samples, windowed)


# A dead amplifier

def test_no_amplitude_prints_the_span(tmp_path):
    channels = outputs()
    channels[1] = np.where(pd_wave() < VDD / 2, VCM, 0.0)
    write_run(tmp_path, channels, gain=(GAIN, 0.0, GAIN, GAIN))
    figures = measure(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_first_out1_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_second_out1_us"] == pytest.approx(SPAN_US)
    assert figures["t_settle_first_out0_us"] == pytest.approx(FIRST_CENTRE_US)


def test_dc_outside_the_output_range_prints_the_span(tmp_path):
    # an output held at vss, which the waveform settles to as well
    channels = outputs()
    channels[2] = outputs(final_dc=0.0)[2]
    write_run(tmp_path, channels, dc=(VCM, VCM, 0.0, VCM))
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
    write_run(tmp_path, outputs(amplitude=amplitude), gain=(10 ** (gain_db / 20),) * 4)
    assert measure(tmp_path)["t_settle_us"] == pytest.approx(expected)


@pytest.mark.parametrize("offset, expected", [
    (-0.201, SPAN_US), (-0.199, FIRST_CENTRE_US), (0.199, FIRST_CENTRE_US), (0.201, SPAN_US),
])
def test_output_range_limits(tmp_path, offset, expected):
    write_run(tmp_path, outputs(final_dc=VCM + offset), dc=(VCM + offset,) * 4)
    assert measure(tmp_path)["t_settle_us"] == pytest.approx(expected)


# A run ended early

def startup_row_max():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(row for row in rows if row["name"] == "amp_startup")["max"]


def test_run_cut_4_us_after_pd_fails_the_row(tmp_path):
    # The deck ends a run whose rstp has not fallen 4 us after pd, and says so in the schedule.
    # Such a run has no final state, and each release counts its scheduled length.
    cut = FALLS[0] + 4e-6
    write_schedule(tmp_path, stopped=cut)
    write_wave(tmp_path, outputs(), upto=cut)
    figures = measure(tmp_path)
    assert figures == pytest.approx(every(figures, SPAN_US), abs=1e-9)
    assert figures["t_settle_us"] > startup_row_max()


def test_run_cut_without_the_schedule_saying_so_fails(tmp_path):
    write_run(tmp_path, outputs())
    write_wave(tmp_path, outputs(), upto=FALLS[0] + 4e-6)
    with pytest.raises(startup.StartupError, match="record ends at 5 us, where the schedule ends at 30 us"):
        measure(tmp_path)


def test_stop_past_the_record_fails(tmp_path):
    write_schedule(tmp_path, stopped=FALLS[0] + 6e-6)
    write_wave(tmp_path, outputs(), upto=FALLS[0] + 4e-6)
    with pytest.raises(startup.StartupError, match="where the schedule stopped it at 7 us"):
        measure(tmp_path)


def test_unsettled_release_counts_its_scheduled_length(tmp_path):
    # the second release is cut short by a rise of pd at 29 us in both the schedule and the record
    pd = np.interp(TIME, [0, FALLS[0] - STEP, FALLS[0] + STEP, ENDS[0] - STEP, ENDS[0] + STEP,
                          FALLS[1] - STEP, FALLS[1] + STEP, 29e-6 - STEP, 29e-6 + STEP, ENDS[1]],
                   [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD])
    write_run(tmp_path, outputs(dc_step(3.2, 0.0101)))
    write_wave(tmp_path, outputs(dc_step(3.2, 0.0101)), pd=pd)
    (tmp_path / startup.SCHEDULE).write_text("pd_falls_us = 1 16\npd_rises_us = 15 29\nend_us = 30\n"
                                             "noise_step_ns = 194\n")
    figures = measure(tmp_path)
    assert figures["t_settle_first_us"] == pytest.approx(14.0)
    assert figures["t_settle_second_us"] == pytest.approx(13.0)


# The worst channel and release

# a step 0.7, 1.2, 2.2 or 3.2 us after pd falls settles at 1.75, 2.25, 3.25 or 4.25 us
STEPS_US = (0.7, 1.2, 2.2, 3.2)
SETTLED_US = (1.75, 2.25, 3.25, 4.25)


@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_worst_channel(tmp_path, order):
    steps, expected = STEPS_US[::order], SETTLED_US[::order]

    def errors(release, channel, since):
        return dc_step(steps[channel], 0.0)(release, channel, since)

    write_run(tmp_path, outputs(errors))
    figures = measure(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(4.25)
    assert figures["t_settle_first_us"] == pytest.approx(4.25)
    assert figures["t_settle_second_us"] == pytest.approx(4.25)
    for k in range(4):
        assert figures[f"t_settle_first_out{k}_us"] == pytest.approx(expected[k])
        assert figures[f"t_settle_second_out{k}_us"] == pytest.approx(expected[k])


@pytest.mark.parametrize("first, second", [(3.2, 1.2), (1.2, 3.2)], ids=["first_worse", "second_worse"])
def test_worse_release(tmp_path, first, second):
    def errors(release, channel, since):
        return dc_step((first, second)[release], 0.0)(release, channel, since)

    write_run(tmp_path, outputs(errors))
    figures = measure(tmp_path)
    expected_first, expected_second = (4.25, 2.25) if first > second else (2.25, 4.25)
    assert figures["t_settle_us"] == pytest.approx(4.25)
    assert figures["t_settle_first_us"] == pytest.approx(expected_first)
    assert figures["t_settle_second_us"] == pytest.approx(expected_second)


# The post script

def test_post_prints_every_figure(tmp_path):
    write_run(tmp_path, outputs(dc_step(3.2, 0.0)))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["t_settle_us", "t_settle_first_us", "t_settle_second_us"] + [
        f"t_settle_{release}_out{k}_us" for release in ("first", "second") for k in range(4)]
    assert result.stdout.splitlines()[0] == "t_settle_us = 4.25"


# Bad inputs

def good_inputs(folder):
    write_run(folder, outputs())


@pytest.mark.parametrize("case, file, words", [
    (None, startup.SCHEDULE, "No such file"),
    ("empty.txt", startup.SCHEDULE, "empty"),
    ("garbled_schedule.txt", startup.SCHEDULE, "is no number"),
    ("no_end_schedule.txt", startup.SCHEDULE, "no end_us"),
    ("unordered_schedule.txt", startup.SCHEDULE, "do not alternate"),
    ("one_fall_schedule.txt", startup.SCHEDULE, "pd falls 1 times"),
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
    (None, startup.NOISE, "No such file"),
    ("empty.txt", startup.NOISE, "empty"),
    ("garbled_noise.txt", startup.NOISE, "is no number"),
    ("short_noise_row.txt", startup.NOISE, "7 columns"),
    (None, startup.SWEEP, "No such file"),
    ("empty.txt", startup.SWEEP, "empty"),
    ("garbled_sweep.txt", startup.SWEEP, "is no number"),
    ("no_tone_sweep.txt", startup.SWEEP, "no point at the tone"),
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
    good_inputs(tmp_path)
    write_wave(tmp_path, outputs(), pd=np.full_like(TIME, VDD))
    with pytest.raises(startup.StartupError, match="pd has no edge in the record, where the schedule gives fall at 1 us"):
        measure(tmp_path)


def test_pd_off_the_schedule_fails(tmp_path):
    good_inputs(tmp_path)
    write_wave(tmp_path, outputs(), pd=np.interp(TIME, [0, 1.1e-6, 1.105e-6, 15e-6, 15.005e-6, 16e-6, 16.005e-6],
                                                 [VDD, VDD, 0, 0, VDD, VDD, 0]))
    with pytest.raises(startup.StartupError, match="pd has fall at 1.1025 us"):
        measure(tmp_path)


def test_noise_at_other_times_fails(tmp_path):
    good_inputs(tmp_path)
    columns = []
    for k in range(4):
        columns += [TIME[::2], np.zeros(len(TIME[::2]))]
    np.savetxt(tmp_path / startup.NOISE, np.column_stack(columns), fmt="% .8e")
    with pytest.raises(startup.StartupError, match="times differ from those of the waveforms"):
        measure(tmp_path)


def test_noise_not_held_for_the_step_fails(tmp_path):
    # a level that changes half way, as held levels of 97 ns would
    good_inputs(tmp_path)
    levels = bus_levels(6)
    write_noise(tmp_path, levels)
    data = np.loadtxt(tmp_path / startup.NOISE)
    inside = (TIME > 20 * NOISE_STEP + 100e-9) & (TIME <= 21 * NOISE_STEP)
    data[inside, 3] += 1e-6
    np.savetxt(tmp_path / startup.NOISE, data, fmt="% .8e")
    with pytest.raises(startup.StartupError, match="noise source 1 changes at 3.98.* us, inside a level"):
        measure(tmp_path)


@pytest.mark.parametrize("frequency, words", [
    (SWEEP_HZ[:41], "sweep ends at 10 MHz, below the 51.55 MHz"),
    (SWEEP_HZ[10:], "sweep starts at 1e\\+04 Hz, above the 2500 Hz"),
], ids=["narrow", "late_start"])
def test_sweep_too_short_fails(tmp_path, frequency, words):
    good_inputs(tmp_path)
    write_sweep(tmp_path, frequency=frequency)
    with pytest.raises(startup.StartupError, match=words):
        measure(tmp_path)


def test_sweep_against_the_final_gain_fails(tmp_path):
    good_inputs(tmp_path)
    write_sweep(tmp_path, gain=(GAIN, GAIN, GAIN * 1.0001, GAIN))
    with pytest.raises(startup.StartupError, match="response of output 2 at 1 MHz is 15.8"):
        measure(tmp_path)


@pytest.mark.parametrize("shift, refused", [(4.9e-9, False), (5.1e-9, True)])
def test_pd_edge_against_the_schedule(tmp_path, shift, refused):
    good_inputs(tmp_path)
    corners = [0, FALLS[0] + shift - STEP, FALLS[0] + shift + STEP, ENDS[0] - STEP, ENDS[0] + STEP,
               FALLS[1] - STEP, FALLS[1] + STEP, ENDS[1]]
    write_wave(tmp_path, outputs(), pd=np.interp(TIME, corners, [VDD, VDD, 0, 0, VDD, VDD, 0, 0]))
    if refused:
        with pytest.raises(startup.StartupError, match="pd has fall at 1.0051 us"):
            measure(tmp_path)
    else:
        assert measure(tmp_path)["t_settle_us"] == pytest.approx(FIRST_CENTRE_US)


# the sweep's top against ten times the rate of 194 ns levels, 51.55 MHz, and its start against 2.5 kHz
@pytest.mark.parametrize("frequency, refused", [
    (np.append(SWEEP_HZ[SWEEP_HZ < 5e7], 51.6e6), False),
    (np.append(SWEEP_HZ[SWEEP_HZ < 5e7], 51.5e6), True),
    (np.insert(SWEEP_HZ[SWEEP_HZ > 2.6e3], 0, 2.5e3), False),
    (np.insert(SWEEP_HZ[SWEEP_HZ > 2.6e3], 0, 2.51e3), True),
], ids=["top_inside", "top_outside", "start_inside", "start_outside"])
def test_sweep_limits(tmp_path, frequency, refused):
    good_inputs(tmp_path)
    write_sweep(tmp_path, frequency=frequency)
    if refused:
        with pytest.raises(startup.StartupError, match="the sweep (ends|starts) at"):
            measure(tmp_path)
    else:
        assert measure(tmp_path)["t_settle_us"] == pytest.approx(FIRST_CENTRE_US)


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



def test_deck_schedule_follows_pd(deck):
    pwl = re.search(r"^vpd pd 0 dc 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    corners = [float(word.rstrip("u")) for word in pwl[0::2] if word != "0"]
    schedule = dict(re.findall(r'^echo "(\w+) = ([^"]*)" >>? startup_schedule.txt$', deck, re.M))
    falls = [float(word) for word in schedule["pd_falls_us"].split()]
    rises = [float(word) for word in schedule["pd_rises_us"].split()]
    assert falls == pytest.approx([(corners[0] + corners[1]) / 2, (corners[4] + corners[5]) / 2])
    assert rises == pytest.approx([(corners[2] + corners[3]) / 2])
    tran = re.search(r"^tran (\S+) (\S+)u 0 (\S+)$", deck, re.M)
    assert float(schedule["end_us"]) == float(tran.group(2))
    step = float(re.search(r"trrandom\(2 (\S+) ", deck).group(1))
    assert float(schedule["noise_step_ns"]) == pytest.approx(step * 1e9)


def test_deck_halts_4_us_after_pd_falls(deck):
    pwl = re.search(r"^vpd pd 0 dc 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    halt = re.search(r"^stop when time > (\S+)u$", deck, re.M)
    assert float(halt.group(1)) == pytest.approx(float(pwl[2].rstrip("u")) + 4)


def test_deck_sweep_passes_the_tone_and_spans_the_noise(deck):
    points, start, stop = re.search(r"^\s*ac dec (\S+) (\S+) (\S+)$", deck, re.M).groups()
    index = {int(found) for found in re.findall(r"gain_out\d = mag\(response\d\[(\d+)\]\)", deck)}
    assert len(index) == 1
    assert float(start) * 10 ** (index.pop() / int(points)) == pytest.approx(startup.TONE_HZ, rel=1e-9)
    step = float(re.search(r"trrandom\(2 (\S+) ", deck).group(1))
    assert float(stop) * step >= startup.NOISE_BAND_STEPS
    # below the first bin of the filter's record, whatever its length
    assert float(start) <= 1 / startup.PAD_S
