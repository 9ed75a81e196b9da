#!/usr/bin/env python3
"""Trim of one corner or mismatch sample: a code from block runs, confirmed on the whole pump."""
import os
import re
import subprocess
import sys

import figures
import measure

TARGET = 2.8
MID_CODE = 8
STEP = 0.028                # nominal output step of one trim code, in V
# The whole-pump run of a code needs one whole no-load cycle, 7 to 9 us at tt, before its
# step to 20 uA. It sets these times itself, although they are now those of the steady bench.
LOAD_STEP = 12e-6
STOP = 15e-6


# DECKS

def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def steady_lines(root, header, netlist, code):
    """The steady bench at this code, with absolute includes and the corner's header first."""
    lines = open(os.path.join(root, "benches", "steady.sp")).read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"vtrim(\d) (trim\d) 0 ", line)
        if match:
            line = f"vtrim{match[1]} {match[2]} 0 {{vdd*{bits(code)[int(match[1])]}}}"
        elif line.startswith(".include cells/"):
            line = ".include " + os.path.join(root, line.split()[1])
        body.append(line)
    return [f".include {header}", f".include {netlist}"] + body


def stopped(lines, trims, force, analysis):
    """The same netlist with the clock and run held low, the trim pins and vout driven from the bench.

    Every device line stays as it is and in its place, so ngspice draws the same mismatch for
    the block runs as for the whole-pump run of this sample. Only sources and the control
    block change. The run starts from the bench's held levels and zero elsewhere (uic), since
    the operating point of the stopped pump does not converge for every mismatch sample.
    """
    body, skipping = [], False
    for line in lines:
        if line.startswith("+"):
            if not skipping:
                body.append(line)
            continue
        skipping = False
        match = re.match(r"vtrim(\d) (trim\d) 0 ", line)
        if match:
            line = f"vtrim{match[1]} {match[2]} 0 {trims[int(match[1])]}"
        elif line.startswith(".ic "):
            line = re.sub(r" v\(vout\)=\S+", "", line)
        elif line.startswith("vclk "):
            line = "vclk clksrc 0 0"
        elif line.startswith("vruns "):
            line = "vruns runs 0 0"
        elif line.startswith("iload "):
            line = "iload loadn 0 0"
        elif line.startswith(".tran "):
            skipping = True
            continue
        elif line.startswith(".control"):
            break
        body.append(line)
    return body + [f"vforce vout 0 {force}", ".control", "set num_threads=1"] + analysis + [".endc", ".end"]


# BLOCK RUN
# vout is held at the target while the code steps through all sixteen values, then the code
# is left at the mid value and vout is ramped slowly up through the comparator window and
# down again.
SETTLE = 12e-6              # the divider string settles from the start, about 4 us a time constant
DWELL = 2.5e-6              # time at each code, about nine time constants of fb through the mux
RAMP = 20e-6                # each way, 0.16 V at vout


def code_start(code):
    return SETTLE + code * DWELL


def trim_sources(vdd):
    """pwl of each trim pin: code k from code_start(k), and the mid code after the last."""
    steps = [(code_start(code), code) for code in range(1, 16)] + [(code_start(16), MID_CODE)]
    sources = []
    for bit in range(4):
        level = bits(0)[bit] * vdd
        points = [f"0 {level:g}"]
        for start, code in steps:
            new = bits(code)[bit] * vdd
            points += [f"{start * 1e6:.4f}u {level:g}", f"{start * 1e6 + 0.001:.4f}u {new:g}"]
            level = new
        sources.append("pwl(" + " ".join(points) + ")")
    return sources


def block_deck(root, header, netlist, vdd):
    """Divider ratio of every code and the comparator trip points at fb, in one run of the stopped pump."""
    ramp_start = code_start(16) + DWELL
    low, high = f"{TARGET - 0.08:g}", f"{TARGET + 0.08:g}"
    force = (f"pwl(0 {TARGET:g} {ramp_start * 1e6:.4f}u {TARGET:g} {(ramp_start + DWELL) * 1e6:.4f}u {low}"
             f" {(ramp_start + DWELL + RAMP) * 1e6:.4f}u {high} {(ramp_start + DWELL + 2 * RAMP) * 1e6:.4f}u {low})")
    stop = ramp_start + DWELL + 2 * RAMP
    turn = ramp_start + DWELL + RAMP
    analysis = [f"tran 5n {stop * 1e6:.4f}u uic"]
    for code in range(16):
        at = code_start(code) + DWELL - 0.01e-6
        analysis += [f"meas tran fb{code} find v(xpump.fb) at={at * 1e6:.4f}u",
                     f"meas tran out{code} find v(vout) at={at * 1e6:.4f}u",
                     f"let ratio{code} = fb{code}/out{code}", f'echo "ratio{code} = $&ratio{code}"']
    analysis += [
        "let half = v(vdd)[0]/2",
        f"meas tran up_at when v(cmp)=$&half fall=1 td={ramp_start * 1e6:.4f}u",
        f"meas tran down_at when v(cmp)=$&half rise=1 td={turn * 1e6:.4f}u",
        "meas tran trip_up find v(xpump.fb) at=$&up_at", "meas tran trip_down find v(xpump.fb) at=$&down_at",
        'echo "trip_up = $&trip_up"', 'echo "trip_down = $&trip_down"']
    lines = steady_lines(root, header, netlist, MID_CODE)
    return "\n".join(["divider ratios and comparator trip points in the stopped pump"]
                     + stopped(lines, trim_sources(vdd), force, analysis)) + "\n"


def start_level(line, code):
    """The bench's starting vout moved by the nominal step of the divider, 28 mV a code."""
    level = float(re.search(r"v\(vout\)=([0-9.]+)", line)[1])
    return level + STEP * (code - MID_CODE)


def pump_deck(root, header, netlist, code):
    """The steady bench at this code."""
    body = []
    for line in steady_lines(root, header, netlist, code):
        if line.startswith(".ic v(vout)="):
            # vout starts as far below this code's output as the bench starts below code 8's
            line = re.sub(r"v\(vout\)=[0-9.]+", f"v(vout)={start_level(line, code):.4f}", line)
        elif line.startswith("iload "):
            line = f"iload loadn 0 pwl(0 0 {LOAD_STEP * 1e6:g}u 0 {LOAD_STEP * 1e6 + 0.01:g}u 20u)"
        elif line.startswith(".tran "):
            words = line.split()
            words[2] = f"{STOP * 1e6:g}u"
            line = " ".join(words)
        elif line.startswith("write "):
            line = f"write trim{code}.raw"
        body.append(line)
    return "\n".join([f"trim run at code {code}"] + body) + "\n"


# RUNS

def ngspice(folder, name, text):
    """Write a deck, run it in batch mode and keep its log; a run that stops is an error."""
    path = os.path.join(folder, name)
    with open(path, "w") as deck:
        deck.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Timestep too small" in log or "aborted" in log:
        raise measure.MeasureError(f"ngspice failed on {name}, see {path}.log")
    return log


def values(log, names, name_of_deck):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", log, re.M)
        if not match:
            raise measure.MeasureError(f"{name_of_deck} printed no {name}")
        found[name] = float(match[1])
    return found


def block_figures(root, folder, header, netlist, vdd):
    """Divider ratios of the sixteen codes and the centre of the comparator window at fb."""
    log = ngspice(folder, "blocks.sp", block_deck(root, header, netlist, vdd))
    found = values(log, [f"ratio{code}" for code in range(16)] + ["trip_up", "trip_down"], "the block deck")
    if not 0.6 < found["trip_down"] < found["trip_up"] < 0.8:
        raise measure.MeasureError(f"comparator window {found['trip_down']:.4g} to {found['trip_up']:.4g} V is not plausible")
    return [found[f"ratio{code}"] for code in range(16)], (found["trip_up"] + found["trip_down"]) / 2


def pump_means(root, folder, header, netlist, code, vdd):
    """Mean output at no load and at 20 uA from one whole-pump run at this code."""
    ngspice(folder, f"trim{code}.sp", pump_deck(root, header, netlist, code))
    raw = measure.read_raw(os.path.join(folder, f"trim{code}.raw"))
    (start, stop), (idle_start, idle_stop) = figures.load_windows(raw, vdd, LOAD_STEP,
                                                                  figures.STEADY_SETTLE)
    means = measure.mean(raw, "vout", idle_start, idle_stop), measure.mean(raw, "vout", start, stop)
    os.remove(os.path.join(folder, f"trim{code}.raw"))
    return means


# SEARCH

def worst_error(means):
    return max(abs(value - TARGET) for value in means)


def predicted_code(divider, centre):
    return min(range(16), key=lambda code: abs(centre / divider[code] - TARGET))


def search(divider, centre, run):
    """The predicted code, and its neighbour where the confirmed centre misses by more than half a step."""
    code = predicted_code(divider, centre)
    runs = {code: run(code)}
    confirmed = sum(runs[code]) / 2
    step = abs(centre / divider[min(code + 1, 15)] - centre / divider[max(code - 1, 0)]) / (2 if 0 < code < 15 else 1)
    if abs(confirmed - TARGET) > step / 2:
        rising = centre / divider[min(code + 1, 15)] > centre / divider[code]
        neighbour = code + 1 if (confirmed < TARGET) == rising else code - 1
        if 0 <= neighbour <= 15:
            runs[neighbour] = run(neighbour)
            if worst_error(runs[neighbour]) < worst_error(runs[code]):
                code = neighbour
    return code, runs[code]


def main():
    root = os.getcwd()
    try:
        folder, header, netlist, vdd = measure.command_environment()
        divider, centre = block_figures(root, folder, header, netlist, vdd)
        code, (idle, loaded) = search(divider, centre,
                                      lambda trial: pump_means(root, folder, header, netlist, trial, vdd))
    except (measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # The spread before trim is the confirmed 20 uA mean moved to the mid code by the divider
    # ratios of this sample, not a run of its own.
    untrimmed = loaded * divider[code] / divider[MID_CODE]
    print(f"code = {code}")
    print(f"vout_0ua_v = {idle:.6g}")
    print(f"vout_20ua_v = {loaded:.6g}")
    print(f"untrimmed_20ua_v = {untrimmed:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
