# Flow and logic bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
LOGIC_SCRIPT = ROOT / "tb" / "run_logic.py"

sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "tb"))

import run_flow  # noqa: E402
import run_logic  # noqa: E402
from run_flow import FlowError  # noqa: E402
from run_logic import LogicError  # noqa: E402


def case(name):
    return run_flow.read_report(CASES / name)


def figures(text):
    return {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# timing reports

def test_slack_read():
    report = case("sta_slow.rpt")
    assert run_flow.worst_slack(report, "max") == 37.2001
    assert run_flow.worst_slack(report, "min") == 0.2935


def test_worse_slack_either_order():
    slow = case("sta_slow.rpt")
    fast = case("sta_fast.rpt")
    holds = {"slow": run_flow.worst_slack(slow, "min"), "fast": run_flow.worst_slack(fast, "min")}
    assert run_flow.worse_slack(holds) == ("fast", 0.1417)
    assert run_flow.worse_slack(dict(reversed(list(holds.items())))) == ("fast", 0.1417)
    setups = {"fast": run_flow.worst_slack(fast, "max"), "slow": run_flow.worst_slack(slow, "max")}
    assert run_flow.worse_slack(setups) == ("slow", 37.2001)
    assert run_flow.worse_slack({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)
    assert run_flow.worse_slack({"fast": 0.1, "slow": -0.2}) == ("slow", -0.2)


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        run_flow.worse_slack({})


@pytest.mark.parametrize(
    "name, kind, reason",
    [
        ("sta_garbled.rpt", "min", "unreadable|0 'worst slack min'"),
        ("sta_unconstrained.rpt", "max", "no path is timed"),
        ("route_garbled_drc.rpt", "max", "0 'worst slack max'"),
    ],
)
def test_bad_timing_report_fails(name, kind, reason):
    with pytest.raises(FlowError, match=reason):
        run_flow.worst_slack(case(name), kind)


def test_repeated_slack_fails():
    with pytest.raises(FlowError, match="2 'worst slack max'"):
        run_flow.worst_slack(case("sta_slow.rpt") * 2, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run_flow.read_report(tmp_path / "sta_slow.rpt")


# router results

def test_clean_route_counts_the_last_pass():
    assert re.search(r"Number of violations = [1-9]", case("route_clean.log"))
    assert run_flow.route_violations(case("route_clean.log"), "") == 0


def test_route_left_with_violations():
    assert run_flow.route_violations(case("route_left.log"), case("route_left_drc.rpt")) == 6


def test_route_report_wins_over_a_clean_log():
    assert run_flow.route_violations(case("route_clean.log"), case("route_left_drc.rpt")) == 6


def test_route_cut_off_fails():
    with pytest.raises(FlowError, match="no violation count"):
        run_flow.route_violations(case("route_cut_off.log"), "")


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="no violation entries"):
        run_flow.route_violations(case("route_clean.log"), case("route_garbled_drc.rpt"))


def test_clean_constraints_pass():
    run_flow.constraint_problems("\n")


def test_unconstrained_endpoints_fail():
    with pytest.raises(FlowError, match="missing set_output_delay"):
        run_flow.constraint_problems(case("sta_unconstrained_checks.rpt"))


# flow variables

def test_flow_variables_read():
    text = "CORNERS: slow fast\nRESULTS_DIR: /r\nLOG_DIR: /l\nREPORTS_DIR: /p\n"
    assert run_flow.flow_variables(text)["CORNERS"] == "slow fast"


def test_flow_variable_missing_fails():
    with pytest.raises(FlowError, match="LOG_DIR"):
        run_flow.flow_variables("CORNERS: slow fast\nRESULTS_DIR: /r\nLOG_DIR: \nREPORTS_DIR: /p\n")


def test_timing_script_derates_both_ways():
    script = run_flow.sta_script("slow.lib", "final.odb", "final.spef", "slow.rpt", "slow_checks.rpt")
    assert "set_timing_derate -early -cell_delay 0.95" in script
    assert "set_timing_derate -late -net_delay 1.05" in script
    assert script.index("read_liberty slow.lib") < script.index("read_db final.odb") < script.index("read_spef")
    assert script.count("read_liberty") == 1


# logic bench output

def test_logic_count_read():
    assert run_logic.final_count("code 3 loaded\nfailures = 0\n", "failures") == 0
    assert run_logic.final_count("reset_unknowns = 5\n", "reset_unknowns") == 5


@pytest.mark.parametrize(
    "text, reason",
    [
        ("code 3 loaded\n", "no failures line"),
        ("failures = 1\nfailures = 0\n", "2 failures lines"),
        ("failures = x\n", "unreadable"),
    ],
)
def test_logic_count_faults(text, reason):
    with pytest.raises(LogicError, match=reason):
        run_logic.final_count(text, "failures")


@pytest.mark.parametrize(
    "returncode, text, reason",
    [
        (1, "FATAL: tb.sv:10: trim bench: no +vectors\n", "stopped"),
        (0, "hawtrak model: TRIM4..TRIM0 x\nfailures = 0\n", "stopped"),
        (1, "failures = 0\n", "status 1"),
    ],
)
def test_logic_run_faults(returncode, text, reason):
    with pytest.raises(LogicError, match=reason):
        run_logic.check_run("hawtrak_trim_tb", returncode, text)


def run_logic_bench(tmp_path, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(
        [sys.executable, str(LOGIC_SCRIPT), *options], cwd=ROOT, env=environment, capture_output=True, text=True,
        timeout=300,
    )
    print(done.stdout, done.stderr, sep="")
    return done


needs_model = pytest.mark.skipif(not run_logic.MODEL.is_file(), reason="model/hawtrak.sv is not written yet")


@needs_model
def test_logic_bench_passes(tmp_path):
    done = run_logic_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"failures": "0", "reset_unknowns": "0"}
    assert (tmp_path / "trim_load.vec").is_file()


@needs_model
def test_logic_bench_finds_a_reversed_register(tmp_path):
    rtl = (ROOT / "rtl" / "hawtrak_trim.sv").read_text().replace("{shift[3:0], SDATA}", "{SDATA, shift[4:1]}")
    (tmp_path / "reversed.sv").write_text(rtl)
    done = run_logic_bench(tmp_path, "--rtl", str(tmp_path / "reversed.sv"))
    assert int(figures(done.stdout)["failures"]) > 0


@needs_model
def test_logic_bench_garbled_params_fail(tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text("gain = 0.9995\ntrim_step_v -1.05e-3\n")
    done = run_logic_bench(tmp_path, "--params", str(params))
    assert done.returncode != 0
    assert "logic bench failed" in done.stderr
    assert not figures(done.stdout)


def test_logic_bench_missing_source_fails(tmp_path):
    done = run_logic_bench(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert not figures(done.stdout)


def test_logic_bench_compile_error_fails(tmp_path):
    (tmp_path / "broken.sv").write_text("module hawtrak_trim (input logic SCLK);\n  always_ff @(posedge SCLK\nendmodule\n")
    done = run_logic_bench(tmp_path, "--rtl", str(tmp_path / "broken.sv"), "--model", str(tmp_path / "broken.sv"))
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    assert not figures(done.stdout)


# flow script failures

def test_flow_without_its_kit_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nokit"))
    done = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "run_flow.py")], cwd=ROOT, env=environment, capture_output=True,
        text=True, timeout=60,
    )
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stderr
    assert not figures(done.stdout)
