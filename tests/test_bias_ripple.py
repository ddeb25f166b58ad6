"""Bias reference ripple"""

import concurrent.futures
from pathlib import Path

import pytest

from kokif import ngspice, pdk, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = spec.load(ROOT / "signoff" / "modulator.limits.toml")
BENCH = (ROOT / "benches" / "bias_ripple.sp").read_text()
STUB_CELL = (CASES / "bias_ripple_stub.spice").read_text()
FIGURES = ["ripple_uv", "rotation_step_uv", "peak_uv", "tail_ripple_pct", "tail_step_pct", "tail_peak_pct", "spike_at_op"]

# 5 uV moves the tails by about 0.013 % at tt (0.011 % at ss, 0.015 % at ff). While the comparator's tail hung
# on this node, the schematic showed 5.0, 7.7 and 4.2 uV at tt, ss and ff, and the extracted modulator 64 to 66 uV,
# so a clock path back to the reference fails here.
BOUND_UV = 5

# Half clock periods that the bench averages over, from 1.05 us on, and the first that starts at a
# rotation edge, one every 16 halves
FIRST_EDGE = 1.05e-6
HALF_PERIOD = 50e-9
ROTATION_HALF = 11

# The stand-in's reference level, 25 nA into 16 MOhm, and its spike, whose area is 5 ps times its height
STUB_LEVEL = 0.4
SPIKE_VOLTS = 5e-3
SPIKE_SECONDS = 5e-12

# A reported swing may be off by the stand-in's 1 ps edges, a few nanovolts in a window's average
TOLERANCE_UV = 0.02


def within_bound(values):
    return values["ripple_uv"][0] <= BOUND_UV


def edge(half):
    return FIRST_EDGE + half * HALF_PERIOD


def corner_deck(corner):
    text = BENCH.replace(".include ../cells/", f".include {ROOT}/cells/")
    title, rest = text.split("\n", 1)
    return f"{title}\n{pdk.header(corner)}{rest}"


def stub_deck(first=(edge(10), 0), second=(edge(100), 0), shift=(edge(107), 0), spike=(edge(116) + 20e-9, 0)):
    """The bench on the stand-in, with (time, volts) of its two steps, its lasting shift and its spike."""
    # Keep the PWL's times increasing, because ngspice only warns of a time that goes back
    assert first[0] + HALF_PERIOD < second[0] and second[0] + HALF_PERIOD < shift[0] < spike[0]

    title, rest = BENCH.split("\n", 1)
    lines = rest.splitlines(keepends=True)
    includes = [line for line in lines if line.startswith(".include ../cells/")]
    assert len(includes) == 8 and lines[:8] == includes, "the bench's cell includes are not its first lines"
    points = {"first": first, "second": second, "shift": shift, "spike": spike}
    values = " ".join(f"stub_{name}={time:.12g} stub_{name}_v={volts:.9g}" for name, (time, volts) in points.items())
    header = pdk.header(LIMITS.corner("tt"))
    return f"{title}\n{header}.param {values}\n{STUB_CELL}{''.join(lines[8:])}"


def edited(text, old, new):
    assert text.count(old) == 1, f"the deck holds {text.count(old)} of {old!r}"
    return text.replace(old, new)


def run(text, folder):
    values = ngspice.run(text, folder, FIGURES)
    print(f"{folder.name}: ripple {values['ripple_uv'][0]:.3f} uV, rotation step {values['rotation_step_uv'][0]:.3f} uV, "
          f"peak {values['peak_uv'][0]:.3f} uV, "
          f"tails {values['tail_ripple_pct'][0]:.5f} % and {values['tail_peak_pct'][0]:.5f} % at peak, "
          f"spike at op {values['spike_at_op'][0]:.3g} V")
    return values


# Modulator at the corners
@pytest.mark.sim
@pytest.mark.parametrize("corner", LIMITS.corners, ids=lambda corner: corner.name)
def test_reference_ripple_within_bound(corner, tmp_path):
    values = run(corner_deck(corner), tmp_path / corner.name)
    print(f"{corner.name}: {values['tail_ripple_pct'][0] / values['ripple_uv'][0]:.5f} % of tail current per uV")
    assert within_bound(values), f"ripple_uv {values['ripple_uv'][0]:.3f} at {corner.name} is past {BOUND_UV} uV"


# Stand-in runs, shared by the tests below
def step_decks():
    inside, past = 0.95 * BOUND_UV * 1e-6, 1.05 * BOUND_UV * 1e-6
    larger, smaller = 4e-6, 2.5e-6
    shift = 30e-6
    return {
        "inside": stub_deck(first=(edge(37), inside)),
        "past": stub_deck(first=(edge(37), past)),
        "larger_first": stub_deck(first=(edge(20), larger), second=(edge(100), smaller)),
        "smaller_first": stub_deck(first=(edge(20), smaller), second=(edge(100), larger)),
        "shift_at_rotation": stub_deck(shift=(edge(ROTATION_HALF + 6 * 16), shift)),
        "shift_at_clock_edge": stub_deck(shift=(edge(ROTATION_HALF + 6 * 16 - 4), shift)),
        # End the early step's fall at 1.05 us, where the first window opens
        "before_window": stub_deck(first=(edge(-1) - 1e-12, 10 * BOUND_UV * 1e-6)),
        "spike": stub_deck(spike=(edge(116) + 20e-9, SPIKE_VOLTS)),
    }


def broken_decks():
    plain = stub_deck(first=(edge(37), 1e-6))
    return {
        "no_ripple_printed": edited(plain, "print ripple_uv\n", ""),
        "garbled_ripple": edited(plain, "print ripple_uv\n", 'echo "ripple_uv = garbled"\n'),
    }


@pytest.fixture(scope="module")
def stub_runs(tmp_path_factory):
    """Future of each stand-in run, run two at a time, which holds its figures or its RunError."""
    folder = tmp_path_factory.mktemp("bias_ripple_stub")
    decks = {**step_decks(), **broken_decks()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, text, folder / name) for name, text in decks.items()}
    for name, future in futures.items():
        if future.exception():
            print(f"{name}: {future.exception()}")
    return futures


# Level steps
@pytest.mark.sim
def test_step_just_inside_the_bound_passes(stub_runs):
    values = stub_runs["inside"].result()
    assert values["ripple_uv"][0] == pytest.approx(0.95 * BOUND_UV, abs=TOLERANCE_UV)
    share = 100 * (1.01 ** (0.95 * BOUND_UV * 1e-6 / (0.01 * STUB_LEVEL)) - 1)
    assert values["tail_ripple_pct"][0] == pytest.approx(share, rel=0.03)
    assert values["spike_at_op"][0] == pytest.approx(0, abs=1e-6)
    assert within_bound(values)


@pytest.mark.sim
def test_step_just_past_the_bound_fails(stub_runs):
    values = stub_runs["past"].result()
    assert values["ripple_uv"][0] == pytest.approx(1.05 * BOUND_UV, abs=TOLERANCE_UV)
    assert not within_bound(values)


@pytest.mark.sim
@pytest.mark.parametrize("name", ["larger_first", "smaller_first"])
def test_ripple_is_the_larger_step_in_either_order(stub_runs, name):
    values = stub_runs[name].result()
    assert values["ripple_uv"][0] == pytest.approx(4.0, abs=TOLERANCE_UV)
    assert values["peak_uv"][0] == pytest.approx(4.0, abs=TOLERANCE_UV)


# Lasting shifts
@pytest.mark.sim
def test_shift_at_a_rotation_edge_is_a_rotation_step(stub_runs):
    values = stub_runs["shift_at_rotation"].result()
    assert values["rotation_step_uv"][0] == pytest.approx(30.0, abs=TOLERANCE_UV)
    assert values["ripple_uv"][0] == pytest.approx(0, abs=TOLERANCE_UV)


@pytest.mark.sim
def test_shift_at_another_edge_is_clock_ripple(stub_runs):
    values = stub_runs["shift_at_clock_edge"].result()
    assert values["ripple_uv"][0] == pytest.approx(15.0, abs=TOLERANCE_UV)
    assert values["rotation_step_uv"][0] == pytest.approx(0, abs=TOLERANCE_UV)
    assert not within_bound(values)


@pytest.mark.sim
def test_step_before_the_window_is_not_counted(stub_runs):
    values = stub_runs["before_window"].result()
    assert values["ripple_uv"][0] == pytest.approx(0, abs=TOLERANCE_UV)
    assert values["peak_uv"][0] == pytest.approx(0, abs=TOLERANCE_UV)


# Glitches
@pytest.mark.sim
def test_spike_raises_the_peak_only(stub_runs):
    values = stub_runs["spike"].result()
    assert values["peak_uv"][0] == pytest.approx(1e6 * SPIKE_VOLTS, rel=0.02)
    assert values["ripple_uv"][0] == pytest.approx(1e6 * SPIKE_VOLTS * SPIKE_SECONDS / HALF_PERIOD, abs=TOLERANCE_UV)
    assert within_bound(values)


# Missing and garbled figures
@pytest.mark.sim
@pytest.mark.parametrize("name, message", [("no_ripple_printed", "no value printed for ripple_uv"),
                                           ("garbled_ripple", "does not hold a number for ripple_uv")])
def test_broken_figure_raises(stub_runs, name, message):
    with pytest.raises(ngspice.RunError, match=message):
        stub_runs[name].result()
