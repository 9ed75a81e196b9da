#!/usr/bin/env python3
"""Figures of the whole-pump benches, from the raw file and the deck of one run."""
import os
import sys

import measure

# TIMES OF THE DECKS' STIMULI
STEADY_LOAD_STEP = 12e-6    # steady: no load before, 20 uA from here
STEADY_SETTLE = 1e-6        # steady: the 20 uA window starts this long after the step
STEADY_WINDOW = 1e-6        # steady: stress and junctions from here on
WAKE_ENABLE = 0.5e-6        # wakeup: en rises here
WAKE_FINAL = 2e-6           # wakeup: the last part of the run gives the final mean
START = 50e-9               # wakeup: stress and junctions from here on
# pdentry: stress and junctions from here on, before its first entry at 1.5 us. The run starts
# from the held levels of a running pump, as steady does, and its first plate edges settle
# them; the wakeup bench covers the start from power-down.
PDENTRY_WINDOW = 1e-6
PUMP = "xpump."             # instance of the pump in every whole-pump deck


def operating_point(log):
    """Fails a run whose operating point did not converge.

    ngspice then falls back to a transient operating point, which does not hold the bench's
    initial conditions, so the run starts from another state and its figures are not the bench's.
    """
    if "Transient op started" in log or "source stepping failed" in log:
        raise measure.MeasureError("the operating point did not converge, so the run did not start from the bench's state")


def junctions_and_stress(raw, devices, start, stop):
    worst = measure.stress(raw, devices, start, stop)
    print(f"worst stress {worst.volts:.3f} V ({worst.pair}) on {worst.device} at {worst.time * 1e6:.3f} us")
    longest = measure.forward_bias(raw, devices, start, stop)
    if longest.device:
        print(f"longest forward bias {longest.seconds * 1e9:.3f} ns ({longest.junction}) on {longest.device}"
              f" from {longest.time * 1e6:.3f} us")
    return [("stress_v", worst.volts), ("forward_ns", 1e9 * longest.seconds)]


def whole_cycles(edges, cycles, sense="rising"):
    """First and last of cycles + 1 consecutive edges of cmp."""
    if len(edges) < cycles + 1:
        raise measure.MeasureError(f"{len(edges)} {sense} edges of cmp, {cycles + 1} needed for {cycles} whole cycles")
    return edges[0], edges[cycles]


def load_windows(raw, vdd, step, settle, idle_optional=False):
    """One whole no-load cycle before the load step, and whole cmp cycles at 20 uA from settle after it.

    The no-load cycle runs from the end of the first burst to the end of the next, that is
    between the first two falling edges of cmp, so it holds one whole decay and one burst that
    starts from the lower threshold. The 20 uA window runs between the first and the last
    rising edge of cmp from step + settle on.
    """
    rises = measure.rising_edges(raw, "cmp", vdd / 2, step + settle)
    loaded = whole_cycles(rises, max(1, len(rises) - 1))
    ends = measure.falling_edges(raw, "cmp", vdd / 2, START, step)
    if idle_optional and len(ends) < 2:
        return loaded, None
    return loaded, whole_cycles(ends, 1, "falling")


def steady(raw, devices, vdd):
    (start, stop), idle = load_windows(raw, vdd, STEADY_LOAD_STEP, STEADY_SETTLE, idle_optional=True)

    # 20 UA WINDOW
    supply = measure.mean(raw, "vdd", start, stop, other="i(vdd)")
    delivered = measure.mean(raw, "vout", start, stop, other="i(vload)")
    figures = [("vout_20ua_v", measure.mean(raw, "vout", start, stop)),
               ("ripple_20ua_mv", 1e3 * measure.ripple(raw, "vout", start, stop)),
               ("efficiency_pct", 100 * delivered / -supply)]

    # NO-LOAD WINDOW
    # A run too short for a whole no-load cycle prints no no-load figures, so their rows stay
    # unmeasured.
    if idle is not None:
        idle_start, idle_stop = idle
        figures += [("vout_0ua_v", measure.mean(raw, "vout", idle_start, idle_stop)),
                    ("ripple_0ua_mv", 1e3 * measure.ripple(raw, "vout", idle_start, idle_stop)),
                    ("idd_0ua_ua", -1e6 * measure.mean(raw, "i(vdd)", idle_start, idle_stop))]
    return figures + junctions_and_stress(raw, devices, STEADY_WINDOW, raw.time[-1])


def wakeup(raw, devices, vdd):
    end = raw.time[-1]
    final = measure.mean(raw, "vout", end - WAKE_FINAL, end)
    figures = [("final_v", final), ("wake_us", 1e6 * measure.wake_time(raw, "vout", WAKE_ENABLE, final, 0.97))]
    return figures + junctions_and_stress(raw, devices, START, end)


def pdentry(raw, devices, vdd):
    return junctions_and_stress(raw, devices, PDENTRY_WINDOW, raw.time[-1])


def pump_devices(devices):
    """The pump's MOS, without the kit cells that a deck puts on a pin in place of the sequencer."""
    inside = [device for device in devices if device.path.startswith(PUMP)]
    if not inside:
        raise measure.MeasureError(f"the netlist holds no MOS under {PUMP.rstrip('.')}")
    return inside


def kitpre(raw, devices, vdd):
    return junctions_and_stress(raw, pump_devices(devices), START, raw.time[-1])


BENCHES = {"steady": steady, "wakeup": wakeup, "pdentry": pdentry, "kitpre": kitpre}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.path.join(folder, "run.log")) as log:
            operating_point(log.read())
        raw = measure.read_raw(os.path.join(folder, "pump.raw"))
        devices = measure.read_netlist(os.path.join(folder, "run.sp"), search=[os.getcwd()])
        lines = [measure._print(name, value) for name, value in BENCHES[argv[1]](raw, devices, vdd)]
    except (measure.MeasureError, KeyError, ValueError, OSError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
