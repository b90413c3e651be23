"""Saturation margin, |Vds| - Vdsat, of the signal-path devices at the operating point.

Devices of a block that may be replaced by its extracted netlist are found by
their terminal nets, because extraction renames and splits them. Every other
block is probed by instance name. Both are read from the netlist that the
bench simulates, so each probe names the model the device really has.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from wurx.spicedata import DataError

MOS_MODEL = re.compile(r"sky130_fd_pr__([np])fet_\w+")
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)


@dataclass(frozen=True)
class Mos:
    path: str  # instance path inside the cell, e.g. "x1.x0"
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return MOS_MODEL.fullmatch(self.model)[1]

    def channel(self):
        return {self.drain, self.source}


@dataclass(frozen=True)
class ByNets:
    """A device found by its nets: gate and both channel ends, either of which may be free.

    A channel end may also name an earlier probe, which stands for the other
    channel end of the devices that probe found.
    """

    name: str
    polarity: str
    channel: tuple
    gate: str = None


@dataclass(frozen=True)
class ByName:
    name: str
    path: str  # instance path inside the cell


def logical_lines(text):
    """Lines of a SPICE file with comments removed and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DataError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(path, depth=0):
    """{name: (ports, element lines)} of every subcircuit in a netlist and the files it includes."""
    path = Path(path)
    if depth > 8:
        raise DataError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise DataError(f"{path}: no such netlist")
    subcircuits = {}
    current = None
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if include := INCLUDE.match(line):
            name = include[1].strip("'\"")
            found = next((p for p in (path.parent / name, Path(name)) if p.is_file()), None)
            if found is None:
                raise DataError(f"{path}: included file {name} not found")
            subcircuits.update(read_subcircuits(found, depth + 1))
        elif fields[0] == ".subckt":
            if current or len(fields) < 2:
                raise DataError(f"{path}: unexpected {line}")
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if not current:
                raise DataError(f"{path}: .ends outside a subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current and not fields[0].startswith("."):
            current[2].append(fields)
    if current:
        raise DataError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits


def mos_devices(subcircuits, cell, prefix="", nets=None, depth=0):
    """Every MOS of a cell, through its own subcircuits, with nets named as in the cell.

    A net inside a lower subcircuit that is not one of its ports gets the
    instance path as a prefix, so it cannot be mistaken for a net of the cell.
    """
    if cell not in subcircuits:
        raise DataError(f"no subcircuit {cell} in the netlist")
    if depth > 8:
        raise DataError(f"{cell}: hierarchy too deep")
    elements = subcircuits[cell][1]
    devices = []
    for fields in elements:
        if not fields[0].startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 2:
            raise DataError(f"{cell}: instance {fields[0]} has no model")
        model, nodes = nodes[-1], nodes[:-1]
        path = prefix + fields[0]
        local = nodes if nets is None else [nets.get(node, prefix + node) for node in nodes]
        # a cell that extraction made around a device is defined in the netlist, a kit device is not
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(local):
                raise DataError(f"{cell}: instance {fields[0]} of {model} has {len(local)} nodes for {len(inner_ports)} ports")
            devices += mos_devices(subcircuits, model, path + ".", dict(zip(inner_ports, local)), depth + 1)
        elif MOS_MODEL.fullmatch(model):
            if len(local) != 4:
                raise DataError(f"{cell}: MOS {fields[0]} has {len(local)} terminals, not 4")
            devices.append(Mos(path, model, *local))
    return devices


def by_name(devices, probe):
    found = [device for device in devices if device.path == probe.path.lower()]
    if not found:
        raise DataError(f"{probe.name}: no MOS {probe.path} in the netlist")
    return found


def by_nets(devices, probes):
    """{probe name: [devices]} for probes found by nets; each must match one set of nets."""
    found = {}
    for probe in probes:
        ends = []
        for end in probe.channel:
            if end in found and found[end][1] is None:
                raise DataError(f"{probe.name}: {end} has no single free channel end to start from")
            ends.append(found[end][1] if end in found else end)
        matches = []
        for device in devices:
            off = device.gate == ("vss" if device.polarity == "n" else "vdd")
            if device.polarity != probe.polarity or off:
                continue
            if probe.gate and device.gate != probe.gate:
                continue
            channel = device.channel()
            fixed = [end for end in ends if end is not None]
            if len(channel) != 2 or not set(fixed) <= channel:
                continue
            if len(fixed) == 2 and channel != set(fixed):
                continue
            matches.append(device)
        if not matches:
            raise DataError(f"{probe.name}: no device with gate {probe.gate or 'any'} and channel {ends}")
        groups = {(device.gate, frozenset(device.channel())) for device in matches}
        if len(groups) > 1:
            raise DataError(f"{probe.name}: {len(groups)} different devices match, {[device.path for device in matches]}")
        free = [net for net in matches[0].channel() if net not in ends]
        found[probe.name] = (matches, free[0] if len(free) == 1 else None)
    return {name: matches for name, (matches, _) in found.items()}


def probe_name(instance, device):
    """The ngspice vector of a device parameter, for an instance path in the bench."""
    return f"@m.{instance}.{device.path}.m{device.model}"


def parse_margins(output, count, codes):
    """[{code: margin in V}] for probes 0 .. count-1, from lines 'margin CODE INDEX VDS VDSAT'."""
    margins = [{} for _ in range(count)]
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "margin":
            continue
        try:
            code, index = int(fields[1]), int(fields[2])
            vds, vdsat = float(fields[3]), float(fields[4])
        except (IndexError, ValueError):
            raise DataError(f"garbled line: {line.strip()}") from None
        if len(fields) != 5 or not 0 <= index < count or code not in codes:
            raise DataError(f"unexpected line: {line.strip()}")
        if not (math.isfinite(vds) and math.isfinite(vdsat)) or vdsat <= 0:
            raise DataError(f"no usable Vds and Vdsat in: {line.strip()}")
        if code in margins[index]:
            raise DataError(f"probe {index} at code {code} printed twice")
        margins[index][code] = abs(vds) - vdsat
    for index, by_code in enumerate(margins):
        if sorted(by_code) != sorted(codes):
            raise DataError(f"probe {index}: margins for codes {sorted(by_code)}, expected {sorted(codes)}")
    return margins


def least_by_label(margins, labels):
    """{label: (margin, code, probe index)}: the least margin of the probes under each label."""
    if len(labels) != len(margins):
        raise DataError(f"{len(labels)} labels for {len(margins)} probes")
    worst = {}
    for index, (label, by_code) in enumerate(zip(labels, margins)):
        for code, margin in by_code.items():
            if label not in worst or margin < worst[label][0]:
                worst[label] = (margin, code, index)
    return worst
