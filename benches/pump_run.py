"""Run one whole-pump deck under the sign-off header, in segments where ngspice stops.

ngspice with the kit's PSP models can stop on 'timestep too small' at a switching event, at a
time that moves with the tolerances. When a run stops, the next segment starts from the time
point one nanosecond before the stop. Every node voltage of that point becomes an initial
condition, held while the operating point sets the models' own internal nodes, the sources
continue from that time as piecewise-linear waveforms, and the next solver setting of the
list is used. The segments are joined into one record for the figures.
"""
import os
import re
import subprocess
import sys

import numpy as np

import figures
import measure

SETTINGS = [
    "method=gear reltol=2e-3",
    "method=gear reltol=1e-3",
    "method=gear reltol=5e-4",
]
BACKOFF = 1e-9      # a segment restarts this far before the point where the last one stopped
SEGMENTS = 12       # most segments that one run may take
SOURCE = re.compile(r"^([vi]\w*) (\S+) (\S+) (pulse|pwl)\((.*)\)\s*$", re.I)


def number(text, vdd):
    return measure.spice_number(text.replace("{vdd}", repr(vdd)))


def corners(kind, values, stop):
    """(time, value) corners of a pulse or pwl source up to stop."""
    if kind.lower() == "pwl":
        return list(zip(values[0::2], values[1::2]))
    low, high, delay, rise, fall, width, period = values
    points = [(0.0, low)]
    start = delay
    while start < stop:
        points += [(start, low), (start + rise, high), (start + rise + width, high),
                   (start + rise + width + fall, low)]
        start += period
    return points


def continued(line, start, stop, vdd):
    """A pulse or pwl source line, restarted at time start as a pwl waveform."""
    match = SOURCE.match(line)
    if not match:
        return line
    name, plus, minus, kind, body = match.groups()
    values = [number(word, vdd) for word in body.split()]
    points = corners(kind, values, stop)
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    kept = [(0.0, float(np.interp(start, times, levels)))]
    kept += [(time - start, level) for time, level in points if start < time <= stop]
    return f"{name} {plus} {minus} pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in kept) + ")"


def deck_text(root, bench, header, netlist, settings, raw_name, edit=None, state=None):
    """The bench deck with the sign-off header, absolute includes, these settings and, for a
    later segment, the state it starts from (time, initial conditions, source names)."""
    lines = open(os.path.join(root, "benches", f"{bench}.sp")).read().splitlines()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    body, skipping = [], False
    for line in lines[1:]:
        if edit:
            line = edit(line)
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.startswith(".include cells/"):
            line = ".include " + os.path.join(root, line.split()[1])
        elif line.startswith(".options "):
            line = ".options " + settings
        elif line.startswith("write "):
            line = f"write {raw_name}"
        elif state and line.startswith(".ic "):
            skipping = True
            line = state["ic"]
        elif state and line.startswith(".tran "):
            words = line.split()
            stop = measure.spice_number(words[2])
            line = f".tran {words[1]} {stop - state['start']:.6g} 0 {words[4]}"
        elif state:
            words = line.split()
            stop = state["stop"]
            line = continued(line, state["start"], stop, vdd)
        body.append(line)
    return "\n".join([f"{bench} under sign-off", f".include {header}", f".include {netlist}"] + body) + "\n"


def sources(text):
    """Nodes that a voltage source of the deck sets, which take no initial condition."""
    return {line.split()[1].lower() for line in text.splitlines() if re.match(r"^v\w* \S+ 0 ", line, re.I)}


def restart_state(raw, row, deck, stop):
    held = sources(deck) | {"0"}
    items = []
    for name in raw.names[1:]:
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in node[1] and node[1] not in held:
            items.append(f"v({node[1]})={raw.data[row, raw.columns[name]]:.9g}")
    lines, current = [], ".ic"
    for item in items:
        if len(current) + len(item) > 200:
            lines.append(current)
            current = "+"
        current += " " + item
    lines.append(current)
    return {"start": float(raw.time[row]), "stop": stop, "ic": "\n".join(lines)}


def ngspice(folder, name, text):
    """Write a deck, run it in batch mode, keep its log; return the exit code and the log."""
    path = os.path.join(folder, name)
    with open(path, "w") as deck:
        deck.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    return result.returncode, log


def stopped(log):
    return "Timestep too small" in log or "aborted" in log or "No. of Data Rows" not in log


def simulate(root, folder, bench, header, netlist, name=None, edit=None):
    """Run the deck to its end in segments; return the joined record and the settings used."""
    name = name or bench
    pieces, used, state = [], [], None
    stop = None
    for segment in range(SEGMENTS):
        settings = SETTINGS[segment % len(SETTINGS)]
        raw_name = f"{name}.seg{segment}.raw"
        text = deck_text(root, bench, header, netlist, settings, raw_name, edit, state)
        if stop is None:
            stop = measure.spice_number(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])
        code, log = ngspice(folder, f"{name}.seg{segment}.sp", text)
        raw_path = os.path.join(folder, raw_name)
        raw = measure.read_raw(raw_path) if os.path.exists(raw_path) and "No. of Data Rows" in log else None
        finished = raw is not None and not stopped(log) and code == 0
        if raw is not None and raw.points > 1:
            offset = state["start"] if state else 0.0
            data = np.array(raw.data, dtype=float)
            data[:, 0] += offset
            if not finished:
                # The last points before a stop are the solver's struggle, so they are dropped.
                row = max(0, int(np.searchsorted(data[:, 0], data[-1, 0] - BACKOFF)))
                data = data[:row + 1]
            pieces.append((raw.names, data if not pieces else data[1:]))
            used.append(settings)
            if not finished:
                state = restart_state(raw, row, text, stop)
                state["start"] = float(data[-1, 0])
        if os.path.exists(raw_path):
            os.remove(raw_path)
        if finished:
            break
        print(f"{name}: segment {segment} with '{settings}' stopped"
              + (f" at {state['start']:.6g} s" if state else " before its first point"), file=sys.stderr)
    else:
        raise measure.MeasureError(f"{name}: ngspice stopped in each of {SEGMENTS} segments")
    names = pieces[0][0]
    if any(piece[0] != names for piece in pieces):
        raise measure.MeasureError(f"{name}: the segments saved different vectors")
    joined = measure.Raw(os.path.join(folder, f"{name} (joined)"), names, np.concatenate([piece[1] for piece in pieces]))
    return joined, used


def main(argv):
    if len(argv) != 2 or argv[1] not in figures.BENCHES:
        print(f"usage: pump_run.py {'|'.join(figures.BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        raw, used = simulate(root, folder, bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        devices = measure.read_netlist(os.path.join(folder, f"{bench}.seg0.sp"), search=[root])
        lines = [measure._print(name, value) for name, value in figures.BENCHES[bench](raw, devices, vdd)]
    except (measure.MeasureError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"{len(used)} segments, settings: " + "; ".join(used))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
