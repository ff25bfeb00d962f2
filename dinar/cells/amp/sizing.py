import math

from dinar import detector, equations, kit, predict
from dinar.cells import SizeError
from dinar.gmid import GmidError

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
SWITCH_L_UM = 0.13
# the finger of every device, the width the gm/ID tables were swept at
FINGER_UM = 5.0
WIDTH_MOST_UM = 500.0

# rstp must bring Cin within 0.1% of a bus step in the 0.5 us between the bias lines
# settling (1.0 us after pd falls) and the earliest fall of rstp (1.5 us)
RSTP_WINDOW_US = 0.5
RSTP_RESIDUE = 1e-3

# logic on vdd, minimum length
INVERTER = {"nmos": {"w_um": 1.0, "l_um": 0.13}, "pmos": {"w_um": 2.0, "l_um": 0.13}}
# The lv NMOS leaks least at its minimum length in the tables, so the pull is short too.
PULL = {"w_um": 1.0, "l_um": 0.13}


def amplifier(sizes, tables, corners):
    """The amplifier's capacitors and resistors as cap_cmim and rppd, its reset gates and its power-down pull."""
    diode = detector.from_spec(sizes["detector"])
    passives(sizes)
    reset_gates(sizes, tables, corners, diode)
    logic(sizes, tables, corners)
    sizes["amp"]["corners"] = detector_chain(sizes, corners, diode)


def passives(sizes):
    amp, design = sizes["amp"], sizes["design"]
    for name in ("cin", "c1", "c2"):
        amp[name] = kit.cmim(amp[f"{name}_pf"])
    amp["rb"] = kit.rppd(amp["rb_mohm"] * 1e6, design["rb_w_um"], design["rb_segments"])
    amp["rf"] = kit.rppd(amp["rf_mohm"] * 1e6)
    amp["reset"] = kit.rppd(design["reset_kohm"] * 1e3)


def fingers(w_um):
    return max(1, math.ceil(w_um / FINGER_UM - 1e-9))


def device(w_um, l_um):
    return {"w_um": w_um, "l_um": l_um, "fingers": fingers(w_um)}


def body_shift(table, l_um, vsb):
    """Threshold rise from the source-bulk voltage, carried on linearly past the body table."""
    points = table.body[min(table.lengths, key=lambda length: abs(math.log(length / l_um)))]
    top, below = points[-1]["vsb_v"], points[-2]["vsb_v"]
    if vsb <= top:
        return table.vth_shift(l_um, vsb)
    high, low = table.vth_shift(l_um, top), table.vth_shift(l_um, below)
    return high + (high - low) / (top - below) * (vsb - top)


def _drive(table, vgs, vsb):
    """Gate drive left after the body effect."""
    return vgs - body_shift(table, SWITCH_L_UM, vsb)


def gate_ohm(tables, corner, w_um, level_v):
    """On-resistance of a transmission gate of two w_um devices passing level_v, with its PMOS well at its source.

    A device whose drive is below the triode table (0.4 V) is taken as off.
    """
    conductance = 0.0
    for kind, vgs, vsb in ((NMOS, corner["vdd"] - level_v, level_v), (PMOS, level_v, 0.0)):
        table = tables[(kind, corner["name"])]
        try:
            conductance += 1.0 / table.ron(SWITCH_L_UM, w_um, _drive(table, vgs, vsb))
        except GmidError:
            continue
    return 1.0 / conductance if conductance else math.inf


def smallest_gate(tables, corners, level_v, most_ohm, what):
    """The narrowest gate, in whole fingers, whose on-resistance is at most most_ohm(corner) at every corner."""
    width = FINGER_UM
    while width <= WIDTH_MOST_UM:
        if all(gate_ohm(tables, corner, width, level_v) <= most_ohm(corner) for corner in corners):
            return width
        width += FINGER_UM
    raise SizeError(f"{what}: no transmission gate up to {WIDTH_MOST_UM:g} um is low enough at every corner")


def reset_gates(sizes, tables, corners, diode):
    """The rstp and rstn transmission gates, with equal NMOS and PMOS widths so that their released charges
    roughly cancel.

    The rstn gate is held under design.reset_switch_ohm, the value that the predictions add to the reset
    resistor. The rstp gate, with the diode's rj in series, must charge Cin and the pair's gate within
    RSTP_WINDOW_US to RSTP_RESIDUE.
    """
    amp, design = sizes["amp"], sizes["design"]
    vcm = design["vcm_v"]
    bias_a = sizes["detector"]["bias_ua"] * 1e-6

    def rstp_most(corner):
        gate = predict.operating_points(sizes, tables, corner)[0]["pair"]["cgg"]
        capacitance = amp["cin_pf"] * 1e-12 * kit.cmim_scale(corner) + gate
        rj = detector.operating_point(diode, bias_a, corner["temp"]).rj_ohm + diode.rs_ohm
        return RSTP_WINDOW_US * 1e-6 / math.log(1 / RSTP_RESIDUE) / capacitance - rj

    def rstn_most(corner):
        return design["reset_switch_ohm"]

    for name, most in (("rstp", rstp_most), ("rstn", rstn_most)):
        width = smallest_gate(tables, corners, vcm, most, name)
        amp[name] = {
            "nmos": device(width, SWITCH_L_UM),
            "pmos": device(width, SWITCH_L_UM),
            "most_ohm": {corner["name"]: most(corner) for corner in corners},
            "ron_ohm": {corner["name"]: gate_ohm(tables, corner, width, vcm) for corner in corners},
        }


def detector_chain(sizes, corners, diode):
    """The diode's bias level and resistance and the pixel switch at every corner, for the testbenches.

    A deck knows its corner only by the temperature, and these figures depend on nothing else.
    """
    bias_a = sizes["detector"]["bias_ua"] * 1e-6
    found = {}
    for corner in corners:
        point = detector.operating_point(diode, bias_a, corner["temp"])
        found[corner["name"]] = {
            "temp_c": corner["temp"],
            "bus_v": point.bus_v,
            "detector_ohm": point.rj_ohm + diode.rs_ohm,
            "switch_ohm": equations.switch_ron_limit(point.rj_ohm),
        }
    return found


def logic(sizes, tables, corners):
    """The inverters that make the gates' complements, and the NMOS that pulls the output to vss in power-down.

    The pull is kept with its largest off-current, at the tables' first point (VGS = 0, VDS = 0.5 V), and
    its largest on-resistance over the corners.
    """
    amp = sizes["amp"]
    amp["inverter"] = {kind: device(**size) for kind, size in INVERTER.items()}
    pull = device(**PULL)
    off = max(tables[(NMOS, corner["name"])].curves[pull["l_um"]].data["id_w"][0] for corner in corners)
    pull["leak_ua"] = float(off) * pull["w_um"]
    pull["ron_ohm"] = max(tables[(NMOS, corner["name"])].ron(pull["l_um"], pull["w_um"], corner["vdd"])
                          for corner in corners)
    amp["pull"] = pull
