#!/usr/bin/env python3
# Hawtrak offset trim

import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngspice_session  # noqa: E402
import trim_procedure  # noqa: E402
from trim_procedure import TrimError  # noqa: E402

DECK_NAME = "trim.spice"
LOG_NAME = "trim_ngspice.log"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Search the 5-bit offset trim code of one hawtrak sample.")
    parser.add_argument("--top", default="spice/hawtrak.spice", help="top netlist, relative to the starting folder")
    parser.add_argument("--periods", type=int, default=4, help="clock periods a trial (default 4)")
    parser.add_argument("--codes-only", action="store_true", help="print only the code of each trial and the final code")
    return parser.parse_args(argv)


def required_path(variable, folder=False):
    value = os.environ.get(variable)
    if not value:
        raise TrimError(f"{variable} is not set")
    path = Path(value).resolve()
    if not (path.is_dir() if folder else path.is_file()):
        raise TrimError(f"{variable} names {path}, which does not exist")
    return path


def progress_printer(codes_only, bench):
    def report(trial, tag, code, temperature, supply, value):
        if codes_only:
            print(f"trial {trial} code {code}", flush=True)
            return
        print(
            f"trial {trial}: {tag}, code {code}, {temperature:g} C, {supply:.2f} V, "
            f"offset {value * 1e3:+.4f} mV (change from the period before {bench.last_change * 1e3:+.4f} mV, "
            f"{bench.trial_periods} periods)",
            flush=True,
        )

    return report


def run(arguments):
    # check the inputs
    header = required_path("SIGNOFF_HEADER")
    netlist = required_path("SIGNOFF_NETLIST")
    work = required_path("SIGNOFF_DIR", folder=True)
    top = Path(arguments.top).resolve()
    if not top.is_file():
        raise TrimError(f"top netlist {top} does not exist")
    if not arguments.codes_only:
        print(
            f"trim search at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
            f"process {os.environ.get('SIGNOFF_PROCESS', 'unknown')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}, "
            f"{arguments.periods} periods a trial",
            flush=True,
        )

    # write the deck and search in one session
    root = Path.cwd()
    os.chdir(work)
    deck = work / DECK_NAME
    deck.write_text(ngspice_session.fixture_deck(header, netlist, top))
    with open(work / LOG_NAME, "w") as log:
        session = ngspice_session.NgspiceSession(log=log, search_path=root)
        bench = ngspice_session.TrimBench(session, deck, arguments.periods)
        search = trim_procedure.TrimSearch(bench.measure, report=progress_printer(arguments.codes_only, bench))
        result = search.run()

    # print the figures
    if arguments.codes_only:
        print(f"code = {result.code}")
        return
    print(f"worst held offset at the {result.worst_condition} condition", flush=True)
    print(f"trimmed_offset_mv = {result.trimmed_offset * 1e3:.4f}")
    print(f"range_mv = {result.trim_range * 1e3:.4f}")
    print(f"code = {result.code}")
    print(f"untrimmed_offset_mv = {result.untrimmed_offset * 1e3:.4f}")
    print(f"step_mv = {result.step * 1e3:.4f}")
    print(f"load sequence for code {result.code}: {trim_procedure.load_sequence_text(result.code)}", flush=True)


def main(argv=None):
    arguments = parse_arguments(argv)
    started = time.process_time()
    try:
        run(arguments)
    except TrimError as error:
        # Signoff reads any name=value line as a figure, so the reason is
        # printed without equals signs.
        reason = str(error).replace("=", " ")
        print(f"trim failed: {reason}", file=sys.stderr, flush=True)
        return 1
    if not arguments.codes_only:
        print(f"trim search used {time.process_time() - started:.1f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
