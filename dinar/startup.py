# Settling of the outputs after each release from power-down, as the startup testbench's post script

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dinar import spec

# Files that the deck writes in its run folder
#   startup_schedule.txt: name = numbers lines, written before the transient
#     pd_falls_us, the mid-level crossings of pd's falls (us)
#     pd_rises_us, those of its rises, one between each two falls (us)
#     end_us, the end of the transient (us)
#     noise_step_ns, how long each random level of the bus noise is held (ns)
#     stopped_us, only in a run that was ended early, the last time in its records (us)
#   startup_wave.txt: wrdata of v(pd) and then v(out0) to v(out3), so its columns are
#     time pd time out0 time out1 time out2 time out3, with time in s and levels in V
#   startup_noise.txt: wrdata of the noise sources, v(busK,toneK), at the same points
#   startup_sweep.txt: wrdata of v(outK) / v(busK) over a log sweep at the final operating point,
#     so its columns are frequency, real and imaginary part for each channel in turn
#   startup_final.txt: name = number lines, as ngspice's print writes them
#     vcm_v, the common-mode level (V)
#     tone_v, the tone's amplitude at each bus (V)
#     dc_outK_v, output K at the operating point with pd low (V)
#     gain_outK, |v(outK) / v(busK)| at 1 MHz in the ac analysis at that operating point
# A run that was ended early needs only the schedule and the waveforms.
SCHEDULE = "startup_schedule.txt"
WAVE = "startup_wave.txt"
NOISE = "startup_noise.txt"
SWEEP = "startup_sweep.txt"
FINAL = "startup_final.txt"
SPEC = Path("specs") / "readout.yaml"
GAIN_ROW = "gain"

CHANNELS = 4
RELEASES = ("first", "second")
TONE_HZ = 1e6
WINDOW_CYCLES = 2
POINTS_PER_CYCLE = 200
STRIDE_POINTS = POINTS_PER_CYCLE // 4
TOLERANCE = 0.01
OUTPUT_SWING_V = 0.2

# Points further apart than this are refused. The fits' grid is read off the run by cubic
# interpolation, which moves the fitted amplitude of a 1 MHz tone by under 0.01% at 40 ns, where
# straight lines between the points would lower it by (pi f step)^2 / 3, 0.5%.
LARGEST_STEP_S = 40e-9

# The record is matched to the schedule within these
EDGE_S = 5e-9
END_S = 1e-9

# The noise's settled response is found by FFT. The padding keeps Rb Cin's tail of about 35 us
# from wrapping round onto the record, to exp(-400 / 35). The sweep must reach ten times the
# rate of the noise's levels, where their spectrum keeps about 1% of its power.
PAD_S = 400e-6
NOISE_BAND_STEPS = 10


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Final:
    vcm: float
    tone: float
    dc: tuple
    gain: tuple


@dataclass(frozen=True)
class Schedule:
    falls: tuple
    rises: tuple
    end: float
    noise_step: float
    stopped: float = None

    # each release from its fall to the next rise or the end of the run
    def releases(self):
        ends = list(self.rises) + [self.end]
        return [Release(fall, ends[index]) for index, fall in enumerate(self.falls)]

    @property
    def last(self):
        return self.end if self.stopped is None else self.stopped


@dataclass(frozen=True)
class Release:
    fall: float
    end: float

    @property
    def span(self):
        return self.end - self.fall


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    response: np.ndarray


def numbers(path, number, words):
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise StartupError(f"{path}: line {number}: {word!r} is no number") from None
        if not math.isfinite(value):
            raise StartupError(f"{path}: line {number}: {word!r} is not finite")
        values.append(value)
    return values


def read_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StartupError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StartupError(f"{path}: not text") from None
    if not text.strip():
        raise StartupError(f"{path}: empty")
    return text


# name = number lines, each name once
def read_names(path, several=False):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        words = value.split()
        if not equals or not name or (len(words) != 1 and not several):
            raise StartupError(f"{path}: line {number}: {line.strip()!r} is not written as name = number")
        if name in found:
            raise StartupError(f"{path}: line {number}: {name} is given twice")
        found[name] = numbers(path, number, words)
    return found


def read_schedule(path):
    found = read_names(path, several=True)
    missing = [name for name in ("pd_falls_us", "pd_rises_us", "end_us", "noise_step_ns") if name not in found]
    if missing:
        raise StartupError(f"{path}: no {', '.join(missing)}")
    for name in ("end_us", "noise_step_ns", "stopped_us"):
        if name in found and len(found[name]) != 1:
            raise StartupError(f"{path}: {name} takes one number, not {len(found[name])}")

    falls = [value * 1e-6 for value in found["pd_falls_us"]]
    rises = [value * 1e-6 for value in found["pd_rises_us"]]
    end = found["end_us"][0] * 1e-6
    if len(falls) != len(RELEASES):
        raise StartupError(f"{path}: pd falls {len(falls)} times, where the testbench releases {len(RELEASES)} times")
    if len(rises) not in (len(falls) - 1, len(falls)):
        raise StartupError(f"{path}: {len(rises)} rises of pd do not fit between {len(falls)} falls")
    edges = [moment for pair in zip(falls, rises + [end]) for moment in pair][:len(falls) + len(rises)]
    if any(later <= earlier for earlier, later in zip([0.0] + edges, edges + [end])):
        raise StartupError(f"{path}: pd's falls and rises do not alternate within the run, starting with a fall")
    if found["noise_step_ns"][0] <= 0:
        raise StartupError(f"{path}: noise_step_ns = {found['noise_step_ns'][0]:g} is not positive")

    stopped = None
    if "stopped_us" in found:
        stopped = found["stopped_us"][0] * 1e-6
        if not falls[0] < stopped <= end:
            raise StartupError(f"{path}: stopped_us = {found['stopped_us'][0]:g} is not between pd's first fall "
                               f"and the end of the run")
    schedule = Schedule(tuple(falls), tuple(rises), end, found["noise_step_ns"][0] * 1e-9, stopped)
    for release in schedule.releases():
        if release.span < WINDOW_CYCLES / TONE_HZ:
            raise StartupError(f"{path}: the release at {release.fall * 1e6:.4g} us lasts "
                               f"{release.span * 1e6:.4g} us, less than one window")
    return schedule


# time and the vectors of a wrdata file, each with its own copy of the time
def read_pairs(path, vectors, what):
    columns = 2 * vectors
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise StartupError(f"{path}: line {number}: {len(words)} columns, where wrdata of {what} writes {columns}")
        rows.append(numbers(path, number, words))
    data = np.array(rows)

    time = data[:, 0]
    if any(not np.array_equal(data[:, column], time) for column in range(2, columns, 2)):
        raise StartupError(f"{path}: the time columns differ")
    if len(time) < 2:
        raise StartupError(f"{path}: a single time point")
    steps = np.diff(time)
    if np.any(steps < 0):
        line = int(np.flatnonzero(steps < 0)[0]) + 2
        raise StartupError(f"{path}: time runs backwards at data row {line}")
    return time, data[:, 1::2].T


# time, pd and the outputs by channel
def read_wave(path):
    time, values = read_pairs(path, CHANNELS + 1, f"pd and {CHANNELS} outputs")

    # ngspice writes a breakpoint twice, and the later value is kept
    steps = np.diff(time)
    if steps.max() > LARGEST_STEP_S * 1.001:
        raise StartupError(f"{path}: points up to {steps.max() * 1e9:.3g} ns apart, "
                           f"more than the {LARGEST_STEP_S * 1e9:g} ns that the fits allow")
    kept = np.append(steps > 0, True)
    return time[kept], values[0, kept], values[1:, kept]


# The noise sources as the levels that trrandom holds. Each level holds from just after one
# multiple of the step to the next multiple, where ngspice sets a breakpoint: the point on the
# breakpoint still has the old level, and the first point after it the new one.
def read_noise(path, time_wave, schedule):
    time, values = read_pairs(path, CHANNELS, f"{CHANNELS} noise sources")
    if not np.array_equal(np.unique(time), time_wave):
        raise StartupError(f"{path}: the times differ from those of the waveforms of the same run")

    step = schedule.noise_step
    count = int(math.ceil(time[-1] / step - 1e-6))
    levels = np.empty((CHANNELS, count))
    index = np.searchsorted(time, (np.arange(count) + 0.5) * step, side="right") - 1
    if np.any(time[index] <= np.arange(count) * step * (1 + 1e-9)):
        raise StartupError(f"{path}: a level of the schedule's {step * 1e9:g} ns step holds no point before its middle")
    slot = np.ceil(time / step - 1e-3).astype(int) - 1
    inside = (np.abs(time / step - np.round(time / step)) > 1e-3) & (slot >= 0) & (slot < count)
    for k in range(CHANNELS):
        levels[k] = values[k, index]
        drift = np.abs(values[k, inside] - levels[k, slot[inside]])
        scale = 1e-6 * max(np.max(np.abs(levels[k])), 1e-12)
        if drift.size and drift.max() > scale:
            at = time[inside][int(np.argmax(drift))]
            raise StartupError(f"{path}: noise source {k} changes at {at * 1e6:.6g} us, inside a level "
                               f"of the schedule's {step * 1e9:g} ns step")
    return levels


def read_sweep(path, tone, final):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 * CHANNELS:
            raise StartupError(f"{path}: line {number}: {len(words)} columns, where wrdata of "
                               f"{CHANNELS} complex responses writes {3 * CHANNELS}")
        rows.append(numbers(path, number, words))
    data = np.array(rows)

    frequency = data[:, 0]
    if any(not np.array_equal(data[:, column], frequency) for column in range(3, 3 * CHANNELS, 3)):
        raise StartupError(f"{path}: the frequency columns differ")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise StartupError(f"{path}: the frequencies do not rise from above 0 Hz over two points or more")
    response = data[:, 1::3] + 1j * data[:, 2::3]

    # the sweep's point at the tone against the final gain
    nearest = int(np.argmin(np.abs(frequency - tone)))
    if abs(frequency[nearest] / tone - 1) > 1e-6:
        raise StartupError(f"{path}: no point at the tone's {tone / 1e6:g} MHz")
    for k in range(CHANNELS):
        if abs(abs(response[nearest, k]) - final.gain[k]) > 1e-6 * final.gain[k]:
            raise StartupError(f"{path}: the response of output {k} at {tone / 1e6:g} MHz is "
                               f"{abs(response[nearest, k]):.6g}, where the final gain is {final.gain[k]:.6g}")
    return Sweep(frequency, response.T)


def read_final(path):
    found = {name: value[0] for name, value in read_names(path).items()}
    channels = range(CHANNELS)
    names = ["vcm_v", "tone_v"] + [f"dc_out{k}_v" for k in channels] + [f"gain_out{k}" for k in channels]
    missing = [name for name in names if name not in found]
    if missing:
        raise StartupError(f"{path}: no {', '.join(missing)}")
    for name in ["vcm_v", "tone_v"]:
        if found[name] <= 0:
            raise StartupError(f"{path}: {name} = {found[name]:g} is not positive")
    for k in channels:
        if found[f"gain_out{k}"] < 0:
            raise StartupError(f"{path}: gain_out{k} = {found[f'gain_out{k}']:g} is no magnitude")
    return Final(found["vcm_v"], found["tone_v"],
                 tuple(found[f"dc_out{k}_v"] for k in channels),
                 tuple(found[f"gain_out{k}"] for k in channels))


# the specification's gain row in dB
def gain_limits(path):
    try:
        rows = spec.load(path).rows
    except spec.SpecError as error:
        raise StartupError(str(error)) from None
    row = next((row for row in rows if row["name"] == GAIN_ROW), None)
    if row is None or "min" not in row or "max" not in row:
        raise StartupError(f"{path}: no row {GAIN_ROW} with a min and a max")
    return row["min"], row["max"]


# pd's mid-level crossings in the record against the schedule's, and the record's end against its end
def check_record(path, time, pd, schedule):
    if abs(time[-1] - schedule.last) > (LARGEST_STEP_S if schedule.stopped is not None else END_S):
        said = "stopped it" if schedule.stopped is not None else "ends"
        raise StartupError(f"{path}: the record ends at {time[-1] * 1e6:.6g} us, where the schedule "
                           f"{said} at {schedule.last * 1e6:.6g} us")

    low, high = pd.min(), pd.max()
    above = pd > (low + high) / 2
    crossings = []
    if high - low >= 0.1:
        for index in np.flatnonzero(above[1:] != above[:-1]):
            share = ((low + high) / 2 - pd[index]) / (pd[index + 1] - pd[index])
            crossings.append((time[index] + share * (time[index + 1] - time[index]), bool(above[index])))

    planned = sorted([(moment, True) for moment in schedule.falls] + [(moment, False) for moment in schedule.rises])
    planned = [(moment, falling) for moment, falling in planned if moment < time[-1]]
    found = [f"{'fall' if falling else 'rise'} at {moment * 1e6:.6g} us" for moment, falling in crossings]
    if len(crossings) != len(planned) or any(
            falling != expected or abs(moment - at) > EDGE_S
            for (moment, falling), (at, expected) in zip(crossings, planned)):
        wanted = [f"{'fall' if falling else 'rise'} at {moment * 1e6:.6g} us" for moment, falling in planned]
        raise StartupError(f"{path}: pd has {', '.join(found) or 'no edge'} in the record, where the schedule "
                           f"gives {', '.join(wanted)}")


# An output's settled response to its own noise source: the held levels on a grid of a whole
# fraction of their step, zero-padded, times the sweep's response interpolated in log frequency.
# The grid's Nyquist frequency stays within the sweep. Returns times and values.
def noise_response(levels, step, frequency, response):
    top = frequency[-1]
    if top * step < NOISE_BAND_STEPS:
        raise StartupError(f"{SWEEP}: the sweep ends at {top / 1e6:.4g} MHz, below the "
                           f"{NOISE_BAND_STEPS / step / 1e6:.4g} MHz that the noise's {step * 1e9:g} ns levels need")
    if frequency[0] * PAD_S > 1:
        raise StartupError(f"{SWEEP}: the sweep starts at {frequency[0]:.4g} Hz, above the "
                           f"{1 / PAD_S:.4g} Hz that the padded record resolves")
    per_level = int(math.floor(2 * top * step))
    grid = step / per_level
    samples = len(levels) * per_level
    length = 1 << int(math.ceil(math.log2(samples + PAD_S / grid)))
    bins = np.fft.rfftfreq(length, grid)

    where = np.log(np.clip(bins, frequency[0], top))
    known = np.log(frequency)
    gain = np.exp(np.interp(where, known, np.log(np.abs(response))))
    phase = np.interp(where, known, np.unwrap(np.angle(response)))
    spectrum = np.fft.rfft(np.repeat(levels, per_level), length)
    values = np.fft.irfft(spectrum * gain * np.exp(1j * phase), length)[:samples]
    return grid * (np.arange(samples) + 0.5), values


# values at the given times by cubic Hermite interpolation, with each point's slope from it and its
# two neighbours, and the end points' from their one neighbour; it passes through every point
def resample(time, values, at):
    widths = np.diff(time)
    secants = np.diff(values) / widths
    slopes = np.empty_like(values)
    slopes[1:-1] = (secants[:-1] * widths[1:] + secants[1:] * widths[:-1]) / (widths[:-1] + widths[1:])
    slopes[0], slopes[-1] = secants[0], secants[-1]

    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    width = widths[index]
    s = (at - time[index]) / width
    return ((1 + 2 * s) * (1 - s) ** 2 * values[index] + s * (1 - s) ** 2 * width * slopes[index]
            + s ** 2 * (3 - 2 * s) * values[index + 1] - s ** 2 * (1 - s) * width * slopes[index + 1])


# centre from pd's fall, DC and amplitude of every window wholly within the release, with the
# noise's settled response taken off first where it is given as times and values
def fits(time, values, release, noise=None):
    step = 1 / (TONE_HZ * POINTS_PER_CYCLE)
    width = WINDOW_CYCLES * POINTS_PER_CYCLE
    count = int(math.floor(release.span / step + 1e-6))

    # one sample in the middle of each step, so a window is symmetric about its centre
    at = release.fall + step * (np.arange(count) + 0.5)
    samples = resample(time, values, at)
    if noise is not None:
        samples = samples - resample(*noise, at)

    # The fit takes a slope as well, because a settling DC is a ramp across the window. Without it
    # the ramp leaks into the sine by 2 slope / omega, which is 4% of the amplitude while the DC of
    # 0.575 V is still 1% off with a 1 us lag.
    offset = step * (np.arange(width) - (width - 1) / 2)
    phase = 2 * math.pi * TONE_HZ * offset
    basis = np.column_stack([np.ones(width), offset, np.sin(phase), np.cos(phase)])
    solver = np.linalg.pinv(basis)

    windows = np.lib.stride_tricks.sliding_window_view(samples, width)[::STRIDE_POINTS]
    coefficients = windows @ solver.T
    centres = step * (np.arange(len(windows)) * STRIDE_POINTS + width / 2)
    return centres, coefficients[:, 0], np.hypot(coefficients[:, 2], coefficients[:, 3])


# a gain within the gain row and a DC within the output swing
def working(dc, gain, vcm, limits):
    gain_db = 20 * math.log10(gain) if gain > 0 else -math.inf
    return limits[0] <= gain_db <= limits[1] and abs(dc - vcm) <= OUTPUT_SWING_V


# from pd's fall to the centre of the first window from which on every fit is within the tolerance
def settling_time(centres, dc, amplitude, final_dc, final_amplitude, span):
    within = (np.abs(dc - final_dc) <= TOLERANCE * abs(final_dc)) & \
             (np.abs(amplitude - final_amplitude) <= TOLERANCE * final_amplitude)
    if not within[-1]:
        return span
    outside = np.flatnonzero(~within)
    return centres[outside[-1] + 1] if outside.size else centres[0]


# settling times in us by figure name, the worst first
def measure(folder, spec_path=SPEC):
    folder = Path(folder)
    schedule = read_schedule(folder / SCHEDULE)
    time, pd, outputs = read_wave(folder / WAVE)
    check_record(folder / WAVE, time, pd, schedule)
    spans = schedule.releases()

    # A run that was ended early has not settled, and every release counts its scheduled length
    times = {}
    if schedule.stopped is not None:
        for name, release in zip(RELEASES, spans):
            for k in range(CHANNELS):
                times[name, k] = release.span * 1e6
    else:
        final = read_final(folder / FINAL)
        limits = gain_limits(spec_path)
        levels = read_noise(folder / NOISE, time, schedule)
        sweep = read_sweep(folder / SWEEP, TONE_HZ, final)
        for k in range(CHANNELS):
            alive = working(final.dc[k], final.gain[k], final.vcm, limits)
            noise = noise_response(levels[k], schedule.noise_step, sweep.frequency, sweep.response[k]) \
                if alive else None
            for name, release in zip(RELEASES, spans):
                if alive:
                    centres, dc, amplitude = fits(time, outputs[k], release, noise)
                    taken = settling_time(centres, dc, amplitude, final.dc[k], final.gain[k] * final.tone,
                                          release.span)
                else:
                    taken = release.span
                times[name, k] = taken * 1e6

    figures = {"t_settle_us": max(times.values())}
    for name in RELEASES:
        figures[f"t_settle_{name}_us"] = max(times[name, k] for k in range(CHANNELS))
    for name in RELEASES:
        for k in range(CHANNELS):
            figures[f"t_settle_{name}_out{k}_us"] = times[name, k]
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
