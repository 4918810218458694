# Long model records

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import sfdr_post  # noqa: E402
import trim_procedure  # noqa: E402

MODEL = ROOT / "model" / "hawtrak.sv"
PARAMS = ROOT / "model" / "params"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
NAMES = ("offset_mid_v", "trim_step_v", "gain", "delay_s", "slew_v_per_s", "tau_s", "ota_noise_v", "ktc_noise_v")
FCLK = 20e6
FULL_SCALE = 1.0
LSB = FULL_SCALE / 2**10

SPECTRUM_LENGTH = 4096
SPECTRUM_TONES = (2047, 205)
SPECTRUM_SEEDS = (1, 2)
LINEARITY_LEVELS = 1024

TRIM_PARTS = 1000
TRIM_SEED = 1
TRIM_LIMIT = 1e-3
CONDITIONS = (("nominal", trim_procedure.SEARCH_TEMPERATURE, trim_procedure.NOMINAL_SUPPLY),) + trim_procedure.HOLD_CONDITIONS
SPREAD_COLUMNS = ("offset_mid_v", "trim_step_v", "drift_cold_v", "drift_hot_v", "drift_low_supply_v", "drift_high_supply_v")


class RecordError(Exception):
    pass


# Parameter files

def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        name, equals, text = (part.strip() for part in body.partition("="))
        if not equals or not name or not text:
            raise RecordError(f"{path} line {number} does not parse: {body}")
        if name not in NAMES:
            raise RecordError(f"{path} line {number} gives an unknown name: {name}")
        if name in params:
            raise RecordError(f"{path} line {number} repeats {name}")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path} line {number} holds no value: {body}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number} holds no finite value: {body}")
        params[name] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise RecordError(f"{path} gives no {missing[0]}")
    return params


def write_params(params, path, title):
    lines = [f"# {title}"] + [f"{name} = {float(params[name])!r}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def first_line(path):
    return Path(path).read_text().splitlines()[0].lstrip("# ").strip()


def corner_params(folder=PARAMS):
    missing = [corner for corner in CORNERS if not (folder / f"{corner}.params").is_file()]
    if missing:
        raise RecordError(f"{folder} holds no parameter file for {', '.join(missing)}")
    return [(corner, folder / f"{corner}.params") for corner in CORNERS]


# Simulation

def compile_bench(bench, binary):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RecordError("iverilog and vvp must be on PATH")
    binary.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed on {bench.name}: {(done.stdout + done.stderr).strip()}")
    return binary


def run_vvp(binary, plusargs, timeout=600):
    done = subprocess.run(["vvp", "-n", str(binary)] + [f"+{word}" for word in plusargs],
                          capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    message = re.search(r"hawtrak model:.*", output)
    if message:
        raise RecordError(message[0].strip())
    if done.returncode != 0:
        last = output.strip().splitlines()[-2:] if output.strip() else ["no output"]
        raise RecordError(f"vvp exited with status {done.returncode}: {' '.join(' '.join(last).split())}")
    return done.stdout


def parse_held(text, count):
    samples = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("held"):
            continue
        words = line.split()
        try:
            index, value = int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise RecordError(f"line {number} does not parse: {line.strip()}") from None
        if len(words) != 3 or not math.isfinite(value):
            raise RecordError(f"line {number} does not parse: {line.strip()}")
        if index in samples:
            raise RecordError(f"sample {index} is given twice")
        samples[index] = value
    if sorted(samples) != list(range(count)):
        missing = sorted(set(range(count)) - set(samples))
        detail = f"sample {missing[0]} is missing" if missing else "samples lie beyond the record"
        raise RecordError(f"{len(samples)} of {count} held samples read, {detail}")
    return np.array([samples[index] for index in range(count)])


def parse_offsets(text):
    table = {tag: {} for tag, _, _ in CONDITIONS}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("offset"):
            continue
        match = re.fullmatch(r"offset (\w+) (\d+) (\S+)", line.strip())
        tag = match[1].replace("_", " ") if match else None
        if not match or tag not in table:
            raise RecordError(f"line {number} does not parse: {line.strip()}")
        value = float(match[3])
        if not math.isfinite(value):
            raise RecordError(f"line {number} holds a non-finite offset: {line.strip()}")
        table[tag][int(match[2])] = value
    for tag, offsets in table.items():
        if sorted(offsets) != list(range(trim_procedure.TOP_CODE + 1)):
            raise RecordError(f"{len(offsets)} of 32 codes read at the {tag} condition")
    return table


def record(binary, params, levels, folder, plusargs=()):
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{float(level)!r}\n" for level in levels))
    text = run_vvp(binary, [f"params={params}", f"stimulus={stimulus}", *plusargs])
    return parse_held(text, len(levels))


# Spectrum

def sample_times(count):
    period = 1 / FCLK
    return np.arange(count) * period + period / 2 - 2.0e-9


def tone_levels(cycles, count=SPECTRUM_LENGTH, amplitude=FULL_SCALE / 2):
    if cycles % 2 == 0 or not 0 < cycles < count // 2:
        raise RecordError(f"{cycles} cycles in {count} samples is not a coherent odd tone")
    frequency = cycles * FCLK / count
    return amplitude * np.sin(2 * np.pi * frequency * sample_times(count))


def spectrum_figures(values, tone):
    try:
        sfdr, sndr, spur = sfdr_post.figures(np.asarray(values, dtype=float), tone)
    except sfdr_post.Failure as error:
        raise RecordError(str(error)) from None
    return {"sfdr_db": sfdr, "sndr_db": sndr, "spur_bin": spur}


def expected_snr(params, amplitude=FULL_SCALE / 2):
    noise = (params["gain"] * params["ktc_noise_v"]) ** 2 + params["ota_noise_v"] ** 2
    return 10 * math.log10(params["gain"] ** 2 * amplitude**2 / 2 / noise)


# Linearity

def linearity_levels(count=LINEARITY_LEVELS):
    return np.linspace(-FULL_SCALE / 2, FULL_SCALE / 2, count)


def linearity_figures(levels, held):
    levels, held = np.asarray(levels, dtype=float), np.asarray(held, dtype=float)
    if len(levels) != len(held) or len(levels) < 3:
        raise RecordError(f"{len(held)} held values for {len(levels)} levels")
    design = np.column_stack([levels, np.ones_like(levels)])
    (slope, intercept), *_ = np.linalg.lstsq(design, held, rcond=None)
    deviation = held - (slope * levels + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "inl_mv": 1e3 * abs(deviation[worst]),
        "inl_lsb": abs(deviation[worst]) / LSB,
        "inl_level_v": levels[worst],
        "gain_error_pct": 100 * (slope - 1),
        "offset_mv": 1e3 * intercept,
    }


# Trim yield

def read_spread(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# generated by"):
        raise RecordError(f"{path} does not begin with its generated line and a header")
    header = lines[1].split(",")
    if header[:2] != ["corner", "sample"] or any(name not in header for name in SPREAD_COLUMNS):
        raise RecordError(f"{path} header lacks a spread column: {lines[1]}")
    spread = {}
    for number, line in enumerate(lines[2:], 3):
        cells = line.split(",")
        if len(cells) != len(header):
            raise RecordError(f"{path} line {number} holds {len(cells)} cells, not {len(header)}")
        row = dict(zip(header, cells))
        try:
            values = [float(row[name]) for name in SPREAD_COLUMNS]
        except ValueError:
            raise RecordError(f"{path} line {number} does not parse: {line}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path} line {number} holds a non-finite value")
        spread.setdefault(row["corner"], []).append(values)
    return {corner: np.array(rows) for corner, rows in spread.items()}


def draw_parts(samples, count, seed):
    if len(samples) <= len(SPREAD_COLUMNS):
        raise RecordError(f"{len(samples)} samples are too few for the {len(SPREAD_COLUMNS)} spread columns")
    generator = np.random.default_rng(seed)
    return generator.multivariate_normal(samples.mean(axis=0), np.cov(samples, rowvar=False), size=count)


def part_params(base, part):
    offset_mid, step = part[0], part[1]
    drifts = dict(zip(("cold", "hot", "low supply", "high supply"), part[2:]))
    conditions = {}
    for tag, _, _ in CONDITIONS:
        params = dict(base)
        params["offset_mid_v"] = offset_mid + drifts.get(tag, 0.0)
        params["trim_step_v"] = step
        conditions[tag] = params
    return conditions


def condition_of(temperature, supply):
    for tag, condition_temperature, condition_supply in CONDITIONS:
        if (temperature, supply) == (condition_temperature, condition_supply):
            return tag
    raise RecordError(f"no condition at {temperature} C and {supply} V")


def trim_part(table):
    def measure(trial, code, temperature, supply):
        value = table[condition_of(temperature, supply)][code]
        return trim_procedure.Measurement(trial=trial, plot=f"trial{trial}", value=value)

    search = trim_procedure.TrimSearch(measure, report=lambda *_: None)
    try:
        return search.run()
    except trim_procedure.TrimError as error:
        raise RecordError(f"trim search failed: {error}") from None


def measure_part(binary, base, part, folder):
    plusargs = []
    for tag, params in part_params(base, part).items():
        path = folder / f"{tag.replace(' ', '_')}.params"
        write_params(params, path, f"model part at the {tag} condition")
        plusargs.append(f"params_{tag.replace(' ', '_')}={path}")
    return parse_offsets(run_vvp(binary, plusargs))


def yield_summary(results, limit=TRIM_LIMIT):
    if not results:
        raise RecordError("no trimmed parts to judge")
    worst = {}
    for tag, _, _ in CONDITIONS:
        part = max(range(len(results)), key=lambda index: abs(results[index].hold_offsets[tag]))
        worst[tag] = (part, abs(results[part].hold_offsets[tag]))
    passed = sum(result.trimmed_offset <= limit for result in results)
    return {"parts": len(results), "passed": passed, "yield_pct": 100 * passed / len(results), "worst": worst}


# Document

def replace_section(document, name, body):
    document = Path(document)
    if not document.is_file():
        raise RecordError(f"{document} does not exist")
    text = document.read_text()
    begin, end = f"<!-- begin {name} -->", f"<!-- end {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"{document} lacks exactly one {name} section")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    document.write_text(f"{head}{begin}\n{body.strip()}\n{end}{tail}")


def run_name():
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True)
    name = commit.stdout.strip() or "an unknown commit"
    return f"{name} with uncommitted changes" if changed.stdout.strip() else name


def params_table(used):
    lines = ["| Corner | Parameter file | First line |", "|---|---|---|"]
    lines += [f"| {corner} | {path.relative_to(ROOT)} | {first_line(path)} |" for corner, path in used]
    return "\n".join(lines)


def failure_text(failures):
    return "\n".join(f"The {corner} record failed: {message}" for corner, message in failures)


# Targets

def spectrum_target(options):
    folder = options.out / "spectrum"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(ROOT / "model" / "record_tb.sv", folder / "record.vvp")
    used = corner_params()
    rows, failures = [], []
    for corner, path in used:
        for tone, seed in zip(SPECTRUM_TONES, SPECTRUM_SEEDS):
            try:
                print(f"model-spectrum: {corner}, {tone} cycles in {SPECTRUM_LENGTH} samples", flush=True)
                params = read_params(path)
                held = record(binary, path, tone_levels(tone), folder, ["noise=1", f"seed={seed}"])
                found = spectrum_figures(held, tone)
                rows.append((corner, tone, found, expected_snr(params)))
                print(f"model-spectrum: SNDR {found['sndr_db']:.2f} dB, SFDR {found['sfdr_db']:.2f} dB", flush=True)
            except RecordError as error:
                failures.append((corner, f"{tone} cycles, {error}"))
                print(f"model-spectrum: {corner} failed, {error}", file=sys.stderr, flush=True)

    lines = [f"Written by `make model-spectrum` at commit {run_name()}.", "", params_table(used), ""]
    lines += ["| Corner | Tone | SNDR | SFDR | Worst spur | SNR from the noise parameters |", "|---|---|---|---|---|---|"]
    for corner, tone, found, snr in rows:
        frequency = tone * FCLK / SPECTRUM_LENGTH / 1e6
        lines.append(f"| {corner} | {frequency:.4f} MHz ({tone} cycles) | {found['sndr_db']:.2f} dB "
                     f"| {found['sfdr_db']:.2f} dB | bin {found['spur_bin']} | {snr:.2f} dB |")
    if failures:
        lines += ["", failure_text(failures)]
    replace_section(options.doc, "model-spectrum", "\n".join(lines))
    return 1 if failures else 0


def linearity_target(options):
    folder = options.out / "linearity"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(ROOT / "model" / "record_tb.sv", folder / "record.vvp")
    used = corner_params()
    levels = linearity_levels()
    rows, failures = [], []
    for corner, path in used:
        try:
            print(f"model-linearity: {corner}, {len(levels)} levels", flush=True)
            held = record(binary, path, levels, folder)
            found = linearity_figures(levels, held)
            rows.append((corner, found))
            print(f"model-linearity: INL {found['inl_mv']:.6f} mV, gain error {found['gain_error_pct']:+.4f} %", flush=True)
        except RecordError as error:
            failures.append((corner, str(error)))
            print(f"model-linearity: {corner} failed, {error}", file=sys.stderr, flush=True)

    lines = [f"Written by `make model-linearity` at commit {run_name()}.", "", params_table(used), ""]
    lines += ["| Corner | INL | INL | At | Gain error | Offset at code 16 |", "|---|---|---|---|---|---|"]
    for corner, found in rows:
        lines.append(f"| {corner} | {found['inl_mv']:.4g} mV | {found['inl_lsb']:.3g} LSB | {found['inl_level_v']:+.4f} V "
                     f"| {found['gain_error_pct']:+.4f} % | {found['offset_mv']:+.4f} mV |")
    if failures:
        lines += ["", failure_text(failures)]
    replace_section(options.doc, "model-linearity", "\n".join(lines))
    return 1 if failures else 0


def trim_corner(binary, base, samples, parts, jobs, seed):
    drawn = draw_parts(samples, parts, seed)

    def one(index):
        with tempfile.TemporaryDirectory(prefix="hawtrak_part_") as folder:
            table = measure_part(binary, base, drawn[index], Path(folder))
        return trim_part(table)

    results = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for index, result in enumerate(pool.map(one, range(parts))):
            results.append(result)
            if (index + 1) % 100 == 0:
                print(f"model-trim-yield: {index + 1} of {parts} parts trimmed", flush=True)
    return results


def trim_yield_target(options):
    folder = options.out / "trim_yield"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(ROOT / "model" / "trim_tb.sv", folder / "trim.vvp")
    spread = read_spread(options.spread)
    rows, failures, used = [], [], []
    for corner in sorted(spread, key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS)):
        path = PARAMS / f"{corner}.params"
        if not path.is_file():
            raise RecordError(f"no parameter file {path} for the {corner} spread")
        used.append((corner, path))
        try:
            print(f"model-trim-yield: {corner}, {options.parts} parts from {len(spread[corner])} samples, {path.name}", flush=True)
            base = read_params(path)
            results = trim_corner(binary, base, spread[corner], options.parts, options.jobs, TRIM_SEED)
            summary = yield_summary(results)
            rows.append((corner, summary, results))
            print(f"model-trim-yield: {corner} yield {summary['yield_pct']:.1f} %", flush=True)
        except RecordError as error:
            failures.append((corner, str(error)))
            print(f"model-trim-yield: {corner} failed, {error}", file=sys.stderr, flush=True)

    lines = [f"Written by `make model-trim-yield` at commit {run_name()}. The first line of model/trim_spread.csv reads: "
             f"{first_line(options.spread)}.", "", params_table(used), ""]
    lines += ["| Corner | Parts | Within 1 mV | Yield | Codes found |", "|---|---|---|---|---|"]
    for corner, summary, results in rows:
        codes = [result.code for result in results]
        lines.append(f"| {corner} | {summary['parts']} | {summary['passed']} | {summary['yield_pct']:.1f} % "
                     f"| {min(codes)} to {max(codes)} |")
    lines += ["", "| Corner | " + " | ".join(tag for tag, _, _ in CONDITIONS) + " |", "|---|" + "---|" * len(CONDITIONS)]
    for corner, summary, _ in rows:
        cells = [f"{1e3 * summary['worst'][tag][1]:.3f} mV" for tag, _, _ in CONDITIONS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", failure_text(failures)]
    replace_section(options.doc, "model-trim-yield", "\n".join(lines))
    return 1 if failures else 0


def main(arguments):
    parser = argparse.ArgumentParser(description="Run a long record of the hawtrak model")
    parser.add_argument("target", choices=("spectrum", "linearity", "trim-yield"))
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "model_records.md")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--spread", type=Path, default=ROOT / "model" / "trim_spread.csv")
    parser.add_argument("--parts", type=int, default=TRIM_PARTS)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "4")))
    options = parser.parse_args(arguments)

    targets = {"spectrum": spectrum_target, "linearity": linearity_target, "trim-yield": trim_yield_target}
    try:
        return targets[options.target](options)
    except RecordError as error:
        print(f"model-{options.target}: {error}", file=sys.stderr)
        try:
            replace_section(options.doc, f"model-{options.target}",
                            f"`make model-{options.target}` failed at commit {run_name()}: {error}")
        except RecordError as missing:
            print(f"model-{options.target}: {missing}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
