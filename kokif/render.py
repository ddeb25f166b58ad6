"""Netlist rendering"""

from pathlib import Path

import jinja2

from . import sizing as sizing_file


class RenderError(Exception):
    pass


class MissingDevice(RenderError):
    pass


class Devices(dict):
    """A cell's devices, read by the templates as d.NAME."""

    def __init__(self, found, cell, where):
        super().__init__(found)
        self.cell, self.where = cell, where

    # Raise our own error here, because Jinja2 turns an AttributeError into an undefined value whose message names neither the file nor the cell
    def __getattr__(self, name):
        if name.startswith("__") or name in ("cell", "where"):
            raise AttributeError(name)
        if name in self:
            return self[name]
        raise MissingDevice(f"{self.where}: cell {self.cell} needs device {name}, which [{self.cell}.devices] does not give")


def um(value):
    return f"{value:g}u"


def environment(folder):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def _render(folder, template, what, values):
    try:
        return environment(folder).get_template(template).render(**values)
    except jinja2.TemplateNotFound:
        raise RenderError(f"{what}: no template {template} in {folder}") from None
    except jinja2.TemplateSyntaxError as error:
        raise RenderError(f"{what}: {template} line {error.lineno}: {error.message}") from None
    except jinja2.UndefinedError as error:
        raise RenderError(f"{what}: {template} reads a value that is not given ({error.message})") from None


def cell_text(block_folder, tables, cell, generated, where="sizing"):
    """Render one cell template of a block from sizing tables."""
    # Cells that only place other cells, such as the modulator, have no devices of their own
    found = sizing_file.devices(tables, cell, where) if "devices" in tables.get(cell, {}) else {}
    values = {"d": Devices(found, cell, where), "sizing": tables.get(cell, {}), "generated": generated}
    return _render(Path(block_folder) / "templates", f"{cell}.spice.j2", f"{where}: cell {cell}", values)


def render_cell(block_folder, sizing_path, cell, generated):
    """Render one cell template of a block with the devices of its sizing file."""
    return cell_text(block_folder, sizing_file.read(sizing_path), cell, generated, str(sizing_path))


def bench_text(block_folder, template, where="sizing", **values):
    return _render(Path(block_folder) / "templates", template, f"{where}: bench", values)
