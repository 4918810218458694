# Behavioural model tests

import math
import re
import shutil
import subprocess

from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "hawtrak.sv"
CASES = ROOT / "tests" / "cases" / "model"
HOLD_START_NS = 24.5
READ_NS = 49.0


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        body = line.split("#")[0].strip()
        if body:
            name, value = body.split("=")
            params[name.strip()] = float(value)
    return params


def offset(params, code):
    return params["offset_mid_v"] + params["trim_step_v"] * (code - 15.5)


def hold_value(params, target, elapsed_s):
    moving = elapsed_s - params["delay_s"]
    if moving <= 0:
        return 0.0
    linear = params["slew_v_per_s"] * params["tau_s"]
    if abs(target) <= linear:
        return target * (1 - math.exp(-moving / params["tau_s"]))
    slew_end = (abs(target) - linear) / params["slew_v_per_s"]
    if moving <= slew_end:
        return math.copysign(params["slew_v_per_s"] * moving, target)
    return target - math.copysign(linear, target) * math.exp(-(moving - slew_end) / params["tau_s"])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    binary = tmp_path_factory.mktemp("model") / "hold.vvp"
    print(f"compiling {MODEL.name} with hold_tb.sv", flush=True)
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(CASES / "hold_tb.sv")],
        capture_output=True, text=True, timeout=60,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def simulate(bench, params, *plusargs):
    arguments = ["vvp", "-n", str(bench), f"+params={params}"] + [f"+{word}" for word in plusargs]
    print("running", " ".join(arguments[3:]), flush=True)
    return subprocess.run(arguments, capture_output=True, text=True, timeout=120)


def held(done):
    assert done.returncode == 0, done.stdout + done.stderr
    assert "hawtrak model:" not in done.stdout, done.stdout
    values = [float(value) for value in re.findall(r"(?m)^held \d+ (\S+)$", done.stdout)]
    assert values, done.stdout
    return np.array(values)


def probe(done):
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"(?m)^probe \S+ (\S+)$", done.stdout)
    assert len(found) == 1, done.stdout
    return float(found[0])


# Check the held value of a known input
def test_held_value(bench):
    params = read_params(CASES / "exact.params")
    values = held(simulate(bench, CASES / "exact.params", "vin=0.3", "late=-0.2", "code=20"))
    target = params["gain"] * (0.3 + offset(params, 20))
    expected = hold_value(params, target, (READ_NS - HOLD_START_NS) * 1e-9)
    assert expected == pytest.approx(0.293698, abs=1e-6)
    assert values == pytest.approx(expected, abs=1e-12)


# Check each trim bit and the step sign
def test_trim_codes(bench):
    params = read_params(CASES / "exact.params")
    settle = hold_value(params, 1.0, (READ_NS - HOLD_START_NS) * 1e-9)
    found = {}
    for code in (0, 1, 2, 4, 8, 16, 31):
        found[code] = held(simulate(bench, CASES / "exact.params", "vin=0", f"code={code}", "periods=1"))[0]
        assert found[code] == pytest.approx(params["gain"] * offset(params, code) * settle, abs=1e-12)
    for bit in range(5):
        step = found[1 << bit] - found[0]
        assert step == pytest.approx(params["gain"] * settle * params["trim_step_v"] * (1 << bit), abs=1e-12)
    assert params["trim_step_v"] < 0 and found[31] < found[0]


# Check the slewing and the settled value at set times
@pytest.mark.parametrize("after_ns, expected", [(2.0, 0.2), (5.0, 0.5 - 0.2 * math.exp(-1.0)), (7.0, 0.5 - 0.2 * math.exp(-2.0))])
def test_slew(bench, after_ns, expected):
    params = read_params(CASES / "slew.params")
    vin = 0.5 - offset(params, 16)
    time_ns = HOLD_START_NS + 1.0 + after_ns
    value = probe(simulate(bench, CASES / "slew.params", f"vin={vin!r}", f"probe_ns={time_ns}"))
    assert hold_value(params, 0.5, (time_ns - HOLD_START_NS) * 1e-9) == pytest.approx(expected, abs=1e-12)
    assert value == pytest.approx(expected, abs=1e-9)


# Check a negative slew-limited hold at the end of P2
def test_slew_negative(bench):
    params = read_params(CASES / "slew.params")
    values = held(simulate(bench, CASES / "slew.params", "vin=-0.6", "code=3"))
    target = -0.6 + offset(params, 3)
    expected = hold_value(params, target, (READ_NS - HOLD_START_NS) * 1e-9)
    assert expected == pytest.approx(-0.587489, abs=1e-6)
    assert values == pytest.approx(expected, abs=1e-12)


# Check that noise off is exactly noiseless
def test_noise_off(bench):
    params = read_params(CASES / "exact.params")
    plain = held(simulate(bench, CASES / "exact.params", "vin=0.1", "periods=4"))
    off = held(simulate(bench, CASES / "exact.params", "vin=0.1", "periods=4", "noise=0", "seed=5"))
    target = params["gain"] * (0.1 + offset(params, 16))
    assert np.array_equal(plain, off)
    assert plain == pytest.approx(hold_value(params, target, (READ_NS - HOLD_START_NS) * 1e-9), abs=1e-12)


# Check the seeded noise and its spread
@pytest.mark.parametrize("case, rms", [("noise_ktc.params", 0.5e-3), ("noise_ota.params", 1e-3)])
def test_noise_spread(bench, case, rms):
    params = read_params(CASES / case)
    first = held(simulate(bench, CASES / case, "vin=0", "periods=1000", "noise=1", "seed=11"))
    again = held(simulate(bench, CASES / case, "vin=0", "periods=1000", "noise=1", "seed=11"))
    other = held(simulate(bench, CASES / case, "vin=0", "periods=1000", "noise=1", "seed=12"))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)

    quiet = params["gain"] * offset(params, 16)
    spread = np.std(first - quiet)
    print(f"{case}: rms {spread:.4e} V against {rms:.1e} V", flush=True)
    assert spread == pytest.approx(rms, rel=0.1)
    assert abs(np.mean(first - quiet)) < 4 * rms / math.sqrt(len(first))


# Check that an unknown trim bit gives nan
def test_trim_unknown(bench):
    done = simulate(bench, CASES / "exact.params", "trim_x", "periods=1")
    assert "hawtrak model: TRIM4..TRIM0" in done.stdout
    assert "held 0 nan" in done.stdout


# Check the parameter file failures
@pytest.mark.parametrize("case, message", [
    ("absent.params", "cannot open parameter file"),
    ("missing_name.params", "gives no tau_s"),
    ("unknown_name.params", "unknown name: tau_ns"),
    ("garbled.params", "line 4 holds no finite value"),
    ("repeated_name.params", "repeats gain"),
])
def test_params_fail(bench, case, message):
    done = simulate(bench, CASES / case)
    assert done.returncode != 0
    assert "hawtrak model: " in done.stdout + done.stderr
    assert message in done.stdout + done.stderr
    assert "held" not in done.stdout



# Check the ready sequence: four P1 edges after the supply, parked at VCM, PD at once
def test_ready_sequence(tmp_path):
    binary = tmp_path / "ready.vvp"
    print("compiling hawtrak.sv with ready_tb.sv", flush=True)
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(CASES / "ready_tb.sv")],
        capture_output=True, text=True, timeout=60,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    params = read_params(CASES / "exact.params")
    done = simulate(binary, CASES / "exact.params")
    values = held(done)
    changes = [(int(level), int(edge), float(moment))
               for level, edge, moment in re.findall(r"(?m)^ready (\d) edge (\d+) at (\S+)$", done.stdout)]
    print("RDY changes:", changes, flush=True)

    # Supply good at 62.5 ns: RDY rises at the fourth P1 edge after it (the fifth edge, 250 ns),
    # falls as PD rises at 362.5 ns, and rises again four edges after PD falls at 412.5 ns.
    assert changes == [(0, 0, 0.0), (1, 5, 250.0), (0, 7, 362.5), (1, 12, 600.0)]

    # Parked periods hold VCM, running periods hold the input.
    target = params["gain"] * (0.2 + offset(params, 16))
    expected = hold_value(params, target, (READ_NS - HOLD_START_NS) * 1e-9)
    assert len(values) == 12
    for period, value in enumerate(values):
        if period in (5, 6):
            assert value == pytest.approx(expected, abs=1e-12), period
        else:
            assert value == 0.0, period
