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

# R3-CMC parameters that the chain formula leaves out; the model card must not set them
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
    """Source-degenerated pair in weak inversion, tail current per side and RDEG between the sources."""
    current: float
    rdeg: float
    n: float
    temperature: float

    def __post_init__(self):
        _positive(self.current, "tail current I0")
        if _real(self.rdeg, "RDEG") < 0:
            raise EquationError(f"RDEG must not be negative, not {self.rdeg:g}")
        _positive(self.n, "slope factor n")
        _positive(self.temperature, "temperature")

    @property
    def ut(self):
        return thermal_voltage(self.temperature)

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
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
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
    contacts = [device_value("c1", 1.0), device_value("c2", 1.0)]
    multiplier = device_value("m", 1.0)
    ends = sum(contact > 0 for contact in contacts)
    width_effective = device_value("w") * 1e6 + card_value("xw", 0.0)
    length_effective = device_value("l") * 1e6 + card_value("xl", 0.0) * ends / 2
    if width_effective <= 0 or length_effective <= 0 or multiplier <= 0:
        raise EquationError(f"{library}: rhigh w={width_um:g}u l={length_um:g}u has no effective width or length")

    # Scale body and contacts to the corner temperature
    tnom = card_value("tnom") if "tnom" in card else _default_tnom(models.parents[2], model_type)
    delta = corner.temp - tnom
    body_factor = 1 + delta * (card_value("tc1", 0.0) + delta * card_value("tc2", 0.0))
    end_factor = 1 + delta * (card_value("tc1rc", 0.0) + delta * card_value("tc2rc", 0.0))
    body_ohms = card_value("rsh") * length_effective / width_effective * body_factor
    contact_ohms = card_value("rc", 0.0)
    end_ohms = sum(contact_ohms / number for number in contacts if number > 0) * end_factor if contact_ohms > 0 else 0.0
    return count * (body_ohms + end_ohms) / multiplier
