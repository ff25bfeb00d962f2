# Predictions from dinar's equations held against the sign-off's simulated figures

import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMIT_DB = 1.0
PREDICTION_HEADER = ["figure", "corner", "value", "unit"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic", "configured")
PREFIX = "dinar:compare:"
COLUMNS = ("figure", "corner", "predicted", "simulated", "netlist", "error dB", "status")
HEADINGS = ("Figure", "Corner", "Predicted", "Simulated", "Netlist", "Error (dB)", "Status")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Prediction:
    figure: str
    corner: str
    value: float
    unit: str
    line: int

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    line: int


@dataclass(frozen=True)
class Config:
    corners: list
    figures: dict
    benches: set


@dataclass(frozen=True)
class Pending:
    key: str
    figure: str
    corner: str
    reason: str
    line: int

    def covers(self, figure, corner):
        return self.figure == figure and self.corner in ("*", corner)


@dataclass
class Line:
    figure: str
    corner: str
    predicted: float
    unit: str
    simulated: float = None
    netlist: str = ""
    error: float = None
    reason: str = ""
    status: str = "not simulated"
    pending: str = ""

    def cells(self):
        if self.simulated is None:
            simulated = ""
        else:
            simulated = f"{self.simulated:.6g}"
        if self.error is not None:
            error = f"{self.error:+.4f}"
        else:
            error = self.reason
        return [self.figure, self.corner, f"{self.predicted:.6g}", simulated, self.netlist, error, self.status]


@dataclass
class Result:
    lines: list = field(default_factory=list)
    stale: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def count(self, *statuses):
        return sum(line.status in statuses for line in self.lines)

    @property
    def failed(self):
        return self.count("MISS") > 0 or bool(self.stale)

    def summary(self):
        compared = self.count("ok", "MISS", "listed miss")
        misses = self.count("MISS", "listed miss")
        verdict = "fail" if self.failed else "pass"
        return (f"compare: {compared} compared, {self.count('ok')} within 1 dB, {misses} misses "
                f"({self.count('listed miss')} listed), {self.count('not simulated')} not simulated, {verdict}")


def db_error(predicted, simulated, unit):
    """Signed error in dB, or None where a ratio of the two has no logarithm."""
    if unit == "dB":
        return predicted - simulated
    if predicted == 0 or simulated == 0 or (predicted > 0) != (simulated > 0):
        return None
    return 20 * math.log10(predicted / simulated)


def _number(text):
    try:
        number = float(text)
    except ValueError:
        return None
    return number if math.isfinite(number) else None


def _rows(path, header):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"{path}: can't be read ({error.strerror})") from None
    reader = csv.reader(text.splitlines())
    first = next(reader, None)
    if first != header:
        raise CompareError(f"{path}: line 1: header must be {','.join(header)}, not {','.join(first or [])!r}")
    for fields in reader:
        line = reader.line_num
        if len(fields) != len(header):
            raise CompareError(f"{path}: line {line}: {len(fields)} fields where {len(header)} are needed")
        fields = [entry.strip() for entry in fields]
        for name, entry in zip(header, fields):
            if not entry:
                raise CompareError(f"{path}: line {line}: {name} is empty")
        number = _number(fields[2])
        if number is None:
            raise CompareError(f"{path}: line {line}: value {fields[2]!r} is not a finite number")
        yield line, fields, number


# Predictions

def _check_figure(where, figure):
    bench, _, name = figure.rpartition(".")
    if not bench or not name:
        raise CompareError(f"{where}: figure {figure!r} is not written as BENCH.NAME")


def read_predictions(path):
    found = {}
    for line, (figure, corner, _, unit), value in _rows(path, PREDICTION_HEADER):
        _check_figure(f"{path}: line {line}", figure)
        earlier = found.get((figure, corner))
        if earlier:
            raise CompareError(f"{path}: line {line}: {figure} at {corner} is predicted again (first on line {earlier.line})")
        found[(figure, corner)] = Prediction(figure, corner, value, unit, line)
    return list(found.values())


def write_predictions(rows, path):
    path = Path(path)
    table = {}
    for index, row in enumerate(rows, start=1):
        where = f"{path}: row {index}"
        if isinstance(row, dict):
            row = [row.get(name) for name in PREDICTION_HEADER]
        figure, corner, value, unit = row
        for name, text in zip(("figure", "corner", "unit"), (figure, corner, unit)):
            if not isinstance(text, str) or not text.strip() or text != text.strip():
                raise CompareError(f"{where}: {name} {text!r} is not a non-empty string without spaces around it")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CompareError(f"{where}: value {value!r} is not a finite number")
        _check_figure(where, figure)
        if (figure, corner) in table:
            raise CompareError(f"{where}: {figure} at {corner} is predicted twice")
        table[(figure, corner)] = [figure, corner, repr(float(value)), unit]

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(PREDICTION_HEADER)
        writer.writerows(table.values())


# Simulated values

def read_values(path):
    values = []
    for line, (row, where, _, unit, netlist), number in _rows(path, VALUES_HEADER):
        if netlist not in NETLISTS:
            raise CompareError(f"{path}: line {line}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        values.append(Value(row, where, number, unit, netlist, line))
    return values


# Sign-off configuration

def _read_toml(path, base, parents, merged):
    path = Path(path)
    if path.resolve() in parents:
        raise CompareError(f"{path}: includes itself")
    if path.resolve() in merged["sources"]:
        return
    merged["sources"].add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CompareError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: not valid TOML ({error})") from None

    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise CompareError(f"{path}: include must be a path or a list of paths")
    for name in included:
        other = Path(name) if Path(name).is_absolute() else base / name
        if not other.is_file():
            raise CompareError(f"{path}: include {name!r} is no file under {base}")
        _read_toml(other, base, (*parents, path.resolve()), merged)

    for table in ("corner", "spec", "bench"):
        entries = data.get(table, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise CompareError(f"{path}: {table} must be an array of tables, written [[{table}]]")
        merged[table] += [(path, entry) for entry in entries]


def _name(path, table, entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name.strip():
        raise CompareError(f"{path}: a [[{table}]] has no name")
    return name


def read_config(path, root=None):
    base = Path.cwd() if root is None else Path(root)
    merged = {"corner": [], "spec": [], "bench": [], "sources": set()}
    _read_toml(path, base, (), merged)

    # Corners are merged by name, as an including file may add files to a corner
    corners = list(dict.fromkeys(_name(source, "corner", entry) for source, entry in merged["corner"]))
    benches = {_name(source, "bench", entry) for source, entry in merged["bench"]}

    figures = {}
    for source, entry in merged["spec"]:
        name = _name(source, "spec", entry)
        if name in figures:
            raise CompareError(f"{source}: spec {name} is given twice")
        figure = entry.get("figure", "")
        if not isinstance(figure, str):
            raise CompareError(f"{source}: spec {name}: figure must be a string")
        # A stretch row may name its figure later
        if figure:
            figures[name] = figure

    if not corners:
        raise CompareError(f"{path}: no [[corner]] in it or in its includes")
    return Config(corners, figures, benches)


# Pending list

def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"{path}: can't be read ({error.strerror})") from None

    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(PREFIX):
            continue
        key = words[0]
        reason = words[1].strip() if len(words) > 1 else ""
        parts = key.removeprefix(PREFIX).split(":")
        if len(parts) != 2 or not all(parts):
            raise CompareError(f"{path}: line {number}: {key} is not written as {PREFIX}FIGURE:CORNER")
        if not reason:
            raise CompareError(f"{path}: line {number}: {key} has no reason")
        if key in rows:
            raise CompareError(f"{path}: line {number}: {key} is listed again (first on line {rows[key].line})")
        rows[key] = Pending(key, parts[0], parts[1], reason, number)
    return list(rows.values())


# Comparison

def _simulated(values_path, figure, corner, rows, held):
    found = [value for row in rows for value in held.get((row, corner), [])]
    if not found:
        return None
    first = found[0]
    for other in found[1:]:
        if other.value != first.value:
            raise CompareError(f"{values_path}: {figure} at {corner} has unequal values, "
                               f"{first.value!r} on line {first.line} and {other.value!r} on line {other.line}")
        if other.unit != first.unit:
            raise CompareError(f"{values_path}: {figure} at {corner} has unequal units, "
                               f"{first.unit!r} on line {first.line} and {other.unit!r} on line {other.line}")
    netlist = ", ".join(dict.fromkeys(value.netlist for value in found))
    return first.value, first.unit, netlist


def compare(predictions_path, values_path, config_path, pending_path, root=None):
    predictions = read_predictions(predictions_path)
    values = read_values(values_path)
    config = read_config(config_path, root=root)
    pending = read_pending(pending_path)
    result = Result()

    rows_of = {}
    for row, figure in config.figures.items():
        rows_of.setdefault(figure, []).append(row)

    held = {}
    elsewhere = unknown = 0
    for value in values:
        if value.row not in config.figures:
            unknown += 1
        elif value.where not in config.corners:
            elsewhere += 1
        else:
            held.setdefault((value.row, value.where), []).append(value)
    if elsewhere:
        result.notes.append(f"{elsewhere} lines of {values_path} at a where that is no corner were ignored")
    if unknown:
        result.notes.append(f"{unknown} lines of {values_path} of a row that the configuration lacks were ignored")

    for prediction in predictions:
        figure, corner = prediction.figure, prediction.corner
        where = f"{predictions_path}: line {prediction.line}"
        if corner not in config.corners:
            raise CompareError(f"{where}: {corner} is not a corner of {config_path}")
        line = Line(figure, corner, prediction.value, prediction.unit)
        result.lines.append(line)
        if prediction.bench not in config.benches:
            continue

        if figure not in rows_of:
            raise CompareError(f"{where}: predicted figure of a built bench is recorded by no row: "
                               f"{figure} (bench {prediction.bench} of {config_path})")
        found = _simulated(values_path, figure, corner, rows_of[figure], held)
        if found is None:
            raise CompareError(f"{values_path}: missing figure {figure} at corner {corner} "
                               f"(rows {', '.join(rows_of[figure])})")
        line.simulated, unit, line.netlist = found
        if unit != prediction.unit:
            raise CompareError(f"{where}: {figure} is predicted in {prediction.unit!r} but simulated in {unit!r}")

        line.error = db_error(line.predicted, line.simulated, prediction.unit)
        if line.error is not None and abs(line.error) <= LIMIT_DB:
            line.status = "ok"
            continue
        if line.error is None:
            line.reason = "zero value" if 0 in (line.predicted, line.simulated) else "opposite signs"
        cover = next((row for row in pending if row.covers(figure, corner)), None)
        line.status = "listed miss" if cover else "MISS"
        line.pending = cover.key if cover else ""

    for row in pending:
        if not any(line.status == "listed miss" and row.covers(line.figure, line.corner) for line in result.lines):
            result.stale.append(row)
    return result


# Output

def report(result, out=None):
    if out is None:
        out = sys.stdout
    table = [list(COLUMNS)] + [line.cells() for line in result.lines]
    widths = [max(len(cells[index]) for cells in table) for index in range(len(COLUMNS))]
    for cells in table:
        print("  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip(), file=out)
    for row in result.stale:
        print(f"stale pending row {row.key}: nothing misses under it, so it must leave the list", file=out)
    for note in result.notes:
        print(f"note: {note}", file=out)
    print(result.summary(), file=out)


def write_markdown(result, path):
    path = Path(path)
    lines = ["<!-- generated by dinar compare -->", "", "# Predictions against simulation", ""]
    lines.append("| " + " | ".join(HEADINGS) + " |")
    lines.append("|---" * len(HEADINGS) + "|")
    lines += ["| " + " | ".join(text.replace("|", r"\|") for text in line.cells()) + " |" for line in result.lines]
    if result.stale:
        lines += ["", "Stale pending rows, under which nothing misses:", ""]
        lines += [f"- `{row.key}` {row.reason}" for row in result.stale]
    if result.notes:
        lines += [""] + [f"Note that {note}." for note in result.notes]
    lines += ["", result.summary()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run(predictions_path, values_path, config_path, pending_path, out=None, root=None, markdown=None):
    result = compare(predictions_path, values_path, config_path, pending_path, root=root)
    report(result, out)
    if markdown is not None:
        write_markdown(result, markdown)
    return 1 if result.failed else 0
