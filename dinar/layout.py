from pathlib import Path

from dinar.render import render


def scripts(sizes, build):
    build = Path(build)
    return [render("layout/input_pair.tcl.j2", build / "layout" / "input_pair.tcl", pair=sizes["input_pair"])]
