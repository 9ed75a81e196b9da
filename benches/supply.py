#!/usr/bin/env python3
"""Efficiency at 20 uA after a wake-up, and where the supply current goes, from one whole-pump run."""
import os
import sys

import figures
import measure
import trim

# The wakeup deck is run as it stands, with an ammeter in the vdd pin of each block. Its load
# is 20 uA from en on, and the window opens once vout has settled.
WINDOW_START = 4e-6
# Transfer resistor of stage 2, as drawn; its value at the corner comes from a copy in the deck
TRANSFER = "rppd w=1u l=6.5u b=1"


# DECK

def split_pump(text):
    """cells/pump.sp with every block's vdd pin on its own net, fed through a 0 V ammeter."""
    lines, blocks = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and "vdd" in words[1:-1]:
            name = words[0]
            words = [words[0]] + [f"vdd_{name}" if word == "vdd" else word for word in words[1:]]
            lines += [f"vsup{name} vdd vdd_{name} 0", " ".join(words)]
            blocks.append(name)
        else:
            lines.append(line)
    if not blocks:
        raise measure.MeasureError("no block of the pump has a vdd pin")
    return "\n".join(lines) + "\n", blocks


def split_deck(text, header, netlist, pump, blocks):
    """The wakeup deck with the corner's header, the split pump, a resistor probe and the ammeters saved."""
    lines = text.splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    included = saved = False
    for line in lines[1:]:
        if line.strip() == ".include cells/pump.sp":
            line, included = f".include {pump}", True
        elif line.startswith("* END OF SAVED NETS"):
            body += ["save vprobe#branch"]
            body += [f"save v.xpump.vsup{name}#branch v(xpump.vdd_{name})" for name in blocks]
            saved = True
        elif line.startswith(".tran "):
            body += [f"xprobe probe 0 0 {TRANSFER}", "vprobe probe 0 1"]
        body.append(line)
    if not (included and saved):
        raise measure.MeasureError("the wakeup deck has no pump include or no saved nets block")
    return "\n".join(body) + "\n"


# FIGURES

def transfer_currents(raw, start, stop, ohms):
    """Mean current out of the stage 2 flying nodes into vout, and back, through both transfer resistors."""
    forward = backward = 0.0
    for node in ("xpump.xstage2.xa", "xpump.xstage2.xb"):
        total_forward = total_backward = 0.0
        for time, values in measure._chunks(raw, [node, "vout"], start, stop):
            current = (values[:, 0] - values[:, 1]) / ohms
            steps = 0.5 * (current[1:] + current[:-1]) * (time[1:] - time[:-1])
            total_forward += float(steps[steps > 0].sum())
            total_backward -= float(steps[steps < 0].sum())
        forward += total_forward / (stop - start)
        backward += total_backward / (stop - start)
    return forward, backward


def split_figures(raw, blocks, vdd):
    rises = measure.rising_edges(raw, "cmp", vdd / 2, WINDOW_START)
    start, stop = figures.whole_cycles(rises, max(1, len(rises) - 1))
    ohms = -1.0 / measure.mean(raw, "i(vprobe)", start, stop)
    if not 100 < ohms < 1e6:
        raise measure.MeasureError(f"transfer resistor probe gives {ohms:g} Ohm")
    supply = measure.mean(raw, "vdd", start, stop, other="i(vdd)")
    delivered = measure.mean(raw, "vout", start, stop, other="i(vload)")
    forward, backward = transfer_currents(raw, start, stop, ohms)
    found = [("efficiency_pct", 100 * delivered / -supply),
             ("idd_ua", -1e6 * measure.mean(raw, "i(vdd)", start, stop)),
             ("vout_v", measure.mean(raw, "vout", start, stop)),
             ("v2_v", measure.mean(raw, "xpump.v2", start, stop)),
             ("cmp_high_pct", 100 * measure.mean(raw, "cmp", start, stop) / vdd),
             ("transfer_ua", 1e6 * forward), ("reverse_ua", 1e6 * backward)]
    found += [(f"idd_{name[1:]}_ua", 1e6 * measure.mean(raw, f"v.xpump.vsup{name}#branch", start, stop))
              for name in blocks]
    return found


# RUN

def main():
    root = os.getcwd()
    try:
        folder, header, netlist, vdd = measure.command_environment()
        pump, blocks = split_pump(open(os.path.join(root, "cells", "pump.sp")).read())
        with open(os.path.join(folder, "pump.sp"), "w") as handle:
            handle.write(pump)
        deck = split_deck(open(os.path.join(root, "benches", "wakeup.sp")).read(), header, netlist,
                          os.path.join(folder, "pump.sp"), blocks)
        figures.operating_point(trim.ngspice(folder, "supply.sp", deck))
        raw = measure.read_raw(os.path.join(folder, "pump.raw"))
        devices = measure.read_netlist(os.path.join(folder, "supply.sp"), search=[root])
        found = split_figures(raw, blocks, vdd) + figures.wakeup(raw, devices, vdd)
        lines = [measure._print(name, value) for name, value in found]
    except (measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    os.remove(os.path.join(folder, "pump.raw"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
