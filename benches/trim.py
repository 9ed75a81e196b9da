"""Trim search of one corner or mismatch sample.

The whole pump runs at the mid code first. Its two means, scaled by the divider ratios of
each code, predict the code that centres both loads on the target. The pump then runs at
that code, and at a neighbour where the centre still misses by more than half a step.
"""
import os
import re
import sys

import figures
import measure
import pump_run

TARGET = 2.8
MID_CODE = 8
SETTLE = 1.5e-6     # start of the 20 uA window
LOAD_STEP = 4e-6    # the 20 uA load ends here
LENGTH = 24e-6      # long enough for one whole no-load cycle at the fast corner


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def trim_edit(code):
    """Line edits that turn the steady deck into one trim run at this code."""
    def edit(line):
        match = re.match(r"vtrim(\d) (trim\d) 0 ", line)
        if match:
            return f"vtrim{match[1]} {match[2]} 0 {{vdd*{bits(code)[int(match[1])]}}}"
        if line.startswith("iload "):
            step = LOAD_STEP * 1e6
            return f"iload loadn 0 pwl(0 20u {step:g}u 20u {step + 0.01:g}u 0)"
        if line.startswith(".tran "):
            return f".tran 1n {LENGTH * 1e6:g}u 0 5n uic"
        return line
    return edit


def ratio_deck(header, netlist, vdd):
    """Divider ratio of every code, with vout forced, in one ngspice session."""
    lines = ["divider ratios", f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vout vout 0 2.8"]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(4)]
    lines += ["xdivide vdd 0 vout trim0 trim1 trim2 trim3 fb divider", ".control", "set num_threads=1"]
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {value * vdd:g}" for bit, value in enumerate(bits(code))]
        lines += ["op", f"let ratio{code} = v(fb)/v(vout)", f'echo "ratio{code} = $&ratio{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ratios(folder, header, netlist, vdd):
    code, log = pump_run.ngspice(folder, "ratios.sp", ratio_deck(header, netlist, vdd))
    if code != 0 or pump_run.stopped(log) and "ratio0 =" not in log:
        raise measure.MeasureError(f"ngspice failed on the ratio deck, see {folder}/ratios.sp.log")
    found = dict(re.findall(r"^ratio(\d+) = ([-+0-9.e]+)$", log, re.M))
    if len(found) != 16:
        raise measure.MeasureError(f"the ratio deck gave {len(found)} of 16 ratios")
    return [float(found[str(code)]) for code in range(16)]


def pump_means(root, folder, header, netlist, code, vdd):
    raw, _ = pump_run.simulate(root, folder, "steady", header, netlist, f"trim_code{code}", trim_edit(code))
    (start, stop), (idle_start, idle_stop) = figures.load_windows(raw, vdd, SETTLE, LOAD_STEP, 1)
    loaded = measure.mean(raw, "vout", start, stop)
    idle = measure.mean(raw, "vout", idle_start, idle_stop)
    return idle, loaded


def worst_error(means):
    return max(abs(value - TARGET) for value in means)


def search(root, folder, header, netlist, vdd):
    divider = ratios(folder, header, netlist, vdd)
    runs = {MID_CODE: pump_means(root, folder, header, netlist, MID_CODE, vdd)}
    idle, loaded = runs[MID_CODE]

    # PREDICTED CODE
    scale = [divider[MID_CODE] / ratio for ratio in divider]
    code = min(range(16), key=lambda k: worst_error((idle * scale[k], loaded * scale[k])))
    if code not in runs:
        runs[code] = pump_means(root, folder, header, netlist, code, vdd)

    # NEIGHBOUR
    centre = sum(runs[code]) / 2
    step = abs(TARGET * (scale[min(code + 1, 15)] - scale[max(code - 1, 0)])) / 2
    if abs(centre - TARGET) > step / 2:
        neighbour = code + 1 if (centre - TARGET) * (scale[min(code + 1, 15)] - scale[code]) < 0 else code - 1
        if 0 <= neighbour <= 15 and neighbour not in runs:
            runs[neighbour] = pump_means(root, folder, header, netlist, neighbour, vdd)
        if neighbour in runs and worst_error(runs[neighbour]) < worst_error(runs[code]):
            code = neighbour
    return code, runs[code], runs[MID_CODE]


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        code, (idle, loaded), (_, untrimmed) = search(root, folder, header, netlist, vdd)
    except (measure.MeasureError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"vout_0ua_v = {idle:.6g}")
    print(f"vout_20ua_v = {loaded:.6g}")
    print(f"untrimmed_20ua_v = {untrimmed:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
