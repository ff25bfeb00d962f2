import copy
import math
from pathlib import Path

import yaml

from dinar import detector, equations, gmid, kit, predict
from dinar.cells import SizeError
from dinar.cells.amp.sizing import amplifier as amp_sizing
from dinar.cells.bias.sizing import bias as bias_sizing
from dinar.cells.input_pair.sizing import input_pair, pair_step_um
from dinar.cells.ota.sizing import geometry as ota_geometry
from dinar.cells.wake.sizing import wake as wake_sizing
from dinar.network import boltzmann_t

# grids that the searches step on
# Every device is drawn in fingers of 5 um, the width that the gm/ID tables were swept at
# and that the 5/1 um reference has, because a wider finger carries more current per um.
FINGER_UM = 5.0
LOAD_STEP_UM = 20.0
STAGE2_STEP_UM = FINGER_UM
CAP_STEP_PF = 0.1
CIN_STEP_PF = 1.0
RF_STEP_MOHM = 0.01
RB_STEPS_MOHM = (0.8, 1.6, 3.2, 4.8, 6.4, 12.8)
CC_STEPS_PF = tuple(x / 2 for x in range(2, 21))
RZ_STEPS_KOHM = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0)
PAIR_UNITS = range(1, 11)
# a later, larger candidate is taken only if it is this much better
BETTER = 0.01
LOAD_UNITS = range(2, 41)


# Sizes from the spec's starting point

def from_start(spec):
    """The channel study's sizes in the layout of build/sizes.yaml."""
    start = spec.start
    ota, amp = start["ota"], start["amp"]
    sizes = {
        "kit": spec.kit,
        "design": dict(spec.design),
        "budgets": dict(spec.budgets),
        "bus": dict(spec.bus),
        "detector": dict(spec.detector),
        "input_pair": input_pair(start["input_pair"]),
        "ota": {
            "load": {"w_um": ota["load_w_um"], "l_um": ota["load_l_um"]},
            "stage2": {"w_um": ota["stage2_w_um"], "l_um": ota["stage2_l_um"]},
            "sink": {"w_um": ota["sink_w_um"], "l_um": ota["sink_l_um"]},
            "tail": {"w_um": ota["tail_w_um"], "l_um": ota["tail_l_um"]},
            "reference": {"w_um": ota["reference_w_um"], "l_um": ota["tail_l_um"]},
            "cc_pf": ota["cc_pf"],
            "rz_kohm": ota["rz_kohm"],
        },
        "amp": {
            "cin_pf": amp["cin_pf"],
            "c1_pf": amp["c1_pf"],
            "c2_pf": amp["c2_pf"],
            "rb_mohm": amp["rb_mohm"],
            "rf_mohm": amp["rf_mohm"],
            "header": {"w_um": amp["header_w_um"], "l_um": amp["header_l_um"]},
        },
    }
    sizes["design"]["vcm_v"] = sizes["input_pair"]["vcm_v"]
    return sizes


# Evaluation over the corners

class Evaluation:
    """The figures of one set of sizes at every corner, with the worst of each."""

    def __init__(self, sizes, tables, corners, diode):
        self.sizes = sizes
        self.by_corner = {}
        for corner in corners:
            figures, details, ops = predict.amplifier(sizes, tables, corner, diode)
            self.by_corner[corner["name"]] = (figures, details)

    def worst(self, name, largest=True):
        values = [found[0].get(name, found[1].get(name)) for found in self.by_corner.values()]
        return max(values) if largest else min(values)

    def margin(self):
        """The least headroom of the pair, tail, second stage and sink over the corners, in mV."""
        keys = ("pair_margin_mv", "tail_margin_mv", "stage2_margin_mv", "sink_margin_mv")
        return min(details[key] for _, details in self.by_corner.values() for key in keys)

    def phase(self):
        return min(self.worst("amp_loop.pm_deg", largest=False), self.worst("amp_loop.pm_rst_deg", largest=False))

    def noise(self):
        return self.worst("amp_noise.vn_in_nv")


def _try(sizes, tables, corners, diode):
    try:
        return Evaluation(sizes, tables, corners, diode)
    except (predict.PredictError, equations.EquationError, equations.NetworkError):
        return None


# Steps of the sizing

def tail_current(sizes, sink_ua=None):
    """The largest tail, in whole reference currents, that fits the supply budget with its spread.

    sink_ua is the second stage's largest current over the corners, its nominal ratio if not given.
    """
    design, budgets = sizes["design"], sizes["budgets"]
    if sink_ua is None:
        sink_ua = design["iref_ua"] * design["sink_ratio"]
    room = (budgets["supply_ua"] - design["bias_share_ua"] - sink_ua) / (1 + design["tail_spread"])
    ratio = math.floor(room / design["iref_ua"] + 1e-9)
    if ratio < 2:
        raise SizeError(f"the supply budget of {budgets['supply_ua']:g} uA leaves no tail current")
    ota = sizes["ota"]
    ota["tail"]["w_um"] = ratio * ota["reference"]["w_um"] * ota["tail"]["l_um"] / ota["reference"]["l_um"]
    ota["sink"]["w_um"] = design["sink_ratio"] * ota["reference"]["w_um"] * ota["sink"]["l_um"] / ota["reference"]["l_um"]
    sizes["input_pair"]["id_ua"] = ratio * design["iref_ua"] / 2


def largest_sink(sizes, tables, corners):
    return max(predict.operating_points(sizes, tables, corner)[0]["sink"]["id_ua"] for corner in corners)


def balance_stage2(sizes):
    """Second stage scaled from the mirror by its current, so the mirror's output sits at its gate level."""
    ota = sizes["ota"]
    tail_ua, sink_ua = predict.currents(sizes)
    ota["stage2"]["l_um"] = ota["load"]["l_um"]
    width = ota["load"]["w_um"] * sink_ua / (tail_ua / 2)
    ota["stage2"]["w_um"] = max(STAGE2_STEP_UM, round(width / STAGE2_STEP_UM) * STAGE2_STEP_UM)


def feedback(sizes, corners):
    """C2 and Rf from the Rf C2 limit and Rf's noise budget at the worst corner, with C1 held at its ratio to C2."""
    amp, budgets = sizes["amp"], sizes["budgets"]
    ratio = amp["c1_pf"] / amp["c2_pf"]
    scale = max(kit.rppd_scale(c) * kit.cmim_scale(c) for c in corners)
    tau = budgets["rf_c2_us"] * 1e-6 / scale

    c2 = CAP_STEP_PF
    while True:
        rf = math.floor(tau / (c2 * 1e-12) / 1e6 / RF_STEP_MOHM) * RF_STEP_MOHM
        worst = max(equations.rf_noise(rf * 1e6 * kit.rppd_scale(c), ratio * c2 * 1e-12 * kit.cmim_scale(c),
                                       c2 * 1e-12 * kit.cmim_scale(c), c["temp"])
                    for c in corners)
        if rf > 0 and worst <= budgets["rf_noise_nv"] * 1e-9:
            break
        c2 = round(c2 + CAP_STEP_PF, 6)
        if c2 > 50:
            raise SizeError("no C2 up to 50 pF meets the Rf noise budget")
    amp["c2_pf"] = c2
    amp["c1_pf"] = round(ratio * c2 / CAP_STEP_PF) * CAP_STEP_PF
    amp["rf_mohm"] = rf


def gain_at_tt(sizes, tables, corner, diode):
    ops, _ = predict.operating_points(sizes, tables, corner)
    values = predict.plan(sizes, corner, diode)
    return equations.gain_db(values, ops, corner["temp"])


def set_gain(sizes, tables, corner, diode):
    """C1 on its grid with the gain at the typical corner closest to the budget."""
    amp, target = sizes["amp"], sizes["budgets"]["gain_db"]
    low, high = CAP_STEP_PF, 400.0
    for _ in range(40):
        middle = (low + high) / 2
        amp["c1_pf"] = middle
        if gain_at_tt(sizes, tables, corner, diode) < target:
            low = middle
        else:
            high = middle
    candidates = [math.floor(high / CAP_STEP_PF) * CAP_STEP_PF, math.ceil(high / CAP_STEP_PF) * CAP_STEP_PF]
    errors = []
    for c1 in candidates:
        amp["c1_pf"] = round(c1, 6)
        errors.append((abs(gain_at_tt(sizes, tables, corner, diode) - target), round(c1, 6)))
    amp["c1_pf"] = min(errors)[1]


def set_cin(sizes, tables, corners, diode, target_nv):
    """The smallest Cin on its grid whose worst-corner noise meets the target."""
    amp = sizes["amp"]
    typical = _typical(corners)
    for step in range(1, 101):
        amp["cin_pf"] = step * CIN_STEP_PF
        set_gain(sizes, tables, typical, diode)
        evaluation = _try(sizes, tables, corners, diode)
        if evaluation is not None and evaluation.noise() <= target_nv:
            return
    raise SizeError(f"no Cin up to 100 pF brings the noise under {target_nv:.3g} nV/rtHz")


def _typical(corners):
    return next((c for c in corners if c["name"] == "tt"), corners[0])


def best(candidates, sizes, tables, corners, diode, apply, score, feasible):
    """The candidate with the best score among the feasible ones, a later one only if it is 1% better."""
    found = None
    for candidate in candidates:
        trial = copy.deepcopy(sizes)
        apply(trial, candidate)
        evaluation = _try(trial, tables, corners, diode)
        if evaluation is None or not feasible(evaluation):
            continue
        value = score(evaluation)
        if found is None or value < found[0] * (1 - BETTER):
            found = (value, candidate, trial)
    return found


def size(spec, tables=None, gmid_folder="build/gmid"):
    """Sizes of the amplifier from the spec and the gm/ID tables."""
    corners = spec.corners
    if tables is None:
        tables = gmid.load(gmid_folder, corners)
    diode = detector.from_spec(spec.detector)
    sizes = from_start(spec)
    typical = _typical(corners)
    design, budgets = sizes["design"], sizes["budgets"]
    headroom = design["headroom_mv"]
    phase = budgets["pm_deg"] + design["pm_margin_deg"]
    target_nv = budgets["noise_nv"] / (1 + design["noise_margin"])
    rb_least = spec.start["amp"]["rb_mohm"]

    tail_current(sizes)
    tail_current(sizes, largest_sink(sizes, tables, corners))
    balance_stage2(sizes)
    feedback(sizes, corners)

    def set_pair(trial, units):
        step = pair_step_um(trial["input_pair"])
        trial["input_pair"].update(input_pair(dict(trial["input_pair"], w_um=units * step)))

    def set_load(trial, units):
        trial["ota"]["load"]["w_um"] = units * LOAD_STEP_UM
        balance_stage2(trial)

    def with_room(evaluation):
        return evaluation.margin() >= headroom

    # two passes, because the pair, the load, the compensation and Cin each move the others' best
    for _ in range(2):
        set_gain(sizes, tables, typical, diode)
        for apply, candidates, part in ((set_pair, PAIR_UNITS, "pair"), (set_load, LOAD_UNITS, "load")):
            found = best(candidates, sizes, tables, corners, diode, apply, lambda e: e.noise(), with_room)
            if found is None:
                raise SizeError(f"no {part} leaves {headroom:g} mV of headroom at every corner")
            sizes = found[2]
        sizes = compensation(sizes, tables, corners, diode, phase)
        set_cin(sizes, tables, corners, diode, target_nv)
        sizes = resistor_rb(sizes, tables, corners, diode, rb_least)

    set_gain(sizes, tables, typical, diode)
    split_fingers(sizes)
    ota_geometry(sizes)
    amp_sizing(sizes, tables, corners)
    wake_sizing(sizes, tables, corners)
    bias_sizing(sizes, tables, corners)
    # at the fixed vcm of the channel study, which holds these to its own runs
    sizes["predictions"] = predict.all_corners(sizes, tables, corners, diode, at_bias_cell=False)
    start = from_start(spec)
    sizes["start_predictions"] = predict.all_corners(start, tables, corners, diode, at_bias_cell=False)
    sizes["detector_model"] = detector_figures(diode, spec)
    noise_limit = next(row["max"] for row in spec.rows if row["name"] == "noise")
    sizes["faults"] = {"input_pair_quarter": predict.quarter_pair(sizes, tables, corners, diode, noise_limit)}
    return sizes


def split_fingers(sizes):
    """Fingers of FINGER_UM for every device of the OTA and the header."""
    devices = {f"ota.{name}": sizes["ota"][name] for name in ("load", "stage2", "sink", "tail", "reference")}
    devices["amp.header"] = sizes["amp"]["header"]
    for name, device in devices.items():
        count = device["w_um"] / FINGER_UM
        if abs(count - round(count)) > 1e-6:
            raise SizeError(f"{name}: {device['w_um']:g} um is not a whole number of {FINGER_UM:g} um fingers")
        device["fingers"] = int(round(count))


def compensation(sizes, tables, corners, diode, phase):
    """The smallest Cc that holds the phase margin at every corner, in operation and in reset, with its
    best Rz for bandwidth. C1 follows each trial, so the gain stays at its budget."""
    typical = _typical(corners)
    for cc in CC_STEPS_PF:
        found = None
        for rz in RZ_STEPS_KOHM:
            trial = copy.deepcopy(sizes)
            trial["ota"]["cc_pf"], trial["ota"]["rz_kohm"] = cc, rz
            set_gain(trial, tables, typical, diode)
            evaluation = _try(trial, tables, corners, diode)
            if evaluation is None or evaluation.phase() < phase:
                continue
            bandwidth = evaluation.worst("amp_ac.f3db_mhz", largest=False)
            if found is None or bandwidth > found[0]:
                found = (bandwidth, trial)
        if found is not None:
            return found[1]
    raise SizeError(f"no Cc up to {CC_STEPS_PF[-1]:g} pF gives {phase:g} degrees at every corner")


def resistor_rb(sizes, tables, corners, diode, least):
    """The smallest Rb, from the plan's least value up, whose noise is within 2% of the quietest.

    Rb is a long rppd line, and at 1 MHz its spread capacitance makes it look like a fixed
    resistance of about 1.3 MOhm, so a longer line gains almost nothing.
    """
    trials = []
    for value in [value for value in RB_STEPS_MOHM if value >= least]:
        trial = copy.deepcopy(sizes)
        trial["amp"]["rb_mohm"] = value
        evaluation = _try(trial, tables, corners, diode)
        if evaluation is not None:
            trials.append((value, evaluation.noise(), trial))
    if not trials:
        raise SizeError(f"no Rb from {least:g} MOhm up can be evaluated")
    quietest = min(noise for _, noise, _ in trials)
    return next(trial for _, noise, trial in trials if noise <= 1.02 * quietest)


def detector_figures(diode, spec):
    """The diode model's figures beside the papers' dynamic resistances."""
    bias = spec.detector["bias_ua"] * 1e-6
    nominal = detector.operating_point(diode, bias, detector.TNOM_C)
    figures = {
        "kf": diode.kf,
        "rj_plain_ohm_27c": nominal.rj_plain_ohm,
        "rj_papers_ohm": [600.0, 650.0],
        "corners": {},
    }
    for corner in spec.corners:
        point = detector.operating_point(diode, bias, corner["temp"])
        figures["corners"][corner["name"]] = {
            "rj_ohm": point.rj_ohm,
            "bus_v": point.bus_v,
            "noise_nv": detector.noise(diode, bias, corner["temp"], 1e6).density * 1e9,
        }
    return figures


def summary(sizes):
    """A few lines on what was chosen and how it fares at its worst corner."""
    pair, ota, amp = sizes["input_pair"], sizes["ota"], sizes["amp"]
    lines = [
        f"pair {pair['w_um']:g}/{pair['l_um']:g} um at {pair['id_ua']:g} uA a side, "
        f"load {ota['load']['w_um']:g}/{ota['load']['l_um']:g} um, second stage "
        f"{ota['stage2']['w_um']:g}/{ota['stage2']['l_um']:g} um, Cc {ota['cc_pf']:g} pF, Rz {ota['rz_kohm']:g} kOhm",
        f"Cin {amp['cin_pf']:g} pF, C1 {amp['c1_pf']:g} pF, C2 {amp['c2_pf']:g} pF, Rf {amp['rf_mohm']:g} MOhm, "
        f"Rb {amp['rb_mohm']:g} MOhm",
    ]
    for figure in predict.FIGURES:
        values = {corner: found["figures"][figure] for corner, found in sizes["predictions"].items()}
        low, high = min(values, key=values.get), max(values, key=values.get)
        lines.append(f"{figure}: {values[low]:.4g} at {low} to {values[high]:.4g} {predict.FIGURES[figure]} at {high}")
    return lines


def _plain(value):
    """Numbers rounded for the YAML file."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def write(sizes, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# written by dinar size\n" + yaml.safe_dump(_plain(sizes), sort_keys=False))
