"""SPICE subcircuits of the cells, rendered from Jinja2 templates."""

from pathlib import Path

import jinja2

_ENV = jinja2.Environment(
    loader=jinja2.PackageLoader("gomsa.netlist", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(cell, context):
    return _ENV.get_template(f"{cell}.spice.j2").render(**context)


def write(cell, context, folder):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, context))
    return path
