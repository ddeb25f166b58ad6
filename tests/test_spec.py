"""Reading the specification and block files"""

from pathlib import Path

import pytest

from kokif import block, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_modulator_limits_read():
    limits = spec.load(ROOT / "signoff" / "modulator.limits.toml")
    assert [corner.name for corner in limits.corners] == ["tt", "ss", "ff"]
    assert limits.corner("ss").vdd == 1.14 and limits.corner("ss").res == "wcs"
    assert limits.corner("tt").res == "typ"
    assert limits.row("comparator_offset_3sigma").statistic == "3sigma"
    assert len(limits.row("spike_rate_error").points()) == 5
    print(f"{len(limits.rows)} rows, {len(limits.binding())} binding")


def test_modulator_block_read():
    found = block.load(ROOT / "blocks" / "modulator", ROOT)
    assert not found.unscored()
    assert [bound.name for bound in found.search] == [row.name for row in found.spec.binding()]
    assert found.targets[0].max == 25


@pytest.mark.parametrize("name, words", [
    ("unknown_key", "unknown keys"),
    ("no_limit", "neither min nor max"),
    ("garbled_value", "must be a number"),
    ("broken", "not valid TOML"),
    ("unknown_corner", "unknown corners"),
    ("absent", "cannot read"),
])
def test_bad_limits_fail_clearly(name, words):
    with pytest.raises(spec.SpecError, match=words) as error:
        spec.load(CASES / "spec" / f"{name}.limits.toml")
    print(error.value)


def test_block_with_unknown_bench_figure_fails(scratch_block):
    folder = scratch_block("ota", "ota_dc", ["gm0_ns"], '[[search]]\nrow = "ota_supply_current"\n')
    with pytest.raises(block.BlockError, match="does not print"):
        block.load(folder, ROOT)


def test_block_with_unknown_row_fails(tmp_path):
    (tmp_path / "block.toml").write_text('spec = "signoff/modulator.limits.toml"\n[[search]]\nrow = "ota_noise"\n')
    with pytest.raises(block.BlockError, match="no row named"):
        block.load(tmp_path, ROOT)


def test_target_samples_need_a_statistic(scratch_block):
    folder = scratch_block("comparator", "offset", ["offset_mv"],
                           '[[search]]\nrow = "comparator_offset_sigma"\n'
                           '[[target]]\nname = "aim"\nfigure = "offset.offset_mv"\nmax = 3.0\nsamples = 40\n')
    with pytest.raises(block.BlockError, match="go together"):
        block.load(folder, ROOT)


def test_modulator_targets_with_samples():
    found = block.load(ROOT / "blocks" / "modulator", ROOT)
    aim = next(bound for bound in found.targets if bound.name == "comparator_offset_sigma_aim")
    assert (aim.row.samples, aim.row.statistic, aim.max) == (40, "sigma", 3.0)
