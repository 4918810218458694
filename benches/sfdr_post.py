# SFDR and SNDR of the held samples

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class Failure(Exception):
    pass


def log_path(arguments):
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise Failure("no log given and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def read_log(path):
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    samples, setups = {}, []

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue

        # Collect held samples
        if words[0] == "held_sample":
            try:
                index, volts = float(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise Failure(f"line {number} does not parse: {line.strip()}") from None
            if len(words) != 3 or not index.is_integer() or index < 0:
                raise Failure(f"line {number} does not parse: {line.strip()}")
            if not math.isfinite(volts):
                raise Failure(f"line {number} holds a non-finite value: {line.strip()}")
            if int(index) in samples:
                raise Failure(f"sample {int(index)} is given twice (line {number})")
            samples[int(index)] = volts

        # Collect the record setup
        elif words[0] == "sfdr_setup":
            matches = [re.fullmatch(r"(periods|warmup|bin)=(\d+)", word) for word in words[1:]]
            setup = {match[1]: int(match[2]) for match in matches if match}
            if len(matches) != 3 or len(setup) != 3:
                raise Failure(f"line {number} does not parse: {line.strip()}")
            setups.append(setup)

    if not setups:
        raise Failure(f"{path} holds no sfdr_setup line")
    if len(setups) > 1:
        raise Failure(f"{path} holds {len(setups)} sfdr_setup lines")
    return samples, setups[0]


def record(samples, setup):
    periods, warmup, tone = setup["periods"], setup["warmup"], setup["bin"]
    length = periods - warmup
    if length < 4 or not 0 < tone < length // 2:
        raise Failure(f"the setup (periods {periods}, warmup {warmup}, bin {tone}) is not a usable record")

    # Check the sample indices
    extra = sorted(set(samples) - set(range(periods)))
    missing = sorted(set(range(periods)) - set(samples))
    if extra:
        raise Failure(f"sample index {extra[0]} lies beyond the {periods} periods of the setup")
    if missing and missing[0] == len(samples):
        raise Failure(f"only {len(samples)} of {periods} samples were printed")
    if missing:
        raise Failure(f"sample index {missing[0]} is missing ({len(missing)} in all)")
    return np.array([samples[index] for index in range(warmup, periods)])


def spectrum(values):
    # Count both sides of every bin except Nyquist, so each bin holds a sinusoid's full power.
    values = values - values.mean()
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:(len(values) + 1) // 2] *= 2
    power[0] = 0.0
    return power


def figures(values, tone):
    power = spectrum(values)
    largest = int(np.argmax(power))
    if largest != tone:
        raise Failure(f"the largest bin is {largest}, not the tone bin {tone}")

    others = power.copy()
    others[tone] = 0.0
    spur = int(np.argmax(others))
    with np.errstate(divide="ignore"):
        sfdr = 10 * np.log10(power[tone] / others[spur])
        sndr = 10 * np.log10(power[tone] / others.sum())
    if not (math.isfinite(sfdr) and math.isfinite(sndr)):
        raise Failure("the spectrum holds nothing besides the tone, so SFDR and SNDR are not finite")
    return sfdr, sndr, spur


def main(arguments):
    try:
        path = log_path(arguments)
        print(f"sfdr_post: reading {path}", flush=True)
        samples, setup = read_log(path)
        values = record(samples, setup)
        sfdr, sndr, spur = figures(values, setup["bin"])
    except Failure as error:
        print(f"sfdr_post: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_post: {len(values)} samples, tone in bin {setup['bin']}, worst spur in bin {spur} at {-sfdr:.2f} dBc")
    print(f"sfdr_db = {sfdr:.4f}")
    print(f"sndr_db = {sndr:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
