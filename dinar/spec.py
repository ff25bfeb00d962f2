# We read the readout specification from YAML and check every section for its fields, types and
# signs. Given the locked limits file, the rows, corners and kit must also equal it entry for entry
# in both directions, so the table the tools size against can't drift from the one signed off.
# Every problem raises SpecError naming the file and the field.

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

KITS = ("ihp-sg13g2",)

KINDS = {
    "text": "a non-empty string",
    "flag": "true or false",
    "count": "a positive whole number",
    "number": "a finite number",
    "positive": "a positive number",
}

SUPPLY = {"vdd_v": "positive", "vdda_v": "positive"}
CORNER = {"name": "text", "process": "text", "vdd": "positive", "temp": "number"}
CORNER_OPTIONAL = {"res": "text", "cap": "text"}
ROW = {"name": "text", "figure": "text", "unit": "text"}
ROW_OPTIONAL = {"min": "number", "max": "number", "stretch": "flag", "samples": "count", "statistic": "text"}
DETECTOR = {
    "is_na": "positive", "n": "positive", "rs_ohm": "positive", "ikf_ua": "positive",
    "bias_ua": "positive", "eg_ev": "positive", "xti": "number", "noise_nv": "positive",
    "noise_mhz": "positive", "noise_temp_c": "number",
}
BUS = {"c_pf": "positive", "r_ohm": "positive", "sections": "count"}
INPUT_PAIR = {
    "w_um": "positive", "l_um": "positive", "finger_um": "positive", "rows": "count",
    "id_ua": "positive", "vcm_v": "positive",
}
DESIGN = {
    "vcm_v": "positive", "iref_ua": "positive", "cload_pf": "positive", "bias_share_ua": "positive",
    "tail_spread": "positive", "sink_ratio": "count", "headroom_mv": "positive", "pm_margin_deg": "positive",
    "noise_margin": "positive",
    "pixel_cap_ff": "positive", "amux_ohm": "positive", "reset_kohm": "positive",
    "reset_switch_ohm": "positive", "rb_segments": "count", "rb_w_um": "positive",
}
BUDGETS = {
    "gain_db": "positive", "noise_nv": "positive", "supply_ua": "positive", "pm_deg": "positive",
    "rf_c2_us": "positive", "rf_noise_nv": "positive", "header_leak_ua": "positive",
}
START_OTA = {
    "load_w_um": "positive", "load_l_um": "positive", "stage2_w_um": "positive", "stage2_l_um": "positive",
    "sink_w_um": "positive", "sink_l_um": "positive", "tail_w_um": "positive", "tail_l_um": "positive",
    "reference_w_um": "positive", "cc_pf": "positive", "rz_kohm": "positive",
}
START_AMP = {
    "cin_pf": "positive", "c1_pf": "positive", "c2_pf": "positive", "rb_mohm": "positive",
    "rf_mohm": "positive", "header_w_um": "positive", "header_l_um": "positive",
}
START = {"input_pair": INPUT_PAIR, "ota": START_OTA, "amp": START_AMP}
SECTIONS = ("kit", "supply", "corners", "rows", "detector", "bus", "design", "budgets", "start")

LOCKED_ROW = ("name", "figure", "min", "max", "unit", "stretch", "samples", "statistic")
LOCKED_CORNER = ("name", "process", "vdd", "temp", "res", "cap")


class SpecError(Exception):
    pass


@dataclass
class Spec:
    path: Path
    kit: str
    supply: dict
    corners: list
    rows: list
    detector: dict
    bus: dict
    design: dict = field(default_factory=dict)
    budgets: dict = field(default_factory=dict)
    start: dict = field(default_factory=dict)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _value(path, name, value, kind):
    if kind == "mapping":
        # checked field by field by the caller
        return
    if kind == "text":
        good = isinstance(value, str) and value.strip() != ""
    elif kind == "flag":
        good = isinstance(value, bool)
    elif kind == "count":
        good = isinstance(value, int) and not isinstance(value, bool) and value > 0
    else:
        good = _is_number(value) and (kind == "number" or value > 0)
    if not good:
        raise SpecError(f"{path}: {name}: {value!r} is not {KINDS[kind]}")


def _mapping(path, name, data, required, optional=None):
    optional = optional or {}
    if not isinstance(data, dict):
        raise SpecError(f"{path}: {name}: must be a mapping")
    for key in data:
        if key not in required and key not in optional:
            raise SpecError(f"{path}: {name}.{key}: unknown field")
    for key, kind in {**required, **optional}.items():
        if key in data:
            _value(path, f"{name}.{key}", data[key], kind)
        elif key in required:
            raise SpecError(f"{path}: {name}.{key}: missing")


def _list(path, name, data, required, optional):
    if not isinstance(data, list) or not data:
        raise SpecError(f"{path}: {name}: must be a non-empty list")
    seen = set()
    for index, entry in enumerate(data):
        _mapping(path, f"{name}[{index}]", entry, required, optional)
        if entry["name"] in seen:
            raise SpecError(f"{path}: {name}[{index}].name: {entry['name']!r} appears twice")
        seen.add(entry["name"])


def _check(path, data):
    if not isinstance(data, dict):
        raise SpecError(f"{path}: must be a YAML mapping of sections")
    for key in data:
        if key not in SECTIONS:
            raise SpecError(f"{path}: {key}: unknown section")
    for key in SECTIONS:
        if key not in data:
            raise SpecError(f"{path}: {key}: missing section")

    _value(path, "kit", data["kit"], "text")
    if data["kit"] not in KITS:
        raise SpecError(f"{path}: kit: unknown kit {data['kit']!r}, known: {', '.join(KITS)}")
    _mapping(path, "supply", data["supply"], SUPPLY)
    _list(path, "corners", data["corners"], CORNER, CORNER_OPTIONAL)
    _list(path, "rows", data["rows"], ROW, ROW_OPTIONAL)
    _mapping(path, "detector", data["detector"], DETECTOR)
    _mapping(path, "bus", data["bus"], BUS)
    _mapping(path, "design", data["design"], DESIGN)
    _mapping(path, "budgets", data["budgets"], BUDGETS)

    for index, row in enumerate(data["rows"]):
        if "min" not in row and "max" not in row:
            raise SpecError(f"{path}: rows[{index}]: has neither min nor max")
        if "min" in row and "max" in row and row["min"] > row["max"]:
            raise SpecError(f"{path}: rows[{index}].min: {row['min']!r} is above max {row['max']!r}")

    start = data["start"]
    if not isinstance(start, dict):
        raise SpecError(f"{path}: start: must be a mapping")
    _mapping(path, "start", start, {cell: "mapping" for cell in START})
    for cell, fields in START.items():
        _mapping(path, f"start.{cell}", start[cell], fields)


def _read_limits(limits):
    try:
        with open(limits, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise SpecError(f"{limits}: can't be read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{limits}: not valid TOML: {error}") from None

    for key, kind in (("kit", str), ("corner", list), ("spec", list)):
        if not isinstance(data.get(key), kind):
            raise SpecError(f"{limits}: {key}: missing or of the wrong type")
    for table in ("corner", "spec"):
        for index, entry in enumerate(data[table]):
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise SpecError(f"{limits}: {table}[{index}].name: missing")
    return data


def _equal(ours, theirs):
    if isinstance(ours, bool) or isinstance(theirs, bool):
        return ours is theirs
    return ours == theirs


def _match(path, limits, name, ours, theirs, keys):
    locked = {entry["name"]: entry for entry in theirs}
    for index, entry in enumerate(ours):
        other = locked.get(entry["name"])
        if other is None:
            raise SpecError(f"{path}: {name}[{index}]: {entry['name']!r} is not in {limits}")
        for key in keys:
            # a missing stretch flag means a binding row on both sides
            default = False if key == "stretch" else None
            mine, locked_value = entry.get(key, default), other.get(key, default)
            if _equal(mine, locked_value):
                continue
            where = f"{path}: {name}[{index}].{key}"
            if mine is None:
                raise SpecError(f"{where}: missing, but {limits} gives {locked_value!r}")
            if locked_value is None:
                raise SpecError(f"{where}: {mine!r}, but {limits} has none")
            raise SpecError(f"{where}: {mine!r} differs from {locked_value!r} in {limits}")

    names = {entry["name"] for entry in ours}
    for entry in theirs:
        if entry["name"] not in names:
            raise SpecError(f"{path}: {name}: {entry['name']!r} of {limits} is missing")


def load(path, limits=None):
    path = Path(path)
    try:
        with open(path, "rb") as file:
            data = yaml.safe_load(file)
    except OSError as error:
        raise SpecError(f"{path}: can't be read: {error.strerror}") from None
    except yaml.MarkedYAMLError as error:
        mark = error.problem_mark
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        raise SpecError(f"{path}: not valid YAML{where}: {error.problem}") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: not valid YAML: {error}") from None
    _check(path, data)

    if limits is not None:
        locked = _read_limits(limits)
        if data["kit"] != locked["kit"]:
            raise SpecError(f"{path}: kit: {data['kit']!r} differs from {locked['kit']!r} in {limits}")
        _match(path, limits, "corners", data["corners"], locked["corner"], LOCKED_CORNER)
        _match(path, limits, "rows", data["rows"], locked["spec"], LOCKED_ROW)

    return Spec(path=path, kit=data["kit"], supply=data["supply"], corners=data["corners"],
                rows=data["rows"], detector=data["detector"], bus=data["bus"], design=data["design"],
                budgets=data["budgets"], start=data["start"])
