#!/usr/bin/env python3
import argparse
import math
import mmap
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FORWARD_LIMIT = 0.4
CHUNK_ROWS = 8192
MOS_KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# Kit cells, never flattened
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    *MOS_KINDS,
}
KIT_MODELS = "libs.tech/ngspice/models"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasureError(Exception):
    pass


# RAW FILES

class Raw:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data  # points x variables, possibly a memory map
        self.columns = {name: index for index, name in enumerate(names)}
        self._time = None

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def time(self):
        if self._time is None:
            self._time = np.array(self.data[:, 0], dtype=float)
        return self._time

    def column(self, name):
        """Column of a vector, or -1 for ground. Accepts node, v(node), i(source) and source#branch."""
        key = name.strip().lower()
        if key in ("0", "gnd", "v(0)", "v(gnd)"):
            return -1
        match = re.fullmatch(r"([vi])\((.+)\)", key)
        if match and match[1] == "v":
            choices = [key, match[2]]
        elif match:
            choices = [key, match[2] + "#branch"]
        elif key.endswith("#branch"):
            choices = [key, f"i({key[:-7]})"]
        else:
            choices = [key, f"v({key})"]
        for choice in choices:
            if choice in self.columns:
                return self.columns[choice]
        raise MeasureError(f"{self.path}: no vector {name}")

    def vector(self, name):
        index = self.column(name)
        if index < 0:
            return np.zeros(self.points)
        return np.array(self.data[:, index], dtype=float)


def _header_value(lines, key, path):
    for line in lines:
        if line.lower().startswith(key.lower() + ":"):
            return line.split(":", 1)[1].strip()
    raise MeasureError(f"{path}: header has no '{key}' line")


def _read_plots(path):
    if path.stat().st_size == 0:
        raise MeasureError(f"{path}: empty raw file")
    with open(path, "rb") as handle:
        blob = mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ)
    plots, position = [], 0
    while re.compile(rb"\S").search(blob, position):
        marker = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M).search(blob, position)
        if not marker:
            raise MeasureError(f"{path}: no 'Binary:' or 'Values:' line after byte {position}")
        try:
            header = blob[position:marker.start()].decode("ascii").splitlines()
        except UnicodeDecodeError:
            raise MeasureError(f"{path}: garbled header near byte {position}") from None
        header = [line.strip() for line in header if line.strip()]
        if not header or not header[0].lower().startswith("title:"):
            raise MeasureError(f"{path}: a plot must begin with a 'Title:' line (byte {position})")
        flags = _header_value(header, "Flags", path).lower()
        if "complex" in flags:
            raise MeasureError(f"{path}: complex data is not read, only real")
        try:
            count = int(_header_value(header, "No. Variables", path))
            points = int(_header_value(header, "No. Points", path))
        except ValueError:
            raise MeasureError(f"{path}: garbled variable or point count") from None
        start = next((n for n, line in enumerate(header) if line.lower() == "variables:"), None)
        if start is None or count < 1:
            raise MeasureError(f"{path}: no variables")
        names = []
        for line in header[start + 1:start + 1 + count]:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise MeasureError(f"{path}: garbled variable line '{line}'")
            names.append(fields[1].lower())
        if len(names) != count:
            raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")

        body = marker.end()
        if marker[1] == b"Binary":
            end = body + 8 * count * points
            if end > len(blob):
                raise MeasureError(f"{path}: truncated, {points} points announced and {(len(blob) - body) // (8 * count)} present")
            data = np.memmap(path, dtype="<f8", mode="r", offset=body, shape=(points, count)) if points else np.zeros((0, count))
        else:
            data, end = _ascii_values(blob, body, count, points, path)
        plots.append(Raw(path, names, data))
        position = end
    return plots


def _ascii_values(blob, body, count, points, path):
    lines = blob[body:].decode("ascii", errors="replace").split("\n")
    data = np.empty((points, count))
    row = 0
    for point in range(points):
        fields = lines[row:row + count]
        if len(fields) < count:
            raise MeasureError(f"{path}: truncated at point {point} of {points}")
        first = fields[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise MeasureError(f"{path}: garbled point {point}: '{fields[0].strip()}'")
        try:
            data[point] = [float(first[1])] + [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}: garbled value at point {point}") from None
        row += count
        while row < len(lines) and not lines[row].strip():
            row += 1
    consumed = len("\n".join(lines[:row])) + (1 if row < len(lines) else 0)
    return data, body + consumed


def read_raw(path):
    """The transient plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    plots = [plot for plot in _read_plots(path) if plot.names[0] == "time"]
    if len(plots) != 1:
        raise MeasureError(f"{path}: {len(plots)} transient plots, expected exactly one")
    raw = plots[0]
    time = raw.time
    if raw.points < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not finite and increasing, the file is garbled")
    return raw


# NETLISTS

@dataclass
class Mos:
    path: str
    kind: str  # n or p
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Statement:
    words: list
    place: str


def _strip_comment(line):
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$(\s|$)", line)
    return line[:match.start()] if match else line


def _words(text):
    text = re.sub(r"\s*=\s*", "=", text.strip())
    return re.findall(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""", text)


def _is_kit_model_library(name):
    return KIT_MODELS in name.replace("\\", "/")


def _resolve(name, including, search):
    name = os.path.expandvars(name.strip("'\""))
    for folder in (including.parent, *search):
        candidate = Path(folder, name)
        if candidate.is_file():
            return candidate
    return None


DIRECTIVES_IGNORED = {
    ".param", ".option", ".options", ".opt", ".model", ".temp", ".ic", ".nodeset", ".tran", ".op", ".dc", ".ac",
    ".noise", ".meas", ".measure", ".save", ".print", ".plot", ".func", ".csparam", ".four", ".probe", ".width",
    ".title", ".osdi", ".disto", ".pz", ".sens", ".tf", ".sp",
}
ELEMENTS = set("abcdefghijklmnopqrstuvwy")


def _statements(path, search, title, seen):
    """Logical lines of a file and of the project files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise MeasureError(f"{path}: included twice or recursively")
    seen = seen | {path.resolve()}

    logical = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if number == 1 and title:
            continue
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        text = _strip_comment(line).strip()
        if stripped.startswith("+"):
            if not logical:
                raise MeasureError(f"{path}:{number}: continuation line with nothing to continue")
            logical[-1][1] += " " + text[1:]
        elif text:
            logical.append([number, text])

    statements, control = [], False
    for number, text in logical:
        place = f"{path}:{number}"
        words = _words(text)
        keyword = words[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            target = text.split(None, 1)[1].strip() if len(words) > 1 else ""
            if _is_kit_model_library(target):
                continue
            found = _resolve(target, path, search)
            if not found:
                raise MeasureError(f"{place}: cannot follow {words[0]} {target}")
            statements += _statements(found, search, False, seen)
        elif keyword == ".lib":
            if len(words) != 3 or not _is_kit_model_library(words[1]):
                raise MeasureError(f"{place}: only the kit's model libraries may be called by .lib")
        else:
            statements.append(Statement([word if word.startswith(("'", '"')) else word.lower() for word in words], place))
    if control:
        raise MeasureError(f"{path}: .control without .endc")
    return statements


def _instance(statement):
    words = statement.words
    nodes = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        nodes.append(word)
    if len(nodes) < 2:
        raise MeasureError(f"{statement.place}: instance {words[0]} has no nodes or no subcircuit")
    return nodes[:-1], nodes[-1]


def read_netlist(path, search=()):
    """Every sg13_lv MOS of a deck, flattened, with node names as ngspice writes them."""
    definitions, top, stack, globals_ = {}, [], [], set()
    for statement in _statements(path, [Path(folder) for folder in search], True, frozenset()):
        keyword = statement.words[0]
        body = stack[-1][2] if stack else top
        if keyword == ".subckt":
            if len(statement.words) < 2:
                raise MeasureError(f"{statement.place}: .subckt without a name")
            ports = []
            for word in statement.words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            stack.append((statement.words[1], ports, [], statement.place))
        elif keyword == ".ends":
            if not stack:
                raise MeasureError(f"{statement.place}: .ends without .subckt")
            name, ports, lines, place = stack.pop()
            if name in definitions:
                raise MeasureError(f"{place}: subcircuit {name} is defined twice")
            definitions[name] = (ports, lines)
        elif keyword == ".global":
            globals_.update(statement.words[1:])
        elif keyword in DIRECTIVES_IGNORED:
            pass
        elif keyword[0] == "x":
            body.append(statement)
        elif keyword[0] in ELEMENTS and len(statement.words) >= 3:
            pass
        else:
            raise MeasureError(f"{statement.place}: cannot parse '{' '.join(statement.words)}'")
    if stack:
        raise MeasureError(f"{stack[-1][3]}: .subckt {stack[-1][0]} has no .ends")

    devices = []

    def expand(lines, prefix, mapping, depth):
        if depth > 64:
            raise MeasureError(f"subcircuits nest too deep under {prefix}")

        def node(name):
            if name in ("0", "gnd"):
                return "0"
            if name in mapping:
                return mapping[name]
            if name in globals_ or not prefix:
                return name
            return f"{prefix}.{name}"

        for statement in lines:
            nodes, cell = _instance(statement)
            path = f"{prefix}.{statement.words[0]}" if prefix else statement.words[0]
            # The kit's MOS stays a leaf even where a deck defines a stand-in for it
            if cell in MOS_KINDS:
                if len(nodes) != 4:
                    raise MeasureError(f"{statement.place}: {cell} needs four nodes (d g s b)")
                devices.append(Mos(path, MOS_KINDS[cell], *map(node, nodes)))
            elif cell in definitions:
                ports, inner = definitions[cell]
                if len(nodes) != len(ports):
                    raise MeasureError(f"{statement.place}: {cell} has {len(ports)} ports, {len(nodes)} given")
                expand(inner, path, dict(zip(ports, map(node, nodes))), depth + 1)
            elif cell not in KIT_CELLS:
                raise MeasureError(f"{statement.place}: subcircuit {cell} is not defined")

    expand(top, "", {}, 0)
    return devices


# WINDOWS

def _span(raw, start, stop):
    time = raw.time
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    slack = 1e-9 * (time[-1] - time[0])
    if not stop > start:
        raise MeasureError(f"empty window from {start:g} s to {stop:g} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    return start, stop, int(np.searchsorted(time, start, "left")), int(np.searchsorted(time, stop, "right")) - 1


def _pick(block, columns):
    values = block[:, np.maximum(columns, 0)].astype(float)
    values[:, columns < 0] = 0.0
    return values


def _between(raw, columns, at, after):
    time = raw.time
    before = max(after - 1, 0)
    rows = _pick(np.asarray(raw.data[[before, after]]), columns)
    span = time[after] - time[before]
    weight = 0.0 if span == 0 else (at - time[before]) / span
    return rows[0] + weight * (rows[1] - rows[0])


def _chunks(raw, names, start=None, stop=None, size=CHUNK_ROWS):
    """(time, values) blocks over a window, with interpolated end points. Blocks share their edge rows."""
    columns = np.array([raw.column(name) for name in names], dtype=int)
    start, stop, first, last = _span(raw, start, stop)
    time = raw.time
    head = (start, _between(raw, columns, start, first)) if first > last or time[first] > start else None
    tail = (stop, _between(raw, columns, stop, min(last + 1, raw.points - 1))) if time[last] < stop else None

    low = first
    carry = head
    while True:
        high = min(low + size, last + 1)
        block_time = time[low:high]
        block = _pick(np.asarray(raw.data[low:high]), columns) if high > low else np.zeros((0, len(columns)))
        if not np.all(np.isfinite(block)):
            raise MeasureError(f"{raw.path}: values that are not finite near {time[low]:g} s")
        if carry is not None:
            block_time = np.concatenate(([carry[0]], block_time))
            block = np.vstack((carry[1], block))
        if high >= last + 1:
            if tail is not None:
                block_time = np.append(block_time, tail[0])
                block = np.vstack((block, tail[1]))
            yield block_time, block
            return
        yield block_time, block
        carry = (block_time[-1], block[-1])
        low = high


def _crossing(t0, t1, x0, x1):
    return t0 if x1 == x0 else t0 + (t1 - t0) * (-x0) / (x1 - x0)


# MEASUREMENTS

@dataclass
class Stress:
    volts: float
    device: str
    pair: str
    time: float


@dataclass
class Forward:
    seconds: float
    device: str
    junction: str
    time: float


def stress(raw, devices, start=None, stop=None):
    """Largest |Vgs|, |Vgd| or |Vds| of any MOS over a window."""
    if not devices:
        raise MeasureError("the netlist holds no sg13_lv MOS")
    nodes = sorted({name for device in devices for name in (device.drain, device.gate, device.source)})
    _check_nodes(raw, devices, nodes)
    where = {name: index for index, name in enumerate(nodes)}
    drain, gate, source = (np.array([where[getattr(device, part)] for device in devices]) for part in ("drain", "gate", "source"))

    worst = Stress(-1.0, "", "", math.nan)
    for time, values in _chunks(raw, nodes, start, stop):
        for pair, difference in (("gs", values[:, gate] - values[:, source]),
                                 ("gd", values[:, gate] - values[:, drain]),
                                 ("ds", values[:, drain] - values[:, source])):
            magnitude = np.abs(difference)
            row, column = np.unravel_index(np.argmax(magnitude), magnitude.shape)
            if magnitude[row, column] > worst.volts:
                worst = Stress(float(magnitude[row, column]), devices[column].path, pair, float(time[row]))
    return worst


def _junctions(devices):
    """(device index, junction, anode, cathode) of every junction that can be forward biased."""
    junctions = []
    for index, device in enumerate(devices):
        if device.kind == "n":
            junctions += [(index, "bs", device.bulk, device.source), (index, "bd", device.bulk, device.drain)]
        else:
            junctions += [(index, "sb", device.source, device.bulk), (index, "db", device.drain, device.bulk),
                          (index, "well", "0", device.bulk)]
    return junctions


def _check_nodes(raw, devices, nodes):
    for name in nodes:
        try:
            raw.column(name)
        except MeasureError:
            users = [device.path for device in devices if name in (device.drain, device.gate, device.source, device.bulk)]
            raise MeasureError(f"{raw.path}: no vector for node {name} of {users[0]}") from None


def forward_bias(raw, devices, start=None, stop=None, limit=FORWARD_LIMIT):
    """Longest time that one junction stays forward biased beyond the limit."""
    if not devices:
        raise MeasureError("the netlist holds no sg13_lv MOS")
    junctions = _junctions(devices)
    nodes = sorted({name for _, _, anode, cathode in junctions for name in (anode, cathode)})
    _check_nodes(raw, devices, nodes)
    where = {name: index for index, name in enumerate(nodes)}
    anode = np.array([where[junction[2]] for junction in junctions])
    cathode = np.array([where[junction[3]] for junction in junctions])

    longest = Forward(0.0, "", "", math.nan)
    since = np.full(len(junctions), np.nan)

    def close(index, end):
        nonlocal longest
        if end - since[index] > longest.seconds:
            device, name = devices[junctions[index][0]].path, junctions[index][1]
            longest = Forward(float(end - since[index]), device, name, float(since[index]))
        since[index] = np.nan

    first = True
    for time, values in _chunks(raw, nodes, start, stop):
        excess = values[:, anode] - values[:, cathode] - limit
        above = excess > 0
        if first:
            since[above[0]] = time[0]
            first = False
        rows, indices = np.nonzero(above[1:] != above[:-1])
        for row, index in zip(rows, indices):
            at = _crossing(time[row], time[row + 1], excess[row, index], excess[row + 1, index])
            if above[row + 1, index]:
                since[index] = at
            else:
                close(index, at)
        end = time[-1]
    for index in np.flatnonzero(~np.isnan(since)):
        close(index, end)
    return longest


def census(raw, devices, start=None, stop=None, level=1.25, limit=FORWARD_LIMIT, shortest=1e-9):
    """Every device pair above a stress level and every junction forward beyond the limit for
    longer than the shortest time, each with its worst value and when it happened."""
    if not devices:
        raise MeasureError("the netlist holds no sg13_lv MOS")
    junctions = _junctions(devices)
    nodes = sorted({name for device in devices for name in (device.drain, device.gate, device.source, device.bulk)}
                   | {"0"})
    _check_nodes(raw, devices, nodes)
    where = {name: index for index, name in enumerate(nodes)}
    pairs = [(index, pair, where[getattr(device, first)], where[getattr(device, second)])
             for index, device in enumerate(devices)
             for pair, first, second in (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"))]
    high = np.array([pair[2] for pair in pairs])
    low = np.array([pair[3] for pair in pairs])
    anode = np.array([where[junction[2]] for junction in junctions])
    cathode = np.array([where[junction[3]] for junction in junctions])

    peak = np.full(len(pairs), -1.0)
    peak_time = np.full(len(pairs), np.nan)
    longest = np.zeros(len(junctions))
    longest_from = np.full(len(junctions), np.nan)
    since = np.full(len(junctions), np.nan)
    first = True
    for time, values in _chunks(raw, nodes, start, stop):
        magnitude = np.abs(values[:, high] - values[:, low])
        rows = np.argmax(magnitude, axis=0)
        best = magnitude[rows, np.arange(len(pairs))]
        better = best > peak
        peak[better], peak_time[better] = best[better], time[rows[better]]

        excess = values[:, anode] - values[:, cathode] - limit
        above = excess > 0
        if first:
            since[above[0]] = time[0]
            first = False
        for row, index in zip(*np.nonzero(above[1:] != above[:-1])):
            at = _crossing(time[row], time[row + 1], excess[row, index], excess[row + 1, index])
            if above[row + 1, index]:
                since[index] = at
            else:
                if at - since[index] > longest[index]:
                    longest[index], longest_from[index] = at - since[index], since[index]
                since[index] = np.nan
        end = time[-1]
    for index in np.flatnonzero(~np.isnan(since)):
        if end - since[index] > longest[index]:
            longest[index], longest_from[index] = end - since[index], since[index]

    stressed = sorted(((float(peak[k]), devices[pairs[k][0]].path, pairs[k][1], float(peak_time[k]))
                       for k in np.flatnonzero(peak > level)), key=lambda row: (-row[0], row[1], row[2]))
    forward = sorted(((float(longest[k]), devices[junctions[k][0]].path, junctions[k][1], float(longest_from[k]))
                      for k in np.flatnonzero(longest > shortest)), key=lambda row: (-row[0], row[1], row[2]))
    return stressed, forward


def ripple(raw, node, start=None, stop=None):
    """Peak to peak of a node over a window, in volts."""
    low, high = math.inf, -math.inf
    for _, values in _chunks(raw, [node], start, stop):
        low, high = min(low, values.min()), max(high, values.max())
    return high - low


def mean(raw, node, start=None, stop=None, other=None):
    """Time-weighted mean of a vector, or of the product of two, over a window."""
    names = [node] if other is None else [node, other]
    total, first, last = 0.0, None, None
    for time, values in _chunks(raw, names, start, stop):
        product = values[:, 0] if other is None else values[:, 0] * values[:, 1]
        total += float(np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(time)))
        first = time[0] if first is None else first
        last = time[-1]
    return total / (last - first)


def rising_edges(raw, node, level, start=None, stop=None):
    """Times at which a node rises through a level."""
    return _edges(raw, node, level, start, stop, 1.0)


def falling_edges(raw, node, level, start=None, stop=None):
    """Times at which a node falls through a level."""
    return _edges(raw, node, level, start, stop, -1.0)


def _edges(raw, node, level, start, stop, sense):
    edges = []
    for time, values in _chunks(raw, [node], start, stop):
        excess = sense * (values[:, 0] - level)
        for row in np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0)):
            edges.append(_crossing(time[row], time[row + 1], excess[row], excess[row + 1]))
    return edges


def wake_time(raw, node, begin, reference, fraction=0.97, stop=None):
    """Seconds from begin until the node first reaches a fraction of the reference."""
    target = fraction * reference
    for time, values in _chunks(raw, [node], begin, stop):
        if values[0, 0] >= target:
            return 0.0
        break
    edges = rising_edges(raw, node, target, begin, stop)
    if not edges:
        raise MeasureError(f"{node} never reaches {target:g} V ({fraction:g} of {reference:g} V) after {begin:g} s")
    return edges[0] - begin


# COMMAND BENCHES

def command_environment():
    """Run folder, corner header, netlist and supply that signoff gives a command bench."""
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


# COMMAND LINE

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?s?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def _moment(raw, text):
    """A time, or edge:NODE:LEVEL:N for the Nth rising edge of a node (negative N counts from the end)."""
    if text is None:
        return None
    if not text.lower().startswith("edge:"):
        return spice_number(text)
    parts = text.split(":")
    if len(parts) != 4:
        raise MeasureError(f"edge reference '{text}' is not edge:NODE:LEVEL:N")
    node, level, count = parts[1], spice_number(parts[2]), int(parts[3])
    edges = rising_edges(raw, node, level)
    if count == 0 or abs(count) > len(edges):
        raise MeasureError(f"{node} has {len(edges)} rising edges through {level:g} V, edge {count} was asked for")
    return edges[count - 1 if count > 0 else count]


def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"


def _run(arguments):
    folder = Path(arguments.dir)
    raw = read_raw(folder / arguments.raw)
    start, stop = _moment(raw, getattr(arguments, "start", None)), _moment(raw, arguments.stop)
    command = arguments.command

    if command in ("stress", "forward"):
        devices = read_netlist(folder / arguments.netlist, arguments.path)
        if command == "stress":
            worst = stress(raw, devices, start, stop)
            return [_print(arguments.name or "stress_v", worst.volts),
                    f"worst stress: {worst.device} v{worst.pair} {worst.volts:.4g} V at {worst.time * 1e6:.6g} us"]
        longest = forward_bias(raw, devices, start, stop, arguments.limit)
        human = (f"longest forward bias: {longest.device} {longest.junction} {longest.seconds * 1e9:.4g} ns "
                 f"from {longest.time * 1e6:.6g} us" if longest.device else f"no junction forward biased beyond {arguments.limit:g} V")
        return [_print(arguments.name or "forward_ns", longest.seconds * 1e9), human]
    if command == "census":
        devices = read_netlist(folder / arguments.netlist, arguments.path)
        stressed, forward = census(raw, devices, start, stop, arguments.level, FORWARD_LIMIT, arguments.shortest)
        lines = [_print("census_stress_count", len(stressed)), _print("census_forward_count", len(forward))]
        lines += [f"stress {volts:.3f} V {pair} {device} at {time * 1e6:.4f} us" for volts, device, pair, time in stressed]
        lines += [f"forward {seconds * 1e9:.1f} ns {junction} {device} from {time * 1e6:.4f} us"
                  for seconds, device, junction, time in forward]
        return lines
    if command == "ripple":
        return [_print(arguments.name or "ripple_mv", 1e3 * ripple(raw, arguments.node, start, stop))]
    if command == "mean":
        return [_print(arguments.name or "mean", arguments.scale * mean(raw, arguments.node, start, stop, arguments.times))]
    if command == "edges":
        edges = rising_edges(raw, arguments.node, arguments.level, start, stop)
        name = arguments.name or "edge"
        return [_print(f"{name}_count", len(edges))] + [_print(f"{name}_{n}_us", t * 1e6) for n, t in enumerate(edges, 1)]
    if command == "wake":
        if arguments.reference is not None:
            reference = arguments.reference
        else:
            reference = mean(raw, arguments.node, _moment(raw, arguments.reference_from), _moment(raw, arguments.reference_to))
        begin = _moment(raw, arguments.begin)
        seconds = wake_time(raw, arguments.node, begin, reference, arguments.fraction, stop)
        return [_print(arguments.name or "wake_us", seconds * 1e6),
                f"{arguments.node} reaches {arguments.fraction:g} of {reference:.4g} V at {(begin + seconds) * 1e6:.6g} us"]
    raise MeasureError(f"unknown command {command}")


def parser():
    main = argparse.ArgumentParser(prog="measure.py", description="Figures from an ngspice raw file of the pump.")
    commands = main.add_subparsers(dest="command", required=True)

    def add(name, text, node=True):
        command = commands.add_parser(name, help=text)
        command.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder (default $SIGNOFF_DIR or .)")
        command.add_argument("--raw", default="pump.raw", help="raw file in the run folder")
        if name != "wake":
            command.add_argument("--from", dest="start", help="window start: a time (2u) or edge:NODE:LEVEL:N")
        command.add_argument("--to", dest="stop", help="window end, as --from")
        command.add_argument("--name", help="name of the printed figure")
        if node:
            command.add_argument("--node", required=True, help="node or vector (vout, v(vout), i(vsup))")
        return command

    for name, text in (("stress", "largest |Vgs|, |Vgd| or |Vds| of any MOS, in V"),
                       ("forward", "longest junction forward bias, in ns"),
                       ("census", "every device above a stress level and every junction forward for long")):
        command = add(name, text, node=False)
        command.add_argument("--netlist", default="run.sp", help="deck in the run folder")
        command.add_argument("--path", action="append", default=[], help="folder searched for .include files (repeatable)")
        if name == "forward":
            command.add_argument("--limit", type=float, default=FORWARD_LIMIT, help="forward voltage, in V")
        if name == "census":
            command.add_argument("--level", type=float, default=1.25, help="stress level listed, in V")
            command.add_argument("--shortest", type=spice_number, default=1e-9, help="shortest forward time listed")

    add("ripple", "peak to peak of a node, in mV")

    command = add("mean", "time-weighted mean of a vector or of a product")
    command.add_argument("--times", help="second vector of the product")
    command.add_argument("--scale", type=float, default=1.0, help="factor applied to the mean")

    command = add("edges", "rising crossings of a level, in us")
    command.add_argument("--level", type=spice_number, required=True)

    command = add("wake", "time to reach a fraction of a reference, in us")
    command.add_argument("--begin", required=True, help="start time, as --from")
    command.add_argument("--fraction", type=float, default=0.97)
    reference = command.add_mutually_exclusive_group(required=True)
    reference.add_argument("--reference", type=spice_number, help="reference value, in V")
    reference.add_argument("--reference-from", help="start of the window whose mean is the reference")
    command.add_argument("--reference-to", help="end of that window (default the end of the run)")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "path", None) == []:
        arguments.path = [Path.cwd()]
    try:
        lines = _run(arguments)
    except (MeasureError, OSError, ValueError) as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
