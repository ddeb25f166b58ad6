"""OTA offset against the spike rate"""

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kokif import ngspice, pdk, spec

ROOT = Path(__file__).resolve().parents[1]
TT = spec.load(ROOT / "signoff" / "modulator.limits.toml").corner("tt")
HEADER_LINE = "\n* vdd comes from the corner: signoff and the tests put the corner's header here\n"

# Seeds 1 to 9 were measured with benches/ota_offset.sp at tt. Seed 8 holds 618 pA in state 5
# (b2 = 1, b3 = 0, b4 = 1), an offset of -5.0 mV. A negative offset was chosen because it shortens
# the firing period, and the 30 mV run is the longest in the test.
SEED = 8
STATE = 5
VIN = 30e-3
ROTATOR = "XROT VDDD VSS CLK RSTN SWT SWTN SWP SWPN SWF SWFN rotator"
ANALYSIS = re.compile(r"^(?:dc|tran) ", re.M)


def bench(name, seed):
    """A hand bench with the tt models, one mismatch sample if seed is not 0."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    assert text.count(HEADER_LINE) == 1, f"benches/{name}.sp has no line where the corner's header goes"
    text = text.replace(HEADER_LINE, "\n" + pdk.header(TT, seed=seed))
    return text.replace(".include ../cells/", f".include {ROOT / 'cells'}/")


def switch_levels(state):
    """The levels of the six switch lines in a rotation state: b2 drives SWP, b3 SWT and b4 SWF."""
    bits = {"SWP": state % 2, "SWT": state // 2 % 2, "SWF": state // 4}
    levels = {}
    for net, bit in bits.items():
        levels[net] = bit
        levels[f"{net}N"] = 1 - bit
    return levels


def held_modulator(folder, state):
    """The modulator with its divider taken out and each switch line tied to its rail for one state.

    Tied lines hold the OTA in the state as a stopped divider would, and the 196 transistors of the
    divider, which ngspice evaluates at every step although they do not switch, are not simulated.
    """
    text = (ROOT / "cells" / "modulator.spice").read_text()
    assert text.count(ROTATOR) == 1, "cells/modulator.spice has no XROT line as the test expects"
    ties = "".join(f"RTIE_{net} {net} {'VDDD' if level else 'VSS'} 1\n" for net, level in switch_levels(state).items())
    path = Path(folder) / "modulator_held.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(ROTATOR + "\n", ties))
    return path


def read_rotation(signal):
    bits = " + ".join(f"{weight} * ({signal}(v(xdut.{net})) gt 0.5 * v(vddd)[0])"
                      for weight, net in [(1, "swp"), (2, "swt"), (4, "swf")])
    name = "rotation_low" if signal == "vecmin" else "rotation_high"
    return f"let {name} = {bits}\nprint {name}\n"


def held_deck(seed, state, folder):
    """benches/spike_rate.sp at 30 mV with the rotation held in one state."""
    text = bench("spike_rate", seed)

    # Set the input and the cells
    assert text.count("vin=150m") == 1, "benches/spike_rate.sp sets no vin=150m"
    text = text.replace("vin=150m", f"vin={VIN * 1e3:g}m")
    include = f".include {ROOT / 'cells'}/modulator.spice\n"
    assert text.count(include) == 1
    text = text.replace(include, f".include {held_modulator(folder, state)}\n")

    # Print the zero-input current of the Gm sweep
    slope = "let gm = (i(VFORCE)[21] - below) / 1m\n"
    assert text.count(slope) == 1, "benches/spike_rate.sp no longer takes Gm as the test expects"
    text = text.replace(slope, slope + "let zero_pa = 1e12 * (below + i(VFORCE)[21]) / 2\nprint zero_pa\n")

    # Read back the rotation bits after every analysis
    control = text.index("\n.control\n")
    head, tail = text[:control], text[control:]
    lines = []
    for line in tail.splitlines(keepends=True):
        lines.append(line)
        if ANALYSIS.match(line):
            lines.append(read_rotation("vecmin") + read_rotation("vecmax"))
    return head + "".join(lines)


def run(label, deck, folder, wanted):
    started = time.monotonic()
    values = ngspice.run(deck, folder, wanted)
    print(f"{label}: done in {time.monotonic() - started:.0f} s", flush=True)
    return values


@pytest.fixture(scope="module")
def held_runs(tmp_path_factory):
    """The offset bench and the two held spike-rate decks of SEED and STATE, run once for the module."""
    folder = tmp_path_factory.mktemp("held")
    held_figures = ["error_pct", "gm_ns", "cmem_pf", "zero_pa", "threshold_shift_mv", "rotation_low", "rotation_high"]
    offset_figures = [f"state_pa_{state}" for state in range(8)] + ["gm_ns", "rotation_errors"]

    # Run the offset bench and both held spike-rate decks, two at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        offset = pool.submit(run, f"ota_offset seed {SEED}", bench("ota_offset", SEED), folder / "offset", offset_figures)
        mismatch = pool.submit(run, f"spike_rate seed {SEED} state {STATE}", held_deck(SEED, STATE, folder / "mismatch"),
                               folder / "mismatch", held_figures)
        nominal = pool.submit(run, f"spike_rate nominal state {STATE}", held_deck(0, STATE, folder / "nominal"),
                              folder / "nominal", held_figures)
        offset, mismatch, nominal = offset.result(), mismatch.result(), nominal.result()

    # Take the state offset from the offset bench
    assert offset["rotation_errors"] == [0], "benches/ota_offset.sp lost a rotation state"
    state_pa = offset[f"state_pa_{STATE}"][0]
    gm_ns = offset["gm_ns"][0]
    vos_mv = -state_pa / gm_ns
    print(f"ota_offset seed {SEED}: state_pa_{STATE} = {state_pa:.1f} pA, gm_ns = {gm_ns:.2f}, vos_state = {vos_mv:.3f} mV")
    assert abs(vos_mv) >= 2, f"seed {SEED} has only {vos_mv:.2f} mV in state {STATE}, too little to compare"

    # Check the held state in every analysis
    for label, figures in [("seed", mismatch), ("nominal", nominal)]:
        print(f"spike_rate {label}: error_pct = {figures['error_pct'][0]:.3f}, gm_ns = {figures['gm_ns'][0]:.2f}, "
              f"cmem_pf = {figures['cmem_pf'][0]:.3f}, zero_pa = {figures['zero_pa'][0]:.1f}, "
              f"threshold_shift_mv = {figures['threshold_shift_mv'][0]:.3f}, "
              f"rotation read = {figures['rotation_low'] + figures['rotation_high']}")
        assert len(figures["rotation_low"]) == 4, "the test expects four analyses in benches/spike_rate.sp"
        assert set(figures["rotation_low"] + figures["rotation_high"]) == {STATE}, f"the {label} run left state {STATE}"

    # Compare the zero-input currents. The margin covers the open reset switch, whose far end is at
    # VRST in the spike-rate deck and follows VMEM in the offset bench.
    zero_pa = mismatch["zero_pa"][0]
    print(f"zero-input current in state {STATE}: {zero_pa:.1f} pA held, {state_pa:.1f} pA in ota_offset")
    assert abs(zero_pa - state_pa) <= 0.01 * abs(state_pa) + 2, "the two decks do not draw the same OTA mismatch"
    return vos_mv, mismatch, nominal


@pytest.mark.sim
@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="miss:offset_cross_check_raw in signoff/pending: the seed's comparator offset "
                                       "moves the firing threshold as well")
def test_state_offset_moves_spike_rate(held_runs):
    vos_mv, mismatch, nominal = held_runs

    # Compare the rate error with the state offset
    difference = mismatch["error_pct"][0] - nominal["error_pct"][0]
    expected = 100 * (-vos_mv * 1e-3 / VIN)
    print(f"error_pct difference {difference:.3f} %, expected {expected:.3f} %")
    assert abs(difference - expected) <= 0.1 * abs(expected)


@pytest.mark.sim
@pytest.mark.slow
def test_state_offset_moves_spike_rate_at_the_firing_level(held_runs):
    vos_mv, mismatch, nominal = held_runs

    # Refer each rate to the level at which its run fired. The seed draws the comparator's devices
    # too, and its offset moves that level, so each run's error is scaled by (Vref + shift) / Vref.
    vref_mv = 65.0
    corrected = []
    for figures in (mismatch, nominal):
        level = (vref_mv + figures["threshold_shift_mv"][0]) / vref_mv
        corrected.append(100 * ((1 + figures["error_pct"][0] / 100) * level - 1))
    difference = corrected[0] - corrected[1]
    expected = 100 * (-vos_mv * 1e-3 / VIN)
    print(f"error_pct difference at the firing level {difference:.3f} %, expected {expected:.3f} %")
    assert abs(difference - expected) <= 0.1 * abs(expected)
