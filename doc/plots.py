#!/usr/bin/env python3
# Datasheet curves

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sfdr_post  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LEVEL_LINE = re.compile(r"^level (\S+) held (\S+) common-mode offset (\S+)$")
TRIAL_LINE = re.compile(r"^trial \d+: search, code (\d+), 27 C, 1\.80 V, offset ([-+]?\d+\.\d+) mV")


class Failure(Exception):
    pass


def find(folders, relative):
    for folder in folders:
        path = Path(folder) / relative
        if path.is_file():
            return path
    raise Failure(f"{relative} is in none of {', '.join(str(folder) for folder in folders)}")


def style(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.4, alpha=0.6)


def save(figure, name, output):
    path = output / name
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def held_error(folders, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        path = find(folders, f"function/{corner}/run.log")
        rows = [LEVEL_LINE.match(line) for line in path.read_text().splitlines()]
        rows = [(float(match.group(1)), float(match.group(2))) for match in rows if match]
        if len(rows) != 9:
            raise Failure(f"{path} gives {len(rows)} held levels, not 9")
        offset = rows[0][1]
        levels = np.array([level for level, _ in rows[1:]])
        errors = np.array([1e3 * (held - offset - level) for level, held in rows[1:]])
        order = np.argsort(levels)
        axis.plot(levels[order], errors[order], marker="o", markersize=3, label=corner)
    axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axis.legend(fontsize=8, ncol=4)
    style(axis, "differential input (V)", "held error (mV)", "Held error over the staircase, offset removed")
    save(figure, "datasheet_held_error.png", output)


def sfdr_spectrum(folders, output, corner):
    path = find(folders, f"sfdr/{corner}/run.log")
    samples, setup = sfdr_post.read_log(path)
    values = sfdr_post.record(samples, setup)
    power = sfdr_post.spectrum(values)
    sfdr, sndr, _ = sfdr_post.figures(values, setup["bin"])
    decibels = 10 * np.log10(np.maximum(power / power[setup["bin"]], 1e-15))
    bins = np.arange(len(decibels)) / len(values)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(bins, decibels, linewidth=0.8, marker=".", markersize=3)
    axis.set_ylim(-130, 5)
    style(
        axis,
        "frequency / fs",
        "dBc",
        f"Spectrum of {len(values)} held samples at {corner}: SFDR {sfdr:.1f} dB, SNDR {sndr:.1f} dB",
    )
    save(figure, "datasheet_sfdr_spectrum.png", output)


def settling(folders, output, period=50e-9, warmup=4):
    path = find(folders, "settling/tt/settling_wave.txt")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        raise Failure(f"{path} holds no waveform")
    time, value = data[:, 0], data[:, 1]

    # take the +0.5 V hold, from its P2 edge to the end of hold
    start = (warmup + 1) * period + period / 2 - 0.5e-9
    stop = (warmup + 2) * period - 1.0e-9
    window = (time >= start) & (time <= stop)
    if window.sum() < 20:
        raise Failure(f"{path} does not reach the hold from {start:.3e} s to {stop:.3e} s")
    final = np.interp(stop, time, value)
    error = np.maximum(np.abs(value[window] - final), 1e-7)

    figure, (whole, tail) = plt.subplots(1, 2, figsize=(8, 3.2))
    whole.plot(1e9 * time, value, linewidth=0.8)
    style(whole, "time (ns)", "OUTP - OUTN (V)", "Held output, -0.5, +0.5, -0.5 V steps")
    tail.semilogy(1e9 * (time[window] - start), 1e3 * error, linewidth=0.8)
    tail.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    style(tail, "time from P2 (ns)", "|error| (mV)", "Settling of the +0.5 V hold to its end value")
    save(figure, "datasheet_settling.png", output)


def trim_offset(folders, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    count = 0
    for sample in range(1, 11):
        path = find(folders, f"trim/tt_sample_{sample}/command.log")
        points = sorted(
            (int(match.group(1)), float(match.group(2)))
            for match in (TRIAL_LINE.match(line) for line in path.read_text().splitlines())
            if match
        )
        if len(points) < 4:
            raise Failure(f"{path} gives {len(points)} search trials, at least 4 expected")
        axis.plot([code for code, _ in points], [value for _, value in points], marker="o", markersize=3, linewidth=0.6)
        count += 1
    axis.axhspan(-1.0, 1.0, color="green", alpha=0.12)
    style(axis, "trim code", "offset at the input (mV)", f"Offset against trim code, {count} mismatch samples at tt, 27 C, 1.8 V")
    save(figure, "datasheet_trim_offset.png", output)


def layout(drawings, output):
    pictures = []
    for name, gds in drawings:
        path = ROOT / "build" / "layout" / f"{name}_plot.png"
        environment = {**os.environ, "GDS": str(gds), "PNG": str(path)}
        result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/render.py")], env=environment, capture_output=True, text=True)
        if result.returncode != 0 or not path.is_file():
            raise Failure(f"klayout did not render {gds}: {result.stderr.strip()}")
        pictures.append((name, plt.imread(path)))

    # place the drawn blocks side by side
    figure, axes = plt.subplots(1, len(pictures), figsize=(9, 2.8))
    for axis, (name, picture) in zip(axes, pictures):
        axis.imshow(picture)
        axis.set_title(name, fontsize=10)
        axis.axis("off")
    save(figure, "datasheet_layout.png", output)


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from signoff run folders.")
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs, searched in order")
    parser.add_argument("--layout", default=str(ROOT / "build/layout"), help="folder of the drawn blocks' GDS")
    parser.add_argument("--sfdr-corner", default="ss_hot")
    parser.add_argument("--output", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        held_error(arguments.spec, output)
        sfdr_spectrum(arguments.spec, output, arguments.sfdr_corner)
        settling(arguments.spec, output)
        trim_offset(arguments.spec, output)
        layout([(name, Path(arguments.layout) / f"{name}.gds") for name in ("hawtrak_sampler", "hawtrak_switches")], output)
    except (Failure, sfdr_post.Failure, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
