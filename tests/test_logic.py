"""Reset logic bench at the corners and crossings"""

import re
from pathlib import Path

import pytest

from kokif import ngspice, pdk, spec

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.sp"
LIMITS = spec.load(ROOT / "signoff" / "modulator.limits.toml")
CROSSINGS = {
    "ss_cold": spec.Corner("ss_cold", "ss", 1.14, -20, "wcs", "wcs"),
    "ff_hot_low": spec.Corner("ff_hot_low", "ff", 1.14, 85, "bcs", "bcs"),
}
FIGURES = ["logic_errors", "clock_to_spike_ns", "spike_width_ns", "reset_tau_ns", "reset_residual_mv",
           "injection_mv", "leak_pa", "supply_ua"]
TAU_LIMIT_NS = 7.7


# Where a hand bench takes the corner's header. A bench must not set vdd itself: a later .param
# overrides the corner's supply, so that every signoff run was at 1.2 V until this was found.
HEADER_LINE = "\n* vdd comes from the corner: signoff and the tests put the corner's header here\n"


def deck(corner):
    """The bench with the corner's models and conditions, reading the committed cells."""
    text = BENCH.read_text()
    assert text.count(HEADER_LINE) == 1, "benches/logic.sp has no line where the corner's header goes"
    assert not re.search(r"^\.param\s+vdd\s*=", text, re.M), "a hand bench sets vdd, which overrides the corner's supply"
    text = text.replace(HEADER_LINE, "\n" + pdk.header(corner))
    return text.replace(".include ../cells/", f".include {ROOT / 'cells'}/")


@pytest.mark.sim
@pytest.mark.parametrize("corner", [*LIMITS.corners, *CROSSINGS.values()], ids=lambda corner: corner.name)
def test_logic_bench(corner, tmp_path):
    values = ngspice.run(deck(corner), tmp_path / corner.name, FIGURES)
    print(f"logic at {corner.name}: " + ", ".join(f"{figure} = {values[figure][0]:.4g}" for figure in FIGURES))
    assert values["logic_errors"] == [0]
    assert max(values["reset_tau_ns"]) <= TAU_LIMIT_NS


@pytest.mark.sim
@pytest.mark.parametrize("corner", [LIMITS.corner("tt"), CROSSINGS["ff_hot_low"]], ids=lambda corner: corner.name)
def test_supply_keeps_to_settled_state(corner, tmp_path):
    """The supply figure is the same whether the latch starts reset, set or at its metastable point."""
    start = ".ic v(decision)=0 v(decisionn)={vdd}\n"
    text = deck(corner)
    assert text.count(start) == 1, "benches/logic.sp no longer starts the latch with this .ic line"
    starts = {"reset": start, "set": ".ic v(decision)={vdd} v(decisionn)=0\n", "free": ""}
    supplies = {}
    for name, line in starts.items():
        values = ngspice.run(text.replace(start, line), tmp_path / name, ["supply_ua", "logic_errors"])
        supplies[name] = values["supply_ua"][0]
        print(f"logic at {corner.name}, latch started {name}: supply_ua = {supplies[name]:.4g}")
        assert values["logic_errors"] == [0]
    for name, supply in supplies.items():
        assert supply == pytest.approx(supplies["reset"], rel=0.01), f"supply_ua moves with the latch started {name}"


@pytest.mark.sim
def test_garbled_logic_errors_fails(tmp_path):
    text = deck(LIMITS.corner("tt"))
    assert "print logic_errors\n" in text
    text = text.replace("print logic_errors\n", "echo logic_errors = none\n")
    with pytest.raises(ngspice.RunError, match="does not hold a number for logic_errors"):
        ngspice.run(text, tmp_path / "garbled", FIGURES)
    print("a garbled logic_errors line fails the run")
