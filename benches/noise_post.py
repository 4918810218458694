# Sampled kT/C and SNR check of the noise bench

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
FULL_SCALE_POWER = 0.125
NUMBER = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"
PATTERNS = {
    "beta": re.compile(rf"^feedback factor {NUMBER}, Cs {NUMBER} pF$"),
    "noise": re.compile(rf"^at {NUMBER} C: OTA output noise {NUMBER} V\^2, sampled kT/C {NUMBER} V\^2$"),
    "snr": re.compile(rf"^snr_db = {NUMBER}$"),
}


class Failure(Exception):
    pass


def sampled_ktc(temperature_c, beta, cs):
    if beta <= 0 or cs <= 0:
        raise Failure(f"feedback factor {beta} and Cs {cs} F must both be positive")
    return 2 * BOLTZMANN * (temperature_c + 273.15) / (beta * cs)


def snr_db(ota_noise_v2, ktc_v2):
    return 10 * math.log10(FULL_SCALE_POWER / (ota_noise_v2 + ktc_v2))


def read_log(path):
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    found = {name: [] for name in PATTERNS}
    for line in path.read_text(errors="replace").splitlines():
        for name, pattern in PATTERNS.items():
            match = pattern.match(line.strip())
            if match:
                found[name].append([float(group) for group in match.groups()])
    for name, matches in found.items():
        if len(matches) != 1:
            raise Failure(f"{path} holds {len(matches)} '{name}' lines, exactly one is needed")
    values = {name: matches[0] for name, matches in found.items()}
    if not all(math.isfinite(value) for group in values.values() for value in group):
        raise Failure(f"{path} holds a non-finite noise figure")
    return values


def check(values, tolerance=1e-3):
    beta, cs_pf = values["beta"]
    temperature, ota_noise, deck_ktc = values["noise"]
    (deck_snr,) = values["snr"]

    # recompute the deck's sum by hand
    ktc = sampled_ktc(temperature, beta, 1e-12 * cs_pf)
    if abs(deck_ktc / ktc - 1) > tolerance:
        raise Failure(f"the deck's kT/C {deck_ktc:.4e} V^2 differs from 2kT/(beta Cs) {ktc:.4e} V^2")
    snr = snr_db(ota_noise, ktc)
    if abs(deck_snr - snr) > 0.01:
        raise Failure(f"the deck's SNR {deck_snr:.3f} dB differs from {snr:.3f} dB computed from its noise")
    return ktc, snr


def main(arguments):
    try:
        if arguments:
            path = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise Failure("no log given and SIGNOFF_DIR is not set")
        ktc, snr = check(read_log(path))
    except Failure as error:
        print(f"noise check: {error}", file=sys.stderr)
        return 1
    print(f"noise check: kT/C {ktc:.4e} V^2 and SNR {snr:.3f} dB agree with the deck")
    print(f"ktc_hand_uv = {1e6 * math.sqrt(ktc):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
