"""Design equations against hand values and the OTA DC bench"""

import dataclasses
import math
import re
import subprocess
from pathlib import Path

import pytest

from kokif import equations, ngspice, pdk, spec
from kokif.equations import EquationError, Pair, PairFit
from kokif.spec import Corner

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "modulator" / "sizing.toml"
LIMITS = spec.load(ROOT / "signoff" / "modulator.limits.toml")
TOLERANCE = 0.05
TYPICAL = Corner("typical", "tt", 1.2, 27.0)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.+)$")
# signoff prints one number where every run gave the same value, and low..high otherwise
FIGURE_RANGE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
ROW_LINE = re.compile(r"^row \w+, .+$")
CLOSING_LINE = re.compile(r"^Not a sign-off\. .+$")


# Hand values

def test_thermal_voltage():
    ut = equations.thermal_voltage(300.15)
    print(f"UT(300.15 K) = {ut * 1e3:.4f} mV, expected 25.865 mV")
    assert ut == pytest.approx(25.865e-3, rel=1e-4)
    assert equations.kelvin(27) == pytest.approx(300.15)


def test_gm0_by_hand():
    # 2*25n / (1.16 * (2*25.8649m + 12M*25n)) = 50n / 0.408007
    pair = Pair(25e-9, 12e6, 1.16, 300.15)
    print(f"Gm0 = {pair.gm0 * 1e9:.3f} nS, expected 122.547 nS")
    assert pair.gm0 == pytest.approx(122.547e-9, rel=1e-5)
    assert pair.gm(0.0) == pytest.approx(pair.gm0, rel=1e-12)


def test_spike_rate_by_hand():
    # 125 nS * 30 mV / (6 pF * 65 mV)
    rate = equations.spike_rate(125e-9, 0.030, 6e-12, 0.065)
    print(f"spike rate = {rate:.2f} Hz, expected 9615.38 Hz")
    assert rate == pytest.approx(9615.38, rel=1e-6)


@pytest.mark.parametrize("ro", [1e8, 1e9, 1e11])
def test_integrator_gain_over_time_constant(ro):
    stage = equations.integrator(125e-9, ro, 6e-12)
    print(f"Ro={ro:g}: A0={stage.a0:g}, tau={stage.tau:g} s, k={stage.k:g} /s, Gm/Cmem={125e-9 / 6e-12:g} /s")
    assert stage.a0 == pytest.approx(125e-9 * ro)
    assert stage.tau == pytest.approx(ro * 6e-12)
    assert stage.k == pytest.approx(stage.a0 / stage.tau)
    assert stage.k == pytest.approx(125e-9 / 6e-12)


@pytest.mark.parametrize("vin", [-0.15, -1e-3, 0.0, 2e-3, 0.075, 0.15, 0.6])
def test_balance_inverts_input_law(vin):
    pair = Pair(25e-9, 12e6, 1.16, 300.15)
    x = pair.balance(vin)
    print(f"Vin={vin:g} V: x={x:.9f}, output {pair.output_current(vin) * 1e9:.4f} nA")
    assert -1 < x < 1
    assert pair.input_voltage(x) == pytest.approx(vin, abs=1e-12)
    assert pair.output_current(vin) == pytest.approx(2 * 25e-9 * x)


def test_gm_is_slope_of_output_current():
    pair = Pair(25e-9, 12e6, 1.16, 300.15)
    for vin in (0.0, 0.05, 0.1, -0.15):
        step = 1e-6
        slope = (pair.output_current(vin + step) - pair.output_current(vin - step)) / (2 * step)
        print(f"Vin={vin:g} V: Gm={pair.gm(vin) * 1e9:.4f} nS, slope of output {slope * 1e9:.4f} nS")
        assert pair.gm(vin) == pytest.approx(slope, rel=1e-6)


def test_gm_deviation_over_bench_sweep():
    # Gm/Gm0 at 150 mV is (2UT + RDEG*I0) / (2UT/(1 - x^2) + RDEG*I0) with x = 0.365045
    pair = Pair(25e-9, 12e6, 1.16, 300.15)
    smallest, largest = pair.gm_deviation()
    print(f"gm_dev_pct {smallest:.4f}..{largest:.4f}, expected -2.211..0")
    assert smallest == pytest.approx(-2.2112, abs=1e-3)
    assert smallest == pytest.approx(100 * (pair.gm(0.15) / pair.gm0 - 1))
    assert largest == 0


def test_large_input_stays_finite():
    pair = Pair(25e-9, 12e6, 1.16, 300.15)
    for vin in (5.0, -50.0, 1e3):
        print(f"Vin={vin:g} V: x={pair.balance(vin)!r}, Gm={pair.gm(vin)!r} S")
        assert abs(pair.balance(vin)) <= 1
        assert 0 <= pair.gm(vin) < 1e-12


def test_fitted_pair_by_hand():
    # gm/(1 + gms*R/2) with R = 12M || 2/10n = 11.3208 MOhm: 850n / (1 + 1u*11.3208M/2) = 127.620 nS
    fit = PairFit(current=28e-9, source=0.40, gm=850e-9, gms=1e-6, tail_gds=10e-9)
    pair = equations.fitted_pair(fit, 12e6, 300.15)
    expected = 850e-9 / (1 + 1e-6 * (12e6 * 200e6 / 212e6) / 2)
    print(f"fitted pair: n={pair.n:.4f}, UT={pair.ut * 1e3:.3f} mV, RDEG={pair.rdeg / 1e6:.4f} MOhm, "
          f"Gm0 {pair.gm0 * 1e9:.3f} nS, expected {expected * 1e9:.3f} nS")
    assert pair.n == pytest.approx(1e-6 / 850e-9)
    assert pair.ut == pytest.approx(28e-3)
    assert pair.rdeg == pytest.approx(12e6 * 200e6 / 212e6)
    assert pair.gm0 == pytest.approx(expected, rel=1e-12)
    assert pair.gm0 == pytest.approx(127.620e-9, rel=1e-5)


# Resistor chain from the kit

def test_rhigh_chain_in_kit():
    typical = equations.rhigh_chain(TYPICAL, 0.5, 100, 40)
    single = equations.rhigh_chain(TYPICAL, 0.5, 100)
    best = equations.rhigh_chain(Corner("best", "ff", 1.2, 27.0, res="bcs"), 0.5, 100, 40)
    worst = equations.rhigh_chain(Corner("worst", "ss", 1.2, 27.0, res="wcs"), 0.5, 100, 40)
    hot = equations.rhigh_chain(Corner("hot", "tt", 1.2, 85.0), 0.5, 100, 40)
    print(f"rhigh 40 x 0.5u/100u at 27 C: bcs {best / 1e6:.4f}, typ {typical / 1e6:.4f}, wcs {worst / 1e6:.4f} MOhm; "
          f"typ at 85 C {hot / 1e6:.4f} MOhm")
    assert typical == pytest.approx(40 * single)
    assert best < typical < worst
    assert hot < typical


def write_kit(root, corner_section, card):
    """A small made-up kit with an rhigh subcircuit and one resistor corner section."""
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models.parent / ".spiceinit").write_text("* empty\n")
    (models / "cornerRES.lib").write_text(f".LIB res_typ\n{corner_section}\n.ENDL res_typ\n")
    (models / "resistors_mod.lib").write_text(
        ".subckt rhigh 1 2 bn\n"
        ".param w=1e-6 l=1e-6 m=1\n"
        "+weff=w-0.5e-6 rzspec=10e-6\n"
        "+rz=rzspec/w\n"
        "NR1 1 bn 2 dt rmod_rhigh L=l W=weff m=m\n"
        "+c1=1 c2=1\n"
        f".model rmod_rhigh r3_cmc\n{card}\n"
        ".ends rhigh\n")


def test_rhigh_chain_by_hand(tmp_path, monkeypatch):
    # Body 100 ohm/sq * 20u / (2u - 0.5u - 0.5u) = 2000 ohm, ends 2 * 10u/2u = 10 ohm, both +10 % at 127 C
    write_kit(tmp_path, ".param rsh_rhigh = 100", "+rsh=rsh_rhigh xw=-0.5 rc=rz tc1=1e-3 tc1rc=1e-3 tnom=27")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    resistance = equations.rhigh_chain(Corner("hot", "tt", 1.2, 127.0), 2.0, 20.0, 3)
    print(f"made-up kit: 3 x rhigh 2u/20u at 127 C = {resistance:.3f} ohm, expected 6633 ohm")
    assert resistance == pytest.approx(3 * 2010 * 1.1)


# Invalid inputs

@pytest.mark.parametrize("make", [
    lambda: Pair(-25e-9, 12e6, 1.16, 300.15),
    lambda: Pair(25e-9, -1.0, 1.16, 300.15),
    lambda: Pair(25e-9, 12e6, 0.0, 300.15),
    lambda: Pair(25e-9, 12e6, 1.16, math.nan),
    lambda: Pair(25e-9, 12e6, 1.16, 300.15, -26e-3),
    lambda: Pair(25e-9, 12e6, 1.16, 300.15).balance(math.inf),
    lambda: Pair(25e-9, 12e6, 1.16, 300.15).input_voltage(1.0),
    lambda: equations.spike_rate(125e-9, 0.03, -6e-12, 0.065),
    lambda: equations.integrator(125e-9, 0.0, 6e-12),
    lambda: equations.kelvin(-300),
    lambda: equations.rhigh_chain(TYPICAL, -0.5, 100),
    lambda: equations.rhigh_chain(TYPICAL, 0.5, 100, 0),
], ids=["negative current", "negative rdeg", "zero n", "nan temperature", "negative thermal term", "infinite input",
        "x of one",
        "negative cmem", "zero ro", "below absolute zero", "negative width", "no devices"])
def test_invalid_values_fail(make):
    with pytest.raises(EquationError) as caught:
        make()
    print(f"refused: {caught.value}")


def test_negative_current_fails_before_simulation(tmp_path):
    sized = dataclasses.replace(equations.pair_sizing(SIZING), current=-25e-9)
    with pytest.raises(EquationError) as caught:
        equations.pair_fit(TYPICAL, tmp_path / "run", sized)
    print(f"refused: {caught.value}")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("role", ["tail", "tail_cascode", "nswitch"])
def test_stacked_tail_fails_before_simulation(role, tmp_path):
    sized = equations.pair_sizing(SIZING)
    sized = dataclasses.replace(sized, **{role: dataclasses.replace(getattr(sized, role), stack=2)})
    with pytest.raises(EquationError, match=rf"single nmos as {role},") as caught:
        equations.pair_fit(TYPICAL, tmp_path / "run", sized)
    print(f"refused: {caught.value}")
    assert not (tmp_path / "run").exists()


def test_unknown_corner_section_fails():
    with pytest.raises(EquationError, match=r"no section res_slow") as caught:
        equations.rhigh_chain(Corner("odd", "tt", 1.2, 27.0, res="slow"), 0.5, 100)
    print(f"refused: {caught.value}")


def test_section_without_sheet_resistance_fails(tmp_path, monkeypatch):
    write_kit(tmp_path, ".param rsh_rppd = 260", "+rsh=rsh_rhigh xw=-0.5 rc=rz tnom=27")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(EquationError, match=r"section res_typ has no parameter rsh_rhigh") as caught:
        equations.rhigh_chain(TYPICAL, 2.0, 20.0)
    print(f"refused: {caught.value}")


def test_empty_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError) as caught:
        equations.rhigh_chain(TYPICAL, 0.5, 100)
    print(f"refused: {caught.value}")
    with pytest.raises(pdk.PdkError):
        equations.pair_fit(TYPICAL, tmp_path / "run", equations.pair_sizing(SIZING))


def test_missing_model_file_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(EquationError, match=r"resistors_mod\.lib: cannot read") as caught:
        equations.rhigh_chain(TYPICAL, 0.5, 100)
    print(f"refused: {caught.value}")


# Equation against the OTA DC bench

def bench_figures(corner, folder):
    """{figure: (low, high)} that signoff prints for ota_dc on the schematic at one corner."""
    command = ["signoff", "sim", "signoff/modulator.toml", "ota_dc", "--schematic", "--corner", corner,
               "--out", str(folder)]
    print("running " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        if match := FIGURE_LINE.match(line):
            if match[1] != "ota_dc" or match[2] != corner or figures:
                pytest.fail(f"unexpected figure line from signoff: {line!r}")
            for item in match[3].split(", "):
                if not (found := FIGURE_RANGE.match(item)):
                    pytest.fail(f"cannot read {item!r} in {line!r}")
                figures[found[1]] = (float(found[2]), float(found[3] or found[2]))
        elif ROW_LINE.match(line):
            print(line)
        elif not CLOSING_LINE.match(line):
            pytest.fail(f"unparsed line from signoff: {line!r}")
    if done.stderr.strip():
        pytest.fail(f"signoff wrote to stderr: {done.stderr.strip()}")

    # Exit 1 says that a row was not met or not measured, which the rows' own checks judge
    if done.returncode not in (0, 1):
        pytest.fail(f"signoff exited with {done.returncode}")
    if missing := {"gm0_ns", "gm_dev_pct"} - set(figures):
        pytest.fail(f"signoff printed no {', '.join(sorted(missing))} for ota_dc at {corner}")
    print(f"ota_dc {corner}: gm0_ns {figures['gm0_ns']}, gm_dev_pct {figures['gm_dev_pct']}")
    return figures


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    found = {}

    def at(name):
        if name not in found:
            corner = LIMITS.corner(name)
            folder = tmp_path_factory.mktemp(f"ota_dc_{name}")
            fit, pair = equations.pair_at(corner, SIZING, folder / "fit")
            found[name] = fit, pair, bench_figures(name, folder / "signoff")
        return found[name]

    return at


@pytest.mark.sim
@pytest.mark.parametrize("name", [corner.name for corner in LIMITS.corners])
def test_rhigh_chain_matches_ngspice(name, tmp_path):
    corner = LIMITS.corner(name)
    sized = equations.pair_sizing(SIZING)
    count = sized.rdeg.stack
    lines = ["* rhigh chain", pdk.header(corner), "VA n0 0 0.01"]
    for index in range(count):
        lines.append(f"XR{index + 1} n{index} n{index + 1} 0 rhigh w={sized.rdeg.w:g}u l={sized.rdeg.l:g}u")
    lines += [f"VB n{count} 0 0", ".control", "set num_threads=1", "op", "let chain_ohms = 0.01 / i(vb)",
              "print chain_ohms", ".endc", ".end", ""]
    simulated = ngspice.run("\n".join(lines), tmp_path / "run", ["chain_ohms"])["chain_ohms"][0]
    computed = equations.rhigh_chain(corner, sized.rdeg.w, sized.rdeg.l, count)
    print(f"rhigh chain {name}: {computed / 1e6:.5f} MOhm from the model cards, {simulated / 1e6:.5f} MOhm in ngspice")
    assert computed == pytest.approx(simulated, rel=1e-3)


@pytest.mark.sim
@pytest.mark.parametrize("name", [corner.name for corner in LIMITS.corners])
def test_pair_fit_from_kit(name, measured):
    fit, pair, _ = measured(name)
    corner = LIMITS.corner(name)
    ut = equations.thermal_voltage(equations.kelvin(corner.temp))
    bias = equations.pair_sizing(SIZING).current
    print(f"{name}: n = gms/gm = {fit.n:.4f}, ID/gms = {fit.thermal * 1e3:.3f} mV against kT/q = {ut * 1e3:.3f} mV, "
          f"I0 = {fit.current * 1e9:.3f} nA against IBIAS = {bias * 1e9:g} nA, "
          f"RDEG shunted by 2/gds_t = {pair.rdeg / 1e6:.4f} MOhm")
    assert 1 < fit.n < 1.6
    assert fit.thermal == pytest.approx(ut, rel=0.20)
    assert fit.current == pytest.approx(bias, rel=0.20)


@pytest.mark.sim
@pytest.mark.parametrize("name", [corner.name for corner in LIMITS.corners])
def test_gm0_against_bench(name, measured):
    _, pair, figures = measured(name)
    equation = pair.gm0 * 1e9
    for bench in figures["gm0_ns"]:
        print(f"{name}: Gm0 {equation:.2f} nS by the equation, {bench:.2f} nS from ota_dc, "
              f"{100 * (equation / bench - 1):+.1f} %")
    assert all(equation == pytest.approx(bench, rel=TOLERANCE) for bench in figures["gm0_ns"])


@pytest.mark.sim
@pytest.mark.parametrize("name", [corner.name for corner in LIMITS.corners])
def test_gm_deviation_against_bench(name, measured):
    _, pair, figures = measured(name)
    equation = pair.gm_deviation()[0]
    bench = figures["gm_dev_pct"][0]
    print(f"{name}: smallest gm_dev_pct {equation:.3f} by the equation, {bench:.3f} from ota_dc, "
          f"{equation - bench:+.2f} points")
    assert 1 + equation / 100 == pytest.approx(1 + bench / 100, rel=TOLERANCE)
