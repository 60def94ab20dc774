"""Output noise budget."""

import os
import re
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from . import MeasureError
from . import noise as noise_math
from .wrdata import read_settings, setting

RAW = "noise_budget.raw"
CELLS = "cells.spice"
CODES = "codes.txt"
TABLE = "budget.md"

LOW = 100.0
HIGH = 100e3
ABOVE = 20e3
CLOSURE = 1e-6
LARGEST = 5

DUT = "xdut"
TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"

MOS_VECTOR = re.compile(r"onoise\.m\.(?P<path>[\w.]+)\.m(?P<model>sky130_fd_pr__\w+?)(?:\.(?P<part>\w+))?")
RESISTOR_VECTOR = re.compile(r"onoise_(?:r\.(?P<path>[\w.]+)\.)?(?P<name>r\w*?)(?:_(?P<part>thermal|1overf))?")
MOS_PARTS = {"id", "1overf", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "igs", "igd", "igb"}
FLICKER = "1overf"

# device groups of each cell, by type, gate and the two channel nets (fnmatch patterns)
CONVEYOR = [
    ("follower source units", "pfet bp pb vdd"),
    ("follower source units", "pfet bp pb[01] vdd"),
    ("follower cascode", "pfet cp f pb"),
    ("level-up source units", "pfet bp pl vdd"),
    ("level-up source units", "pfet bp pl[01] vdd"),
    ("level-up cascode", "pfet cp b pl"),
    ("Q switches", "pfet q[01]b pb pb[01]"),
    ("Q switches", "pfet q[01]b pl pl[01]"),
    ("Q code inverters", "nfet q[01] q[01]b vss"),
    ("Q code inverters", "pfet q[01] q[01]b vdd"),
    ("follower M1", "nfet y f d"),
    ("follower shunt M1S", "nfet f d vss"),
    ("level-up diodes", "nfet m m d"),
    ("level-up diodes", "nfet b b m"),
    ("b decoupling", "nfet b d d"),
    ("M3", "nfet b t x"),
    ("M4", "nfet x x d"),
    ("top mirror input", "pfet t tm vdd"),
    ("top mirror input", "pfet cp t tm"),
]
CELL_GROUPS = {
    "cccii": CONVEYOR + [
        ("top copy z1", "pfet t tm1 vdd"),
        ("top copy z1", "pfet cp tm1 z1"),
        ("top copy z2", "pfet t tm2 vdd"),
        ("top copy z2", "pfet cp tm2 z2t"),
        ("replica z1", "nfet x z1 d"),
        ("replica z2", "nfet x z2b d"),
        ("replica z2", "nfet x r2 d"),
        ("replica z2 cascode", "nfet b z2b r2"),
    ],
    "cccii_q": CONVEYOR + [
        ("top copy z", "pfet t tm1 vdd"),
        ("top copy z", "pfet cp tm1 z"),
        ("replica z", "nfet x z d"),
    ],
    "vref": [
        ("stack source units", "pfet bp vhs vdd"),
        ("stack cascode", "pfet cp vh vhs"),
        ("vq diode", "nfet vq vq vss"),
        ("vq decoupling", "nfet vq vss vss"),
        ("level-up diode D3", "nfet vh vh vq"),
        ("nfet line", "pfet bp nb vdd"),
        ("nfet line", "nfet nb nb vss"),
        ("follower source units", "pfet bp fbs vdd"),
        ("follower cascode", "pfet cp fb fbs"),
        ("follower M1", "nfet vh fb vqx"),
        ("shunt PS", "pfet fb vqx vdd"),
        ("fb decoupling", "pfet fb vdd vdd"),
        ("sink units", "nfet nb vqx vss"),
        ("start-up charger", "pfet bp start vdd"),
        ("start-up charger", "nfet vq start vss"),
        ("start-up charger", "nfet start vdd vh"),
    ],
    "outcopy": [
        ("nfet mirror", "nfet zt zt vss"),
        ("nfet mirror", "nfet zt out vss"),
        ("nfet mirror", "nfet zt qdn vss"),
        ("nfet mirror", "nfet zt zt qdn"),
        ("nfet mirror", "nfet zt qmn vss"),
        ("nfet mirror", "nfet zt out qmn"),
        ("pfet mirror", "pfet zb zb vdd"),
        ("pfet mirror", "pfet zb out vdd"),
        ("pfet mirror", "pfet zb qdp vdd"),
        ("pfet mirror", "pfet zb zb qdp"),
        ("pfet mirror", "pfet zb qmp vdd"),
        ("pfet mirror", "pfet zb out qmp"),
    ],
    "idac": [
        ("input diodes", "nfet gate gate vss"),
        ("input cascodes", "nfet iref iref gate"),
        ("source units", "nfet gate middle[0-3] vss"),
        ("source cascodes", "nfet iref drain[0-3] middle[0-3]"),
        ("drain switches", "nfet n[0-3] drain[0-3] i0"),
    ],
    "bias": [
        ("bp diode units", "pfet bp s0 vdd"),
        ("bp cascode", "pfet cp bp s0"),
        ("bp decoupling", "pfet bp vdd vdd"),
        ("nfet line", "pfet bp nl vdd"),
        ("nfet line", "nfet nl nl vss"),
        ("cp diode", "nfet nl cp vss"),
        ("cp diode", "pfet cp cp vdd"),
        ("cp decoupling", "pfet cp vdd vdd"),
    ],
    "cap_c1": [("substrate ties", "res untied_substrate 0")],
    "cap_c2": [("substrate ties", "res untied_substrate 0")],
}
DUMMIES = "dummies"

# blocks of the filter by instance in calmbandpass, then the bench's own devices by name
BLOCKS = [
    ("conveyor1", "conveyor 1", {"x1": "cccii"}),
    ("conveyor2", "conveyor 2", {"x2": "cccii"}),
    ("conveyor_q", "conveyor Q", {"xq": "cccii_q"}),
    ("vref", "vref", {"xref": "vref"}),
    ("output_copy", "output copy", {"xo": "outcopy"}),
    ("dac", "DAC", {"xdac": "idac"}),
    ("bias", "bias", {"xbias": "bias"}),
    ("capacitors", "C1 and C2", {"xc1": "cap_c1", "xc2": "cap_c2"}),
    ("bench", "bench", {}),
]
BENCH_GROUPS = [
    ("sensor", "rsensor"),
    ("mid-rail divider", "rmid_*"),
    ("code pin drives", "xcode"),
    ("comparator load", "xpdiode"),
    ("comparator load", "xpsource"),
    ("comparator load", "xndiode"),
]


class Device:
    """One noisy device: its power densities by part, and where it sits."""

    def __init__(self, kind, path, model):
        self.kind = kind
        self.path = path
        self.model = model
        self.total = None
        self.parts = {}
        self.block = None
        self.group = None

    @property
    def name(self):
        return ".".join(self.path)


def read_raw(path):
    """Read an ngspice ascii raw file of real vectors into (names, columns)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()

    # read the header
    header = {}
    start = None
    for number, line in enumerate(lines):
        if line.strip() == "Variables:":
            start = number + 1
            break
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()
    if start is None:
        raise MeasureError(f"{path}: no Variables section (not an ascii raw file)")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags '{header.get('Flags', '')}', expected real vectors")
    if count < 2 or points < 2:
        raise MeasureError(f"{path}: {count} variables and {points} points")

    # read the variable names
    names = []
    for index, line in enumerate(lines[start:start + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(index):
            raise MeasureError(f"{path}: line {start + index + 1} is not variable {index}")
        names.append(fields[1])
    values_line = start + count
    if len(names) != count or values_line >= len(lines) or lines[values_line].strip() != "Values:":
        raise MeasureError(f"{path}: the variable list does not end in Values: after {count} names")
    if len(set(names)) != count:
        raise MeasureError(f"{path}: a variable name is repeated")

    # read the values, each point led by its index
    tokens = " ".join(lines[values_line + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values where {points} points of {count} variables need "
                           f"{points * (count + 1)} (truncated or garbled)")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise MeasureError(f"{path}: point indices out of order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return names, {name: data[:, column] for column, name in enumerate(names)}


def parse_vector(name):
    """Return (kind, path, model, part) of a device's noise vector; part None is the device's total."""
    match = MOS_VECTOR.fullmatch(name)
    if match:
        part = match["part"]
        if part is not None and part not in MOS_PARTS:
            raise MeasureError(f"vector {name}: unknown MOS noise part {part}")
        return "mos", tuple(match["path"].split(".")), match["model"], part
    match = RESISTOR_VECTOR.fullmatch(name)
    if match:
        path = tuple(match["path"].split(".")) if match["path"] else ()
        return "res", path + (match["name"],), None, match["part"]
    raise MeasureError(f"vector {name}: not a device noise vector that the budget can read")


def read_cells(path):
    """Return the subcircuits of a netlist as {name: (ports, {element: (nodes, model)})}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text().lower()

    # join continuation lines
    statements = []
    for line in text.splitlines():
        line = line.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    # collect each subcircuit's elements
    cells = {}
    current = None
    for statement in statements:
        fields = statement.split()
        head = fields[0]
        if head == ".subckt":
            ports = [field for field in fields[2:] if "=" not in field]
            current = cells.setdefault(fields[1], (ports, {}))
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] in "xr":
            nodes = [field for field in fields[1:] if "=" not in field]
            if head[0] == "x":
                current[1][head] = (nodes[:-1], nodes[-1])
            else:
                current[1][head] = (nodes[:2], "res")
    return cells


def _rules(cell):
    rules = []
    for group, text in CELL_GROUPS[cell]:
        kind, *nets = text.split()
        if kind == "res":
            rules.append((group, kind, None, nets))
        else:
            rules.append((group, kind, nets[0], nets[1:]))
    return rules


def _channel_matches(channel, patterns):
    first, second = channel
    one, two = patterns
    return (fnmatchcase(first, one) and fnmatchcase(second, two)) or (
        fnmatchcase(first, two) and fnmatchcase(second, one))


def _leaf(device, cells, cell, path):
    """Follow path from a block's cell down to the device; return its type and nets in the cell's names."""
    if cell not in cells:
        raise MeasureError(f"{device.name}: the netlist holds no subcircuit {cell}")
    ports, elements = cells[cell]
    nets = {port: port for port in ports}
    prefix = ""

    def outside(node):
        return nets.get(node, node if node == "0" else prefix + node)

    for step in path[:-1]:
        if step not in elements or elements[step][1] not in cells:
            raise MeasureError(f"{device.name}: no instance {step} of a project cell in {cell}")
        nodes, cell = elements[step]
        ports, elements = cells[cell]
        if len(ports) != len(nodes):
            raise MeasureError(f"{device.name}: instance {step} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
        nets = {port: outside(node) for port, node in zip(ports, nodes)}
        prefix += step + "."
    if path[-1] not in elements:
        raise MeasureError(f"{device.name}: no element {path[-1]} in {cell}")
    nodes, model = elements[path[-1]]
    nodes = [outside(node) for node in nodes]
    if device.kind == "res":
        if model != "res":
            raise MeasureError(f"{device.name}: a resistor's noise on element {path[-1]} of {cell}")
        return "res", nodes
    if model != device.model or len(nodes) != 4:
        raise MeasureError(f"{device.name}: element {path[-1]} of {cell} is not a four-pin {device.model}")
    kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else model
    return kind, nodes


def classify(device, cells):
    """Set the device's block and group."""
    path = device.path
    if path[0] != DUT:
        device.block = "bench"
        for group, pattern in BENCH_GROUPS:
            if fnmatchcase(path[0], pattern):
                device.group = group
                return
        raise MeasureError(f"{device.name}: no group for this bench device")

    if len(path) < 3:
        raise MeasureError(f"{device.name}: not inside a block of the filter")
    for key, _, instances in BLOCKS:
        if path[1] in instances:
            device.block = key
            cell = instances[path[1]]
            break
    else:
        raise MeasureError(f"{device.name}: {path[1]} is not a known block of calmbandpass")

    kind, nodes = _leaf(device, cells, cell, path[2:])
    if kind == "res":
        gate, channel = None, nodes
    else:
        drain, gate, source, _ = nodes
        channel = [drain, source]
        if drain == gate == source:
            device.group = DUMMIES
            return
    for group, rule_kind, rule_gate, rule_channel in _rules(cell):
        if rule_kind == kind and (rule_gate is None or fnmatchcase(gate, rule_gate)) and _channel_matches(
                channel, rule_channel):
            device.group = group
            return
    described = f"gate {gate}, channel {' '.join(channel)}" if gate else f"nets {' '.join(channel)}"
    raise MeasureError(f"{device.name}: a {kind} in {cell} ({described}) fits no device group")


def collect(names, vectors):
    """Group the noise vectors by device and check that each device's parts add up to its total."""
    devices = {}
    for name in names[1:]:
        if name in (TOTAL, INPUT):
            continue
        kind, path, model, part = parse_vector(name)
        device = devices.setdefault((kind, path), Device(kind, path, model))
        power = vectors[name] ** 2
        if part is None:
            device.total = power
        else:
            device.parts[part] = power
    if not devices:
        raise MeasureError("no device noise vectors (run .noise with its points per summary set)")
    if TOTAL not in vectors:
        raise MeasureError(f"no {TOTAL} vector")

    # each device's parts against its total
    scale = np.max(vectors[TOTAL] ** 2)
    for device in devices.values():
        if device.total is None:
            raise MeasureError(f"{device.name}: parts without a total")
        if not device.parts:
            raise MeasureError(f"{device.name}: a total without its parts")
        error = np.max(np.abs(sum(device.parts.values()) - device.total)) / scale
        if error > CLOSURE:
            raise MeasureError(f"{device.name}: its noise parts miss its total by {error:.3g} of the output noise power")
    return list(devices.values())


def band_power(frequency, power, low=LOW, high=HIGH):
    """Integrate a power density exactly as the noise bench integrates its density."""
    return noise_math.integrated_rms(frequency, np.sqrt(power), low, high) ** 2


def budget(folder):
    """Return the budget of one run as a dict: total power, blocks and groups with their powers."""
    folder = Path(folder)
    names, vectors = read_raw(folder / RAW)
    cells = read_cells(folder / CELLS)
    if names[0] != "frequency":
        raise MeasureError(f"{folder / RAW}: the scale is {names[0]}, not frequency")
    frequency = vectors[names[0]]
    devices = collect(names, vectors)
    for device in devices:
        classify(device, cells)

    # the devices' sum against the output noise, at every frequency
    total_density = vectors[TOTAL] ** 2
    summed = sum(device.total for device in devices)
    error = np.abs(summed - total_density) / np.maximum(total_density, np.finfo(float).tiny)
    if np.max(error) > CLOSURE:
        raise MeasureError(f"{folder / RAW}: the devices' noise misses {TOTAL} by {np.max(error):.3g} "
                           f"at {frequency[np.argmax(error)]:.6g} Hz")
    total = band_power(frequency, total_density)
    if total <= 0:
        raise MeasureError(f"{folder / RAW}: no output noise")

    # integrate each device, then add up its group and block
    groups = {}
    for device in devices:
        flicker = device.parts.get(FLICKER, np.zeros_like(frequency))
        figures = np.array([
            band_power(frequency, device.total),
            band_power(frequency, device.total, ABOVE, HIGH),
            band_power(frequency, flicker),
        ])
        entry = groups.setdefault((device.block, device.group), [0, np.zeros(3)])
        entry[0] += 1
        entry[1] += figures

    # check the integrated sum too
    summed_power = sum(entry[1][0] for entry in groups.values())
    if abs(summed_power / total - 1) > CLOSURE:
        raise MeasureError(f"{folder / RAW}: the devices' noise power adds up to {summed_power / total:.6g} of the total")
    return {"frequency": frequency, "total": total, "groups": groups}


def _share(value, total):
    return 100 * value / total


def largest_groups(groups, count=LARGEST):
    """The count groups of most noise power, largest first."""
    return sorted(groups.items(), key=lambda item: item[1][1][0], reverse=True)[:count]


def _row(names, count, figures, total):
    shares = " | ".join(f"{_share(value, total):.2f}" for value in figures)
    return f"| {' | '.join(names)} | {count} | {shares} |"


def write_table(path, result, corner=None, codes=None):
    total = result["total"]
    groups = result["groups"]
    labels = {key: label for key, label, _ in BLOCKS}
    where = f" at {corner}" if corner else ""
    opening = f"With N = {codes[0]:g} and Q code {codes[1]:g}{where}, the" if codes else f"The{where}"
    group_heading = ["| block | group | devices | share (%) | above 20 kHz (%) | flicker (%) |",
                     "|---|---|---:|---:|---:|---:|"]

    lines = [
        "# Output noise budget",
        "",
        f"{opening} filter's output noise from {LOW:g} Hz to {HIGH / 1e3:g} kHz is "
        f"{np.sqrt(total) * 1e12:.2f} pA rms. Every percentage below is a part of that noise power, "
        "so the shares of the blocks add up to 100%, and the part above 20 kHz and the flicker part "
        "are given in the same unit. Devices are grouped by their connections in the simulated netlist, "
        "so the fingers of a drawn cell fall in the group of the schematic device they come from, "
        "and its dummies in a group of their own.",
        "",
        "## Blocks",
        "",
        "| block | devices | share (%) | above 20 kHz (%) | flicker (%) |",
        "|---|---:|---:|---:|---:|",
    ]
    for key, label, _ in BLOCKS:
        members = [entry for (block, _), entry in groups.items() if block == key]
        count = sum(entry[0] for entry in members)
        figures = sum((entry[1] for entry in members), np.zeros(3))
        lines.append(_row([label], count, figures, total))

    lines += ["", "## Largest groups", ""] + group_heading
    for (block, group), (count, figures) in largest_groups(groups):
        lines.append(_row([labels[block], group], count, figures, total))

    lines += ["", "## Groups", ""] + group_heading
    for key, label, _ in BLOCKS:
        members = sorted(((group, entry) for (block, group), entry in groups.items() if block == key),
                         key=lambda item: item[1][1][0], reverse=True)
        for group, (count, figures) in members:
            lines.append(_row([label, group], count, figures, total))
    Path(path).write_text("\n".join(lines) + "\n")


def noise_budget(folder):
    folder = Path(folder)
    result = budget(folder)
    total = result["total"]
    groups = result["groups"]

    # read the codes for the table's heading
    path = folder / CODES
    settings = read_settings(path)
    codes = (setting(settings, "n_code", path), setting(settings, "q_code", path))
    write_table(folder / TABLE, result, os.environ.get("SIGNOFF_CORNER"), codes)

    figures = [("total_pa", np.sqrt(total) * 1e12)]
    for key, _, _ in BLOCKS:
        power = sum(entry[1][0] for (block, _), entry in groups.items() if block == key)
        figures.append((f"{key}_pct", _share(power, total)))
    all_figures = sum((entry[1] for entry in groups.values()), np.zeros(3))
    figures.append(("above_20k_pct", _share(all_figures[1], total)))
    figures.append(("flicker_pct", _share(all_figures[2], total)))
    figures.append(("largest_group_pct", _share(largest_groups(groups, 1)[0][1][1][0], total)))
    return figures
