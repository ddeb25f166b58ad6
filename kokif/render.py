"""Netlist rendering"""

from pathlib import Path

import jinja2

from . import sizing as sizing_file


def um(value):
    return f"{value:g}u"


def environment(folder):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def render_cell(block_folder, sizing_path, cell, generated):
    """Render one cell template of a block with the devices of its sizing."""
    block_folder, sizing_path = Path(block_folder), Path(sizing_path)
    sizing = sizing_file.read(sizing_path)
    found = sizing_file.devices(sizing, cell, str(sizing_path))
    template = environment(block_folder / "templates").get_template(f"{cell}.spice.j2")
    return template.render(d=found, sizing=sizing.get(cell, {}), generated=generated)
