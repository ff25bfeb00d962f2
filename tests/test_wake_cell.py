import re
from pathlib import Path

import pytest

from dinar import kit, render
from dinar.cells import SizeError
from dinar.cells.wake import sizing

ROOT = Path(__file__).resolve().parents[1]
ELEMENTS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


@pytest.fixture(scope="module")
def rendered(sizes, tmp_path_factory):
    netlist, layout = render.cell("wake", sizes, tmp_path_factory.mktemp("wake"))[:2]
    return netlist.read_text(), layout.read_text()


@pytest.fixture(scope="module")
def bench(sizes, tmp_path_factory):
    written = render.cell("wake", sizes, tmp_path_factory.mktemp("wake_bench"))
    return next(path for path in written if path.name == "wake_pulse.sp").read_text()


def elements(netlist):
    """Each instance as its name and its nodes and model."""
    return {fields[0]: fields[1:] for fields in (line.split() for line in netlist.splitlines())
            if fields and fields[0].startswith("x")}


def test_ports_and_kit_devices_only(rendered):
    netlist, _ = rendered
    assert ".subckt wake pd sp sink rowbias rstp rstn vdd vss" in netlist
    for name, fields in elements(netlist).items():
        assert any(model in fields for model in ELEMENTS), name


@pytest.mark.parametrize("node, source", [("ramp", "vdd"), ("delay_n", "vdd")])
def test_clear_switch_on_every_node(rendered, node, source):
    found = [fields for fields in elements(rendered[0]).values()
             if fields[:3] == [node, "clear_n", source] and "sg13_lv_pmos" in fields]
    assert len(found) == 1


def test_copy_reaches_the_ramp_only_after_clear(rendered):
    found = elements(rendered[0])["xrelease"]
    assert found[:3] == ["ramp", "clear_n", "sink"]
    assert "sg13_lv_nmos" in found


def test_rstp_fires_only_once_armed_by_clear(rendered):
    netlist = elements(rendered[0])
    assert netlist["xarm_clear_n"][:3] == ["armed_n", "clear", "vss"]
    assert netlist["xkeep_pd_n"][:3] == ["keep", "pd", "vss"]
    assert netlist["xfire_armed_n"][:3] == ["trip_p", "armed_n", "vss"]


def test_bypass_holds_the_sp_delay(rendered):
    gates = {tuple(fields[:3]) for fields in elements(rendered[0]).values()}
    assert ("delay_sp", "pd", "sp_p") in gates
    assert ("delay_sp", "pd_n", "sp_p") in gates


def test_divider_taps_the_ramp_capacitor(rendered):
    netlist = elements(rendered[0])
    upper = [name for name in netlist if name.startswith("xres_upper")]
    lower = [name for name in netlist if name.startswith("xres_lower")]
    assert len(upper) == sizing.DIVIDER_BARS["upper"] and len(lower) == sizing.DIVIDER_BARS["lower"]
    assert netlist["xres_upper0"][0] == "tap_p" and netlist[f"xres_upper{len(upper) - 1}"][1] == "pd_n"
    assert netlist["xres_lower0"][0] == "tap_p" and netlist[f"xres_lower{len(lower) - 1}"][1] == "vss"
    assert netlist["xcap_ramp"][:2] == ["ramp", "vss"]
    assert netlist["xres_load0"][0] == "above" and netlist[f"xres_load{sizing.LOAD_BARS - 1}"][1] == "load_supply"
    assert netlist["xpair_tap"][1] == "tap_p" and netlist["xpair_ramp"][1] == "ramp"


def test_layout_places_every_transistor_once(rendered):
    netlist, layout = rendered
    transistors = {name[1:] for name, fields in elements(netlist).items() if fields[4].startswith("sg13_lv")}
    columns = re.search(r"^set columns \{(.*?)^\}", layout, re.M | re.S).group(1)
    placed = [name for name in re.findall(r"[\w-]+", columns) if name != "-"]
    assert sorted(placed) == sorted(transistors)


def test_ramp_by_hand():
    # 20 pF from 1.2 V to 0.375 of it at 10 uA: 20e-12 * 0.625 * 1.2 / 10e-6 = 1.5 us
    assert sizing.ramp_us(20e-12, 0.375, 10.0, {"vdd": 1.2}) == pytest.approx(1.5, rel=1e-12)


def test_ramp_at_ss_cold_by_hand(sizes):
    # C k vdd / I with the kit's wcs MIM (1.65 over 1.5 fF/um2) at -40 C on 1.08 V
    ramp = sizes["wake"]["ramp"]
    side, units = ramp["cap"]["side_um"], ramp["cap"]["units"]
    farads = units * (1.5 * side**2 + 0.04 * 4 * side) * 1e-15 * (1.65 / 1.5) * (1 + 3.6e-6 * (-40 - 27))
    share = ramp["share"]["ss_cold"]
    by_hand = farads * (1 - share) * 1.08 / (sizes["design"]["iref_ua"] * 1e-6) * 1e6
    # sizes.yaml keeps six digits
    assert ramp["delay_us"]["ss_cold"] == pytest.approx(by_hand, rel=1e-5)


def test_divider_share_is_its_bar_ratio(sizes):
    bars = sizing.DIVIDER_BARS
    for name, share in sizes["wake"]["ramp"]["share"].items():
        assert share == pytest.approx(bars["lower"] / (bars["upper"] + bars["lower"]), rel=0.01), name


def test_corners_cancel_c_vdd(sizes):
    delays = sizes["wake"]["ramp"]["delay_us"].values()
    assert max(delays) / min(delays) < 1.02


def test_predicted_timing_within_the_plan(sizes):
    for name, row in sizes["wake"]["corners"].items():
        assert sizing.RSTP_LEAST_US <= row["rstp_us"] <= sizing.RSTP_LATE_US, name
        assert row["gap_us"] >= sizing.GAP_LEAST_US, name
        assert row["sp_pulse_us"] >= sizing.SP_PULSE_LEAST_US, name


def test_releases_sit_about_the_middle_of_the_window(sizes):
    releases = [row["rstp_us"] for row in sizes["wake"]["corners"].values()]
    assert (min(releases) + max(releases)) / 2 == pytest.approx(sum(sizing.RAMP_WINDOW_US) / 2, abs=0.01)


def corners_of(*releases):
    return {"corners": {f"c{index}": {"rstp_us": value} for index, value in enumerate(releases)}}


@pytest.mark.parametrize("releases", [(1.4999, 1.6), (1.6, 1.4999), (1.7501, 1.6), (1.6, 1.7501)])
def test_check_rejects_a_release_just_outside(releases):
    with pytest.raises(SizeError):
        sizing.check(corners_of(*releases), [])


def test_check_passes_the_window_edges():
    sizing.check(corners_of(1.5, 1.75), [])


@pytest.mark.parametrize("iref_ua", [0.0, -10.0])
def test_ramp_needs_a_current(iref_ua):
    with pytest.raises(SizeError, match="positive copy of iref"):
        sizing.ramp_us(20e-12, 0.375, iref_ua, {"vdd": 1.2})


def test_bench_prints_the_copy_at_both_supplies(bench):
    assert 'echo "i_copy_low_ua = $i_copy_low_ua"' in bench
    assert 'echo "i_copy_high_ua = $i_copy_high_ua"' in bench
    assert "alter vdd_bias dc = 1.08" in bench and "alter vdd_bias dc = 1.32" in bench


def test_resistor_fits_under_its_plate():
    resistor = sizing.resistor_bars(500e3, 40.0)
    room = 40.0 - 2 * sizing.BAR_MARGIN_UM
    assert resistor["l_um"] <= room
    assert resistor["segments"] * (resistor["w_um"] + sizing.BAR_SPACE_UM) <= room
    assert kit.rppd_ohms(resistor) == pytest.approx(500e3, rel=1e-3)
    assert sizing.resistor_bars(500e3, 10.0) is None
