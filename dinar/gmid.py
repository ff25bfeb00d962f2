# gm/ID tables of the kit's low-voltage devices, swept in ngspice at every corner of the spec

import csv
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

from dinar import ngspice
from dinar.render import render

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
VDS_V = 0.5
VGS_STEP_V = 0.01
W_UM = 10.0
FINGERS = 2
NOISE_HZ = 1e6
VSB_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
# further drain voltages at every point, for devices away from VDS_V
VDS_OTHER_V = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.55, 0.6, 0.7, 0.8)
TRIODE_VDS_V = 0.025
TRIODE_STEP_V = 0.05
DRAIN_STEP_V = 0.05

BODY_COLUMNS = ("l_um", "vsb_v", "vth_v")
TRIODE_COLUMNS = ("l_um", "vgs_v", "ron_w")
VDS_COLUMNS = ("l_um", "vds_v", "vgs_v", "id_ratio", "gm_ratio", "gds_ratio")
COLUMNS = ("l_um", "vgs_v", "id_w", "gm_id", "gm_gds", "ft_ghz", "cgg_w", "cgd_w",
           "vth_v", "vdsat_v", "sth_w", "sfl_w", "cgg_0", "cgd_0")
UNITS = {
    "id_w": "uA/um", "gm_id": "1/V", "gm_gds": "", "ft_ghz": "GHz", "cgg_w": "fF/um", "cgd_w": "fF/um",
    "vth_v": "V", "vdsat_v": "V", "sth_w": "A^2/Hz per um", "sfl_w": "A^2/Hz per um at 1 MHz",
    "vsb_v": "V", "ron_w": "Ohm um", "vds_v": "V", "cgg_0": "fF", "cgd_0": "fF",
    "id_ratio": "", "gm_ratio": "", "gds_ratio": "",
}
# interpolated on a log scale
LOGARITHMIC = ("id_w", "ft_ghz", "sth_w", "sfl_w", "gm_gds", "cgg_w", "ron_w")


class GmidError(Exception):
    pass


def cores():
    return len(os.sched_getaffinity(0))


def vgs_points(vdd, step=VGS_STEP_V, first=0.0):
    count = int(math.floor((vdd - first) / step + 1e-6))
    return [round(first + index * step, 6) for index in range(count + 1)]


def drain_points(vdd):
    return vgs_points(vdd, DRAIN_STEP_V)


def triode_points(vdd):
    points = [v for v in vgs_points(vdd, TRIODE_STEP_V, first=0.4) if v < vdd - 1e-6]
    return points + [round(vdd, 6)]


# Sweeps

def deck(folder, device, corner, l_um):
    points = vgs_points(corner["vdd"])
    return render(
        "gmid/sweep.sp.j2", Path(folder) / "deck.sp",
        device=device, corner=corner, l_um=l_um, sign=DEVICES[device], vds_v=VDS_V,
        w_um=W_UM, fingers=FINGERS, noise_hz="%g" % NOISE_HZ,
        vgs_list=" ".join("%.3f" % v for v in points),
        vsb_list=" ".join("%.3f" % v for v in VSB_V),
        triode_vds_v=TRIODE_VDS_V,
        triode_list=" ".join("%.3f" % v for v in triode_points(corner["vdd"])),
        vds_list=" ".join("%.3f" % v for v in VDS_OTHER_V),
        drain_vgs_list=" ".join("%.3f" % v for v in drain_points(corner["vdd"])),
    )


def simulate(folder):
    """One ngspice run in its own folder; the log is kept beside the deck."""
    try:
        return ngspice.run(folder)
    except ngspice.NgspiceError as error:
        raise GmidError(str(error).splitlines()[0]) from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GmidError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GmidError(f"{where}: {text!r} is not finite")
    return value


LINES = {"point": 12, "noise": 3, "body": 3, "triode": 3, "vds": 6}


def parse(text, where, vdd):
    """Rows of one length from the echoed lines of a sweep: points, body and triode."""
    found = {kind: {} for kind in LINES}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in LINES:
            continue
        if len(fields) != LINES[fields[0]]:
            raise GmidError(f"{where}: garbled line {line.strip()!r}")
        values = [_number(field, where) for field in fields[1:]]
        if fields[0] == "vds":
            found["vds"][(round(values[0], 6), round(values[1], 6))] = values[2:]
        else:
            found[fields[0]][round(values[0], 6)] = values[1:]

    swept = [(vgs, vds) for vgs in drain_points(vdd) for vds in VDS_OTHER_V]
    for kind, wanted in (("point", vgs_points(vdd)), ("noise", vgs_points(vdd)), ("body", VSB_V),
                         ("triode", triode_points(vdd)), ("vds", swept)):
        missing = [v for v in wanted if v not in found[kind]]
        if missing:
            raise GmidError(f"{where}: no {kind} result at {missing[0]} V and {len(missing) - 1} more")

    rows = []
    for vgs in vgs_points(vdd):
        ids, gm, gds, cgg, cgd, vth, vdsat, sid, cgg_twin, cgd_twin = found["point"][vgs]
        # the twin has twice the width and fingers, so the difference is what scales with W
        cgg_w = (cgg_twin - cgg) / W_UM
        total = found["noise"][vgs][0]
        if ids <= 0 or gm <= 0 or gds <= 0 or cgg_w <= 0:
            raise GmidError(f"{where}: non-positive current, gm, gds or Cgg at VGS = {vgs:g} V")
        rows.append({
            "vgs_v": vgs,
            "id_w": ids / W_UM * 1e6,
            "gm_id": gm / ids,
            "gm_gds": gm / gds,
            "ft_ghz": gm / W_UM / (2 * math.pi * cgg_w) * 1e-9,
            "cgg_w": cgg_w * 1e15,
            "cgd_w": (cgd_twin - cgd) / W_UM * 1e15,
            "cgg_0": (2 * cgg - cgg_twin) * 1e15,
            "cgd_0": (2 * cgd - cgd_twin) * 1e15,
            "vth_v": vth,
            "vdsat_v": vdsat,
            "sth_w": sid / W_UM,
            # flicker is what .noise finds beyond the model's own thermal term
            "sfl_w": max(total - sid, 0.0) / W_UM,
        })
    body = [{"vsb_v": vsb, "vth_v": found["body"][vsb][0]} for vsb in VSB_V]
    triode = []
    for vgs in triode_points(vdd):
        ids = found["triode"][vgs][0]
        if ids <= 0:
            raise GmidError(f"{where}: no triode current at VGS = {vgs:g} V")
        triode.append({"vgs_v": vgs, "ron_w": TRIODE_VDS_V / ids * W_UM})
    drain = []
    for vds in sorted(VDS_OTHER_V + (VDS_V,)):
        for vgs in drain_points(vdd):
            ids, gm, gds = found["point"][vgs][:3]
            if vds != VDS_V:
                ids, gm, gds = found["vds"][(vgs, vds)]
            base = found["point"][vgs]
            if min(ids, gm, gds) <= 0:
                raise GmidError(f"{where}: non-positive current, gm or gds at VGS = {vgs:g} V, VDS = {vds:g} V")
            drain.append({"vds_v": vds, "vgs_v": vgs, "id_ratio": ids / base[0], "gm_ratio": gm / base[1],
                          "gds_ratio": gds / base[2]})
    return {"points": rows, "body": body, "triode": triode, "vds": drain}


def _run_one(job):
    folder, device, corner, l_um = job
    folder.mkdir(parents=True, exist_ok=True)
    deck(folder, device, corner, l_um)
    text = simulate(folder)
    parts = parse(text, f"{folder}/run.log", corner["vdd"])
    for rows in parts.values():
        for row in rows:
            row["l_um"] = l_um
    return parts


def table_path(folder, device, corner_name, part="points"):
    suffix = "" if part == "points" else f"_{part}"
    return Path(folder) / device / f"{corner_name}{suffix}.csv"


PARTS = {"points": COLUMNS, "body": BODY_COLUMNS, "triode": TRIODE_COLUMNS, "vds": VDS_COLUMNS}


def build(corners, folder="build/gmid", jobs=None, lengths=LENGTHS_UM, devices=tuple(DEVICES)):
    """Sweeps every device, corner and length, one ngspice run each, spread over the cores."""
    folder = Path(folder)
    jobs = jobs or cores()
    runs = [(folder / "runs" / device / corner["name"] / f"l{l_um:g}", device, corner, l_um)
            for device in devices for corner in corners for l_um in lengths]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_run_one, runs))

    tables = {}
    for (run_folder, device, corner, l_um), parts in zip(runs, results):
        for part, rows in parts.items():
            tables.setdefault((device, corner["name"], part), []).extend(rows)
    for (device, corner_name, part), rows in tables.items():
        write_table(table_path(folder, device, corner_name, part), rows, PARTS[part])

    index = {
        "vds_v": VDS_V, "w_um": W_UM, "fingers": FINGERS, "noise_hz": NOISE_HZ,
        "lengths_um": list(lengths), "units": UNITS,
        "corners": {c["name"]: {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"]} for c in corners},
        "tables": {device: {c["name"]: str(table_path(folder, device, c["name"]).relative_to(folder))
                            for c in corners} for device in devices},
    }
    (folder / "index.yaml").write_text("# written by dinar gmid\n" + yaml.safe_dump(index, sort_keys=False))
    return folder / "index.yaml"


def write_table(path, rows, columns=COLUMNS):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(columns)
        for row in rows:
            writer.writerow(["%.6g" % row[column] for column in columns])


# Tables

class Curve:
    """One length of a table, in VGS order."""

    def __init__(self, l_um, rows, where):
        self.l_um = l_um
        self.data = {column: np.array([row[column] for row in rows]) for column in COLUMNS}
        vgs = self.data["vgs_v"]
        if len(vgs) < 3 or np.any(np.diff(vgs) <= 0):
            raise GmidError(f"{where}: L = {l_um:g} um has fewer than 3 points or VGS out of order")

        # gm/ID falls from its peak, and the current density rises, over the usable range
        # the longest strictly falling run, so that neither a flat top left by the 6-digit
        # rounding nor a leakage spike near VGS = 0 can take the window
        gm_id = self.data["gm_id"]
        start, self.by_gm_id = 0, slice(0, 1)
        for stop in range(1, len(gm_id) + 1):
            if stop == len(gm_id) or gm_id[stop] >= gm_id[stop - 1]:
                if stop - start > self.by_gm_id.stop - self.by_gm_id.start:
                    self.by_gm_id = slice(start, stop)
                start = stop

        id_w = self.data["id_w"]
        first = len(id_w) - 1
        while first > 0 and id_w[first - 1] < id_w[first]:
            first -= 1
        self.by_id_w = slice(first, len(id_w))

    def span(self, key):
        values = self.data[key][self.by_gm_id if key == "gm_id" else self.by_id_w]
        return float(values.min()), float(values.max())

    def at(self, key, value):
        window = self.by_gm_id if key == "gm_id" else self.by_id_w
        along = self.data[key][window]
        low, high = float(along.min()), float(along.max())
        if not low <= value <= high:
            raise GmidError(f"{key} = {value:g} is outside {low:g} to {high:g} at L = {self.l_um:g} um")
        if key == "gm_id":
            # falling, so search the reversed arrays
            along = along[::-1]
        position = np.log(along) if key == "id_w" else along
        target = math.log(value) if key == "id_w" else value
        found = {}
        for column in COLUMNS:
            values = self.data[column][window]
            if key == "gm_id":
                values = values[::-1]
            if column in LOGARITHMIC and np.all(values > 0):
                found[column] = float(np.exp(np.interp(target, position, np.log(values))))
            else:
                found[column] = float(np.interp(target, position, values))
        found[key] = value
        return found


class Table:
    def __init__(self, path, device, corner):
        self.path = Path(path)
        self.device = device
        self.corner = corner
        self.curves = {l_um: Curve(l_um, rows, str(self.path))
                       for l_um, rows in read_table(self.path).items()}
        self.lengths = sorted(self.curves)
        self.body = read_table(sibling(self.path, "body"), BODY_COLUMNS)
        self.triode = read_table(sibling(self.path, "triode"), TRIODE_COLUMNS)
        self.drain = read_table(sibling(self.path, "vds"), VDS_COLUMNS, key=2)
        self.drain_curves = {}
        for part, by_length in (("body", self.body), ("triode", self.triode), ("vds", self.drain)):
            if sorted(by_length) != self.lengths:
                raise GmidError(f"{sibling(self.path, part)}: its lengths differ from {self.path}")

    def _where(self):
        return f"{self.path}: {self.device} at {self.corner}"

    def _bracket(self, l_um):
        """The table lengths around l_um and the weight of the longer one, on a log scale."""
        if not self.lengths[0] <= l_um <= self.lengths[-1]:
            raise GmidError(f"{self._where()}: L = {l_um:g} um is outside the table's "
                            f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        index = int(np.searchsorted(self.lengths, l_um))
        if math.isclose(self.lengths[index], l_um, rel_tol=1e-9):
            return self.lengths[index], self.lengths[index], 0.0
        shorter, longer = self.lengths[index - 1], self.lengths[index]
        return shorter, longer, math.log(l_um / shorter) / math.log(longer / shorter)

    def lookup(self, l_um, gm_id=None, id_w=None):
        """Every column at one length and either gm/ID or current density (uA/um)."""
        if (gm_id is None) == (id_w is None):
            raise GmidError("give exactly one of gm_id and id_w")
        key, value = ("gm_id", gm_id) if gm_id is not None else ("id_w", id_w)
        shorter, longer, weight = self._bracket(l_um)
        below = self._at(shorter, key, value)
        if weight == 0.0:
            return below
        above = self._at(longer, key, value)
        found = {column: _blend(column, below[column], above[column], weight) for column in COLUMNS}
        found["l_um"] = l_um
        found[key] = value
        return found

    def _at(self, l_um, key, value):
        try:
            return self.curves[l_um].at(key, value)
        except GmidError as error:
            raise GmidError(f"{self._where()}: {error}") from None

    def _curve(self, part, l_um, x_column, y_column, x):
        shorter, longer, weight = self._bracket(l_um)
        values = []
        for length in (shorter, longer):
            rows = getattr(self, part)[length]
            xs = np.array([row[x_column] for row in rows])
            ys = np.array([row[y_column] for row in rows])
            if not xs[0] <= x <= xs[-1]:
                raise GmidError(f"{self._where()}: {x_column} = {x:g} is outside the {part} table's "
                                f"{xs[0]:g} to {xs[-1]:g}")
            values.append(float(np.interp(x, xs, ys)))
        return _blend(y_column, values[0], values[1], weight)

    def vth_shift(self, l_um, vsb):
        """Threshold rise from the source-bulk voltage."""
        return (self._curve("body", l_um, "vsb_v", "vth_v", vsb)
                - self._curve("body", l_um, "vsb_v", "vth_v", 0.0))

    def ron(self, l_um, w_um, vgs, vsb=0.0):
        """On-resistance in deep triode, with the body effect taken as a loss of gate drive."""
        drive = vgs - self.vth_shift(l_um, vsb)
        return self._curve("triode", l_um, "vgs_v", "ron_w", drive) / w_um

    def _drain_curves(self, l_um):
        """Per drain voltage, the VGS points and the three ratios along them, built once a length."""
        if l_um not in self.drain_curves:
            rows = self.drain[l_um]
            levels = sorted({row["vds_v"] for row in rows})
            curves = []
            for level in levels:
                curve = [row for row in rows if row["vds_v"] == level]
                xs = np.array([row["vgs_v"] for row in curve])
                ys = np.array([[row[name] for row in curve] for name in ("id_ratio", "gm_ratio", "gds_ratio")])
                curves.append((xs, ys))
            self.drain_curves[l_um] = (levels, curves)
        return self.drain_curves[l_um]

    def _ratios(self, length, vds):
        """Current, gm and gds ratios at vds along the VGS steps of one length, gds on a log scale."""
        levels, curves = self._drain_curves(length)
        if not levels[0] <= vds <= levels[-1]:
            raise GmidError(f"{self._where()}: VDS = {vds:g} V is outside the table's "
                            f"{levels[0]:g} to {levels[-1]:g} V")
        index = min(max(int(np.searchsorted(levels, vds)), 1), len(levels) - 1)
        weight = (vds - levels[index - 1]) / (levels[index] - levels[index - 1])
        (xs, low), (_, high) = curves[index - 1], curves[index]
        found = (1 - weight) * low + weight * high
        found[2] = np.exp((1 - weight) * np.log(low[2]) + weight * np.log(high[2]))
        return xs, found

    def drain_ratios(self, l_um, vgs, vds):
        """Current, gm and gds at vds over their values at the table's own VDS, for one VGS."""
        shorter, longer, weight = self._bracket(l_um)
        found = []
        for length in (shorter, longer):
            xs, ratios = self._ratios(length, vds)
            if not xs[0] <= vgs <= xs[-1]:
                raise GmidError(f"{self._where()}: VGS = {vgs:g} V is outside the table's "
                                f"{xs[0]:g} to {xs[-1]:g} V")
            found.append([float(np.interp(vgs, xs, values)) for values in ratios])
        return [_blend("gds_ratio", a, b, weight) for a, b in zip(*found)]

    def _held(self, l_um, id_w, vds):
        """VGS, gm/ID and gm/gds at vds of a device that keeps the current density id_w."""
        shorter, longer, weight = self._bracket(l_um)
        found = []
        for length in (shorter, longer):
            xs, ratios = self._ratios(length, vds)
            # the drain grid can stop short of the supply, and its ratios are not carried beyond it
            inside = self.curves[length].data["vgs_v"] <= xs[-1] + 1e-9
            data = {column: values[inside] for column, values in self.curves[length].data.items()}
            current = np.interp(data["vgs_v"], xs, ratios[0]) * data["id_w"]
            gm_id = data["gm_id"] * np.interp(data["vgs_v"], xs, ratios[1] / ratios[0])
            gds_id = data["gm_id"] / data["gm_gds"] * np.interp(data["vgs_v"], xs, ratios[2] / ratios[0])
            first = len(current) - 1
            while first > 0 and current[first - 1] < current[first]:
                first -= 1
            along = np.log(current[first:])
            target = math.log(id_w)
            if not along[0] <= target <= along[-1]:
                raise GmidError(f"{self._where()}: id_w = {id_w:g} is outside the table at VDS = {vds:g} V")
            found.append((float(np.interp(target, along, data["vgs_v"][first:])),
                          float(np.interp(target, along, gm_id[first:])),
                          float(np.exp(np.interp(target, along, np.log(gds_id[first:]))))))
        vgs = _blend("vgs_v", found[0][0], found[1][0], weight)
        gm_id = _blend("gm_id", found[0][1], found[1][1], weight)
        gds_id = _blend("gm_gds", found[0][2], found[1][2], weight)
        return vgs, gm_id, gm_id / gds_id

    def device_at(self, l_um, w_um, id_ua, vsb=0.0, vds=None):
        """Small-signal figures of one device of width w_um carrying id_ua, at vds if given."""
        point = self.lookup(l_um, id_w=id_ua / w_um)
        found = operating(point, w_um, id_ua)
        if vds is not None:
            # the ratios hold VGS, so the gate is moved until the current at vds is id_ua again
            found["vgs_v"], gm_id, gm_gds = self._held(l_um, id_ua / w_um, vds)
            found["gm"] = gm_id * id_ua * 1e-6
            found["gds"] = found["gm"] / gm_gds
            found["vds_v"] = vds
        if vsb:
            shift = self.vth_shift(l_um, vsb)
            found["vgs_v"] += shift
            found["vth_v"] += shift
        found["vsb_v"] = vsb
        return found


def _blend(column, below, above, weight):
    if column in LOGARITHMIC and below > 0 and above > 0:
        return math.exp((1 - weight) * math.log(below) + weight * math.log(above))
    return (1 - weight) * below + weight * above


def sibling(path, part):
    path = Path(path)
    return path.with_name(f"{path.stem}_{part}.csv")


def operating(point, w_um, id_ua):
    id_a = id_ua * 1e-6
    gm = point["gm_id"] * id_a
    sth = point["sth_w"] * w_um
    sfl = point["sfl_w"] * w_um
    return {
        "w_um": w_um, "l_um": point["l_um"], "id_ua": id_ua, "vgs_v": point["vgs_v"],
        "vth_v": point["vth_v"], "vdsat_v": point["vdsat_v"], "gm_id": point["gm_id"],
        "gm": gm, "gds": gm / point["gm_gds"], "cgg": (point["cgg_w"] * w_um + point["cgg_0"]) * 1e-15,
        "cgd": (point["cgd_w"] * w_um + point["cgd_0"]) * 1e-15, "ft_hz": point["ft_ghz"] * 1e9,
        "sth": sth, "sfl": sfl,
        # input-referred gate noise at 1 MHz, V^2/Hz
        "svg": (sth + sfl) / gm**2,
        "svg_thermal": sth / gm**2,
        "svg_flicker": sfl / gm**2,
    }


def read_table(path, columns=COLUMNS, key=1):
    """Rows of a table by length, every field a finite number, in rising order of the key columns."""
    path = Path(path)
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise GmidError(f"{path}: can't be read: {error.strerror}") from None
    if not lines or tuple(lines[0]) != columns:
        raise GmidError(f"{path}: the first line must be {','.join(columns)}")

    by_length = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise GmidError(f"{path}: line {number}: {len(fields)} fields, not {len(columns)}")
        row = {column: _number(field, f"{path}: line {number}: {column}")
               for column, field in zip(columns, fields)}
        by_length.setdefault(row["l_um"], []).append(row)
    if not by_length:
        raise GmidError(f"{path}: holds no points")
    names = columns[1:1 + key]
    for l_um, rows in by_length.items():
        order = [tuple(row[name] for name in names) for row in rows]
        if any(b <= a for a, b in zip(order, order[1:])):
            raise GmidError(f"{path}: {', '.join(names)} out of order at L = {l_um:g} um")
    return by_length


def load(folder="build/gmid", corners=None):
    """Every table named in the index, checked against the corners of the spec when given."""
    folder = Path(folder)
    index_path = folder / "index.yaml"
    try:
        index = yaml.safe_load(index_path.read_text())
    except OSError as error:
        raise GmidError(f"{index_path}: can't be read: {error.strerror}; run make gmid") from None
    except yaml.YAMLError as error:
        raise GmidError(f"{index_path}: not valid YAML: {error}") from None
    if not isinstance(index, dict) or not isinstance(index.get("tables"), dict):
        raise GmidError(f"{index_path}: no tables")

    if corners is not None:
        swept = index.get("corners") or {}
        for corner in corners:
            found = swept.get(corner["name"])
            if found is None:
                raise GmidError(f"{index_path}: corner {corner['name']} was not swept; run make gmid")
            for key in ("process", "vdd", "temp"):
                if found.get(key) != corner[key]:
                    raise GmidError(f"{index_path}: corner {corner['name']} was swept at {key} "
                                    f"{found.get(key)!r}, the spec has {corner[key]!r}; run make gmid")

    tables = {}
    for device, by_corner in index["tables"].items():
        for corner_name, relative in by_corner.items():
            tables[(device, corner_name)] = Table(folder / relative, device, corner_name)
    return tables
