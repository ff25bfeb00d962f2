# ngspice in batch mode, one thread per run, with the kit's .spiceinit beside the deck

import os
import shutil
import subprocess
from pathlib import Path

SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"


class NgspiceError(Exception):
    pass


def environment():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def run(folder, deck="deck.sp", log="run.log"):
    """Runs deck in folder and returns what ngspice printed, which is also kept in log."""
    folder = Path(folder)
    env = environment()
    shutil.copy(Path(env["PDK_ROOT"]) / SPICEINIT, folder / ".spiceinit")
    with open(folder / log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise NgspiceError(f"{folder / log}: ngspice exited with {result.returncode}\n{text[-2000:]}")
    for line in text.splitlines():
        if line.lower().lstrip().startswith("error"):
            raise NgspiceError(f"{folder / log}: {line.strip()}\n{text[-2000:]}")
    return text
