import math
import shutil
from pathlib import Path

import jinja2

from dinar import cells as cell_list

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    found = jinja2.Environment(
        loader=jinja2.FileSystemLoader([TEMPLATES, cell_list.FOLDER]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    # a testbench that sizes a source from a spectrum needs the sine
    found.filters["sin"] = math.sin
    return found


def render(template, target, **values):
    text = environment().get_template(template).render(**values)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def _name(template):
    return Path(template).name.removesuffix(".j2")


def cell(name, sizes, build):
    """Netlist, layout script and testbenches of one cell, from build/sizes.yaml."""
    build = Path(build)
    netlist, layout, benches = cell_list.templates(name)
    written = [render(netlist, build / "cells" / f"{name}.spice", sizes=sizes)]
    if layout is not None:
        helpers = build / "layout" / cell_list.MAGIC_HELPERS
        helpers.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(cell_list.FOLDER / cell_list.MAGIC_HELPERS, helpers)
        written.append(render(layout, build / "layout" / f"{name}.tcl", sizes=sizes))
    for bench in benches:
        written.append(render(bench, build / "benches" / _name(bench), sizes=sizes))
    return written


def everything(sizes, build, names=None):
    written = []
    for name in names or cell_list.CELLS:
        written += cell(name, sizes, build)
    return written
