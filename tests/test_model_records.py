# Model record tests

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
import trim_spread  # noqa: E402
from records import RecordError  # noqa: E402


def tone(length, cycles, spurs=()):
    index = np.arange(length)
    values = 0.5 * np.sin(2 * np.pi * cycles * index / length + 0.4) + 1e-3
    for spur, level in spurs:
        values += 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * spur * index / length + 1.3)
    return values


def held_text(values):
    return "".join(f"held {index} {value:.12e}\n" for index, value in enumerate(values))


# Check the worst spur in both orders
@pytest.mark.parametrize("spurs, worst", [(((300, -70.0), (900, -75.0)), 300), (((300, -75.0), (900, -70.0)), 900)])
def test_spectrum_worst_spur(spurs, worst):
    found = records.spectrum_figures(tone(4096, 2047, spurs), 2047)
    print(f"SFDR {found['sfdr_db']:.3f} dB, SNDR {found['sndr_db']:.3f} dB, spur bin {found['spur_bin']}")
    assert found["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert found["sndr_db"] == pytest.approx(-10 * math.log10(1e-7 + 10**-7.5), abs=0.01)
    assert found["spur_bin"] == worst


# Check the coherent stimulus
def test_tone_levels():
    levels = records.tone_levels(205)
    power = np.abs(np.fft.rfft(levels)) ** 2
    assert int(np.argmax(power)) == 205
    assert power.sum() - power[205] < 1e-20 * power[205]
    assert np.max(np.abs(levels)) == pytest.approx(0.5, abs=1e-4)
    assert levels[0] == pytest.approx(0.5 * math.sin(2 * math.pi * 205 * 20e6 / 4096 * 23e-9), abs=1e-12)
    for cycles in (2048, 204, 0):
        with pytest.raises(RecordError):
            records.tone_levels(cycles)


# Check the tone bin and the SNR from the noise parameters
def test_spectrum_failures_and_snr():
    with pytest.raises(RecordError, match="largest bin"):
        records.spectrum_figures(tone(4096, 2047), 205)
    ota = {"gain": 1.0, "ktc_noise_v": 0.0, "ota_noise_v": 1e-3}
    assert records.expected_snr(ota) == pytest.approx(10 * math.log10(0.125 / 1e-6), abs=1e-9)
    ktc = {"gain": 0.5, "ktc_noise_v": 1e-3, "ota_noise_v": 0.0}
    assert records.expected_snr(ktc) == pytest.approx(10 * math.log10(0.125 / 1e-6), abs=1e-9)


# Check the held sample reader
def test_parse_held():
    assert list(records.parse_held(held_text([0.25, -0.5]) + "record_tb: 2 periods done\n", 2)) == [0.25, -0.5]
    bad = {
        "missing": held_text([0.25]),
        "beyond": held_text([0.25, -0.5, 0.1]),
        "garbled": "held 0 0.25\nheld 1 -0.5V\n",
        "repeated": "held 0 0.25\nheld 0 0.25\nheld 1 0.1\n",
        "nan": "held 0 0.25\nheld 1 nan\n",
    }
    for case, text in bad.items():
        print(f"held reader, {case}")
        with pytest.raises(RecordError):
            records.parse_held(text, 2)


# Check the INL and the gain error of a bowed line
@pytest.mark.parametrize("slope", [1.002, 0.998])
def test_linearity(slope):
    levels = records.linearity_levels()
    bow = 2e-3 * (levels**2 - np.mean(levels**2))
    found = records.linearity_figures(levels, slope * levels + 1e-3 + bow)
    expected = 2e-3 * (0.25 - np.mean(levels**2))
    print(f"INL {found['inl_mv']:.6f} mV against {1e3 * expected:.6f} mV")
    assert found["inl_mv"] == pytest.approx(1e3 * expected, rel=1e-6)
    assert found["inl_lsb"] == pytest.approx(expected * 1024, rel=1e-6)
    assert abs(found["inl_level_v"]) == 0.5
    assert found["gain_error_pct"] == pytest.approx(100 * (slope - 1), abs=1e-9)
    assert found["offset_mv"] == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(RecordError):
        records.linearity_figures(levels, levels[:-1])


# Check the parameter reader
def test_read_params():
    params = records.read_params(CASES / "exact.params")
    assert params["trim_step_v"] == -1e-3 and params["tau_s"] == 4e-9
    for case, message in [("absent.params", "does not exist"), ("missing_name.params", "gives no tau_s"),
                          ("unknown_name.params", "unknown name"), ("garbled.params", "line 4"),
                          ("repeated_name.params", "repeats gain")]:
        with pytest.raises(RecordError, match=message):
            records.read_params(CASES / case)


# Check the trim spread extraction
def test_spread_rows():
    rows = trim_spread.collect(CASES / "spread")
    assert [(row["corner"], row["sample"]) for row in rows] == [("ss_hot", 2), ("tt", 1)]
    expected = {
        "tt": (2.0e-3, -1.0e-3, -0.1e-3, 0.2e-3, -0.4e-3, 0.4e-3, 17),
        "ss_hot": (-0.5e-3, -1.0e-3, -0.3e-3, 0.4e-3, 0.1e-3, -0.2e-3, 15),
    }
    for row in rows:
        found = [row[name] for name in trim_spread.COLUMNS[2:]]
        print(row["corner"], found)
        assert found == pytest.approx(expected[row["corner"]], abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("garbled.log", "line 9 does not parse"),
    ("no_low_supply.log", "no low supply trial"),
    ("unfinished.log", "did not finish"),
    ("other_code.log", "code other than 17"),
    ("no_code_15.log", "code 15"),
    ("wrong_condition.log", "hot at 27.0 C"),
    ("absent.log", "does not exist"),
])
def test_spread_failures(case, message):
    with pytest.raises(trim_spread.SpreadError, match=message):
        trim_spread.spread_row(CASES / "spread_bad" / case)


def test_spread_csv(tmp_path):
    rows = trim_spread.collect(CASES / "spread")
    out = tmp_path / "spread.csv"
    trim_spread.write_csv(rows, out, "a test")
    assert out.read_text().splitlines()[0] == "# generated by model/trim_spread.py from a test"
    spread = records.read_spread(out)
    assert spread["tt"][0] == pytest.approx([2.0e-3, -1.0e-3, -0.1e-3, 0.2e-3, -0.4e-3, 0.4e-3], abs=1e-12)
    with pytest.raises(trim_spread.SpreadError):
        trim_spread.collect(tmp_path)


# Check the spread reader and the draw
def test_read_spread():
    spread = records.read_spread(CASES / "spread.csv")
    assert sorted(spread) == ["ss_hot", "tt"]
    assert spread["tt"][1] == pytest.approx([-2.0e-3, -1.10e-3, 2.0e-5, -1.0e-5, -5.0e-5, 6.0e-5])
    for case in ("spread_garbled.csv", "spread_no_title.csv", "spread_short_row.csv", "absent.csv"):
        with pytest.raises(RecordError):
            records.read_spread(CASES / case)
    with pytest.raises(RecordError, match="too few"):
        records.draw_parts(spread["tt"], 10, 1)


def test_draw_parts():
    samples = np.random.default_rng(3).normal([1e-3, -1.1e-3, 0, 1e-5, -5e-5, 5e-5], 2e-5, size=(40, 6))
    drawn = records.draw_parts(samples, 4000, 1)
    assert np.array_equal(drawn, records.draw_parts(samples, 4000, 1))
    assert drawn.mean(axis=0) == pytest.approx(samples.mean(axis=0), abs=3e-6)
    assert drawn.std(axis=0) == pytest.approx(samples.std(axis=0, ddof=1), rel=0.1)


# Check the part parameters at each condition
def test_part_params():
    base = records.read_params(CASES / "exact.params")
    conditions = records.part_params(base, [1e-3, -1.2e-3, 1e-4, -2e-4, 3e-4, -4e-4])
    shifts = {"nominal": 0.0, "cold": 1e-4, "hot": -2e-4, "low supply": 3e-4, "high supply": -4e-4}
    for tag, params in conditions.items():
        assert params["offset_mid_v"] == pytest.approx(1e-3 + shifts[tag], abs=1e-15)
        assert params["trim_step_v"] == -1.2e-3 and params["gain"] == base["gain"]


# Check the worst offset at each condition in both orders
def test_yield_summary():
    first = SimpleNamespace(trimmed_offset=0.9e-3, hold_offsets={"nominal": 0.1e-3, "cold": -0.9e-3, "hot": 0.2e-3,
                                                                 "low supply": 0.3e-3, "high supply": 0.0})
    second = SimpleNamespace(trimmed_offset=1.2e-3, hold_offsets={"nominal": -0.2e-3, "cold": 0.5e-3, "hot": -1.2e-3,
                                                                  "low supply": 0.1e-3, "high supply": 0.4e-3})
    for results, order in (([first, second], (0, 1)), ([second, first], (1, 0))):
        summary = records.yield_summary(results)
        assert summary["passed"] == 1 and summary["yield_pct"] == 50.0
        assert summary["worst"]["cold"] == (order[0], pytest.approx(0.9e-3))
        assert summary["worst"]["hot"] == (order[1], pytest.approx(1.2e-3))
        assert summary["worst"]["nominal"] == (order[1], pytest.approx(0.2e-3))
    with pytest.raises(RecordError):
        records.yield_summary([])


# Check the trim search on a known offset table
def test_trim_part():
    drifts = {"nominal": 0.0, "cold": -0.1e-3, "hot": 0.3e-3, "low supply": -0.2e-3, "high supply": 0.1e-3}
    table = {tag: {code: 2.3e-3 - 1.1e-3 * (code - 15.5) + drift for code in range(32)} for tag, drift in drifts.items()}
    result = records.trim_part(table)
    assert result.code == 18
    assert result.hold_offsets["nominal"] == pytest.approx(-0.45e-3)
    assert result.trimmed_offset == pytest.approx(0.65e-3)
    assert result.worst_condition == "low supply"


def test_parse_offsets():
    lines = [f"offset {tag.replace(' ', '_')} {code} {1e-3 * code:.6e}" for tag, _, _ in records.CONDITIONS for code in range(32)]
    table = records.parse_offsets("\n".join(lines))
    assert table["high supply"][31] == pytest.approx(31e-3)
    with pytest.raises(RecordError, match="31 of 32 codes"):
        records.parse_offsets("\n".join(lines[:-1]))
    with pytest.raises(RecordError, match="does not parse"):
        records.parse_offsets("\n".join(lines + ["offset warm 3 1e-3"]))


# Check one part through the model
def test_measure_part(tmp_path):
    binary = records.compile_bench(ROOT / "model" / "trim_tb.sv", tmp_path / "trim.vvp")
    base = records.read_params(CASES / "exact.params")
    part = [1e-3, -1.2e-3, 1e-4, -2e-4, 3e-4, -4e-4]
    table = records.measure_part(binary, base, part, tmp_path)
    settle = 1 - math.exp(-(24.5e-9 - base["delay_s"]) / base["tau_s"])
    shifts = {"nominal": 0.0, "cold": 1e-4, "hot": -2e-4, "low supply": 3e-4, "high supply": -4e-4}
    for tag, shift in shifts.items():
        for code in (0, 5, 16, 31):
            expected = base["gain"] * settle * (1e-3 + shift - 1.2e-3 * (code - 15.5))
            assert table[tag][code] == pytest.approx(expected, abs=1e-12)


def test_run_vvp_failure(tmp_path):
    binary = records.compile_bench(ROOT / "model" / "record_tb.sv", tmp_path / "record.vvp")
    with pytest.raises(RecordError, match="hawtrak model: .*unknown name"):
        records.record(binary, CASES / "unknown_name.params", [0.0, 0.1], tmp_path)
    held = records.record(binary, CASES / "slew.params", [0.3, -0.3], tmp_path)
    residual = 0.2 * math.exp(-(23.5e-9 - 0.0995 / 1e8) / 2e-9)
    assert held[0] == pytest.approx(0.2995 - residual, abs=1e-9)
    assert held[1] == pytest.approx(-0.3005 + 0.2 * math.exp(-(23.5e-9 - 0.1005 / 1e8) / 2e-9), abs=1e-9)


# Check the document sections
def test_replace_section(tmp_path):
    document = tmp_path / "records.md"
    document.write_text("# Records\n\n<!-- begin model-spectrum -->\nold\n<!-- end model-spectrum -->\ntail\n")
    records.replace_section(document, "model-spectrum", "new table")
    assert document.read_text() == "# Records\n\n<!-- begin model-spectrum -->\nnew table\n<!-- end model-spectrum -->\ntail\n"
    with pytest.raises(RecordError):
        records.replace_section(document, "model-linearity", "x")
    with pytest.raises(RecordError):
        records.replace_section(tmp_path / "absent.md", "model-spectrum", "x")
