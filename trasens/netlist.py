# ==========================================================================
# netlist.py  subcircuits, devices and mismatch sigmas
# ==========================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PARAMETERS = ("delvto", "factuo", "w", "l")


class NetlistError(ValueError):
    """A netlist or model file that can't be read as expected."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1

    @property
    def area_um2(self):
        return self.width * self.length * 1e12


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def number(text):
    """A SPICE number with an optional scale suffix (6u, 0.13u, 740.00n)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def _lines(text):
    joined = []
    for line in text.split("\n"):
        line = line.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path):
    """{lower-case name: Subcircuit} of every subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    found, current = {}, None
    for line in _lines(path.read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            found[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes[-1].lower()
            if model in MODELS:
                if len(nodes) != 5:
                    raise NetlistError(f"{path}: {words[0]} needs four nodes")
                try:
                    current.devices.append(Device(words[0], MODELS[model], *nodes[:4], number(values["w"]), number(values["l"]),
                                                  int(number(values.get("ng", "1")))))
                except KeyError as missing:
                    raise NetlistError(f"{path}: {words[0]} has no {missing.args[0]}") from None
                if number(values.get("m", "1")) != 1:
                    raise NetlistError(f"{path}: {words[0]} has m other than 1, which shares one mismatch draw")
            else:
                current.instances.append((words[0], nodes[:-1], nodes[-1]))
    if not found:
        raise NetlistError(f"{path}: no subcircuit")
    return found


def subcircuit(circuits, name):
    try:
        return circuits[name.lower()]
    except KeyError:
        raise NetlistError(f"no subcircuit {name} in the netlist") from None


# --------------------------------------------------------------------------
# Mismatch
# --------------------------------------------------------------------------

def mismatch_constants(path):
    """{(kind, parameter): constant} from the kit's mismatch library."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such mismatch library")
    names = {"delvto": "delvto", "factuo": "factuo", "dw": "w", "dl": "l"}
    found = {}
    for kind, name, value in re.findall(r"(?im)^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)",
                                        path.read_text()):
        found[(kind.lower(), names[name.lower()])] = number(value)
    missing = [(kind, name) for kind in ("nmos", "pmos") for name in PARAMETERS if (kind, name) not in found]
    if missing:
        raise NetlistError(f"{path}: no mismatch constant for {missing}")
    return found


def sigmas(device, constants):
    """One sigma of each mismatch parameter of a device, as the kit's mismatch models draw it."""
    root = math.sqrt(device.area_um2)
    return {
        "delvto": constants[(device.kind, "delvto")] / root,
        "factuo": constants[(device.kind, "factuo")] / root,
        "w": constants[(device.kind, "w")],
        "l": constants[(device.kind, "l")],
    }


def instance_path(path, device):
    """The PSP instance inside the kit's subcircuit, as alter and print name it."""
    model = "nsg13_lv_nmos" if device.kind == "nmos" else "nsg13_lv_pmos"
    return f"@n.{path}.{device.name}.{model}".lower()
