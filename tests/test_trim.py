# Offset trim tests

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "trim"
SCRIPT = TRIM / "hawtrak_trim_search.py"
CASES = ROOT / "tests" / "cases" / "trim"
STANDIN = CASES / "hawtrak_standin.spice"
CELLS = CASES / "empty_cells.spice"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

sys.path.insert(0, str(TRIM))

import trim_procedure  # noqa: E402
from trim_procedure import Measurement, TrimError, TrimSearch  # noqa: E402

MILLIVOLT = 1e-3


class LinearDac:
    def __init__(self, midpoint_offset, step, per_kelvin=0.004e-3, per_volt=0.5e-3):
        self.midpoint_offset = midpoint_offset
        self.step = step
        self.per_kelvin = per_kelvin
        self.per_volt = per_volt
        self.calls = []

    def offset(self, code, temperature, supply):
        return (
            self.midpoint_offset
            + self.step * (code - 15.5)
            + self.per_kelvin * (temperature - 27.0)
            + self.per_volt * (supply - 1.8)
        )

    def measure(self, trial, code, temperature, supply):
        self.calls.append((code, temperature, supply))
        return Measurement(trial=trial, plot=f"tran{trial}", value=self.offset(code, temperature, supply))


def print_trial(*fields):
    print("trial", *fields)


def run_search(dac):
    return TrimSearch(dac.measure, report=print_trial).run()


def write_header(path, section, seed):
    path.write_text(
        "* test header\n"
        f".lib {KIT_LIBRARY} {section}\n"
        f".option seed={seed}\n"
        ".temp 27\n"
        ".param vdd=1.8\n"
        ".param vcm=0.9\n"
    )
    return path


def run_procedure(tmp_path, header, *options, top=STANDIN):
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(CELLS),
        SIGNOFF_DIR=str(tmp_path),
        SIGNOFF_CORNER="tt",
        SIGNOFF_PROCESS="tt",
        SIGNOFF_SEED="",
    )
    command = [sys.executable, str(SCRIPT), "--top", str(top), *options]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr, sep="")
    return done


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def trial_lines(text):
    pattern = r"(?m)^trial (\d+): ([a-z ]+), code (\d+), (\S+) C, (\S+) V, offset (\S+) mV"
    return [
        dict(trial=int(trial), tag=tag, code=int(code), temperature=float(temperature), supply=float(supply),
             offset=float(offset))
        for trial, tag, code, temperature, supply, offset in re.findall(pattern, text)
    ]


# search on a linear DAC

def test_search_rising_dac():
    dac = LinearDac(7.3 * MILLIVOLT, 1.02 * MILLIVOLT)
    result = run_search(dac)

    # zero crossing at 15.5 - 7.3 / 1.02 = 8.343
    assert result.code == 8
    assert result.untrimmed_offset == pytest.approx(7.3 * MILLIVOLT, abs=1e-12)
    assert result.step == pytest.approx(1.02 * MILLIVOLT, abs=1e-12)

    # 15.5 steps each way from the midpoint
    assert result.trim_range == pytest.approx(15.81 * MILLIVOLT, abs=1e-12)

    # cold is worst, -0.35 mV less 27 K at 0.004 mV/K
    assert result.worst_condition == "cold"
    assert result.trimmed_offset == pytest.approx(0.458 * MILLIVOLT, abs=1e-12)


def test_search_falling_dac():
    dac = LinearDac(7.3 * MILLIVOLT, -1.02 * MILLIVOLT)
    result = run_search(dac)

    # zero crossing at 15.5 + 7.3 / 1.02 = 22.657
    assert result.code == 23
    assert result.untrimmed_offset == pytest.approx(7.3 * MILLIVOLT, abs=1e-12)
    assert result.step == pytest.approx(1.02 * MILLIVOLT, abs=1e-12)
    assert result.trim_range == pytest.approx(15.81 * MILLIVOLT, abs=1e-12)


def test_search_trials():
    dac = LinearDac(7.3 * MILLIVOLT, 1.02 * MILLIVOLT)
    run_search(dac)
    search_codes = [code for code, temperature, supply in dac.calls if (temperature, supply) == (27.0, 1.8)]
    assert search_codes == [0, 31, 15, 16, 7, 8, 9]
    assert dac.calls[7:] == [(8, 0.0, 1.8), (8, 85.0, 1.8), (8, 27.0, 1.7), (8, 27.0, 1.9)]
    assert len(set(dac.calls)) == len(dac.calls)


class BowedDac(LinearDac):
    def __init__(self, bow):
        super().__init__(0.0, 1.0 * MILLIVOLT)
        self.bow = bow

    def offset(self, code, temperature, supply):
        return super().offset(code, temperature, supply) + self.bow * code * (31 - code)


def test_search_walks_to_a_better_neighbour():
    # straight-line guess 16, best code 13
    dac = BowedDac(0.01 * MILLIVOLT)
    result = run_search(dac)
    assert result.code == 13
    assert dac.offset(13, 27.0, 1.8) == pytest.approx(-0.16 * MILLIVOLT, abs=1e-12)
    assert [code for code, temperature, supply in dac.calls[4:-4]] == [17, 14, 13, 12]


def test_search_walk_is_bounded():
    # four moves from code 16 end at 11, short of the best code 8
    dac = BowedDac(0.04 * MILLIVOLT)
    result = run_search(dac)
    assert result.code == 11
    assert len(dac.calls) == 13


def test_search_clamps_at_the_end_codes():
    dac = LinearDac(40.0 * MILLIVOLT, 1.0 * MILLIVOLT)
    result = run_search(dac)
    assert result.code == 0
    assert all(0 <= code <= 31 for code, temperature, supply in dac.calls)


def test_range_takes_the_smaller_half():
    offsets = {0: -10e-3, 15: 4e-3, 16: 6e-3, 31: 30e-3}
    assert trim_procedure.trim_range(offsets) == pytest.approx(15e-3, abs=1e-12)
    offsets = {0: -30e-3, 15: -6e-3, 16: -4e-3, 31: 10e-3}
    assert trim_procedure.trim_range(offsets) == pytest.approx(15e-3, abs=1e-12)


# worst hold condition

def test_worst_offset_either_order():
    assert trim_procedure.worst_offset({"cold": 0.9e-3, "hot": 0.4e-3}) == ("cold", 0.9e-3)
    assert trim_procedure.worst_offset({"cold": 0.4e-3, "hot": -0.9e-3}) == ("hot", 0.9e-3)
    assert trim_procedure.worst_offset({"hot": -0.9e-3, "cold": 0.4e-3}) == ("hot", 0.9e-3)


def test_worst_condition_follows_temperature_sign():
    hot = run_search(LinearDac(7.3 * MILLIVOLT, 1.02 * MILLIVOLT, per_kelvin=-0.004e-3))
    assert hot.worst_condition == "hot"
    assert hot.trimmed_offset == pytest.approx((0.35 + 0.232) * MILLIVOLT, abs=1e-12)
    cold = run_search(LinearDac(7.3 * MILLIVOLT, 1.02 * MILLIVOLT, per_kelvin=0.004e-3))
    assert cold.worst_condition == "cold"


def test_best_code_either_order():
    assert trim_procedure.best_code({13: 0.9e-3, 14: -0.6e-3}) == 14
    assert trim_procedure.best_code({13: -0.6e-3, 14: 0.9e-3}) == 13
    assert trim_procedure.best_code({14: 0.9e-3, 13: -0.6e-3}) == 13


def test_worst_offset_needs_values():
    with pytest.raises(TrimError):
        trim_procedure.worst_offset({})


# stale, missing and unreadable results

def faulty_search(fault_trial, fault):
    dac = LinearDac(7.3 * MILLIVOLT, 1.02 * MILLIVOLT)

    def measure(trial, code, temperature, supply):
        measurement = dac.measure(trial, code, temperature, supply)
        return fault(measurement) if trial == fault_trial else measurement

    return TrimSearch(measure, report=print_trial)


def test_same_plot_fails():
    search = faulty_search(3, lambda measurement: Measurement(3, "tran2", measurement.value))
    with pytest.raises(TrimError, match="no new plot"):
        search.run()


def test_same_value_fails():
    code_zero = LinearDac(7.3 * MILLIVOLT, 1.02 * MILLIVOLT).offset(0, 27.0, 1.8)
    search = faulty_search(3, lambda measurement: Measurement(3, "tran3", code_zero))
    with pytest.raises(TrimError, match="repeats"):
        search.run()


def test_nan_fails():
    search = faulty_search(5, lambda measurement: Measurement(5, "tran5", math.nan))
    with pytest.raises(TrimError, match="non-finite"):
        search.run()


def test_missing_result_fails():
    search = faulty_search(9, lambda measurement: None)
    with pytest.raises(TrimError, match="no result"):
        search.run()


def test_result_of_another_trial_fails():
    search = faulty_search(4, lambda measurement: Measurement(3, "tran4", measurement.value))
    with pytest.raises(TrimError, match="result of trial 3"):
        search.run()


def test_no_trim_effect_fails():
    with pytest.raises(TrimError):
        trim_procedure.interpolated_code(2e-3, 2e-3)


def recorded(name):
    return (CASES / name).read_text().splitlines()


def test_measure_line_read():
    assert trim_procedure.parse_measure_line(recorded("meas_good.log"), "held_t3") == -2.249421e-03


@pytest.mark.parametrize(
    "case, reason",
    [
        ("meas_failed.log", "no result line"),
        ("meas_garbled.log", "unreadable"),
        ("meas_nan.log", "non-finite"),
        ("meas_other_trial.log", "no result line"),
    ],
)
def test_measure_line_faults(case, reason):
    with pytest.raises(TrimError, match=reason):
        trim_procedure.parse_measure_line(recorded(case), "held_t3")


def test_measure_line_twice_fails():
    with pytest.raises(TrimError, match="2 result lines"):
        trim_procedure.parse_measure_line(recorded("meas_good.log") * 2, "held_t3")


# load sequence

def frame_pairs(code):
    return [(frame.sdata, frame.load) for frame in trim_procedure.load_frames(code)]


def test_load_frames_send_the_msb_first():
    assert frame_pairs(1) == [(0, 0), (0, 0), (0, 0), (0, 0), (1, 0), (0, 1)]
    assert frame_pairs(16) == [(1, 0), (0, 0), (0, 0), (0, 0), (0, 0), (0, 1)]
    assert frame_pairs(22) == [(1, 0), (0, 0), (1, 0), (1, 0), (0, 0), (0, 1)]


def test_load_sequence_text():
    assert trim_procedure.load_sequence_text(17) == "SDATA 1 0 0 0 1, then LOAD"
    assert trim_procedure.load_sequence_text(1) == "SDATA 0 0 0 0 1, then LOAD"


@pytest.mark.parametrize("code", [-1, 32, 7.0, True, None])
def test_load_frames_code_out_of_range_fails(code):
    with pytest.raises(TrimError):
        trim_procedure.load_frames(code)


def test_load_vectors_written(tmp_path):
    path = trim_procedure.write_load_vectors(tmp_path / "trim_load.vec", [1, 16])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("//") and "trim_procedure.py" in lines[0]
    assert lines[1:] == [
        "1 0 0", "1 0 0", "1 0 0", "1 0 0", "1 1 0", "1 0 1",
        "16 1 0", "16 0 0", "16 0 0", "16 0 0", "16 0 0", "16 0 1",
    ]


def test_load_vectors_with_a_bad_code_fail(tmp_path):
    path = tmp_path / "trim_load.vec"
    with pytest.raises(TrimError, match="outside"):
        trim_procedure.write_load_vectors(path, [3, 40])
    assert not path.exists()
    with pytest.raises(TrimError, match="no codes"):
        trim_procedure.write_load_vectors(path, [])


# fixture deck

def test_fixture_keeps_header_parameters(tmp_path):
    import ngspice_session

    header = write_header(tmp_path / "header.spice", "tt", 1)
    deck = ngspice_session.fixture_deck(header, CELLS, STANDIN)
    assert ".param vdd=" not in deck and ".param vcm=" not in deck
    assert ".param fclk=20e6" in deck
    assert deck.index(str(header)) < deck.index(str(CELLS)) < deck.index(str(STANDIN))
    assert 'benches/clocks.inc"' in deck and 'benches/load.inc"' in deck
    assert ".ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}" in deck


def test_fixture_fills_missing_parameters(tmp_path):
    import ngspice_session

    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_LIBRARY} tt\n")
    deck = ngspice_session.fixture_deck(header, CELLS, STANDIN)
    assert ".param vdd=1.8" in deck and ".param vcm=0.9" in deck and ".param fclk=20e6" in deck


# command failures

def test_missing_header_fails(tmp_path):
    done = run_procedure(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr
    assert not figures(done.stdout)


def test_missing_top_fails(tmp_path):
    header = write_header(tmp_path / "header.spice", "tt", 1)
    done = run_procedure(tmp_path, header, top=tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "top netlist" in done.stderr


def test_wrong_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_LIBRARY.parents[3] / 'nokit/libs.tech/combined/sky130.lib.spice'} tt\n")
    done = run_procedure(tmp_path, header)
    assert done.returncode != 0
    assert "trim failed" in done.stderr
    assert not figures(done.stdout)


# stand-in sessions

DRIVER_CHECK = """
import json, sys
from pathlib import Path
sys.path.insert(0, sys.argv[1])
import ngspice_session
work, header, cells, top = (Path(argument) for argument in sys.argv[2:6])
deck = work / "trim.spice"
deck.write_text(ngspice_session.fixture_deck(header, cells, top))
session = ngspice_session.NgspiceSession(log=open(work / "session.log", "w"))
bench = ngspice_session.TrimBench(session, deck, 4)
results = dict(period=bench.period, sample_time=bench.sample_time, offsets=[])
for trial, (code, temperature) in enumerate([(0, 27), (1, 27), (16, 27), (0, 85), (0, 27)], start=1):
    measurement = bench.measure(trial, code, temperature, 1.8)
    results["offsets"].append([code, temperature, measurement.value, measurement.plot])
    print("trial", trial, "code", code, temperature, "C", measurement.value, flush=True)
plot = measurement.plot
time = session.vector(plot + ".time")
results["clocks"] = {name: [session.vector(plot + "." + name), time] for name in ("p1", "p1e", "p2")}
print(json.dumps(results))
"""


def level(clock, moment):
    values, times = clock
    index = min(range(len(times)), key=lambda position: abs(times[position] - moment))
    return values[index]


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("procedure")
    header = write_header(work / "header.spice", "tt", 1)
    done = run_procedure(work, header)
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def driver_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("driver")
    header = write_header(work / "header.spice", "tt_mm", 7)
    command = [sys.executable, "-c", DRIVER_CHECK, str(TRIM), str(work), str(header), str(CELLS), str(STANDIN)]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr, sep="")
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


@pytest.mark.simulation
def test_standin_figures(standin_run):
    values = figures(standin_run)
    assert set(values) == {"trimmed_offset_mv", "range_mv", "code", "untrimmed_offset_mv", "step_mv"}
    assert all(math.isfinite(value) for value in values.values())

    # 13 sink units on OUTN put the crossing between codes 13 and 14
    assert values["code"] in (13, 14)
    assert 1.0 < values["step_mv"] < 2.5
    assert values["range_mv"] == pytest.approx(15.5 * values["step_mv"], rel=0.1)
    assert values["trimmed_offset_mv"] < values["step_mv"]


@pytest.mark.simulation
def test_standin_trials(standin_run):
    trials = trial_lines(standin_run)
    assert [trial["trial"] for trial in trials] == list(range(1, len(trials) + 1))
    assert 9 <= len(trials) <= 15
    search = {trial["code"]: trial["offset"] for trial in trials if trial["tag"] == "search"}
    assert search[0] > 0 > search[31]
    holds = {trial["tag"]: trial["offset"] for trial in trials if trial["tag"] != "search"}
    assert set(holds) == {"cold", "hot", "low supply", "high supply"}
    assert "=" not in "".join(line for line in standin_run.splitlines() if not re.match(r"^\w+ = ", line))


@pytest.mark.simulation
def test_standin_codes_only(tmp_path):
    # the top netlist includes the stand-in by a path relative to the project root
    header = write_header(tmp_path / "header.spice", "tt", 1)
    top = tmp_path / "top.spice"
    top.write_text(f"* top\n.include {STANDIN.relative_to(ROOT)}\n")
    done = run_procedure(tmp_path, header, "--codes-only", "--periods", "2", top=top)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[:4] == ["trial 1 code 0", "trial 2 code 31", "trial 3 code 15", "trial 4 code 16"]
    assert all(re.fullmatch(r"trial \d+ code \d+", line) for line in lines[:-1])
    assert re.fullmatch(r"code = (13|14)", lines[-1])


@pytest.mark.simulation
def test_standin_clock_and_sample_time(driver_run):
    assert driver_run["period"] == pytest.approx(50e-9, rel=1e-9)
    assert driver_run["sample_time"] == pytest.approx(199e-9, rel=1e-9)

    # phases around the last period, which starts at 150 ns
    clocks = driver_run["clocks"]
    assert level(clocks["p2"], 198.5e-9) > 1.7
    assert level(clocks["p2"], 199.3e-9) < 0.1
    assert level(clocks["p2"], 174.0e-9) < 0.1
    assert level(clocks["p1"], 172.0e-9) > 1.7
    assert level(clocks["p1"], 173.8e-9) < 0.1
    assert level(clocks["p1e"], 172.5e-9) > 1.7
    assert level(clocks["p1e"], 173.3e-9) < 0.1


@pytest.mark.simulation
def test_standin_trim_bits_move_offset(driver_run):
    offsets = {(code, temperature): value for code, temperature, value, plot in driver_run["offsets"][:4]}

    # TRIM0 moves one step, TRIM4 sixteen, both downwards
    lsb = offsets[(0, 27)] - offsets[(1, 27)]
    msb = offsets[(0, 27)] - offsets[(16, 27)]
    assert lsb > 0.5e-3
    assert msb / lsb == pytest.approx(16, rel=0.1)


@pytest.mark.simulation
def test_standin_temperature_moves_offset(driver_run):
    first, hot, again = (driver_run["offsets"][index] for index in (0, 3, 4))
    assert abs(hot[2] - first[2]) > 1e-3

    # back at 27 C the same mismatch draw gives the same offset
    assert again[2] == first[2]
    assert len({entry[3] for entry in driver_run["offsets"]}) == 5


@pytest.mark.simulation
def test_standin_mismatch_is_drawn(driver_run, standin_run):
    search = {trial["code"]: trial["offset"] for trial in trial_lines(standin_run) if trial["tag"] == "search"}
    with_mismatch = driver_run["offsets"][0][2] / 1e-3
    assert abs(with_mismatch - search[0]) > 0.05


@pytest.mark.simulation
def test_standin_load_sequence(standin_run):
    code = int(figures(standin_run)["code"])
    lines = [line for line in standin_run.splitlines() if line.startswith("load sequence")]
    assert len(lines) == 1
    match = re.fullmatch(r"load sequence for code (\d+): SDATA ([01]) ([01]) ([01]) ([01]) ([01]), then LOAD", lines[0])
    assert match and int(match.group(1)) == code
    assert int("".join(match.groups()[1:]), 2) == code


def test_settled_trial_is_not_rerun():
    assert trim_procedure.longer_trial(4, 0.0) is None
    assert trim_procedure.longer_trial(4, 0.019e-3) is None
    assert trim_procedure.longer_trial(4, -0.019e-3) is None


def test_moving_trial_is_rerun_longer():
    # the ss_hot sample 2 trial of a fresh-clone run moved by 0.51 mV in its last period
    assert trim_procedure.longer_trial(4, -0.5075e-3) == 8
    assert trim_procedure.longer_trial(8, 0.021e-3) == 16


def test_trial_still_moving_at_the_limit_fails():
    with pytest.raises(TrimError):
        trim_procedure.longer_trial(16, 0.05e-3)
    with pytest.raises(TrimError):
        trim_procedure.longer_trial(4, float("nan"))
