"""SPICE subcircuits of the cells, rendered from Jinja2 templates."""

from pathlib import Path

from gomsa.templates import environment

_ENV = environment("gomsa.netlist")


def render(cell, context):
    return _ENV.get_template(f"{cell}.spice.j2").render(**context)


def write(cell, context, folder):
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, context))
    return path
