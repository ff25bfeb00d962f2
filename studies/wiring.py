# Reruns a sign-off run of a testbench with the wiring capacitors of chosen nets taken out

import argparse
import re
import shutil
import sys
from pathlib import Path

from dinar import ngspice

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "readout" / "spec"
OUT = ROOT / "build" / "studies" / "wiring"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def without(cells, nets):
    """The cells' netlist with every wiring capacitor (a C line) that touches one of nets left out."""
    kept, dropped = [], 0
    for line in cells.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and (nets == {"all"} or set(words[1:3]) & nets):
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def rerun(bench, corner, name, nets):
    source = RUNS / bench / corner
    if not (source / "run.sp").is_file():
        raise SystemExit(f"wiring: no sign-off run in {source}; run make signoff first")
    folder = OUT / bench / corner / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    cells, dropped = without((source / "cells.spice").read_text(), nets)
    (folder / "cells.spice").write_text(cells)
    printed = dict(FIGURE.findall(ngspice.run(folder, "run.sp")))
    return dropped, printed


def main():
    parser = argparse.ArgumentParser(description="a sign-off run rerun without the wiring of chosen nets")
    parser.add_argument("--bench", default="amp_ac")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--figures", default="gain_db,f3db_mhz")
    parser.add_argument("nets", nargs="*", help="groups of nets, each written a,b,c, or all for every wiring capacitor")
    args = parser.parse_args()
    shown = args.figures.split(",")
    groups = [("as signed off", set())] + [(group, set(group.split(","))) for group in args.nets]
    for name, nets in groups:
        dropped, printed = rerun(args.bench, args.corner, name.replace(",", "_").replace(" ", "_"), nets)
        values = ", ".join(f"{figure} {printed.get(figure, 'missing')}" for figure in shown)
        print(f"{name}: {dropped} capacitors out, {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
