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


def cell_text(block_folder, tables, cell, generated, where="sizing"):
    """Render one cell template of a block from sizing tables."""
    # Cells that only place other cells, such as the modulator, have no devices of their own
    found = sizing_file.devices(tables, cell, where) if "devices" in tables.get(cell, {}) else {}
    template = environment(Path(block_folder) / "templates").get_template(f"{cell}.spice.j2")
    return template.render(d=found, sizing=tables.get(cell, {}), generated=generated)


def render_cell(block_folder, sizing_path, cell, generated):
    """Render one cell template of a block with the devices of its sizing file."""
    return cell_text(block_folder, sizing_file.read(sizing_path), cell, generated, str(sizing_path))


def bench_text(block_folder, template, **values):
    return environment(Path(block_folder) / "templates").get_template(template).render(**values)
