# Hawtrak crossings run

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "design/crossings.toml"
CORNERS = ("ss_cold", "ff_hot_low", "ff_hot_high", "tt_hot", "ss_low_rc", "ff_high_rc")
BENCHES = ("function", "stability", "startup", "stress")
WHAT = {
    "ss_cold": "ss, 0 C, 1.7 V, res and cap high (a corner of the locked limits)",
    "ff_hot_low": "ff, 85 C, 1.7 V, res and cap low",
    "ff_hot_high": "ff, 85 C, 1.9 V, res and cap low",
    "tt_hot": "tt, 85 C, 1.8 V",
    "ss_low_rc": "ss, 0 C, 1.7 V, res and cap low",
    "ff_high_rc": "ff, 0 C, 1.9 V, res and cap high",
}


class Failure(Exception):
    pass


def command(corner, out):
    return ["signoff", "sim", CONFIG, *BENCHES, "-j", "2", "--corner", corner, "--out", str(out / corner)]


def run(corner, out):
    words = command(corner, out)
    print(f"crossings: {' '.join(words)}", flush=True)
    result = subprocess.run(words, capture_output=True, text=True)
    (out / f"{corner}.log").write_text(result.stdout + result.stderr)
    print(f"crossings: {corner} finished with exit code {result.returncode}", flush=True)
    return result.returncode


def table(corner, out):
    path = out / corner / "spec" / "table.md"
    if not path.is_file():
        raise Failure(f"{corner}: {path} was not written; see {out / (corner + '.log')}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise Failure(f"{corner}: {path} holds no row")
    return lines


def report(out, codes):
    text = ["# Crossings", "",
            "Written by design/crossings.py (`make crossings`) from the runs it names; do not edit by hand.",
            "Every figure is from the macro as signoff/hawtrak.toml simulates it, with both drawn blocks (the sampler and the switches) extracted and every other block as schematic.",
            "Each crossing ran the benches " + ", ".join(BENCHES) + " once.", ""]
    for corner in CORNERS:
        text += [f"## {corner}", "", f"{WHAT[corner]}.", "",
                 "    " + " ".join(command(corner, Path("build/crossings"))), ""]
        if codes[corner]:
            text += [f"The command exited with code {codes[corner]}.", ""]
        text += table(corner, out) + [""]
    return "\n".join(text)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc", default="doc/crossings.md")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(options.jobs) as pool:
        codes = dict(zip(CORNERS, pool.map(lambda corner: run(corner, out), CORNERS)))
    try:
        text = report(out, codes)
    except Failure as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(options.doc).write_text(text)
    print(f"crossings: wrote {options.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
