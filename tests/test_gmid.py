import csv
import math
import re
import shutil
from pathlib import Path

import pytest
import yaml

from dinar import gmid, ngspice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
CASES = ROOT / "tests" / "cases" / "gmid"
LOG = CASES / "sweep_50mv.txt"

# Each table is swept on a 10 um device in 2 fingers beside a twin of 20 um in
# 4 fingers. The direct runs use 40 um in 8 fingers of the same 5 um, which the
# per-um and fixed capacitance columns claim to cover.
W_UM = 40.0
FINGERS = 8
VSB_V = 0.25
TRIODE_VGS_V = 0.83
# halfway between the drain table's levels of 0.2, 0.25 and 0.4, 0.45 V
VDS_CHECKS_V = (0.225, 0.425)
# flicker falls as 1/f (efo = 1 in the kit's model cards), so at 10 MHz the
# drain noise is sth + sfl / 10
HIGH_HZ = 1e7

# device, corner, L and request, off the VGS grid, and off the L grid but for pmos-tt
POINTS = {
    "nmos-ss_hot": ("sg13_lv_nmos", "ss_hot", 0.6, "gm_id", 15.0),
    "pmos-tt": ("sg13_lv_pmos", "tt", 1.0, "id_w", 2.0),
    "nmos-tt": ("sg13_lv_nmos", "tt", 0.3, "id_w", 10.0),
    "pmos-ff_hot": ("sg13_lv_pmos", "ff_hot", 2.5, "gm_id", 10.0),
    "nmos-ff_cold": ("sg13_lv_nmos", "ff_cold", 1.2, "gm_id", 20.0),
    "pmos-ss_cold": ("sg13_lv_pmos", "ss_cold", 0.4, "id_w", 0.5),
}
TOLERANCES = {
    "id_w": 0.02, "gm_id": 0.02, "gm_gds": 0.05, "cgg": 0.02, "cgd": 0.02, "vth_v": 0.02,
    "vdsat_v": 0.02, "noise": 0.03, "thermal": 0.03, "svg": 0.03, "vth_shift": 0.02, "ron": 0.02,
}
# ratios at the table's VGS, then gm and gds of a device held at the table's current
for vds in VDS_CHECKS_V:
    TOLERANCES.update({f"id_ratio@{vds:g}": 0.02, f"gm_ratio@{vds:g}": 0.02, f"gds_ratio@{vds:g}": 0.05,
                       f"gm@{vds:g}": 0.02, f"gds@{vds:g}": 0.05})
PRINTED = ("id_a", "vth_v", "vdsat_v", "gm_s", "cgg_f", "gds_s", "cgd_f", "noise_low", "noise_high",
           "vth_body", "vth_zero", "id_triode",
           *(f"{name}_{vds * 1000:.0f}" for vds in VDS_CHECKS_V
             for name in ("id_fixed", "gm_fixed", "gds_fixed", "id_held", "gm_held", "gds_held")))

SHORT = ("the VGS for 10 uA/um falls 7.9 mV from L = 0.25 to 0.3 um and 3.0 mV from 0.3 to 0.35 um "
         "in ngspice, so the blend in log L between the 0.25 and 0.35 um curves puts it 2.1 mV high "
         "at 0.3 um, where ngspice finds 2.4 % more current, 4.0 % more noise at 1 MHz and 3.1 % more "
         "at 10 MHz")
EDGE = ("at VDS = 0.225 V the pmos is at the edge of saturation, where its gds ratio to 0.5 V changes "
        "fast with both VDS and VGS. The gds ratio comes out {ratio} high ({table} against {ngspice} in "
        "ngspice) and the gds of the device held at the same current {held} high. Run alone on the "
        "10 um, 2-finger device, the log interpolation between the drain levels 0.2 and 0.25 V gives "
        "{levels} and the linear interpolation between the drain table's VGS steps {grid} V gives "
        "{steps}")
PMOS_TT = EDGE.format(ratio="6.6 %", table="5.95", ngspice="5.58", held="7.4 %", levels="+4.3 %",
                      grid="0.55 and 0.6", steps="+2.8 %")
PMOS_FF_HOT = EDGE.format(ratio="10.0 %", table="6.84", ngspice="6.22", held="11.1 %", levels="+6.1 %",
                          grid="0.35 and 0.4", steps="+3.8 %")
MISSES = {}
for names, figures, reason in (
    (("nmos-tt",), ("id_w", "noise", "thermal"), SHORT),
    (("pmos-tt",), ("gds_ratio@0.225", "gds@0.225"), PMOS_TT),
    (("pmos-ff_hot",), ("gds_ratio@0.225", "gds@0.225"), PMOS_FF_HOT),
):
    MISSES.update({(name, figure): reason for name in names for figure in figures})


def param(name, figure):
    reason = MISSES.get((name, figure))
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(name, figure, marks=marks, id=f"{name}-{figure}")


@pytest.fixture(scope="module")
def tables():
    if not (TABLES / "index.yaml").exists():
        pytest.fail(f"{TABLES / 'index.yaml'} is missing; run make gmid")
    return gmid.load(TABLES)


@pytest.fixture(scope="module")
def swept(tables):
    corners = yaml.safe_load((TABLES / "index.yaml").read_text())["corners"]
    return {name: dict(corner, name=name) for name, corner in corners.items()}


def near(value, rel):
    # pytest.approx alone would allow 1e-12 absolute, more than a whole capacitance or noise figure
    return pytest.approx(value, rel=rel, abs=0)


def rows(device, corner, part="points"):
    with open(gmid.table_path(TABLES, device, corner, part), newline="") as file:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(file)]


def row(device, corner, l_um, vgs_v):
    found = [r for r in rows(device, corner) if r["l_um"] == l_um and r["vgs_v"] == vgs_v]
    assert len(found) == 1, f"no single row at L = {l_um} um, VGS = {vgs_v} V"
    return found[0]


# Against a direct ngspice run

def deck(device, corner, l_um, vgs_v, id_a):
    """Operating point, capacitances, noise, other drain voltages, body effect and triode."""
    sign = gmid.DEVICES[device]
    node = f"@n.xm.n{device}"
    drains = "".join(second_drain(sign, node, vgs_v, vds, id_a) for vds in VDS_CHECKS_V)
    return f"""gm/ID table check of {device} at {corner['name']}, L = {l_um:g} um
.lib cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']:g}

vd dd 0 dc {sign * gmid.VDS_V:g}
vg g 0 dc {sign * vgs_v:.9g} ac 1
vb b 0 dc 0
vsense dd d dc 0
hsense out 0 vsense 1
xm d g 0 b {device} w={W_UM:g}u l={l_um:g}u ng={FINGERS}

.control
set num_threads=1
op
let id_a = abs(i(vsense))
let vth_v = abs({node}[vth])
let vdsat_v = abs({node}[vdss])
print id_a vth_v vdsat_v

* gm and Cgg with the gate driven, gds and Cgd with the drain driven
ac lin 1 1e6 1e6
let gm_s = abs(real(i(vsense)))
let cgg_f = abs(imag(i(vg))) / (2 * pi * 1e6)
print gm_s cgg_f
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 1e6 1e6
let gds_s = abs(real(i(vsense)))
let cgd_f = abs(imag(i(vg))) / (2 * pi * 1e6)
print gds_s cgd_f
alter vd acmag = 0
alter vg acmag = 1

noise v(out) vg lin 1 1e6 1e6
let noise_low = onoise_spectrum * onoise_spectrum
print noise_low
noise v(out) vg lin 1 {HIGH_HZ:g} {HIGH_HZ:g}
let noise_high = onoise_spectrum * onoise_spectrum
print noise_high

{drains}alter vd dc = {sign * gmid.VDS_V:g}

* threshold with and without source-bulk voltage, gate at the supply
alter vg dc = {sign * corner['vdd']:g}
alter vb dc = {-sign * VSB_V:g}
op
let vth_body = abs({node}[vth])
print vth_body
alter vb dc = 0
op
let vth_zero = abs({node}[vth])
print vth_zero

* deep triode
alter vd dc = {sign * gmid.TRIODE_VDS_V:g}
alter vg dc = {sign * TRIODE_VGS_V:g}
op
let id_triode = abs(i(vsense))
print id_triode
.endc

.end
"""


def second_drain(sign, node, vgs_v, vds, id_a):
    """Current, gm and gds at another VDS, at the same VGS and then at the current id_a."""
    suffix = f"{vds * 1000:.0f}"

    def small_signal(kind):
        return f"""ac lin 1 1e6 1e6
let gm_{kind}_{suffix} = abs(real(i(vsense)))
print gm_{kind}_{suffix}
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 1e6 1e6
let gds_{kind}_{suffix} = abs(real(i(vsense)))
print gds_{kind}_{suffix}
alter vd acmag = 0
alter vg acmag = 1
"""

    return f"""* VDS = {vds:g} V at the same VGS
alter vd dc = {sign * vds:g}
alter vg dc = {sign * vgs_v:.9g}
op
let id_fixed_{suffix} = abs(i(vsense))
print id_fixed_{suffix}
{small_signal("fixed")}
* and at the same current, after four Newton steps on VGS
repeat 4
  op
  let vg_next = {sign} * (abs(v(g)) + ({id_a:.9g} - abs(i(vsense))) / abs({node}[gm]))
  alter vg dc = $&vg_next
end
op
let id_held_{suffix} = abs(i(vsense))
print id_held_{suffix}
{small_signal("held")}
"""


def printed(text):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        if name in PRINTED:
            found[name] = float(value)
    missing = [name for name in PRINTED if name not in found]
    assert not missing, f"no figure printed for {', '.join(missing)}:\n{text[-2000:]}"
    return found


def simulate(folder, text):
    (folder / "deck.sp").write_text(text)
    return printed(ngspice.run(folder))


@pytest.fixture(scope="module")
def compared(tables, swept, tmp_path_factory):
    """Table and ngspice value of every figure at every point."""
    found = {}
    for name, (device, corner, l_um, key, value) in POINTS.items():
        table = tables[device, corner]
        point = table.lookup(l_um, **{key: value})
        id_ua = point["id_w"] * W_UM
        ran = simulate(tmp_path_factory.mktemp(name),
                       deck(device, swept[corner], l_um, point["vgs_v"], id_ua * 1e-6))
        scaled = gmid.operating(point, W_UM, id_ua)
        found[name] = {
            "id_w": (point["id_w"], ran["id_a"] / W_UM * 1e6),
            "gm_id": (point["gm_id"], ran["gm_s"] / ran["id_a"]),
            "gm_gds": (point["gm_gds"], ran["gm_s"] / ran["gds_s"]),
            "cgg": (scaled["cgg"], ran["cgg_f"]),
            "cgd": (scaled["cgd"], ran["cgd_f"]),
            "vth_v": (point["vth_v"], ran["vth_v"]),
            "vdsat_v": (point["vdsat_v"], ran["vdsat_v"]),
            "noise": (scaled["sth"] + scaled["sfl"], ran["noise_low"]),
            "thermal": (scaled["sth"] + scaled["sfl"] * gmid.NOISE_HZ / HIGH_HZ, ran["noise_high"]),
            "svg": (scaled["svg"], ran["noise_low"] / ran["gm_s"] ** 2),
            "vth_shift": (table.vth_shift(l_um, VSB_V), ran["vth_body"] - ran["vth_zero"]),
            "ron": (table.ron(l_um, W_UM, TRIODE_VGS_V), gmid.TRIODE_VDS_V / ran["id_triode"]),
        }
        for vds in VDS_CHECKS_V:
            suffix = f"{vds * 1000:.0f}"
            ratios = table.drain_ratios(l_um, point["vgs_v"], vds)
            held = table.device_at(l_um, W_UM, id_ua, vds=vds)
            assert ran[f"id_held_{suffix}"] == near(id_ua * 1e-6, 1e-4)
            found[name].update({
                f"id_ratio@{vds:g}": (ratios[0], ran[f"id_fixed_{suffix}"] / ran["id_a"]),
                f"gm_ratio@{vds:g}": (ratios[1], ran[f"gm_fixed_{suffix}"] / ran["gm_s"]),
                f"gds_ratio@{vds:g}": (ratios[2], ran[f"gds_fixed_{suffix}"] / ran["gds_s"]),
                f"gm@{vds:g}": (held["gm"], ran[f"gm_held_{suffix}"]),
                f"gds@{vds:g}": (held["gds"], ran[f"gds_held_{suffix}"]),
            })
    return found


@pytest.mark.parametrize("name, figure", [param(name, figure) for name in POINTS for figure in TOLERANCES])
def test_against_ngspice(compared, name, figure):
    from_table, from_ngspice = compared[name][figure]
    assert from_ngspice == near(from_table, TOLERANCES[figure])


# Grid points and hand calculations

@pytest.mark.parametrize("device, corner, vgs_v", [("sg13_lv_nmos", "tt", 0.45),
                                                  ("sg13_lv_pmos", "ss_hot", 0.6)])
def test_grid_point_reproduces_its_row(tables, device, corner, vgs_v):
    expected = row(device, corner, 0.5, vgs_v)
    for key in ("gm_id", "id_w"):
        found = tables[device, corner].lookup(0.5, **{key: expected[key]})
        for column in gmid.COLUMNS:
            assert found[column] == near(expected[column], 1e-6), (key, column)


@pytest.mark.parametrize("device, corner, l_um, vgs_v", [("sg13_lv_nmos", "tt", 0.5, 0.45),
                                                         ("sg13_lv_pmos", "ff_cold", 2.0, 0.7)])
def test_ft_by_hand(device, corner, l_um, vgs_v, tables):
    point = row(device, corner, l_um, vgs_v)
    gm_w = point["gm_id"] * point["id_w"] * 1e-6
    ft_ghz = gm_w / (2 * math.pi * point["cgg_w"] * 1e-15) * 1e-9
    assert point["ft_ghz"] == near(ft_ghz, 3e-5)


@pytest.mark.parametrize("vsb", [0.0, 0.2])
def test_device_by_hand(tables, vsb):
    table = tables["sg13_lv_nmos", "tt"]
    point = row("sg13_lv_nmos", "tt", 0.5, 0.45)
    body = {r["vsb_v"]: r["vth_v"] for r in rows("sg13_lv_nmos", "tt", "body") if r["l_um"] == 0.5}
    shift = body[0.2] - body[0.0] if vsb else 0.0
    id_ua = point["id_w"] * 20
    gm = point["gm_id"] * id_ua * 1e-6
    sth = point["sth_w"] * 20
    sfl = point["sfl_w"] * 20

    found = table.device_at(0.5, 20, id_ua, vsb=vsb)
    assert found["gm"] == near(gm, 1e-6)
    assert found["gds"] == near(gm / point["gm_gds"], 1e-6)
    assert found["cgg"] == near((point["cgg_w"] * 20 + point["cgg_0"]) * 1e-15, 1e-6)
    assert found["cgd"] == near((point["cgd_w"] * 20 + point["cgd_0"]) * 1e-15, 1e-6)
    assert found["sth"] == near(sth, 1e-6)
    assert found["sfl"] == near(sfl, 1e-6)
    assert found["svg"] == near((sth + sfl) / gm**2, 1e-6)
    assert found["vgs_v"] == near(0.45 + shift, 1e-6)
    assert found["vth_v"] == near(point["vth_v"] + shift, 1e-6)


def test_drain_voltage_by_hand(tables):
    table = tables["sg13_lv_nmos", "tt"]
    point = row("sg13_lv_nmos", "tt", 0.5, 0.45)
    ratio = [r for r in rows("sg13_lv_nmos", "tt", "vds")
             if r["l_um"] == 0.5 and r["vds_v"] == 0.3 and r["vgs_v"] == 0.45][0]
    gm = point["gm_id"] * point["id_w"] * 16e-6
    assert table.drain_ratios(0.5, 0.45, 0.3) == [near(ratio[name], 1e-9)
                                                   for name in ("id_ratio", "gm_ratio", "gds_ratio")]

    # the current the device carries at 0.45 V and 0.3 V, so the gate stays at 0.45 V
    id_ua = point["id_w"] * ratio["id_ratio"] * 16
    found = table.device_at(0.5, 16, id_ua, vds=0.3)
    assert found["vgs_v"] == near(0.45, 1e-6)
    assert found["gm"] == near(gm * ratio["gm_ratio"], 1e-6)
    assert found["gds"] == near(gm / point["gm_gds"] * ratio["gds_ratio"], 1e-6)
    assert found["vds_v"] == 0.3
    assert table.drain_ratios(0.5, 0.45, gmid.VDS_V) == [1.0, 1.0, 1.0]


def test_on_resistance_by_hand(tables):
    table = tables["sg13_lv_nmos", "tt"]
    triode = {r["vgs_v"]: r["ron_w"] for r in rows("sg13_lv_nmos", "tt", "triode") if r["l_um"] == 0.5}
    body = {r["vsb_v"]: r["vth_v"] for r in rows("sg13_lv_nmos", "tt", "body") if r["l_um"] == 0.5}
    assert table.ron(0.5, 20, 0.8) == near(triode[0.8] / 20, 1e-6)

    # the body effect comes in as a loss of gate drive
    drive = 0.8 - (body[0.3] - body[0.0])
    low = max(v for v in triode if v <= drive)
    high = min(v for v in triode if v > drive)
    ron_w = triode[low] + (triode[high] - triode[low]) * (drive - low) / (high - low)
    assert table.ron(0.5, 20, 0.8, vsb=0.3) == near(ron_w / 20, 1e-6)
    assert table.ron(0.5, 20, 0.8, vsb=0.3) > table.ron(0.5, 20, 0.8)


def test_sweep_log_matches_its_table(tables):
    log = TABLES / "runs" / "sg13_lv_nmos" / "tt" / "l0.5" / "run.log"
    if not log.exists():
        pytest.fail(f"{log} is missing; run make gmid")
    parts = gmid.parse(log.read_text(), str(log), 1.2)
    found = [r for r in parts["points"] if r["vgs_v"] == 0.45][0]
    expected = row("sg13_lv_nmos", "tt", 0.5, 0.45)
    for column in gmid.COLUMNS[1:]:
        assert found[column] == near(expected[column], 1e-5), column

    found = [r for r in parts["vds"] if r["vgs_v"] == 0.45 and r["vds_v"] == 0.3][0]
    expected = [r for r in rows("sg13_lv_nmos", "tt", "vds")
                if r["l_um"] == 0.5 and r["vgs_v"] == 0.45 and r["vds_v"] == 0.3][0]
    for column in gmid.VDS_COLUMNS[1:]:
        assert found[column] == near(expected[column], 1e-5), column


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_drain_table_follows_its_grid(tables, swept, corner):
    vdd = swept[corner]["vdd"]
    for device in gmid.DEVICES:
        points = [r for r in rows(device, corner, "vds") if r["l_um"] == 0.5]
        assert sorted({r["vgs_v"] for r in points}) == gmid.drain_points(vdd)
        assert sorted({r["vds_v"] for r in points}) == sorted(gmid.VDS_OTHER_V + (gmid.VDS_V,))
        assert len(points) == len(gmid.drain_points(vdd)) * (len(gmid.VDS_OTHER_V) + 1)
        assert max(r["vgs_v"] for r in rows(device, corner) if r["l_um"] == 0.5) == gmid.vgs_points(vdd)[-1]


# Limits

def test_lengths_just_outside(tables):
    table = tables["sg13_lv_nmos", "tt"]
    table.lookup(0.13, gm_id=15)
    table.lookup(4.0, gm_id=15)
    for l_um in (0.129, 4.01):
        with pytest.raises(gmid.GmidError, match=f"L = {l_um:g} um is outside"):
            table.lookup(l_um, gm_id=15)


@pytest.mark.parametrize("key", ["gm_id", "id_w"])
def test_requests_just_outside(tables, key):
    table = tables["sg13_lv_nmos", "tt"]
    low, high = table.curves[0.5].span(key)
    table.lookup(0.5, **{key: low})
    table.lookup(0.5, **{key: high})
    for value in (low * (1 - 1e-6), high * (1 + 1e-6)):
        with pytest.raises(gmid.GmidError, match=f"{key} = .* is outside"):
            table.lookup(0.5, **{key: value})


def test_device_current_just_outside(tables):
    table = tables["sg13_lv_pmos", "tt"]
    high = table.curves[1.0].span("id_w")[1]
    table.device_at(1.0, 16, high * 16)
    with pytest.raises(gmid.GmidError, match="id_w"):
        table.device_at(1.0, 16, high * 16 * (1 + 1e-6))


def test_request_needs_one_key(tables):
    table = tables["sg13_lv_nmos", "tt"]
    for request in ({}, {"gm_id": 15, "id_w": 1.0}):
        with pytest.raises(gmid.GmidError, match="exactly one"):
            table.lookup(0.5, **request)


def test_body_range(tables):
    table = tables["sg13_lv_nmos", "tt"]
    assert table.vth_shift(0.6, 0.5) > table.vth_shift(0.6, 0.25) > 0
    for vsb in (0.5 + 1e-6, -1e-6):
        with pytest.raises(gmid.GmidError, match="vsb_v = .* is outside the body table"):
            table.vth_shift(0.6, vsb)


def test_drain_range(tables):
    table = tables["sg13_lv_nmos", "tt"]
    table.drain_ratios(0.6, 0.45, 0.1)
    table.drain_ratios(0.6, 0.45, 0.8)
    for vds in (0.1 - 1e-6, 0.8 + 1e-6):
        with pytest.raises(gmid.GmidError, match="VDS = .* V is outside"):
            table.drain_ratios(0.6, 0.45, vds)
    for vgs in (-1e-6, 1.2 + 1e-6):
        with pytest.raises(gmid.GmidError, match="VGS = .* V is outside"):
            table.drain_ratios(0.6, vgs, 0.3)
    with pytest.raises(gmid.GmidError, match="VDS = 0.05 V is outside"):
        table.device_at(0.6, 10, 10, vds=0.05)

    # at a 1.08 V supply the drain grid stops at 1.05 V
    table = tables["sg13_lv_nmos", "ss_hot"]
    table.drain_ratios(0.6, 1.05, 0.3)
    with pytest.raises(gmid.GmidError, match="VGS = .* V is outside the table's 0 to 1.05 V"):
        table.drain_ratios(0.6, 1.05 + 1e-6, 0.3)


def test_held_device_stays_on_the_drain_grid(tables):
    table = tables["sg13_lv_nmos", "ss_hot"]
    point = row("sg13_lv_nmos", "ss_hot", 0.5, 1.05)
    ratio = [r for r in rows("sg13_lv_nmos", "ss_hot", "vds")
             if r["l_um"] == 0.5 and r["vds_v"] == 0.2 and r["vgs_v"] == 1.05][0]
    top = point["id_w"] * ratio["id_ratio"] * 10
    assert table.device_at(0.5, 10, top * (1 - 1e-6), vds=0.2)["vgs_v"] <= 1.05
    with pytest.raises(gmid.GmidError, match="id_w = .* is outside the table at VDS = 0.2 V"):
        table.device_at(0.5, 10, top * 1.005, vds=0.2)


def test_triode_range(tables):
    table = tables["sg13_lv_pmos", "tt"]
    table.ron(0.6, 10, 0.4)
    table.ron(0.6, 10, 1.2)
    for vgs in (0.4 - 1e-6, 1.2 + 1e-6):
        with pytest.raises(gmid.GmidError, match="vgs_v = .* is outside the triode table"):
            table.ron(0.6, 10, vgs)


# Garbled and missing tables

def small_table(folder, corner="tt"):
    """The small well-formed table copied into folder under the name the index gives it."""
    target = folder / "sg13_lv_nmos"
    target.mkdir(parents=True, exist_ok=True)
    for suffix in ("", "_body", "_triode", "_vds"):
        shutil.copy(CASES / f"small{suffix}.csv", target / f"{corner}{suffix}.csv")
    return target / f"{corner}.csv"


def test_small_table_reads(tmp_path):
    table = gmid.Table(small_table(tmp_path), "sg13_lv_nmos", "tt")
    assert table.lengths == [0.5, 1.0]
    # 12 /V lies at 0.44 V on the 0.5 um curve and at 0.46 V on the 1 um curve
    weight = math.log(0.7 / 0.5) / math.log(1.0 / 0.5)
    assert table.lookup(0.7, gm_id=12)["vgs_v"] == near(0.44 + 0.02 * weight, 1e-9)
    assert table.vth_shift(0.7, 0.25) == near(0.03, 1e-9)
    # halfway from 0.15 to 0.5 V, where the ratios are 0.7, 0.75, 3 and all 1, gds on a log scale
    assert table.drain_ratios(0.7, 0.45, 0.325) == [near(0.85, 1e-9), near(0.875, 1e-9),
                                                     near(math.sqrt(3), 1e-9)]


def test_small_table_blends_in_length(tmp_path):
    table = gmid.Table(small_table(tmp_path), "sg13_lv_nmos", "tt")
    weight = math.log(0.7 / 0.5) / math.log(1.0 / 0.5)
    found = table.lookup(0.7, gm_id=12)
    # Cgg per um 1 and 2 fF/um, on a log scale, and the fixed part 1 and 1.4 fF, linear
    assert found["cgg_w"] == near(2**weight, 1e-9)
    assert found["cgg_0"] == near(1 + 0.4 * weight, 1e-9)
    assert found["cgd_0"] == near(0.5, 1e-9)
    # 2500 and 5000 Ohm um at 0.8 V
    assert table.ron(0.7, 2, 0.8) == near(2500 * 2**weight / 2, 1e-9)

    device = table.device_at(1.0, 4, 7.2)
    assert device["cgg"] == near((2 * 4 + 1.4) * 1e-15, 1e-9)
    assert device["cgd"] == near((0.3 * 4 + 0.5) * 1e-15, 1e-9)


def test_small_table_held_device(tmp_path):
    table = gmid.Table(small_table(tmp_path), "sg13_lv_nmos", "tt")
    # at 0.15 V the current is 0.7 of its value at 0.5 V, so 2.1 uA/um needs 0.4 V
    found = table.device_at(0.5, 10, 21, vds=0.15)
    assert found["vgs_v"] == near(0.4, 1e-9)
    assert found["gm"] == near(14 * 0.75 / 0.7 * 21e-6, 1e-9)
    assert found["gds"] == near(14 / 22 * 3 / 0.7 * 21e-6, 1e-9)
    assert found["vds_v"] == 0.15


@pytest.mark.parametrize("name, words", [
    ("wrong_header.csv", "the first line must be l_um,vgs_v,id_w"),
    ("header_only.csv", "holds no points"),
    ("not_number.csv", "line 4: gm_id: '9.O' is not a number"),
    ("not_finite.csv", "line 7: cgg_w: 'nan' is not finite"),
    ("infinite.csv", "line 3: sth_w: 'inf' is not finite"),
    ("short_line.csv", "line 8: 13 fields, not 14"),
    ("out_of_order.csv", "vgs_v out of order at L = 1 um"),
])
def test_garbled_table(name, words):
    path = CASES / name
    with pytest.raises(gmid.GmidError) as error:
        gmid.Table(path, "sg13_lv_nmos", "tt")
    assert str(path) in str(error.value)
    assert words in str(error.value)


def test_missing_table(tmp_path):
    path = tmp_path / "sg13_lv_nmos" / "tt.csv"
    with pytest.raises(gmid.GmidError, match="can't be read") as error:
        gmid.Table(path, "sg13_lv_nmos", "tt")
    assert str(path) in str(error.value)


@pytest.mark.parametrize("part", ["body", "triode", "vds"])
def test_missing_sibling(tmp_path, part):
    path = small_table(tmp_path)
    sibling = path.with_name(f"tt_{part}.csv")
    sibling.unlink()
    with pytest.raises(gmid.GmidError, match="can't be read") as error:
        gmid.Table(path, "sg13_lv_nmos", "tt")
    assert str(sibling) in str(error.value)


@pytest.mark.parametrize("part", ["body", "triode", "vds"])
def test_sibling_lengths_differ(tmp_path, part):
    path = small_table(tmp_path)
    sibling = path.with_name(f"tt_{part}.csv")
    lines = sibling.read_text().splitlines()
    sibling.write_text("\n".join([lines[0]] + [line.replace("1,", "2,", 1) if line.startswith("1,") else line
                                               for line in lines[1:]]) + "\n")
    with pytest.raises(gmid.GmidError, match="its lengths differ") as error:
        gmid.Table(path, "sg13_lv_nmos", "tt")
    assert str(sibling) in str(error.value)


def test_drain_table_out_of_order(tmp_path):
    path = small_table(tmp_path)
    sibling = path.with_name("tt_vds.csv")
    lines = sibling.read_text().splitlines()
    lines[5], lines[9] = lines[9], lines[5]
    sibling.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.GmidError, match="vds_v, vgs_v out of order at L = 0.5 um") as error:
        gmid.Table(path, "sg13_lv_nmos", "tt")
    assert str(sibling) in str(error.value)


# Index

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def indexed(folder):
    small_table(folder)
    index = {"corners": {"tt": {"process": "tt", "vdd": 1.2, "temp": 27}},
             "tables": {"sg13_lv_nmos": {"tt": "sg13_lv_nmos/tt.csv"}}}
    (folder / "index.yaml").write_text(yaml.safe_dump(index))
    return folder / "index.yaml"


def test_index_loads(tmp_path):
    indexed(tmp_path)
    loaded = gmid.load(tmp_path, [TT])
    assert list(loaded) == [("sg13_lv_nmos", "tt")]
    assert loaded["sg13_lv_nmos", "tt"].lengths == [0.5, 1.0]


def test_index_missing(tmp_path):
    small_table(tmp_path)
    with pytest.raises(gmid.GmidError, match="can't be read.*run make gmid") as error:
        gmid.load(tmp_path)
    assert str(tmp_path / "index.yaml") in str(error.value)


@pytest.mark.parametrize("text, words", [
    ("tables: [sg13_lv_nmos\n", "not valid YAML"),
    ("- tt\n- ss_hot\n", "no tables"),
    ("corners: {}\n", "no tables"),
])
def test_index_garbled(tmp_path, text, words):
    index = indexed(tmp_path)
    index.write_text(text)
    with pytest.raises(gmid.GmidError, match=words) as error:
        gmid.load(tmp_path)
    assert str(index) in str(error.value)


@pytest.mark.parametrize("change, words", [
    ({"vdd": 1.08}, "swept at vdd 1.2, the spec has 1.08"),
    ({"temp": 125}, "swept at temp 27, the spec has 125"),
    ({"process": "ss"}, "swept at process 'tt', the spec has 'ss'"),
    ({"name": "ss_hot"}, "corner ss_hot was not swept"),
])
def test_index_corner_differs(tmp_path, change, words):
    index = indexed(tmp_path)
    with pytest.raises(gmid.GmidError, match="run make gmid") as error:
        gmid.load(tmp_path, [dict(TT, **change)])
    assert str(index) in str(error.value)
    assert words in str(error.value)


# Sweep logs

def test_grids():
    assert gmid.vgs_points(0.05) == [0.0, 0.01, 0.02, 0.03, 0.04, 0.05]
    assert gmid.drain_points(0.05) == [0.0, 0.05]
    assert gmid.triode_points(0.05) == [0.05]
    # no point above the supply
    assert gmid.vgs_points(1.08)[-1] == 1.08
    assert gmid.drain_points(1.08)[-1] == 1.05
    assert gmid.drain_points(1.32)[-1] == 1.3
    assert gmid.triode_points(1.08)[-2:] == [1.05, 1.08]
    for vdd in (1.08, 1.2, 1.32):
        assert set(gmid.drain_points(vdd)) <= set(gmid.vgs_points(vdd))


def test_parse_by_hand():
    parts = gmid.parse(LOG.read_text(), str(LOG), 0.05)
    assert [r["vgs_v"] for r in parts["points"]] == gmid.vgs_points(0.05)
    assert [r["vsb_v"] for r in parts["body"]] == list(gmid.VSB_V)

    # 2 uA, 50 uS, 1 uS, 1e-24 thermal and 3e-24 in all on 10 um, and Cgg 21 and 41 fF,
    # Cgd 4.5 and 8.5 fF on 10 and 20 um
    found = parts["points"][3]
    expected = {
        "vgs_v": 0.03, "id_w": 0.2, "gm_id": 25.0, "gm_gds": 50.0,
        "ft_ghz": 50e-6 / (2 * math.pi * 20e-15) / 1e9, "cgg_w": 2.0, "cgd_w": 0.4,
        "vth_v": 0.45, "vdsat_v": 0.1, "sth_w": 1e-25, "sfl_w": 2e-25, "cgg_0": 1.0, "cgd_0": 0.5,
    }
    assert sorted(found) == sorted(gmid.COLUMNS[1:])
    for column, value in expected.items():
        assert found[column] == near(value, 1e-9), column
    assert parts["body"][3]["vth_v"] == near(0.51, 1e-9)

    # the drain sweep runs at 0 and 0.05 V only
    drain = {(r["vds_v"], r["vgs_v"]): r for r in parts["vds"]}
    assert len(drain) == len(parts["vds"]) == 13 * 2
    assert sorted({vgs for _, vgs in drain}) == [0.0, 0.05]
    assert drain[0.15, 0.05] == {"vds_v": 0.15, "vgs_v": 0.05, "id_ratio": near(0.75, 1e-9),
                                 "gm_ratio": near(0.8, 1e-9), "gds_ratio": near(4.0, 1e-9)}
    assert drain[0.5, 0.05] == {"vds_v": 0.5, "vgs_v": 0.05,
                                "id_ratio": 1.0, "gm_ratio": 1.0, "gds_ratio": 1.0}
    assert parts["triode"] == [{"vgs_v": 0.05, "ron_w": near(0.025 / 1e-6 * 10, 1e-9)}]


def test_parse_ignores_drain_lines_off_the_grid():
    text = LOG.read_text() + "vds 0.030 0.150 1.5E-06 4E-05 4E-06\n"
    assert gmid.parse(text, "run.log", 0.05) == gmid.parse(LOG.read_text(), "run.log", 0.05)


ROW = "point 0.030 2E-06 5E-05 1E-06 2.1E-14 4.5E-15 0.45 0.1 1E-24 4.1E-14 8.5E-15"


@pytest.mark.parametrize("old, new, words", [
    (ROW, ROW.rsplit(" ", 1)[0], "garbled line"),
    (ROW, ROW + " 1E-24", "garbled line"),
    (ROW, ROW.replace("5E-05", "5E-O5"), "'5E-O5' is not a number"),
    (ROW, ROW.replace("5E-05", "nan"), "'nan' is not finite"),
    ("point 0.020 1E-06 2.5E-05 5E-07 2.1E-14 4.5E-15 0.45 0.1 5E-25 4.1E-14 8.5E-15\n", "",
     "no point result at 0.02 V"),
    ("noise 0.040 6E-24\n", "", "no noise result at 0.04 V"),
    ("body 0.300 0.51\n", "", "no body result at 0.3 V"),
    ("triode 0.050 1E-06\n", "", "no triode result at 0.05 V"),
    (ROW, ROW.replace("2E-06", "0"), "non-positive current"),
    (ROW, ROW.replace("4.1E-14", "2.1E-14"), "non-positive current, gm, gds or Cgg at VGS = 0.03 V"),
    ("vds 0.050 0.300 7.2E-06 0.00019 8E-06\n", "", "no vds result at (0.05, 0.3) V"),
    ("vds 0.050 0.150 6E-06 0.00016 1.6E-05", "vds 0.050 0.150 6E-06 0.00016", "garbled line"),
    ("vds 0.050 0.150 6E-06 0.00016 1.6E-05", "vds 0.050 0.150 6E-06 0 1.6E-05",
     "non-positive current, gm or gds at VGS = 0.05 V, VDS = 0.15 V"),
    ("triode 0.050 1E-06", "triode 0.050 0", "no triode current"),
], ids=["short-point", "long-point", "not-number", "not-finite", "missing-point", "missing-noise",
        "missing-body", "missing-triode", "zero-current", "twin-cgg", "missing-vds", "short-vds",
        "zero-vds-gm", "zero-triode-current"])
def test_parse_garbled(old, new, words):
    text = LOG.read_text()
    assert old in text
    with pytest.raises(gmid.GmidError, match=re.escape(words)) as error:
        gmid.parse(text.replace(old, new), "run.log", 0.05)
    assert "run.log" in str(error.value)


# Search windows

def curve(gm_id, id_w=None):
    """A made-up length with VGS in 0.1 V steps and every other column at 1."""
    id_w = id_w or [10.0 ** (index / 2 - 3) for index in range(len(gm_id))]
    made = [dict(dict.fromkeys(gmid.COLUMNS, 1.0), vgs_v=round(0.1 * index, 6), gm_id=g, id_w=i)
            for index, (g, i) in enumerate(zip(gm_id, id_w))]
    return gmid.Curve(1.0, made, "made-up")


def test_rising_gm_id_is_left_out():
    made = curve([20, 25, 30, 28, 24, 20, 16, 12])
    assert made.span("gm_id") == (12, 30)
    assert made.at("gm_id", 22)["vgs_v"] == near(0.45, 1e-9)
    assert made.at("gm_id", 20)["vgs_v"] == near(0.5, 1e-9)
    for value in (30 * (1 + 1e-6), 12 * (1 - 1e-6)):
        with pytest.raises(gmid.GmidError, match="outside"):
            made.at("gm_id", value)


def test_bump_stops_the_gm_id_window():
    made = curve([25, 30, 28, 24, 20, 16, 17, 13])
    assert made.span("gm_id") == (16, 30)
    assert made.at("gm_id", 16)["vgs_v"] == near(0.5, 1e-9)
    with pytest.raises(gmid.GmidError, match="outside"):
        made.at("gm_id", 15)


@pytest.mark.parametrize("top", [
    pytest.param((30, 29.9), id="higher-first"),
    pytest.param((29.9, 30), id="higher-second"),
    pytest.param((30, 30), id="flat"),
])
def test_gm_id_top(top):
    made = curve([20, 25, *top, 26, 22, 18, 14])
    assert made.at("gm_id", 24)["vgs_v"] == near(0.45, 1e-9)
    assert made.span("gm_id")[0] == 14


@pytest.mark.parametrize("first", [22, 40])
def test_gm_id_spike_at_zero(first):
    made = curve([first, 15, 5, 25, 30, 28, 24, 20, 16, 12, 8])
    assert made.at("gm_id", 20)["vgs_v"] == near(0.7, 1e-9)
    assert made.span("gm_id") == (8, 30)


@pytest.mark.parametrize("start, vgs_v", [
    ((2e-3, 3e-3), 0.1 * math.log(2.5 / 2) / math.log(3 / 2)),
    ((3e-3, 2e-3), 0.1 + 0.1 * math.log(2.5 / 2) / math.log(5 / 2)),
])
def test_id_w_window(start, vgs_v):
    # the window runs down from the top for as long as the current density keeps falling
    made = curve([30, 26, 22, 18, 14, 10, 6], [*start, 5e-3, 1e-2, 3e-2, 1e-1, 0.3])
    assert made.span("id_w") == (2e-3, 0.3)
    assert made.at("id_w", 2.5e-3)["vgs_v"] == near(vgs_v, 1e-9)
    with pytest.raises(gmid.GmidError, match="outside"):
        made.at("id_w", 2e-3 * (1 - 1e-6))


def test_every_length_searches_most_of_its_sweep(tables):
    short = []
    for (device, corner), table in tables.items():
        for l_um, made in table.curves.items():
            window = made.by_gm_id
            if window.stop - window.start < len(made.data["vgs_v"]) / 2:
                short.append(f"{device} {corner} L = {l_um:g} um")
    assert not short, short


def test_long_pmos_at_ss_cold(tables):
    point = tables["sg13_lv_pmos", "ss_cold"].lookup(3.0, gm_id=20)
    assert point["vgs_v"] > 0.3
