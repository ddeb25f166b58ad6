"""Layout generators"""

import concurrent.futures
import os
import re
import shutil
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
import tomli_w

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "modulator" / "sizing.toml"
BLOCK = ROOT / "blocks" / "modulator" / "block.toml"
CASES = ROOT / "tests" / "cases"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
# The rotator and the modulator place other cells from the folder that they are written to, so they come after them
CELLS = ["ota", "comparator", "srlatch", "dff", "tgate", "cmem", "rotator", "modulator"]
LIMITS = tomllib.loads((CASES / "layout_limits.toml").read_text())["limit"]


def draw(script, sizing, out):
    klayout = shutil.which("klayout")
    if not klayout:
        pytest.fail("klayout is not on PATH")

    # Give each run a scratch folder, because the kit's PCell library writes and deletes fixed names in TMPDIR
    scratch = Path(out).parent / "scratch"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT), TMPDIR=str(scratch))
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / script), "-rd", f"sizing={sizing}", "-rd", f"out={out}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(done.stdout[-400:], done.stderr[-400:])
    return done


def sized(folder, changes):
    """The committed sizing with some values replaced (None removes one), written into folder."""
    sizing = tomllib.loads(SIZING.read_text())
    for path, value in changes.items():
        *tables, key = path.split(".")
        table = sizing
        for name in tables:
            table = table[name]
        if value is None:
            del table[key]
        else:
            table[key] = value
    file = folder / "sizing.toml"
    file.write_text(tomli_w.dumps(sizing))
    return file


def committed(path):
    value = tomllib.loads(SIZING.read_text())
    for name in path.split("."):
        value = value[name]
    return value


def refused(done, out, message):
    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0], done.stderr
    assert "Traceback" not in done.stderr
    assert not Path(out).exists() and not list(Path(out).parent.glob("*.partial.*"))


def kit_drc(gds, top, folder):
    """Violations of the kit's KLayout decks as the sign-off runs them: {rule: count}. A run that stops early fails."""
    deck = KLAYOUT / "tech" / "drc"
    flat = {"run_mode": "flat", "no_recommended": "false"}
    front = {"run_mode": "deep"} | {f"no_{part}": "true" for part in ("beol", "offgrid", "angle", "pin", "forbidden")}
    runs = [("extra", deck / "rule_decks" / "sg13g2_maximal.drc", flat, "maximum ruleSet completed"),
            ("front", deck / "ihp-sg13g2.drc", flat | front, r"tables '[\w ]+' completed"),
            ("back", deck / "ihp-sg13g2.drc", flat | {"no_feol": "true"}, r"tables '[\w ]+' completed")]
    folder.mkdir(parents=True, exist_ok=True)

    def run(name, script, switches, finished):
        report, log = folder / f"{name}.lyrdb", folder / f"{name}.log"
        values = {"input": Path(gds).resolve(), "report": report, "log": log, "topcell": top, "top_cell": top,
                  "thr": 1, "threads": 1} | switches
        argv = ["klayout", "-b", "-r", str(script), *(word for key, value in values.items() for word in ("-rd", f"{key}={value}"))]
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT), TMPDIR=str(folder))
        done = subprocess.run(argv, env=environment, capture_output=True, text=True, timeout=1200)
        text = done.stdout + done.stderr
        assert re.search(finished, text) and report.exists(), f"{script.name} ({name}) stopped early: {text[-600:]}"
        root = ElementTree.parse(report).getroot()
        return [item.findtext("category").strip("'\"") for item in root.iterfind("items/item")]

    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        found = [rule for rules in pool.map(lambda arguments: run(*arguments), runs) for rule in rules]
    return {rule: found.count(rule) for rule in sorted(set(found))}


def test_kit_drc_finds_a_narrow_wire(tmp_path):
    done = subprocess.run(["klayout", "-zz", "-r", str(CASES / "narrow_metal.py"), "-rd", f"out={tmp_path / 'narrow.gds'}"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    found = kit_drc(tmp_path / "narrow.gds", "narrow", tmp_path / "drc")
    print(f"the kit's DRC found {found}")
    assert "M1.a" in found


def test_ota_draws(tmp_path):
    done = draw("ota.py", SIZING, tmp_path / "ota.gds")
    assert done.returncode == 0 and (tmp_path / "ota.gds").stat().st_size > 0


def test_refused_sizing_fails_the_build(tmp_path):
    done = draw("ota.py", ROOT / "tests" / "cases" / "sizing_odd_rdeg.toml", tmp_path / "ota.gds")
    assert done.returncode == 1
    assert "RDEG needs an even number of segments" in done.stderr
    assert not (tmp_path / "ota.gds").exists()


def test_missing_sizing_fails_the_build(tmp_path):
    done = draw("ota.py", tmp_path / "absent.toml", tmp_path / "ota.gds")
    assert done.returncode == 1
    assert "cannot read the sizing" in done.stderr and "Traceback" not in done.stderr


# Sizes that were drawn without complaint, and that only the sign-off's DRC and LVS caught
def test_narrow_fold_mirror_is_refused(tmp_path):
    width = round(committed("ota.devices.nmirror.w") * 0.7, 4)
    print(f"ota.devices.nmirror.w scaled to {width} um")
    done = draw("ota.py", sized(tmp_path, {"ota.devices.nmirror.w": width}), tmp_path / "ota.gds")
    refused(done, tmp_path / "ota.gds", f"ota.py: ota.devices.nmirror w {width:g} um is below 0.3 um")
    assert "CntB.a1" in done.stderr


def test_narrow_flip_flop_device_is_refused(tmp_path):
    done = draw("dff.py", sized(tmp_path, {"dff.devices.pass_n.w": 0.35}), tmp_path / "dff.gds")
    refused(done, tmp_path / "dff.gds", "dff.py: dff.devices.pass_n w 0.35 um is below 0.4 um")
    assert "M1.d" in done.stderr


def past(limit):
    return f"{limit['paths'][0]}={limit['refused']}"


def inside(limit):
    return f"{limit['paths'][0]}={limit['drawn']}"


@pytest.mark.parametrize("limit", LIMITS, ids=past)
def test_size_past_a_limit_is_refused(tmp_path, limit):
    out = tmp_path / f"{limit['cell']}.gds"
    done = draw(f"{limit['cell']}.py", sized(tmp_path, {path: limit["refused"] for path in limit["paths"]}), out)
    refused(done, out, limit["says"])


@pytest.mark.parametrize("limit", [limit for limit in LIMITS if "drawn" in limit], ids=inside)
def test_size_inside_a_limit_draws_clean(tmp_path, limit):
    cell, out = limit["cell"], tmp_path / f"{limit['cell']}.gds"
    done = draw(f"{cell}.py", sized(tmp_path, {path: limit["drawn"] for path in limit["paths"]}), out)
    assert done.returncode == 0, done.stderr
    assert out.stat().st_size > 0
    print(f"running the kit's DRC on {cell} with {', '.join(limit['paths'])} at {limit['drawn']}")
    found = kit_drc(out, cell, tmp_path / "drc")
    assert not found, f"{cell} breaks {found}"


@pytest.mark.parametrize("change, says", [
    ({"ota.devices.input.w": "wide"}, "ota.py: ota.devices.input.w is 'wide', not a number"),
    ({"ota.devices.input.l": None}, "ota.py: ota.devices.input has no l"),
    ({"ota.devices.nmirror": None}, "ota.py: the sizing has no device ota.devices.nmirror"),
    ({"ota.devices.nmirror.stack": 2.5}, "ota.py: ota.devices.nmirror.stack is 2.5, not a whole number"),
    ({"ota.devices.tail.type": "pmos"}, "ota.py: ota.devices.tail is a pmos, but is drawn as a nmos"),
    ({"ota.devices.input.w": float("nan")}, "ota.py: ota.devices.input.w is nan, not a number"),
    ({"ota.devices.tail.ng": 2}, "ota.py: ota.devices.tail has ng = 2, but ota draws it with one finger"),
    ({"ota.devices.input.ng": 8}, "ota.py: M1 and M2 are drawn as 4 rows of 2 chains each, with sources at both ends "
                                  "of a chain, so their ng must be a multiple of 16, not 8"),
    ({"ota": None}, "ota.py: the sizing"),
])
def test_garbled_sizing_is_refused(tmp_path, change, says):
    done = draw("ota.py", sized(tmp_path, change), tmp_path / "ota.gds")
    refused(done, tmp_path / "ota.gds", says)


@pytest.mark.parametrize("cell, change, says", [
    ("dff", {"dff.devices.hold_p.w": True}, "dff.py: dff.devices.hold_p.w is True, not a number"),
    ("comparator", {"comparator.devices.buffer_nmos": None}, "comparator.py: the sizing has no device comparator.devices.buffer_nmos"),
    ("tgate", {"tgate.devices.switch_n.ng": "2"}, "tgate.py: tgate.devices.switch_n.ng is '2', not a number"),
    ("srlatch", {"srlatch.devices.nand_n.l": "0.13u"}, "srlatch.py: srlatch.devices.nand_n.l is '0.13u', not a number"),
    ("cmem", {"cmem.devices.cap.ng": 0}, "cmem.py: cmem.devices.cap.ng is 0, not a whole number of at least 1"),
])
def test_garbled_sizing_is_refused_by_every_cell(tmp_path, cell, change, says):
    done = draw(f"{cell}.py", sized(tmp_path, change), tmp_path / f"{cell}.gds")
    refused(done, tmp_path / f"{cell}.gds", says)


def test_modulator_without_its_cells_is_refused(tmp_path):
    done = draw("modulator.py", SIZING, tmp_path / "modulator.gds")
    refused(done, tmp_path / "modulator.gds", f"modulator.py: {tmp_path / 'ota.gds'} is missing, so ota must be drawn first")


def test_rotator_without_its_flip_flop_is_refused(tmp_path):
    done = draw("rotator.py", SIZING, tmp_path / "rotator.gds")
    refused(done, tmp_path / "rotator.gds", f"rotator.py: {tmp_path / 'dff.gds'} is missing, so dff must be drawn first")


def test_sizing_that_is_not_toml_is_refused(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace("w = 0.3\n", "w = 0.3 um\n", 1))
    done = draw("ota.py", sizing, tmp_path / "ota.gds")
    refused(done, tmp_path / "ota.gds", "is not valid TOML")


@pytest.mark.parametrize("end", ["min", "max"])
def test_bounds_draw_clean(tmp_path, end):
    parameters = tomllib.loads(BLOCK.read_text())["parameter"]
    sizing = sized(tmp_path, {parameter["path"]: parameter[end] for parameter in parameters})
    for cell in CELLS:
        print(f"drawing {cell} at the {end} of every parameter")
        done = draw(f"{cell}.py", sizing, tmp_path / f"{cell}.gds")
        assert done.returncode == 0, f"{cell}: {done.stderr[-600:]}"
        assert (tmp_path / f"{cell}.gds").stat().st_size > 0
    for cell in CELLS:
        print(f"running the kit's DRC on {cell}")
        found = kit_drc(tmp_path / f"{cell}.gds", cell, tmp_path / "drc" / cell)
        assert not found, f"{cell} at the {end} of the bounds breaks {found}"
