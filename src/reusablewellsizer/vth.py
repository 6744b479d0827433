import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

DECK = Path(__file__).resolve().parents[2] / "benches" / "vth.sp"
PREDICTION = Path("build/sizing/vth_prediction.json")
ROLES = ("pd", "ax", "pu")
KINDS = {"pd": "nfet", "ax": "nfet", "pu": "pfet"}
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
REVERSE_BIAS = 1.0
SIZE_TOLERANCE = 0.01


class VthError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    width: float
    length: float

    def matches(self, other):
        return (self.kind == other.kind and abs(self.width - other.width) <= SIZE_TOLERANCE * other.width
                and abs(self.length - other.length) <= SIZE_TOLERANCE * other.length)


def _number(text):
    """A size in um, as the kit's scaled models take it."""
    try:
        value = float(text)
    except ValueError:
        raise VthError(f"size {text!r} is not a plain number of um") from None
    if not math.isfinite(value) or value <= 0:
        raise VthError(f"size {text!r} is not a positive number of um")
    return value


def cell_sizes(netlist_text) -> dict:
    """The bitcell's pull-down, access and pull-up sizes in a flat or hierarchical netlist.

    A pfet is a pull-up, an nfet whose gate is WL an access device, any other nfet a pull-down.
    Every device of one role must have one size.
    """
    found = {role: [] for role in ROLES}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in MODELS:
            continue
        kind = MODELS[model]
        options = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in options or "l" not in options:
            raise VthError(f"device {words[0]} gives no w and l")
        role = "pu" if kind == "pfet" else ("ax" if words[2].upper() == "WL" else "pd")
        found[role].append(Size(kind, _number(options["w"]), _number(options["l"])))
    sizes = {}
    for role in ROLES:
        if not found[role]:
            raise VthError(f"the netlist holds no {role} device")
        first = found[role][0]
        if any(not size.matches(first) for size in found[role]):
            raise VthError(f"the {role} devices differ in size: {sorted({(s.width, s.length) for s in found[role]})}")
        sizes[role] = first
    return sizes


@dataclass(frozen=True)
class Shift:
    role: str
    simulated: float
    predicted: float

    @property
    def error_pct(self):
        return abs(self.predicted - self.simulated) / abs(self.simulated) * 100


def shifts(values: dict, prediction: dict) -> list[Shift]:
    """values holds vth_ROLE_0 and vth_ROLE_1 from the bench, prediction the predicted shift of each role."""
    found = []
    for role in ROLES:
        try:
            zero, reverse, predicted = values[f"vth_{role}_0"], values[f"vth_{role}_1"], prediction[role]
        except KeyError as missing:
            raise VthError(f"no value {missing}") from None
        for value in (zero, reverse, predicted):
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise VthError(f"{role}: {value!r} is not a finite number")
        simulated = reverse - zero
        if not simulated > 0:
            raise VthError(f"{role}: the threshold does not rise under reverse bias ({simulated * 1e3:.2f} mV)")
        found.append(Shift(role, simulated, predicted))
    return found


def worst(found: list[Shift]) -> Shift:
    if not found:
        raise VthError("no shift to judge")
    return max(found, key=lambda shift: shift.error_pct)


def read_prediction(path, corner, sizes) -> dict:
    """The predicted shift of each role at corner, for exactly the sizes in the netlist."""
    path = Path(path)
    if not path.is_file():
        raise VthError(f"{path}: no such file; `wellsizer size` writes it")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise VthError(f"{path}: not JSON ({error.msg})") from None
    corners = table.get("corners") if isinstance(table, dict) else None
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise VthError(f"{path}: no prediction for corner {corner}")
    if table.get("vsb") != REVERSE_BIAS:
        raise VthError(f"{path}: the prediction is at VSB {table.get('vsb')} V, not {REVERSE_BIAS} V")
    entries = corners[corner]
    prediction = {}
    for role in ROLES:
        entry = entries.get(role)
        if not isinstance(entry, dict):
            raise VthError(f"{path}: corner {corner} has no {role} entry")
        try:
            size = Size(entry["kind"], float(entry["width"]), float(entry["length"]))
            prediction[role] = float(entry["shift"])
        except (KeyError, TypeError, ValueError):
            raise VthError(f"{path}: corner {corner} {role} entry is garbled") from None
        if not size.matches(sizes[role]):
            raise VthError(f"{path}: the {role} prediction is for {size.width:g}/{size.length:g}, the netlist has "
                           f"{sizes[role].width:g}/{sizes[role].length:g}; rebuild with make")
    return prediction


def simulate(folder, header, sizes) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    size_text = ".param " + " ".join(f"{role}_w={sizes[role].width:g} {role}_l={sizes[role].length:g}" for role in ROLES)
    deck = DECK.read_text().replace(".include header.spice", header_text.rstrip("\n"))
    deck = deck.replace(".include sizes.spice", size_text)
    names = tuple(f"vth_{role}_{index}" for role in ROLES for index in (0, 1))
    run = spice.Run(name="vth", deck=deck, measures=names)
    return spice.run_batch([run], folder, workers=1)["vth"].values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="vth", description="Threshold shift of the cell's devices at 1.0 V of "
                                     "reverse body bias against the sizer's prediction.")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--prediction", default=str(PREDICTION))
    arguments = parser.parse_args(argv)
    for name in ("netlist", "header", "corner", "folder"):
        if not getattr(arguments, name):
            print(f"error: no {name} given and SIGNOFF_{name.upper()} is not set", file=sys.stderr)
            return 2
    try:
        netlist = Path(arguments.netlist)
        if not netlist.is_file():
            raise VthError(f"{netlist}: no such file")
        sizes = cell_sizes(netlist.read_text())
        prediction = read_prediction(arguments.prediction, arguments.corner, sizes)
        found = shifts(simulate(arguments.folder, arguments.header, sizes), prediction)
    except (VthError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = {"pd": "n", "ax": "ax", "pu": "p"}
    for shift in found:
        print(f"shift_{names[shift.role]}_mv = {shift.simulated * 1e3:.3f}")
        print(f"predicted_{names[shift.role]}_mv = {shift.predicted * 1e3:.3f}")
        print(f"error_{names[shift.role]}_pct = {shift.error_pct:.3f}")
    print(f"shift_error_pct = {worst(found).error_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
