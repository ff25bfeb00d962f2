"""Noise of the amp_noise testbench by group of devices, referred to the input.

The deck prints every contributor of its .noise run into a file in its run folder, and this
script, run by signoff after the deck, sums them by group and prints each group as a figure.
"""

import math
import os
import re
import sys
from pathlib import Path

PARTS = "noise_parts.txt"
LINE = re.compile(r"^(\S+(?: \S+)*?) = (\S+)$")

# by instance path, the first match wins
GROUPS = (
    ("bias", r"\.xbias\."),
    ("pair", r"\.xota\.xpair\."),
    ("load", r"\.xota\.xm[mx]\."),
    ("stage2", r"\.xota\.xms\."),
    ("sink", r"\.xota\.xmk\."),
    ("tail", r"\.xota\.xmt\."),
    ("rz", r"\.xota\.xrz\."),
    ("rb", r"\.xrb\d+\."),
    ("rf", r"\.xrf\."),
    ("header", r"\.xheader\."),
    ("switches", r"\.x(rstp|rstn|reset|pull)"),
    ("capacitors", r"\.x(cin|c1|c2|ota\.xcc)\."),
)


class NoiseError(Exception):
    pass


def read(path):
    """The vectors of the noise plot by name, each a single number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseError(f"{path}: line {number}: {line.strip()!r} is not written as name = number")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseError(f"{path}: line {number}: {line.strip()!r} is no number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: line {number}: {line.strip()!r} is not finite")
        found[match[1]] = value
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in found:
            raise NoiseError(f"{path}: no {name}")
    return found


def devices(vectors):
    """Each device's total output noise (V/rtHz), leaving out the parts that ngspice lists under it."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = set(names)
    return {name.removeprefix("onoise_"): vectors[name] for name in names
            if not any(name.startswith(other + "_") or name.startswith(other + " ")
                       for other in totals if other != name)}


def groups(vectors):
    """Input-referred density (nV/rtHz) of every group that has a device, and of the rest as other."""
    referred = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
    power = {}
    for device, density in devices(vectors).items():
        group = next((label for label, pattern in GROUPS if re.search(pattern, device)), "other")
        power[group] = power.get(group, 0.0) + density**2
    return {group: math.sqrt(value) * referred * 1e9 for group, value in power.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = groups(read(folder / PARTS))
    except NoiseError as error:
        print(f"noise_groups: {error}", file=sys.stderr)
        return 1
    for label, _ in GROUPS + (("other", None),):
        if label in found:
            print(f"noise_{label}_nv = {found[label]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
