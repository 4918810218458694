# SFDR post-script tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sfdr_post.py"
CASES = ROOT / "tests" / "cases" / "sfdr"
PERIODS, WARMUP, TONE, LENGTH = 132, 4, 63, 128


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr, sep="")
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def write_record(path, values):
    lines = ["Circuit: sfdr testbench", ""]
    lines += [f"held_sample {index} {volts:.12e}" for index, volts in enumerate(values)]
    lines.append(f"sfdr_setup periods={PERIODS} warmup={WARMUP} bin={TONE}")
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(spurs=(), noise=0.0):
    periods = np.arange(PERIODS) - WARMUP
    values = 0.5 * np.sin(2 * np.pi * TONE * periods / LENGTH + 0.3) + 0.02
    for spur, level in spurs:
        values += 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * spur * periods / LENGTH + 1.1)
    return values + noise * np.random.default_rng(7).standard_normal(PERIODS)


# Check the worst spur in both orders
@pytest.mark.parametrize("spurs, worst", [(((21, -70.0), (35, -75.0)), 21), (((21, -75.0), (35, -70.0)), 35)])
def test_worst_spur(tmp_path, spurs, worst):
    done = run(write_record(tmp_path / "run.log", tone(spurs)))
    found = figures(done)
    assert found["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    expected_sndr = -10 * np.log10(10 ** -7.0 + 10 ** -7.5)
    assert found["sndr_db"] == pytest.approx(expected_sndr, abs=0.1)
    assert f"worst spur in bin {worst} at -70.00 dBc" in done.stdout


# Compare SNDR with a sine fit in the time domain
def test_white_noise(tmp_path):
    values = tone(noise=3e-3)
    done = run(write_record(tmp_path / "run.log", values))

    record = values[WARMUP:]
    phase = 2 * np.pi * TONE * np.arange(LENGTH) / LENGTH
    basis = np.column_stack([np.ones(LENGTH), np.sin(phase), np.cos(phase)])
    weights, *_ = np.linalg.lstsq(basis, record, rcond=None)
    signal = np.mean((basis[:, 1:] @ weights[1:]) ** 2)
    residual = np.mean((record - basis @ weights) ** 2)
    assert figures(done)["sndr_db"] == pytest.approx(10 * np.log10(signal / residual), abs=0.01)


# Check a short valid record
def test_committed_tone():
    found = figures(run(CASES / "tone.log"))
    assert found["sfdr_db"] == pytest.approx(20 * np.log10(0.5 / 1e-3), abs=0.01)


# Reject broken runs
@pytest.mark.parametrize("case, message", [
    ("missing.log", "does not exist"),
    ("wrong_bin.log", "not the tone bin 3"),
    ("garbled.log", "line 13 does not parse"),
    ("non_finite.log", "non-finite"),
    ("missing_index.log", "sample index 9 is missing"),
    ("repeated_index.log", "sample 5 is given twice"),
    ("short.log", "only 18 of 20 samples"),
    ("no_setup.log", "no sfdr_setup line"),
])
def test_broken_run(case, message):
    done = run(CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout
