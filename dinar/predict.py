# Predicted figures of the amplifier and the input pair's testbench at every corner

import copy
import math

from dinar import detector, equations, kit
from dinar.gmid import GmidError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# the pair's testbench holds both drains this far below the supply
PAIR_BENCH_DROP_V = 0.53
# The drain tables stop at 0.8 V. With the bias cell's vcm at ff_hot the second stage's drain sits
# near 0.88 V, so there it is looked up at the tables' edge.
STAGE2_VDS_MOST_V = 0.8

# figure, unit and the bench that will measure it
FIGURES = {
    "amp_ac.gain_db": "dB",
    "amp_ac.f3db_mhz": "MHz",
    "amp_loop.pm_deg": "deg",
    "amp_loop.pm_rst_deg": "deg",
    "amp_noise.vn_in_nv": "nV/rtHz",
    "amp_supply.idd_amp_ua": "uA",
    "amp_supply.header_drop_mv": "mV",
    "pair.gm_p_ms": "mS",
    "pair.vn_pair_nv": "nV/rtHz",
}


class PredictError(Exception):
    pass


def _table(tables, device, corner):
    try:
        return tables[(device, corner["name"])]
    except KeyError:
        raise PredictError(f"no gm/ID table of {device} at {corner['name']}; run make gmid") from None


def _device(table, l_um, w_um, id_ua, vsb=0.0, vds=None):
    try:
        return table.device_at(l_um, w_um, id_ua, vsb=vsb, vds=vds)
    except GmidError as error:
        raise PredictError(f"{w_um:g}/{l_um:g} um at {id_ua:g} uA: {error}") from None


def ratios(sizes):
    """The tail's and the sink's width over length against the reference's."""
    ota = sizes["ota"]
    reference = ota["reference"]["w_um"] / ota["reference"]["l_um"]
    return (ota["tail"]["w_um"] / ota["tail"]["l_um"] / reference,
            ota["sink"]["w_um"] / ota["sink"]["l_um"] / reference)


def currents(sizes):
    """Tail and sink currents of an ideal mirror, in uA."""
    iref = sizes["design"]["iref_ua"]
    tail, sink = ratios(sizes)
    return iref * tail, iref * sink


def _ratio(table, l_um, vgs, vds, part):
    try:
        return table.drain_ratios(l_um, vgs, vds)[0]
    except GmidError as error:
        raise PredictError(f"{part}: {error}") from None


def bias_vcm(sizes, corner):
    """The vcm that the sized bias cell gives at one corner."""
    try:
        return sizes["bias"]["corners"][corner["name"]]["vcm_v"]
    except KeyError:
        raise PredictError(f"the sizes hold no vcm of the bias cell at {corner['name']}; run make") from None


def operating_points(sizes, tables, corner, vcm=None):
    """Every OTA device at one corner, with the DC levels and headroom that follow.

    The tail and the sink mirror a reference whose drain the bias cell holds at the tail's
    drain voltage, so the tail carries its ratio of iref at every corner and the sink its
    ratio corrected for its own drain voltage. vcm is the design's fixed level unless given.
    """
    nmos, pmos = _table(tables, NMOS, corner), _table(tables, PMOS, corner)
    pair, ota, amp = sizes["input_pair"], sizes["ota"], sizes["amp"]
    if vcm is None:
        vcm = sizes["design"]["vcm_v"]
    vdd = corner["vdd"]
    iref = sizes["design"]["iref_ua"]
    tail_ratio, sink_ratio = ratios(sizes)
    reference = ota["reference"]
    vbias = _device(nmos, reference["l_um"], reference["w_um"], iref)["vgs_v"]

    header = amp["header"]
    try:
        header_ohm = pmos.ron(header["l_um"], header["w_um"], vdd)
    except GmidError as error:
        raise PredictError(f"header: {error}") from None

    tail_ua, sink_ua = iref * tail_ratio, iref * sink_ratio
    load_vgs = _device(pmos, ota["load"]["l_um"], ota["load"]["w_um"], tail_ua / 2)["vgs_v"]
    vtail = vcm - _device(nmos, pair["l_um"], pair["w_um"], tail_ua / 2)["vgs_v"]
    for _ in range(6):
        drop = header_ohm * (tail_ua + sink_ua) * 1e-6
        local = vdd - drop
        # the diode-connected side of the mirror has its drain at its gate
        load = _device(pmos, ota["load"]["l_um"], ota["load"]["w_um"], tail_ua / 2, vds=load_vgs)
        load_vgs = load["vgs_v"]
        drain = local - load_vgs
        ops_pair = _device(nmos, pair["l_um"], pair["w_um"], tail_ua / 2, vsb=max(vtail, 0.0), vds=drain - vtail)
        vtail = vcm - ops_pair["vgs_v"]
        at_reference = _ratio(nmos, reference["l_um"], vbias, vtail, "reference")
        sink_ua = iref * sink_ratio * _ratio(nmos, ota["sink"]["l_um"], vbias, vcm, "sink") / at_reference

    ops = {
        "pair": ops_pair,
        "load": load,
        "stage2": _device(pmos, ota["stage2"]["l_um"], ota["stage2"]["w_um"], sink_ua,
                          vds=min(local - vcm, STAGE2_VDS_MOST_V)),
        "sink": _device(nmos, ota["sink"]["l_um"], ota["sink"]["w_um"], sink_ua, vds=vcm),
        "tail": _device(nmos, ota["tail"]["l_um"], ota["tail"]["w_um"], tail_ua, vds=vtail),
        "reference": _device(nmos, reference["l_um"], reference["w_um"], iref, vds=vtail),
    }
    levels = {
        "header_drop_mv": drop * 1e3,
        "vtail_v": vtail,
        "vbias_v": vbias,
        "pair_margin_mv": (drain - vtail - ops["pair"]["vdsat_v"]) * 1e3,
        "tail_margin_mv": (vtail - ops["tail"]["vdsat_v"]) * 1e3,
        "stage2_margin_mv": (local - vcm - ops["stage2"]["vdsat_v"]) * 1e3,
        "sink_margin_mv": (vcm - ops["sink"]["vdsat_v"]) * 1e3,
        # the mirror's output and the second stage's gate sit at the same level when balanced
        "offset_mv": (ops["stage2"]["vgs_v"] - ops["load"]["vgs_v"]) * 1e3,
    }
    return ops, levels


def plan(sizes, corner, diode, with_amux=False):
    """The amplifier's passives in ohms and farads at one corner, with the bus and the detector."""
    amp, ota, design, bus = sizes["amp"], sizes["ota"], sizes["design"], sizes["bus"]
    resistance, capacitance = kit.rppd_scale(corner), kit.cmim_scale(corner)
    bias = diode_point(sizes, diode, corner)
    rb = amp["rb_mohm"] * 1e6
    return {
        "cin": amp["cin_pf"] * 1e-12 * capacitance,
        "c1": amp["c1_pf"] * 1e-12 * capacitance,
        "c2": amp["c2_pf"] * 1e-12 * capacitance,
        "rf": amp["rf_mohm"] * 1e6 * resistance,
        "rb": rb * resistance,
        "rb_segments": design["rb_segments"],
        "c_rb": kit.rppd_capacitance(rb, design["rb_w_um"]),
        "cc": ota["cc_pf"] * 1e-12 * capacitance,
        "rz": ota["rz_kohm"] * 1e3 * resistance,
        "cload": design["cload_pf"] * 1e-12,
        "r_reset": design["reset_kohm"] * 1e3 * resistance + design["reset_switch_ohm"],
        "r_amux": design["amux_ohm"] if with_amux else 0.0,
        "rj_ohm": bias.rj_ohm,
        "rs_ohm": diode.rs_ohm,
        "c_pixel": design["pixel_cap_ff"] * 1e-15,
        "r_switch": equations.switch_ron_limit(bias.rj_ohm),
        "bus": {"sections": bus["sections"], "r_ohm": bus["r_ohm"], "c_f": bus["c_pf"] * 1e-12},
    }


def diode_point(sizes, diode, corner):
    return detector.operating_point(diode, sizes["detector"]["bias_ua"] * 1e-6, corner["temp"])


def amplifier(sizes, tables, corner, diode, vcm=None):
    """The amplifier's figures at one corner, with its noise by contributor."""
    ops, levels = operating_points(sizes, tables, corner, vcm)
    values = plan(sizes, corner, diode)
    temp = corner["temp"]
    total, parts = equations.noise(values, ops, temp)
    pm, crossing = equations.phase_margin(values, ops, temp)
    pm_reset, crossing_reset = equations.phase_margin(values, ops, temp, reset=True)
    figures = {
        "amp_ac.gain_db": equations.gain_db(values, ops, temp),
        "amp_ac.f3db_mhz": equations.bandwidth(values, ops, temp) * 1e-6,
        "amp_loop.pm_deg": pm,
        "amp_loop.pm_rst_deg": pm_reset,
        "amp_noise.vn_in_nv": total * 1e9,
        "amp_supply.idd_amp_ua": equations.supply(ops),
        "amp_supply.header_drop_mv": levels["header_drop_mv"],
    }
    details = dict(levels)
    details["tail_ua"] = ops["tail"]["id_ua"]
    details["sink_ua"] = ops["sink"]["id_ua"]
    details["crossing_mhz"] = crossing * 1e-6
    details["crossing_rst_mhz"] = crossing_reset * 1e-6
    details["loop_gain_1mhz"] = abs(equations.loop_gain(values, ops, temp, equations.F_SIGNAL))
    details["noise_nv"] = {label: value * 1e9 for label, value in sorted(parts.items())}
    details["rf_c2_us"] = values["rf"] * values["c2"] * 1e6
    return figures, details, ops


def pair_bench(sizes, tables, corner):
    """The input pair's testbench: ideal tail at twice the side current, drains held below the supply."""
    pair = sizes["input_pair"]
    nmos = _table(tables, NMOS, corner)
    side = pair["id_ua"]
    vtail = pair["vcm_v"] - _device(nmos, pair["l_um"], pair["w_um"], side)["vgs_v"]
    for _ in range(4):
        device = _device(nmos, pair["l_um"], pair["w_um"], side, vsb=max(vtail, 0.0))
        vtail = pair["vcm_v"] - device["vgs_v"]
    return {
        "pair.gm_p_ms": device["gm"] * 1e3,
        # two devices, each with its own gate noise
        "pair.vn_pair_nv": math.sqrt(2 * device["svg"]) * 1e9,
    }


def all_corners(sizes, tables, corners, diode, at_bias_cell=True):
    """Figures by corner, with the details behind them.

    The sign-off's testbenches take vcm from the bias cell, so by default the amplifier is
    predicted at the cell's vcm of each corner. The channel study holds vcm at the design's
    fixed level, and its predictions are asked for without the cell.
    """
    result = {}
    for corner in corners:
        vcm = bias_vcm(sizes, corner) if at_bias_cell else None
        figures, details, _ = amplifier(sizes, tables, corner, diode, vcm)
        figures.update(pair_bench(sizes, tables, corner))
        result[corner["name"]] = {"figures": figures, "details": details}
    return result


def quarter_pair(sizes, tables, corners, diode, limit_nv):
    """The planted fault input_pair_quarter: the amplifier's noise with the pair cut to a quarter of its width."""
    patched = copy.deepcopy(sizes)
    patched["input_pair"]["w_um"] = sizes["input_pair"]["w_um"] / 4
    found = {}
    for corner in corners:
        clean = amplifier(sizes, tables, corner, diode)[0]["amp_noise.vn_in_nv"]
        cut = amplifier(patched, tables, corner, diode)[0]["amp_noise.vn_in_nv"]
        found[corner["name"]] = {"clean_nv": clean, "patched_nv": cut}
    worst = max(found, key=lambda name: found[name]["patched_nv"])
    return {
        "limit_nv": limit_nv,
        "corners": found,
        "worst_corner": worst,
        "caught": found[worst]["patched_nv"] > limit_nv,
    }


def rows(predicted):
    """Lines of build/predictions.csv."""
    lines = []
    for corner, found in predicted.items():
        for figure, value in found["figures"].items():
            lines.append({"figure": figure, "corner": corner, "value": value, "unit": FIGURES[figure]})
    return lines
