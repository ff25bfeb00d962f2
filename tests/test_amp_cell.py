import collections
import copy
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dinar import gmid, kit, ngspice, render, spec
from dinar.cells import SizeError
from dinar.cells.amp import noise_groups, sizing

ROOT = Path(__file__).resolve().parents[1]
GMID = ROOT / "build" / "gmid"
CASES = ROOT / "tests" / "cases" / "amp"

# The tables' on-resistance is the secant at 25 mV, interpolated between VGS steps of 50 mV,
# so it runs above the small-signal value of ngspice, by 10 % at tt.
TOLERANCE = 0.2
GATE_STEP_V = 1e-3
SS_COLD = ("at ss_cold the tables give 487 Ohm and ngspice 337 Ohm, 1.44 times less. The gate is "
           "near threshold there and its PMOS carries most of the current (372 Ohm in ngspice, against "
           "3.7 kOhm for the NMOS). The table's PMOS ron is 1.26 times its small-signal value because it "
           "is the secant at 25 mV, and 1.15 times more because it is interpolated linearly between "
           "0.55 and 0.6 V")
ELEMENTS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "ota")


@pytest.fixture(scope="module")
def corners():
    loaded = spec.load(ROOT / "specs" / "readout.yaml", limits=ROOT / "signoff" / "readout.limits.toml")
    return {corner["name"]: corner for corner in loaded.corners}


@pytest.fixture(scope="module")
def tables(corners):
    if not (GMID / "index.yaml").exists():
        pytest.fail("build/gmid is missing; run make gmid")
    return gmid.load(GMID, list(corners.values()))


@pytest.fixture(scope="module")
def netlist(sizes, tmp_path_factory):
    return render.cell("amp", sizes, tmp_path_factory.mktemp("amp"))[0].read_text()


@pytest.fixture(scope="module")
def elements(netlist):
    found = []
    for line in netlist.splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        words = [word for word in line.split() if "=" not in word]
        found.append({"name": words[0], "nodes": words[1:-1], "model": words[-1]})
    return found


def triode_ohm_um(device, corner, vgs_v):
    with open(gmid.table_path(GMID, device, corner, "triode"), newline="") as file:
        rows = [row for row in csv.DictReader(file)
                if float(row["l_um"]) == sizing.SWITCH_L_UM and float(row["vgs_v"]) == vgs_v]
    assert len(rows) == 1
    return float(rows[0]["ron_w"])


# Gate on-resistance against ngspice

def gate_deck(corner, vcm, gate):
    return f"""rstn gate of the amp at {corner['name']}
.lib cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']:g}

* both sides a millivolt apart around vcm, the gate fully on
vn n 0 dc {vcm + GATE_STEP_V / 2:.6g}
vreset reset 0 dc {vcm - GATE_STEP_V / 2:.6g}
vrstn rstn 0 dc {corner['vdd']:g}
vrstn_b rstn_b 0 dc 0
vground vss 0 dc 0
{gate}

.control
set num_threads=1
op
let gate_ohm = {GATE_STEP_V:g} / abs(i(vn))
print gate_ohm
.endc

.end
"""


@pytest.mark.parametrize("name", ["tt", pytest.param("ss_cold", marks=pytest.mark.xfail(strict=True,
                                                                                       reason=SS_COLD))])
def test_gate_against_ngspice(sizes, corners, tables, netlist, tmp_path, name):
    gate = [line for line in netlist.splitlines() if line.startswith(("xrstn_n ", "xrstn_p "))]
    assert len(gate) == 2
    vcm = sizes["design"]["vcm_v"]
    (tmp_path / "deck.sp").write_text(gate_deck(corners[name], vcm, "\n".join(gate)))
    printed = re.search(r"^gate_ohm\s*=\s*(\S+)", ngspice.run(tmp_path), re.M)
    assert printed, f"no gate_ohm in {tmp_path / 'run.log'}"

    width = sizes["amp"]["rstn"]["nmos"]["w_um"]
    from_tables = sizing.gate_ohm(tables, corners[name], width, vcm)
    assert from_tables == pytest.approx(float(printed[1]), rel=TOLERANCE)


@pytest.mark.parametrize("level_v", [0.39, 0.41])
def test_gate_drops_a_device_below_the_triode_table(corners, tables, level_v):
    # the PMOS passes 0.39 V with 0.39 V of drive, just below the table's 0.4 V
    corner = corners["tt"]
    nmos = tables["sg13_lv_nmos", "tt"].ron(sizing.SWITCH_L_UM, 20.0, corner["vdd"] - level_v, vsb=level_v)
    conductance = 1 / nmos
    if level_v >= 0.4:
        conductance += 1 / tables["sg13_lv_pmos", "tt"].ron(sizing.SWITCH_L_UM, 20.0, level_v)
    assert sizing.gate_ohm(tables, corner, 20.0, level_v) == pytest.approx(1 / conductance, rel=1e-9)


def test_gate_of_an_unswept_corner_fails(corners, tables):
    with pytest.raises(KeyError):
        sizing.gate_ohm(tables, dict(corners["tt"], name="tt_wet"), 20.0, 0.575)


# Narrowest gate

@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
@pytest.mark.parametrize("needed", [{"tt": 40.0, "ss_cold": 20.0}, {"tt": 20.0, "ss_cold": 40.0}])
def test_smallest_gate_meets_every_corner(sizes, corners, tables, order, needed):
    vcm = sizes["design"]["vcm_v"]
    most = {name: sizing.gate_ohm(tables, corners[name], width, vcm) for name, width in needed.items()}
    chosen = [corners[name] for name in order]
    assert sizing.smallest_gate(tables, chosen, vcm, lambda corner: most[corner["name"]], "test") == 40.0

    # a bound just below what 40 um gives takes the next finger
    binding = max(needed, key=needed.get)
    most[binding] *= 1 - 1e-6
    assert sizing.smallest_gate(tables, chosen, vcm, lambda corner: most[corner["name"]], "test") == 45.0


def test_smallest_gate_at_its_widest(sizes, corners, tables):
    vcm = sizes["design"]["vcm_v"]
    chosen = [corners["tt"], corners["ss_cold"]]
    widest = sizing.gate_ohm(tables, corners["ss_cold"], sizing.WIDTH_MOST_UM, vcm)
    assert sizing.smallest_gate(tables, chosen, vcm, lambda corner: widest, "test") == sizing.WIDTH_MOST_UM
    with pytest.raises(SizeError, match="test: no transmission gate up to 500 um"):
        sizing.smallest_gate(tables, chosen, vcm, lambda corner: widest * (1 - 1e-6), "test")


# Power-down pull and passives

@pytest.mark.parametrize("order", [("ff_hot", "ss_hot"), ("ss_hot", "ff_hot")])
def test_pull_keeps_its_worst_corner(corners, tables, order):
    # ff_hot leaks most, ss_hot conducts least
    with open(gmid.table_path(GMID, "sg13_lv_nmos", "ff_hot"), newline="") as file:
        leak_ua = float(next(csv.DictReader(file))["id_w"]) * sizing.PULL["w_um"]
    ron_ohm = triode_ohm_um("sg13_lv_nmos", "ss_hot", corners["ss_hot"]["vdd"]) / sizing.PULL["w_um"]
    assert ron_ohm > triode_ohm_um("sg13_lv_nmos", "ff_hot", corners["ff_hot"]["vdd"]) / sizing.PULL["w_um"]

    found = {"amp": {}}
    sizing.logic(found, tables, [corners[name] for name in order])
    assert found["amp"]["pull"]["leak_ua"] == pytest.approx(leak_ua, rel=1e-9)
    assert found["amp"]["pull"]["ron_ohm"] == pytest.approx(ron_ohm, rel=1e-9)


def test_passives_make_their_values(sizes):
    found = copy.deepcopy(sizes)
    sizing.passives(found)
    amp = found["amp"]
    assert amp["rb"]["segments"] == sizes["design"]["rb_segments"]
    assert kit.rppd_ohms(amp["rb"]) == pytest.approx(amp["rb_mohm"] * 1e6, rel=1e-3)
    assert kit.rppd_ohms(amp["rf"]) == pytest.approx(amp["rf_mohm"] * 1e6, rel=1e-3)
    assert kit.rppd_ohms(amp["reset"]) == pytest.approx(sizes["design"]["reset_kohm"] * 1e3, rel=1e-3)
    for name in ("cin", "c1", "c2"):
        assert kit.cmim_pf(amp[name]) == pytest.approx(amp[f"{name}_pf"], rel=1e-3), name


# Rendered netlist

def test_rb_is_rppd_in_series(sizes, elements):
    resistors = {element["name"]: element["nodes"][:2] for element in elements if element["model"] == "rppd"}
    touches = collections.Counter(node for element in elements for node in element["nodes"])
    node, chain = "p", []
    while node != "vcm":
        step = [name for name, ends in resistors.items() if node in ends and name not in chain]
        assert len(step) == 1, f"{node}: {step}"
        chain.append(step[0])
        ends = resistors[step[0]]
        node = ends[1] if ends[0] == node else ends[0]
        assert node == "vcm" or touches[node] == 2, f"{node} is not only between two segments"
    assert len(chain) >= sizes["design"]["rb_segments"]


def test_no_ideal_element(elements):
    assert elements
    for element in elements:
        assert element["name"].lower().startswith("x") and element["model"] in ELEMENTS, element


def test_vdda_only_reaches_the_header(elements):
    touching = [element for element in elements if "vdda" in element["nodes"]]
    assert len(touching) == 1
    assert touching[0]["model"] == "sg13_lv_pmos"
    assert touching[0]["nodes"][1] == "pd"


def test_feedback_time_constant_at_the_worst_corner(sizes, corners):
    amp = sizes["amp"]
    typical_us = kit.rppd_ohms(amp["rf"]) * kit.cmim_pf(amp["c2"]) * 1e-6
    worst = max(kit.rppd_scale(corner) * kit.cmim_scale(corner) for corner in corners.values())
    assert typical_us * worst < sizes["budgets"]["rf_c2_us"]


# Noise groups

def post(folder):
    return subprocess.run([sys.executable, "-m", "dinar.cells.amp.noise_groups"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_noise_groups_by_hand(tmp_path):
    shutil.copy(CASES / "noise_parts.txt", tmp_path / noise_groups.PARTS)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    expected = {"noise_bias_nv": 1.0, "noise_pair_nv": 1.0, "noise_rb_nv": 2.0, "noise_capacitors_nv": 0.2,
                "noise_other_nv": 0.5}
    assert printed == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("case", [
    None,
    "garbled_number.txt",
    "not_finite.txt",
    "no_inoise.txt",
    "unit_after_number.txt",
], ids=["missing", "garbled_number", "not_finite", "no_inoise", "unit_after_number"])
def test_bad_noise_parts_fail(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / noise_groups.PARTS)
    result = post(tmp_path)
    assert result.returncode != 0
    assert noise_groups.PARTS in result.stderr
    assert result.stdout == ""
