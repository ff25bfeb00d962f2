import importlib.util
from pathlib import Path

import pytest
import yaml

from dinar.compare import db_error

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("channel", ROOT / "studies" / "channel.py")
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)

FOLDER = Path("build/studies/channel/tt")
SIZES = ROOT / "build" / "sizes.yaml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
WITHIN_DB = ("gain_db", "f3db_mhz", "pm_deg", "pm_rst_deg", "vn_in_nv", "idd_amp_ua", "header_drop_mv")
MARGINS = ("pair_margin_mv", "tail_margin_mv", "stage2_margin_mv", "sink_margin_mv")
MOST_DB = 1.0
MOST_MV = 25.0

# cases that miss, by figure and corner, with the reason
MISSES = {}


def log(replace=None, drop=None, extra=""):
    """A run log with every figure, as ngspice prints it, with one line replaced or dropped."""
    lines = ["Circuit: * channel study at tt", "No. of Data Rows : 601",
             "m_gain              =  2.383000e+01"]
    for number, name in enumerate(channel.FIGURES):
        if name == drop:
            continue
        lines.append(replace if replace and name == replace.split(" ")[0] else f"{name} = {1.5 + number:g}")
    return "\n".join(lines) + "\n" + extra + "ngspice-45 done\n"


def test_every_figure_is_read():
    found = channel.parse(log(), FOLDER)
    assert set(found) == set(channel.FIGURES)
    assert found[channel.FIGURES[0]] == 1.5
    assert found["vn_in_nv"] == 1.5 + channel.FIGURES.index("vn_in_nv")


def test_negative_and_exponent_values():
    found = channel.parse(log(replace="tail_margin_mv = -1.25e+01"), FOLDER)
    assert found["tail_margin_mv"] == -12.5


def test_missing_figure_fails_and_names_it():
    with pytest.raises(channel.StudyError, match="pm_rst_deg"):
        channel.parse(log(drop="pm_rst_deg"), FOLDER)


@pytest.mark.parametrize("line", [
    "gain_db = $&gain_db",
    "gain_db = 23.8 dB",
    "gain_db =",
    "gain_db 23.8",
    "gain_db = nan",
    "gain_db = inf",
])
def test_garbled_or_non_finite_figure_fails(line):
    with pytest.raises(channel.StudyError, match="gain_db"):
        channel.parse(log(replace=line), FOLDER)


def test_error_line_fails_and_names_the_folder():
    text = log(extra="Error: measure  m_f3db  (WHEN) : out of interval\n")
    with pytest.raises(channel.StudyError, match=str(FOLDER)):
        channel.parse(text, FOLDER)


def test_figure_given_twice_fails():
    with pytest.raises(channel.StudyError, match="twice"):
        channel.parse(log(extra="f3db_mhz = 12\n"), FOLDER)


def test_nodesets_start_rd_above_the_tail(tmp_path):
    nodes = tmp_path / channel.NODES
    nodes.write_text("n.xgain.xm1.nsg13_lv_nmos#gp = 5.7e-01\nvdd#branch = -8.5e-04\n"
                     "xgain.bias = 3.3e-01\nxgain.tail = 2.9e-01\no_gain = 5.74e-01\n")
    found = dict(channel.nodesets(nodes, gain=1000))
    assert set(found) == {"xgain.tail", "xgain.rd", "o_gain"}
    assert float(found["xgain.rd"]) == pytest.approx(0.29033)


def test_nodesets_without_a_tail_fail(tmp_path):
    nodes = tmp_path / channel.NODES
    nodes.write_text("o_gain = 5.74e-01\n")
    with pytest.raises(channel.StudyError, match="no tail node"):
        channel.nodesets(nodes)


# The study at every corner against dinar's predictions in the current sizes

@pytest.fixture(scope="module")
def study(tmp_path_factory):
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} is missing; run make")
    sizes = yaml.safe_load(SIZES.read_text())
    known = channel.corners()
    assert tuple(corner["name"] for corner in known) == CORNERS
    channel.check_predictions(sizes, CORNERS, SIZES)
    prepared = channel.prepare(sizes, known, SIZES, runs=tmp_path_factory.mktemp("channel"))
    results, failures = channel.simulate(prepared)
    assert not failures, "\n".join(failures)
    return sizes, results


def cases(figures):
    found = []
    for figure in figures:
        for corner in CORNERS:
            reason = MISSES.get((figure, corner))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            found.append(pytest.param(figure, corner, marks=marks, id=f"{figure}-{corner}"))
    return found


@pytest.mark.parametrize("figure, corner", cases(WITHIN_DB))
def test_prediction_within_1_db(study, figure, corner):
    sizes, results = study
    predicted = channel.prediction(sizes, corner, figure)
    assert predicted is not None, f"{SIZES} has no prediction of {figure} at {corner}; run make"
    simulated = results[corner][figure]
    error = db_error(predicted, simulated, "dB" if figure == "gain_db" else "ratio")
    assert error is not None and abs(error) <= MOST_DB, \
        f"{figure} at {corner}: dinar {predicted:.4g}, study {simulated:.4g}, error {error} dB"


@pytest.mark.parametrize("figure, corner", cases(MARGINS))
def test_margin_within_25_mv(study, figure, corner):
    sizes, results = study
    predicted = channel.prediction(sizes, corner, figure)
    assert predicted is not None, f"{SIZES} has no prediction of {figure} at {corner}; run make"
    simulated = results[corner][figure]
    assert abs(simulated - predicted) <= MOST_MV, \
        f"{figure} at {corner}: dinar {predicted:.1f} mV, study {simulated:.1f} mV"
