import re
from pathlib import Path

import pytest

from dinar import kit, render
from dinar.cells.wake import sizing

ROOT = Path(__file__).resolve().parents[1]
ELEMENTS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


@pytest.fixture(scope="module")
def rendered(sizes, tmp_path_factory):
    netlist, layout = render.cell("wake", sizes, tmp_path_factory.mktemp("wake"))[:2]
    return netlist.read_text(), layout.read_text()


def elements(netlist):
    """Each instance as its name and its nodes and model."""
    return {fields[0]: fields[1:] for fields in (line.split() for line in netlist.splitlines())
            if fields and fields[0].startswith("x")}


def test_ports_and_kit_devices_only(rendered):
    netlist, _ = rendered
    assert ".subckt wake pd sp rstp rstn vdd vss" in netlist
    for name, fields in elements(netlist).items():
        assert any(model in fields for model in ELEMENTS), name


@pytest.mark.parametrize("node", ["delay_p", "delay_n"])
def test_clear_switch_on_every_node(rendered, node):
    found = [fields for fields in elements(rendered[0]).values()
             if fields[:3] == [node, "clear_n", "vdd"] and "sg13_lv_pmos" in fields]
    assert len(found) == 1


def test_bypass_holds_the_sp_delay(rendered):
    gates = {tuple(fields[:3]) for fields in elements(rendered[0]).values()}
    assert ("delay_sp", "pd", "sp_p") in gates
    assert ("delay_sp", "pd_n", "sp_p") in gates


def test_layout_places_every_transistor_once(rendered):
    netlist, layout = rendered
    transistors = {name[1:] for name, fields in elements(netlist).items() if fields[4].startswith("sg13_lv")}
    columns = re.search(r"^set columns \{(.*?)^\}", layout, re.M | re.S).group(1)
    placed = [name for name in re.findall(r"[\w-]+", columns) if name != "-"]
    assert sorted(placed) == sorted(transistors)


def test_predicted_timing_within_the_plan(sizes):
    rows = sizes["wake"]["corners"]
    assert rows["tt"]["rstp_us"] <= sizing.RSTP_TYPICAL_MOST_US
    for name, row in rows.items():
        assert row["rstp_us"] >= sizing.RSTP_LEAST_US, name
        assert row["rstp_after_sp_us"] <= sizing.RSTP_MOST_US, name
        assert row["gap_us"] >= sizing.GAP_LEAST_US, name
        assert row["sp_pulse_us"] >= sizing.SP_PULSE_LEAST_US, name


def test_detector_takes_back_part_of_the_rc_spread(sizes):
    rows = sizes["wake"]["corners"]
    spread = max(row["rstp_us"] for row in rows.values()) / min(row["rstp_us"] for row in rows.values())
    rc = (kit.RPPD_SHEET["wcs"] * kit.CMIM_AREA_FF["wcs"]) / (kit.RPPD_SHEET["bcs"] * kit.CMIM_AREA_FF["bcs"])
    assert spread < 0.9 * rc


def test_resistor_fits_under_its_plate():
    resistor = sizing.resistor_bars(500e3, 40.0)
    room = 40.0 - 2 * sizing.BAR_MARGIN_UM
    assert resistor["l_um"] <= room
    assert resistor["segments"] * (resistor["w_um"] + sizing.BAR_SPACE_UM) <= room
    assert kit.rppd_ohms(resistor) == pytest.approx(500e3, rel=1e-3)
    assert sizing.resistor_bars(500e3, 10.0) is None
