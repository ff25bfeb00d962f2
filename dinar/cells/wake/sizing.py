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
RSTP_TYPICAL_MOST_US = 2.0
RSTP_MOST_US = 2.3
GAP_LEAST_US = 0.3
SP_PULSE_LEAST_US = 0.1
# each least is aimed this much above, for the inverter delays and wiring the model leaves out
MARGIN = 0.02
# The clear switches are sized for half the plan's 10 ns, so that a 30 ns pd pulse leaves a
# delay node within e^-6 of its start level.
CLEAR_AIM_NS = 5.0

# (w_um, l_um, fingers)
# In power-down every inverter leaks through its off device, so the logic is narrow and its
# PMOS a little longer than the minimum, where the lv PMOS leaks about a third as much.
LOGIC = {"nmos": (0.3, 0.13, 1), "pmos": (0.6, 0.18, 1)}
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
    found["rstp"] = delay(RSTP_LEAST_US * (1 + MARGIN), corners, discharge, detector_load, "rstp")
    found["rstn"] = delay(GAP_LEAST_US * (1 + MARGIN), corners, discharge, detector_load, "rstn")
    found["sp"] = delay(SP_PULSE_LEAST_US * (1 + MARGIN), corners, edge, logic_load, "sp")
    for name in ("rstp", "rstn"):
        found[name]["switch"] = clear_switch(tables, corners, found[name], detector_load, name)
    found["sp"]["bypass"] = bypass(tables, corners, found["sp"], logic_load)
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


def narrowest(tables, corners, model, l_um, farads):
    """The narrowest device, split into fingers of at most FINGER_MOST_UM, whose on-resistance with
    farads[corner] keeps a time constant within CLEAR_AIM_NS at every corner; None if none does."""
    w_um = SWITCH_LEAST_UM
    while w_um <= SWITCH_MOST_UM:
        fingers = math.ceil(w_um / FINGER_MOST_UM - 1e-9)
        if round(w_um * 100) % fingers == 0:
            constants = {corner["name"]: tables[(model, corner["name"])].ron(l_um, w_um, corner["vdd"])
                         * farads[corner["name"]] * 1e9 for corner in corners}
            if max(constants.values()) <= CLEAR_AIM_NS:
                return dict(device((w_um, l_um, fingers)), constant_ns=constants)
        w_um = round(w_um + SWITCH_STEP_UM, 6)
    return None


def clear_switch(tables, corners, found, load, name):
    """The PMOS that sets a delay node to vdd, at the length that leaks least into the node while the
    delay runs."""
    farads = {corner["name"]: node_farads(found["cap"], found["res"], load, corner) for corner in corners}
    best = None
    for l_um in SWITCH_LENGTHS_UM:
        switch = narrowest(tables, corners, PMOS, l_um, farads)
        if switch is None:
            continue
        switch["leak_ua"] = switch["w_um"] * max(float(tables[(PMOS, corner["name"])].curves[l_um].data["id_w"][0])
                                                 for corner in corners)
        if best is None or switch["leak_ua"] < best["leak_ua"]:
            best = switch
    if best is None:
        raise SizeError(f"wake: no clear switch up to {SWITCH_MOST_UM:g} um sets the {name} node in {CLEAR_AIM_NS:g} ns")
    return best


def bypass(tables, corners, found, load):
    """The transmission gate that holds the sp delay at sp while pd is high. Either device alone
    must keep the time constant at the level it passes, since the other is then off."""
    farads = {corner["name"]: node_farads(found["cap"], found["res"], load, corner) for corner in corners}
    gate = {}
    for kind, model in (("nmos", NMOS), ("pmos", PMOS)):
        gate[kind] = narrowest(tables, corners, model, BYPASS_L_UM, farads)
        if gate[kind] is None:
            raise SizeError(f"wake: no bypass {kind} up to {SWITCH_MOST_UM:g} um sets the sp delay in {CLEAR_AIM_NS:g} ns")
    return gate


def timing(found, corners):
    """The predicted delays at every corner, without the inverters' own few ns."""
    rows = {}
    for corner in corners:
        name = corner["name"]
        share = found["trips"][name]["logic"]
        crossings = (math.log(1 / (1 - share)), math.log(1 / share))
        tau_us = found["sp"]["delay_us"][name] / min(crossings)
        rows[name] = {
            "rstp_us": found["rstp"]["delay_us"][name],
            "gap_us": found["rstn"]["delay_us"][name],
            "sp_pulse_us": found["sp"]["delay_us"][name],
            "rstp_after_sp_us": found["rstp"]["delay_us"][name] + tau_us * max(crossings),
            "clear_ns": max([found[line]["switch"]["constant_ns"][name] for line in ("rstp", "rstn")]
                            + [gate["constant_ns"][name] for gate in found["sp"]["bypass"].values()]),
        }
    return rows


def check(found, corners):
    rows = found["corners"]
    typical = next(corner["name"] for corner in corners if corner["process"] == "tt")
    if rows[typical]["rstp_us"] > RSTP_TYPICAL_MOST_US:
        raise SizeError(f"wake: rstp falls {rows[typical]['rstp_us']:.3f} us after pd at {typical}, "
                        f"above {RSTP_TYPICAL_MOST_US:g} us")
    for name, row in rows.items():
        if row["rstp_after_sp_us"] > RSTP_MOST_US:
            raise SizeError(f"wake: rstp falls {row['rstp_after_sp_us']:.3f} us after an sp edge at {name}, "
                            f"above {RSTP_MOST_US:g} us")
