import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import supply  # noqa: E402
from test_measure import write_raw  # noqa: E402

VDD = 1.14
PUMP = (".subckt pump vdd vss vout clk\n* CONTROL\nxclock vdd vss clk p clockgen\nxshift vss v2 p u levelshift\n"
        "xstage2 vdd vss v2 vout u stage2\n.ends pump\n")
DECK = ("title\nvdd vdd 0 {vdd}\n.include cells/pump.sp\nxpump vdd 0 vout clk pump\n.tran 0.1n 7.5u 0 0.2n\n"
        ".control\n* SAVED NETS\nsave v(vout)\n* END OF SAVED NETS\nrun\n.endc\n.end\n")


# DECK

def test_every_block_with_a_supply_pin_gets_its_own_ammeter():
    text, blocks = supply.split_pump(PUMP)
    assert blocks == ["xclock", "xstage2"]
    lines = text.splitlines()
    assert "vsupxclock vdd vdd_xclock 0" in lines and "xclock vdd_xclock vss clk p clockgen" in lines
    assert "vsupxstage2 vdd vdd_xstage2 0" in lines and "xstage2 vdd_xstage2 vss v2 vout u stage2" in lines
    # a block without a vdd pin, and the ports of the pump itself, stay as they are
    assert "xshift vss v2 p u levelshift" in lines and lines[0] == ".subckt pump vdd vss vout clk"


def test_a_pump_without_supply_pins_fails():
    with pytest.raises(measure.MeasureError, match="no block"):
        supply.split_pump(".subckt pump a b\nxshift vss v2 p u levelshift\n.ends\n")


def test_deck_takes_the_split_pump_and_saves_the_ammeters():
    deck = supply.split_deck(DECK, "/h.spice", "/n.spice", "/run/pump.sp", ["xclock", "xstage2"]).splitlines()
    assert deck[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert ".include /run/pump.sp" in deck and ".include cells/pump.sp" not in deck
    assert "save v.xpump.vsupxstage2#branch v(xpump.vdd_xstage2)" in deck
    assert deck.index("save vprobe#branch") < deck.index("* END OF SAVED NETS")
    assert deck.index("vprobe probe 0 1") < deck.index(".tran 0.1n 7.5u 0 0.2n")


def test_deck_without_the_pump_include_fails():
    with pytest.raises(measure.MeasureError, match="pump include"):
        supply.split_deck(DECK.replace(".include cells/pump.sp\n", ""), "/h", "/n", "/p", ["xclock"])


# FIGURES

OHMS = 3500.0
RISES = (4.2e-6, 5.2e-6, 6.2e-6, 7.2e-6)


def split_raw(tmp_path, forward=0.35, backward=0.07, supply_current=-150e-6, probe=-1 / OHMS, cmp=None):
    """xa forward by 0.35 V for the first fifth of every 100 ns, back by 0.07 V for the next fifth; xb at half of that."""
    time = np.arange(0, 7.5e-6 + 1e-11, 0.2e-9)
    phase = (time % 100e-9) / 100e-9
    across = np.where(phase < 0.2, forward, np.where(phase < 0.4, -backward, 0.0))
    high = np.zeros_like(time)
    for rise in RISES:
        high[(time >= rise) & (time < rise + 0.75e-6)] = VDD
    vout = np.full_like(time, 2.8)
    vectors = {"vout": vout, "xpump.xstage2.xa": vout + across, "xpump.xstage2.xb": vout + across / 2,
               "xpump.v2": np.full_like(time, 2.2), "cmp": high if cmp is None else cmp,
               "vdd": np.full_like(time, VDD), "i(vdd)": np.full_like(time, supply_current),
               "i(vload)": np.full_like(time, 20e-6), "i(vprobe)": np.full_like(time, probe),
               "i(v.xpump.vsupxclock)": np.full_like(time, 7e-6),
               "i(v.xpump.vsupxstage2)": np.full_like(time, 40e-6)}
    return measure.read_raw(write_raw(tmp_path / "split.raw", time, vectors))


def test_transfer_currents_known_answer(tmp_path):
    raw = split_raw(tmp_path)
    forward, backward = supply.transfer_currents(raw, RISES[0], RISES[-1], OHMS)
    # a fifth of the time at 100 uA forward and 20 uA back on xa, half that on xb
    assert forward == pytest.approx(1.5 * 0.2 * 0.35 / OHMS, rel=2e-2)
    assert backward == pytest.approx(1.5 * 0.2 * 0.07 / OHMS, rel=2e-2)


def test_transfer_currents_keep_their_directions_apart(tmp_path):
    # the larger flow backwards must come out as the larger reverse current
    forward, backward = supply.transfer_currents(split_raw(tmp_path, forward=0.07, backward=0.35),
                                                 RISES[0], RISES[-1], OHMS)
    assert backward == pytest.approx(5 * forward, rel=3e-2)


def test_split_figures_known_answer(tmp_path):
    found = dict(supply.split_figures(split_raw(tmp_path), ["xclock", "xstage2"], VDD))
    assert found["efficiency_pct"] == pytest.approx(100 * 2.8 * 20e-6 / (VDD * 150e-6), rel=1e-3)
    assert found["idd_ua"] == pytest.approx(150, rel=1e-3)
    assert found["idd_clock_ua"] == pytest.approx(7, rel=1e-3)
    assert found["idd_stage2_ua"] == pytest.approx(40, rel=1e-3)
    assert found["v2_v"] == pytest.approx(2.2) and found["vout_v"] == pytest.approx(2.8)
    assert found["cmp_high_pct"] == pytest.approx(75, abs=0.5)
    assert found["reverse_ua"] == pytest.approx(1e6 * 1.5 * 0.2 * 0.07 / OHMS, rel=2e-2)


def test_split_figures_need_whole_cycles_after_the_window_opens(tmp_path):
    cmp = np.zeros(37501)
    cmp[21500:22500] = VDD
    with pytest.raises(measure.MeasureError, match="rising edges"):
        supply.split_figures(split_raw(tmp_path, cmp=cmp), ["xclock"], VDD)


def test_split_figures_reject_a_garbled_probe(tmp_path):
    with pytest.raises(measure.MeasureError, match="probe"):
        supply.split_figures(split_raw(tmp_path, probe=1 / OHMS), ["xclock"], VDD)


def test_split_figures_need_every_ammeter(tmp_path):
    with pytest.raises(measure.MeasureError, match="no vector"):
        supply.split_figures(split_raw(tmp_path), ["xclock", "xcompare"], VDD)
