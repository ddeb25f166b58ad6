"""MOS lengths within the model's fitted range"""

from pathlib import Path

import pytest

from kokif import netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMIT_UM = sizing.MAX_MOS_LENGTH_UM


def sizing_lengths(path):
    tables = sizing.read(path)
    return {cell: sizing.devices(tables, cell, str(path)) for cell in tables if isinstance(tables[cell], dict) and "devices" in tables[cell]}


def test_committed_sizing_within_limit():
    cells = sizing_lengths(ROOT / "blocks" / "modulator" / "sizing.toml")
    assert cells, "no cell with devices in the sizing"
    for cell, found in cells.items():
        print(f"sizing {cell}: {len(found)} roles, longest MOS L {max((d.l for d in found.values() if d.is_mos), default=0):g} um")
        assert sizing.long_devices(found) == []


@pytest.mark.parametrize("path", sorted((ROOT / "cells").glob("*.spice")), ids=lambda path: path.name)
def test_rendered_cells_within_limit(path):
    text = path.read_text()
    lengths = netlist.mos_lengths(text, path.name)
    named = sum(1 for line in netlist.logical_lines(text) if any(model in line.split() for model in netlist.MOS_MODELS))
    assert len(lengths) == named, f"{path.name}: {named} lines name a MOS model, {len(lengths)} were read"
    print(f"{path.name}: {len(lengths)} MOS devices, longest L {max((l for _, l in lengths), default=0):g} um")
    assert [name for name, length in lengths if length > LIMIT_UM + 1e-9] == []


def test_sizing_just_past_limit_is_flagged():
    found = sizing_lengths(CASES / "sizing_long_mirror.toml")["ota"]
    assert [device.role for device in sizing.long_devices(found)] == ["pmirror"]


def test_netlist_just_past_limit_is_flagged():
    lengths = dict(netlist.mos_lengths((CASES / "ota_long_mirror.spice").read_text()))
    assert lengths["XMPA1"] == pytest.approx(10.01)
    assert lengths["XMPA2"] == pytest.approx(10.0)
    assert [name for name, length in lengths.items() if length > LIMIT_UM + 1e-9] == ["XMPA1"]


@pytest.mark.parametrize("name", ["sizing_garbled.toml", "absent.toml"])
def test_garbled_or_missing_sizing_fails(name):
    with pytest.raises(sizing.SizingError):
        sizing.read(CASES / name)


@pytest.mark.parametrize("name", ["ota_garbled_length.spice", "ota_missing_length.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(netlist.NetlistError):
        netlist.mos_lengths((CASES / name).read_text(), name)


def test_sizing_with_bad_value_fails():
    tables = {"ota": {"devices": {"input": {"type": "nmos", "w": 2.0, "l": "4u"}}}}
    with pytest.raises(sizing.SizingError):
        sizing.devices(tables, "ota")
