import math
import re
import tempfile

import numpy as np

from dinar import kit, ngspice, render
from dinar.cells import SizeError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# the plan's timing
RSTP_LEAST_US = 1.5
RSTP_LATE_US = 1.75
GAP_LEAST_US = 0.3
SP_PULSE_LEAST_US = 0.1
# each least is aimed this much above, for the inverter delays and wiring the model leaves out
MARGIN = 0.02
# The clear switches are sized for half the plan's 10 ns, so that a 30 ns pd pulse leaves a
# delay node within e^-6 of its start level.
CLEAR_AIM_NS = 5.0

# (w_um, l_um, fingers)
# In power-down every gate leaks through its off devices, so the logic is narrow and its PMOS
# longer than the minimum: at ff_hot a 0.6 um lv PMOS leaks about 6 nA per um at 0.18 um and
# under half that at 0.25 um. The lv NMOS leaks least at its minimum length.
LOGIC = {"nmos": (0.3, 0.13, 1), "pmos": (0.6, 0.25, 1)}
DRIVER = {"nmos": (1.0, 0.13, 1), "pmos": (2.0, 0.13, 1)}
# The detector's NMOS is built of the kit's narrowest fingers, whose higher threshold puts the trip
# nearer a fixed voltage than a fixed share of vdd. The delay then grows with the supply and the
# ff devices, which takes back part of the RC spread from ff to ss: the delays spread 1.30 times
# over the corners, against 1.54 with a balanced inverter. A Schmitt trigger's falling trip is
# set by two PMOS in ratio, a fixed share of vdd, so it spreads about 1.5 times too, and a keeper
# after the detector gives the hysteresis instead.
DETECTOR = {"nmos": (0.6, 0.13, 4), "pmos": (2.0, 2.0, 1)}
KEEPER = (0.3, 0.5, 1)
SWITCH_LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5)
SWITCH_STEP_UM = 0.1
SWITCH_LEAST_UM = 0.3
SWITCH_MOST_UM = 20.0
# wider switches are split into fingers, to keep the PMOS row low
FINGER_MOST_UM = 2.5
BYPASS_L_UM = 0.13

# The ramp: the bias cell's cascoded copy of iref runs a cap_cmim down from vdd, and a comparator
# fires rstp where it crosses a tap of an rppd divider across vdd. Its delay is C (1 - k) vdd / I,
# and the specification's corners pair the kit's large MIM corner (wcs) with the low supply and the
# small one (bcs) with the high, so C vdd nearly cancels at those corners. The kit's capacitor corner
# does not follow the supply, and where the two are crossed the delay moves with C vdd.
DIVIDER_BARS = {"upper": 10, "lower": 6}
DIVIDER_KOHM = 400.0
RAMP_WINDOW_US = (RSTP_LEAST_US, RSTP_LATE_US)
# A release after an sp edge is the clear pulse, the ramp, and the comparator with the inverters
# after it; after pd the ramp waits instead for the bias line to rise, longest at ss_cold. With
# COMPARE_US for the rest, 0.08 us, the five corners' releases in the extracted wake_pulse runs sat
# evenly about the middle of the window.
COMPARE_US = 0.08
RAMP_SWITCH_MOST_UM = 100.0
RELEASE = (1.0, 0.13, 1)
# pd_inv_p feeds the divider, and its on-resistance sits above the bars
FEED = (2.0, 0.25, 1)
# comparator: a PMOS pair on a tail from the row-bias line, and a second stage with a resistor
# load of LOAD_BARS divider bars
COMPARATOR = {"pair": (8.0, 1.0, 2), "mirror": (2.0, 1.0, 1), "stage": (1.0, 0.5, 1)}
LOAD_BARS = 16

# Each delay resistor lies in bars under its own capacitor, so a capacitor is taken just large
# enough to hold its resistor.
CAP_STEP_PF = 0.05
CAP_MOST_PF = 10.0
RESISTOR_W_UM = 0.5
# space between bars (the kit generator's) and, on every side, between the bars and the plate's edge
BAR_SPACE_UM = 0.48
BAR_MARGIN_UM = 3.0


def device(size):
    w_um, l_um, fingers = size
    return {"w_um": w_um, "l_um": l_um, "fingers": fingers}


def wake(sizes, tables, corners):
    """The wake's delays as rppd and cap_cmim, its clear switches and its logic."""
    found = sizes["wake"] = {
        "logic": {kind: device(size) for kind, size in LOGIC.items()},
        "driver": {kind: device(size) for kind, size in DRIVER.items()},
        "detector": {kind: device(size) for kind, size in DETECTOR.items()},
        "keeper": device(KEEPER),
        "bar_margin_um": BAR_MARGIN_UM,
    }
    trips = found["trips"] = trip_points(found, corners)
    detector = {name: trip["detector"] for name, trip in trips.items()}
    logic = {name: trip["logic"] for name, trip in trips.items()}

    def discharge(corner):
        return math.log(1 / detector[corner["name"]])

    def edge(corner):
        share = logic[corner["name"]]
        return min(math.log(1 / share), math.log(1 / (1 - share)))

    detector_load = gate_load(tables, corners, found["detector"], detector)
    logic_load = gate_load(tables, corners, found["logic"], logic)
    found["rstn"] = delay(GAP_LEAST_US * (1 + MARGIN), corners, discharge, detector_load, "rstn")
    found["sp"] = delay(SP_PULSE_LEAST_US * (1 + MARGIN), corners, edge, logic_load, "sp")
    found["rstn"]["switch"] = clear_switch(tables, corners, found["rstn"], detector_load, "rstn")
    found["sp"]["bypass"] = bypass(tables, corners, found["sp"], logic_load)
    found["comparator"] = {name: device(size) for name, size in COMPARATOR.items()}
    found["ramp"] = ramp(sizes["design"]["iref_ua"], tables, corners, found["sp"]["delay_us"])
    found["corners"] = timing(found, corners)
    check(found, corners)


def trip_points(found, corners):
    """Where the detector and a logic inverter cross half the supply, as a share of the supply,
    from a DC sweep in ngspice; the gm/ID tables hold no finger as narrow as the detector's."""
    inverters = {"detector": found["detector"], "logic": found["logic"]}
    trips = {}
    with tempfile.TemporaryDirectory(prefix="wake_trip_") as folder:
        for corner in corners:
            render.render("wake/trip.sp.j2", f"{folder}/trip.sp", corner=corner, inverters=inverters)
            text = ngspice.run(folder, "trip.sp")
            levels = {}
            for name in inverters:
                match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
                if not match:
                    raise SizeError(f"wake: no trip point of the {name} inverter at {corner['name']}")
                levels[name] = float(match.group(1)) / corner["vdd"]
            trips[corner["name"]] = levels
    return trips


def gate_load(tables, corners, inverter, trips):
    """Gate capacitance (F) that an inverter puts on its input at its trip point, at every corner."""
    load = {}
    for corner in corners:
        level = trips[corner["name"]] * corner["vdd"]
        total = 0.0
        for kind, model, vgs in (("nmos", NMOS, level), ("pmos", PMOS, corner["vdd"] - level)):
            size = inverter[kind]
            data = tables[(model, corner["name"])].curves[size["l_um"]].data
            total += float(np.interp(vgs, data["vgs_v"], data["cgg_w"])) * size["w_um"]
        load[corner["name"]] = total * 1e-15
    return load


def resistor_bars(ohms, side_um):
    """rppd bars that make ohms and fit under a plate of side_um, or None."""
    room = side_um - 2 * BAR_MARGIN_UM
    if room <= 0:
        return None
    length = kit.rppd_length_um(ohms, RESISTOR_W_UM)
    bars = max(1, math.ceil(length / room))
    while True:
        try:
            resistor = kit.rppd(ohms, RESISTOR_W_UM, bars)
        except kit.GeometryError:
            return None
        if resistor["l_um"] <= room:
            break
        bars += 1
    if bars * (RESISTOR_W_UM + BAR_SPACE_UM) > room:
        return None
    return resistor


def delay(least_us, corners, factor, load, name):
    """The smallest capacitor, and its resistor beneath it, whose delay is least_us at the fastest corner.

    The delay at a corner is R C ln(1/x) for a node that starts at one rail and falls or rises
    through R toward the other, with x the trip's distance from the other rail as a share of the
    supply. C holds the capacitor, the gates on the node and half the resistor's own substrate
    capacitance.
    """
    pf = CAP_STEP_PF
    while pf <= CAP_MOST_PF:
        cap = kit.cmim(pf)
        if cap["units"] == 1:
            farads = kit.cmim_pf(cap) * 1e-12
            resistor = {"w_um": RESISTOR_W_UM, "l_um": 0.0, "segments": 1}
            # twice, because the resistor's own capacitance follows its length
            for _ in range(2):
                spread = kit.rppd_capacitance(kit.rppd_ohms(resistor), RESISTOR_W_UM) / 2
                per_ohm = min(kit.rppd_scale(corner) * (farads * kit.cmim_scale(corner) + load[corner["name"]] + spread)
                              * factor(corner) for corner in corners)
                ohms = least_us * 1e-6 / per_ohm
                resistor = resistor_bars(ohms, cap["side_um"])
                if resistor is None:
                    break
            if resistor is not None:
                return {"cap": cap, "res": resistor, "delay_us": {corner["name"]: delay_us(cap, resistor, load, corner, factor)
                                                                   for corner in corners}}
        pf = round(pf + CAP_STEP_PF, 6)
    raise SizeError(f"wake: no capacitor up to {CAP_MOST_PF:g} pF holds the resistor of the {name} delay")


def node_farads(cap, resistor, load, corner):
    spread = kit.rppd_capacitance(kit.rppd_ohms(resistor), resistor["w_um"]) / 2
    return kit.cmim_pf(cap) * 1e-12 * kit.cmim_scale(corner) + load[corner["name"]] + spread


def delay_us(cap, resistor, load, corner, factor):
    ohms = kit.rppd_ohms(resistor) * kit.rppd_scale(corner)
    return ohms * node_farads(cap, resistor, load, corner) * factor(corner) * 1e6


def narrowest(tables, corners, model, l_um, farads, most_um=SWITCH_MOST_UM):
    """The narrowest device, split into fingers of at most FINGER_MOST_UM, whose on-resistance with
    farads[corner] keeps a time constant within CLEAR_AIM_NS at every corner; None if none does."""
    w_um = SWITCH_LEAST_UM
    while w_um <= most_um:
        fingers = math.ceil(w_um / FINGER_MOST_UM - 1e-9)
        if round(w_um * 100) % fingers == 0:
            constants = {corner["name"]: tables[(model, corner["name"])].ron(l_um, w_um, corner["vdd"])
                         * farads[corner["name"]] * 1e9 for corner in corners}
            if max(constants.values()) <= CLEAR_AIM_NS:
                return dict(device((w_um, l_um, fingers)), constant_ns=constants)
        w_um = round(w_um + SWITCH_STEP_UM, 6)
    return None


def least_leaking(tables, corners, farads, most_um):
    """Of the narrowest PMOS switch at each length, the one that leaks least; None if none is fast enough."""
    best = None
    for l_um in SWITCH_LENGTHS_UM:
        switch = narrowest(tables, corners, PMOS, l_um, farads, most_um)
        if switch is None:
            continue
        switch["leak_ua"] = switch["w_um"] * max(float(tables[(PMOS, corner["name"])].curves[l_um].data["id_w"][0])
                                                 for corner in corners)
        if best is None or switch["leak_ua"] < best["leak_ua"]:
            best = switch
    return best


def clear_switch(tables, corners, found, load, name):
    """The PMOS that sets a delay node to vdd, at the length that leaks least into the node while the
    delay runs."""
    farads = {corner["name"]: node_farads(found["cap"], found["res"], load, corner) for corner in corners}
    best = least_leaking(tables, corners, farads, SWITCH_MOST_UM)
    if best is None:
        raise SizeError(f"wake: no clear switch up to {SWITCH_MOST_UM:g} um sets the {name} node in {CLEAR_AIM_NS:g} ns")
    return best


def divider_share(found, tables, corner):
    """The divider's tap as a share of vdd, with pd_inv_p's on-resistance above the bars."""
    scale = kit.rppd_scale(corner)
    upper = kit.rppd_ohms(found["upper"]) * scale
    lower = kit.rppd_ohms(found["lower"]) * scale
    feed = found["feed"]
    ohms = tables[(PMOS, corner["name"])].ron(feed["l_um"], feed["w_um"], corner["vdd"])
    return lower / (upper + lower + ohms)


def ramp_us(farads, share, iref_ua, corner):
    """Time for iref to run the ramp from vdd down to the tap."""
    if iref_ua <= 0:
        raise SizeError(f"wake: the ramp needs a positive copy of iref, not {iref_ua:g} uA")
    return farads * (1 - share) * corner["vdd"] / (iref_ua * 1e-6) * 1e6


def ramp(iref_ua, tables, corners, pulse_us):
    """The ramp's capacitor, its divider and its preset switch.

    The capacitor is taken so that the fastest and the slowest corners' releases, the clear pulse
    pulse_us, the ramp and COMPARE_US, sit evenly about the middle of the window. Both halves of
    the divider have bars of one length, so its share does not move with the sheet resistance.
    """
    bars = sum(DIVIDER_BARS.values())
    each = DIVIDER_KOHM * 1e3 / bars
    found = {name: kit.rppd(each * count, RESISTOR_W_UM, count) for name, count in DIVIDER_BARS.items()}
    found["load"] = kit.rppd(each * LOAD_BARS, RESISTOR_W_UM, LOAD_BARS)

    found["feed"] = device(FEED)
    shares = {corner["name"]: divider_share(found, tables, corner) for corner in corners}
    per_pf = {corner["name"]: ramp_us(1e-12 * kit.cmim_scale(corner), shares[corner["name"]], iref_ua, corner)
              for corner in corners}
    middle = sum(RAMP_WINDOW_US) / 2
    # the release at a corner is pulse + pf * per_pf + COMPARE_US; centre the extremes
    pf = 1.0
    for _ in range(20):
        releases = [pulse_us[name] + pf * per_pf[name] + COMPARE_US for name in per_pf]
        mean = pf * sum(per_pf.values()) / len(per_pf)
        pf *= (middle - (min(releases) + max(releases)) / 2 + mean) / mean
    cap = kit.cmim(pf)
    farads = {corner["name"]: kit.cmim_pf(cap) * 1e-12 * kit.cmim_scale(corner) for corner in corners}
    room = cap["side_um"] - 2 * BAR_MARGIN_UM
    if cap["units"] < len(DIVIDER_BARS) + 1:
        raise SizeError(f"wake: {cap['units']} ramp plates hold no load under their own plate")
    for name in (*DIVIDER_BARS, "load"):
        resistor = found[name]
        if resistor["l_um"] > room or resistor["segments"] * (resistor["w_um"] + BAR_SPACE_UM) > room:
            raise SizeError(f"wake: the {name} bars do not fit under a {cap['side_um']:g} um plate")
    found["cap"] = cap
    found["release"] = device(RELEASE)
    found["switch"] = preset_switch(tables, corners, farads)
    found["share"] = shares
    found["delay_us"] = {corner["name"]: ramp_us(farads[corner["name"]], shares[corner["name"]], iref_ua, corner)
                         for corner in corners}
    return found


def preset_switch(tables, corners, farads):
    """switch_p, at the length that leaks least into the ramp while it runs."""
    best = least_leaking(tables, corners, farads, RAMP_SWITCH_MOST_UM)
    if best is None:
        raise SizeError(f"wake: no switch up to {RAMP_SWITCH_MOST_UM:g} um presets the ramp in {CLEAR_AIM_NS:g} ns")
    return best


def bypass(tables, corners, found, load):
    """The transmission gate that holds the sp delay at the complement of sp while pd is high.
    Either device alone must keep the time constant at the level it passes, since the other is
    then off."""
    farads = {corner["name"]: node_farads(found["cap"], found["res"], load, corner) for corner in corners}
    gate = {}
    for kind, model in (("nmos", NMOS), ("pmos", PMOS)):
        gate[kind] = narrowest(tables, corners, model, BYPASS_L_UM, farads)
        if gate[kind] is None:
            raise SizeError(f"wake: no bypass {kind} up to {SWITCH_MOST_UM:g} um sets the sp delay in {CLEAR_AIM_NS:g} ns")
    return gate


def timing(found, corners):
    """The predicted delays at every corner, without the inverters' own few ns. Every release of
    rstp, after pd or an sp edge, is the clear pulse, the ramp and the comparator."""
    rows = {}
    for corner in corners:
        name = corner["name"]
        pulse = found["sp"]["delay_us"][name]
        rows[name] = {
            "rstp_us": pulse + found["ramp"]["delay_us"][name] + COMPARE_US,
            "ramp_us": found["ramp"]["delay_us"][name],
            "gap_us": found["rstn"]["delay_us"][name],
            "sp_pulse_us": pulse,
            "clear_ns": max([found["rstn"]["switch"]["constant_ns"][name]]
                            + [gate["constant_ns"][name] for gate in found["sp"]["bypass"].values()]),
            "preset_ns": found["ramp"]["switch"]["constant_ns"][name],
        }
    return rows


def check(found, corners):
    for name, row in found["corners"].items():
        if not RAMP_WINDOW_US[0] <= row["rstp_us"] <= RAMP_WINDOW_US[1]:
            raise SizeError(f"wake: rstp falls {row['rstp_us']:.3f} us after its edge at {name}, "
                            f"outside {RAMP_WINDOW_US[0]:g} to {RAMP_WINDOW_US[1]:g} us")
