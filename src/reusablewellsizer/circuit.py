import re
from dataclasses import dataclass, field

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
# the kit's low-threshold devices, for the well drivers
DRIVER_MODELS = {**MODELS, "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
# the shortest channel in um that the kit's model of each kind covers
SHORTEST = {"nfet": 0.15, "pfet": 0.15, "nfet_lvt": 0.15, "pfet_lvt": 0.35}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def _check_name(text, what):
    if not isinstance(text, str) or not NAME.fullmatch(text):
        raise ValueError(f"{what} {text!r} is no valid SPICE name")
    return text


def _size(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{what} must be a positive number of um, not {value!r}")
    return round(float(value), 3)


@dataclass(frozen=True)
class Device:
    """One MOS device. width is the total over its fingers, in um."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1
    diffusion: float | None = None

    def __post_init__(self):
        _check_name(self.name, "device name")
        if self.kind not in DRIVER_MODELS:
            raise ValueError(f"device {self.name}: kind {self.kind!r} is none of {sorted(DRIVER_MODELS)}")
        for terminal in ("drain", "gate", "source", "body"):
            _check_name(getattr(self, terminal), f"device {self.name}: {terminal} net")
        object.__setattr__(self, "width", _size(self.width, f"device {self.name}: width"))
        object.__setattr__(self, "length", _size(self.length, f"device {self.name}: length"))
        if self.length < SHORTEST[self.kind]:
            raise ValueError(f"device {self.name}: a {self.kind} is {SHORTEST[self.kind]:g} um long at the shortest,"
                             f" not {self.length:g}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"device {self.name}: fingers must be a positive integer, not {self.fingers!r}")
        if self.diffusion is not None:
            object.__setattr__(self, "diffusion", _size(self.diffusion, f"device {self.name}: diffusion"))

    @property
    def model(self):
        return DRIVER_MODELS[self.kind]

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 3)

    @property
    def junctions(self):
        """Drain and source areas and perimeters of a finger, for a device given its diffusion length."""
        if self.diffusion is None:
            return ""
        width, extent = self.finger_width, self.diffusion
        area, perimeter = round(width * extent, 4), round(2 * (width + extent), 4)
        return f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"

    @property
    def nets(self):
        return self.drain, self.gate, self.source, self.body


@dataclass(frozen=True)
class Instance:
    """A placed subcircuit. nets follow the ports of the circuit placed."""

    name: str
    circuit: "Circuit"
    nets: tuple

    def __post_init__(self):
        _check_name(self.name, "instance name")
        if len(self.nets) != len(self.circuit.ports):
            raise ValueError(f"instance {self.name}: {len(self.nets)} nets for the "
                             f"{len(self.circuit.ports)} ports of {self.circuit.name}")
        for net in self.nets:
            _check_name(net, f"instance {self.name}: net")


@dataclass(frozen=True)
class Circuit:
    """A cell's devices and ports, from which both its SPICE subcircuit and its layout are made."""

    name: str
    ports: tuple
    devices: tuple = ()
    instances: tuple = field(default=())

    def __post_init__(self):
        _check_name(self.name, "circuit name")
        object.__setattr__(self, "ports", tuple(self.ports))
        object.__setattr__(self, "devices", tuple(self.devices))
        object.__setattr__(self, "instances", tuple(self.instances))
        if not self.ports:
            raise ValueError(f"circuit {self.name} has no ports")
        for port in self.ports:
            _check_name(port, f"circuit {self.name}: port")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"circuit {self.name} lists a port twice")
        names = [device.name for device in self.devices] + [instance.name for instance in self.instances]
        if len(set(names)) != len(names):
            raise ValueError(f"circuit {self.name} has two devices or instances of one name")
        if not names:
            raise ValueError(f"circuit {self.name} holds no device")
        used = {net for device in self.devices for net in device.nets}
        used |= {net for instance in self.instances for net in instance.nets}
        if missing := [port for port in self.ports if port not in used]:
            raise ValueError(f"circuit {self.name}: ports {missing} reach no device")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"circuit {self.name} has no device {name!r}")

    def subcircuits(self):
        """The circuits placed below this one, each once, deepest first."""
        found = []
        for instance in self.instances:
            for circuit in instance.circuit.subcircuits() + [instance.circuit]:
                if circuit.name == self.name:
                    raise ValueError(f"circuit {self.name} places itself")
                if all(circuit.name != other.name for other in found):
                    found.append(circuit)
        return found

    def spice(self):
        """The .subckt text. A device of several fingers is written once for each finger."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            names = [device.name] if device.fingers == 1 else [f"{device.name}_{index}" for index in range(device.fingers)]
            for name in names:
                lines.append(f"X{name} {' '.join(device.nets)} {device.model} "
                             f"w={device.finger_width:g} l={device.length:g}{device.junctions}")
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.circuit.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def netlist(self):
        """This circuit with every subcircuit it places, self-contained."""
        return "\n".join(circuit.spice() for circuit in self.subcircuits() + [self])
