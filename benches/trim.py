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


# DECKS

def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def ratio_deck(header, netlist, vdd):
    """Divider ratio of every code with vout held at the target, in one ngspice session."""
    lines = ["divider ratios", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vout vout 0 {TARGET}"]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)]
    lines += ["xdivide vdd 0 vout trim0 trim1 trim2 trim3 fb divider",
              ".control", "set num_threads=1"]
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {value * vdd:g}" for bit, value in enumerate(bits(code))]
        lines += ["op", f"let ratio{code} = v(fb)/v(vout)", f'echo "ratio{code} = $&ratio{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_deck(header, netlist):
    """Comparator trip points at fb, vref through 10 kOhm, fb ramped slowly up and down."""
    return "\n".join([
        "comparator thresholds", f".include {header}", f".include {netlist}",
        "vdd vdd 0 {vdd}", "venable bias_en 0 {vdd}",
        "vrefsrc refsrc 0 0.7", "rref refsrc vref 10k",
        "vfb fbsrc 0 pwl(0 0.68 2u 0.68 22u 0.72 42u 0.68)", "rfb fbsrc fb 50k",
        "xcompare vdd 0 vref fb bias_en cmp comparator", "xload cmp 0 cparasitic c=30f",
        ".options method=gear reltol=1e-4", ".tran 5n 42u",
        ".control", "set num_threads=1", "run", "let half = v(vdd)[0]/2",
        "meas tran up_at when v(cmp)=$&half fall=1", "meas tran down_at when v(cmp)=$&half rise=1 td=22u",
        "meas tran trip_up find v(fb) at=$&up_at", "meas tran trip_down find v(fb) at=$&down_at",
        'echo "trip_up = $&trip_up"', 'echo "trip_down = $&trip_down"', ".endc", ".end"]) + "\n"


def start_level(line, code):
    """The bench's starting vout moved by the nominal step of the divider, 28 mV a code."""
    level = float(re.search(r"v\(vout\)=([0-9.]+)", line)[1])
    return level + STEP * (code - MID_CODE)


def pump_deck(root, header, netlist, code):
    """The steady bench at this code, with absolute includes."""
    lines = open(os.path.join(root, "benches", "steady.sp")).read().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"vtrim(\d) (trim\d) 0 ", line)
        if match:
            line = f"vtrim{match[1]} {match[2]} 0 {{vdd*{bits(code)[int(match[1])]}}}"
        elif line.startswith(".ic v(vout)="):
            # vout starts as far below this code's output as the bench starts below code 8's
            line = re.sub(r"v\(vout\)=[0-9.]+", f"v(vout)={start_level(line, code):.4f}", line)
        elif line.startswith(".include cells/"):
            line = ".include " + os.path.join(root, line.split()[1])
        elif line.startswith("write "):
            line = f"write trim{code}.raw"
        body.append(line)
    return "\n".join([f"trim run at code {code}", f".include {header}", f".include {netlist}"] + body) + "\n"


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


def ratios(folder, header, netlist, vdd):
    log = ngspice(folder, "ratios.sp", ratio_deck(header, netlist, vdd))
    found = values(log, [f"ratio{code}" for code in range(16)], "the ratio deck")
    return [found[f"ratio{code}"] for code in range(16)]


def threshold(folder, header, netlist):
    """Centre of the comparator window at fb."""
    found = values(ngspice(folder, "thresholds.sp", threshold_deck(header, netlist)), ["trip_up", "trip_down"],
                   "the threshold deck")
    if not 0.6 < found["trip_down"] < found["trip_up"] < 0.8:
        raise measure.MeasureError(f"comparator window {found['trip_down']:.4g} to {found['trip_up']:.4g} V is not plausible")
    return (found["trip_up"] + found["trip_down"]) / 2


def pump_means(root, folder, header, netlist, code, vdd):
    """Mean output at no load and at 20 uA from one whole-pump run at this code."""
    ngspice(folder, f"trim{code}.sp", pump_deck(root, header, netlist, code))
    raw = measure.read_raw(os.path.join(folder, f"trim{code}.raw"))
    (start, stop), (idle_start, idle_stop) = figures.load_windows(raw, vdd, figures.STEADY_LOAD_STEP,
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
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        divider = ratios(folder, header, netlist, vdd)
        centre = threshold(folder, header, netlist)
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
