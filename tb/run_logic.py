#!/usr/bin/env python3
# Hawtrak logic bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))

import trim_procedure  # noqa: E402

RTL = ROOT / "rtl" / "hawtrak_trim.sv"
MODEL = ROOT / "model" / "hawtrak.sv"
PARAMS = ROOT / "model" / "params" / "tt.params"
BENCH = ROOT / "tb" / "hawtrak_trim_tb.sv"
RESET_BENCH = ROOT / "tb" / "hawtrak_trim_reset_tb.sv"
DEFAULT_WORK = ROOT / "build" / "logic"
VECTORS = "trim_load.vec"
CODES = range(trim_procedure.TOP_CODE + 1)
TIMEOUT_S = 600
PROBLEM = re.compile(r"^(FATAL|ERROR)|hawtrak model:|trim bench:", re.MULTILINE)


class LogicError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Run the trim register benches in Icarus Verilog.")
    parser.add_argument("--params", help="model parameter file (default model/params/tt.params)")
    parser.add_argument("--rtl", default=str(RTL), help="trim register source")
    parser.add_argument("--model", default=str(MODEL), help="macro model source")
    return parser.parse_args(argv)


def existing_file(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise LogicError(f"{what} {path} does not exist")
    return path


def params_file(given):
    if given:
        return existing_file(given, "parameter file")
    return existing_file(PARAMS, "parameter file")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_tool(command, log, work):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran longer than {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    return done


def first_lines(text, count=3):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return " / ".join(lines[:count]) or "no output"


def compile_bench(top, sources, work):
    image = work / f"{top}.vvp"
    image.unlink(missing_ok=True)
    done = run_tool(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)], work / f"{top}_iverilog.log", work)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top}: {first_lines(done.stderr + done.stdout)}")
    return image


def check_run(name, returncode, text):
    problem = PROBLEM.search(text)
    if problem:
        line = text[problem.start():].splitlines()[0]
        raise LogicError(f"{name} stopped: {line.strip()}")
    if returncode != 0:
        raise LogicError(f"vvp exited with status {returncode} on {name}: {first_lines(text)}")


def final_count(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
    if not found:
        raise LogicError(f"the bench printed no {name} line")
    if len(found) > 1:
        raise LogicError(f"the bench printed {len(found)} {name} lines")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"unreadable {name} count '{found[0]}'")
    return int(found[0])


def simulate(image, plusargs, work, count_name):
    name = image.stem
    done = run_tool(["vvp", "-n", str(image), *plusargs], work / f"{name}.log", work)
    text = done.stdout + done.stderr
    check_run(name, done.returncode, text)
    count = final_count(text, count_name)
    for line in text.splitlines():
        if " = " not in line and "$finish called" not in line:
            print(line, flush=True)
    return count


def run(arguments):
    # check the inputs
    rtl = existing_file(arguments.rtl, "trim register source")
    model = existing_file(arguments.model, "macro model")
    bench = existing_file(BENCH, "bench")
    reset_bench = existing_file(RESET_BENCH, "reset bench")
    params = params_file(arguments.params)
    work = work_folder()
    print(f"logic bench in {work}, model parameters from {params}", flush=True)

    # write the load frames of every code
    try:
        vectors = trim_procedure.write_load_vectors(work / VECTORS, CODES)
    except trim_procedure.TrimError as error:
        raise LogicError(str(error)) from None

    # compile both benches before running either
    main_image = compile_bench("hawtrak_trim_tb", [bench, rtl, model], work)
    reset_image = compile_bench("hawtrak_trim_reset_tb", [reset_bench, rtl], work)

    failures = simulate(main_image, [f"+params={params}", f"+vectors={vectors}"], work, "failures")
    unknowns = simulate(reset_image, [], work, "reset_unknowns")
    return failures, unknowns


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        failures, unknowns = run(arguments)
    except LogicError as error:
        reason = str(error).replace("=", " ")
        print(f"logic bench failed: {reason}", file=sys.stderr, flush=True)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
