# Settling of the outputs after each release from power-down, as the startup testbench's post script

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dinar import spec

# Files that the deck writes in its run folder
#   startup_wave.txt: wrdata of v(pd) and then v(out0) to v(out3), so its columns are
#     time pd time out0 time out1 time out2 time out3, with time in s and levels in V
#   startup_final.txt: name = number lines, as ngspice's print writes them
#     vcm_v, the common-mode level (V)
#     tone_v, the tone's amplitude at each bus (V)
#     dc_outK_v, output K at the operating point with pd low (V)
#     gain_outK, |v(outK) / v(busK)| at 1 MHz in the ac analysis at that operating point
WAVE = "startup_wave.txt"
FINAL = "startup_final.txt"
SPEC = Path("specs") / "readout.yaml"
GAIN_ROW = "gain"

CHANNELS = 4
RELEASES = ("first", "second")
TONE_HZ = 1e6
WINDOW_CYCLES = 4
POINTS_PER_CYCLE = 200
STRIDE_POINTS = POINTS_PER_CYCLE // 4
TOLERANCE = 0.01
OUTPUT_SWING_V = 0.2

# Points further apart than this are refused. The fits' grid is read off the run by cubic
# interpolation, which moves the fitted amplitude of a 1 MHz tone by under 0.01% at 40 ns, where
# straight lines between the points would lower it by (pi f step)^2 / 3, 0.5%.
LARGEST_STEP_S = 40e-9


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Final:
    vcm: float
    tone: float
    dc: tuple
    gain: tuple


@dataclass(frozen=True)
class Release:
    fall: float
    end: float

    @property
    def span(self):
        return self.end - self.fall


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


# time, pd and the outputs by channel
def read_wave(path):
    columns = 2 * (CHANNELS + 1)
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise StartupError(f"{path}: line {number}: {len(words)} columns, where wrdata of pd and "
                               f"{CHANNELS} outputs writes {columns}")
        rows.append(numbers(path, number, words))
    data = np.array(rows)

    # every vector carries its own copy of the time
    time = data[:, 0]
    if any(not np.array_equal(data[:, column], time) for column in range(2, columns, 2)):
        raise StartupError(f"{path}: the time columns differ")
    if len(time) < 2:
        raise StartupError(f"{path}: a single time point")

    # ngspice writes a breakpoint twice, and the later value is kept
    steps = np.diff(time)
    if np.any(steps < 0):
        line = int(np.flatnonzero(steps < 0)[0]) + 2
        raise StartupError(f"{path}: time runs backwards at data row {line}")
    if steps.max() > LARGEST_STEP_S * 1.001:
        raise StartupError(f"{path}: points up to {steps.max() * 1e9:.3g} ns apart, "
                           f"more than the {LARGEST_STEP_S * 1e9:g} ns that the fits allow")
    kept = np.append(steps > 0, True)
    values = data[kept][:, 1::2]
    return time[kept], values[:, 0], values[:, 1:].T


def read_final(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or len(value.split()) != 1:
            raise StartupError(f"{path}: line {number}: {line.strip()!r} is not written as name = number")
        if name in found:
            raise StartupError(f"{path}: line {number}: {name} is given twice")
        found[name] = numbers(path, number, value.split())[0]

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


# each fall of pd, up to the next rise or the end of the run
def releases(path, time, pd):
    low, high = pd.min(), pd.max()
    if high - low < 0.1:
        raise StartupError(f"{path}: pd never switches")
    above = pd > (low + high) / 2
    edges = np.flatnonzero(above[1:] != above[:-1])

    # crossings of the mid level, interpolated
    crossings = []
    for index in edges:
        share = ((low + high) / 2 - pd[index]) / (pd[index + 1] - pd[index])
        crossings.append((time[index] + share * (time[index + 1] - time[index]), bool(above[index])))

    found = []
    for position, (moment, falling) in enumerate(crossings):
        if falling:
            later = crossings[position + 1][0] if position + 1 < len(crossings) else time[-1]
            found.append(Release(moment, later))
    if len(found) != len(RELEASES):
        raise StartupError(f"{path}: pd falls {len(found)} times, where the testbench releases {len(RELEASES)} times")
    for release in found:
        if release.span < WINDOW_CYCLES / TONE_HZ:
            raise StartupError(f"{path}: the release at {release.fall * 1e6:.4g} us lasts "
                               f"{release.span * 1e6:.4g} us, less than one window")
    return found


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


# centre from pd's fall, DC and amplitude of every window wholly within the release
def fits(time, values, release):
    step = 1 / (TONE_HZ * POINTS_PER_CYCLE)
    width = WINDOW_CYCLES * POINTS_PER_CYCLE
    count = int(math.floor(release.span / step + 1e-6))

    # one sample in the middle of each step, so a window is symmetric about its centre
    samples = resample(time, values, release.fall + step * (np.arange(count) + 0.5))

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
    time, pd, outputs = read_wave(folder / WAVE)
    final = read_final(folder / FINAL)
    limits = gain_limits(spec_path)
    spans = releases(folder / WAVE, time, pd)

    times = {}
    for name, release in zip(RELEASES, spans):
        for k in range(CHANNELS):
            if working(final.dc[k], final.gain[k], final.vcm, limits):
                centres, dc, amplitude = fits(time, outputs[k], release)
                taken = settling_time(centres, dc, amplitude, final.dc[k], final.gain[k] * final.tone, release.span)
            else:
                taken = release.span
            times[name, k] = taken * 1e6

    figures = {"t_settle_us": max(times.values())}
    for name in RELEASES:
        figures[f"t_settle_{name}_us"] = max(times[name, k] for k in range(CHANNELS))
    for (name, k), value in times.items():
        figures[f"t_settle_{name}_out{k}_us"] = value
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
