"""Runs the release and wake studies, one ngspice run per folder under build/studies."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RUNS = HERE.parent / "build" / "studies"

PHASES = tuple(range(0, 360, 30))
BENCH_PHASES = (0, 90, 180, 270)
TPD = 1e-6
PERIOD = 1e-6
GRID = 5e-9

RELEASE = {
    "plan": {},
    "together": {"trstp": "3.1u"},
    "reversed": {"trstp": "3.1u", "trstn": "2.8u"},
    "rf_0p9us": {"rf": "0.9Meg"},
    "scaled": {"c1": "39p", "c2": "2.5p", "rf": "0.36Meg", "rstn_on": "12k"},
    "scaled_late": {"c1": "39p", "c2": "2.5p", "rf": "0.36Meg", "rstn_on": "12k", "trstp": "3u", "trstn": "3.3u"},
    "settle_abrupt": {"settle_on": "1Meg", "tsettle": "4.1u"},
    "settle_soft": {"settle_on": "1Meg", "tsettle": "3.6u", "settle_ramp": "0.5u"},
}

LATE_STEP = {
    "plan": {"tone": "0", "step": "28m", "tstop": "80u"},
    "scaled": {"tone": "0", "step": "28m", "tstop": "80u", "c1": "39p", "c2": "2.5p", "rf": "0.36Meg",
               "rstn_on": "12k"},
}

WAKE = {
    "plain": {"clear_on": "1e12"},
    "clear": {},
}


def deck(source, params):
    text = source.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise SystemExit(f"{source.name}: no single .param {name}")
    return text


def run(source, name, params):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / source.name).write_text(deck(source, params))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=True)
    text = (folder / "ngspice.log").read_text()
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}
    return folder, figures


def waveform(folder, dat, column):
    data = np.loadtxt(folder / dat, skiprows=1, ndmin=2)
    if len(data) < 2 or not np.isfinite(data).all() or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{folder / dat}: not a waveform with rising time and finite values")
    grid = np.arange(data[0, 0], data[-1, 0], GRID)
    return grid, np.interp(grid, data[:, 0], data[:, column])


def fit(t, v, hop=10e-9, cycles=2):
    """DC level and 1 MHz amplitude of every window of two cycles, with a slope term for the drift."""
    width = int(round(cycles * PERIOD / GRID))
    step = int(round(hop / GRID))
    centres, levels, amplitudes = [], [], []
    for start in range(0, len(t) - width + 1, step):
        tw = t[start:start + width]
        centre = tw.mean()
        basis = np.column_stack([np.ones(width), np.sin(2 * np.pi * tw / PERIOD),
                                 np.cos(2 * np.pi * tw / PERIOD), tw - centre])
        coefficients = np.linalg.lstsq(basis, v[start:start + width], rcond=None)[0]
        centres.append(centre)
        levels.append(coefficients[0])
        amplitudes.append(np.hypot(coefficients[1], coefficients[2]))
    return np.array(centres), np.array(levels), np.array(amplitudes)


def settle(centres, wrong):
    """Time from pd to the first window after the last unsettled one, or None if the run ends unsettled."""
    after = centres >= TPD
    wrong = wrong & after
    if wrong[-1]:
        return None
    if not wrong.any():
        return centres[after][0] - TPD
    last = np.nonzero(wrong)[0][-1]
    return centres[last + 1] - TPD


def release_figures(folder, figures, dc_final=None, end=None):
    t, out = waveform(folder, "release.dat", 1)
    if end is not None:
        out = out[t <= end]
        t = t[t <= end]
    centres, levels, amplitudes = fit(t, out)
    dc_final = figures["out_dc_v"] if dc_final is None else dc_final
    amplitude_final = figures["out_ac_v"]
    dc_wrong = np.abs(levels - dc_final) > 0.01 * abs(dc_final)
    if amplitude_final > 0:
        amplitude_wrong = np.abs(amplitudes - amplitude_final) > 0.01 * amplitude_final
    else:
        amplitude_wrong = np.zeros_like(dc_wrong)
    at_5us = np.argmin(np.abs(centres - (TPD + 5e-6)))
    return {
        "t_dc": settle(centres, dc_wrong),
        "t_amplitude": settle(centres, amplitude_wrong),
        "t_settle": settle(centres, dc_wrong | amplitude_wrong),
        "dc_error_5us_mv": (levels[at_5us] - dc_final) * 1e3,
        "centres": centres,
        "levels": levels,
    }


def microseconds(value, length):
    return f">{length * 1e6:.1f}" if value is None else f"{value * 1e6:.2f}"


def worst(rows, key, phases=PHASES):
    values = [row[key] for phase, row in zip(PHASES, rows) if phase in phases]
    return None if None in values else max(values)


def studies():
    release = HERE / "release.sp"
    wake = HERE / "wake.sp"
    jobs = []
    for variant, params in RELEASE.items():
        for phase in PHASES:
            jobs.append((release, f"release-{variant}-p{phase}", dict(params, phase=str(phase))))
    for variant, params in LATE_STEP.items():
        jobs.append((release, f"late_step-{variant}", params))
    for variant, params in WAKE.items():
        jobs.append((wake, f"wake-{variant}", params))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip([name for _, name, _ in jobs], pool.map(lambda job: run(*job), jobs)))

    # release with the tone, worst over the phases
    length = 20e-6 - TPD - PERIOD
    print("release with a 3 mV tone, times from pd falling in us, Rf noise in nV/rtHz at the bus")
    print(f"{'variant':14} {'settle_12':>9} {'settle_4':>9} {'dc':>7} {'amplitude':>9} "
          f"{'dc_5us_mv':>9} {'rf_27c':>7} {'rf_125c':>7}")
    for variant in RELEASE:
        rows = []
        for phase in PHASES:
            folder, figures = results[f"release-{variant}-p{phase}"]
            rows.append(release_figures(folder, figures))
        error_5us = max(abs(row["dc_error_5us_mv"]) for row in rows)
        print(f"{variant:14} {microseconds(worst(rows, 't_settle'), length):>9} "
              f"{microseconds(worst(rows, 't_settle', BENCH_PHASES), length):>9} "
              f"{microseconds(worst(rows, 't_dc'), length):>7} {microseconds(worst(rows, 't_amplitude'), length):>9} "
              f"{error_5us:9.1f} {figures['rf_noise_27c_nv']:7.2f} {figures['rf_noise_125c_nv']:7.2f}")

    # late bus step, judged against the run's value at 15 us and against the operating point
    print("late bus step of 28 mV just after rstp falls, no tone")
    for variant in LATE_STEP:
        folder, figures = results[f"late_step-{variant}"]
        judged = release_figures(folder, figures)
        centres, levels = judged["centres"], judged["levels"]
        at_15us = levels[np.argmin(np.abs(centres - (15e-6 - PERIOD)))]
        own_end = release_figures(folder, figures, dc_final=at_15us, end=15e-6)
        error_15us = (at_15us - figures["out_dc_v"]) * 1e3
        print(f"  {variant:7} dc error at 5 us {judged['dc_error_5us_mv']:5.1f} mV, at 15 us {error_15us:5.1f} mV, "
              f"t_dc against 15 us {microseconds(own_end['t_dc'], 15e-6 - TPD - PERIOD)} us, "
              f"against the operating point {microseconds(judged['t_dc'], 80e-6 - TPD - PERIOD)} us")

    # wake one-shot
    print("wake: rstp and rstn high time after each pd fall, in us")
    for variant in WAKE:
        _, figures = results[f"wake-{variant}"]
        for k in range(1, 6):
            pulse = "from a full power-down" if k == 1 else f"after a pd pulse of {figures[f'pulse_us_{k}']:.2f} us"
            print(f"  {variant:6} {pulse:32} rstp {figures[f'rstp_us_{k}']:.2f}, rstn {figures[f'rstn_us_{k}']:.2f}")


if __name__ == "__main__":
    sys.exit(studies())
