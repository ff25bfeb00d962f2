# Transistor-level ngspice study of one amplifier channel, beside dinar's predictions

import argparse
import copy
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import yaml

from dinar import kit, ngspice, size

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RUNS = ROOT / "build" / "studies" / "channel"
SIZES = ROOT / "build" / "sizes.yaml"
LIMITS = ROOT / "signoff" / "readout.limits.toml"
TEMPLATE = "channel.sp.j2"
DECK = "channel.sp"
LOG = "run.log"
START = "start"
NODES = "nodes.txt"

BUS_V = 0.3
F_SIGNAL = 1e6
F_LOW = 1e3
F_HIGH = 1e9
POINTS_PER_DECADE = 100

# The gm/ID tables are swept at 5 um fingers and the reference is one 5 um finger. At tt a 10 um
# finger carries 25% more current per um than a 5 um one at the same bias, so every device is
# drawn at the reference's finger width unless --finger-um says otherwise.
FINGER_UM = size.FINGER_UM
FINGER_MOST_UM = 10.0
CMIM_SIDE_UM = 70.0
RPPD_W_UM = kit.RPPD_W_UM
RB_SEGMENTS_MOST = 64

# gate line VCVS, which leaves rd under 0.5 mV above the tail
BIAS_GAIN = 1000
HELD_MOST_MV = 2.0
BIAS = {
    "tail": "reference drain held at the tail",
    "diode": "diode-connected reference",
}

OP_FIGURES = (
    "idd_amp_ua", "header_drop_mv", "vtail_v", "vx_v", "vm_v", "vo_v", "vn_v", "vbias_v", "vref_v",
    "m1_margin_mv", "m2_margin_mv", "pair_margin_mv", "tail_margin_mv", "stage2_margin_mv",
    "sink_margin_mv", "pair_id_ua", "tail_id_ua", "sink_id_ua", "pair_gm_ms",
)
AC_FIGURES = ("gain_db", "f3db_mhz", "pm_deg", "pm_rst_deg", "crossing_mhz", "crossing_rst_mhz", "loop_gain_1mhz")
# noise contributors of the gain copy by dinar's labels, and the two devices dinar leaves out
NOISE_GROUPS = {
    "pair": ("n.xgain.xm1.nsg13_lv_nmos", "n.xgain.xm2.nsg13_lv_nmos"),
    "load": ("n.xgain.xm3.nsg13_lv_pmos", "n.xgain.xm4.nsg13_lv_pmos"),
    "stage2": ("n.xgain.xm5.nsg13_lv_pmos",),
    "sink": ("n.xgain.xm6.nsg13_lv_nmos",),
    "tail": ("n.xgain.xmt.nsg13_lv_nmos",),
    "rb": tuple(f"n.xgain.xrb{segment}.nr1" for segment in range(RB_SEGMENTS_MOST)),
    "rf": ("n.xgain.xrf.nr1",),
    "rz": ("n.xgain.xrz.nr1",),
    "reference": ("n.xgain.xmr.nsg13_lv_nmos",),
    "header": ("n.xgain.xmh.nsg13_lv_pmos",),
}
NOISE_FIGURES = ("vn_in_nv",) + tuple(f"noise_{group}_nv" for group in NOISE_GROUPS)
FIGURES = OP_FIGURES + AC_FIGURES + NOISE_FIGURES

# study figure, where dinar keeps it under predictions.CORNER, and how the two are compared
PREDICTED = {
    "gain_db": ("figures", "amp_ac.gain_db", "dB"),
    "f3db_mhz": ("figures", "amp_ac.f3db_mhz", "ratio"),
    "pm_deg": ("figures", "amp_loop.pm_deg", "deg"),
    "pm_rst_deg": ("figures", "amp_loop.pm_rst_deg", "deg"),
    "vn_in_nv": ("figures", "amp_noise.vn_in_nv", "ratio"),
    "idd_amp_ua": ("figures", "amp_supply.idd_amp_ua", "ratio"),
    "header_drop_mv": ("figures", "amp_supply.header_drop_mv", "ratio"),
    "crossing_mhz": ("details", "crossing_mhz", "ratio"),
    "crossing_rst_mhz": ("details", "crossing_rst_mhz", "ratio"),
    "loop_gain_1mhz": ("details", "loop_gain_1mhz", "ratio"),
    "vtail_v": ("details", "vtail_v", "ratio"),
    "pair_margin_mv": ("details", "pair_margin_mv", "mV"),
    "tail_margin_mv": ("details", "tail_margin_mv", "mV"),
    "stage2_margin_mv": ("details", "stage2_margin_mv", "mV"),
    "sink_margin_mv": ("details", "sink_margin_mv", "mV"),
}
PREDICTED.update({f"noise_{group}_nv": ("details", f"noise_nv.{group}", "ratio") for group in NOISE_GROUPS})

LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NAME = re.compile(r"^[A-Za-z_]\w*")


class StudyError(Exception):
    pass


# Inputs

def lookup(tree, path, source):
    """The number at a dotted path of the sizes, or a StudyError naming what is missing."""
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise StudyError(f"{source}: no {path}")
        node = node[key]
    if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
        raise StudyError(f"{source}: {path} is {node!r}, not a number")
    return float(node)


def override(sizes, settings, source):
    """Sizes with each KEY=VALUE of settings put in place of an existing number."""
    for setting in settings:
        path, equals, text = setting.partition("=")
        if not equals:
            raise StudyError(f"--set {setting}: expected KEY=VALUE")
        lookup(sizes, path, source)
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"--set {setting}: {text!r} is not a number") from None
        *parents, last = path.split(".")
        node = sizes
        for key in parents:
            node = node[key]
        node[last] = value
    return sizes


def corners(path=LIMITS):
    try:
        loaded = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    found = []
    for corner in loaded.get("corner", []):
        try:
            found.append({
                "name": corner["name"], "process": corner["process"], "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]), "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
            })
        except KeyError as error:
            raise StudyError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise StudyError(f"{path}: no corners")
    return found


# Device geometry

def mos(sizes, path, source, finger_um, fingers=None):
    w = lookup(sizes, f"{path}.w_um", source)
    l = lookup(sizes, f"{path}.l_um", source)
    least = math.ceil(w / finger_um - 1e-9)
    return {"w_um": "%g" % w, "l_um": "%g" % l, "ng": max(least, int(fingers or 0))}


def cmim(pf):
    try:
        return kit.cmim(pf, CMIM_SIDE_UM)
    except kit.GeometryError as error:
        raise StudyError(str(error)) from None


def rppd(ohms, w_um=RPPD_W_UM):
    try:
        return kit.rppd(ohms, w_um)
    except kit.GeometryError as error:
        raise StudyError(str(error)) from None


def values(sizes, corner, source, finger_um=FINGER_UM, bias="tail"):
    """Everything the deck needs at one corner."""
    if bias not in BIAS:
        raise StudyError(f"bias {bias!r}, not {' or '.join(BIAS)}")

    def get(path):
        return lookup(sizes, path, source)

    def device(path, fingers=None):
        return mos(sizes, path, source, finger_um, fingers)

    segments = int(get("design.rb_segments"))
    if not 1 <= segments <= RB_SEGMENTS_MOST:
        raise StudyError(f"{source}: design.rb_segments is {segments}, not 1 to {RB_SEGMENTS_MOST}")
    rb_w = get("design.rb_w_um")
    rb = rppd(get("amp.rb_mohm") * 1e6 / segments, rb_w)
    rb["segments"] = segments
    rj = get(f"detector_model.corners.{corner['name']}.rj_ohm")
    sections = int(get("bus.sections"))
    if sections < 1:
        raise StudyError(f"{source}: bus.sections is {sections}")
    return {
        "source": shown(source),
        "corner": {key: ("%g" % value if isinstance(value, float) else value) for key, value in corner.items()},
        "pair": device("input_pair", fingers=sizes["input_pair"].get("fingers") if "input_pair" in sizes else None),
        "load": device("ota.load"),
        "stage2": device("ota.stage2"),
        "sink": device("ota.sink"),
        "tail": device("ota.tail"),
        "reference": device("ota.reference"),
        "header": device("amp.header"),
        "cc": cmim(get("ota.cc_pf")),
        "rz": rppd(get("ota.rz_kohm") * 1e3),
        "cin": cmim(get("amp.cin_pf")),
        "c1": cmim(get("amp.c1_pf")),
        "c2": cmim(get("amp.c2_pf")),
        "rf": rppd(get("amp.rf_mohm") * 1e6),
        "rb": rb,
        "reset": rppd(get("design.reset_kohm") * 1e3),
        "reset_switch_ohm": "%g" % get("design.reset_switch_ohm"),
        "bias": bias,
        "bias_title": BIAS[bias],
        "bias_gain": "%g" % BIAS_GAIN,
        "start_only": False,
        "start_file": NODES,
        "nodesets": (),
        "iref_a": "%g" % (get("design.iref_ua") * 1e-6),
        "vcm_v": "%g" % get("design.vcm_v"),
        "cload_f": "%g" % (get("design.cload_pf") * 1e-12),
        "bus_v": "%g" % BUS_V,
        "detector_ohm": "%g" % (rj + get("detector.rs_ohm")),
        "switch_ohm": "%g" % (rj / 20),
        "pixel_f": "%g" % (get("design.pixel_cap_ff") * 1e-15),
        "ladder": {
            "sections": sections,
            "r_ohm": "%g" % (get("bus.r_ohm") / sections),
            "c_f": "%g" % (get("bus.c_pf") * 1e-12 / sections / 2),
        },
        "f_signal": "%g" % F_SIGNAL,
        "f_low": "%g" % F_LOW,
        "f_high": "%g" % F_HIGH,
        "points_per_decade": POINTS_PER_DECADE,
        "op_figures": OP_FIGURES,
        "ac_figures": AC_FIGURES,
        "noise_groups": {group: devices[:segments] if group == "rb" else devices
                         for group, devices in NOISE_GROUPS.items()},
    }


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def render(deck_values, folder):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
    )
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    deck.write_text(environment.get_template(TEMPLATE).render(**deck_values))
    return deck


# Runs

def run_deck(folder):
    """The log of one ngspice run of the deck in folder."""
    try:
        return ngspice.run(folder, DECK, LOG)
    except (OSError, ngspice.NgspiceError) as error:
        raise StudyError(str(error).splitlines()[0]) from None


def run(folder):
    return parse(run_deck(folder), folder)


def nodesets(path, gain=BIAS_GAIN):
    """Node sets for the held reference, from the node voltages of a diode-connected run."""
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    volts = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        name = name.strip()
        if not equals or "#" in name or "(" in name:
            continue
        try:
            volts[name] = float(number)
        except ValueError:
            continue
    copies = [name.removesuffix(".tail") for name in volts if name.endswith(".tail")]
    if not copies:
        raise StudyError(f"{path}: no tail node")

    # the VCVS drives the gate line, so rd starts where the VCVS gives the diode's gate voltage
    found = [(name, "%.9g" % value) for name, value in volts.items() if not name.endswith(".bias")]
    for copy in copies:
        found.append((f"{copy}.rd", "%.9g" % (volts[f"{copy}.tail"] + volts[f"{copy}.bias"] / gain)))
    return found


def held(found, vdd, folder):
    """A StudyError unless the reference's drain sits at the tail and the gate line within the supply."""
    off_mv = abs(found["vref_v"] - found["vtail_v"]) * 1e3
    if off_mv > HELD_MOST_MV or not 0 < found["vbias_v"] < vdd:
        raise StudyError(f"{folder}: reference drain {found['vref_v']:.4g} V against tail {found['vtail_v']:.4g} V, "
                         f"gate line {found['vbias_v']:.4g} V; the operating point left the intended branch")


def study(deck_values, folder):
    """The figures of one corner. The held reference starts from a diode-connected run's operating point."""
    if deck_values["bias"] == "tail":
        start = folder / START
        render(dict(deck_values, bias="diode", bias_title=BIAS["diode"], start_only=True), start)
        run_deck(start)
        deck_values = dict(deck_values, nodesets=nodesets(start / NODES))
    render(deck_values, folder)
    found = run(folder)
    if deck_values["bias"] == "tail":
        held(found, float(deck_values["corner"]["vdd"]), folder)
    return found


def prepare(sizes, known, source, finger_um=FINGER_UM, bias="tail", runs=RUNS):
    """The deck's values and the run folder of every corner of known, by corner name."""
    return {corner["name"]: (values(sizes, corner, source, finger_um, bias), Path(runs) / corner["name"])
            for corner in known}


def simulate(prepared):
    """The figures of every corner that ran, and the errors of those that did not."""
    results, failures = {}, []
    workers = max(1, min(len(prepared), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(study, *deck) for name, deck in prepared.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except StudyError as error:
                failures.append(str(error))
    return results, failures


def parse(text, folder, names=FIGURES):
    """The figures printed as name = number in a run's log, every one exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("Error"):
            raise StudyError(f"{folder}: {LOG} line {number}: {line}")
        head = NAME.match(line)
        if not head or head[0] not in names:
            continue
        match = LINE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{folder}: {LOG} line {number} is no finite figure: {line}")
        if head[0] in found:
            raise StudyError(f"{folder}: {LOG} gives {head[0]} twice")
        found[head[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{folder}: {LOG} has no {', '.join(missing)}")
    return found


# Table

def difference(study, predicted, kind):
    if kind in ("dB", "deg", "mV"):
        return "%+.2f %s" % (study - predicted, kind)
    if study > 0 and predicted > 0:
        return "%+.2f dB" % (20 * math.log10(study / predicted))
    return "-"


def prediction(sizes, corner, name):
    """dinar's value of a study figure, or None where dinar has none."""
    if name not in PREDICTED:
        return None
    block, key, _ = PREDICTED[name]
    node = sizes.get("predictions", {}).get(corner, {}).get(block, {})
    if block == "details":
        for part in key.split("."):
            node = node.get(part, {}) if isinstance(node, dict) else {}
    else:
        node = node.get(key)
    return node if isinstance(node, (int, float)) and not isinstance(node, bool) else None


def table(results, sizes):
    lines = ["%-8s %-20s %12s %12s %12s" % ("corner", "figure", "study", "dinar", "difference")]
    for corner, found in results.items():
        for name in FIGURES:
            value = prediction(sizes, corner, name)
            if value is None:
                dinar, diff = "-", "-"
            else:
                dinar, diff = "%.4g" % value, difference(found[name], value, PREDICTED[name][2])
            lines.append("%-8s %-20s %12.4g %12s %12s" % (corner, name, found[name], dinar, diff))
    return "\n".join(lines)


def check_predictions(sizes, names, source):
    """dinar's figures at every corner, which the table needs beside the study's."""
    for corner in names:
        for name, (block, key, _) in PREDICTED.items():
            if block == "figures":
                if prediction(sizes, corner, name) is None:
                    raise StudyError(f"{source}: no predictions.{corner}.figures.{key}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice study of one amplifier channel at the corners")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner of the limits)")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="replace a number of the sizes, such as ota.cc_pf=5")
    parser.add_argument("--finger-um", type=float, default=FINGER_UM,
                        help=f"finger width of every device but the pair (default {FINGER_UM:g})")
    parser.add_argument("--bias", choices=tuple(BIAS), default="tail",
                        help="tail: the reference's drain held at the tail's drain voltage as in the bias cell "
                             "(default); diode: a diode-connected reference")
    args = parser.parse_args(argv)
    if not 0 < args.finger_um <= FINGER_MOST_UM:
        parser.error(f"--finger-um must be above 0 and at most {FINGER_MOST_UM:g}")

    try:
        source = Path(args.sizes)
        try:
            sizes = yaml.safe_load(source.read_text())
        except (OSError, yaml.YAMLError) as error:
            raise StudyError(f"{source}: {error}; run make build/sizes.yaml") from None
        if not isinstance(sizes, dict):
            raise StudyError(f"{source}: not a mapping")
        known = corners()
        if args.corners:
            wanted = [name.strip() for name in args.corners.split(",") if name.strip()]
            unknown = sorted(set(wanted) - {corner["name"] for corner in known})
            if unknown:
                raise StudyError(f"unknown corners: {', '.join(unknown)}")
            known = [corner for corner in known if corner["name"] in wanted]
        check_predictions(sizes, [corner["name"] for corner in known], source)
        study_sizes = override(copy.deepcopy(sizes), args.set, source)
        prepared = prepare(study_sizes, known, source, args.finger_um, args.bias)
    except StudyError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 2

    results, failures = simulate(prepared)
    if results:
        print(table(results, sizes))
        print("idd_amp_ua is the header current, the same sum of tail and sink as dinar's amp_supply.idd_amp_ua")
    if args.bias == "diode":
        print("study with a diode-connected reference; dinar's column holds the reference's drain at the tail")
    if args.set:
        print(f"study with {', '.join(args.set)}; dinar's column is for the sizes in {source}")
    for failure in failures:
        print(f"channel: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
