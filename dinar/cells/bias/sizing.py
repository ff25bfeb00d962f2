import math

from dinar import kit, predict
from dinar.cells import SizeError
from dinar.cells.amp.sizing import FINGER_UM, body_shift, device
from dinar.gmid import GmidError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# the bias follower and the diode beside it on the bias line, in reference fingers
FOLLOWER_FINGERS = 2
# The vcm followers run at a quarter of the replica's current density, which keeps their
# gate-source voltage, and so the stack under the vcm source, as low as a sensible width allows.
LEVEL_DENSITY_UA_UM = 0.25
# the vcm follower at four reference currents, and its light copy for the cascodes at an eighth
VCM_CURRENTS = 4
COPY_SHARE = 8
VCM_LOAD_SEGMENTS = 2

# row bias: PMOS reference of four fingers at iref, each row source five times wider,
# its drain at the bus plus the drop across Rx at the 5 kOhm the architecture starts from
ROW_FINGERS = 4
ROW_RATIO = 5
ROW_DROP_KOHM = 5.0
ROW_LENGTHS_UM = (1.0, 1.5, 2.0, 3.0, 4.0)
ROW_ERROR = 0.015
# the span of the drain tables
DRAIN_TABLE_V = (0.1, 0.8)

# The held loop integrates on iref, which gets Rz and Cc in series to vss. Their zero sits near
# the pole of the bias line, whose 11 pF of tail and sink gates would otherwise take the loop's phase.
RZ_KOHM = 20.0
CC_PF = 1.0
RESISTOR_SEGMENTS = 2

SWITCH = {"w_um": 10.0, "l_um": 0.5}
VCM_SWITCH = {"w_um": 20.0, "l_um": 0.5}
LINK = {"w_um": 20.0, "l_um": 0.13}
PULL = {"w_um": 5.0, "l_um": 0.5}
STARTUP = {"w_um": 5.0, "l_um": 0.5}
# The lv NMOS leaks least at its minimum length. The iref clamp's leakage is taken from the
# reference current, so it is also as narrow as the kit allows.
IREF_CLAMP = {"w_um": 1.0, "l_um": 0.13}
CLAMP = {"w_um": 5.0, "l_um": 0.13}
INVERTER = {"nmos": {"w_um": 5.0, "l_um": 0.13}, "pmos": {"w_um": 5.0, "l_um": 0.13}}

# tail resistor: a coarse scan, then a fine one around the best
TAIL_KOHM = (10.0, 50.0)
TAIL_STEPS_KOHM = (2.0, 0.5)
# bisection steps for the source's current and for the window's edges
CURRENT_STEPS = 24
WINDOW_STEPS = 14


def bias(sizes, tables, corners):
    """The bias cell: held tail reference, vcm from a replica of one input device, row-bias line."""
    design, ota, pair = sizes["design"], sizes["ota"], sizes["input_pair"]
    iref = design["iref_ua"]
    found = {
        "reference": dict(ota["reference"]),
        "replica": replica(pair, iref),
        "follower": fingers_of(ota["reference"], FOLLOWER_FINGERS),
        "diode": fingers_of(ota["reference"], FOLLOWER_FINGERS),
        "switch": device(**SWITCH),
        "vcm_switch": device(**VCM_SWITCH),
        "link": device(**LINK),
        "pull": device(**PULL),
        "startup": device(**STARTUP),
        "iref_clamp": device(**IREF_CLAMP),
        "clamp": device(**CLAMP),
        "inverter": {name: device(**size) for name, size in INVERTER.items()},
        "cc": kit.cmim(CC_PF),
        "rz": kit.rppd(RZ_KOHM * 1e3, segments=RESISTOR_SEGMENTS),
    }
    level_w = FINGER_UM * max(1, round(iref / LEVEL_DENSITY_UA_UM / FINGER_UM))
    found["level"] = device(level_w, pair["l_um"])
    found["vcm_follower"] = device(VCM_CURRENTS * level_w, pair["l_um"])
    found["copy_follower"] = device(VCM_CURRENTS * level_w / COPY_SHARE, pair["l_um"])
    sizes["bias"] = found

    row_diode(sizes, tables, corners)
    tail_resistor(sizes, tables, corners)
    vcm_tt = cell_levels(sizes, tables, typical(corners))["vcm_v"]
    load_ohm = vcm_tt / (VCM_CURRENTS * iref * 1e-6)
    found["vcm_load"] = kit.rppd(load_ohm, segments=VCM_LOAD_SEGMENTS)
    found["copy_load"] = kit.rppd(COPY_SHARE * load_ohm, segments=COPY_SHARE * VCM_LOAD_SEGMENTS)
    found["corners"] = {corner["name"]: corner_figures(sizes, tables, corner) for corner in corners}


def typical(corners):
    return next((corner for corner in corners if corner["name"] == "tt"), corners[0])


def fingers_of(finger, count):
    return {"w_um": finger["w_um"] * count, "l_um": finger["l_um"], "fingers": count}


def replica(pair, iref):
    """A replica of one input device carrying iref: whole fingers of the pair's, nearest its density."""
    per_finger = pair["id_ua"] / pair["fingers"]
    count = max(1, round(iref / per_finger))
    finger = pair["w_um"] / pair["fingers"]
    return {"w_um": finger * count, "l_um": pair["l_um"], "fingers": count}


def _table(tables, device_name, corner):
    try:
        return tables[(device_name, corner["name"])]
    except KeyError:
        raise SizeError(f"no gm/ID table of {device_name} at {corner['name']}; run make gmid") from None


def diode_vgs(table, size, id_ua, vsb):
    """Gate-source voltage of a diode-connected device, its drain at its gate; the drain tables
    span DRAIN_TABLE_V, and a diode beyond them is taken at their edge."""
    shift = body_shift(table, size["l_um"], vsb)
    vgs = table.device_at(size["l_um"], size["w_um"], id_ua)["vgs_v"] + shift
    for _ in range(4):
        vds = min(max(vgs, DRAIN_TABLE_V[0]), DRAIN_TABLE_V[1])
        vgs = table.device_at(size["l_um"], size["w_um"], id_ua, vds=vds)["vgs_v"] + shift
    return vgs


def row_drain_v(sizes, corner):
    """The row source's drain: the bus level plus the drop of its current across Rx at this corner."""
    bus = sizes["amp"]["corners"][corner["name"]]["bus_v"]
    current = ROW_RATIO * sizes["design"]["iref_ua"] * 1e-6
    return bus + current * ROW_DROP_KOHM * 1e3 * kit.rppd_scale(corner)


def row_diode(sizes, tables, corners):
    """The shortest PMOS reference whose row source copies it within ROW_ERROR at every corner.

    The reference's drain is at its gate and the source's at the row's drain, so the copy errs by
    the drain tables' current ratio between the two. The tables stop at 0.8 V, so a larger drop
    is taken at that level.
    """
    found = sizes["bias"]
    iref = sizes["design"]["iref_ua"]
    for l_um in ROW_LENGTHS_UM:
        diode = {"w_um": ROW_FINGERS * FINGER_UM, "l_um": l_um, "fingers": ROW_FINGERS}
        errors = {}
        try:
            for corner in corners:
                table = _table(tables, PMOS, corner)
                vsg = diode_vgs(table, diode, iref, 0.0)
                drop = min(corner["vdd"] - row_drain_v(sizes, corner), DRAIN_TABLE_V[1])
                at_source = table.drain_ratios(l_um, vsg, drop)[0]
                at_diode = table.drain_ratios(l_um, vsg, vsg)[0]
                errors[corner["name"]] = at_source / at_diode - 1
        except GmidError:
            continue
        if max(abs(error) for error in errors.values()) <= ROW_ERROR:
            found["row_diode"] = diode
            found["row_source"] = {"w_um": ROW_RATIO * diode["w_um"], "l_um": l_um,
                                   "fingers": ROW_RATIO * ROW_FINGERS}
            found["row_error"] = errors
            return
    raise SizeError(f"no PMOS length up to {ROW_LENGTHS_UM[-1]:g} um copies the row reference within "
                    f"{ROW_ERROR:.0%} at every corner")


def cell_levels(sizes, tables, corner, tail_ohm=None):
    """vt, vcm and the top of the vcm stack at one corner.

    The vcm source feeds the follower's diode, the replica and the tail resistor. Where that stack
    reaches so close to the supply that the source leaves saturation, the source gives less than
    iref and vt falls with it; below the drain tables' first point the source's current is taken
    as falling linearly to zero.
    """
    found = sizes["bias"]
    iref = sizes["design"]["iref_ua"]
    if tail_ohm is None:
        tail_ohm = kit.rppd_ohms(found["tail_resistor"])
    ohms = tail_ohm * kit.rppd_scale(corner)
    nmos, pmos = _table(tables, NMOS, corner), _table(tables, PMOS, corner)
    source = found["row_diode"]
    vsg = diode_vgs(pmos, source, iref, 0.0)
    full = pmos.drain_ratios(source["l_um"], vsg, vsg)[0]

    def stack(current):
        vt = current * 1e-6 * ohms
        replica = vt + diode_vgs(nmos, found["replica"], current, vt)
        return vt, replica, replica + diode_vgs(nmos, found["level"], current, replica)

    def delivered(level):
        drop = corner["vdd"] - level
        low, high = DRAIN_TABLE_V
        ratio = pmos.drain_ratios(source["l_um"], vsg, min(max(drop, low), high))[0] / full
        return iref * ratio * min(1.0, max(drop, 0.0) / low)

    low, high = 0.0, iref
    for _ in range(CURRENT_STEPS):
        middle = (low + high) / 2
        if delivered(stack(middle)[2]) > middle:
            low = middle
        else:
            high = middle
    current = low
    vt, replica, level = stack(current)

    # the follower's own drain sits at the supply, the diode's at its gate
    follower = found["vcm_follower"]
    density = VCM_CURRENTS * current
    vcm = replica
    for _ in range(4):
        vds = min(max(corner["vdd"] - vcm, DRAIN_TABLE_V[0]), DRAIN_TABLE_V[1])
        vgs = nmos.device_at(follower["l_um"], follower["w_um"], density, vds=vds)["vgs_v"]
        vcm = level - vgs - body_shift(nmos, follower["l_um"], vcm)
    return {"vt_v": vt, "replica_v": replica, "vcm_v": vcm, "level_v": level, "source_ua": current}


def amp_point(sizes, tables, corner, vcm):
    """The amplifier's pair, tail and sink with the pair's gates at vcm and the tail's reference at
    the tail's drain, as predict.operating_points finds them; the second stage is left out, because
    a low vcm at the ff corners puts its drain beyond the PMOS tables.
    """
    nmos, pmos = _table(tables, NMOS, corner), _table(tables, PMOS, corner)
    pair, ota, amp = sizes["input_pair"], sizes["ota"], sizes["amp"]
    iref = sizes["design"]["iref_ua"]
    vdd = corner["vdd"]
    tail_ratio, sink_ratio = predict.ratios(sizes)
    tail_ua, side_ua = iref * tail_ratio, iref * tail_ratio / 2
    reference = ota["reference"]
    try:
        vbias = nmos.device_at(reference["l_um"], reference["w_um"], iref)["vgs_v"]
        header_ohm = pmos.ron(amp["header"]["l_um"], amp["header"]["w_um"], vdd)
        load_vgs = pmos.device_at(ota["load"]["l_um"], ota["load"]["w_um"], side_ua)["vgs_v"]
        vtail = vcm - nmos.device_at(pair["l_um"], pair["w_um"], side_ua)["vgs_v"]
        sink_ua = iref * sink_ratio
        for _ in range(6):
            local = vdd - header_ohm * (tail_ua + sink_ua) * 1e-6
            load = pmos.device_at(ota["load"]["l_um"], ota["load"]["w_um"], side_ua, vds=load_vgs)
            load_vgs = load["vgs_v"]
            drain = local - load_vgs
            vds = min(max(drain - vtail, DRAIN_TABLE_V[0]), DRAIN_TABLE_V[1])
            held = nmos.device_at(pair["l_um"], pair["w_um"], side_ua, vds=vds)
            vtail = vcm - held["vgs_v"] - body_shift(nmos, pair["l_um"], max(vtail, 0.0))
            sink_vds = min(vcm, DRAIN_TABLE_V[1])
            sink_ua = iref * sink_ratio * (nmos.drain_ratios(ota["sink"]["l_um"], vbias, sink_vds)[0]
                                           / nmos.drain_ratios(reference["l_um"], vbias, vtail)[0])
        tail = nmos.device_at(ota["tail"]["l_um"], ota["tail"]["w_um"], tail_ua, vds=vtail)
    except GmidError as error:
        raise predict.PredictError(f"vcm {vcm:.3f} V at {corner['name']}: {error}") from None
    return {
        "vtail_v": vtail,
        "drain_v": drain,
        "tail_vdsat_v": tail["vdsat_v"],
        "pair_vdsat_v": held["vdsat_v"],
        "tail_margin_mv": (vtail - tail["vdsat_v"]) * 1e3,
        "pair_margin_mv": (drain - vtail - held["vdsat_v"]) * 1e3,
        "tail_ua": tail_ua,
        "sink_ua": sink_ua,
    }


def margin_mv(sizes, tables, corner, vcm):
    try:
        levels = amp_point(sizes, tables, corner, vcm)
    except predict.PredictError:
        return -math.inf
    return min(levels["pair_margin_mv"], levels["tail_margin_mv"])


def tail_resistor(sizes, tables, corners):
    """The resistor under the replica that sets the tail's drain, taken for the most headroom left
    to the worse of pair and tail at the worst corner."""
    found = sizes["bias"]
    iref = sizes["design"]["iref_ua"]

    def worst(ohms):
        try:
            return min(margin_mv(sizes, tables, corner, cell_levels(sizes, tables, corner, ohms)["vcm_v"])
                       for corner in corners)
        except GmidError:
            return -math.inf

    coarse, fine = TAIL_STEPS_KOHM
    count = int(round((TAIL_KOHM[1] - TAIL_KOHM[0]) / coarse))
    candidates = [TAIL_KOHM[0] + step * coarse for step in range(count + 1)]
    best = max(candidates, key=lambda kohm: worst(kohm * 1e3))
    reach = int(round(coarse / fine))
    candidates = [best + step * fine for step in range(-reach, reach + 1)]
    best = max(candidates, key=lambda kohm: worst(kohm * 1e3))
    headroom = sizes["design"]["headroom_mv"]
    if worst(best * 1e3) < headroom:
        raise SizeError(f"no tail resistor from {TAIL_KOHM[0]:g} to {TAIL_KOHM[1]:g} kOhm leaves "
                        f"{headroom:g} mV to the pair and the tail at every corner")
    found["tail_resistor"] = kit.rppd(best * 1e3, segments=RESISTOR_SEGMENTS)
    found["tail_vt_v"] = iref * 1e-6 * best * 1e3


def window(sizes, tables, corner, vcm):
    """The vcm range that leaves the design's headroom to both the pair and the tail, found
    outwards from vcm."""
    headroom = sizes["design"]["headroom_mv"]
    edges = []
    for direction in (-1, 1):
        inside, outside = vcm, vcm + direction * 0.5
        for _ in range(WINDOW_STEPS):
            middle = (inside + outside) / 2
            if margin_mv(sizes, tables, corner, middle) >= headroom:
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    return edges


def corner_figures(sizes, tables, corner):
    """What the bias_op testbench holds at one corner: the predicted amplifier current, the vcm
    window, and the VDsat of the tail and the pair for their margins."""
    levels = cell_levels(sizes, tables, corner)
    vcm = levels["vcm_v"]
    amp = amp_point(sizes, tables, corner, vcm)
    low, high = window(sizes, tables, corner, vcm)
    return {
        "temp_c": corner["temp"],
        "vdd": corner["vdd"],
        "vt_v": levels["vt_v"],
        "vcm_v": vcm,
        "source_ua": levels["source_ua"],
        "vcm_low_v": low,
        "vcm_high_v": high,
        "tail_v": amp["vtail_v"],
        "tail_vdsat_v": amp["tail_vdsat_v"],
        "pair_vdsat_v": amp["pair_vdsat_v"],
        "tail_margin_mv": amp["tail_margin_mv"],
        "pair_margin_mv": amp["pair_margin_mv"],
        "tail_ua": amp["tail_ua"],
        "sink_ua": amp["sink_ua"],
        "amp_ua": amp["tail_ua"] + amp["sink_ua"],
        "row_drain_v": row_drain_v(sizes, corner),
    }
