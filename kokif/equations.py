"""Modulator design equations"""

import ast
import math
import operator
import re
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, pdk
from . import sizing as sizing_file

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
SWEEP_MV = (-150, 150, 5)

# Refuse a model card that sets any of these, because the chain formula leaves them out
UNMODELLED = ("nwxw", "wexw", "fdxwinf", "xlw", "rcw", "tc1w", "tc2w", "tc1l", "tc2l", "tc1wl", "tc2wl")


class EquationError(ValueError):
    pass


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EquationError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _positive(value, name):
    value = _real(value, name)
    if value <= 0:
        raise EquationError(f"{name} must be positive, not {value:g}")
    return value


# Physics

def kelvin(celsius):
    value = _real(celsius, "temperature") + ZERO_CELSIUS
    if value <= 0:
        raise EquationError(f"{celsius:g} C is below absolute zero")
    return value


def thermal_voltage(temperature):
    """kT/q in volts at a temperature in kelvin."""
    return BOLTZMANN * _positive(temperature, "temperature") / CHARGE


# Integrator and spike rate

@dataclass(frozen=True)
class Integrator:
    a0: float
    tau: float
    k: float


def integrator(gm, ro, cmem):
    """Single-pole integrator of an OTA with output resistance ro on cmem."""
    gm, ro, cmem = _positive(gm, "Gm"), _positive(ro, "Ro"), _positive(cmem, "Cmem")
    a0 = gm * ro
    tau = ro * cmem
    return Integrator(a0, tau, a0 / tau)


def spike_rate(gm, vin, cmem, vref):
    """Firing rate in Hz for a DC input, one spike for every vref of integrated voltage."""
    return _positive(gm, "Gm") * _real(vin, "Vin") / (_positive(cmem, "Cmem") * _positive(vref, "Vref"))


# Degenerated pair

@dataclass(frozen=True)
class Pair:
    """Source-degenerated pair in weak inversion, tail current per side and RDEG between the sources.

    thermal, when given, stands in for kT/q in every term.
    """
    current: float
    rdeg: float
    n: float
    temperature: float
    thermal: float | None = None

    def __post_init__(self):
        _positive(self.current, "tail current I0")
        if _real(self.rdeg, "RDEG") < 0:
            raise EquationError(f"RDEG must not be negative, not {self.rdeg:g}")
        _positive(self.n, "slope factor n")
        _positive(self.temperature, "temperature")
        if self.thermal is not None:
            _positive(self.thermal, "thermal term")

    @property
    def ut(self):
        return thermal_voltage(self.temperature) if self.thermal is None else self.thermal

    @property
    def drop(self):
        return self.rdeg * self.current

    def _input_of_angle(self, angle):
        return self.n * (2 * self.ut * angle + self.drop * math.tanh(angle))

    def _angle(self, vin):
        # Solve for atanh(x) rather than x, so that a large input never rounds x to 1 inside the loop
        vin = _real(vin, "Vin")
        low = -abs(vin) / (2 * self.n * self.ut)
        high = -low
        while True:
            middle = 0.5 * (low + high)
            if middle in (low, high):
                return middle
            if self._input_of_angle(middle) < vin:
                low = middle
            else:
                high = middle

    def input_voltage(self, x):
        x = _real(x, "x")
        if not -1 < x < 1:
            raise EquationError(f"x must lie strictly between -1 and 1, not {x:g}")
        return self.n * (2 * self.ut * math.atanh(x) + self.drop * x)

    def balance(self, vin):
        """x = (I1 - I2)/(2*I0) for a differential input vin."""
        return math.tanh(self._angle(vin))

    def output_current(self, vin):
        return 2 * self.current * self.balance(vin)

    def gm(self, vin):
        # Take 1 - x^2 from the angle, which keeps it exact where x is close to 1
        decay = math.exp(-2 * abs(self._angle(vin)))
        remainder = 4 * decay / (1 + decay) ** 2
        return 2 * self.current * remainder / (self.n * (2 * self.ut + self.drop * remainder))

    @property
    def gm0(self):
        return 2 * self.current / (self.n * (2 * self.ut + self.drop))

    def gm_deviation(self, start_mv=SWEEP_MV[0], stop_mv=SWEEP_MV[1], step_mv=SWEEP_MV[2]):
        """Smallest and largest 100*(Gm/Gm0 - 1) in percent over an input sweep in mV."""
        if step_mv <= 0 or stop_mv < start_mv:
            raise EquationError(f"sweep {start_mv}..{stop_mv} mV in {step_mv} mV steps is empty")
        count = int(round((stop_mv - start_mv) / step_mv)) + 1
        deviations = [100 * (self.gm((start_mv + index * step_mv) * 1e-3) / self.gm0 - 1) for index in range(count)]
        return min(deviations), max(deviations)


# Kit model text

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise EquationError(f"{path}: cannot read ({error.strerror})") from None


def _statements(text):
    """SPICE statements with '+' continuations joined and comments dropped, in lower case."""
    statements = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise EquationError(f"continuation line {raw.strip()!r} has nothing to continue")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _assignments(statement):
    """name=value pairs of one statement; expressions must not hold spaces."""
    joined = re.sub(r"\s*=\s*", "=", statement)
    pairs = {}
    for word in joined.split():
        if "=" in word:
            name, value = word.split("=", 1)
            pairs[name] = value.strip("{}'\"")
    return pairs


def _block(statements, opener, name, where):
    """Statements of one named .subckt or .lib section."""
    closer = {".subckt": ".ends", ".lib": ".endl"}[opener]
    name = name.lower()
    inside = None
    for statement in statements:
        words = statement.split()
        if inside is None:
            if words[0] == opener and len(words) >= 2 and words[1] == name:
                inside = []
        elif words[0] == closer:
            return inside
        else:
            inside.append(statement)
    if inside is None:
        raise EquationError(f"{where}: no section {name}" if opener == ".lib" else f"{where}: no subckt {name}")
    raise EquationError(f"{where}: {name} has no {closer}")


OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.USub: operator.neg, ast.UAdd: operator.pos,
    ast.Gt: operator.gt, ast.GtE: operator.ge, ast.Lt: operator.lt, ast.LtE: operator.le,
}


def _expression(text, scope, where, open_names=()):
    """Value of a parameter expression whose names are parameters of the scope."""
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise EquationError(f"{where}: cannot read {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in scope:
                raise EquationError(f"{where}: no parameter {node.id}")
            if node.id in open_names:
                raise EquationError(f"{where}: parameter {node.id} refers to itself")
            return _expression(scope[node.id], scope, where, (*open_names, node.id))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        raise EquationError(f"{where}: cannot evaluate {text!r}")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError):
        raise EquationError(f"{where}: {text!r} has no finite value") from None
    if not math.isfinite(result):
        raise EquationError(f"{where}: {text!r} has no finite value")
    return result


def _default_tnom(kit_folder, model_type):
    """Nominal temperature that the Verilog-A source of a compact model gives when the card sets none."""
    path = kit_folder / "libs.tech" / "verilog-a" / model_type / f"{model_type}.va"
    match = re.search(r"\(\s*tnom\s*,\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*,", _read(path))
    if not match:
        raise EquationError(f"{path}: no default for parameter tnom")
    return float(match[1])


# Resistor chain

def _parameters(statements):
    found = {}
    for statement in statements:
        if statement.startswith(".param"):
            found.update(_assignments(statement))
    return found


def rhigh_chain(corner, width_um, length_um, count=1, kit=pdk.KIT):
    """Resistance in ohms of count equal rhigh devices in series at a corner's resistor section and temperature."""
    width = _positive(width_um, "rhigh width") * 1e-6
    length = _positive(length_um, "rhigh length") * 1e-6
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise EquationError(f"rhigh count must be a whole number of at least 1, not {count!r}")
    models = pdk.model_folder(kit)

    # Read the subcircuit, its device line and its model card
    library = models / "resistors_mod.lib"
    body = _block(_statements(_read(library)), ".subckt", "rhigh", library)
    devices = [statement for statement in body if statement.startswith("n")]
    cards = [statement for statement in body if statement.startswith(".model")]
    if len(devices) != 1 or len(cards) != 1:
        raise EquationError(f"{library}: subckt rhigh must hold one N device and one .model, "
                            f"not {len(devices)} and {len(cards)}")
    model_name, model_type = cards[0].split()[1:3]
    if model_name not in devices[0].split():
        raise EquationError(f"{library}: the device of subckt rhigh does not use model {model_name}")
    card, device = _assignments(cards[0]), _assignments(devices[0])

    # Read the corner's resistor section
    section = f"res_{corner.res}"
    corners_file = models / "cornerRES.lib"
    scope = _parameters(_block(_statements(_read(corners_file)), ".lib", section, corners_file))
    scope.update(_parameters(body), w=repr(width), l=repr(length))

    def card_value(name, default=None):
        where = f"{library} model {model_name} parameter {name}"
        if name not in card:
            if default is None:
                raise EquationError(f"{where} is not set")
            return default
        if re.fullmatch(r"[a-z_]\w*", card[name]) and card[name] not in scope:
            raise EquationError(f"{corners_file} section {section} has no parameter {card[name]} ({where})")
        return _expression(card[name], scope, where)

    def device_value(name, default=None):
        where = f"{library} subckt rhigh device parameter {name}"
        if name not in device:
            if default is None:
                raise EquationError(f"{where} is not set")
            return default
        return _expression(device[name], scope, where)

    for name in UNMODELLED:
        if card_value(name, 0.0) != 0:
            raise EquationError(f"{library}: model {model_name} sets {name}, which this formula leaves out")

    # Evaluate the effective geometry
    # R3-CMC adds the card's xw to the width that the subcircuit has already narrowed, so both offsets count
    contacts = [device_value("c1", 1.0), device_value("c2", 1.0)]
    multiplier = device_value("m", 1.0)
    ends = sum(contact > 0 for contact in contacts)
    width_effective = device_value("w") * 1e6 + card_value("xw", 0.0)
    length_effective = device_value("l") * 1e6 + card_value("xl", 0.0) * ends / 2
    if width_effective <= 0 or length_effective <= 0 or multiplier <= 0:
        raise EquationError(f"{library}: rhigh w={width_um:g}u l={length_um:g}u has no effective width or length")

    # Scale body and contacts to the corner temperature
    tnom = card_value("tnom") if "tnom" in card else _default_tnom(pdk.kit_folder(kit), model_type)
    delta = corner.temp - tnom
    body_factor = 1 + delta * (card_value("tc1", 0.0) + delta * card_value("tc2", 0.0))
    end_factor = 1 + delta * (card_value("tc1rc", 0.0) + delta * card_value("tc2rc", 0.0))
    body_ohms = card_value("rsh") * length_effective / width_effective * body_factor
    contact_ohms = card_value("rc", 0.0)
    end_ohms = sum(contact_ohms / number for number in contacts if number > 0) * end_factor if contact_ohms > 0 else 0.0
    return count * (body_ohms + end_ohms) / multiplier


# Pair operating point from the kit model

COMMON_MODE_V = 0.6
DRAIN_V = 0.8
STEP_V = 1e-3
# Single nmos devices of the half circuit, and the devices that bias the cascode gate
SINGLE_ROLES = ("input", "tail", "tail_cascode", "nswitch")
BIAS_ROLES = (("pcas_sink", "nmos"), ("pcas_diode", "pmos"), ("ncas_diode", "nmos"))


@dataclass(frozen=True)
class PairFit:
    """One half of the pair at zero input: tail current, source voltage and small-signal conductances.

    tail_gds is the conductance of the tail with its switch and cascode, seen from the pair's source.
    """
    current: float
    source: float
    gm: float
    gms: float
    tail_gds: float

    @property
    def n(self):
        return self.gms / self.gm

    @property
    def thermal(self):
        return self.current / self.gms


@dataclass(frozen=True)
class PairSizing:
    input: sizing_file.Device
    tail: sizing_file.Device
    tail_cascode: sizing_file.Device
    nswitch: sizing_file.Device
    rdeg: sizing_file.Device
    pcas_sink: sizing_file.Device
    pcas_diode: sizing_file.Device
    ncas_diode: sizing_file.Device
    current: float


def pair_sizing(path):
    """Pair, tail path, degeneration chain, cascode bias and bias current of the OTA in a sizing file."""
    tables = sizing_file.read(path)
    found = sizing_file.devices(tables, "ota", str(path))
    wanted = [(role, "nmos") for role in SINGLE_ROLES] + [("rdeg", "rhigh"), *BIAS_ROLES]
    for role, kind in wanted:
        if role not in found or found[role].type != kind:
            raise EquationError(f"{path}: ota.devices.{role} must be an {kind}")
    if found["rdeg"].ng != 1:
        raise EquationError(f"{path}: ota.devices.rdeg must have ng = 1")
    bias = tables["ota"].get("ibias_na")
    if isinstance(bias, bool) or not isinstance(bias, (int, float)) or not bias > 0:
        raise EquationError(f"{path}: ota.ibias_na must be a positive number, not {bias!r}")
    return PairSizing(**{role: found[role] for role, _ in wanted}, current=bias * 1e-9)


def _mos(name, drain, gate, source, device, body="0"):
    """One device line, or a series chain for a stacked device."""
    nodes = [drain, *(f"{name.lower()}_{index}" for index in range(1, device.stack)), source]
    lines = []
    for index in range(device.stack):
        label = f"X{name}_{index + 1}" if device.stack > 1 else f"X{name}"
        lines.append(f"{label} {nodes[index]} {gate} {nodes[index + 1]} {body} sg13_lv_{device.type} "
                     f"w={device.w:g}u l={device.l:g}u ng={device.ng}")
    return "\n".join(lines)


def _check_devices(sized):
    for role in SINGLE_ROLES:
        device = getattr(sized, role)
        if device.type != "nmos" or device.stack != 1:
            raise EquationError(f"pair fit needs a single nmos as {role}, not {device.type} with stack {device.stack}")
    for role, kind in BIAS_ROLES:
        device = getattr(sized, role)
        if device.type != kind:
            raise EquationError(f"pair fit needs an {kind} as {role}, not {device.type}")


# Tighten the tolerances, because a 1 mV step moves the current by only about 3 %
# and the default reltol leaves an error near 1e-5 of it in every point
FIT_OPTIONS = ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"


def _fit_deck(title, corner, kit, circuit, control):
    """Deck of one pair fit run: the corner's header and supply around the circuit and control lines."""
    return "\n".join([
        f"* {title}",
        pdk.header(corner, kit),
        f"VDD vdd 0 {corner.vdd:g}",
        *circuit,
        FIT_OPTIONS,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        *control,
        ".endc",
        ".end",
        "",
    ])


def _operating_deck(corner, sized, current, common_mode, drain, kit):
    circuit = [
        f"IBIAS vdd bias {current:.6e}",
        _mos("MB", "bias", "bias", "0", sized.tail),
        "* cascode bias",
        _mos("MBP", "pcas", "bias", "0", sized.pcas_sink),
        _mos("MPC", "pcas", "pcas", "vdd", sized.pcas_diode, "vdd"),
        _mos("MPN", "ncas", "pcas", "vdd", sized.pcas_diode, "vdd"),
        _mos("MNC", "ncas", "ncas", "0", sized.ncas_diode),
        "* tail, closed rotation switch, cascode and one input device",
        _mos("MT", "tail", "bias", "0", sized.tail),
        _mos("MS", "tail", "vdd", "switched", sized.nswitch),
        _mos("MC", "source", "ncas", "switched", sized.tail_cascode),
        f"VG gate 0 {common_mode:g}",
        f"VD drain 0 {drain:g}",
        _mos("M", "drain", "gate", "source", sized.input),
    ]
    control = [
        "op",
        "let source_voltage = v(source)",
        "let bias_voltage = v(bias)",
        "let cascode_voltage = v(ncas)",
        "let tail_voltage = v(tail)",
        "let drain_current = -i(vd)",
        "print source_voltage",
        "print bias_voltage",
        "print cascode_voltage",
        "print tail_voltage",
        "print drain_current",
    ]
    return _fit_deck("Operating point of the OTA pair", corner, kit, circuit, control)


def _step_deck(corner, sized, point, common_mode, drain, kit):
    circuit = [
        f"VBH bias_held 0 {point['bias_voltage']:.12g}",
        f"VCH ncas_held 0 {point['cascode_voltage']:.12g}",
        f"VSH source_set 0 {point['source_voltage']:.12g}",
        "VSTEP source_held source_set 0",
        f"VGH gate_held 0 {common_mode:g}",
        f"VDH drain_held 0 {drain:g}",
        _mos("MH", "drain_held", "gate_held", "source_held", sized.input),
        "VTA source_held cascode_held 0",
        _mos("MCH", "cascode_held", "ncas_held", "switched_held", sized.tail_cascode),
        _mos("MSH", "tail_held", "vdd", "switched_held", sized.nswitch),
        _mos("MTH", "tail_held", "bias_held", "0", sized.tail),
    ]
    control = [
        "",
        "* step the gate",
        f"dc VGH {common_mode - STEP_V:.6f} {common_mode + STEP_V:.6f} {STEP_V:g}",
        f"let gate_gm = (i(vdh)[0] - i(vdh)[2]) / {2 * STEP_V:g}",
        "let held_current = -i(vdh)[1]",
        "print gate_gm",
        "print held_current",
        "",
        "* step the source and the cascode drain together",
        f"dc VSTEP {-STEP_V:g} {STEP_V:g} {STEP_V:g}",
        f"let source_gms = (i(vdh)[2] - i(vdh)[0]) / {2 * STEP_V:g}",
        f"let tail_gds = (i(vta)[2] - i(vta)[0]) / {2 * STEP_V:g}",
        "print source_gms",
        "print tail_gds",
    ]
    return _fit_deck("Small-signal steps of the OTA pair", corner, kit, circuit, control)


def _single(figures, where):
    if any(len(values) != 1 for values in figures.values()):
        raise EquationError(f"{where}: expected one value of each figure, got {figures}")
    return {name: values[0] for name, values in figures.items()}


def pair_fit(corner, folder, sized, common_mode=COMMON_MODE_V, drain=DRAIN_V, kit=pdk.KIT):
    """DC fit of the kit model at the operating point of one half of the OTA's pair at zero input."""
    _check_devices(sized)
    current = _positive(sized.current, "bias current")
    common_mode = _real(common_mode, "common-mode voltage")
    drain = _real(drain, "drain voltage")
    folder = Path(folder)
    where = f"pair fit {corner.name}"
    print(f"{where}: input w={sized.input.w:g}u l={sized.input.l:g}u ng={sized.input.ng}, "
          f"tail w={sized.tail.w:g}u l={sized.tail.l:g}u, "
          f"cascode w={sized.tail_cascode.w:g}u l={sized.tail_cascode.l:g}u, IBIAS={current * 1e9:g} nA, in {folder}")

    # Solve the half circuit with its tail path and cascode bias
    names = ["source_voltage", "bias_voltage", "cascode_voltage", "tail_voltage", "drain_current"]
    point = _single(ngspice.run(_operating_deck(corner, sized, current, common_mode, drain, kit),
                                folder / "operating_point", names, kit), where)
    if not point["drain_current"] > 0:
        raise EquationError(f"{where}: drain_current is {point['drain_current']:g}, not positive")
    if not 0 < point["source_voltage"] < common_mode:
        raise EquationError(f"{where}: source at {point['source_voltage']:g} V lies outside 0..{common_mode:g} V")
    if not 0 < point["tail_voltage"] < point["source_voltage"]:
        raise EquationError(f"{where}: tail drain at {point['tail_voltage']:g} V lies outside "
                            f"0..{point['source_voltage']:g} V")
    print(f"{where}: VS={point['source_voltage']:.4f} V, tail drain {point['tail_voltage']:.4f} V, "
          f"bias {point['bias_voltage']:.4f} V, NCAS {point['cascode_voltage']:.4f} V")

    # Step a copy held at that point in a second run
    # Run the copy apart from the half circuit, because a copy that starts with its source at 0 V
    # carries about 10^4 times I0 and stops the op at ss and ff under the tight tolerances
    names = ["held_current", "gate_gm", "source_gms", "tail_gds"]
    value = _single(ngspice.run(_step_deck(corner, sized, point, common_mode, drain, kit),
                                folder / "steps", names, kit), where)

    # Check the fit
    for name in ("gate_gm", "source_gms", "tail_gds"):
        if value[name] <= 0:
            raise EquationError(f"{where}: {name} is {value[name]:g}, not positive")
    if not math.isclose(value["held_current"], point["drain_current"], rel_tol=1e-3):
        raise EquationError(f"{where}: the held copy carries {value['held_current']:g} A, "
                            f"not the {point['drain_current']:g} A of the half circuit")
    fit = PairFit(point["drain_current"], point["source_voltage"], value["gate_gm"], value["source_gms"],
                  value["tail_gds"])
    print(f"{where}: I0={fit.current * 1e9:.3f} nA, gm={fit.gm * 1e9:.2f} nS, gms={fit.gms * 1e9:.2f} nS, "
          f"gds_t={fit.tail_gds * 1e12:.3f} pS, n={fit.n:.4f}, ID/gms={fit.thermal * 1e3:.3f} mV")
    return fit


def fitted_pair(fit, rdeg, temperature):
    """Pair with its current, n, thermal term and RDEG taken from a fit."""
    if _real(rdeg, "RDEG") < 0:
        raise EquationError(f"RDEG must not be negative, not {rdeg:g}")

    # Take I0 from the fit, because each tail sits at its cascode's source and not at the gate voltage of
    # MB, so the tails do not carry IBIAS exactly
    current = fit.current

    # Take n as gms/gm and kT/q as ID/gms, because the input device is not in deep weak inversion and
    # the general Gm0 = gm/(1 + gms*RDEG/2) only takes the form of Pair.gm0 with these two
    n = fit.n
    thermal = fit.thermal

    # Shunt RDEG with 2/gds_t, because in the differential half circuit the output conductance of each
    # cascoded tail sits across RDEG/2
    shunted = rdeg * 2 / (2 + rdeg * fit.tail_gds)

    return Pair(current, shunted, n, temperature, thermal)


# Pair of the modulator's OTA

def pair_at(corner, sizing_path, folder, kit=pdk.KIT):
    """Fit and pair of the OTA at a corner, with RDEG from the rhigh chain."""
    sized = pair_sizing(sizing_path)
    rdeg = rhigh_chain(corner, sized.rdeg.w, sized.rdeg.l, sized.rdeg.stack, kit)
    fit = pair_fit(corner, folder, sized, kit=kit)
    return fit, fitted_pair(fit, rdeg, kelvin(corner.temp))
