#!/usr/bin/env python3
"""Writes the SAVED NETS block of the whole-pump decks: every net on a MOS terminal.

`save allv` also keeps the three internal nodes that the kit's MOS model adds to each device,
six vectors of seven in the pump, and the write at the end of a 22 us steady run then held
three times the raw file in memory, 11 GB, which three corners at once cannot have. The block
lists the nets of the schematic, which the extracted blocks keep by name.

    python3 benches/savenets.py           rewrite the block in each deck
    python3 benches/savenets.py --check   exit 1 if any deck's block is out of date
"""
import sys
import tempfile
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["stage1", "stage2", "booster", "levelshift", "precharge", "clockgen", "comparator", "divider"]
# The kit's standard cells, which a bench may use to drive a pin as the sequencer will
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# Bench, and the source currents that its figures read beside the nets
DECKS = {"steady": ["vdd#branch", "vload#branch"], "wakeup": ["vdd#branch", "vload#branch"], "pdentry": ["vdd#branch"],
         "kitpre": ["vdd#branch"]}
BEGIN = "* SAVED NETS"
END = "* END OF SAVED NETS"
PER_LINE = 8


def nets(deck):
    """Sorted nets on the terminals of every MOS of the deck with the library cells included."""
    with tempfile.TemporaryDirectory() as folder:
        whole = Path(folder, "whole.sp")
        lines = deck.read_text().splitlines()
        includes = [f".include {ROOT / 'cells' / f'{cell}.sp'}" for cell in CELLS] + [f".include {KIT_CELLS}"]
        whole.write_text("\n".join(lines[:1] + includes + lines[1:]) + "\n")
        devices = measure.read_netlist(whole, [ROOT])
    found = {node for mos in devices for node in (mos.drain, mos.gate, mos.source, mos.bulk)} - {"0"}
    return sorted(found)


def block(deck, currents):
    names = [f"v({net})" for net in nets(deck)]
    lines = [BEGIN,
             "* Every net on a MOS terminal and the source currents that the figures read, not the",
             "* model-internal nodes. Written by benches/savenets.py; edit that script, not this block.",
             "save " + " ".join(currents)]
    lines += ["save " + " ".join(names[start:start + PER_LINE]) for start in range(0, len(names), PER_LINE)]
    return lines + [END]


def rewrite(text, lines):
    old = text.splitlines()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise measure.MeasureError(f"the deck needs one '{BEGIN}' line and one '{END}' line after it")
    return "\n".join(old[:old.index(BEGIN)] + lines + old[old.index(END) + 1:]) + "\n"


def main(arguments):
    check = arguments == ["--check"]
    if arguments and not check:
        print(__doc__, file=sys.stderr)
        return 2
    stale = []
    for bench, currents in DECKS.items():
        deck = ROOT / "benches" / f"{bench}.sp"
        text = deck.read_text()
        new = rewrite(text, block(deck, currents))
        if new != text:
            stale.append(deck.name)
            if not check:
                deck.write_text(new)
    if check and stale:
        print("out of date: " + ", ".join(stale) + " (run python3 benches/savenets.py)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
