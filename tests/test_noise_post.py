# Noise post-script tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_post.py"
HAND = ROOT / "tests" / "cases" / "noise" / "hand_85c.log"

sys.path.insert(0, str(ROOT / "benches"))
import noise_post  # noqa: E402


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr, sep="")
    return done


def test_ktc_hand_value():
    # 2 k (358.15 K) / (0.8 x 2 pF), worked by hand
    assert noise_post.sampled_ktc(85.0, 0.8, 2e-12) == pytest.approx(6.18099e-9, rel=1e-5)


def test_ktc_counts_beta_and_kelvin():
    assert noise_post.sampled_ktc(85.0, 0.4, 2e-12) == pytest.approx(2 * 6.18099e-9, rel=1e-5)
    assert noise_post.sampled_ktc(-273.15 + 179.075, 0.8, 2e-12) == pytest.approx(6.18099e-9 / 2, rel=1e-5)


def test_snr_hand_value():
    # 0.125 V^2 over 2.618099e-8 V^2
    assert noise_post.snr_db(2.0e-8, 6.18099e-9) == pytest.approx(66.7892, abs=1e-3)


def test_hand_log_passes():
    done = run(HAND)
    assert done.returncode == 0
    assert "ktc_hand_uv = 78.6193" in done.stdout


def test_deck_without_beta_fails(tmp_path):
    # a kT/C taken without beta is 20% low here and must be caught
    text = HAND.read_text().replace("sampled kT/C 6.18099E-09", "sampled kT/C 4.94479E-09")
    path = tmp_path / "run.log"
    path.write_text(text)
    assert run(path).returncode == 1


def test_snr_off_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(HAND.read_text().replace("snr_db = 66.7892", "snr_db = 63.7892"))
    assert run(path).returncode == 1


def test_missing_and_garbled_fail(tmp_path):
    assert run(tmp_path / "absent.log").returncode == 1
    garbled = tmp_path / "garbled.log"
    garbled.write_text(HAND.read_text().replace("feedback factor 0.8,", "feedback factor nan,"))
    assert run(garbled).returncode == 1
    twice = tmp_path / "twice.log"
    twice.write_text(HAND.read_text() + "snr_db = 66.7892\n")
    assert run(twice).returncode == 1
