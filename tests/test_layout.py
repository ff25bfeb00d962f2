import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from dinar import render, size
from dinar.checks import guard_ring

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def draw(tmp_path, start):
    pair = size.input_pair(start)
    script = render.cell("input_pair", {"input_pair": pair}, tmp_path)[1]
    (tmp_path / "gds").mkdir()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                         cwd=script.parent, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return pair, tmp_path / "gds" / "input_pair.gds"


@pytest.mark.parametrize("start", [
    {"w_um": 240, "l_um": 1.0, "finger_um": 5, "rows": 2, "id_ua": 400, "vcm_v": 0.55},
    {"w_um": 320, "l_um": 0.35, "finger_um": 10, "rows": 4, "id_ua": 400, "vcm_v": 0.55},
])
def test_other_sizes_draw(tmp_path, start):
    pair, gds = draw(tmp_path, start)

    result = guard_ring.check(gds)
    assert result.passed, result.messages

    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.cell("input_pair")
    gates = db.Region(top.begin_shapes_rec(drawn.layer(5, 0))) & db.Region(top.begin_shapes_rec(drawn.layer(1, 0)))
    assert gates.merged().count() == 2 * pair["fingers"] + pair["dummy_fingers"]

    labels = {text.string for text in db.Texts(top.begin_shapes_rec(drawn.layer(8, 25)))}
    labels |= {text.string for text in db.Texts(top.begin_shapes_rec(drawn.layer(30, 25)))}
    assert {"inp", "inn", "dp", "dn", "tail", "vss"} <= labels
