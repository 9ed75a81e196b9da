import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
import measure  # noqa: E402
import pump_run  # noqa: E402
import trim  # noqa: E402
from test_measure import nmos, pwl, write_raw  # noqa: E402

VDD = 1.2


# HELPERS

def pulses(time, rises, width=50e-9):
    """cmp high for a short time after each rising edge."""
    level = np.zeros_like(time)
    for rise in rises:
        level[(time >= rise) & (time < rise + width)] = VDD
    return level


def steady_raw(tmp_path, supply=-100e-6, idle_supply=-12e-6, rises=(2.5e-6, 3.5e-6, 4.5e-6, 5.5e-6, 7e-6, 10e-6, 13e-6)):
    time = np.arange(0, 16e-6 + 1e-9, 5e-9)
    loaded = time < figures.STEADY_LOAD_STEP
    # a 100 mV sawtooth about 2.8 V while loaded, a 60 mV one about 2.81 V after
    phase = (time * 1e6) % 1.0
    vout = np.where(loaded, 2.75 + 0.1 * phase, 2.78 + 0.06 * phase)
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
    raw = steady_raw(tmp_path, rises=(2.5e-6, 3.5e-6, 4.5e-6, 7e-6, 10e-6))
    found = dict(figures.steady(raw, [nmos("x1", "a", "0", "0")], VDD))
    assert "vout_20ua_v" in found and "ripple_0ua_mv" not in found and "idd_0ua_ua" not in found


def test_steady_needs_a_whole_loaded_cycle(tmp_path):
    raw = steady_raw(tmp_path, rises=(2.5e-6, 7e-6, 10e-6, 13e-6))
    with pytest.raises(measure.MeasureError, match="rising edges"):
        figures.steady(raw, [nmos("x1", "a", "0", "0")], VDD)


def test_windows_pick_whole_cycles(tmp_path):
    raw = steady_raw(tmp_path)
    loaded, idle = figures.load_windows(raw, VDD, 2e-6, figures.STEADY_LOAD_STEP, 2)
    assert loaded == pytest.approx((2.5e-6, 5.5e-6), abs=6e-9)
    assert idle == pytest.approx((7e-6, 13e-6), abs=6e-9)


def test_wake_time_from_enable(tmp_path):
    time = np.arange(0, 8e-6 + 1e-9, 5e-9)
    vout = pwl(time, (0, 1.2), (figures.WAKE_ENABLE, 1.2), (3.5e-6, 2.8), (8e-6, 2.8))
    raw = measure.read_raw(write_raw(tmp_path / "wake.raw", time, {"vout": vout, "a": np.full_like(time, 1.0)}))
    found = dict(figures.wakeup(raw, [nmos("x1", "a", "0", "0")], VDD))
    expected = (0.97 * 2.8 - 1.2) / (1.6 / 3e-6)
    assert found["wake_us"] == pytest.approx(1e6 * expected, rel=1e-2)


# SEGMENTED RUNS

def test_pulse_continues_as_pwl():
    line = pump_run.continued("vclk c 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)", 45e-9, 300e-9, 1.2)
    words = line[line.index("(") + 1:-1].split()
    points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
    assert points[0] == (0.0, 1.2)
    assert points[1] == pytest.approx((25e-9, 1.2)) and points[2] == pytest.approx((25.5e-9, 0.0))
    assert points[3] == pytest.approx((75e-9, 0.0)) and points[4] == pytest.approx((75.5e-9, 1.2))


def test_pwl_continues_from_its_level():
    line = pump_run.continued("vrun run 0 pwl(0 0 5n 0 5.5n {vdd})", 5.25e-9, 40e-9, 1.2)
    assert line.startswith("vrun run 0 pwl(0 0.6 ")
    assert line.endswith("2.5e-10 1.2)")
    assert pump_run.continued("vdd vdd 0 {vdd}", 1e-9, 2e-9, 1.2) == "vdd vdd 0 {vdd}"


class Finished:
    def __init__(self, log, code=0):
        self.stdout, self.stderr, self.returncode = log, "", code


def fake_ngspice(monkeypatch, outcomes):
    """Each call writes a raw file of the given points of node a, then logs a stop or not."""
    decks = []

    def run(command, cwd, capture_output, text):
        deck = Path(command[-1]).read_text()
        decks.append(deck)
        points, stops = outcomes[len(decks) - 1]
        if not points:
            return Finished("Error: no simulations run\n", 1)
        time = np.array([1e-9 * index for index in range(points)])
        name = __import__("re").search(r"^write (\S+)", deck, __import__("re").M)[1]
        write_raw(Path(cwd) / name, time, {"a": 1.0 + time * 1e9, "clksrc": np.zeros(points)})
        log = f"No. of Data Rows : {points}\n"
        return Finished(log + ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" if stops else ""))
    monkeypatch.setattr(subprocess, "run", run)
    return decks


@pytest.fixture
def deck_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "steady.sp").write_text(
        "title\nvclk clksrc 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)\n.include cells/pump.sp\n"
        ".ic v(a)=1\n.options method=gear\n.tran 1n 4n 0 5n uic\n.control\nwrite pump.raw\n.endc\n.end\n")
    return tmp_path


def test_a_stopped_run_continues_from_its_last_point(monkeypatch, deck_root):
    decks = fake_ngspice(monkeypatch, [(3, True), (3, False)])
    raw, used = pump_run.simulate(str(deck_root), str(deck_root), "steady", "h.spice", "n.spice")
    assert used == pump_run.SETTINGS[:2]
    # the restart lies one nanosecond before the last point of the stopped segment
    assert raw.time == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert raw.vector("a") == pytest.approx([1, 2, 2, 3])
    assert ".ic v(a)=2" in decks[1] and "v(clksrc)" not in decks[1]
    assert ".tran 1n 3e-09 0 5n\n" in decks[1]
    assert "vclk clksrc 0 pwl(0 0)" in decks[1]
    assert f".include {deck_root}/cells/pump.sp" in decks[0]


def test_a_run_that_never_starts_fails(monkeypatch, deck_root):
    fake_ngspice(monkeypatch, [(0, True)] * pump_run.SEGMENTS)
    with pytest.raises(measure.MeasureError, match="each of"):
        pump_run.simulate(str(deck_root), str(deck_root), "steady", "h.spice", "n.spice")


def test_a_run_without_data_counts_as_stopped():
    assert pump_run.stopped("Error: no simulations run\n")
    assert not pump_run.stopped("No. of Data Rows : 10\n")


# TRIM SEARCH

def fake_trim(monkeypatch, offset):
    """Divider ratios 1 % apart and a pump that regulates fb to 0.7 V plus an offset."""
    ratio = [0.25 * (1 - 0.01 * (code - trim.MID_CODE)) for code in range(16)]
    runs = []

    def means(root, folder, header, netlist, code, vdd):
        runs.append(code)
        loaded = (0.7 + offset) / ratio[code]
        return loaded + 0.03, loaded

    monkeypatch.setattr(trim, "ratios", lambda *arguments: ratio)
    monkeypatch.setattr(trim, "pump_means", means)
    return runs


def test_trim_centres_both_loads(monkeypatch):
    runs = fake_trim(monkeypatch, 0.02)
    code, (idle, loaded), (_, untrimmed) = trim.search("", "", "", "", VDD)
    assert untrimmed == pytest.approx(0.72 / 0.25)
    assert max(abs(idle - 2.8), abs(loaded - 2.8)) < 0.03
    assert code < trim.MID_CODE and runs[0] == trim.MID_CODE


def test_trim_moves_up_when_low(monkeypatch):
    fake_trim(monkeypatch, -0.02)
    code, _, _ = trim.search("", "", "", "", VDD)
    assert code > trim.MID_CODE


def test_trim_edit_sets_the_code():
    edit = trim.trim_edit(5)
    assert edit("vtrim0 trim0 0 0") == "vtrim0 trim0 0 {vdd*1}"
    assert edit("vtrim1 trim1 0 0") == "vtrim1 trim1 0 {vdd*0}"
    assert edit("vtrim2 trim2 0 {vdd}") == "vtrim2 trim2 0 {vdd*1}"
    assert edit(".tran 1n 40u 0 5n uic") == ".tran 1n 24u 0 5n uic"
