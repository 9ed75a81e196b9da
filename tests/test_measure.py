import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError, Mos  # noqa: E402

STEP = 50e-12


# HELPERS

def write_raw(path, time, vectors, binary=True):
    names = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in vectors]
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in vectors]
    header = ["Title: measure test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    table = np.column_stack([time, *(np.broadcast_to(value, time.shape) for value in vectors.values())])
    if binary:
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        lines = header + ["Values:"]
        for index, row in enumerate(table):
            lines.append(f" {index}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        path.write_text("\n".join(lines) + "\n")
    return path


def grid(stop, step=STEP):
    return np.linspace(0.0, stop, int(round(stop / step)) + 1)


def pwl(time, *corners):
    """Piecewise linear waveform through (time, value) corners."""
    return np.interp(time, [corner[0] for corner in corners], [corner[1] for corner in corners])


def nmos(name, drain, gate, source, bulk="0"):
    return Mos(name, "n", drain, gate, source, bulk)


def pmos(name, drain, gate, source, bulk):
    return Mos(name, "p", drain, gate, source, bulk)


# RAW FILES

def test_binary_and_ascii_agree(tmp_path):
    time = grid(10e-9)
    vectors = {"xpump.xstage2.vc": np.sin(time * 1e9), "i(vsup)": -1e-4 * np.cos(time * 1e9)}
    binary = measure.read_raw(write_raw(tmp_path / "b.raw", time, vectors))
    ascii = measure.read_raw(write_raw(tmp_path / "a.raw", time, vectors, binary=False))
    assert binary.names == ascii.names == ["time", "v(xpump.xstage2.vc)", "i(vsup)"]
    for name in ("xpump.xstage2.vc", "v(xpump.xstage2.vc)", "i(vsup)", "vsup#branch"):
        assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-14, atol=0)
    assert np.array_equal(binary.vector("0"), np.zeros(len(time)))


def test_ngspice_names_match_the_flattened_netlist(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    shutil.copy(CASES / "hierarchy.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "hierarchy.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    raw = measure.read_raw(tmp_path / "hierarchy.raw")
    devices = measure.read_netlist(tmp_path / "hierarchy.sp")
    assert [device.path for device in devices] == ["xcore.xstage.xn", "xcore.xstage.xp"]
    assert devices[0].source == "xcore.xstage.mid" and devices[0].bulk == "0"
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            raw.column(node)
    worst = measure.stress(raw, devices)
    assert worst.volts == pytest.approx(1.2, abs=1e-9)
    assert (worst.device, worst.pair, worst.time) == ("xcore.xstage.xp", "gs", 0.0)


def test_truncated_binary_fails(tmp_path):
    path = write_raw(tmp_path / "cut.raw", grid(2e-9), {"vout": 1.0})
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)


def test_truncated_ascii_fails(tmp_path):
    path = write_raw(tmp_path / "cut.raw", grid(2e-9), {"vout": 1.0}, binary=False)
    path.write_text("\n".join(path.read_text().splitlines()[:-7]))
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)


@pytest.mark.parametrize("old, new", [("No. Points: 41", "No. Points: many"), ("\t1\tv(vout)", "\tv(vout)"),
                                      ("Flags: real", "Flags: complex"), ("Title:", "Tilte:")])
def test_garbled_header_fails(tmp_path, old, new):
    path = write_raw(tmp_path / "bad.raw", grid(2e-9), {"vout": 1.0})
    text = path.read_bytes()
    assert old.encode() in text
    path.write_bytes(text.replace(old.encode(), new.encode(), 1))
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_garbled_values_fail(tmp_path):
    path = write_raw(tmp_path / "bad.raw", grid(2e-9), {"vout": 1.0}, binary=False)
    path.write_text(path.read_text().replace("1.000000000000000e+00", "1.0O0e+00", 1))
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_raw(path)

    time = grid(2e-9)
    time[5] = 1e-6
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_raw(write_raw(tmp_path / "time.raw", time, {"vout": 1.0}))


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "none.raw")
    raw = measure.read_raw(write_raw(tmp_path / "ok.raw", grid(2e-9), {"vout": 1.0}))
    with pytest.raises(MeasureError, match="no vector vou"):
        raw.vector("vou")
    with pytest.raises(MeasureError, match="no vector for node vc of x1"):
        measure.stress(raw, [nmos("x1", "vout", "vc", "0")])


# NETLISTS

def test_netlist_is_flattened_as_ngspice_names_it():
    devices = measure.read_netlist(CASES / "netlist" / "top.sp")
    assert devices == [
        nmos("xpump.xstage2.xmn", "xpump.xstage2.vc", "clk", "0", "0"),
        pmos("xpump.xstage2.xmp", "vout", "xpump.xstage2.vc", "xpump.xstage2.vc", "xpump.xstage2.well"),
        pmos("xpump.xstage2.xselector.xma", "xpump.xstage2.well", "vout", "xpump.xstage2.vc", "xpump.xstage2.well"),
        pmos("xpump.xstage2.xselector.xmb", "xpump.xstage2.well", "xpump.xstage2.vc", "vout", "xpump.xstage2.well"),
    ]


@pytest.mark.parametrize("body, message", [
    ("!garbage line\n", "cannot parse"),
    (".if (1)\nx1 a b c d sg13_lv_nmos\n.endif\n", "cannot parse"),
    (".include missing.sp\n", "cannot follow"),
    (".lib project.lib tt\n", "model libraries"),
    ("x1 a b c nand2\n", "not defined"),
    ("x1 a b c sg13_lv_nmos\n", "four nodes"),
    (".subckt pair a b\nx1 a b 0 0 sg13_lv_nmos\n.ends\nx2 a pair\n", "ports"),
    (".subckt pair a b\nx1 a b 0 0 sg13_lv_nmos\n", "no .ends"),
])
def test_netlist_errors(tmp_path, body, message):
    path = tmp_path / "deck.sp"
    path.write_text("title line\n" + body + ".end\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_netlist(path)


def test_netlist_without_mos_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title line\nr1 a 0 1k\n.end\n")
    raw = measure.read_raw(write_raw(tmp_path / "a.raw", grid(1e-9), {"a": 0.0}))
    with pytest.raises(MeasureError, match="no sg13_lv MOS"):
        measure.stress(raw, measure.read_netlist(path))


# STRESS

@pytest.fixture
def stress_raw(tmp_path):
    time = grid(10e-9)
    vectors = {
        "g1": 2.6, "d1": pwl(time, (0, 1.2), (3e-9, 1.0), (6e-9, 1.2), (10e-9, 1.2)), "s1": 2.0,
        "g2": 1.0, "d2": 0.1, "s2": 0.0,
        "d3": pwl(time, (0, 0.0), (8e-9, -1.3), (10e-9, 0.0)),
        "g3": pwl(time, (0, 0.0), (8e-9, -0.65), (10e-9, 0.0)),
    }
    return measure.read_raw(write_raw(tmp_path / "stress.raw", time, vectors))


def test_stress_finds_gate_drain(stress_raw):
    worst_device = nmos("xa", "d1", "g1", "s1")
    other = nmos("xb", "d2", "g2", "s2")
    for devices in ([worst_device, other], [other, worst_device]):
        worst = measure.stress(stress_raw, devices)
        assert worst.volts == pytest.approx(1.6, abs=1e-9)
        assert (worst.device, worst.pair) == ("xa", "gd")
        assert worst.time == pytest.approx(3e-9, abs=1e-15)


def test_stress_window_and_sign(stress_raw):
    device = nmos("xa", "d1", "g1", "s1")
    assert measure.stress(stress_raw, [device], 6e-9, 10e-9).volts == pytest.approx(1.4, abs=1e-9)
    assert measure.stress(stress_raw, [device], 1.5e-9, 2.025e-9).volts == pytest.approx(1.535, abs=1e-9)

    negative = pmos("xc", "d3", "g3", "0", "0")
    worst = measure.stress(stress_raw, [nmos("xb", "d2", "g2", "s2"), negative])
    assert (worst.device, worst.pair) == ("xc", "ds")
    assert worst.volts == pytest.approx(1.3, abs=1e-9)
    assert worst.time == pytest.approx(8e-9, abs=1e-15)


# FORWARD BIAS

@pytest.fixture
def forward_raw(tmp_path):
    time = grid(40e-9)
    pulse = pwl(time, (0, 0), (2e-9, 0), (3e-9, 0.9), (7e-9, 0.9), (8e-9, 0), (40e-9, 0))
    reverse = -pwl(time, (0, 0), (10e-9, 0), (11e-9, 0.9), (30e-9, 0.9), (31e-9, 0), (40e-9, 0))
    twice = pwl(time, (0, 0), (20e-9, 0), (20e-9 + STEP, 0.6), (23e-9, 0.6), (23e-9 + STEP, 0), (25e-9, 0),
                (25e-9 + STEP, 0.6), (28e-9, 0.6), (28e-9 + STEP, 0), (40e-9, 0))
    vectors = {"well": 2.4, "source": 2.4 + pulse, "drain": 2.4 + reverse, "gate": 2.4,
               "nbulk": twice, "nbulk_short": 0.4 * pulse, "sunk": 1.2 - 2.0 * pulse, "minus": -0.5}
    return measure.read_raw(write_raw(tmp_path / "forward.raw", time, vectors))


# Rising crossing of 0.4 V at 2.444 ns, falling at 7.556 ns
PULSE_NS = 5.0 + 1.0 / 9.0 * 1.0


def test_forward_counts_pmos_source_not_reverse(forward_raw):
    devices = [pmos("xp", "drain", "gate", "source", "well")]
    longest = measure.forward_bias(forward_raw, devices)
    assert (longest.device, longest.junction) == ("xp", "sb")
    assert longest.seconds * 1e9 == pytest.approx(PULSE_NS, abs=1e-6)
    assert longest.time == pytest.approx(2e-9 + 0.4 / 0.9 * 1e-9, abs=1e-15)


def test_forward_longest_is_contiguous(forward_raw):
    longest = measure.forward_bias(forward_raw, [nmos("xn", "0", "0", "0", "nbulk")])
    assert longest.junction == "bs"
    assert longest.seconds == pytest.approx(3e-9, abs=2 * STEP)


def test_forward_picks_worst_in_either_order(forward_raw):
    long = pmos("xlong", "drain", "gate", "source", "well")
    short = nmos("xshort", "0", "0", "0", "nbulk")
    for devices in ([long, short], [short, long]):
        assert measure.forward_bias(forward_raw, devices).device == "xlong"


def test_forward_well_and_limit(forward_raw):
    # Bulk falls from 1.2 V to -0.6 V in 1 ns, so the well conducts for 4 ns plus 0.2 / 1.8 of each edge
    sunk = pmos("xw", "minus", "minus", "minus", "sunk")
    longest = measure.forward_bias(forward_raw, [sunk])
    assert longest.junction == "well"
    assert longest.seconds == pytest.approx(4e-9 + 2 * 0.2 / 1.8 * 1e-9, abs=1e-15)

    quiet = nmos("xq", "0", "0", "0", "nbulk_short")
    assert measure.forward_bias(forward_raw, [quiet]).seconds == 0.0
    assert measure.forward_bias(forward_raw, [quiet], limit=0.3).seconds > 0


def test_forward_window_cuts_the_pulse(forward_raw):
    devices = [pmos("xp", "drain", "gate", "source", "well")]
    longest = measure.forward_bias(forward_raw, devices, 5e-9, 30e-9)
    assert longest.seconds * 1e9 == pytest.approx(PULSE_NS - (5.0 - 2.0 - 0.4 / 0.9), abs=1e-6)
    assert measure.forward_bias(forward_raw, devices, 9e-9, 40e-9).seconds == 0.0


# CENSUS

def test_census_lists_each_stressed_pair_once_worst_first(stress_raw):
    devices = [nmos("xb", "d2", "g2", "s2"), nmos("xa", "d1", "g1", "s1"), pmos("xc", "d3", "g3", "0", "0")]
    stressed, _ = measure.census(stress_raw, devices, level=1.25)
    assert [(device, pair) for _, device, pair, _ in stressed] == [("xa", "gd"), ("xc", "ds")]
    volts, _, _, time = stressed[0]
    assert volts == pytest.approx(1.6, abs=1e-9) and time == pytest.approx(3e-9, abs=1e-15)
    assert [row[1:3] for row in measure.census(stress_raw, devices[::-1], level=1.25)[0]] == \
        [row[1:3] for row in stressed]
    assert measure.census(stress_raw, devices, level=1.7)[0] == []


def test_census_times_each_forward_junction(forward_raw):
    devices = [nmos("xn", "0", "0", "0", "nbulk"), pmos("xp", "drain", "gate", "source", "well"),
               nmos("xq", "0", "0", "0", "nbulk_short")]
    _, forward = measure.census(forward_raw, devices)
    assert [(device, junction) for _, device, junction, _ in forward] == [("xp", "sb"), ("xn", "bd"), ("xn", "bs")]
    assert forward[0][0] * 1e9 == pytest.approx(PULSE_NS, abs=1e-6)
    assert forward[1][0] == pytest.approx(3e-9, abs=2 * STEP)
    _, shortlist = measure.census(forward_raw, devices, shortest=4e-9)
    assert [(device, junction) for _, device, junction, _ in shortlist] == [("xp", "sb")]


# NODE FIGURES

def test_ripple_is_peak_to_peak(tmp_path):
    time = grid(1e-6, 1e-9)
    raw = measure.read_raw(write_raw(tmp_path / "r.raw", time, {"vout": 2.8 + 0.05 * np.sin(2e7 * np.pi * time)}))
    assert measure.ripple(raw, "vout") == pytest.approx(0.1, rel=1e-3)
    assert measure.ripple(raw, "vout", 0, 25e-9) == pytest.approx(0.05, rel=1e-3)


def test_mean_is_weighted_by_time(tmp_path):
    time = np.concatenate((np.linspace(0, 1e-9, 1000, endpoint=False), np.linspace(1e-9, 4e-9, 4)))
    vectors = {"ramp": time * 1e9, "vdd": 1.2, "i(vsup)": -1e-4}
    raw = measure.read_raw(write_raw(tmp_path / "m.raw", time, vectors))
    assert measure.mean(raw, "ramp") == pytest.approx(2.0, rel=1e-9)
    assert measure.mean(raw, "ramp", 2e-9, 3e-9) == pytest.approx(2.5, rel=1e-9)
    assert measure.mean(raw, "vdd", other="i(vsup)") == pytest.approx(-1.2e-4, rel=1e-9)


def test_rising_edges_only(tmp_path):
    time = grid(30e-9)
    clock = pwl(time, (0, 0), (2e-9, 0), (3e-9, 1.2), (7e-9, 1.2), (8e-9, 0), (12e-9, 0), (13e-9, 1.2), (30e-9, 1.2))
    raw = measure.read_raw(write_raw(tmp_path / "e.raw", time, {"cmp": clock}))
    assert measure.rising_edges(raw, "cmp", 0.6) == pytest.approx([2.5e-9, 12.5e-9], abs=1e-15)
    assert measure.rising_edges(raw, "cmp", 0.3) == pytest.approx([2.25e-9, 12.25e-9], abs=1e-15)
    assert measure.rising_edges(raw, "cmp", 0.6, 5e-9) == pytest.approx([12.5e-9], abs=1e-15)


def test_falling_edges_only(tmp_path):
    time = grid(30e-9)
    clock = pwl(time, (0, 0), (2e-9, 0), (3e-9, 1.2), (7e-9, 1.2), (8e-9, 0), (12e-9, 0), (13e-9, 1.2), (30e-9, 1.2))
    raw = measure.read_raw(write_raw(tmp_path / "f.raw", time, {"cmp": clock}))
    assert measure.falling_edges(raw, "cmp", 0.6) == pytest.approx([7.5e-9], abs=1e-15)
    assert measure.falling_edges(raw, "cmp", 0.3) == pytest.approx([7.75e-9], abs=1e-15)
    assert measure.falling_edges(raw, "cmp", 0.6, 10e-9) == []


def test_wake_time(tmp_path):
    time = grid(5e-6, 1e-9)
    vout = pwl(time, (0, 1.0), (1e-6, 1.0), (3e-6, 2.8), (5e-6, 2.8))
    raw = measure.read_raw(write_raw(tmp_path / "w.raw", time, {"vout": vout}))
    reference = measure.mean(raw, "vout", 4e-6, 5e-6)
    expected = 1e-6 + (0.97 * 2.8 - 1.0) / 1.8 * 2e-6 - 0.5e-6
    assert measure.wake_time(raw, "vout", 0.5e-6, reference) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.wake_time(raw, "vout", 0.5e-6, 3.0)


def test_windows_must_lie_in_the_run(tmp_path):
    raw = measure.read_raw(write_raw(tmp_path / "a.raw", grid(10e-9), {"vout": 1.0}))
    for start, stop in ((5e-9, 5e-9), (6e-9, 5e-9), (0, 11e-9)):
        with pytest.raises(MeasureError):
            measure.ripple(raw, "vout", start, stop)


# COMMAND LINE

def test_command_line_prints_figures(tmp_path, capsys):
    devices = measure.read_netlist(CASES / "netlist" / "top.sp")
    time = grid(10e-9)
    vectors = {node: 0.5 for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
    vectors.pop("0")
    vectors["xpump.xstage2.vc"] = pwl(time, (0, 0.5), (4e-9, 1.9), (10e-9, 0.5))
    vectors["clk"] = pwl(time, (0, 0), (1e-9, 0), (1.5e-9, 1.2), (10e-9, 1.2))
    write_raw(tmp_path / "pump.raw", time, vectors)
    shutil.copytree(CASES / "netlist", tmp_path, dirs_exist_ok=True)
    arguments = ["--dir", str(tmp_path), "--netlist", "top.sp"]

    assert measure.main(["stress", *arguments, "--from", "edge:clk:0.6:1"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "stress_v = 1.9"
    assert "xpump.xstage2.xmn" in printed[1] and "vds" in printed[1]

    assert measure.main(["ripple", "--dir", str(tmp_path), "--node", "v(xpump.xstage2.vc)", "--to", "4n",
                         "--name", "ripple_0ua_mv"]) == 0
    assert capsys.readouterr().out.splitlines() == ["ripple_0ua_mv = 1400"]

    assert measure.main(["mean", "--dir", str(tmp_path), "--node", "clk", "--times", "clk", "--scale=-2"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "mean" and float(value) == pytest.approx(-2 * (1.44 * 8.5 + 1.44 * 0.5 / 3) / 10, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    ["ripple", "--node", "vout", "--raw", "none.raw"],
    ["ripple", "--node", "vou"],
    ["ripple", "--node", "vout", "--from", "5n", "--to", "5n"],
    ["ripple", "--node", "vout", "--from", "edge:vout:2:1"],
    ["stress", "--netlist", "none.sp"],
    ["wake", "--node", "vout", "--begin", "1n", "--reference", "3"],
])
def test_command_line_failures_print_no_figure(tmp_path, capsys, arguments):
    write_raw(tmp_path / "pump.raw", grid(10e-9), {"vout": 1.0})
    assert measure.main([*arguments, "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err


def test_script_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "stress", "--dir", str(tmp_path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and done.stdout == "" and "no such raw file" in done.stderr
