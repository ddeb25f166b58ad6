"""Layout generators"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def draw(script, sizing, out):
    klayout = shutil.which("klayout")
    if not klayout:
        pytest.fail("klayout is not on PATH")
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / script), "-rd", f"sizing={sizing}", "-rd", f"out={out}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(done.stdout[-400:], done.stderr[-400:])
    return done


def test_ota_draws(tmp_path):
    done = draw("ota.py", ROOT / "blocks" / "modulator" / "sizing.toml", tmp_path / "ota.gds")
    assert done.returncode == 0 and (tmp_path / "ota.gds").stat().st_size > 0


def test_refused_sizing_fails_the_build(tmp_path):
    done = draw("ota.py", ROOT / "tests" / "cases" / "sizing_odd_rdeg.toml", tmp_path / "ota.gds")
    assert done.returncode == 1
    assert "RDEG needs an even number of segments" in done.stderr
    assert not (tmp_path / "ota.gds").exists()


def test_missing_sizing_fails_the_build(tmp_path):
    done = draw("ota.py", tmp_path / "absent.toml", tmp_path / "ota.gds")
    assert done.returncode != 0
