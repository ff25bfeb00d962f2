from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template, target, **values):
    text = environment().get_template(template).render(**values)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def cells(sizes, build):
    build = Path(build)
    return [render("cells/input_pair.spice.j2", build / "cells" / "input_pair.spice", pair=sizes["input_pair"])]


def benches(sizes, build):
    build = Path(build)
    written = []
    for template in sorted((TEMPLATES / "benches").glob("*.sp.j2")):
        name = template.name.removesuffix(".j2")
        written.append(render(f"benches/{template.name}", build / "benches" / name, pair=sizes["input_pair"]))
    return written
