# Mismatch statistics of one row's figure over the runs of signoff sim --samples N

import csv
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

SAMPLE_FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)")
BINS = 30


class McError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    least: float = None
    most: float = None


@dataclass(frozen=True)
class Sample:
    seed: int
    value: float


@dataclass(frozen=True)
class Summary:
    corner: str
    count: int
    mean: float
    sigma: float
    least: Sample
    greatest: Sample
    worst: Sample

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def row(config, name):
    """The [[spec]] row of this name in a signoff configuration, which must have samples."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("spec", [])
    except OSError as error:
        raise McError(f"{config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise McError(f"{config}: {error}") from None
    found = next((entry for entry in entries if entry.get("name") == name), None)
    if found is None:
        raise McError(f"{config} has no [[spec]] row {name}")
    if not found.get("samples"):
        raise McError(f"the row {name} in {config} has no samples")
    bench, _, figure = found.get("figure", "").partition(".")
    if not bench or not figure:
        raise McError(f"the row {name} in {config} names no figure as BENCH.NAME")
    return Row(name, bench, figure, found.get("unit", ""), found.get("min"), found.get("max"))


def read_value(log, figure):
    """The last value printed as 'figure = number' in one run's log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise McError(f"{log}: {error.strerror}") from None
    printed = re.findall(rf"(?im)^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", text)
    if not printed:
        raise McError(f"{log}: no line '{figure} = number'")
    try:
        value = float(printed[-1])
    except ValueError:
        raise McError(f"{log}: {figure} = {printed[-1]} is no number") from None
    if not math.isfinite(value):
        raise McError(f"{log}: {figure} = {printed[-1]} is not finite")
    return value


def samples(folder, figure):
    """(corner, samples by seed) from the sample folders that signoff leaves under spec/BENCH."""
    folder = Path(folder)
    if not folder.is_dir():
        raise McError(f"{folder}: no such folder")
    found, corners = [], set()
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(path.name)
        if path.is_dir() and match:
            corners.add(match["corner"])
            found.append(Sample(int(match["seed"]), read_value(path / "run.log", figure)))
    if not found:
        raise McError(f"{folder} holds no mismatch sample")
    if len(corners) > 1:
        raise McError(f"{folder} holds samples of {', '.join(sorted(corners))}; one corner at a time")
    return corners.pop(), sorted(found, key=lambda sample: sample.seed)


def summarize(corner, found):
    """Mean and sigma as signoff takes them (sigma with n - 1), and the extreme samples."""
    if len(found) < 2:
        raise McError(f"a sigma needs 2 samples or more, and there are {len(found)}")
    values = [sample.value for sample in found]

    # ties go to the lower seed, so the order of the samples never changes the pick
    ordered = sorted(found, key=lambda sample: sample.seed)
    least = min(ordered, key=lambda sample: sample.value)
    greatest = max(ordered, key=lambda sample: sample.value)
    worst = max(ordered, key=lambda sample: abs(sample.value))
    return Summary(corner, len(found), statistics.fmean(values), statistics.stdev(values), least, greatest, worst)


def limits(row):
    words = []
    if row.least is not None:
        words.append(f"at least {row.least:g} {row.unit}")
    if row.most is not None:
        words.append(f"at most {row.most:g} {row.unit}")
    return " and ".join(words) or "no limit"


def met(row, summary):
    return ((row.least is None or summary.low >= row.least)
            and (row.most is None or summary.high <= row.most))


def lines(row, summary):
    unit = row.unit
    return [
        f"{row.name} over {summary.count} samples at {summary.corner}: {row.bench}.{row.figure}",
        f"  mean {summary.mean:.6g} {unit}, sigma {summary.sigma:.6g} {unit}, 3 sigma {3 * summary.sigma:.6g} {unit}",
        f"  mean - 3 sigma {summary.low:.6g} {unit}, mean + 3 sigma {summary.high:.6g} {unit}, "
        f"{'met' if met(row, summary) else 'unmet'} ({limits(row)})",
        f"  least {summary.least.value:.6g} {unit} (seed {summary.least.seed}), "
        f"greatest {summary.greatest.value:.6g} {unit} (seed {summary.greatest.seed})",
    ]


def write_tables(row, summary, found, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = out / f"{row.name}.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["statistic", "value", "unit"])
        writer.writerow(["samples", summary.count, ""])
        for name, value in (("mean", summary.mean), ("sigma", summary.sigma), ("3sigma", 3 * summary.sigma),
                            ("mean-3sigma", summary.low), ("mean+3sigma", summary.high),
                            ("least", summary.least.value), ("greatest", summary.greatest.value)):
            writer.writerow([name, f"{value:.9g}", row.unit])
    every = out / f"{row.name}_samples.csv"
    with open(every, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", row.figure])
        writer.writerows([sample.seed, f"{sample.value:.9g}"] for sample in found)
    return table, every


def plot(row, summary, found, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    axes.hist([sample.value for sample in found], bins=min(BINS, max(5, summary.count // 5)), color="#4c72b0", edgecolor="white")
    axes.axvline(summary.mean, color="black", linewidth=1.2, label=f"mean {summary.mean:.4g} {row.unit}")
    spread = f"mean \u00b1 3 sigma, sigma {summary.sigma:.4g} {row.unit}"
    for bound, label in ((summary.low, spread), (summary.high, None)):
        axes.axvline(bound, color="#c44e52", linestyle="--", linewidth=1.2, label=label)
    axes.set_xlabel(f"{row.figure} ({row.unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"{row.name}: {summary.count} mismatch samples at {summary.corner}, {limits(row)}", fontsize=10)
    axes.legend(fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def run(config, name, runs, out):
    """Statistics, tables and histogram of one row from the folder that signoff sim --out was given."""
    chosen = row(config, name)
    corner, found = samples(Path(runs) / "spec" / chosen.bench, chosen.figure)
    summary = summarize(corner, found)
    for line in lines(chosen, summary):
        print(line)
    written = [*write_tables(chosen, summary, found, out), plot(chosen, summary, found, Path(out) / f"{name}.png")]
    print(f"dinar mc: wrote {', '.join(map(str, written))}")
    return summary
