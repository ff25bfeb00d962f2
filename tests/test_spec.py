import math
from pathlib import Path

import pytest
import yaml

from dinar import cli, spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "readout.yaml"
LIMITS = ROOT / "signoff" / "readout.limits.toml"
CASES = ROOT / "tests" / "cases" / "spec"
REAL = yaml.safe_load(SPEC.read_text())
DELETE = object()


def write(tmp_path, data, name="spec.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def edited(tmp_path, section, index, key, value):
    data = yaml.safe_load(SPEC.read_text())
    entry = data[section] if index is None else data[section][index]
    if value is DELETE:
        del entry[key]
    else:
        entry[key] = value
    return write(tmp_path, data)


def locked_copy(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def fails(path, fragment, limits=LIMITS):
    with pytest.raises(spec.SpecError) as error:
        spec.load(path, limits=limits)
    message = str(error.value)
    assert message.startswith(f"{path}: ") or message.startswith(f"{limits}: "), message
    assert fragment in message, message
    return message


# Real spec

def test_real_spec_matches_locked_limits():
    loaded = spec.load(SPEC, limits=LIMITS)
    assert loaded.kit == "ihp-sg13g2"
    assert [row["name"] for row in loaded.rows][:2] == ["gain", "gain_serial"]
    assert len(loaded.rows) == 16 and len(loaded.corners) == 5
    assert loaded.start["input_pair"]["rows"] == 4
    assert loaded.path == SPEC


def test_without_limits_only_the_yaml_is_checked():
    assert spec.load(CASES / "noise_above.yaml").rows[4]["max"] == 5.01


# Fixed bad files

@pytest.mark.parametrize("name, fragment", [
    ("garbled.yaml", "not valid YAML"),
    ("missing_row.yaml", "rows: 'noise_serial' of"),
    ("noise_above.yaml", "rows[4].max: 5.01 differs from 5.0 in"),
    ("noise_below.yaml", "rows[4].max: 4.99 differs from 5.0 in"),
    ("nokit.yaml", "kit: unknown kit 'nokit'"),
    ("missing_detector_field.yaml", "detector.rs_ohm: missing"),
    ("negative_bus.yaml", "bus.c_pf: -1.0 is not a positive number"),
    ("extra_row.yaml", "rows[16]: 'offset' is not in"),
])
def test_bad_case_fails_naming_file_and_field(name, fragment):
    path = CASES / name
    assert path.read_text().startswith("# Deliberate bad input for the spec loader's tests")
    message = fails(path, fragment)
    assert message.startswith(f"{path}: ")


def test_garbled_yaml_names_the_line():
    fails(CASES / "garbled.yaml", "not valid YAML at line 5, column 5")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "spec.yaml"
    path.write_bytes(b"kit: \xff\xfe\x00\n")
    fails(path, "not valid YAML", limits=None)


# Every locked bound, just past in both directions

BOUNDS = [(index, row["name"], bound) for index, row in enumerate(REAL["rows"])
          for bound in ("min", "max") if bound in row]


@pytest.mark.parametrize("step", [0.01, -0.01], ids=["above", "below"])
@pytest.mark.parametrize("index, name, bound", BOUNDS, ids=[f"{name}.{bound}" for _, name, bound in BOUNDS])
def test_bound_just_past_locked_one_fails(tmp_path, index, name, bound, step):
    locked = REAL["rows"][index][bound]
    path = edited(tmp_path, "rows", index, bound, round(locked + step, 6))
    message = fails(path, f"rows[{index}].{bound}: ")
    assert f"differs from {locked!r} in {LIMITS}" in message


# Other row and corner fields against the locked file

@pytest.mark.parametrize("section, index, key, value, fragment", [
    ("rows", 0, "unit", "V/V", "rows[0].unit: 'V/V' differs from 'dB'"),
    ("rows", 0, "figure", "ac.gain_v", "rows[0].figure: 'ac.gain_v' differs from 'ac.gain_db'"),
    ("rows", 0, "max", DELETE, f"rows[0].max: missing, but {LIMITS} gives 25.5"),
    ("rows", 4, "min", 0.0, f"rows[4].min: 0.0, but {LIMITS} has none"),
    ("rows", 13, "stretch", DELETE, "rows[13].stretch: False differs from True"),
    ("rows", 4, "stretch", True, "rows[4].stretch: True differs from False"),
    ("rows", 14, "samples", 29, "rows[14].samples: 29 differs from 30"),
    ("rows", 14, "statistic", "sigma", "rows[14].statistic: 'sigma' differs from '3sigma'"),
    ("corners", 1, "temp", -41, "corners[1].temp: -41 differs from -40"),
    ("corners", 3, "vdd", 1.3, "corners[3].vdd: 1.3 differs from 1.32"),
    ("corners", 2, "res", "bcs", "corners[2].res: 'bcs' differs from 'wcs'"),
    ("corners", 4, "cap", DELETE, f"corners[4].cap: missing, but {LIMITS} gives 'bcs'"),
    ("corners", 0, "res", "typ", f"corners[0].res: 'typ', but {LIMITS} has none"),
])
def test_field_differing_from_locked_fails(tmp_path, section, index, key, value, fragment):
    fails(edited(tmp_path, section, index, key, value), fragment)


def test_missing_corner_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    del data["corners"][4]
    fails(write(tmp_path, data), f"corners: 'ff_hot' of {LIMITS} is missing")


def test_extra_corner_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["corners"].append({"name": "sf", "process": "sf", "vdd": 1.2, "temp": 27})
    fails(write(tmp_path, data), "corners[5]: 'sf' is not in")


# Locked file edited, so each difference is also seen from its side

def test_row_dropped_from_locked_copy_fails(tmp_path):
    text = LIMITS.read_text()
    limits = locked_copy(tmp_path, text[:text.rindex("[[spec]]")])
    fails(SPEC, "rows[15]: 'bias_match' is not in", limits=limits)


def test_row_added_to_locked_copy_fails(tmp_path):
    extra = '\n[[spec]]\nname = "offset"\nfigure = "dc.offset_mv"\nmax = 1.0\nunit = "mV"\n'
    limits = locked_copy(tmp_path, LIMITS.read_text() + extra)
    fails(SPEC, "rows: 'offset' of", limits=limits)


def test_locked_bound_moved_fails(tmp_path):
    text = LIMITS.read_text()
    limits = locked_copy(tmp_path, text.replace("max = 1200.0", "max = 1199.99"))
    fails(SPEC, "rows[9].max: 1200.0 differs from 1199.99", limits=limits)


def test_locked_kit_differs_fails(tmp_path):
    limits = locked_copy(tmp_path, LIMITS.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    fails(SPEC, "kit: 'ihp-sg13g2' differs from 'nokit'", limits=limits)


def test_missing_limits_file_fails(tmp_path):
    fails(SPEC, "can't be read", limits=tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    fails(SPEC, "not valid TOML", limits=locked_copy(tmp_path, 'kit = "ihp-sg13g2"\n[[spec]\n'))


def test_limits_file_without_rows_fails(tmp_path):
    fails(SPEC, "spec: missing", limits=locked_copy(tmp_path, 'kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\n'))


# Shape and types of the YAML

def test_missing_spec_file_fails(tmp_path):
    fails(tmp_path / "absent.yaml", "can't be read", limits=None)


@pytest.mark.parametrize("text", ["- kit\n- rows\n", "", "just words\n"], ids=["list", "empty", "scalar"])
def test_not_a_mapping_fails(tmp_path, text):
    path = tmp_path / "spec.yaml"
    path.write_text(text)
    fails(path, "must be a YAML mapping of sections", limits=None)


def test_missing_section_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    del data["bus"]
    fails(write(tmp_path, data), "bus: missing section", limits=None)


def test_unknown_section_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["busses"] = data["bus"]
    fails(write(tmp_path, data), "busses: unknown section", limits=None)


@pytest.mark.parametrize("section, index, key, value, fragment", [
    ("rows", 4, "max", "five", "rows[4].max: 'five' is not a finite number"),
    ("rows", 4, "max", math.inf, "rows[4].max: inf is not a finite number"),
    ("rows", 4, "strech", True, "rows[4].strech: unknown field"),
    ("rows", 4, "max", DELETE, "rows[4]: has neither min nor max"),
    ("rows", 6, "min", 7.5, "rows[6].min: 7.5 is above max 7.02"),
    ("rows", 1, "name", "gain", "rows[1].name: 'gain' appears twice"),
    ("rows", 14, "samples", 2.5, "rows[14].samples: 2.5 is not a positive whole number"),
    ("rows", 13, "stretch", "yes please", "rows[13].stretch: 'yes please' is not true or false"),
    ("corners", 0, "vdd", 0, "corners[0].vdd: 0 is not a positive number"),
    ("corners", 0, "process", "", "corners[0].process: '' is not a non-empty string"),
    ("detector", None, "is_na", 0.0, "detector.is_na: 0.0 is not a positive number"),
    ("detector", None, "n", True, "detector.n: True is not a positive number"),
    ("detector", None, "n", math.nan, "detector.n: nan is not a positive number"),
    ("detector", None, "noise_temp_c", "warm", "detector.noise_temp_c: 'warm' is not a finite number"),
    ("bus", None, "sections", 0, "bus.sections: 0 is not a positive whole number"),
    ("supply", None, "vdda_v", DELETE, "supply.vdda_v: missing"),
    ("supply", None, "vdd_v", -1.2, "supply.vdd_v: -1.2 is not a positive number"),
    ("design", None, "vcm_v", -0.575, "design.vcm_v: -0.575 is not a positive number"),
    ("design", None, "rb_segments", 8.5, "design.rb_segments: 8.5 is not a positive whole number"),
    ("design", None, "headroom", 50.0, "design.headroom: unknown field"),
    ("budgets", None, "noise_nv", DELETE, "budgets.noise_nv: missing"),
    ("budgets", None, "pm_deg", "45", "budgets.pm_deg: '45' is not a positive number"),
])
def test_wrong_field_fails(tmp_path, section, index, key, value, fragment):
    fails(edited(tmp_path, section, index, key, value), fragment, limits=None)


def test_kit_not_a_string_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["kit"] = 42
    fails(write(tmp_path, data), "kit: 42 is not a non-empty string", limits=None)


def test_rows_not_a_list_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["rows"] = {"gain": 1}
    fails(write(tmp_path, data), "rows: must be a non-empty list", limits=None)


@pytest.mark.parametrize("key, value, fragment", [
    ("rows", 3.5, "start.input_pair.rows: 3.5 is not a positive whole number"),
    ("w_um", -400.0, "start.input_pair.w_um: -400.0 is not a positive number"),
    ("vcm_v", DELETE, "start.input_pair.vcm_v: missing"),
])
def test_wrong_start_field_fails(tmp_path, key, value, fragment):
    data = yaml.safe_load(SPEC.read_text())
    if value is DELETE:
        del data["start"]["input_pair"][key]
    else:
        data["start"]["input_pair"][key] = value
    fails(write(tmp_path, data), fragment, limits=None)


@pytest.mark.parametrize("cell, key, value, fragment", [
    ("ota", "cc_pf", 0.0, "start.ota.cc_pf: 0.0 is not a positive number"),
    ("ota", "load_w_um", DELETE, "start.ota.load_w_um: missing"),
    ("amp", "rb_mohm", "3.2M", "start.amp.rb_mohm: '3.2M' is not a positive number"),
    ("amp", "rx_kohm", 5.0, "start.amp.rx_kohm: unknown field"),
])
def test_wrong_start_size_fails(tmp_path, cell, key, value, fragment):
    data = yaml.safe_load(SPEC.read_text())
    if value is DELETE:
        del data["start"][cell][key]
    else:
        data["start"][cell][key] = value
    fails(write(tmp_path, data), fragment, limits=None)


def test_unknown_start_cell_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    data["start"]["bias"] = {"id_ua": 50.0}
    fails(write(tmp_path, data), "start.bias: unknown field", limits=None)


def test_missing_input_pair_fails(tmp_path):
    data = yaml.safe_load(SPEC.read_text())
    del data["start"]["input_pair"]
    fails(write(tmp_path, data), "start.input_pair: missing", limits=None)


# Nothing is written on error

def run_size(tmp_path, spec_path, limits=LIMITS):
    build = tmp_path / "build"
    code = cli.main(["--build", str(build), "size", "--spec", str(spec_path), "--limits", str(limits)])
    return code, build / "sizes.yaml"


@pytest.mark.parametrize("name", ["garbled.yaml", "noise_above.yaml", "nokit.yaml", "negative_bus.yaml"])
def test_size_on_bad_spec_exits_2_and_writes_nothing(tmp_path, capsys, name):
    code, sizes = run_size(tmp_path, CASES / name)
    assert code == 2
    assert not sizes.exists()
    assert f"dinar: {CASES / name}: " in capsys.readouterr().err


def test_size_with_missing_limits_exits_2_and_writes_nothing(tmp_path, capsys):
    code, sizes = run_size(tmp_path, SPEC, limits=tmp_path / "absent.toml")
    assert code == 2
    assert not sizes.exists()
    assert "absent.toml: can't be read" in capsys.readouterr().err
