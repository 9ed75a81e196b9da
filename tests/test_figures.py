import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from test_measure import nmos, pwl, write_raw  # noqa: E402

VDD = 1.2


# HELPERS

WIDTH = 50e-9
IDLE_RISES = (1e-6, 4e-6, 7e-6)
LOADED_RISES = (19.5e-6, 20.5e-6, 21.5e-6)


def pulses(time, rises, width=WIDTH):
    """cmp high for a short time after each rising edge."""
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = VDD
    return level


def steady_raw(tmp_path, supply=-100e-6, idle_supply=-12e-6, rises=IDLE_RISES + LOADED_RISES):
    time = np.arange(0, 22e-6 + 1e-9, 5e-9)
    loaded = time >= figures.STEADY_LOAD_STEP
    # a 60 mV sawtooth about 2.81 V of period 3 us at no load, starting where a burst ends,
    # and a 100 mV one of period 1 us about 2.8 V at 20 uA
    idle_phase = ((time - IDLE_RISES[0] - WIDTH) / 3e-6) % 1.0
    phase = (time * 1e6) % 1.0
    vout = np.where(loaded, 2.75 + 0.1 * phase, 2.78 + 0.06 * idle_phase)
    vectors = {"vout": vout, "cmp": pulses(time, rises), "vdd": np.full_like(time, VDD),
               "i(vdd)": np.where(loaded, supply, idle_supply), "i(vload)": np.where(loaded, 20e-6, 0.0),
               "a": np.full_like(time, 1.0)}
    return measure.read_raw(write_raw(tmp_path / "steady.raw", time, vectors))


# STEADY FIGURES

def test_steady_known_answers(tmp_path):
    raw = steady_raw(tmp_path)
    found = dict(figures.steady(raw, [nmos("x1", "a", "0", "0")], VDD))
    assert found["vout_20ua_v"] == pytest.approx(2.8, abs=2e-3)
    assert found["ripple_20ua_mv"] == pytest.approx(100, abs=1)
    assert found["efficiency_pct"] == pytest.approx(100 * 2.8 * 20e-6 / (VDD * 100e-6), rel=1e-2)
    assert found["vout_0ua_v"] == pytest.approx(2.81, abs=2e-3)
    assert found["ripple_0ua_mv"] == pytest.approx(60, abs=1)
    assert found["idd_0ua_ua"] == pytest.approx(12, rel=1e-3)
    assert found["stress_v"] == pytest.approx(1.0)


def test_steady_supply_sign_matters(tmp_path):
    # a supply drawn with the wrong sign must not give a plausible efficiency
    found = dict(figures.steady(steady_raw(tmp_path, supply=100e-6), [nmos("x1", "a", "0", "0")], VDD))
    assert found["efficiency_pct"] < 0


def test_steady_prints_no_idle_figures_without_whole_cycles(tmp_path):
    raw = steady_raw(tmp_path, rises=IDLE_RISES[:1] + LOADED_RISES)
    found = dict(figures.steady(raw, [nmos("x1", "a", "0", "0")], VDD))
    assert "vout_20ua_v" in found and "ripple_0ua_mv" not in found and "idd_0ua_ua" not in found


def test_steady_needs_a_whole_loaded_cycle(tmp_path):
    raw = steady_raw(tmp_path, rises=IDLE_RISES + LOADED_RISES[:1])
    with pytest.raises(measure.MeasureError, match="rising edges"):
        figures.steady(raw, [nmos("x1", "a", "0", "0")], VDD)


def test_pdentry_window_opens_before_the_entry(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    # 1.5 V drain-source at 0.2 us, in the start of the run, and 1.4 V at 3.52 us, after the re-enable
    drain = np.where(np.abs(time - 0.2e-6) < 2e-9, 1.5, np.where(np.abs(time - 3.52e-6) < 2e-9, 1.4, 1.0))
    raw = measure.read_raw(write_raw(tmp_path / "entry.raw", time, {"d": drain, "g": np.zeros_like(time)}))
    found = dict(figures.pdentry(raw, [nmos("x1", "d", "g", "0")], VDD))
    assert found["stress_v"] == pytest.approx(1.4, abs=1e-3)


def kitpre_raw(tmp_path, driver_drain, pump_drain):
    time = np.linspace(0, 1.5e-6, 1501)
    # the driver at its level all through, and a pump device at its level from 0.4 us on
    pump = np.where(time >= 0.4e-6, pump_drain, 1.0)
    vectors = {"d": np.full_like(time, driver_drain), "e": pump, "g": np.zeros_like(time)}
    return measure.read_raw(write_raw(tmp_path / "kitpre.raw", time, vectors))


KITPRE_DEVICES = [nmos("xdrive.xn0", "d", "g", "0"), nmos("xpump.xboostp.xna", "e", "g", "0")]


def test_kitpre_judges_the_pump_and_not_its_driver(tmp_path):
    found = dict(figures.kitpre(kitpre_raw(tmp_path, 1.5, 1.3), KITPRE_DEVICES, VDD))
    assert found["stress_v"] == pytest.approx(1.3, abs=1e-3)
    found = dict(figures.kitpre(kitpre_raw(tmp_path, 1.3, 1.5), KITPRE_DEVICES, VDD))
    assert found["stress_v"] == pytest.approx(1.5, abs=1e-3)


def test_kitpre_needs_the_pump(tmp_path):
    with pytest.raises(measure.MeasureError, match="xpump"):
        figures.kitpre(kitpre_raw(tmp_path, 1.5, 1.3), KITPRE_DEVICES[:1], VDD)


def test_windows_pick_whole_cycles(tmp_path):
    raw = steady_raw(tmp_path)
    loaded, idle = figures.load_windows(raw, VDD, figures.STEADY_LOAD_STEP, figures.STEADY_SETTLE)
    assert loaded == pytest.approx((19.5e-6, 21.5e-6), abs=6e-9)
    assert idle == pytest.approx((1.05e-6, 4.05e-6), abs=6e-9)


def test_windows_need_two_ends_of_a_burst(tmp_path):
    raw = steady_raw(tmp_path, rises=IDLE_RISES[:1] + LOADED_RISES)
    with pytest.raises(measure.MeasureError, match="falling edges"):
        figures.load_windows(raw, VDD, figures.STEADY_LOAD_STEP, figures.STEADY_SETTLE)


def test_wake_time_from_enable(tmp_path):
    time = np.arange(0, 8e-6 + 1e-9, 5e-9)
    vout = pwl(time, (0, 1.2), (figures.WAKE_ENABLE, 1.2), (3.5e-6, 2.8), (8e-6, 2.8))
    raw = measure.read_raw(write_raw(tmp_path / "wake.raw", time, {"vout": vout, "a": np.full_like(time, 1.0)}))
    found = dict(figures.wakeup(raw, [nmos("x1", "a", "0", "0")], VDD))
    expected = (0.97 * 2.8 - 1.2) / (1.6 / 3e-6)
    assert found["wake_us"] == pytest.approx(1e6 * expected, rel=1e-2)


# TRIM SEARCH

def divider_ratios():
    """Ratios 1 % apart, code 8 at a quarter."""
    return [0.25 / (1 + 0.01 * (code - trim.MID_CODE)) for code in range(16)]


def fake_pump(offset, load_shift=0.03):
    """A pump that sits offset above the divider's prediction at 20 uA and load_shift higher at no load."""
    ratio = divider_ratios()
    runs = []

    def run(code):
        runs.append(code)
        loaded = 0.7 / ratio[code] + offset
        return loaded + load_shift, loaded
    return run, runs


def test_trim_predicts_the_code_from_the_blocks():
    # the window centre at 0.707 V puts code 7 nearest 2.8 V
    assert trim.predicted_code(divider_ratios(), 0.707) == 7
    assert trim.predicted_code(divider_ratios(), 0.693) == 9


def test_trim_keeps_a_confirmed_code():
    run, runs = fake_pump(-0.015)
    code, (idle, loaded) = trim.search(divider_ratios(), 0.7, run)
    assert runs == [8] and code == 8
    assert idle == pytest.approx(2.815) and loaded == pytest.approx(2.785)


def test_trim_moves_up_when_low():
    run, runs = fake_pump(-0.05)
    code, means = trim.search(divider_ratios(), 0.7, run)
    assert runs == [8, 9] and code == 9
    assert trim.worst_error(means) < trim.worst_error(run(8))


def test_trim_moves_down_when_high():
    run, runs = fake_pump(0.02)
    code, _ = trim.search(divider_ratios(), 0.7, run)
    assert runs == [8, 7] and code == 7


def test_trim_deck_sets_the_code(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "steady.sp").write_text(
        "title\nvtrim3 trim3 0 {vdd}\nvtrim0 trim0 0 0\n.include cells/pump.sp\n"
        ".ic v(vout)=2.76 v(xpump.v2)=2.38\n.control\nwrite pump.raw\n.endc\n.end\n")
    deck = trim.pump_deck(str(tmp_path), "h.spice", "n.spice", 5)
    assert "vtrim3 trim3 0 {vdd*0}" in deck and "vtrim0 trim0 0 {vdd*1}" in deck
    # three codes below 8, the start moves down by three steps of 28 mV
    assert ".ic v(vout)=2.6760 v(xpump.v2)=2.38" in deck
    assert f".include {tmp_path}/cells/pump.sp" in deck and "write trim5.raw" in deck
    assert deck.splitlines()[1] == ".include h.spice"


def steady_text():
    return ("title\nvclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)\nvtrim3 trim3 0 {vdd}\n"
            "vruns runs 0 pwl(0 0 10n 0 10.5n {vdd})\n.include cells/pump.sp\nxpump vdd 0 vout pump\n"
            "iload loadn 0 pwl(0 0 18u 0 18.01u 20u)\n.ic v(vout)=2.76 v(xpump.v2)=2.38\n+ v(xpump.u)=1.36\n"
            ".tran 0.1n 22u 0 0.2n\n.control\nsave v(vout)\nrun\nwrite pump.raw\n.endc\n.end\n")


def test_trim_block_deck_keeps_every_device_line(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "steady.sp").write_text(steady_text())
    deck = trim.block_deck(str(tmp_path), "h.spice", "n.spice", 1.2).splitlines()
    # the same devices in the same order as the whole-pump run, so ngspice draws the same mismatch
    devices = [line for line in trim.pump_deck(str(tmp_path), "h.spice", "n.spice", 8).splitlines() if line.startswith("x")]
    assert [line for line in deck if line.startswith("x")] == devices == ["xpump vdd 0 vout pump"]
    assert "vclk clksrc 0 0" in deck and "vruns runs 0 0" in deck and "iload loadn 0 0" in deck
    assert ".ic v(xpump.v2)=2.38" in deck and "+ v(xpump.u)=1.36" in deck
    assert not any(line.startswith((".tran", "write", "save")) for line in deck)
    assert deck.index("vforce vout 0 pwl(0 2.8 54.5000u 2.8 57.0000u 2.72 77.0000u 2.88 97.0000u 2.72)") < deck.index(".control")
    assert "tran 5n 97.0000u uic" in deck


def test_trim_block_deck_steps_through_every_code():
    pins = trim.trim_sources(1.2)
    # the value of each pin in the middle of each code's dwell, read back from the pwl points
    def level(source, time):
        points = source[len("pwl("):-1].split()
        value = float(points[1])
        for when, new in zip(points[0::2], points[1::2]):
            if float(when.rstrip("u")) * 1e-6 <= time:
                value = float(new)
        return value
    for code in range(16):
        middle = trim.code_start(code) + trim.DWELL / 2
        assert [round(level(pins[bit], middle) / 1.2) for bit in range(4)] == trim.bits(code)
    after = trim.code_start(16) + trim.DWELL
    assert [round(level(pins[bit], after) / 1.2) for bit in range(4)] == trim.bits(trim.MID_CODE)


def test_trim_block_deck_reads_each_code_before_the_next():
    (ratio7,) = [line for line in trim_block_lines() if line.startswith("meas tran fb7 ")]
    at = float(ratio7.split("at=")[1].rstrip("u")) * 1e-6
    assert trim.code_start(7) < at < trim.code_start(8)


def trim_block_lines():
    import tempfile
    from pathlib import Path
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "benches").mkdir()
        (Path(folder) / "benches" / "steady.sp").write_text(steady_text())
        return trim.block_deck(folder, "h.spice", "n.spice", 1.2).splitlines()


def test_trim_pump_run_takes_its_own_times(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "steady.sp").write_text(steady_text())
    deck = trim.pump_deck(str(tmp_path), "h.spice", "n.spice", 8).splitlines()
    assert "iload loadn 0 pwl(0 0 12u 0 12.01u 20u)" in deck and ".tran 0.1n 15u 0 0.2n" in deck
    assert ".ic v(vout)=2.7600 v(xpump.v2)=2.38" in deck and "+ v(xpump.u)=1.36" in deck


def test_a_stopped_run_fails(tmp_path, monkeypatch):
    class Result:
        returncode, stdout, stderr = 0, "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", ""
    monkeypatch.setattr(trim.subprocess, "run", lambda *arguments, **keywords: Result())
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        trim.ngspice(str(tmp_path), "x.sp", "title\n.end\n")


def test_a_missing_figure_fails():
    with pytest.raises(measure.MeasureError, match="printed no trip_up"):
        trim.values("trip_down = 0.69\n", ["trip_up", "trip_down"], "the threshold deck")


# START OF A RUN

CONVERGED = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FAILED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting source stepping\nWarning: source stepping failed\n"
          "Note: Transient op started\nNote: Transient op finished successfully\n")


def test_a_converged_operating_point_passes():
    figures.operating_point(CONVERGED)


def test_a_transient_operating_point_fails():
    with pytest.raises(measure.MeasureError, match="operating point"):
        figures.operating_point(FAILED)
    with pytest.raises(measure.MeasureError, match="operating point"):
        figures.operating_point(CONVERGED + "Note: Transient op started\n")


def test_a_run_without_its_log_fails(tmp_path, monkeypatch):
    write_raw(tmp_path / "pump.raw", np.linspace(0, 2e-6, 21), {"vout": np.full(21, 2.8)})
    (tmp_path / "run.sp").write_text("title\nx1 vout 0 0 0 sg13_lv_nmos w=1u l=0.13u\n.end\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures.main(["figures.py", "pdentry"]) == 1
    (tmp_path / "run.log").write_text(FAILED)
    assert figures.main(["figures.py", "pdentry"]) == 1
    (tmp_path / "run.log").write_text(CONVERGED)
    assert figures.main(["figures.py", "pdentry"]) == 0
