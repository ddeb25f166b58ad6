"""Logic state at the operating points of the benches"""

import dataclasses
import re
from pathlib import Path

import pytest

from kokif import block as block_file, evaluate, ngspice, pdk, sizing, spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = spec.load(ROOT / "signoff" / "modulator.limits.toml")
CORNERS = [LIMITS.corner(name) for name in ("tt", "ss", "ff")]

# Every spike_at_op that a deck prints, in order, with the switch state intended there. The switch
# is open where RSTN is high for a dc sweep, and closed at the initial point of a transient, where
# RSTN is low and clears the flip-flop.
HAND = {
    "ota_dc": ["open"],
    "spike_rate": ["open", "closed", "closed"],
    "power": ["open", "closed", "closed"],
    "comparator": ["closed"],
    "comparator_fast": ["closed"],
    "offset": ["closed"],
    "logic": ["closed"],
}
TEMPLATES = {
    "ota_dc": ["open"],
    "spike_rate": ["open", "closed", "closed"],
    "power": ["open", "closed", "closed"],
    "comparator": ["closed"],
    "comparator_fast": ["closed"],
    "offset": ["closed"],
}

# Transients that only the figures need, cut short in the probe copies
SHORTER = {
    "spike_rate": ("0.1n $&finish", "0.1n 1n"),
    "power": ("0.1n $&finish", "0.1n 1n"),
    "comparator": ("tran 10p 200n", "tran 10p 1n"),
    "comparator_fast": ("tran 5p 125n", "tran 5p 1n"),
    "logic": ("tran 0.1n 1000n", "tran 0.1n 1n"),
}
TEMPLATE_SHORTER = {
    "spike_rate": ("0.1n $&stop_time", "0.1n 1n"),
    "power": ("0.1n $&stop_time", "0.1n 1n"),
    "comparator": ("tran 10p 2e-07", "tran 10p 1n"),
    "comparator_fast": ("tran 5p 125n", "tran 5p 1n"),
    "offset": ("tran 50p 1.7e-07", "tran 50p 1n"),
}


# Where a hand bench takes the corner's header. A bench must not set vdd itself: a later .param
# overrides the corner's supply, so that every signoff run was at 1.2 V until this was found.
HEADER_LINE = "\n* vdd comes from the corner: signoff and the tests put the corner's header here\n"


def hand_deck(name, corner):
    """A hand bench with the corner's models and conditions, reading the committed cells."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert text.count(HEADER_LINE) == 1, f"benches/{name}.sp has no line where the corner's header goes"
    assert not re.search(r"^\.param\s+vdd\s*=", text, re.M), "a hand bench sets vdd, which overrides the corner's supply"
    text = text.replace(HEADER_LINE, "\n" + pdk.header(corner))
    return text.replace(".include ../cells/", f".include {ROOT / 'cells'}/")


def template_deck(name, corner):
    block = block_file.load(ROOT / "blocks" / "modulator")
    point = (("vin", "150m"),) if name == "spike_rate" else ()
    return evaluate.deck(block, sizing.read(block.sizing), corner.name, name, point, 0)


def probe(text, enable, shorter):
    """The deck up to its last spike_at_op, printing the switch enable beside each SPIKE value."""
    if shorter:
        assert text.count(shorter[0]) == 1, f"the probe expects one '{shorter[0]}' in the deck"
        text = text.replace(*shorter)
    lines = text.splitlines()
    prints = [index for index, line in enumerate(lines) if line.strip() == "print spike_at_op"]
    assert prints, "the deck prints no spike_at_op"
    out = []
    for index, line in enumerate(lines):
        out.append(line)
        if line.strip().startswith("let spike_at_op ="):
            assert "v(spike)" in line
            out.append(line.replace("spike_at_op", "enable_at_op").replace("v(spike)", f"v({enable})"))
        if line.strip() == "print spike_at_op":
            out.append(line.replace("spike_at_op", "enable_at_op"))
            if index == prints[-1]:
                out.append("quit")
    return "\n".join(out) + "\n"


def check(values, intended, corner, label):
    spike, enable = values["spike_at_op"], values["enable_at_op"]
    print(f"{label} at {corner.name}: spike_at_op = {', '.join(f'{value:.3g}' for value in spike)}; "
          f"enable_at_op = {', '.join(f'{value:.3g}' for value in enable)}")
    assert len(spike) == len(intended), f"{label} printed {len(spike)} spike_at_op, the test expects {len(intended)}"
    for level, switch, wanted in zip(spike, enable, intended):
        assert level < 0.1 * corner.vdd, f"{label}: SPIKE is {level:.3g} V at the operating point"
        if wanted == "open":
            assert switch < 0.1 * corner.vdd, f"{label}: the reset switch is closed at the operating point"
        else:
            assert switch > 0.9 * corner.vdd, f"{label}: the reset switch is open at the operating point"


@pytest.mark.sim
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", HAND)
def test_hand_bench_state(name, corner, tmp_path):
    enable = "xgate.en" if name == "logic" else "xdut.xreset.en"
    text = probe(hand_deck(name, corner), enable, SHORTER.get(name))
    values = ngspice.run(text, tmp_path / f"{name}-{corner.name}", ["spike_at_op", "enable_at_op"])
    check(values, HAND[name], corner, f"benches/{name}.sp")


@pytest.mark.sim
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", TEMPLATES)
def test_template_state(name, corner, tmp_path):
    text = probe(template_deck(name, corner), "xmodulator.xreset.en", TEMPLATE_SHORTER.get(name))
    values = ngspice.run(text, tmp_path / f"{name}-{corner.name}", ["spike_at_op", "enable_at_op"])
    check(values, TEMPLATES[name], corner, f"{name}.sp.j2")


@pytest.mark.sim
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_zero_current_is_open_switch(corner, tmp_path):
    """The bench's zero-input current is the open switch's, and a closed switch would move it."""
    anchor = "\nXDUT "
    text = hand_deck("ota_dc", corner)
    assert text.count(anchor) == 1
    wanted = ["zero_current_signed_pa", "gm0_ns"]
    figures = {}
    # Hold the flip-flop's master node through 1 kOhm, which only the schematic netlist has
    for state, rail in [("bench", None), ("open", "0"), ("closed", "vddd")]:
        held = text if rail is None else text.replace(anchor, f"\nRSTATE xdut.xff.ma {rail} 1k{anchor}")
        figures[state] = ngspice.run(held, tmp_path / state, wanted)
        print(f"ota_dc at {corner.name}, {state}: zero_current_signed_pa = "
              + ", ".join(f"{value:.3g}" for value in figures[state]["zero_current_signed_pa"])
              + "; gm0_ns = " + ", ".join(f"{value:.5g}" for value in figures[state]["gm0_ns"]))
    for bench, opened in zip(figures["bench"]["zero_current_signed_pa"], figures["open"]["zero_current_signed_pa"]):
        assert abs(bench - opened) < 0.05


# Levels from the corner and the conditions
CLOCKED = ("spike_rate", "power", "comparator", "offset")
LITERAL = re.compile(r"(?<![\w.])(?:0\.6|0\.665|65m|0\.065|1\.2|100n|50n|10meg|1e\+07)(?![\w.])")


@pytest.mark.parametrize("name", TEMPLATES)
def test_template_levels_follow_the_conditions(name):
    modulator = block_file.load(ROOT / "blocks" / "modulator")
    changed = dataclasses.replace(modulator, conditions={"vrst": 0.55, "vref": 0.07, "clock_hz": 5e6})
    tables = sizing.read(modulator.sizing)
    point = next(point for corner, bench, point, seed in evaluate.plan(modulator) if bench == name)
    text = evaluate.deck(changed, tables, "ss", name, point, 0)
    bench = text[text.rindex(".ends"):]
    print(f"{name}: {sorted(set(LITERAL.findall(bench))) or 'no literal level'}")
    assert not LITERAL.findall(bench)
    assert "0.55" in bench and "0.07" in bench
    if name in CLOCKED:
        assert "2e-07" in bench


def test_literal_level_is_found():
    assert LITERAL.findall("Vthreshold vth 0 0.665\nVclock clk 0 pulse(0 1.2 50n)") == ["0.665", "1.2", "50n"]
    assert not LITERAL.findall("Vthreshold vth 0 {vrst + vref}\nVclock clk 0 pulse(0 {vdd} 1e-07 0.65)")
