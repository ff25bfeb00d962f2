import io
import math
import shutil
from pathlib import Path

import pytest

from dinar import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
CONFIG = CASES / "readout.toml"
HEADER = "figure,corner,value,unit\n"


def case(tmp_path, predictions=None, values=None, pending=None):
    """The fixture files, with any of predictions, values and pending replaced by the given text."""
    paths = {}
    for name, text in (("predictions.csv", predictions), ("values.csv", values), ("pending", pending)):
        paths[name] = tmp_path / name
        if text is None:
            shutil.copy(CASES / name, paths[name])
        else:
            paths[name].write_text(text)
    return paths["predictions.csv"], paths["values.csv"], CONFIG, paths["pending"]


def predicted(tmp_path, *rows):
    path = tmp_path / "predictions.csv"
    compare.write_predictions(rows, path)
    return case(tmp_path, predictions=path.read_text())


def values_with(*lines):
    return (CASES / "values.csv").read_text() + "".join(line + "\n" for line in lines)


def values_without(fragment):
    return "".join(line for line in (CASES / "values.csv").read_text().splitlines(True) if fragment not in line)


def pending_with(*lines):
    return (CASES / "pending").read_text() + "".join(line + "\n" for line in lines)


def outcome(paths):
    out = io.StringIO()
    code = compare.run(*paths, out=out, root=CASES)
    return code, out.getvalue()


def line_of(paths, figure, corner):
    result = compare.compare(*paths, root=CASES)
    return next(line for line in result.lines if (line.figure, line.corner) == (figure, corner))


def fails(paths, fragment):
    with pytest.raises(compare.CompareError) as error:
        compare.run(*paths, out=io.StringIO(), root=CASES)
    assert fragment in str(error.value), str(error.value)
    return str(error.value)


# Fixture as given

def test_fixture_passes(tmp_path):
    code, text = outcome(case(tmp_path))
    assert code == 0
    assert text.splitlines()[-1] == "compare: 5 compared, 5 within 1 dB, 0 misses (0 listed), 1 not simulated, pass"


def test_config_merges_include_and_main_file():
    config = compare.read_config(CONFIG, root=CASES)
    assert config.corners == ["tt", "ss_hot"]
    assert config.benches == {"pair"}
    assert config.figures["pair_noise"] == config.figures["pair_noise_stretch"] == "pair.vn_pair_nv"
    assert "gain_match" not in config.figures


def test_include_resolves_from_working_folder(monkeypatch):
    monkeypatch.chdir(CASES)
    assert compare.read_config("readout.toml").corners == ["tt", "ss_hot"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="include 'readout.limits.toml' is no file"):
        compare.read_config(CONFIG, root=tmp_path)


def test_project_config_reads():
    config = compare.read_config(ROOT / "signoff" / "readout.toml", root=ROOT)
    assert config.corners == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert "pair" in config.benches
    assert config.figures["pair_noise"] == "pair.vn_pair_nv"


# Hand check, 20 log10(8/9) = -1.0231 dB and 20 log10(8.5/9) = -0.4965 dB

def test_hand_check(tmp_path):
    assert compare.db_error(8.0, 9.0, "mS") == pytest.approx(-1.0231, abs=1e-4)
    assert compare.db_error(8.5, 9.0, "mS") == pytest.approx(-0.4965, abs=1e-4)
    paths = predicted(tmp_path, ("pair.gm_p_ms", "tt", 8.0, "mS"), ("pair.gm_p_ms", "ss_hot", 7.2, "mS"))
    code, text = outcome(paths)
    assert code == 1
    assert "-1.0231" in text and "MISS" in text
    assert line_of(case(tmp_path), "pair.gm_p_ms", "tt").status == "ok"


# One dB limit, just inside and just past, both ways

@pytest.mark.parametrize("decibels, status", [
    (0.99, "ok"), (1.01, "MISS"), (-0.99, "ok"), (-1.01, "MISS"),
])
def test_ratio_limit(tmp_path, decibels, status):
    paths = predicted(tmp_path, ("pair.gm_p_ms", "tt", 9.0 * 10 ** (decibels / 20), "mS"))
    line = line_of(paths, "pair.gm_p_ms", "tt")
    assert line.error == pytest.approx(decibels)
    assert line.status == status
    assert outcome(paths)[0] == (0 if status == "ok" else 1)


@pytest.mark.parametrize("difference, status", [
    (0.99, "ok"), (1.01, "MISS"), (-0.99, "ok"), (-1.01, "MISS"),
])
def test_decibel_limit(tmp_path, difference, status):
    paths = predicted(tmp_path, ("pair.gain_db", "tt", 24.0 + difference, "dB"))
    line = line_of(paths, "pair.gain_db", "tt")
    assert line.error == pytest.approx(difference)
    assert line.status == status


def test_db_error_of_zero_or_opposite_signs_is_none():
    assert compare.db_error(0.0, 9.0, "mS") is None
    assert compare.db_error(9.0, 0.0, "mS") is None
    assert compare.db_error(-9.0, 9.0, "mS") is None
    assert compare.db_error(9.0, -9.0, "mS") is None
    assert compare.db_error(-8.0, -9.0, "mS") == pytest.approx(-1.0231, abs=1e-4)
    assert compare.db_error(0.0, -1.0, "dB") == 1.0


@pytest.mark.parametrize("value, reason", [(0.0, "zero value"), (-9.0, "opposite signs")])
def test_zero_or_opposite_prediction_misses(tmp_path, value, reason):
    paths = predicted(tmp_path, ("pair.gm_p_ms", "tt", value, "mS"))
    line = line_of(paths, "pair.gm_p_ms", "tt")
    assert (line.status, line.reason, line.error) == ("MISS", reason, None)
    code, text = outcome(paths)
    assert code == 1 and reason in text


def test_zero_simulated_misses(tmp_path):
    values = values_without("pair_gm,tt,9.0") + "pair_gm,tt,0.0,mS,layout\n"
    line = line_of(case(tmp_path, values=values), "pair.gm_p_ms", "tt")
    assert (line.status, line.reason) == ("MISS", "zero value")


# Garbled or missing inputs

@pytest.mark.parametrize("text, fragment", [
    ("row,where,value,unit\npair_gm,tt,9.0,mS\n", "line 1: header must be"),
    ("", "line 1: header must be"),
    (values_with("pair_gm,ss_hot,seven,mS,layout"), "line 12: value 'seven' is not a finite number"),
    (values_with("pair_gm,ss_hot,nan,mS,layout"), "line 12: value 'nan'"),
    (values_with("pair_gm,ss_hot,7.0,mS"), "line 12: 4 fields"),
    (values_with("pair_gm,ss_hot,7.0,mS,drawing"), "line 12: netlist 'drawing'"),
])
def test_garbled_values_fail(tmp_path, text, fragment):
    paths = case(tmp_path, values=text)
    assert fails(paths, fragment).startswith(f"{paths[1]}: ")


@pytest.mark.parametrize("text, fragment", [
    ("figure,corner,value\npair.gm_p_ms,tt,8.5\n", "line 1: header must be"),
    (HEADER + "pair.gm_p_ms,tt,eight,mS\n", "line 2: value 'eight' is not a finite number"),
    (HEADER + "pair.gm_p_ms,tt,nan,mS\n", "line 2: value 'nan'"),
    (HEADER + "pair.gm_p_ms,tt,inf,mS\n", "line 2: value 'inf'"),
    (HEADER + "pair.gm_p_ms,tt,8.5,\n", "line 2: unit is empty"),
    (HEADER + "pair.gm_p_ms,,8.5,mS\n", "line 2: corner is empty"),
    (HEADER + "pair.gm_p_ms,tt,8.5,mS\npair.gm_p_ms,tt,8.6,mS\n", "line 3: pair.gm_p_ms at tt is predicted again"),
    (HEADER + "gm_p_ms,tt,8.5,mS\n", "line 2: figure 'gm_p_ms' is not written as BENCH.NAME"),
])
def test_garbled_predictions_fail(tmp_path, text, fragment):
    paths = case(tmp_path, predictions=text)
    assert fails(paths, fragment).startswith(f"{paths[0]}: ")


@pytest.mark.parametrize("index", [0, 1, 3])
def test_missing_file_fails(tmp_path, index):
    paths = list(case(tmp_path))
    paths[index] = tmp_path / "absent"
    fails(paths, f"{paths[index]}: can't be read")


@pytest.mark.parametrize("row, fragment", [
    ("dinar:compare:pair.gm_p_ms  no corner named", "line 6: dinar:compare:pair.gm_p_ms is not written as"),
    ("dinar:compare:pair.gm_p_ms:tt", "line 6: dinar:compare:pair.gm_p_ms:tt has no reason"),
])
def test_malformed_pending_row_fails(tmp_path, row, fragment):
    fails(case(tmp_path, pending=pending_with(row)), fragment)


def test_project_pending_reads():
    assert all(row.key.startswith("dinar:compare:") for row in compare.read_pending(ROOT / "signoff" / "pending"))


def test_prediction_at_unknown_corner_fails(tmp_path):
    fails(predicted(tmp_path, ("pair.gm_p_ms", "fs_cold", 8.5, "mS")), "fs_cold is not a corner")


def test_unit_that_differs_from_simulated_fails(tmp_path):
    fails(predicted(tmp_path, ("pair.gm_p_ms", "tt", 8500.0, "uS")), "predicted in 'uS' but simulated in 'mS'")


# Figures of built and unbuilt benches

def test_missing_figure_at_one_corner_fails(tmp_path):
    paths = case(tmp_path, values=values_without("pair_gm,ss_hot"))
    fails(paths, "missing figure pair.gm_p_ms at corner ss_hot")


def test_figure_of_built_bench_without_row_fails(tmp_path):
    paths = predicted(tmp_path, ("pair.id_p_ua", "tt", 500.0, "uA"))
    fails(paths, "predicted figure of a built bench is recorded by no row")


def test_bench_not_built_is_listed_and_passes(tmp_path):
    paths = predicted(tmp_path, ("ac.gain_db", "tt", 40.0, "dB"), ("ac.f3db_mhz", "ss_hot", 2.5, "MHz"))
    code, text = outcome(paths)
    assert code == 0
    assert text.count("not simulated") == 3
    assert text.splitlines()[-1].endswith("0 compared, 0 within 1 dB, 0 misses (0 listed), 2 not simulated, pass")


# Pending rows

@pytest.mark.parametrize("corner", ["tt", "*"])
def test_listed_miss_passes(tmp_path, corner):
    pending = pending_with(f"dinar:compare:pair.gm_p_ms:{corner}  the load model of the pair is not in the equations")
    paths = case(tmp_path, predictions=HEADER + "pair.gm_p_ms,tt,8.0,mS\n", pending=pending)
    code, text = outcome(paths)
    assert code == 0
    assert "listed miss" in text
    assert text.splitlines()[-1].endswith("1 misses (1 listed), 0 not simulated, pass")


def test_pending_row_of_other_corner_leaves_miss(tmp_path):
    pending = pending_with("dinar:compare:pair.gm_p_ms:ss_hot  the load model is not in the equations")
    paths = case(tmp_path, predictions=HEADER + "pair.gm_p_ms,tt,8.0,mS\n", pending=pending)
    result = compare.compare(*paths, root=CASES)
    assert [line.status for line in result.lines] == ["MISS"]
    assert [row.key for row in result.stale] == ["dinar:compare:pair.gm_p_ms:ss_hot"]


@pytest.mark.parametrize("key", [
    "dinar:compare:pair.gm_p_ms:tt",
    "dinar:compare:pair.gm_p_ms:*",
    "dinar:compare:ac.gain_db:tt",
    "dinar:compare:pair.id_p_ua:*",
])
def test_stale_pending_row_fails(tmp_path, key):
    code, text = outcome(case(tmp_path, pending=pending_with(f"{key}  an item that was once open")))
    assert code == 1
    assert f"stale pending row {key}" in text
    assert text.splitlines()[-1].endswith(", fail")


# Rows that share a figure

@pytest.mark.parametrize("stretch", [2.2, 2.0])
def test_shared_figure_with_unequal_values_fails(tmp_path, stretch):
    values = values_without("pair_noise_stretch,tt") + f"pair_noise_stretch,tt,{stretch},nV/rtHz,layout\n"
    fails(case(tmp_path, values=values), "pair.vn_pair_nv at tt has unequal values")


def test_shared_figure_with_equal_values_passes(tmp_path):
    line = line_of(case(tmp_path), "pair.vn_pair_nv", "tt")
    assert (line.simulated, line.status) == (2.0874413671, "ok")


def test_shared_figure_held_by_one_row_only_passes(tmp_path):
    line = line_of(case(tmp_path, values=values_without("pair_noise_stretch,tt")), "pair.vn_pair_nv", "tt")
    assert line.status == "ok"


# Lines that are not compared

def test_where_that_is_no_corner_is_ignored(tmp_path):
    values = values_with("pair_gm,\"ss_hot, 3sigma of 30 samples\",0.5,mS,layout")
    code, text = outcome(case(tmp_path, values=values))
    assert code == 0
    assert "note: 3 lines" in text and "at a where that is no corner were ignored" in text


def test_row_the_configuration_lacks_is_ignored(tmp_path):
    code, text = outcome(case(tmp_path, values=values_with("pair_offset,tt,0.4,mV,layout")))
    assert code == 0
    assert "note: 1 lines" in text and "of a row that the configuration lacks were ignored" in text


def test_netlist_is_carried_through(tmp_path):
    assert line_of(case(tmp_path), "pair.gain_db", "tt").netlist == "schematic"
    assert line_of(case(tmp_path), "pair.gm_p_ms", "tt").netlist == "layout"


# Written files

def test_predictions_round_trip(tmp_path):
    path = tmp_path / "predictions.csv"
    compare.write_predictions([{"figure": "pair.gm_p_ms", "corner": "tt", "value": 8.5, "unit": "mS"},
                               ("pair.vn_pair_nv", "ss_hot", 2.6, "nV/rtHz")], path)
    assert path.read_text().startswith(HEADER)
    read = compare.read_predictions(path)
    assert [(row.figure, row.corner, row.value, row.unit) for row in read] == [
        ("pair.gm_p_ms", "tt", 8.5, "mS"), ("pair.vn_pair_nv", "ss_hot", 2.6, "nV/rtHz")]


@pytest.mark.parametrize("row", [
    ("pair.gm_p_ms", "tt", math.nan, "mS"),
    ("pair.gm_p_ms", "tt", "8.5", "mS"),
    ("pair.gm_p_ms", "", 8.5, "mS"),
])
def test_write_predictions_refuses_bad_row(tmp_path, row):
    with pytest.raises(compare.CompareError, match="row 1"):
        compare.write_predictions([row], tmp_path / "predictions.csv")


def test_markdown_holds_table_and_summary(tmp_path):
    pending = pending_with("dinar:compare:ac.gain_db:*  the ac bench is not built yet")
    result = compare.compare(*case(tmp_path, pending=pending), root=CASES)
    path = tmp_path / "compare.md"
    compare.write_markdown(result, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "<!-- generated by dinar compare -->"
    assert "| pair.gain_db | tt | 24.5 | 24 | schematic | +0.5000 | ok |" in lines
    assert "- `dinar:compare:ac.gain_db:*` the ac bench is not built yet" in lines
    assert lines[-1] == result.summary() and lines[-1].endswith(", fail")
