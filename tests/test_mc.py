import shutil
from pathlib import Path

import pytest

from dinar import cli, mc

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "readout.toml"
CASES = ROOT / "tests" / "cases" / "mc"
ROW = "amp_gain_match"


def runs(case, target):
    """A case laid out as signoff sim leaves its samples, under target."""
    bench = target / "spec" / "amp_match"
    bench.mkdir(parents=True)
    for log in sorted((CASES / case).glob("*.txt")):
        (bench / log.stem).mkdir()
        shutil.copy(log, bench / log.stem / "run.log")
    return target


def test_row_from_the_configuration():
    row = mc.row(CONFIG, ROW)
    assert (row.bench, row.figure, row.unit, row.least, row.most) == ("amp_match", "gain_delta_db", "dB", -0.5, 0.5)


def test_statistics_by_hand(tmp_path):
    corner, found = mc.samples(runs("small", tmp_path) / "spec" / "amp_match", "gain_delta_db")
    assert corner == "tt"
    assert [sample.seed for sample in found] == [1, 2, 3, 10]

    summary = mc.summarize(corner, found)
    assert summary.count == 4
    assert summary.mean == pytest.approx(0.005, abs=1e-12)
    assert summary.sigma == pytest.approx(0.0208167, rel=1e-5)
    assert 3 * summary.sigma == pytest.approx(0.06245, rel=1e-5)
    assert (summary.low, summary.high) == pytest.approx((-0.05745, 0.06745), rel=1e-5)
    assert (summary.least.seed, summary.greatest.seed, summary.worst.seed) == (2, 3, 3)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_picks_do_not_follow_the_order(order):
    found = [mc.Sample(4, 0.02), mc.Sample(7, -0.05), mc.Sample(9, 0.04)][::order]
    summary = mc.summarize("tt", found)
    assert (summary.least, summary.greatest, summary.worst) == (found[1], mc.Sample(9, 0.04), mc.Sample(7, -0.05))


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_a_tie_goes_to_the_lower_seed(order):
    found = [mc.Sample(3, 0.03), mc.Sample(5, -0.03), mc.Sample(8, 0.03)][::order]
    summary = mc.summarize("tt", found)
    assert (summary.greatest.seed, summary.worst.seed) == (3, 3)


@pytest.mark.parametrize("case, words", [
    ("empty", "no line 'gain_delta_db = number'"),
    ("garbled", "is no number"),
    ("not_finite", "is not finite"),
])
def test_bad_logs_fail(tmp_path, case, words):
    with pytest.raises(mc.McError, match=words):
        mc.samples(runs(case, tmp_path) / "spec" / "amp_match", "gain_delta_db")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(mc.McError, match="no such folder"):
        mc.samples(tmp_path / "spec" / "amp_match", "gain_delta_db")


def test_missing_log_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(mc.McError, match="run.log"):
        mc.samples(tmp_path, "gain_delta_db")


def test_no_samples_fail(tmp_path):
    with pytest.raises(mc.McError, match="no mismatch sample"):
        mc.samples(tmp_path, "gain_delta_db")


def test_one_sample_has_no_sigma():
    with pytest.raises(mc.McError, match="2 samples or more"):
        mc.summarize("tt", [mc.Sample(1, 0.01)])


def test_run_writes_the_histogram(tmp_path, capsys):
    out = tmp_path / "mc"
    assert cli.main(["mc", "--config", str(CONFIG), "--runs", str(runs("small", tmp_path / "signoff")), "--out", str(out)]) == 0

    picture = out / f"{ROW}.png"
    assert picture.stat().st_size > 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    table = dict(line.split(",")[:2] for line in (out / f"{ROW}.csv").read_text().splitlines()[1:])
    assert float(table["mean+3sigma"]) == pytest.approx(0.06745, rel=1e-5)
    assert len((out / f"{ROW}_samples.csv").read_text().splitlines()) == 5
    assert "sigma 0.0208167 dB" in capsys.readouterr().out


def test_run_on_a_garbled_case_fails(tmp_path, capsys):
    out = tmp_path / "mc"
    assert cli.main(["mc", "--config", str(CONFIG), "--runs", str(runs("garbled", tmp_path / "signoff")), "--out", str(out)]) == 2
    assert "is no number" in capsys.readouterr().err
    assert not out.exists()
