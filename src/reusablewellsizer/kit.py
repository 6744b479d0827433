import ast
import math
import operator
import os
import re
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import physics

KIT = "sky130A"
LIMITS = "signoff/dlc8x8.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SKEWED = ("sf", "fs")
SKEWED_TEMPERATURES = {-40: "cold", 100: "hot"}
SPREADS = ("typical", "high", "low")

# monte carlo off, in every section and for the model cards
SWITCHES = {
    "MC_MM_SWITCH": 0,
    "MC_PR_SWITCH": 0,
    "corner_factor": 1,
    "process_mc_factor": 1,
    "mismatch_factor": 1,
}
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")

JUNCTIONS = {
    "pwell_dnwell": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "dnwell_substrate": "sky130_fd_pr__model__parasitic__diode_ps2dn",
    "nwell_substrate": "sky130_fd_pr__model__parasitic__diode_pd2nw",
}
CARD_KEYS = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "js", "jsw", "n", "cta", "ctp", "tpb", "tphp")
# ngspice takes a diode's capacitance parameters at its own nominal temperature, not at the cards' tref
NOMINAL_TEMPERATURE = 27.0


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    """One simulation corner: kit process section, supply in V, temperature in C, resistor and capacitor spreads."""

    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Junction:
    """Zero-bias parameters of a tub junction as the kit's diode card gives them.

    Instance area and perimeter pass straight from the subcircuit to the diode in um2 and um, so the
    area terms are per um2 and the sidewall terms per um.

    | field | unit |
    |---|---|
    | cj | F/um2 |
    | cjsw | F/um |
    | mj, mjsw, n | 1 |
    | pb, php | V |
    | js | A/um2 |
    | jsw | A/um |
    | cta, ctp | 1/K |
    | tpb, tphp | V/K |

    The cards' temperature level 1 scales cj and cjsw by (1 + cta dT) and (1 + ctp dT), and lowers pb and
    php by tpb dT and tphp dT, dT being the temperature over NOMINAL_TEMPERATURE.
    """

    subckt: str
    cj: float
    mj: float
    pb: float
    cjsw: float
    mjsw: float
    php: float
    js: float
    jsw: float
    n: float
    cta: float
    ctp: float
    tpb: float
    tphp: float

    def at(self, temperature: float) -> "Junction":
        """The capacitance parameters at a temperature in C."""
        rise = _number(temperature, "temperature") - NOMINAL_TEMPERATURE
        scaled = replace(self, cj=self.cj * (1 + self.cta * rise), cjsw=self.cjsw * (1 + self.ctp * rise),
                                     pb=self.pb - self.tpb * rise, php=self.php - self.tphp * rise)
        for key in ("cj", "cjsw", "pb", "php"):
            if getattr(scaled, key) <= 0:
                raise KitError(f"{self.subckt}: {key} is not positive at {temperature:g} C")
        return scaled

    def capacitance(self, area: float, perimeter: float, reverse: float) -> float:
        """Depletion capacitance in F of a junction of area um2 and perimeter um at a reverse bias in V."""
        if reverse < 0:
            raise KitError(f"{self.subckt}: forward bias of {-reverse:g} V is outside the depletion formula")
        return physics.junction_capacitance(self.cj, self.mj, self.pb, self.cjsw, self.mjsw, self.php,
                                            area, perimeter, reverse)

    def load(self, area: float, perimeter: float, magic: bool = False, opposed: bool = False) -> physics.Junction:
        """This junction drawn with an area in um2 and a perimeter in um, as one element of a well's load."""
        return physics.Junction(self.cj, self.mj, self.pb, self.cjsw, self.mjsw, self.php, area, perimeter,
                                magic, opposed)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _corner(table, path, index):
    if not isinstance(table, dict):
        raise KitError(f"{path}: corner {index} is not a table")
    name = table.get("name", f"number {index}")
    for key in ("name", "process", "vdd", "temp"):
        if key not in table:
            raise KitError(f"{path}: corner {name} has no {key}")
    if table["process"] not in PROCESSES:
        raise KitError(f"{path}: corner {name} names process {table['process']!r}, the kit has {', '.join(PROCESSES)}")
    spreads = {key: table.get(key, "typical") for key in ("res", "cap")}
    for key, spread in spreads.items():
        if spread not in SPREADS:
            raise KitError(f"{path}: corner {name} has {key} {spread!r}, not one of {', '.join(SPREADS)}")
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise KitError(f"{path}: corner {name} has params that are not a table")
    return Corner(str(table["name"]), table["process"], _number(table["vdd"], f"{path}: vdd of {name}"),
                  _number(table["temp"], f"{path}: temp of {name}"), spreads["res"], spreads["cap"], dict(params))


def corners(path=LIMITS) -> tuple[Corner, ...]:
    """The [[corner]] tables of a limits file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: {error}") from None
    tables = document.get("corner", [])
    if not isinstance(tables, list) or not tables:
        raise KitError(f"{path}: no [[corner]] tables")

    found = tuple(_corner(table, path, index) for index, table in enumerate(tables, start=1))
    names = [corner.name for corner in found]
    for name in names:
        if names.count(name) > 1:
            raise KitError(f"{path}: corner {name} is given {names.count(name)} times")
    return found


def corner(name, path=LIMITS) -> Corner:
    for candidate in corners(path):
        if candidate.name == name:
            return candidate
    raise KitError(f"{path}: no corner named {name!r}")


def skewed(process, temp, vdd=1.0) -> Corner:
    """A corner at one of the kit's skewed sections, with typical resistors and capacitors."""
    if process not in SKEWED:
        raise KitError(f"skewed corners are taken at {' and '.join(SKEWED)}, not {process!r}")
    if temp not in SKEWED_TEMPERATURES:
        raise KitError(f"skewed corners are named at {' and '.join(f'{t} C' for t in SKEWED_TEMPERATURES)}, not {temp!r} C")
    return Corner(f"{process}_{SKEWED_TEMPERATURES[temp]}", process, _number(vdd, "vdd"), float(temp))


def models_folder() -> Path:
    """The combined model set of the kit under $PDK_ROOT."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    folder = root / KIT / "libs.tech" / "combined"
    if not folder.is_dir():
        raise KitError(f"the {KIT} combined models are not at {folder}")
    return folder


def parasitic_model(name: str) -> Path:
    """A diode or resistor model file of the kit's ngspice parasitics folder under $PDK_ROOT."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return _kit_file(root / KIT / "libs.tech" / "ngspice" / "parasitics", f"{name}.model.spice")


def _kit_file(folder, relative):
    path = folder / relative
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    # an include line cannot carry a blank without quotes, which the sign-off tool does not write
    if re.search(r"\s", str(path)):
        raise KitError(f"{path}: a blank in the path breaks the .include line")
    return path


def model_section(corner: Corner) -> str:
    """The model lines of a corner, exactly as the sign-off tool writes them into a deck."""
    if corner.process not in PROCESSES:
        raise KitError(f"corner {corner.name} names process {corner.process!r}, the kit has {', '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if getattr(corner, key) not in SPREADS:
            raise KitError(f"corner {corner.name} has {key} {getattr(corner, key)!r}, not one of {', '.join(SPREADS)}")
    folder = models_folder()
    suffix = {"typical": "nom", "high": "high", "low": "low"}
    rescap = f"rescap/res_{corner.res}__cap_{corner.cap}"

    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{suffix[corner.res]}.spice",
             f"continuous/parameters_cap_{suffix[corner.cap]}.spice"]
    files += [f"continuous/models_{name}.spice" for name in MODELS]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]

    lines = [f".param {name}={value}" for name, value in SWITCHES.items()]
    lines += [f".include {_kit_file(folder, relative)}" for relative in files]
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"


def _statements(path):
    """Logical lines of a SPICE file as (line number, text), continuations joined and comments dropped."""
    statements = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise KitError(f"{path}:{number}: continuation before any statement")
            statements[-1] = (statements[-1][0], f"{statements[-1][1]} {text[1:].strip()}")
        else:
            statements.append((number, text))
    return statements


ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")


def _assignments(text, where):
    """name = value pairs of a .param or .model line, names in lower case."""
    matches = list(ASSIGNMENT.finditer(text))
    if not matches or text[:matches[0].start()].strip():
        raise KitError(f"{where}: {text.strip()!r} is not a list of name = value")
    pairs = {}
    for match, following in zip(matches, matches[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise KitError(f"{where}: {match[1]} has no value")
        pairs[match[1].lower()] = value
    return pairs


def _gauss(nominal, relative, sigma):
    # nominal value, because every Monte Carlo switch is held at 0
    return nominal


FUNCTIONS = {"gauss": (_gauss, 3)}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow}
SIGNS = {ast.UAdd: operator.pos, ast.USub: operator.neg}


def evaluate(expression: str, names: Mapping) -> float:
    """Value of a SPICE parameter expression.

    Braces and quotes are taken as parentheses. Numbers, + - * / **, names from names (matched in lower
    case) and the functions in FUNCTIONS are accepted, anything else raises.
    """
    text = expression.replace("{", "(").replace("}", ")").replace("'", "")
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise KitError(f"{expression.strip()!r} is not an expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in SIGNS:
            return SIGNS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise KitError(f"{expression.strip()!r}: unknown name {node.id}")
            return float(names[node.id.lower()])
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            if node.func.id.lower() not in FUNCTIONS:
                raise KitError(f"{expression.strip()!r}: unknown function {node.func.id}")
            function, count = FUNCTIONS[node.func.id.lower()]
            if len(node.args) != count:
                raise KitError(f"{expression.strip()!r}: {node.func.id} takes {count} arguments")
            return float(function(*(value(argument) for argument in node.args)))
        if isinstance(node, (ast.BinOp, ast.UnaryOp)):
            raise KitError(f"{expression.strip()!r}: operator {type(node.op).__name__} is not allowed")
        raise KitError(f"{expression.strip()!r}: {type(node).__name__} is not allowed")

    try:
        result = value(tree.body)
    except (ZeroDivisionError, OverflowError, TypeError) as error:
        raise KitError(f"{expression.strip()!r}: {error}") from None
    if not math.isfinite(result):
        raise KitError(f"{expression.strip()!r} is not finite")
    return result


class Parameters(Mapping):
    """The .param values of the kit files, resolved on first use."""

    def __init__(self, paths, fixed):
        self.texts = {name.lower(): [(str(value), "fixed")] for name, value in fixed.items()}
        for path in paths:
            for number, text in _statements(path):
                words = text.split(None, 1)
                if words[0].lower() != ".param" or len(words) == 1:
                    continue
                for name, value in _assignments(words[1], f"{path}:{number}").items():
                    self.texts.setdefault(name, []).append((value, f"{path}:{number}"))
        self.values = {}
        self.pending = []

    def __getitem__(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            raise KitError(f"no parameter {name}")
        if name in self.pending:
            raise KitError(f"parameter {name} depends on itself through {' -> '.join(self.pending)}")
        texts = {text for text, _ in self.texts[name]}
        if len(texts) > 1:
            raise KitError(f"parameter {name} has {len(texts)} different definitions at "
                           f"{', '.join(where for _, where in self.texts[name])}")
        text, where = self.texts[name][0]
        self.pending.append(name)
        try:
            self.values[name] = evaluate(text, self)
        except KitError as error:
            raise KitError(f"{where}: {name}: {error}") from None
        finally:
            self.pending.pop()
        return self.values[name]

    def __contains__(self, name):
        return name.lower() in self.texts

    def __iter__(self):
        return iter(self.texts)

    def __len__(self):
        return len(self.texts)


def parameters(process) -> Parameters:
    """Parameters of a process section with the Monte Carlo switches at 0."""
    if process not in PROCESSES:
        raise KitError(f"process {process!r} is not in the kit, which has {', '.join(PROCESSES)}")
    folder = models_folder()
    paths = [_kit_file(folder, f"continuous/parameters_fet_{process}.spice"),
             _kit_file(folder, "continuous/models_global.spice")]
    return Parameters(paths, SWITCHES)


def _card(path, subckt):
    """name = value texts of the .model card inside one subcircuit."""
    statements = _statements(path)
    starts = [index for index, (_, text) in enumerate(statements)
              if text.split()[0].lower() == ".subckt" and len(text.split()) > 1 and text.split()[1] == subckt]
    if len(starts) != 1:
        raise KitError(f"{path}: {len(starts)} subcircuits named {subckt}, one is needed")
    body = []
    for number, text in statements[starts[0] + 1:]:
        if text.split()[0].lower() == ".ends":
            break
        body.append((number, text))
    else:
        raise KitError(f"{path}: subcircuit {subckt} has no .ends")

    models = [(number, text) for number, text in body if text.split()[0].lower() == ".model"]
    diodes = [(number, text) for number, text in body if text[0] in "dD"]
    if len(models) != 1 or len(diodes) != 1:
        raise KitError(f"{path}: subcircuit {subckt} holds {len(models)} .model cards and {len(diodes)} diodes, one each is needed")
    number, text = models[0]
    words = text.split(None, 3)
    if len(words) < 4 or words[2].lower() != "d":
        raise KitError(f"{path}:{number}: {text[:60]!r} is not a diode model with parameters")

    # the diode must use this card and pass area and perimeter through unscaled, or the units below do not hold
    diode_number, diode = diodes[0]
    diode_words = diode.split(None, 4)
    if len(diode_words) < 5 or diode_words[3] != words[1]:
        raise KitError(f"{path}:{diode_number}: the diode of {subckt} does not use model {words[1]}")
    geometry = _assignments(diode_words[4], f"{path}:{diode_number}")
    if geometry.get("area", "").replace(" ", "") != "{area}" or geometry.get("pj", "").replace(" ", "") != "{perim}":
        raise KitError(f"{path}:{diode_number}: the diode of {subckt} does not take area = {{area}} and pj = {{perim}}")
    return _assignments(words[3], f"{path}:{number}"), f"{path}:{number}"


def junction(name, process, models=None) -> Junction:
    """Parameters of a tub junction at a process section.

    name is one of the JUNCTIONS keys. models is a diode model file in place of the kit's
    continuous/models_diodes.spice; parameters always come from the kit.
    """
    if name not in JUNCTIONS:
        raise KitError(f"no junction {name!r}, the junctions are {', '.join(JUNCTIONS)}")
    subckt = JUNCTIONS[name]
    names = parameters(process)
    path = Path(models) if models is not None else _kit_file(models_folder(), "continuous/models_diodes.spice")
    if not path.is_file():
        raise KitError(f"{path}: no such file")
    card, where = _card(path, subckt)

    values = {}
    for key in CARD_KEYS:
        if key not in card:
            raise KitError(f"{where}: the card of {subckt} has no {key}")
        try:
            values[key] = evaluate(card[key], names)
        except KitError as error:
            raise KitError(f"{where}: {key}: {error}") from None
        if values[key] <= 0:
            raise KitError(f"{where}: {key} of {subckt} is {values[key]:g} at {process}, not positive")
    return Junction(subckt, **values)
