# Stress post-script tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stress_post.py"
CASES = ROOT / "tests" / "cases" / "stress"
POINTS = 10


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr, sep="")
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def write_raw(path, volts):
    names = ["time", *(f"v({node})" for node in volts), "i(vdd)"]
    kinds = ["time", *["voltage"] * len(volts), "current"]
    columns = [np.arange(POINTS) * 1e-9, *volts.values(), np.zeros(POINTS)]
    lines = ["Title: stress testbench", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {POINTS}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for point in range(POINTS):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def background():
    """Ramp for two points, track from 2 ns to 4 ns, hold from 6 ns to 8 ns, every node inside the rails."""
    vdd = np.array([0.0, 0.9, 1.85] + [1.8] * 7)
    p1 = np.zeros(POINTS)
    p1[2:5] = 1.8
    p2 = np.zeros(POINTS)
    p2[6:9] = 1.8
    return {"vdd": vdd, "in": vdd / 2, "out": vdd / 2, "p1": p1, "p2": p2, "xdut.mid": vdd / 2, "xdut.nw": vdd.copy(), "xdut.well": vdd.copy()}


def bench(folder, volts, deck="run.sp"):
    shutil.copy(CASES / deck, folder / "run.sp")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    write_raw(folder / "stress.raw", volts)
    return folder


# Check every margin and junction sign on known voltages
def test_known_stress(tmp_path):
    volts = background()
    volts["out"][1] = 1.0
    volts["xdut.nw"][3] = 3.1
    volts["xdut.nw"][4] = -0.05
    volts["xdut.mid"][7] = -0.25
    done = run(bench(tmp_path, volts))

    found = figures(done)
    assert found["oxide_margin_mv"] == pytest.approx(1800 - 2050, abs=1e-3)
    assert found["junction_margin_mv"] == pytest.approx(3600 - 3100, abs=1e-3)
    assert found["forward_bias_mv"] == pytest.approx(250, abs=1e-3)
    assert "worst oxide stress 2050.0 mV across g-s of xdut.xmn2" in done.stdout
    assert "worst reverse junction 3100.0 mV across c-a of xdut.xd1" in done.stdout
    assert "ramp window 100.0 mV across b-d of xdut.xmp1" in done.stdout
    assert "track window 50.0 mV across c-a of xdut.xd1" in done.stdout
    assert "hold window 250.0 mV across" in done.stdout


# Pick the worst oxide stress in both orders
@pytest.mark.parametrize("peaks, worst", [((2.0, 1.9), "xdut.xmn1"), ((1.9, 2.0), "xdut.xmn2")])
def test_worst_device(tmp_path, peaks, worst):
    volts = background()
    volts["p1"][3], volts["p2"][7] = peaks
    done = run(bench(tmp_path, volts))
    assert figures(done)["oxide_margin_mv"] == pytest.approx(-200, abs=1e-3)
    assert re.search(rf"worst oxide stress 2000.0 mV across g-\w of {worst} ", done.stdout)


# Pick the worst reverse junction in both orders, the n-well included
@pytest.mark.parametrize("peaks, worst", [((2.6, 2.5), "c-a of xdut.xd1"), ((2.5, 2.6), "b-0 of xdut.xmp1")])
def test_worst_junction(tmp_path, peaks, worst):
    volts = background()
    volts["xdut.nw"][5], volts["xdut.well"][5] = peaks
    done = run(bench(tmp_path, volts))
    assert figures(done)["junction_margin_mv"] == pytest.approx(3600 - 2600, abs=1e-3)
    assert f"worst reverse junction 2600.0 mV across {worst} " in done.stdout


def ranked(done, title):
    """The ranked lines printed under one window's heading."""
    lines = done.stdout.splitlines()
    start = lines.index(f"stress_post: {title}, worst devices:") + 1
    found = []
    for line in lines[start:]:
        match = re.match(r"stress_post:\s+(\d+)\. (.*)$", line)
        if not match:
            break
        found.append(match.group(2))
    return found


# Rank the devices of one window in both orders
@pytest.mark.parametrize("gate, clock, order", [
    (-0.2, 1.9, ("2000.0 mV across g-s of xdut.xmp1", "1900.0 mV across g-b of xdut.xmn2")),
    (-0.1, 2.0, ("2000.0 mV across g-b of xdut.xmn2", "1900.0 mV across g-s of xdut.xmp1")),
])
def test_ranked_devices(tmp_path, gate, clock, order):
    volts = background()
    volts["in"][7], volts["p2"][7] = gate, clock
    done = run(bench(tmp_path, volts))
    assert figures(done)["oxide_margin_mv"] == pytest.approx(-200, abs=1e-3)

    hold = ranked(done, "oxide stress in the hold window")
    assert [line.split(" at ")[0] for line in hold[:2]] == list(order)
    assert hold[0].endswith("at 7e-09 s")
    assert hold[2].startswith("900.0 mV across") and len(hold) == 3
    assert ranked(done, "oxide stress in the track window")[0] == "1800.0 mV across g-s of xdut.xmn1 at 2e-09 s"


# Report the edges and list a single forward-biased device
def test_ranked_forward(tmp_path):
    volts = background()
    volts["xdut.mid"][5] = -0.125
    done = run(bench(tmp_path, volts))
    assert "worst forward bias in the edges window 125.0 mV across d-b of xdut.xmn1 at 5e-09 s" in done.stdout
    assert ranked(done, "forward bias in the edges window")[:2] == [
        "125.0 mV across d-b of xdut.xmn1 at 5e-09 s", "125.0 mV across s-b of xdut.xmn2 at 5e-09 s"]
    assert "no forward bias in the hold window" in done.stdout


def spoil_edges(folder):
    volts = background()
    volts["p1"][2:] = 1.8
    write_raw(folder / "stress.raw", volts)


def spoil_value(folder):
    raw = folder / "stress.raw"
    raw.write_text(raw.read_text().replace("9.000000000000000e-01", "9.0000.0e-01", 1))


def spoil_finite(folder):
    raw = folder / "stress.raw"
    raw.write_text(raw.read_text().replace("9.000000000000000e-01", "nan", 1))


def spoil_node(folder):
    volts = background()
    del volts["xdut.nw"]
    write_raw(folder / "stress.raw", volts)


def spoil_ramp(folder):
    volts = background()
    volts["vdd"][:] = 1.8
    write_raw(folder / "stress.raw", volts)


# Reject broken inputs
@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "stress.raw").unlink(), "stress.raw does not exist"),
    (lambda folder: (folder / "run.sp").unlink(), "run.sp does not exist"),
    (lambda folder: (folder / "cells.spice").unlink(), "cells.spice does not exist"),
    (spoil_value, "does not parse"),
    (spoil_finite, "non-finite"),
    (spoil_node, "missing from the raw file, ngspice may have collapsed them: xdut.nw"),
    (spoil_ramp, "ramp window holds no time point"),
    (spoil_edges, "edges window holds no time point"),
    (lambda folder: shutil.copy(CASES / "no_devices.sp", folder / "run.sp"), "no kit MOSFET or diode"),
])
def test_broken_input(tmp_path, spoil, message):
    folder = bench(tmp_path, background())
    spoil(folder)
    done = run(folder)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


# Compare with ngspice measures of the same run
@pytest.mark.simulation
def test_inverter_run(tmp_path):
    shutil.copy(CASES / "inverter.sp", tmp_path / "run.sp")
    print("running ngspice on inverter.sp", flush=True)
    simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    measured = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", simulated.stdout)}
    assert len(measured) == 15, simulated.stdout

    pairs = ("gate_source_n", "gate_drain_n", "drain_source_n", "gate_source_p", "gate_drain_p", "drain_source_p")
    oxide = max(max(measured[f"{pair}_max"], -measured[f"{pair}_min"]) for pair in pairs)
    reverse = max(measured["drain_source_n_max"], -measured["drain_source_p_min"], measured["well_max"], 0.0)
    forward = max(-measured["drain_source_n_min"], measured["drain_source_p_max"], -measured["well_min"], 0.0)
    supply = measured["vdd_final"]

    found = figures(run(tmp_path))
    assert found["oxide_margin_mv"] == pytest.approx((supply - oxide) * 1000, abs=0.01)
    assert found["junction_margin_mv"] == pytest.approx((2 * supply - reverse) * 1000, abs=0.01)
    assert found["forward_bias_mv"] == pytest.approx(forward * 1000, abs=0.01)


# Runs named by the deck, binary raw files and states
STATE_POINTS = 60


def write_binary(path, volts, points):
    names = ["time", *(f"v({node})" for node in volts)]
    lines = ["Title: stress testbench", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    columns = np.column_stack([np.arange(points) * 1e-9, *volts.values()]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + columns.tobytes())


def state_background():
    """Ramp for 2 points, then a 10-point clock period; parked to 10, overload at 20, PD high from 30 to 45."""
    index = np.arange(STATE_POINTS)
    vdd = np.where(index < 2, 0.9 * index, 1.8)
    p1 = np.where((index >= 2) & (index % 10 >= 2) & (index % 10 <= 4), 1.8, 0.0)
    p2 = np.where((index >= 2) & (index % 10 >= 6) & (index % 10 <= 8), 1.8, 0.0)
    rdy = np.where((index >= 10) & ((index < 30) | (index >= 57)), 1.8, 0.0)
    pd = np.where((index >= 30) & (index < 45), 1.8, 0.0)
    inps = np.where((index >= 20) & (index < 22), 1.8, vdd / 2)
    return {"vdd": vdd, "in": vdd / 2, "out": vdd / 2, "p1": p1, "p2": p2, "xdut.mid": vdd / 2, "xdut.nw": vdd.copy(),
            "xdut.well": vdd.copy(), "rdy": rdy, "pd": pd, "inps": inps, "inns": vdd / 2, "vcm": vdd / 2}


def state_bench(folder, first, second):
    shutil.copy(CASES / "states.sp", folder / "run.sp")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    write_binary(folder / "first.raw", first, STATE_POINTS)
    write_binary(folder / "second.raw", second, STATE_POINTS)
    return folder


def state_line(done, state, title):
    match = re.search(rf"(?m)^stress_post: {state}, worst {title} of every run (.*)$", done.stdout)
    assert match, done.stdout
    return match.group(1)


# Name the worst device of each state, and the run that holds it, in both orders
@pytest.mark.parametrize("first, second, run_name", [(2.3, 2.1, "first"), (2.1, 2.3, "second")])
def test_state_worst(tmp_path, first, second, run_name):
    runs = [state_background(), state_background()]
    runs[0]["in"][42], runs[1]["in"][42] = 1.8 - first, 1.8 - second
    runs[0]["xdut.mid"][25] = -0.2
    runs[1]["p2"][15] = 2.0
    done = run(state_bench(tmp_path, *runs))

    found = figures(done)
    worst = max(first, second)
    assert found["oxide_margin_mv"] == pytest.approx(1800 - worst * 1000, abs=1e-3)
    assert found["oxide_margin_power_down_mv"] == pytest.approx(1800 - worst * 1000, abs=1e-3)
    assert found["oxide_margin_running_mv"] == pytest.approx(-200, abs=1e-3)
    assert found["forward_bias_operation_mv"] == pytest.approx(200, abs=1e-3)
    assert state_line(done, "power-down", "oxide stress").startswith(f"{worst * 1000:.1f} mV across g-s of xdut.xmp1 at 4.2e-08 s")
    assert f"stress_post: {run_name}: state power-down, worst oxide stress {worst * 1000:.1f} mV across g-s of xdut.xmp1" in done.stdout
    assert state_line(done, "overload", "forward bias").startswith("200.0 mV across d-b of xdut.xmn1 at 2.5e-08 s")
    assert state_line(done, "running", "oxide stress").startswith("2000.0 mV across g-b of xdut.xmn2 at 1.5e-08 s")
    assert "first: state mode change from 3e-08 s to 5.5e-08 s" in done.stdout
    assert "first: state parked from 2e-09 s to 5.6e-08 s" in done.stdout


# Fail when a state never occurs, or a run's raw file is missing
def test_state_missing(tmp_path):
    runs = [state_background(), state_background()]
    for volts in runs:
        volts["pd"][:] = 0.0
    done = run(state_bench(tmp_path, *runs))
    assert done.returncode != 0
    assert "the power-down state holds no time point in any run" in done.stderr
    assert " = " not in done.stdout


def test_run_missing(tmp_path):
    folder = state_bench(tmp_path, state_background(), state_background())
    (folder / "second.raw").unlink()
    done = run(folder)
    assert done.returncode != 0
    assert "second.raw does not exist" in done.stderr


def test_binary_truncated(tmp_path):
    folder = state_bench(tmp_path, state_background(), state_background())
    raw = folder / "first.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    done = run(folder)
    assert done.returncode != 0
    assert "numbers, where 60 points" in done.stderr
