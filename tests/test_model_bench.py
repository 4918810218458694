# Model bench tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
SCRIPT = ROOT / "benches" / "model_bench.py"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import model_fixture  # noqa: E402
from model_bench import ModelError  # noqa: E402

PERIOD = 50e-9
HOLD_PERIOD = 5
EDGE = model_fixture.p2_rising_edge(HOLD_PERIOD, PERIOD)
END = model_fixture.read_time(HOLD_PERIOD, PERIOD)
NANOSECOND = 1e-9
VOLT_PER_US = 1e6


def hold_case(name):
    return model_bench.read_waveform(CASES / name)


def fitted(name, edge=EDGE, end=END):
    times, values = hold_case(name)
    fit = model_bench.fit_hold_response(times, values, edge, end)
    print(f"{name}: delay {fit.delay / NANOSECOND:.4f} ns, slew {fit.slew / VOLT_PER_US:.3f} V/us, "
          f"tau {fit.tau / NANOSECOND:.4f} ns, final {fit.final:+.5f} V, linear {fit.linear}")
    return fit


# clock instants

def test_instants_follow_the_clocks():
    assert EDGE == pytest.approx(274.5 * NANOSECOND, abs=1e-15)
    assert END == pytest.approx(299.0 * NANOSECOND, abs=1e-15)
    assert model_fixture.read_time(3, PERIOD) == pytest.approx(199.0 * NANOSECOND, abs=1e-15)


# hold response fit

def test_fit_rising_step():
    fit = fitted("hold_rise.csv")
    assert not fit.linear
    assert fit.delay == pytest.approx(1.0 * NANOSECOND, rel=0.01)
    assert fit.slew == pytest.approx(120 * VOLT_PER_US, rel=0.01)
    assert fit.tau == pytest.approx(0.9 * NANOSECOND, rel=0.01)
    assert fit.final == pytest.approx(0.5, abs=1e-6)


def test_fit_falling_step():
    fit = fitted("hold_fall.csv")
    assert not fit.linear
    assert fit.delay == pytest.approx(0.6 * NANOSECOND, rel=0.01)
    assert fit.slew == pytest.approx(80 * VOLT_PER_US, rel=0.01)
    assert fit.tau == pytest.approx(1.6 * NANOSECOND, rel=0.01)
    assert fit.final == pytest.approx(-0.45, abs=1e-6)


def test_fit_linear_settling():
    # no slewing: the slew is the initial slope, final/tau
    fit = fitted("hold_linear.csv")
    assert fit.linear
    assert fit.delay == pytest.approx(0.8 * NANOSECOND, rel=0.01)
    assert fit.tau == pytest.approx(1.2 * NANOSECOND, rel=0.01)
    assert fit.slew == pytest.approx(0.3 / (1.2 * NANOSECOND), rel=0.01)


def test_fit_from_an_unfinished_reset():
    # the slewing line crosses 0 V 0.15 V / 80 V/us = 1.875 ns after it starts
    fit = fitted("hold_residue.csv")
    assert fit.start == pytest.approx(-0.15, abs=1e-9)
    assert fit.delay == pytest.approx(2.875 * NANOSECOND, rel=0.01)
    assert fit.slew == pytest.approx(80 * VOLT_PER_US, rel=0.01)
    assert fit.tau == pytest.approx(1.2 * NANOSECOND, rel=0.01)


def test_fit_counts_from_the_p2_edge():
    # from the P1E edge, 1.5 ns earlier, the same response starts 1.5 ns later
    early = fitted("hold_rise.csv", edge=EDGE - 1.5 * NANOSECOND)
    assert early.delay == pytest.approx(2.5 * NANOSECOND, rel=0.01)


def test_fit_reproduces_the_waveform():
    for name in ("hold_rise.csv", "hold_fall.csv", "hold_linear.csv"):
        times, values = hold_case(name)
        fit = model_bench.fit_hold_response(times, values, EDGE, END)
        inside = (times >= EDGE) & (times <= END)
        model = model_bench.model_response(times[inside], EDGE, fit.delay, fit.slew, fit.tau, fit.final)
        assert np.max(np.abs(model - values[inside])) < 1e-3


def test_model_equations():
    times = EDGE + np.array([0.5, 1.0, 2.0, 3.0, 4.0]) * NANOSECOND
    levels = model_bench.model_response(times, EDGE, 1.0 * NANOSECOND, 100 * VOLT_PER_US, 1.0 * NANOSECOND, -0.5)
    # slews 0.4 V in 4 ns, then settles from 0.1 V
    assert levels[:2] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert levels[2] == pytest.approx(-0.1, rel=1e-9)
    assert levels[3] == pytest.approx(-0.2, rel=1e-9)
    late = model_bench.model_response(
        [EDGE + 7.0 * NANOSECOND], EDGE, 1.0 * NANOSECOND, 100 * VOLT_PER_US, 1.0 * NANOSECOND, -0.5
    )
    assert late[0] == pytest.approx(-0.5 + 0.1 * math.exp(-2.0), rel=1e-9)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("hold_flat.csv", "less than"),
        ("hold_truncated.csv", "short of the hold window"),
    ],
)
def test_fit_faults(name, reason):
    times, values = hold_case(name)
    with pytest.raises(ModelError, match=reason):
        model_bench.fit_hold_response(times, values, EDGE, END)


def test_fit_needs_the_hold_in_order():
    times, values = hold_case("hold_rise.csv")
    with pytest.raises(ModelError, match="empty"):
        model_bench.fit_hold_response(times, values, END, EDGE)


def test_fit_rejects_non_finite_samples():
    times, values = hold_case("hold_rise.csv")
    values[500] = math.nan
    with pytest.raises(ModelError, match="non-finite"):
        model_bench.fit_hold_response(times, values, EDGE, END)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("hold_garbled.csv", "not a time and a value"),
        ("hold_nan.csv", "not finite"),
        ("hold_absent.csv", "not found"),
    ],
)
def test_waveform_faults(name, reason):
    with pytest.raises(ModelError, match=reason):
        hold_case(name)


def test_waveform_round_trip(tmp_path):
    times, values = hold_case("hold_fall.csv")
    model_bench.write_waveform(tmp_path / "copy.csv", times, values, "copy")
    again_times, again_values = model_bench.read_waveform(tmp_path / "copy.csv")
    assert np.allclose(again_times, times, rtol=1e-6) and np.allclose(again_values, values, atol=1e-9)


def test_value_at_needs_the_instant_inside():
    times, values = hold_case("hold_rise.csv")
    assert model_bench.value_at(times, values, END) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ModelError, match="outside"):
        model_bench.value_at(times, values, END + 2 * NANOSECOND)


# gain, trim step and offset

def test_gain_either_order():
    assert model_bench.gain_from_levels((-0.25, -0.2502), (0.25, 0.2496)) == pytest.approx(0.9996, abs=1e-12)
    assert model_bench.gain_from_levels((0.25, 0.2496), (-0.25, -0.2502)) == pytest.approx(0.9996, abs=1e-12)


@pytest.mark.parametrize(
    "first, second, reason",
    [
        ((0.25, 0.2496), (0.25, 0.2497), "two different"),
        ((-0.25, math.nan), (0.25, 0.2496), "not finite"),
        ((-0.25, 0.2502), (0.25, -0.2496), "falls"),
    ],
)
def test_gain_faults(first, second, reason):
    with pytest.raises(ModelError, match=reason):
        model_bench.gain_from_levels(first, second)


def test_step_either_order():
    # 31 steps of -1.05 mV at the input, through a gain of 0.999
    low, high = (0, 16.2e-3 * 0.999), (31, -16.35e-3 * 0.999)
    assert model_bench.step_from_codes(low, high, 0.999) == pytest.approx(-1.05e-3, rel=1e-9)
    assert model_bench.step_from_codes(high, low, 0.999) == pytest.approx(-1.05e-3, rel=1e-9)


@pytest.mark.parametrize(
    "first, second, gain, reason",
    [
        ((16, 1e-3), (16, 2e-3), 1.0, "two different"),
        ((0, 1e-3), (31, math.inf), 1.0, "not usable"),
        ((0, 1e-3), (31, -1e-3), 0.0, "not usable"),
        ((0, 1e-3), (31, 1e-3), 1.0, "does not move"),
    ],
)
def test_step_faults(first, second, gain, reason):
    with pytest.raises(ModelError, match=reason):
        model_bench.step_from_codes(first, second, gain)


def test_midpoint_offset():
    # code 16 lies half a step above the DAC midpoint
    offset = model_bench.midpoint_offset(16, output_offset=-0.5e-3 * 0.999, step=-1.0e-3, gain=0.999)
    assert offset == pytest.approx(0.0, abs=1e-15)
    assert model_bench.midpoint_offset(15, -0.5e-3, step=-1.0e-3, gain=1.0) == pytest.approx(-1.0e-3, abs=1e-15)


# text results

def recorded(name):
    return (CASES / name).read_text()


def test_noise_figures():
    ota, ktc = model_bench.noise_figures(recorded("noise_good.log"))
    assert ota == pytest.approx(135.441e-6, rel=1e-9)
    assert ktc == pytest.approx(70.433e-6, rel=1e-9)


@pytest.mark.parametrize(
    "name, reason",
    [
        ("noise_missing.log", "no result line for ktc_uv"),
        ("noise_nan.log", "non-finite"),
        ("noise_garbled.log", "unreadable"),
    ],
)
def test_noise_faults(name, reason):
    with pytest.raises(ModelError, match=reason):
        model_bench.noise_figures(recorded(name))


def test_model_output_read():
    held = model_bench.model_held_values(recorded("model_good.log"), [3, 4, 5])
    assert held == {3: pytest.approx(-5.3e-4), 4: pytest.approx(-0.50049), 5: pytest.approx(0.49942)}


@pytest.mark.parametrize(
    "name, reason",
    [
        ("model_fatal.log", "hawtrak model: line 4"),
        ("model_short.log", "no result line for held_5"),
        ("model_nan.log", "non-finite"),
    ],
)
def test_model_output_faults(name, reason):
    with pytest.raises(ModelError, match=reason):
        model_bench.model_held_values(recorded(name), [3, 4, 5])


def test_params_file(tmp_path):
    values = dict(zip(model_bench.PARAMETER_NAMES, (0.5e-3, -1.05e-3, 0.9995, 1e-9, 3e8, 1.5e-9, 2.4e-4, 6.4e-5)))
    model_bench.write_params(tmp_path / "tt.params", values, "generated by the test at corner tt")
    lines = (tmp_path / "tt.params").read_text().splitlines()
    assert lines[0] == "# generated by the test at corner tt"
    read = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines[1:])
    assert list(read) == list(model_bench.PARAMETER_NAMES)
    assert {name: float(value) for name, value in read.items()} == values


def test_params_file_needs_every_name(tmp_path):
    values = dict(zip(model_bench.PARAMETER_NAMES[:-1], [1.0] * 7))
    with pytest.raises(ModelError, match="ktc_noise_v"):
        model_bench.write_params(tmp_path / "tt.params", values, "test")
    values["ktc_noise_v"] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        model_bench.write_params(tmp_path / "tt.params", values, "test")


# noise deck

def test_noise_deck_includes(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.7\n.param vcm=0.9\n")
    netlist.write_text("* cells\n")
    deck = model_bench.noise_deck(header, netlist).splitlines()
    assert deck[0].startswith("Hawtrak model noise")
    assert deck.index(f'.include "{header}"') < deck.index(f'.include "{netlist}"')
    assert f'.include "{ROOT / "benches" / "hold_ac.inc"}"' in deck
    assert f'.include "{ROOT / "benches" / "hold_levels.inc"}"' in deck
    assert ".param vdd=1.8" not in deck and ".param fclk=20e6" in deck
    assert any(line.startswith("noise v(yp,yn)") for line in deck)


# model in Icarus

def model_run(tmp_path, model):
    params = tmp_path / "model.params"
    params.write_text("# test\n")
    return model_bench.run_model(
        model, params, tmp_path, model_bench.STEP_LEVELS, PERIOD, 16, 1.8, 0.9, [3, 4, 5]
    )


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="the model tests need Icarus")


@needs_icarus
def test_model_bench_drives_the_model(tmp_path):
    # the ideal stand-in holds the input that the bench sampled
    held = model_run(tmp_path, CASES / "standin_hawtrak.sv")
    print("stand-in held values", held)
    assert held == {3: pytest.approx(0.0, abs=1e-12), 4: pytest.approx(-0.5, abs=1e-12),
                    5: pytest.approx(0.5, abs=1e-12)}
    bench = (tmp_path / model_bench.MODEL_FOLDER / "model_bench.sv").read_text()
    assert "5'b10000" in bench


@pytest.mark.parametrize(
    "model, reason",
    [
        ("fatal_hawtrak.sv", "hawtrak model: unknown name"),
        ("broken_hawtrak.sv", "does not compile"),
        ("silent_hawtrak.sv", "no result line"),
        ("absent_hawtrak.sv", "not found"),
    ],
)
@needs_icarus
def test_model_faults(tmp_path, model, reason):
    with pytest.raises(ModelError, match=reason):
        model_run(tmp_path, CASES / model)


# fixture input

def test_breakpoints_follow_the_levels():
    points = model_fixture.breakpoints([0.0, -0.5, 0.5], PERIOD)
    assert points[:5] == [
        (0.0, 0.0),
        (PERIOD, 0.0),
        (PERIOD + 1 * NANOSECOND, -0.5),
        (2 * PERIOD, -0.5),
        (2 * PERIOD + 1 * NANOSECOND, 0.5),
    ]
    assert len(points) == 2 * model_fixture.LEVEL_COUNT - 1
    assert all(level == 0.5 for moment, level in points[5:])


def test_levels_are_bounded():
    with pytest.raises(model_fixture.TrimError, match="input levels"):
        model_fixture.padded_levels([0.0] * (model_fixture.LEVEL_COUNT + 1))
    with pytest.raises(model_fixture.TrimError, match="input levels"):
        model_fixture.padded_levels([])


def test_fixture_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.7\n.param vcm=0.9\n")
    deck = model_fixture.fixture_deck(header, CASES / "hawtrak_standin.spice", CASES / "hawtrak_standin.spice")
    assert ".param vdd=" not in deck and ".param fclk=20e6" in deck
    assert "RIP inps inp 500" in deck and "RIN inns inn 500" in deck
    assert "+ {1*per} {vcm+vin0/2} {1*per+1e-09} {vcm+vin1/2}" in deck
    assert ".ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}" in deck


FIXTURE_CHECK = """
import json, sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
import model_fixture, ngspice_session
work, header, top = (Path(argument) for argument in sys.argv[2:5])
deck = work / "model.spice"
deck.write_text(model_fixture.fixture_deck(header, top, top))
session = ngspice_session.NgspiceSession(log=open(work / "session.log", "w"))
bench = model_fixture.ModelBench(session, deck)
results = dict(period=bench.period, supply=bench.supply, common_mode=bench.common_mode, runs=[])
for tag, code, levels in [("zero", 0, [0.0]), ("steps", 16, [0.0, 0.1, -0.2]), ("top", 31, [0.0])]:
    run = bench.run(tag, code, levels, 3)
    held = [model_fixture.read_time(index, bench.period) for index in range(3)]
    plates = [min(zip(run.time, run.top_difference), key=lambda pair: abs(pair[0] - moment))[1] for moment in held]
    held = [min(zip(run.time, run.difference), key=lambda pair: abs(pair[0] - moment))[1] for moment in held]
    results["runs"].append(dict(tag=tag, plot=run.plot, held=held, plates=plates, stop=run.time[-1]))
    print("run", tag, "code", code, held, flush=True)
print(json.dumps(results))
"""


@pytest.mark.simulation
def test_fixture_drives_levels_and_codes(tmp_path):
    import json

    header = tmp_path / "header.spice"
    header.write_text(f"* test header\n.lib {KIT_LIBRARY} tt\n.temp 27\n.param vdd=1.8\n.param vcm=0.9\n")
    command = [sys.executable, "-c", FIXTURE_CHECK, str(ROOT / "benches"), str(tmp_path), str(header),
               str(CASES / "hawtrak_standin.spice")]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr, sep="")
    assert done.returncode == 0, done.stderr
    results = json.loads(done.stdout.splitlines()[-1])
    assert results["period"] == pytest.approx(PERIOD, rel=1e-12)
    assert (results["supply"], results["common_mode"]) == (pytest.approx(1.8), pytest.approx(0.9))
    zero, steps, top = results["runs"]
    assert len({run["plot"] for run in results["runs"]}) == 3
    assert all(run["stop"] >= 3 * PERIOD * (1 - 1e-9) for run in results["runs"])

    # no input current, so the levels plus 1 mV a code
    assert zero["held"] == pytest.approx([0.0] * 3, abs=1e-6)
    assert top["held"] == pytest.approx([31e-3] * 3, abs=1e-6)
    assert steps["held"] == pytest.approx([16e-3, 0.1 + 16e-3, -0.2 + 16e-3], abs=1e-6)

    # top plates read at a fifth of the held value, not the outputs again
    assert steps["plates"] == pytest.approx([0.2 * value for value in steps["held"]], abs=1e-6)


# command failures

def test_missing_header_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"), SIGNOFF_NETLIST=str(SCRIPT),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout, done.stderr, sep="")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not re.search(r"(?m)^\w+ = ", done.stdout)


def test_step_ratio_is_one_over_beta():
    # a 31 mV held step over a 24.8 mV top-plate step is 1/0.8
    assert model_bench.step_ratio_error((0.0, 0.0), (31e-3, 24.8e-3), 0.8) == pytest.approx(0.0, abs=1e-9)
    assert model_bench.step_ratio_error((31e-3, 24.8e-3), (0.0, 0.0), 0.8) == pytest.approx(0.0, abs=1e-9)


def test_step_ratio_catches_factor_and_sign():
    # a step sized at the OTA input (no 1/beta) and a top plate read with its sign swapped
    assert model_bench.step_ratio_error((0.0, 0.0), (24.8e-3, 24.8e-3), 0.8) == pytest.approx(-20.0, rel=1e-9)
    assert model_bench.step_ratio_error((0.0, 0.0), (31e-3, -24.8e-3), 0.8) == pytest.approx(-200.0, rel=1e-9)
    assert model_bench.step_ratio_error((0.0, 0.0), (31e-3, 12.4e-3), 0.8) == pytest.approx(100.0, rel=1e-9)


def test_step_ratio_needs_a_step_and_a_beta():
    with pytest.raises(model_bench.ModelError):
        model_bench.step_ratio_error((0.0, 1e-3), (31e-3, 1e-3), 0.8)
    with pytest.raises(model_bench.ModelError):
        model_bench.step_ratio_error((0.0, 0.0), (31e-3, 24.8e-3), 0.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.step_ratio_error((0.0, 0.0), (31e-3, 24.8e-3), 1.2)
