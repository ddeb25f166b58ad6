"""Comparator preamplifier"""

from pathlib import Path

import pytest

from kokif import ngspice, pdk, spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = spec.load(ROOT / "signoff" / "modulator.limits.toml")
CROSSINGS = {
    "ss_cold": spec.Corner("ss_cold", "ss", 1.14, -20, "wcs", "wcs"),
    "ff_hot_low": spec.Corner("ff_hot_low", "ff", 1.14, 85, "bcs", "bcs"),
}
FIGURES = ["pre_gain", "pre_cm_v", "pre_ua"]


def run_gain(corner, folder):
    text = (ROOT / "benches" / "preamp_gain.sp").read_text()
    text = text.replace(".include ../cells/", f".include {ROOT}/cells/")
    title, rest = text.split("\n", 1)
    deck = f"{title}\n{pdk.header(corner)}{rest.replace('.param vdd=1.2', '')}"
    values = ngspice.run(deck, folder, FIGURES)
    print(f"{corner.name}: gain {values['pre_gain'][0]:.2f}, common mode {values['pre_cm_v'][0]:.3f} V, {values['pre_ua'][0]:.2f} uA")
    return values


@pytest.mark.sim
@pytest.mark.parametrize("corner", [*LIMITS.corners, *CROSSINGS.values()], ids=lambda corner: corner.name)
def test_preamplifier_gain_at_least_five(corner, tmp_path):
    values = run_gain(corner, tmp_path / corner.name)
    assert values["pre_gain"][0] >= 5.0
    assert 0.45 <= values["pre_cm_v"][0] <= corner.vdd - 0.3


def test_missing_gain_figure_fails():
    with pytest.raises(ngspice.RunError, match="pre_gain"):
        ngspice.parse("pre_cm_v = 7.1e-01\npre_ua = 3.3e+00\n", FIGURES)
