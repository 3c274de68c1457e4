"""The core's devices in the simulated netlist, named as in its schematic

The channel configuration simulates the core drawn and extracted: Magic's netlist is flat, keeps the
schematic's net names, but numbers its devices (x0, x1, ...), draws a multi-finger device as one
device a finger and adds shorted dummies. The benches that name the core's devices (the noise
split by domain, the pair's gate current, the calibration check's mismatch draws) name them as in
cells/core.sp; this module finds, for each device of the simulated core, the schematic instances it
can be.

A device is known by its signature: model, gate, bulk, the set of drain and source (Magic may swap
them), length and width a finger for a MOS; model, nets in order, and sizes for any other leaf.
Schematic instances of the kit's standard cells are opened down to their transistors, whose
internal nets are named as Magic names them (instance_net). Identical devices on identical nets
share a signature, so a simulated device maps onto the set of schematic instances that share its
signature: the noise and mismatch code requires that set to be of one kind.

The map fails, rather than guess, when a simulated device matches no schematic device (a shorted
dummy, drain, gate and source on one net, is the one exception: it carries no current and makes no
noise at the output), or when the fingers of a signature differ in number between the two.
"""

import re
from collections import defaultdict
from dataclasses import dataclass

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
MOS = re.compile(r"sg13_(?:lv|hv)_(?:n|p)mos")


def number(text):
    """A SPICE number with its scale suffix: 7.5u, 740.00n, 2.516e-13."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines, lower case, continuations joined, comments and blank lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line {line!r} follows nothing")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: tuple


@dataclass(frozen=True)
class Subcircuit:
    ports: tuple
    instances: tuple
    others: tuple


def parse_instance(line):
    """An x line: name, nets, the model (the last word without '='), and its parameters."""
    words = line.replace(" = ", "=").split()
    positional = [word for word in words if "=" not in word]
    if len(positional) < 3:
        raise ValueError(f"instance line {line!r} has no nets or no model")
    params = tuple((key, value) for key, _, value in (word.partition("=") for word in words if "=" in word))
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params)


def subcircuits(text):
    """The .subckt definitions in a netlist, lower case, as {name: Subcircuit}; the first definition wins,
    as in ngspice. Lines other than x instances inside a subcircuit (parasitic c, any r) are kept apart."""
    found = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {current[0]} has no .ends before {line!r}")
            fields = [field for field in line.split()[1:] if "=" not in field]
            current = (fields[0], tuple(fields[1:]), [], [])
        elif word == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found.setdefault(current[0], Subcircuit(current[1], tuple(current[2]), tuple(current[3])))
            current = None
        elif current is not None:
            if word.startswith("x"):
                current[2].append(parse_instance(line))
            elif not word.startswith("."):
                current[3].append(line)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return found


@dataclass(frozen=True)
class Device:
    """A leaf device of a cell, flattened: path below the cell (x6, xorinv.xn0), nets in the cell's
    names, model and parameters."""
    path: str
    nets: tuple
    model: str
    params: tuple

    def value(self, key, default=None):
        for name, text in self.params:
            if name == key:
                return number(text)
        if default is None:
            raise ValueError(f"device {self.path} ({self.model}) has no {key}")
        return default

    @property
    def mos(self):
        return bool(MOS.fullmatch(self.model))

    @property
    def fingers(self):
        return round(self.value("ng", 1.0) * self.value("m", 1.0)) if self.mos else round(self.value("m", 1.0))

    @property
    def shorted(self):
        """A MOS with drain, gate and source on one net: a dummy."""
        return self.mos and len(set(self.nets[:3])) == 1

    @property
    def signature(self):
        def nm(value):
            return round(value * 1e9, 1)

        if self.mos:
            if len(self.nets) != 4:
                raise ValueError(f"MOS {self.path} has {len(self.nets)} nets, not 4")
            drain, gate, source, bulk = self.nets
            width = self.value("w") / self.value("ng", 1.0)
            return (self.model, frozenset((drain, source)), gate, bulk, nm(self.value("l")), nm(width))
        sizes = tuple(sorted((key, nm(number(value))) for key, value in self.params if key in ("w", "l")))
        return (self.model, self.nets, sizes)


def flatten(cell, definitions, path="", nets=None):
    """The leaf devices of a cell: instances of subcircuits that the definitions hold are opened, their
    internal nets named instance_net as in Magic's netlist; any other instance is a leaf."""
    if cell not in definitions:
        raise ValueError(f"no subcircuit {cell}")
    definition = definitions[cell]
    if nets is None:
        nets = {port: port for port in definition.ports}
    if definition.others and path:
        raise ValueError(f"subcircuit {cell} below {path[:-1]} holds elements that are not x instances: "
                         f"{definition.others[0]!r}")
    devices = []
    for instance in definition.instances:
        here = f"{path}{instance.name}"
        mapped = tuple(nets.get(net, f"{path.replace('.', '_')}{net}") for net in instance.nets)
        if instance.model in definitions:
            inner = definitions[instance.model]
            if len(inner.ports) != len(mapped):
                raise ValueError(f"{here} gives {len(mapped)} nets to {instance.model}, which has {len(inner.ports)} ports")
            devices += flatten(instance.model, definitions, here + ".", dict(zip(inner.ports, mapped)))
        else:
            devices.append(Device(here, mapped, instance.model, instance.params))
    return devices


def leaf_devices(cell, definitions):
    """The cell's leaf devices, and its own lines that are no x instances (an extraction's parasitic
    capacitors); such lines below the cell's own level fail."""
    if cell not in definitions:
        raise ValueError(f"no subcircuit {cell}")
    return flatten(cell, definitions), definitions[cell].others


class CellMap:
    """The devices of one cell as simulated, each with the schematic instances it can be.

    simulated: the netlist text that ngspice runs (signoff's cells.spice or $SIGNOFF_NETLIST);
    schematic: the cell's schematic text. Subcircuits that the schematic instantiates and does not
    define (the kit's standard cells) are taken from the simulated netlist."""

    def __init__(self, simulated, schematic, cell="core"):
        definitions = subcircuits(simulated)
        if cell not in definitions:
            raise ValueError(f"the simulated netlist holds no subcircuit {cell}")
        own = subcircuits(schematic)
        if cell not in own:
            raise ValueError(f"the schematic holds no subcircuit {cell}")
        self.cell = cell
        self.devices, others = leaf_devices(cell, definitions)
        for line in others:
            if not line.startswith("c"):
                raise ValueError(f"the simulated {cell} holds {line!r}: only capacitors are expected beside its devices")
        self.schematic, _ = leaf_devices(cell, {**definitions, **own})
        if definitions[cell].ports != own[cell].ports:
            raise ValueError(f"the simulated {cell} has ports {definitions[cell].ports}, the schematic {own[cell].ports}")

        by_signature = defaultdict(list)
        for device in self.schematic:
            by_signature[device.signature].append(device)
        self.dummies = []
        self.names = {}
        fingers = defaultdict(int)
        for device in self.devices:
            signature = device.signature
            if signature in by_signature:
                self.names[device.path] = tuple(other.path for other in by_signature[signature])
                fingers[signature] += device.fingers
            elif device.shorted:
                self.dummies.append(device.path)
            else:
                raise ValueError(f"the simulated {cell}'s device {device.path} ({device.model} on "
                                 f"{' '.join(device.nets)}) matches no device of its schematic")
        for signature, devices in by_signature.items():
            wanted = sum(device.fingers for device in devices)
            if fingers[signature] != wanted:
                raise ValueError(f"the simulated {cell} holds {fingers[signature]} fingers like its schematic's "
                                 f"{', '.join(device.path for device in devices)}, which have {wanted}")
        self.by_path = {device.path: device for device in self.devices}

    def device(self, path):
        """The simulated device that an element path below the cell belongs to (x6.nsg13_lv_pmos is in
        x6; xorinv.xn0.nsg13_lv_nmos in xorinv.xn0)."""
        parts = path.split(".")
        for end in range(len(parts), 0, -1):
            found = self.by_path.get(".".join(parts[:end]))
            if found is not None:
                return found
        raise ValueError(f"{self.cell}.{path} is no device of the simulated {self.cell}")

    def schematic_names(self, path):
        """The schematic instances that the simulated device at path can be; empty for a shorted dummy."""
        device = self.device(path)
        return self.names.get(device.path, ())

    def simulated(self, name):
        """The simulated devices that stand for the schematic instance name (a device path below the
        cell, as xpin1 or xorinv.xn0), all of those that share its signature."""
        found = [device for device in self.devices if name in self.names.get(device.path, ())]
        if not found:
            raise ValueError(f"no simulated device of {self.cell} stands for its schematic's {name}")
        return found
