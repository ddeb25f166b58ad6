"""OTA offset over the rotation states"""

import concurrent.futures
import dataclasses
import math
import re
from pathlib import Path

import pytest

from kokif import block, evaluate, ngspice, pdk, score, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODULATOR = block.load(ROOT / "blocks" / "modulator", ROOT)
TABLES = sizing.read(MODULATOR.sizing)
ROW = next(bound for bound in MODULATOR.search if bound.name == "ota_input_offset")

# The stand-in modulator needs only the real flip-flop and rotation divider cells
BENCH = dataclasses.replace(MODULATOR.benches["ota_offset"], cells=("dff", "rotator"))
STUB = dataclasses.replace(MODULATOR, benches={"ota_offset": BENCH}, targets=[])
STUB_CELL = (CASES / "ota_offset_stub.spice").read_text()

GM = 125e-9
# Eight unequal state currents in amperes, with a mean of zero
SPREAD = [1.0e-9, -2.0e-9, 0.5e-9, 0.3e-9, -0.1e-9, 0.2e-9, 0.7e-9, -0.6e-9]
# The header's rshunt of 10 TOhm at VMEM takes 63 fA from every state, which is 0.5 uV at 125 nS
TOLERANCE_MV = 0.002
# Offsets of +-VALUE over 20 seeds each give mean -+ 3 sigma of +-LIMIT over the 40 samples
SIGMA_FACTOR = 3 * math.sqrt(40 / 39)


def currents(vos_mv, order=range(8)):
    """The eight state currents whose mean puts the input offset at vos_mv."""
    shift = -vos_mv * 1e-3 * GM
    return [SPREAD[index] + shift for index in order]


def stub_deck(state_currents, gm=GM, corner="tt"):
    """kokif's ota_offset deck with the stand-in modulator and its OTA currents."""
    text = evaluate.deck(STUB, TABLES, corner, "ota_offset", (), 0)
    values = " ".join(f"stub_state{index}={current:.6g}" for index, current in enumerate(state_currents))
    assert text.count("\n.control\n") == 1
    return text.replace("\n.control\n", f"\n.param stub_gm={gm:g} {values}\n{STUB_CELL}\n.control\n")


def edited(text, old, new):
    assert text.count(old) == 1, f"the deck holds {text.count(old)} of {old!r}"
    return text.replace(old, new)


def run_all(decks, folder):
    """Run named decks two at a time, as kokif runs them, and return the Run of each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(evaluate.run_bench, BENCH, text, folder / name) for name, text in decks.items()}
    runs = {name: future.result() for name, future in futures.items()}
    for name, run in runs.items():
        figures = ", ".join(f"{key} = {values[0]:.6g}" for key, values in run.values.items())
        print(f"stub run {name}: {run.error or figures}")
    return runs


def verdict(pick):
    """The row scored on runs keyed as kokif's plan keys them; pick(corner, seed) gives each Run."""
    keys = evaluate.plan(STUB)
    assert len(keys) == 120 and {key[1] for key in keys} == {"ota_offset"}
    runs = {key: pick(key[0], key[3]) for key in keys}
    outcome = score.score_bound(ROW, runs, MODULATOR.spec)
    worst = outcome.worst
    print(f"{ROW.name}: worst {worst.value} at {worst.corner}, margin {worst.margin:.4f} ({worst.note})")
    return outcome


# Stand-in runs, shared by the tests below
def spread_decks():
    inside, past = 1.0 - 0.02, 1.0 + 0.02
    return {
        "inside_high": stub_deck(currents(inside / SIGMA_FACTOR)),
        "inside_low": stub_deck(currents(-inside / SIGMA_FACTOR)),
        "past_high": stub_deck(currents(past / SIGMA_FACTOR)),
        "past_low": stub_deck(currents(-past / SIGMA_FACTOR)),
        "mean_past": stub_deck(currents(1.01)),
        "reversed": stub_deck(currents(inside / SIGMA_FACTOR, order=reversed(range(8)))),
        "shuffled": stub_deck(currents(inside / SIGMA_FACTOR, order=[5, 2, 7, 0, 3, 6, 1, 4])),
    }


def broken_decks():
    plain = stub_deck(currents(0.1))
    lost = plain.replace("SWT SWTN SWP SWPN SWF SWFN rotator", "SWT SWTN SWP SWPN LOST LOSTN rotator\nRLOST SWF VSS 1")
    return {
        "no_spike_flip_flop": edited(plain, "XFF VDDD VSS VSS CLK RSTN SPIKE SPIKEN dff\n", ""),
        "spike_flip_flop_renamed": edited(plain, "XFF VDDD VSS VSS CLK RSTN SPIKE SPIKEN dff\n",
                                          "XFLOP VDDD VSS VSS CLK RSTN SPIKE SPIKEN dff\n"),
        "state_lost": lost,
        "state_lost_offset_printed": edited(lost, "if wrong eq 0\n", "if 1\n"),
        "no_offset_printed": edited(plain, "  print vos_mv\n", ""),
        "garbled_offset": edited(plain, "  print vos_mv\n", '  echo "vos_mv = garbled"\n'),
        "zero_gm": stub_deck(currents(0.1), gm=0),
    }


@pytest.fixture(scope="module")
def stub_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_offset_stub")
    return run_all({**spread_decks(), **broken_decks()}, folder)


def alternate(high, low):
    return lambda corner, seed: high if seed % 2 else low


# Figure
@pytest.mark.sim
def test_stub_offset_is_minus_mean_current_over_gm(stub_runs):
    run = stub_runs["inside_high"]
    assert not run.error
    wanted = (1.0 - 0.02) / SIGMA_FACTOR
    assert run.values["vos_mv"][0] == pytest.approx(wanted, abs=TOLERANCE_MV)
    assert run.values["gm_ns"][0] == pytest.approx(GM * 1e9, rel=1e-4)
    assert run.values["spread_pa"][0] == pytest.approx(3000, abs=1)
    assert run.values["rotation_errors"] == [0]


@pytest.mark.sim
def test_state_order_does_not_move_the_offset(stub_runs):
    figures = [stub_runs[name].values["vos_mv"][0] for name in ("inside_high", "reversed", "shuffled")]
    print(f"vos_mv in three orders of the same eight currents: {figures}")
    assert max(figures) - min(figures) < 1e-4
    assert all(stub_runs[name].values["spread_pa"][0] == pytest.approx(3000, abs=1) for name in ("reversed", "shuffled"))


# Row verdict
@pytest.mark.sim
def test_three_sigma_just_inside_meets_the_row(stub_runs):
    outcome = verdict(alternate(stub_runs["inside_high"], stub_runs["inside_low"]))
    assert outcome.met
    assert max(abs(value.value) for value in outcome.values) == pytest.approx(0.98, abs=TOLERANCE_MV)
    assert {value.corner for value in outcome.values} == {"tt", "ss", "ff"}


@pytest.mark.sim
@pytest.mark.parametrize("order", ["high first", "low first"])
def test_three_sigma_just_past_fails_the_row(stub_runs, order):
    high, low = stub_runs["past_high"], stub_runs["past_low"]
    outcome = verdict(alternate(high, low) if order == "high first" else alternate(low, high))
    assert not outcome.met
    assert abs(outcome.worst.value) == pytest.approx(1.02, abs=TOLERANCE_MV)


@pytest.mark.sim
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_mean_just_past_at_one_corner_fails_the_row(stub_runs, corner):
    inside = alternate(stub_runs["inside_high"], stub_runs["inside_low"])
    outcome = verdict(lambda at, seed: stub_runs["mean_past"] if at == corner else inside(at, seed))
    assert not outcome.met
    assert outcome.worst.corner == corner
    assert outcome.worst.value == pytest.approx(1.01, abs=TOLERANCE_MV)


# Missing and garbled runs
BROKEN = {
    "no_spike_flip_flop": 'RHS "max(spike_at_op, vecmax(v(spike)))" invalid',
    "spike_flip_flop_renamed": "no value printed for vos_mv",
    "state_lost": "no value printed for vos_mv",
    "state_lost_offset_printed": "rotation_errors = 16, not 0",
    "no_offset_printed": "no value printed for vos_mv",
    "garbled_offset": "does not hold a number",
    "zero_gm": "argument out of range for divide",
}


@pytest.mark.sim
@pytest.mark.parametrize("name", BROKEN)
def test_broken_run_fails_the_row(stub_runs, name):
    broken = stub_runs[name]
    assert broken.error and not broken.values
    assert BROKEN[name] in broken.error
    inside = alternate(stub_runs["inside_high"], stub_runs["inside_low"])
    outcome = verdict(lambda corner, seed: broken if (corner, seed) == ("ss", 17) else inside(corner, seed))
    assert not outcome.met
    assert outcome.worst.margin == -math.inf and outcome.worst.corner == "ss"
    assert outcome.worst.note.startswith("sample 17: ")


def test_nonzero_rotation_errors_fail_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *arguments: {"vos_mv": [0.1], "gm_ns": [125.0], "rotation_errors": [1.0],
                                                            "spread_pa": [10.0]})
    run = evaluate.run_bench(BENCH, "* not run\n", tmp_path)
    print(run)
    assert run.error.startswith("rotation_errors = 1, not 0") and not run.values


def test_must_be_zero_names_a_printed_figure(scratch_block):
    folder = scratch_block("ota", "ota_offset", ["vos_mv"],
                           'must_be_zero = ["rotation_errors"]\n[[search]]\nrow = "ota_input_offset"\n')
    with pytest.raises(block.BlockError, match="not among its figures"):
        block.load(folder, ROOT)


# Sampling and levels of the block's own bench
def test_offset_runs_over_forty_seeds_at_each_corner():
    keys = [key for key in evaluate.plan(MODULATOR) if key[1] == "ota_offset"]
    seeds = {corner: sorted(seed for at, bench, point, seed in keys if at == corner) for corner in ("tt", "ss", "ff")}
    print(f"{len(keys)} ota_offset runs")
    assert len(keys) == 120 and all(found == list(range(1, 41)) for found in seeds.values())
    assert MODULATOR.benches["ota_offset"].stage == 3
    assert MODULATOR.benches["ota_offset"].must_be_zero == ("rotation_errors",)
    text = evaluate.deck(MODULATOR, TABLES, "ss", "ota_offset", (), 7)
    assert "mos_ss_mismatch" in text and ".option seed=7" in text


def test_deck_takes_its_levels_from_the_corner_and_conditions():
    changed = dataclasses.replace(MODULATOR, conditions={"vrst": 0.55, "vref": 0.07, "clock_hz": 5e6})
    text = evaluate.deck(changed, TABLES, "ss", "ota_offset", (), 0)
    bench = text[text.rindex(".ends"):]
    literal = re.findall(r"(?<![\w.])(?:0\.6|0\.665|65m|0\.065|1\.2|1\.14)(?![\w.])", bench)
    print(f"ota_offset: {sorted(set(literal)) or 'no literal level'}")
    assert not literal
    assert not re.search(r"^\.param\s+vdd\s*=", bench, re.M)
    assert ".param vrst=0.55 vref=0.07" in bench


# Same figure as the hand bench
HEADER_LINE = "\n* vdd comes from the corner: signoff and the tests put the corner's header here\n"


@pytest.mark.sim
def test_template_matches_the_hand_bench(tmp_path):
    corner = MODULATOR.spec.corner("ss")
    hand = (ROOT / "benches" / "ota_offset.sp").read_text()
    hand = edited(hand, HEADER_LINE, "\n" + pdk.header(corner, seed=1)).replace(".include ../cells/", f".include {ROOT / 'cells'}/")
    decks = {"hand": hand, "template": evaluate.deck(MODULATOR, TABLES, "ss", "ota_offset", (), 1)}
    bench = MODULATOR.benches["ota_offset"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(evaluate.run_bench, bench, text, tmp_path / name) for name, text in decks.items()}
    runs = {name: future.result() for name, future in futures.items()}
    for name, run in runs.items():
        print(f"{name} at ss, seed 1: {run.error or run.values}")
    assert not runs["hand"].error and not runs["template"].error
    for figure in bench.figures:
        assert runs["template"].values[figure][0] == pytest.approx(runs["hand"].values[figure][0], rel=1e-3, abs=1e-4)
