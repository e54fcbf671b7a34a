"""SPICE templates of every cell."""

from pathlib import Path

import jinja2

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def render(kit, template, **values):
    """Render TEMPLATE.spice.j2 with the given values, sizes in um written as KIT's models take them."""
    return _environment.get_template(f"{template}.spice.j2").render(um=kit.MICRON, **values)
