import math
from pathlib import Path

import pytest

import yaml

from dinar import cli, detector, equations, gmid, kit, render, size, spec

START = {"w_um": 400, "l_um": 0.5, "finger_um": 5, "rows": 4, "id_ua": 400, "vcm_v": 0.55}


def centroid(patterns, kind):
    places = [(column, row) for row, pattern in enumerate(patterns)
              for column, unit in enumerate(pattern) if unit == kind]
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def test_starting_pair():
    pair = size.input_pair(START)
    assert pair["fingers"] == 80
    assert pair["units_per_row"] == 20
    assert len(pair["patterns"]) == 4
    assert all(len(p) == 20 for p in pair["patterns"])
    assert sum(p.count("A") for p in pair["patterns"]) * 2 == pair["fingers"]
    assert pair["dummy_fingers"] == 8
    assert pair["dummy_w_um"] == pytest.approx(40)


@pytest.mark.parametrize("width, rows", [(400, 2), (400, 4), (480, 8)])
def test_common_centroid(width, rows):
    pair = size.input_pair(dict(START, w_um=width, rows=rows))
    assert centroid(pair["patterns"], "A") == pytest.approx(centroid(pair["patterns"], "B"))
    for pattern in pair["patterns"]:
        assert pattern.count("A") == pattern.count("B")


def test_rows_alternate():
    patterns = size.input_pair(START)["patterns"]
    assert patterns[0] != patterns[1]
    assert patterns[0] == patterns[3]


@pytest.mark.parametrize("change, words", [
    ({"w_um": 402.5}, "whole number"),
    ({"rows": 3}, "even"),
    ({"rows": 0}, "even"),
    ({"w_um": 200}, "multiple of 4"),
    ({"w_um": 410}, "don't split"),
])
def test_bad_pair(change, words):
    with pytest.raises(size.SizeError, match=words):
        size.input_pair(dict(START, **change))


def test_rendered_netlist(tmp_path):
    sizes = {"input_pair": size.input_pair(START)}
    netlist = render.cell("input_pair", sizes, tmp_path)[0].read_text()
    assert ".subckt input_pair inp inn dp dn tail vss" in netlist
    assert netlist.count("sg13_lv_nmos w=400u l=0.5u ng=80") == 2
    assert "xdummy tail vss tail vss sg13_lv_nmos w=40u l=0.5u ng=8" in netlist


def test_rendered_layout_script(tmp_path):
    sizes = {"input_pair": size.input_pair(START)}
    script = render.cell("input_pair", sizes, tmp_path)[1].read_text()
    assert "set patterns {ABBAABBAABBAABBAABBA BAABBAABBAABBAABBAAB" in script
    assert "set units_per_row 20" in script


# Sizing steps

ROOT = Path(__file__).resolve().parents[1]
GMID = ROOT / "build" / "gmid"


def real():
    return spec.load(ROOT / "specs" / "readout.yaml", limits=ROOT / "signoff" / "readout.limits.toml")


@pytest.fixture(scope="module")
def tables():
    if not (GMID / "index.yaml").exists():
        pytest.fail("build/gmid is missing; run make gmid")
    return gmid.load(GMID, real().corners)


def test_tail_current_hand():
    # (950 - 20 - 80)/1.08 = 787.0 uA, so 78 reference currents, 390 uA a side
    sizes = size.from_start(real())
    size.tail_current(sizes)
    assert sizes["ota"]["tail"]["w_um"] == pytest.approx(390.0)
    assert sizes["ota"]["sink"]["w_um"] == pytest.approx(40.0)
    assert sizes["input_pair"]["id_ua"] == pytest.approx(390.0)


@pytest.mark.parametrize("budget, ratio", [(953.1, 78), (953.3, 79)])
def test_tail_current_steps_at_its_budget(budget, ratio):
    # 79 reference currents need 790 x 1.08 + 80 + 20 = 953.2 uA
    sizes = size.from_start(real())
    sizes["budgets"]["supply_ua"] = budget
    size.tail_current(sizes)
    assert sizes["input_pair"]["id_ua"] * 2 == pytest.approx(10.0 * ratio)


def test_no_tail_current_fails():
    sizes = size.from_start(real())
    sizes["budgets"]["supply_ua"] = 100.0
    with pytest.raises(size.SizeError, match="leaves no tail current"):
        size.tail_current(sizes)


def test_second_stage_balances_the_mirror():
    # 320 um at 390 uA against 80 uA: 65.6 um, 65 on the 5 um grid of fingers
    sizes = size.from_start(real())
    size.tail_current(sizes)
    size.balance_stage2(sizes)
    assert sizes["ota"]["stage2"]["w_um"] == pytest.approx(65.0)


def test_fingers_of_every_device():
    sizes = size.from_start(real())
    size.split_fingers(sizes)
    assert sizes["ota"]["load"]["fingers"] == 64
    assert sizes["ota"]["reference"]["fingers"] == 1
    assert sizes["amp"]["header"]["fingers"] == 50


def test_width_between_fingers_fails():
    sizes = size.from_start(real())
    sizes["ota"]["stage2"]["w_um"] = 66.0
    with pytest.raises(size.SizeError, match="ota.stage2: 66 um is not a whole number of 5 um fingers"):
        size.split_fingers(sizes)


def test_feedback_meets_its_budgets_and_one_step_less_would_not():
    loaded = real()
    sizes = size.from_start(loaded)
    size.feedback(sizes, loaded.corners)
    amp = sizes["amp"]
    ratio = amp["c1_pf"] / amp["c2_pf"]

    def worst(c2, rf):
        return max(equations.rf_noise(rf * 1e6 * kit.rppd_scale(c), ratio * c2 * 1e-12 * kit.cmim_scale(c),
                                      c2 * 1e-12 * kit.cmim_scale(c), c["temp"]) for c in loaded.corners)

    limit = sizes["budgets"]["rf_c2_us"]
    assert max(amp["rf_mohm"] * amp["c2_pf"] * kit.rppd_scale(c) * kit.cmim_scale(c) for c in loaded.corners) <= limit
    assert worst(amp["c2_pf"], amp["rf_mohm"]) <= sizes["budgets"]["rf_noise_nv"] * 1e-9
    smaller = amp["c2_pf"] - size.CAP_STEP_PF
    scale = max(kit.rppd_scale(c) * kit.cmim_scale(c) for c in loaded.corners)
    rf = math.floor(limit / scale / smaller / size.RF_STEP_MOHM) * size.RF_STEP_MOHM
    assert worst(smaller, rf) > sizes["budgets"]["rf_noise_nv"] * 1e-9


def test_gain_is_set_at_the_typical_corner(tables):
    loaded = real()
    sizes = size.from_start(loaded)
    diode = detector.from_spec(loaded.detector)
    size.set_gain(sizes, tables, loaded.corners[0], diode)
    assert size.gain_at_tt(sizes, tables, loaded.corners[0], diode) == pytest.approx(24.0, abs=0.05)


class Fake:
    def __init__(self, noise, margin):
        self.value, self.room = noise, margin

    def noise(self):
        return self.value

    def margin(self):
        return self.room


@pytest.mark.parametrize("values, chosen", [
    ([(4.0, 60), (3.0, 60), (3.5, 60)], 1),
    ([(3.5, 60), (3.0, 60), (4.0, 60)], 1),
    ([(3.0, 10), (3.5, 60), (4.0, 60)], 1),
    ([(4.0, 60), (3.0, 10), (3.5, 60)], 2),
    ([(3.0, 60), (3.0, 60), (3.0, 60)], 0),
])
def test_best_takes_the_quietest_with_room(monkeypatch, values, chosen):
    monkeypatch.setattr(size, "_try", lambda sizes, *rest: Fake(*values[sizes["pick"]]))
    found = size.best(range(len(values)), {"pick": None}, None, None, None,
                      lambda trial, candidate: trial.update(pick=candidate),
                      lambda e: e.noise(), lambda e: e.margin() >= 50)
    assert found[1] == chosen


def test_best_with_nothing_feasible_is_none(monkeypatch):
    monkeypatch.setattr(size, "_try", lambda sizes, *rest: Fake(3.0, 10))
    assert size.best([0, 1], {}, None, None, None, lambda trial, candidate: None,
                     lambda e: e.noise(), lambda e: e.margin() >= 50) is None


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_evaluation_worst_in_both_orders(order):
    evaluation = size.Evaluation.__new__(size.Evaluation)
    figures = {"tt": 3.0, "ss_hot": 4.2}
    evaluation.by_corner = {name: ({"amp_noise.vn_in_nv": figures[name]},
                                   {"pair_margin_mv": 50 + figures[name], "tail_margin_mv": 300.0,
                                    "stage2_margin_mv": 300.0, "sink_margin_mv": 300.0}) for name in order}
    assert evaluation.noise() == 4.2
    assert evaluation.worst("amp_noise.vn_in_nv", largest=False) == 3.0
    assert evaluation.margin() == pytest.approx(53.0)


@pytest.fixture(scope="module")
def sized(tables, tmp_path_factory):
    build = tmp_path_factory.mktemp("sized")
    code = cli.main(["--build", str(build), "size", "--gmid", str(GMID)])
    assert code == 0
    return yaml.safe_load((build / "sizes.yaml").read_text())


def test_size_without_tables_exits_2_and_writes_nothing(tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "size"])
    assert code == 2
    assert not (tmp_path / "sizes.yaml").exists()
    assert "run make gmid" in capsys.readouterr().err


def test_sizing_meets_its_budgets(sized):
    sizes = sized
    budgets, design = sizes["budgets"], sizes["design"]
    for corner, found in sizes["predictions"].items():
        figures, details = found["figures"], found["details"]
        assert figures["amp_noise.vn_in_nv"] <= budgets["noise_nv"], corner
        assert figures["amp_loop.pm_deg"] >= budgets["pm_deg"] + design["pm_margin_deg"], corner
        assert figures["amp_loop.pm_rst_deg"] >= budgets["pm_deg"] + design["pm_margin_deg"], corner
        spread = details["tail_ua"] * (1 + design["tail_spread"])
        assert spread + details["sink_ua"] + design["bias_share_ua"] <= budgets["supply_ua"], corner
        assert details["rf_c2_us"] <= budgets["rf_c2_us"] + 1e-9, corner
        assert min(details[key] for key in details if key.endswith("margin_mv")) >= design["headroom_mv"], corner
    assert sizes["predictions"]["tt"]["figures"]["amp_ac.gain_db"] == pytest.approx(budgets["gain_db"], abs=0.05)
    # the pair is redrawn from these sizes, so it must still fill its rows
    assert size.input_pair(sizes["input_pair"])["patterns"] == sizes["input_pair"]["patterns"]
