from pathlib import Path

import pytest
import yaml

from dinar import compare, detector, gmid, kit, predict, spec

ROOT = Path(__file__).resolve().parents[1]
GMID = ROOT / "build" / "gmid"
SIZES = ROOT / "build" / "sizes.yaml"
LOADED = spec.load(ROOT / "specs" / "readout.yaml")
DIODE = detector.from_spec(LOADED.detector)
CORNERS = {corner["name"]: corner for corner in LOADED.corners}


@pytest.fixture(scope="module")
def built():
    if not ((GMID / "index.yaml").exists() and SIZES.exists()):
        pytest.fail("build/gmid or build/sizes.yaml is missing; run make")
    return gmid.load(GMID, LOADED.corners), yaml.safe_load(SIZES.read_text())


def test_passives_at_ss_hot_hand(built):
    _, sizes = built
    values = predict.plan(sizes, CORNERS["ss_hot"], DIODE)
    # rppd at wcs and 125 C is 1.1 x 1.020502 of its value, cap_cmim 1.1 x (1 + 3.6e-6 x 98)
    assert values["rf"] == pytest.approx(sizes["amp"]["rf_mohm"] * 1e6 * 1.1 * 1.020502, rel=1e-6)
    assert values["c2"] == pytest.approx(sizes["amp"]["c2_pf"] * 1e-12 * 1.1 * 1.0003528, rel=1e-6)
    assert values["cload"] == pytest.approx(sizes["design"]["cload_pf"] * 1e-12)
    # the access switch is rj/20 of the diode at 125 C, 1211.8 Ohm
    assert values["r_switch"] == pytest.approx(1211.76 / 20, rel=1e-4)


def test_tail_holds_its_ratio_and_sink_follows_its_drain(built):
    tables, sizes = built
    for corner in LOADED.corners:
        ops, levels = predict.operating_points(sizes, tables, corner)
        tail, sink = predict.currents(sizes)
        assert ops["tail"]["id_ua"] == pytest.approx(tail, rel=1e-9)
        # the sink's drain at vcm sits above the reference's at the tail, so it carries a little more
        assert sizes["design"]["vcm_v"] > levels["vtail_v"]
        assert sink < ops["sink"]["id_ua"] < 1.3 * sink, corner["name"]


def test_headroom_is_the_drain_less_source_less_vdsat(built):
    tables, sizes = built
    corner = CORNERS["ss_hot"]
    ops, levels = predict.operating_points(sizes, tables, corner)
    local = corner["vdd"] - levels["header_drop_mv"] * 1e-3
    drain = local - ops["load"]["vgs_v"]
    expected = (drain - levels["vtail_v"] - ops["pair"]["vdsat_v"]) * 1e3
    assert levels["pair_margin_mv"] == pytest.approx(expected, abs=1e-9)
    assert levels["vtail_v"] == pytest.approx(sizes["design"]["vcm_v"] - ops["pair"]["vgs_v"], abs=1e-3)


# vcm

def test_tail_sits_a_gate_source_voltage_under_the_given_vcm(built):
    tables, sizes = built
    corner = CORNERS["ss_hot"]
    vcm = sizes["bias"]["corners"]["ss_hot"]["vcm_v"]
    assert vcm != sizes["design"]["vcm_v"]
    ops, levels = predict.operating_points(sizes, tables, corner, vcm)
    assert levels["vtail_v"] == pytest.approx(vcm - ops["pair"]["vgs_v"], abs=1e-3)


@pytest.mark.parametrize("at_bias_cell", [True, False])
def test_predictions_take_the_bias_cell_s_vcm_or_the_fixed_one(built, at_bias_cell):
    tables, sizes = built
    corner = CORNERS["ff_hot"]
    predicted = predict.all_corners(sizes, tables, [corner], DIODE, at_bias_cell=at_bias_cell)["ff_hot"]
    vcm = sizes["bias"]["corners"]["ff_hot"]["vcm_v"] if at_bias_cell else sizes["design"]["vcm_v"]
    _, levels = predict.operating_points(sizes, tables, corner, vcm)
    assert predicted["details"]["vtail_v"] == levels["vtail_v"]


def test_bias_cell_without_the_corner_fails(built):
    tables, sizes = built
    with pytest.raises(predict.PredictError, match="no vcm of the bias cell at tt_wet"):
        predict.all_corners(sizes, tables, [dict(CORNERS["tt"], name="tt_wet")], DIODE)
    unsized = {key: value for key, value in sizes.items() if key != "bias"}
    with pytest.raises(predict.PredictError, match="no vcm of the bias cell at tt"):
        predict.all_corners(unsized, tables, [CORNERS["tt"]], DIODE)


# near 1.29 V of local supply at ff_hot, these put the drain just past the tables' edge and just inside it
@pytest.mark.parametrize("vcm_v", [0.48, 0.51])
def test_second_stage_drain_stays_inside_the_tables(built, vcm_v):
    tables, sizes = built
    corner = CORNERS["ff_hot"]
    ops, levels = predict.operating_points(sizes, tables, corner, vcm_v)
    local = corner["vdd"] - levels["header_drop_mv"] * 1e-3
    assert ops["stage2"]["vds_v"] == pytest.approx(min(local - vcm_v, predict.STAGE2_VDS_MOST_V), abs=1e-9)


def test_rows_read_back_through_compare(built, tmp_path):
    tables, sizes = built
    predicted = predict.all_corners(sizes, tables, LOADED.corners[:1], DIODE)
    path = tmp_path / "predictions.csv"
    compare.write_predictions(predict.rows(predicted), path)
    read = compare.read_predictions(path)
    assert {row.figure for row in read} == set(predict.FIGURES)
    assert {row.unit for row in read if row.figure == "pair.gm_p_ms"} == {"mS"}


def fake_amplifier(noise_by_width):
    def amplifier(sizes, tables, corner, diode):
        return {"amp_noise.vn_in_nv": noise_by_width[sizes["input_pair"]["w_um"]][corner["name"]]}, {}, {}
    return amplifier


@pytest.mark.parametrize("patched, worst, caught", [
    ({"tt": 4.0, "ss_hot": 5.01}, "ss_hot", True),
    ({"tt": 5.01, "ss_hot": 4.0}, "tt", True),
    ({"tt": 4.99, "ss_hot": 4.0}, "tt", False),
    ({"tt": 4.0, "ss_hot": 5.0}, "ss_hot", False),
])
def test_quarter_pair_caught_just_past_the_limit(monkeypatch, patched, worst, caught):
    clean = {"tt": 3.0, "ss_hot": 3.9}
    monkeypatch.setattr(predict, "amplifier", fake_amplifier({800.0: clean, 200.0: patched}))
    sizes = {"input_pair": {"w_um": 800.0}}
    found = predict.quarter_pair(sizes, None, [CORNERS["tt"], CORNERS["ss_hot"]], DIODE, 5.0)
    assert found["worst_corner"] == worst
    assert found["caught"] is caught
    assert found["corners"]["ss_hot"] == {"clean_nv": 3.9, "patched_nv": patched["ss_hot"]}


def test_missing_table_fails(built):
    _, sizes = built
    with pytest.raises(predict.PredictError, match="run make gmid"):
        predict.operating_points(sizes, {}, CORNERS["tt"])


def test_pair_outside_the_tables_fails(built):
    tables, sizes = built
    broken = yaml.safe_load(yaml.safe_dump(sizes))
    broken["input_pair"]["id_ua"] = 1e6
    width = f"{sizes['input_pair']['w_um']:g}/{sizes['input_pair']['l_um']:g} um at 1e"
    with pytest.raises(predict.PredictError, match=width):
        predict.pair_bench(broken, tables, CORNERS["tt"])


def test_rppd_scale_used_is_the_kit_s(built):
    _, sizes = built
    values = predict.plan(sizes, CORNERS["ff_cold"], DIODE)
    assert values["rb"] == pytest.approx(sizes["amp"]["rb_mohm"] * 1e6 * kit.rppd_scale(CORNERS["ff_cold"]))
