# Offset trim search

import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

BITS = 5
TOP_CODE = 2**BITS - 1
MIDPOINT_CODES = (15, 16)
SEARCH_TEMPERATURE = 27.0
NOMINAL_SUPPLY = 1.8
MAX_MOVES = 4
SETTLED_CHANGE = 0.02e-3  # V a period, 2% of the trimmed-offset row
MAX_PERIODS = 16

HOLD_CONDITIONS = (
    ("cold", 0.0, NOMINAL_SUPPLY),
    ("hot", 85.0, NOMINAL_SUPPLY),
    ("low supply", SEARCH_TEMPERATURE, 1.7),
    ("high supply", SEARCH_TEMPERATURE, 1.9),
)


class TrimError(Exception):
    pass


@dataclass
class Measurement:
    trial: int
    plot: str
    value: float


@dataclass
class TrimResult:
    code: int
    untrimmed_offset: float
    trim_range: float
    step: float
    trimmed_offset: float
    worst_condition: str
    search_offsets: dict = field(default_factory=dict)
    hold_offsets: dict = field(default_factory=dict)


def code_bits(code):
    if not 0 <= code <= TOP_CODE:
        raise TrimError(f"code {code} outside 0..{TOP_CODE}")
    return [(code >> bit) & 1 for bit in range(BITS)]


@dataclass(frozen=True)
class Frame:
    sdata: int
    load: int


def load_frames(code):
    if isinstance(code, bool):
        raise TrimError(f"code {code} is not an integer")
    try:
        code = operator.index(code)
    except TypeError:
        raise TrimError(f"code {code!r} is not an integer") from None
    bits = code_bits(code)

    # five shift cycles from bit 4 down, then the transfer
    frames = [Frame(sdata=bits[bit], load=0) for bit in reversed(range(BITS))]
    frames.append(Frame(sdata=0, load=1))
    return frames


def load_sequence_text(code):
    shifted = " ".join(str(frame.sdata) for frame in load_frames(code) if not frame.load)
    return f"SDATA {shifted}, then LOAD"


def write_load_vectors(path, codes):
    codes = list(codes)
    if not codes:
        raise TrimError("no codes to write")
    lines = ["// trim load frames written by trim/trim_procedure.py, one SCLK cycle a line: code SDATA LOAD"]
    for code in codes:
        lines.extend(f"{code} {frame.sdata} {frame.load}" for frame in load_frames(code))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def longer_trial(periods, change):
    """Periods for a rerun of a trial whose held value still moved by change, or None once settled."""
    if not math.isfinite(change):
        raise TrimError(f"the change from the period before is {change}, not a number")
    if abs(change) <= SETTLED_CHANGE:
        return None
    if 2 * periods > MAX_PERIODS:
        raise TrimError(
            f"the held value still moves by {change * 1e3:+.4f} mV a period after {periods} periods"
        )
    return 2 * periods


def clamp_code(code):
    return min(max(code, 0), TOP_CODE)


def interpolated_code(offset_low, offset_high):
    slope = (offset_high - offset_low) / TOP_CODE
    if slope == 0 or not math.isfinite(slope):
        raise TrimError("the offset does not move between codes 0 and 31")
    return clamp_code(math.floor(-offset_low / slope + 0.5))


def midpoint_offset(offsets):
    low, high = MIDPOINT_CODES
    return 0.5 * (offsets[low] + offsets[high])


def trim_range(offsets):
    middle = midpoint_offset(offsets)
    return min(abs(offsets[TOP_CODE] - middle), abs(offsets[0] - middle))


def trim_step(offsets):
    return abs(offsets[TOP_CODE] - offsets[0]) / TOP_CODE


def best_code(offsets):
    return min(offsets, key=lambda code: (abs(offsets[code]), code))


def worst_offset(offsets):
    if not offsets:
        raise TrimError("no offsets to judge")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, abs(offsets[name])


def parse_measure_line(lines, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if not found:
        raise TrimError(f"no result line for {name}")
    if len(found) > 1:
        raise TrimError(f"{len(found)} result lines for {name}")
    text = found[0]
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"unreadable result for {name}: '{text}'") from None
    if not math.isfinite(value):
        raise TrimError(f"non-finite result for {name}: {text}")
    return value


class TrialBook:
    def __init__(self):
        self.trials = []

    def accept(self, measurement, expected_trial):
        if measurement is None or measurement.value is None:
            raise TrimError(f"trial {expected_trial} returned no result")
        if measurement.trial != expected_trial:
            raise TrimError(f"trial {expected_trial} returned the result of trial {measurement.trial}")
        if not math.isfinite(measurement.value):
            raise TrimError(f"trial {expected_trial} returned a non-finite offset")
        for earlier in self.trials:
            if measurement.plot == earlier.plot:
                raise TrimError(f"trial {expected_trial} wrote no new plot ({measurement.plot} was trial {earlier.trial})")
            if measurement.value == earlier.value:
                raise TrimError(f"trial {expected_trial} repeats the offset of trial {earlier.trial}")
        self.trials.append(measurement)
        return measurement.value


class TrimSearch:
    def __init__(self, measure, report=print, max_moves=MAX_MOVES):
        self.measure = measure
        self.report = report
        self.max_moves = max_moves
        self.book = TrialBook()
        self.search_offsets = {}

    def run_trial(self, tag, code, temperature, supply):
        trial = len(self.book.trials) + 1
        measurement = self.measure(trial, code, temperature, supply)
        value = self.book.accept(measurement, trial)
        self.report(trial, tag, code, temperature, supply, value)
        return value

    def at_search_point(self, code):
        if code not in self.search_offsets:
            self.search_offsets[code] = self.run_trial("search", code, SEARCH_TEMPERATURE, NOMINAL_SUPPLY)
        return self.search_offsets[code]

    def find_code(self):
        for code in (0, TOP_CODE) + MIDPOINT_CODES:
            self.at_search_point(code)

        # walk from the interpolated code
        center = interpolated_code(self.search_offsets[0], self.search_offsets[TOP_CODE])
        for _ in range(self.max_moves + 1):
            for code in sorted({clamp_code(center - 1), center, clamp_code(center + 1)}):
                self.at_search_point(code)
            best = best_code(self.search_offsets)
            if best == center:
                break
            center = best
        return best_code(self.search_offsets)

    def run(self):
        code = self.find_code()
        offsets = self.search_offsets
        hold_offsets = {"nominal": offsets[code]}
        for tag, temperature, supply in HOLD_CONDITIONS:
            hold_offsets[tag] = self.run_trial(tag, code, temperature, supply)
        condition, trimmed = worst_offset(hold_offsets)
        return TrimResult(
            code=code,
            untrimmed_offset=midpoint_offset(offsets),
            trim_range=trim_range(offsets),
            step=trim_step(offsets),
            trimmed_offset=trimmed,
            worst_condition=condition,
            search_offsets=dict(offsets),
            hold_offsets=hold_offsets,
        )
