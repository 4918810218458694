#!/usr/bin/env python3
# Hawtrak model against the transistors

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import model_fixture  # noqa: E402
import noise_post  # noqa: E402
from model_fixture import ngspice_session, trim_procedure  # noqa: E402
from trim_procedure import TrimError  # noqa: E402

GENERATOR = "benches/model_bench.py"
DECK_NAME = "model.spice"
LOG_NAME = "model_ngspice.log"
PARAMS_NAME = "model.params"
HOLD_NAME = "hold_response.csv"
NOISE_FOLDER = "noise"
MODEL_FOLDER = "icarus"

# Trim codes and input levels
CODE_UNDER_TEST = 16
LOW_CODE = 0
HIGH_CODE = trim_procedure.TOP_CODE
MIDPOINT_CODE = sum(trim_procedure.MIDPOINT_CODES) / 2
GAIN_LEVELS = (-0.25, 0.25)
WARM_PERIODS = 4
DC_PERIODS = 4
STEP_LEVELS = [0.0] * WARM_PERIODS + [-0.5, 0.5]
OFFSET_PERIOD = WARM_PERIODS - 1
HELD_PERIOD = len(STEP_LEVELS) - 1

# Hold response fit
RESAMPLE_STEP = 10e-12
MIN_STEP = 0.05
SLEW_LOW = 0.2
SLEW_HIGH = 0.6
KNEE_MARGIN = 0.05
TAIL_UPPER = 0.1
TAIL_LOWER = 0.002
TAIL_POINTS = 10
FIT_PASSES = 4
MAX_MISFIT = 0.05

PARAMETER_NAMES = (
    "offset_mid_v",
    "trim_step_v",
    "gain",
    "delay_s",
    "slew_v_per_s",
    "tau_s",
    "ota_noise_v",
    "ktc_noise_v",
)

NOISE_TIMEOUT = 1800
MODEL_TIMEOUT = 600
MODEL_FATAL = "hawtrak model:"
MODEL_FAILURE = re.compile(r"^(ERROR|FATAL|SORRY)\b|" + re.escape(MODEL_FATAL), re.MULTILINE)


class ModelError(Exception):
    pass


@dataclass
class HoldFit:
    delay: float
    slew: float
    tau: float
    final: float
    start: float
    misfit: float
    linear: bool


# waveforms

def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"waveform {path} not found")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(",")
        try:
            moment, value = (float(field) for field in fields)
        except ValueError:
            raise ModelError(f"{path.name} line {number} is not a time and a value: '{text}'") from None
        if not (math.isfinite(moment) and math.isfinite(value)):
            raise ModelError(f"{path.name} line {number} is not finite: '{text}'")
        times.append(moment)
        values.append(value)
    if not times:
        raise ModelError(f"{path.name} holds no samples")
    return np.array(times), np.array(values)


def write_waveform(path, times, values, title):
    lines = [f"# {title}", "# time_s,difference_v"]
    lines += [f"{moment:.6e},{value:.9e}" for moment, value in zip(times, values)]
    Path(path).write_text("\n".join(lines) + "\n")


def checked_samples(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ModelError("the waveform needs equal time and value vectors of two samples or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ModelError("the waveform holds non-finite samples")
    if np.any(np.diff(times) < 0):
        raise ModelError("the waveform's time runs backwards")
    return times, values


def value_at(times, values, moment):
    times, values = checked_samples(times, values)
    if not times[0] <= moment <= times[-1]:
        raise ModelError(f"{moment:.4e} s lies outside the waveform, {times[0]:.4e} s to {times[-1]:.4e} s")
    return float(np.interp(moment, times, values))


def resampled(times, values, start, stop, step=RESAMPLE_STEP):
    times, values = checked_samples(times, values)
    if not stop > start:
        raise ModelError(f"the hold window {start:.4e} s to {stop:.4e} s is empty")
    if times[0] > start or times[-1] < stop:
        raise ModelError(
            f"the waveform covers {times[0]:.4e} s to {times[-1]:.4e} s, short of the hold window "
            f"{start:.4e} s to {stop:.4e} s"
        )
    inside = np.count_nonzero((times >= start) & (times <= stop))
    if inside < TAIL_POINTS:
        raise ModelError(f"{inside} samples in the hold window, at least {TAIL_POINTS} are needed")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count + 1)
    grid[-1] = stop
    return grid, np.interp(grid, times, values)


def first_crossing(grid, rising, level):
    above = np.nonzero(rising >= level)[0]
    if len(above) == 0:
        raise ModelError(f"the response never reaches {level * 1e3:.3f} mV")
    index = above[0]
    if index == 0:
        return float(grid[0])
    before, after = rising[index - 1], rising[index]
    return float(grid[index - 1] + (level - before) / (after - before) * (grid[index] - grid[index - 1]))


def tail_constant(grid, error, upper, lower):
    if not upper > 2 * lower:
        raise ModelError(f"the settling tail from {upper * 1e3:.3f} mV to {lower * 1e3:.3f} mV is too short to fit")
    below_upper = np.nonzero(error <= upper)[0]
    below_lower = np.nonzero(error <= lower)[0]
    if len(below_upper) == 0 or len(below_lower) == 0:
        raise ModelError(f"the response does not settle to within {lower * 1e3:.3f} mV")
    start, stop = below_upper[0], below_lower[0]
    segment = slice(start, stop + 1)
    if stop - start + 1 < TAIL_POINTS:
        raise ModelError(f"{stop - start + 1} samples on the settling tail, at least {TAIL_POINTS} are needed")
    if np.any(error[segment] <= 0):
        raise ModelError("the settling tail crosses the final value before it is fitted")
    slope, intercept = np.polyfit(grid[segment], np.log(error[segment]), 1)
    if not slope < 0:
        raise ModelError("the settling tail does not decay")
    return -1.0 / float(slope), float(intercept)


def model_response(times, edge, delay, slew, tau, final):
    times = np.asarray(times, dtype=float)
    size = abs(final)
    direction = 1.0 if final >= 0 else -1.0
    elapsed = np.maximum(times - edge - delay, 0.0)
    slewing = max(size - slew * tau, 0.0) / slew
    rising = np.where(
        elapsed < slewing,
        slew * elapsed,
        size - min(size, slew * tau) * np.exp(-(elapsed - slewing) / tau),
    )
    return direction * rising


def fit_hold_response(times, values, edge, end):
    grid, level = resampled(times, values, edge, end)
    final = float(level[-1])
    size = abs(final)
    if size < MIN_STEP:
        raise ModelError(f"the hold ends at {final * 1e3:.3f} mV, less than the {MIN_STEP * 1e3:.0f} mV a fit needs")
    rising = level if final > 0 else -level
    error = size - rising

    # first cut: the tail and the slope between two levels
    tau, intercept = tail_constant(grid, error, TAIL_UPPER * size, TAIL_LOWER * size)
    low_time = first_crossing(grid, rising, SLEW_LOW * size)
    slew = (SLEW_HIGH - SLEW_LOW) * size / (first_crossing(grid, rising, SLEW_HIGH * size) - low_time)

    # Slewing ends where the error falls to slew*tau. The slope window is kept
    # below that knee and the tail window above it, so that each piece is fitted
    # on its own segment.
    linear = False
    for _ in range(FIT_PASSES):
        knee = 1.0 - slew * tau / size
        top = min(SLEW_HIGH, knee - KNEE_MARGIN)
        if top < SLEW_LOW + KNEE_MARGIN:
            linear = True
            break
        slew = (top - SLEW_LOW) * size / (first_crossing(grid, rising, top * size) - low_time)
        if slew * tau < TAIL_UPPER * size:
            tau, intercept = tail_constant(grid, error, (1.0 - KNEE_MARGIN) * slew * tau, TAIL_LOWER * size)

    # A response that settles linearly from the start has no slewing segment:
    # its slew is the initial slope and its delay the exponential's start.
    if linear:
        slew = size / tau
        start = tau * (intercept - math.log(size))
    else:
        start = low_time - SLEW_LOW * size / slew
    delay = start - edge
    if not (math.isfinite(delay) and math.isfinite(slew) and math.isfinite(tau)):
        raise ModelError("the hold response fit is not finite")
    if slew <= 0 or tau <= 0:
        raise ModelError(f"the hold response fit gives a slew of {slew:.4g} V/s and a tau of {tau:.4g} s")
    if not 0 <= delay < end - edge:
        raise ModelError(f"the response starts {delay * 1e9:.3f} ns from the P2 edge, outside the hold")

    # The model starts every hold from 0 V, so the waveform before the fitted
    # start (a reset that ended short of 0 V) is left out of the check.
    moving = grid >= edge + delay
    mismatch = model_response(grid[moving], edge, delay, slew, tau, final) - level[moving]
    misfit = float(np.sqrt(np.mean(mismatch**2)))
    if misfit > MAX_MISFIT * size:
        raise ModelError(f"the fitted response misses the waveform by {misfit * 1e3:.2f} mV rms")
    return HoldFit(delay=delay, slew=slew, tau=tau, final=final, start=float(level[0]), misfit=misfit, linear=linear)


# static parameters

def gain_from_levels(first, second):
    (input_first, output_first), (input_second, output_second) = first, second
    values = (input_first, output_first, input_second, output_second)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"gain levels are not finite: {values}")
    if input_first == input_second:
        raise ModelError("the gain needs two different input levels")
    gain = (output_second - output_first) / (input_second - input_first)
    if not gain > 0:
        raise ModelError(f"the held output falls with the input (gain {gain:.6f})")
    return gain


def step_from_codes(first, second, gain):
    (code_first, offset_first), (code_second, offset_second) = first, second
    if code_first == code_second:
        raise ModelError("the trim step needs two different codes")
    if not all(math.isfinite(value) for value in (offset_first, offset_second, gain)) or gain <= 0:
        raise ModelError(f"trim step inputs are not usable: {offset_first}, {offset_second}, gain {gain}")
    step = (offset_second - offset_first) / (code_second - code_first) / gain
    if step == 0:
        raise ModelError("the offset does not move between the two codes")
    return step


def midpoint_offset(code, output_offset, step, gain):
    return output_offset / gain - step * (code - MIDPOINT_CODE)


# text results

def figure_value(text, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise ModelError(f"no result line for {name}")
    if len(found) > 1:
        raise ModelError(f"{len(found)} result lines for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"unreadable result for {name}: '{found[0]}'") from None
    if not math.isfinite(value):
        raise ModelError(f"non-finite result for {name}: {found[0]}")
    return value


def model_failure(text):
    match = MODEL_FAILURE.search(text)
    if match is None:
        return None
    line_start = text.rfind("\n", 0, match.start()) + 1
    line_end = text.find("\n", match.end())
    return text[line_start:line_end if line_end >= 0 else len(text)].strip()


def write_params(path, values, title):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in PARAMETER_NAMES:
        value = values[name]
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not finite")
        lines.append(f"{name} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# noise deck

def noise_deck(header, netlist):
    source = (BENCHES / "noise.sp").read_text().splitlines()
    defined = ngspice_session.header_parameters(Path(header).read_text())
    lines = [
        "Hawtrak model noise: hold-phase OTA noise plus sampled kT/C",
        f'.include "{header}"',
        f'.include "{netlist}"',
    ]
    for name, value in ngspice_session.DEFAULT_PARAMETERS.items():
        if name not in defined:
            lines.append(f".param {name}={value}")

    # point the deck's own includes at the project
    for line in source[1:]:
        match = re.match(r"^(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(2).strip('"')).is_absolute():
            line = f'{match.group(1)}"{ROOT / match.group(2).strip(chr(34))}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_noise(header, netlist, work):
    folder = work / NOISE_FOLDER
    folder.mkdir(exist_ok=True)
    deck = folder / "noise.spice"
    deck.write_text(noise_deck(header, netlist))
    settings = list(ngspice_session.SETTINGS) + [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(settings) + "\n")
    program = shutil.which("ngspice")
    if program is None:
        raise ModelError("ngspice not found for the noise deck")
    try:
        done = subprocess.run(
            [program, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=NOISE_TIMEOUT
        )
    except subprocess.TimeoutExpired:
        raise ModelError(f"the noise deck ran past {NOISE_TIMEOUT} s") from None
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ngspice_session.ERROR_PATTERN.search(line)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise ModelError(f"the noise deck failed: {reason}")
    return noise_figures(done.stdout)


def feedback_factor(work):
    path = work / NOISE_FOLDER / "noise.log"
    try:
        values = noise_post.read_log(path)
        noise_post.check(values)
    except noise_post.Failure as error:
        raise ModelError(f"the noise deck's log: {error}") from None
    return values["beta"][0]


def step_ratio_error(low, high, beta):
    # The held step over the top-plate step must be 1/beta, because each top plate
    # keeps its charge, so OUTP - OUTN = vin + (TOPP - TOPN)/beta.
    (held_low, top_low), (held_high, top_high) = low, high
    if not 0 < beta <= 1:
        raise ModelError(f"feedback factor {beta} is not in (0, 1]")
    if top_high == top_low:
        raise ModelError("the top plates do not move between the two codes")
    return 100 * ((held_high - held_low) * beta / (top_high - top_low) - 1)


def noise_figures(text):
    ota = figure_value(text, "vn_ota_uv") * 1e-6
    ktc = figure_value(text, "ktc_uv") * 1e-6
    if not (ota > 0 and ktc > 0):
        raise ModelError(f"noise figures are not positive: OTA {ota:.4g} V, kT/C {ktc:.4g} V")
    return ota, ktc


# model in Icarus

def model_testbench(levels, period, code, supply, common_mode, read_periods):
    points = model_fixture.breakpoints(levels, period)
    periods = len(levels)
    nanosecond = 1e-9
    bits = trim_procedure.code_bits(code)
    lines = [
        "// Hawtrak model bench, written by benches/model_bench.py",
        "`timescale 1ns/1ps",
        "module hawtrak_model_bench;",
        f"  localparam real PERIOD = {period / nanosecond:.6f};",
        f"  localparam int PERIODS = {periods};",
        f"  localparam int POINTS = {len(points)};",
        f"  localparam int READS = {len(read_periods)};",
        "  localparam real RAMP_STEP = 0.01;",
        "",
        f"  real vdd = {supply:.9g};",
        "  real vss = 0.0;",
        f"  real vcm = {common_mode:.9g};",
        "  real inp, inn, outp, outn, difference;",
        "  logic p1 = 1'b1, p1e = 1'b1, p2 = 1'b0;",
        "  logic [4:0] code = 5'b" + "".join(str(bit) for bit in reversed(bits)) + ";",
        "  real point_time [POINTS];",
        "  real point_level [POINTS];",
        "  int read_period [READS];",
        "  int reading;",
        "  logic ready;",
        "",
        "  // ready from t = 0, as the transistor deck's preset sequencer",
        "  hawtrak #(.READY_EDGES(0)) dut (",
        "    .VDD(vdd), .VSS(vss), .VCM(vcm), .INP(inp), .INN(inn), .OUTP(outp), .OUTN(outn),",
        "    .P1(p1), .P1E(p1e), .P2(p2),",
        "    .TRIM0(code[0]), .TRIM1(code[1]), .TRIM2(code[2]), .TRIM3(code[3]), .TRIM4(code[4]),",
        "    .PD(1'b0), .RDY(ready)",
        "  );",
        "",
        "  // breakpoints of the transistor bench's input source",
        "  initial begin",
    ]
    for index, (moment, level) in enumerate(points):
        lines.append(f"    point_time[{index}] = {moment / nanosecond:.6f}; point_level[{index}] = {level:.9g};")
    for index, period_index in enumerate(read_periods):
        lines.append(f"    read_period[{index}] = {period_index};")
    lines += [
        "  end",
        "",
        "  task automatic drive(input real difference);",
        "    inp = vcm + difference / 2.0;",
        "    inn = vcm - difference / 2.0;",
        "  endtask",
        "",
        "  // input levels, ramps in 10 ps steps",
        "  initial begin",
        "    #0 drive(point_level[0]);",
        "    for (int index = 1; index < POINTS; index++) begin",
        "      if (point_level[index] == point_level[index - 1]) begin",
        "        #(point_time[index] - $realtime);",
        "      end else begin",
        "        int steps;",
        "        steps = $rtoi((point_time[index] - point_time[index - 1]) / RAMP_STEP + 0.5);",
        "        for (int count = 1; count <= steps; count++) begin",
        "          #(point_time[index - 1] + count * RAMP_STEP - $realtime);",
        "          drive(point_level[index - 1] + (point_level[index] - point_level[index - 1]) * count / steps);",
        "        end",
        "      end",
        "    end",
        "  end",
        "",
        "  // phases as in benches/clocks.inc, edges at the start of each ramp",
        "  initial begin",
        "    for (int period = 0; period < PERIODS; period++) begin",
        "      #(PERIOD / 2.0 - 2.0) p1e = 1'b0;",
        "      #0.5 p1 = 1'b0;",
        "      #1.0 p2 = 1'b1;",
        "      #(PERIOD / 2.0 - 0.5) p2 = 1'b0;",
        "      #1.0 begin",
        "        p1e = 1'b1;",
        "        p1 = 1'b1;",
        "      end",
        "    end",
        "  end",
        "",
        "  // held values 1 ns before the end of each period read",
        "  always @(outp, outn) difference = outp - outn;",
        "  initial begin",
        "    for (int index = 0; index < READS; index++) begin",
        "      #((read_period[index] + 1) * PERIOD - 1.0 - $realtime);",
        "      reading = read_period[index];",
        "      $strobe(\"held_%0d = %.12e\", reading, difference);",
        "    end",
        "    #1.0 $finish;",
        "  end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def run_model(model, params, work, levels, period, code, supply, common_mode, read_periods):
    model = Path(model).resolve()
    if not model.is_file():
        raise ModelError(f"model {model} not found")
    folder = work / MODEL_FOLDER
    folder.mkdir(exist_ok=True)
    bench = folder / "model_bench.sv"
    bench.write_text(model_testbench(levels, period, code, supply, common_mode, read_periods))
    compiled = folder / "model_bench.vvp"
    compiled.unlink(missing_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")

    # compile
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), str(bench), str(model)],
        cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT,
    )
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.is_file() or model_failure(done.stdout + done.stderr):
        reason = "; ".join((done.stdout + done.stderr).strip().splitlines()[:3]) or f"exit status {done.returncode}"
        raise ModelError(f"the model does not compile: {reason}")

    # simulate with noise off
    try:
        done = subprocess.run(
            ["vvp", "-n", str(compiled), f"+params={params}"],
            cwd=folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {MODEL_TIMEOUT} s") from None
    output = done.stdout + done.stderr
    (folder / "model.log").write_text(output)
    failure = model_failure(output)
    if failure is not None:
        raise ModelError(f"the model stopped: {failure}")
    if done.returncode != 0:
        raise ModelError(f"vvp exited with status {done.returncode}")
    return model_held_values(output, read_periods)


def model_held_values(text, read_periods):
    failure = model_failure(text)
    if failure is not None:
        raise ModelError(f"the model stopped: {failure}")
    return {period: figure_value(text, f"held_{period}") for period in read_periods}


# transistor runs

def required_path(variable, folder=False):
    value = os.environ.get(variable)
    if not value:
        raise ModelError(f"{variable} is not set")
    path = Path(value).resolve()
    if not (path.is_dir() if folder else path.is_file()):
        raise ModelError(f"{variable} names {path}, which does not exist")
    return path


def level_text(levels):
    return " ".join(f"{level:+g}" for level in levels)


def transistor_runs(bench, work):
    period = bench.period
    results = {}

    def simulate(tag, code, levels, periods, time_step=ngspice_session.TIME_STEP):
        started = time.process_time()
        run = bench.run(tag, code, levels, periods, time_step)
        print(
            f"run {tag}: code {code}, input {level_text(levels)} V, {periods} periods, "
            f"{len(run.time)} points, {time.process_time() - started:.1f} s",
            flush=True,
        )
        return run

    # full-scale step at the code under test, finely saved
    step = simulate("step", CODE_UNDER_TEST, STEP_LEVELS, len(STEP_LEVELS), model_fixture.FINE_TIME_STEP)
    results["offset"] = value_at(step.time, step.difference, model_fixture.read_time(OFFSET_PERIOD, period))
    results["held"] = {
        index: value_at(step.time, step.difference, model_fixture.read_time(index, period))
        for index in (OFFSET_PERIOD, HELD_PERIOD - 1, HELD_PERIOD)
    }
    start = HELD_PERIOD * period
    window = [index for index, moment in enumerate(step.time) if start <= moment <= start + period]
    write_waveform(
        work / HOLD_NAME,
        [step.time[index] for index in window],
        [step.difference[index] for index in window],
        f"hold response of period {HELD_PERIOD}, written by {GENERATOR}",
    )

    # offsets at the end codes
    for code in (LOW_CODE, HIGH_CODE):
        run = simulate(f"code {code}", code, [0.0], DC_PERIODS)
        results[code] = value_at(run.time, run.difference, model_fixture.read_time(DC_PERIODS - 1, period))
        results[("top", code)] = value_at(run.time, run.top_difference, model_fixture.read_time(DC_PERIODS - 1, period))

    # two DC levels for the gain
    results["levels"] = []
    for level in GAIN_LEVELS:
        run = simulate(f"level {level:+g}", CODE_UNDER_TEST, [level], DC_PERIODS)
        held = value_at(run.time, run.difference, model_fixture.read_time(DC_PERIODS - 1, period))
        results["levels"].append((level, held))
    return results


def run(arguments):
    started = time.time()

    # check the inputs
    header = required_path("SIGNOFF_HEADER")
    netlist = required_path("SIGNOFF_NETLIST")
    work = required_path("SIGNOFF_DIR", folder=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    top = Path(arguments.top).resolve()
    model = Path(arguments.model).resolve()
    for path, what in ((top, "top netlist"), (model, "model")):
        if not path.is_file():
            raise ModelError(f"{what} {path} does not exist")
    print(f"model bench at corner {corner}, code {CODE_UNDER_TEST}", flush=True)

    # transistor runs in one session
    root = Path.cwd()
    os.chdir(work)
    deck = work / DECK_NAME
    deck.write_text(model_fixture.fixture_deck(header, netlist, top))
    with open(work / LOG_NAME, "w") as log:
        session = ngspice_session.NgspiceSession(log=log, search_path=root)
        bench = model_fixture.ModelBench(session, deck)
        results = transistor_runs(bench, work)
    period = bench.period

    # static parameters
    gain = gain_from_levels(*results["levels"])
    step = step_from_codes((LOW_CODE, results[LOW_CODE]), (HIGH_CODE, results[HIGH_CODE]), gain)
    offset = results["offset"] / gain
    middle = midpoint_offset(CODE_UNDER_TEST, results["offset"], step, gain)

    # hold response
    times, values = read_waveform(work / HOLD_NAME)
    edge = model_fixture.p2_rising_edge(HELD_PERIOD, period)
    fit = fit_hold_response(times, values, edge, model_fixture.read_time(HELD_PERIOD, period))
    shape = "linear settling" if fit.linear else "slewing, then settling"
    print(
        f"hold response: {shape}, from {fit.start * 1e3:+.1f} mV at the P2 edge to {fit.final:+.6f} V, "
        f"fit misses by {fit.misfit * 1e3:.3f} mV rms after its start",
        flush=True,
    )

    # noise deck
    noise_started = time.time()
    ota_noise, ktc_noise = run_noise(header, netlist, work)
    print(f"noise deck: {time.time() - noise_started:.1f} s", flush=True)

    # trim step at the macro input against the OTA input
    beta = feedback_factor(work)
    ratio_error = step_ratio_error(
        (results[LOW_CODE], results[("top", LOW_CODE)]), (results[HIGH_CODE], results[("top", HIGH_CODE)]), beta
    )
    top_step = (results[("top", HIGH_CODE)] - results[("top", LOW_CODE)]) / (HIGH_CODE - LOW_CODE)
    print(
        f"trim step: {step * 1e3:+.4f} mV at the input, {top_step * 1e3:+.4f} mV on the top plates, "
        f"feedback factor {beta:.4f}",
        flush=True,
    )

    # parameters
    values = dict(
        offset_mid_v=middle,
        trim_step_v=step,
        gain=gain,
        delay_s=fit.delay,
        slew_v_per_s=fit.slew,
        tau_s=fit.tau,
        ota_noise_v=ota_noise,
        ktc_noise_v=ktc_noise,
    )
    params = work / PARAMS_NAME
    write_params(params, values, f"generated by {GENERATOR} at corner {corner}")

    # model on the same input, noise off
    read_periods = sorted(results["held"])
    held_model = run_model(
        model, params, work, STEP_LEVELS, period, CODE_UNDER_TEST, bench.supply, bench.common_mode, read_periods
    )
    for index in read_periods[:-1]:
        print(
            f"period {index}: transistors {results['held'][index]:+.7f} V, model {held_model[index]:+.7f} V",
            flush=True,
        )
    transistor = results["held"][HELD_PERIOD]
    held = held_model[HELD_PERIOD]
    print(f"held values at the end of the full-scale step: transistors {transistor:+.7f} V, model {held:+.7f} V")

    # figures
    print(f"held_error_mv = {abs(held - transistor) * 1e3:.5f}")
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"offset_mid_mv = {middle * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"gain_error_pct = {(gain - 1) * 100:.5f}")
    print(f"delay_ns = {fit.delay * 1e9:.4f}")
    print(f"slew_v_per_us = {fit.slew * 1e-6:.2f}")
    print(f"tau_ns = {fit.tau * 1e9:.4f}")
    print(f"ota_noise_uv = {ota_noise * 1e6:.2f}")
    print(f"ktc_noise_uv = {ktc_noise * 1e6:.2f}")
    print(f"step_ratio_error_pct = {abs(ratio_error):.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(
        f"model bench used {time.process_time() + children.ru_utime + children.ru_stime:.1f} s of CPU "
        f"in {time.time() - started:.1f} s",
        flush=True,
    )


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Extract the hawtrak model's parameters and compare the model.")
    parser.add_argument("--top", default="spice/hawtrak.spice", help="top netlist, relative to the starting folder")
    parser.add_argument("--model", default="model/hawtrak.sv", help="model source, relative to the starting folder")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        run(arguments)
    except (ModelError, TrimError) as error:
        # Signoff reads any name=value line as a figure, so the reason is
        # printed without equals signs.
        reason = str(error).replace("=", " ")
        print(f"model bench failed: {reason}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
