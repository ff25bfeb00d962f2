# This script generated wave.txt, final.txt, sweep.txt and schedule.txt beside it: a start-up run
# with the bus noise off, on the extracted cells at ss_hot
#
# Run from the project's root after make, pinned to a core as every simulation is:
#   taskset -c N python3 tests/cases/startup/noiseless/record.py

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[4]
HERE = Path(__file__).resolve().parent
DECK = ROOT / "build" / "benches" / "amp_startup.sp"
WORK = ROOT / "build" / "record_noiseless"
BENCH = "amp_startup_noiseless"
CORNER = "ss_hot"

CONFIG = f'''include = "signoff/readout.toml"

[[bench]]
name = "{BENCH}"
deck = "{(WORK / "amp_startup.sp").relative_to(ROOT)}"
post = "python3 -m dinar.startup"
minutes = 30
'''


def main():
    if not DECK.exists():
        sys.exit(f"{DECK} is missing; run make")
    WORK.mkdir(parents=True, exist_ok=True)

    # the testbench as rendered, with every noise source's sigma at zero
    deck, count = re.subn(r"trrandom\(2 (\S+) 0 \S+ 0\)", r"trrandom(2 \1 0 0 0)", DECK.read_text())
    if count != 4:
        sys.exit(f"{DECK}: {count} trrandom sources, where the testbench has 4")
    (WORK / "amp_startup.sp").write_text(deck)
    (WORK / "noiseless.toml").write_text(CONFIG)
    out = WORK / "signoff"
    subprocess.run(["signoff", "sim", str((WORK / "noiseless.toml").relative_to(ROOT)), BENCH,
                    "--corner", CORNER, "--out", str(out.relative_to(ROOT))], cwd=ROOT, check=True)
    run = out / "spec" / BENCH / CORNER

    # time in ns, pd and the outputs in V, each breakpoint once, with its later value as the fits take it
    data = np.loadtxt(run / "startup_wave.txt")
    kept = np.append(np.diff(data[:, 0]) > 0, True)
    rows = data[kept]
    table = np.column_stack([rows[:, 0] * 1e9, rows[:, 1], rows[:, 3], rows[:, 5], rows[:, 7], rows[:, 9]])
    np.savetxt(HERE / "wave.txt", table, fmt=["%.3f", "%.3f"] + ["%.7f"] * 4,
               header=f"written by record.py from amp_startup at {CORNER} with the bus noise off: "
                      "time (ns), pd, out0 to out3 (V)")
    for name in ("startup_final.txt", "startup_sweep.txt", "startup_schedule.txt"):
        (HERE / name.removeprefix("startup_")).write_text((run / name).read_text())
    print((run / "post.log").read_text())


if __name__ == "__main__":
    main()
