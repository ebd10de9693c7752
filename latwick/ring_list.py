"""Guard ring lists"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Tap kinds and the device kinds that the layout check counts inside a ring
KINDS = ("ptap", "ntap")
DEVICE_KINDS = ("nfet", "pfet", "pnp", "resistor")

# Kit models by the device kind that the layout check finds for them. MIM
# capacitors need no ring and are left out of every list.
MODEL_KINDS = [
    (re.compile(r"^sky130_fd_pr__nfet_"), "nfet"),
    (re.compile(r"^sky130_fd_pr__pfet_"), "pfet"),
    (re.compile(r"^sky130_fd_pr__pnp_"), "pnp"),
    (re.compile(r"^sky130_fd_pr__res_"), "resistor"),
]
UNRINGED = re.compile(r"^sky130_fd_pr__cap_mim_")

SUFFIX = ".rings.toml"
RING_KEYS = {"name", "kind", "net", "count", "devices", "encloses"}


class RingListError(Exception):
    """A ring list can not be read or written."""


@dataclass
class Ring:
    """One ring that a cell must hold, as many times as it is placed."""

    name: str
    kind: str
    net: str
    count: int = 1
    encloses: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)

    def prefixed(self, instance):
        """Return this ring as seen from a cell that places its own through an instance."""
        return Ring(self.name, self.kind, self.net, self.count, [f"{instance}.{name}" for name in self.encloses],
                    dict(self.devices))


def path_for(directory, cell):
    """Return the ring list's path beside a cell's schematic."""
    return Path(directory) / f"{cell}{SUFFIX}"


def subcircuits(netlist):
    """Return {name: [instance line]} of every subcircuit in a SPICE text."""
    blocks, current = {}, None
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            blocks[current].append(words)
    return blocks


def model_of(words):
    """Return the model or subcircuit that an instance line names, the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise RingListError(f"instance {words[0]} names no model")
    return names[-1]


def device_kind(model):
    """Return the device kind of a kit model, None for one that needs no ring."""
    for pattern, kind in MODEL_KINDS:
        if pattern.match(model):
            return kind
    if UNRINGED.match(model):
        return None
    raise RingListError(f"model {model} is neither a ringed kit device nor a MIM capacitor")


def count_devices(netlist, subcircuit, instances=None):
    """Return the instances of a subcircuit that need a ring and their devices by kind, flattened.

    With instances, only those instance names of the subcircuit are taken.
    """
    blocks = subcircuits(netlist)
    if subcircuit not in blocks:
        raise RingListError(f"subcircuit {subcircuit} is not in the netlist")
    wanted = None if instances is None else set(instances)
    counts = {}

    def walk(name, depth):
        if depth > 20:
            raise RingListError(f"subcircuit {name} nests too deep")
        for words in blocks[name]:
            model = model_of(words)
            if model in blocks:
                walk(model, depth + 1)
                continue
            kind = device_kind(model)
            if kind is not None:
                counts[kind] = counts.get(kind, 0) + 1

    # take each chosen instance, a subcircuit whole
    names = []
    for words in blocks[subcircuit]:
        if wanted is not None and words[0] not in wanted:
            continue
        model = model_of(words)
        if model in blocks:
            before = dict(counts)
            walk(model, 1)
            if counts != before:
                names.append(words[0])
            continue
        kind = device_kind(model)
        if kind is not None:
            counts[kind] = counts.get(kind, 0) + 1
            names.append(words[0])
    if wanted is not None and wanted - {words[0] for words in blocks[subcircuit]}:
        missing = ", ".join(sorted(wanted - {words[0] for words in blocks[subcircuit]}))
        raise RingListError(f"subcircuit {subcircuit} holds no instance {missing}")
    return names, {kind: counts[kind] for kind in DEVICE_KINDS if counts.get(kind)}


def ring_around(name, kind, net, netlist, subcircuit, instances=None, count=1):
    """Return a ring around instances of a subcircuit, all of them by default, with their devices counted."""
    names, devices = count_devices(netlist, subcircuit, instances)
    if count > 1:
        if any(value % count for value in devices.values()):
            raise RingListError(f"ring {name}: {devices} do not split evenly over {count} places")
        devices = {kind: value // count for kind, value in devices.items()}
    return Ring(name, kind, net, count, names, devices)


def merged(rings):
    """Return rings with the entries of one name added up, failing where they disagree."""
    result = {}
    for ring in rings:
        if ring.name not in result:
            result[ring.name] = Ring(ring.name, ring.kind, ring.net, ring.count, list(ring.encloses),
                                     dict(ring.devices))
            continue
        held = result[ring.name]
        if (held.kind, held.net, held.devices) != (ring.kind, ring.net, ring.devices):
            raise RingListError(f"ring {ring.name} is listed twice with different kind, net or devices")
        held.count += ring.count
        held.encloses.extend(ring.encloses)
    return list(result.values())


def quoted(values, per_line=8):
    """Return a TOML array of names, eight to a line."""
    if len(values) <= per_line:
        return "[" + ", ".join(f'"{value}"' for value in values) + "]"
    lines = [", ".join(f'"{value}"' for value in values[start:start + per_line])
             for start in range(0, len(values), per_line)]
    return "[\n    " + ",\n    ".join(lines) + ",\n]"


def text(cell, rings, generator):
    """Return a cell's ring list as TOML with its generated-file header."""
    lines = [f"# Guard rings of {cell}", f"# Generated by {generator}. Do not edit.", "", f'cell = "{cell}"']
    for ring in rings:
        devices = ", ".join(f"{kind} = {value}" for kind, value in ring.devices.items())
        lines += [
            "",
            "[[ring]]",
            f'name = "{ring.name}"',
            f'kind = "{ring.kind}"',
            f'net = "{ring.net}"',
            f"count = {ring.count}",
            f"devices = {{ {devices} }}" if devices else "devices = {}",
            f"encloses = {quoted(ring.encloses)}",
        ]
    return "\n".join(lines) + "\n"


def check_entry(entry, where):
    """Return one [[ring]] table as a Ring, failing on a missing, unknown or wrongly typed key."""
    if not isinstance(entry, dict):
        raise RingListError(f"{where} is not a table")
    unknown = set(entry) - RING_KEYS
    if unknown:
        raise RingListError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    for key in ("name", "kind", "net"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise RingListError(f"{where} has no {key}")
    if entry["kind"] not in KINDS:
        raise RingListError(f"{where} is of kind {entry['kind']}, not one of {', '.join(KINDS)}")
    count = entry.get("count", 1)
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise RingListError(f"{where} has count {count!r}, expected a whole number of at least 1")
    devices = entry.get("devices", {})
    if not isinstance(devices, dict) or any(kind not in DEVICE_KINDS or not isinstance(value, int)
                                            or isinstance(value, bool) or value < 0
                                            for kind, value in devices.items()):
        raise RingListError(f"{where} has devices {devices!r}, expected whole counts of {', '.join(DEVICE_KINDS)}")
    encloses = entry.get("encloses", [])
    if not isinstance(encloses, list) or not all(isinstance(name, str) for name in encloses):
        raise RingListError(f"{where} has encloses {encloses!r}, expected a list of names")
    return Ring(entry["name"], entry["kind"], entry["net"], count, encloses, devices)


def read(path):
    """Return (cell, rings) of a ring list file, failing on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise RingListError(f"ring list {path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RingListError(f"ring list {path} is not readable TOML: {error}") from error
    unknown = set(data) - {"cell", "ring"}
    if unknown:
        raise RingListError(f"ring list {path} has unknown keys {', '.join(sorted(unknown))}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise RingListError(f"ring list {path} names no cell")
    entries = data.get("ring", [])
    if not isinstance(entries, list):
        raise RingListError(f"ring list {path} holds no [[ring]] tables")
    rings = [check_entry(entry, f"ring {index + 1} of {path}") for index, entry in enumerate(entries)]
    names = [ring.name for ring in rings]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise RingListError(f"ring list {path} names {', '.join(doubled)} more than once")
    return cell, rings
