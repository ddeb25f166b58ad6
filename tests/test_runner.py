"""Kit set-up and batch ngspice runs"""

import os
from pathlib import Path

import pytest

from kokif import ngspice, pdk, spec

ROOT = Path(__file__).resolve().parents[1]
TT = spec.load(ROOT / "signoff" / "modulator.limits.toml").corner("tt")


def test_wrong_kit_name_fails():
    with pytest.raises(pdk.PdkError, match="nokit"):
        pdk.header(TT, "nokit")


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="spiceinit"):
        pdk.kit_folder()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.RunError, match="not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path / "run", ["x"])


def test_header_names_corner_sections():
    ss = spec.load(ROOT / "signoff" / "modulator.limits.toml").corner("ss")
    text = pdk.header(ss)
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text and ".temp 85" in text and "vdd=1.14" in text
    assert "mos_ss_mismatch" not in text and "res_wcs_mismatch" not in text


def test_seeded_header_draws_every_mismatch():
    ss = spec.load(ROOT / "signoff" / "modulator.limits.toml").corner("ss")
    text = pdk.header(ss, seed=3)
    print(text)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "seed=3"):
        assert section in text
    assert "res_typ_mismatch" in pdk.header(TT, mismatch=True)


def deck(body):
    return f"* runner test\n{pdk.header(TT)}\nV1 a 0 {{vdd}}\nR1 a 0 1k\n.control\nset num_threads=1\nop\n{body}\n.endc\n.end\n"


def test_figures_are_read(tmp_path):
    values = ngspice.run(deck("let supply_ma = -i(V1) * 1e3\nprint supply_ma\nprint supply_ma"), tmp_path / "run", ["supply_ma"])
    print(values)
    assert values["supply_ma"] == pytest.approx([1.2, 1.2])
    assert (tmp_path / "run" / ".spiceinit").is_file() and (tmp_path / "run" / "run.log").is_file()


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ngspice.RunError, match="no value printed for gain_db") as error:
        ngspice.run(deck("let supply_ma = 1\nprint supply_ma"), tmp_path / "run", ["supply_ma", "gain_db"])
    assert "run.log" in str(error.value)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(ngspice.RunError):
        ngspice.run(deck("print v(nowhere)"), tmp_path / "run", ["supply_ma"])


def test_unparsed_figure_line_fails():
    with pytest.raises(ngspice.RunError, match="does not hold a number"):
        ngspice.parse("supply_ma = nan\n", ["supply_ma"])
    with pytest.raises(ngspice.RunError, match="does not hold a number"):
        ngspice.parse("supply_ma = high\n", ["supply_ma"])


def test_other_lines_are_ignored():
    assert ngspice.parse("No. of Data Rows : 1\nsupply_ma = 1.5e+00\nother = x\n", ["supply_ma"]) == {"supply_ma": [1.5]}


@pytest.mark.parametrize("line", [".nodeset v(nowhere)=0.5", ".ic v(nowhere)=0.5"])
def test_state_on_a_missing_node_fails(tmp_path, line):
    text = deck("let supply_ma = -i(V1) * 1e3\nprint supply_ma").replace(".control", f"{line}\n.control")
    with pytest.raises(ngspice.RunError, match="on non-existent node - nowhere"):
        ngspice.run(text, tmp_path / "run", ["supply_ma"])
    print(f"{line} on a missing node fails the run")
