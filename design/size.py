#!/usr/bin/env python3
# Hawtrak first-cut sizing

import argparse
import csv
import json
import math
import sys
from pathlib import Path

# Sampling network
SAMPLING_CAPACITOR = 2.0e-12  # F per side, kT/C noise well under 10-bit quantization
TOP_PLATE_PARASITIC = 0.1e-12  # F, top-plate wiring and switch junctions, estimate
OUTPUT_LOAD = 1.0e-12  # F per side, the load of the testbench fixture
SENSE_CAPACITANCE = 0.2e-12  # F, CMFB sense capacitors and wiring at each output
COMMON_MODE = 0.9  # V, VCM from the macro port
INPUT_COMMON_MODE = 1.0  # V, VTP, the OTA input common mode in hold

# Noise and speed
NOISE_BUDGET = 1.35e-8  # V^2, differential OTA hold noise from 1 kHz to 1 GHz
NOISE_TEMPERATURE = 85.0  # C, the hot corner is the noisiest
LOAD_EXCESS_FACTOR = 1.5  # load noise on top of the input pair, in the Miller noise estimate
CLOSED_LOOP_BANDWIDTH = 130e6  # Hz, beta*GBW at tt, 0.1 % settling inside the hold phase
HOT_BANDWIDTH_MIN = 72e6  # Hz, beta*GBW floor at ss 85 C
POLE_RATIO = 3.0  # second pole over beta*GBW, for about 70 degrees of phase margin
SLEW_MIN = 100e6  # V/s, both stages, a full-scale step slews in a few ns

# Input pair
INPUT_AREA_MIN = 40.0  # um^2, offset sigma 1.8 mV at the macro input with AVT below
MISMATCH_AVT = 3.4e-3  # V*um, Vth matching coefficient taken for nfet_01v8
INPUT_GM_ID_RANGE = (12.0, 18.0)  # 1/V, moderate inversion, gain and noise without huge gates
INPUT_SOURCE_BIAS = 0.3  # V, the pair's source sits this far above the substrate at tt

# Stage 1 stack
CASCODE_GM_ID = 12.0  # 1/V, small Vdsat in the stack
CASCODE_LENGTH = 0.3  # um, short for a high cascode pole, above minimum for its own gain
LOAD_GM_ID = 8.0  # 1/V, low gm of the pfet loads for noise and mismatch
LOAD_LENGTH = 2.0  # um, long for matching and output resistance
TAIL_GM_ID = 8.0  # 1/V, accurate current with a modest Vdsat
TAIL_LENGTH = 1.0  # um, long for output resistance against the input common mode
HEADROOM_MARGIN = 0.05  # V, every device keeps Vds at least Vdsat plus this
HEADROOM_VDD = 1.7  # V, ss 0 C supply, the headroom corner

# Stage 2
STAGE2_GM_ID = 10.0  # 1/V, pfet common source
STAGE2_LENGTH = 0.15  # um, the low |Vgs9| of a short pfet leaves stage 1 room for its nfet stack at ss 0 C
SINK_GM_ID = 8.0  # 1/V, nfet current sink under CMFB control
SINK_LENGTH = 0.5  # um, output resistance at a modest area
NULLING_RESISTOR_DEVICE = "res_generic_po"  # a few hundred ohms is too short on res_high_po
NULLING_RESISTOR_STEP = 10.0  # ohm, finer than the zero placement needs

# Switches at ss 0 C, 1.7 V
SWITCH_VDD = 1.7  # V, lowest supply, where the switches are weakest
BOOTSTRAP_VGS_FRACTION = 0.8  # boosted Vgs over VDD after charge sharing
INPUT_SWITCH_RON = 100.0  # ohm, input time constant with Cs well under the track time
TOP_PLATE_SWITCH_RON = 100.0  # ohm, matches the input switch so both plates settle together
FLIP_SWITCH_RON = 150.0  # ohm, in series with the OTA output during hold
FLIP_RANGE = (0.65, 1.15)  # V, bottom-plate swing of the flip switch
RESET_VOLTAGE = 0.9  # V, outputs shorted at VCM in track
SWITCH_LENGTH = 0.15  # um, minimum for the least Ron per gate capacitance
# The kit's w is the total width, which BSIM4 divides over nf, so the netlist w equals the width below.
FINGER_WIDTH_MAX = 10.0  # um, widest single finger
BOOTSTRAP_RATIO = 4.0  # bootstrap capacitor over the gate load it drives
BOOTSTRAP_WIRING = 0.1e-12  # F, main switch gate wiring

# Bias and trim
BIAS_CURRENT = 20e-6  # A, constant-gm reference
BIAS_RATIO = 4.0  # width ratio of the beta multiplier
BIAS_GM_ID = 12.0  # 1/V, unit device near the input pair's inversion level
BIAS_LENGTH = 1.0  # um, same length as a typical input pair for gm tracking
BIAS_RESISTOR_DEVICE = "res_high_po"  # several kohm in a short body
TRIM_STEP = 1.04e-3  # V at the macro input for one trim LSB
TRIM_STEP_RANGE = (0.98e-3, 1.10e-3)  # V, keeps the 5-bit range over the offset spread
TRIM_REFERENCE_UNITS = 8  # unit devices in the reference branch
TRIM_RESISTOR_DEVICE = "res_high_po"  # same type as the bias resistor, so the step tracks gm1 over corners

# Clock buffers
CLOCK_FALL_MAX = 150e-12  # s at ss 0 C, 1.7 V, inside the 0.5 ns phase gaps
CLOCK_FANOUT = 4.0  # per stage, near the least chain delay

BOLTZMANN = 1.380649e-23
RESISTOR_WIDTH = 1.0  # um, every resistor is drawn 1 um wide

OTA = "spice/hawtrak_ota.spice"
BOOTSTRAP = "spice/hawtrak_bootstrap.spice"
SWITCHES = "spice/hawtrak_switches.spice"
BIAS = "spice/hawtrak_bias.spice"
TRIMDAC = "spice/hawtrak_trimdac.spice"
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Netlist placement: quantity, file, instances, parameter, model
PLACEMENT = [
    ("input_pair_width", OTA, ("XM1A", "XM1B"), "w", NFET),
    ("input_pair_length", OTA, ("XM1A", "XM1B"), "l", NFET),
    ("input_pair_fingers", OTA, ("XM1A", "XM1B"), "nf", NFET),
    ("nfet_cascode_width", OTA, ("XM3A", "XM3B"), "w", NFET),
    ("nfet_cascode_length", OTA, ("XM3A", "XM3B"), "l", NFET),
    ("nfet_cascode_fingers", OTA, ("XM3A", "XM3B"), "nf", NFET),
    ("pfet_cascode_width", OTA, ("XM5A", "XM5B"), "w", PFET),
    ("pfet_cascode_length", OTA, ("XM5A", "XM5B"), "l", PFET),
    ("pfet_cascode_fingers", OTA, ("XM5A", "XM5B"), "nf", PFET),
    ("pfet_load_width", OTA, ("XM7A", "XM7B"), "w", PFET),
    ("pfet_load_length", OTA, ("XM7A", "XM7B"), "l", PFET),
    ("pfet_load_fingers", OTA, ("XM7A", "XM7B"), "nf", PFET),
    ("tail_width", OTA, ("XM0",), "w", NFET),
    ("tail_length", OTA, ("XM0",), "l", NFET),
    ("tail_fingers", OTA, ("XM0",), "nf", NFET),
    ("stage2_pfet_width", OTA, ("XM9A", "XM9B"), "w", PFET),
    ("stage2_pfet_length", OTA, ("XM9A", "XM9B"), "l", PFET),
    ("stage2_pfet_fingers", OTA, ("XM9A", "XM9B"), "nf", PFET),
    ("stage2_sink_width", OTA, ("XM11A", "XM11B"), "w", NFET),
    ("stage2_sink_length", OTA, ("XM11A", "XM11B"), "l", NFET),
    ("stage2_sink_fingers", OTA, ("XM11A", "XM11B"), "nf", NFET),
    ("miller_capacitor_side", OTA, ("XCCA", "XCCB"), "w", MIM),
    ("miller_capacitor_side", OTA, ("XCCA", "XCCB"), "l", MIM),
    ("nulling_resistor_width", OTA, ("XRZA", "XRZB"), "w", "sky130_fd_pr__" + NULLING_RESISTOR_DEVICE),
    ("nulling_resistor_length", OTA, ("XRZA", "XRZB"), "l", "sky130_fd_pr__" + NULLING_RESISTOR_DEVICE),
    ("input_switch_width", BOOTSTRAP, ("XMS",), "w", NFET),
    ("input_switch_length", BOOTSTRAP, ("XMS",), "l", NFET),
    ("input_switch_fingers", BOOTSTRAP, ("XMS",), "nf", NFET),
    ("bootstrap_capacitor_side", BOOTSTRAP, ("XCB",), "w", MIM),
    ("bootstrap_capacitor_side", BOOTSTRAP, ("XCB",), "l", MIM),
    ("top_plate_switch_width", SWITCHES, ("XMTP", "XMTN"), "w", LVT),
    ("top_plate_switch_length", SWITCHES, ("XMTP", "XMTN"), "l", LVT),
    ("top_plate_switch_fingers", SWITCHES, ("XMTP", "XMTN"), "nf", LVT),
    ("flip_nfet_width", SWITCHES, ("XMFPN", "XMFNN"), "w", LVT),
    ("flip_nfet_length", SWITCHES, ("XMFPN", "XMFNN"), "l", LVT),
    ("flip_nfet_fingers", SWITCHES, ("XMFPN", "XMFNN"), "nf", LVT),
    ("flip_pfet_width", SWITCHES, ("XMFPP", "XMFNP"), "w", PFET),
    ("flip_pfet_length", SWITCHES, ("XMFPP", "XMFNP"), "l", PFET),
    ("flip_pfet_fingers", SWITCHES, ("XMFPP", "XMFNP"), "nf", PFET),
    ("reset_nfet_width", SWITCHES, ("XMRN",), "w", LVT),
    ("reset_nfet_length", SWITCHES, ("XMRN",), "l", LVT),
    ("reset_nfet_fingers", SWITCHES, ("XMRN",), "nf", LVT),
    ("reset_pfet_width", SWITCHES, ("XMRP",), "w", PFET),
    ("reset_pfet_length", SWITCHES, ("XMRP",), "l", PFET),
    ("reset_pfet_fingers", SWITCHES, ("XMRP",), "nf", PFET),
    ("bias_resistor_width", BIAS, ("XRB",), "w", "sky130_fd_pr__" + BIAS_RESISTOR_DEVICE),
    ("bias_resistor_length", BIAS, ("XRB",), "l", "sky130_fd_pr__" + BIAS_RESISTOR_DEVICE),
    ("trim_resistor_width", TRIMDAC, ("XRU",), "w", "sky130_fd_pr__" + TRIM_RESISTOR_DEVICE),
    ("trim_resistor_length", TRIMDAC, ("XRU",), "l", "sky130_fd_pr__" + TRIM_RESISTOR_DEVICE),
]

TEXT_COLUMNS = {"corner", "device", "unit"}
TABLE_COLUMNS = {
    "saturation.csv": ["corner", "temp_c", "device", "l_um", "vds", "vsb", "vgs", "id_per_w", "gm_id",
                       "gm_gds", "ft_hz", "vdsat", "vth", "cgg_per_w"],
    "triode.csv": ["corner", "temp_c", "device", "l_um", "vgs", "vsb", "ron_w", "cgg_per_w", "cjd_per_w"],
    "delay.csv": ["corner", "temp_c", "vdd", "wn_um", "wp_um", "fanout", "load_ff", "tf_ps", "tr_ps", "cin_ff"],
    "passives.csv": ["corner", "temp_c", "device", "w_um", "l_um", "value", "unit"],
}


class SizingError(Exception):
    pass


# Read tables

def load_table(path, columns):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"missing table {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [name for name in columns if name not in header]
        if missing:
            raise SizingError(f"{path}: missing columns {', '.join(missing)}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            row = {}
            for name in header:
                text = raw.get(name)
                if text is None or text == "":
                    raise SizingError(f"{path}:{number}: empty field {name}")
                if name in TEXT_COLUMNS:
                    row[name] = text
                    continue
                try:
                    value = float(text)
                except ValueError:
                    raise SizingError(f"{path}:{number}: {name} is not a number: {text!r}") from None
                if not math.isfinite(value):
                    raise SizingError(f"{path}:{number}: {name} is not finite: {text!r}")
                row[name] = value
            rows.append(row)
    if not rows:
        raise SizingError(f"{path}: no data rows")
    return rows


def select(rows, **match):
    chosen = []
    for row in rows:
        if all((abs(row[key] - value) < 1e-6 if isinstance(value, float) else row[key] == value)
               for key, value in match.items()):
            chosen.append(row)
    if not chosen:
        raise SizingError(f"no table rows for {match}")
    return chosen


def interpolate(rows, key, value, log=False):
    """Row interpolated where column key first crosses value, in the rows' order."""
    def scaled(number):
        if not log:
            return number
        if number <= 0:
            raise SizingError(f"non-positive {key} on a log scale")
        return math.log(number)

    target = scaled(value)
    for first, second in zip(rows, rows[1:]):
        low, high = scaled(first[key]), scaled(second[key])
        if min(low, high) <= target <= max(low, high) and low != high:
            fraction = (target - low) / (high - low)
            return {name: (first[name] + fraction * (second[name] - first[name])
                           if isinstance(first[name], float) else first[name]) for name in first}
    raise SizingError(f"{key} = {value:g} is outside the table "
                      f"({min(row[key] for row in rows):g} to {max(row[key] for row in rows):g})")


_MEMO = {}


def memo(table, key, build):
    # Hold the table in the entry, so its id cannot be reused while cached.
    full = (id(table),) + key
    if full not in _MEMO:
        _MEMO[full] = (table, build())
    return _MEMO[full][1]


def curve(saturation, corner, device, length, vds, vsb=0.0):
    return memo(saturation, ("curve", corner, device, round(length, 6), round(vds, 6), round(vsb, 6)),
                lambda: _curve(saturation, corner, device, length, vds, vsb))


def _curve(saturation, corner, device, length, vds, vsb):
    rows = sorted(select(saturation, corner=corner, device=device, l_um=float(length), vds=float(vds),
                         vsb=float(vsb)), key=lambda row: row["vgs"])
    # Drop the rows below the gm/ID peak, so gm/ID and ID/W are monotonic.
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    return rows[peak:]


def vds_sets(saturation, corner, device):
    return sorted({row["vds"] for row in saturation if row["corner"] == corner and row["device"] == device})


def operating_point(saturation, corner, device, length, vds, gm_id=None, id_per_w=None, vsb=0.0):
    """Interpolated operating point at a gm/ID or at a current density, with Vsb between table sets."""
    def at(body):
        rows = curve(saturation, corner, device, length, vds, body)
        if gm_id is not None:
            return interpolate(rows, "gm_id", gm_id)
        return interpolate(rows, "id_per_w", id_per_w, log=True)

    if gm_id is None and id_per_w is None:
        raise SizingError("operating point needs gm/ID or ID/W")
    biases = memo(saturation, ("biases", corner, device), lambda: sorted(
        {row["vsb"] for row in saturation if row["device"] == device and row["corner"] == corner}))
    if vsb <= biases[0] or len(biases) == 1:
        if vsb > biases[0] + 1e-6:
            raise SizingError(f"{device} has no body-bias data for Vsb = {vsb:g}")
        return at(biases[0])
    for low, high in zip(biases, biases[1:]):
        if low <= vsb <= high:
            first, second = at(low), at(high)
            fraction = (vsb - low) / (high - low)
            return {name: (first[name] + fraction * (second[name] - first[name])
                           if isinstance(first[name], float) else first[name]) for name in first}
    raise SizingError(f"Vsb = {vsb:g} is outside the {device} table")


def triode_point(triode, corner, device, vgs, vsb):
    """Bilinear interpolation of conductance per um and Cgg per um at (Vgs, Vsb)."""
    def build():
        rows = select(triode, corner=corner, device=device)
        return (sorted({row["vgs"] for row in rows}), sorted({row["vsb"] for row in rows}),
                {(row["vgs"], row["vsb"]): row for row in rows})

    gates, bodies, grid = memo(triode, ("grid", corner, device), build)

    def bracket(values, value, name):
        for low, high in zip(values, values[1:]):
            if low - 1e-9 <= value <= high + 1e-9:
                return low, high, (value - low) / (high - low)
        raise SizingError(f"{name} = {value:g} is outside the triode table of {device}")

    gate_low, gate_high, gate_fraction = bracket(gates, vgs, "Vgs")
    body_low, body_high, body_fraction = bracket(bodies, vsb, "Vsb")
    result = {}
    for name, transform in (("conductance", lambda row: 1.0 / row["ron_w"]),
                            ("cgg_per_w", lambda row: row["cgg_per_w"]),
                            ("cjd_per_w", lambda row: row["cjd_per_w"])):
        corners = []
        for gate in (gate_low, gate_high):
            for body in (body_low, body_high):
                if (gate, body) not in grid:
                    raise SizingError(f"triode table of {device} has no point Vgs={gate:g} Vsb={body:g}")
                corners.append(transform(grid[(gate, body)]))
        low = corners[0] + body_fraction * (corners[1] - corners[0])
        high = corners[2] + body_fraction * (corners[3] - corners[2])
        result[name] = low + gate_fraction * (high - low)
    return result


def resistor_fit(passives, device, corner, temperature):
    rows = select(passives, device=device, corner=corner, temp_c=float(temperature))
    lengths = [row["l_um"] for row in rows]
    values = [row["value"] for row in rows]
    count = len(rows)
    if count < 2:
        raise SizingError(f"need two lengths of {device} to fit")
    mean_length = sum(lengths) / count
    mean_value = sum(values) / count
    slope = (sum((x - mean_length) * (y - mean_value) for x, y in zip(lengths, values))
             / sum((x - mean_length) ** 2 for x in lengths))
    return mean_value - slope * mean_length, slope


def resistor_length(passives, device, resistance, corner="tt", temperature=27.0):
    offset, slope = resistor_fit(passives, device, corner, temperature)
    length = (resistance - offset) / slope
    if length <= 0:
        raise SizingError(f"{resistance:g} ohm is below the end resistance of {device} ({offset:g} ohm)")
    return length


def resistor_value(passives, device, length, corner="tt", temperature=27.0):
    offset, slope = resistor_fit(passives, device, corner, temperature)
    return offset + slope * length


def mim_fit(passives, corner, temperature):
    """sqrt(C) is linear in the side of a square MIM: slope and intercept."""
    rows = select(passives, device="cap_mim_m3_1", corner=corner, temp_c=float(temperature))
    if len(rows) < 2:
        raise SizingError("need two MIM sizes to fit")
    sides = [row["w_um"] for row in rows]
    roots = [math.sqrt(row["value"]) for row in rows]
    mean_side = sum(sides) / len(rows)
    mean_root = sum(roots) / len(rows)
    slope = (sum((x - mean_side) * (y - mean_root) for x, y in zip(sides, roots))
             / sum((x - mean_side) ** 2 for x in sides))
    return slope, mean_root - slope * mean_side


def mim_side(passives, capacitance, corner="tt", temperature=27.0):
    slope, intercept = mim_fit(passives, corner, temperature)
    return (math.sqrt(capacitance) - intercept) / slope


def mim_value(passives, side, corner="tt", temperature=27.0):
    slope, intercept = mim_fit(passives, corner, temperature)
    return (intercept + slope * side) ** 2


# Compute figures

def miller_capacitor(beta, budget=NOISE_BUDGET, excess=LOAD_EXCESS_FACTOR, temperature=NOISE_TEMPERATURE):
    """Cc from the hold-phase noise n_f*2kT/(beta*Cc)."""
    return excess * 2 * BOLTZMANN * (temperature + 273.15) / (beta * budget)


def round_up(value, step=0.01):
    return math.ceil(value / step - 1e-9) * step


def round_near(value, step=0.01):
    return round(value / step) * step


def fingers(width):
    count = max(1, math.ceil(width / FINGER_WIDTH_MAX - 1e-9))
    per_finger = round_up(width / count)
    return count, round(per_finger * count, 2)


def transmission_gate_ron(triode, corner, vdd, wn, wp, voltage):
    nfet = triode_point(triode, corner, "nfet_01v8_lvt", vdd - voltage, voltage)
    pfet = triode_point(triode, corner, "pfet_01v8", voltage, vdd - voltage)
    return 1.0 / (wn * nfet["conductance"] + wp * pfet["conductance"])


def worst_over(function, points):
    """Largest value of function over points, with the point where it occurs."""
    worst_point = None
    worst_value = -math.inf
    for point in points:
        value = function(point)
        if not math.isfinite(value):
            raise SizingError(f"non-finite value at {point:g}")
        if value > worst_value:
            worst_point, worst_value = point, value
    if worst_point is None:
        raise SizingError("no points to evaluate")
    return worst_point, worst_value


def size_transmission_gate(triode, corner, vdd, voltages, ron_max):
    """Wn and Wp for the worst Ron at ron_max with the least total gate capacitance."""
    best = None
    for step in range(0, 41):
        ratio = 0.25 * 2 ** (step / 8)
        _, worst = worst_over(lambda v: transmission_gate_ron(triode, corner, vdd, 1.0, ratio, v), voltages)
        wn = worst / ron_max
        wp = wn * ratio
        gate = (wn * triode_point(triode, corner, "nfet_01v8_lvt", vdd, 0.0)["cgg_per_w"]
                + wp * triode_point(triode, corner, "pfet_01v8", vdd, 0.0)["cgg_per_w"])
        if best is None or gate < best[2]:
            best = (wn, wp, gate)
    return best


def smallest_inverter(delay, corner, load, limit):
    """Smallest table inverter whose fall delay into load stays under limit; None if none does."""
    rows = select(delay, corner=corner)
    sizes = sorted({row["wn_um"] for row in rows})
    for size in sizes:
        fall = inverter_fall(delay, corner, size, load)
        if fall < limit:
            return size, fall
    return None, inverter_fall(delay, corner, sizes[-1], load)


def inverter_fall(delay, corner, size, load):
    """Fall delay from the two table loads, linear in the total load capacitance."""
    rows = sorted(select(delay, corner=corner, wn_um=float(size)), key=lambda row: row["load_ff"])
    if len(rows) < 2:
        raise SizingError(f"delay table needs two loads for the {size:g} um inverter")
    first, last = rows[0], rows[-1]
    total_first = first["fanout"] * first["cin_ff"] + first["load_ff"]
    total_last = last["fanout"] * last["cin_ff"] + last["load_ff"]
    slope = (last["tf_ps"] - first["tf_ps"]) / (total_last - total_first)
    return (first["tf_ps"] + slope * (load * 1e15 - total_first)) * 1e-12


def inverter_input(delay, corner, size):
    return sum(row["cin_ff"] for row in select(delay, corner=corner, wn_um=float(size))) \
        / len(select(delay, corner=corner, wn_um=float(size))) * 1e-15


# Print and record

class Report:
    def __init__(self):
        self.quantities = {}
        self.checks = []
        print(f"{'quantity':<34} {'value':>12}  {'unit':<8} reason", flush=True)
        print("-" * 100, flush=True)

    def add(self, key, value, unit, reason):
        if isinstance(value, float) and not math.isfinite(value):
            raise SizingError(f"{key} is not finite")
        self.quantities[key] = {"value": value, "unit": unit, "reason": reason}
        shown = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{key:<34} {shown:>12}  {unit:<8} {reason}", flush=True)
        return value

    def check(self, name, value, limit, passed, unit):
        self.checks.append({"name": name, "value": value, "limit": limit, "unit": unit, "pass": bool(passed)})
        if not passed:
            print(f"!!! SHORTFALL: {name} = {value:.4g} {unit}, limit {limit} {unit}", flush=True)


def input_source(saturation, length, density):
    """Source of the input pair at ss 0 C, with its own body effect."""
    source = INPUT_SOURCE_BIAS
    for _ in range(30):
        point = operating_point(saturation, "ss", "nfet_01v8", length, 0.3, id_per_w=density, vsb=max(source, 0.0))
        updated = INPUT_COMMON_MODE - point["vgs"]
        if abs(updated - source) < 1e-6:
            return updated
        source = updated
    raise SizingError("input pair source voltage did not converge")


def headroom(saturation, design):
    """Stage 1 stack at ss 0 C as (name, Vds, Vdsat), spare voltage split evenly in each segment."""
    corner, vds = "ss", 0.3
    source = input_source(saturation, design["input_length"], design["input_density"])
    vgs_input = INPUT_COMMON_MODE - source
    stage2 = operating_point(saturation, corner, "pfet_01v8", STAGE2_LENGTH, vds_sets(saturation, corner, "pfet_01v8")[-1],
                             id_per_w=design["stage2_density"])
    output = HEADROOM_VDD - stage2["vgs"]

    def vdsat(device, length, density):
        return operating_point(saturation, corner, device, length, vds, id_per_w=density)["vdsat"]

    tail = vdsat("nfet_01v8", TAIL_LENGTH, design["tail_density"])
    pair = operating_point(saturation, corner, "nfet_01v8", design["input_length"], vds,
                           id_per_w=design["input_density"], vsb=max(source, 0.0))["vdsat"]
    cascode = vdsat("nfet_01v8", CASCODE_LENGTH, design["cascode_density"])
    pcascode = vdsat("pfet_01v8", CASCODE_LENGTH, design["pcascode_density"])
    load = vdsat("pfet_01v8", LOAD_LENGTH, design["load_density"])

    lower = output - source
    lower_spare = (lower - pair - cascode) / 2
    upper = HEADROOM_VDD - output
    upper_spare = (upper - pcascode - load) / 2
    return {
        "input_source": source, "input_vgs": vgs_input, "stage1_output": output,
        "stack": [
            ("tail XM0", source, tail),
            ("input XM1", pair + lower_spare, pair),
            ("cascode XM3", cascode + lower_spare, cascode),
            ("pfet cascode XM5", pcascode + upper_spare, pcascode),
            ("pfet load XM7", load + upper_spare, load),
        ],
    }


def size(tables, report):
    saturation = load_table(tables / "saturation.csv", TABLE_COLUMNS["saturation.csv"])
    triode = load_table(tables / "triode.csv", TABLE_COLUMNS["triode.csv"])
    delay = load_table(tables / "delay.csv", TABLE_COLUMNS["delay.csv"])
    passives = load_table(tables / "passives.csv", TABLE_COLUMNS["passives.csv"])
    tt_vds_high = vds_sets(saturation, "tt", "pfet_01v8")[-1]

    # iterate Cc, beta and the input pair on Cin
    tail_point = operating_point(saturation, "tt", "nfet_01v8", TAIL_LENGTH, 0.3, gm_id=TAIL_GM_ID)
    tail_vdsat = operating_point(saturation, "ss", "nfet_01v8", TAIL_LENGTH, 0.3,
                                 id_per_w=tail_point["id_per_w"])["vdsat"]

    def input_choice(gm1, cc):
        low, high = INPUT_GM_ID_RANGE

        def candidate(length, gm_id):
            point = operating_point(saturation, "tt", "nfet_01v8", length, 0.3, gm_id=gm_id,
                                    vsb=INPUT_SOURCE_BIAS)
            current = gm1 / gm_id
            width = current / point["id_per_w"]
            source = input_source(saturation, length, point["id_per_w"])
            return {"fits": width * length >= INPUT_AREA_MIN and source - tail_vdsat >= HEADROOM_MARGIN,
                    "input_length": length, "input_gm_id": gm_id, "input_current": current,
                    "input_width": width, "input_density": point["id_per_w"],
                    "input_cin": width * point["cgg_per_w"], "input_point": point}

        # take the lowest gm/ID that meets the area floor and leaves the tail its Vds at ss 0 C
        best = None
        for length in sorted({row["l_um"] for row in saturation if row["device"] == "nfet_01v8"}):
            try:
                if not candidate(length, high)["fits"]:
                    continue
                lower, upper = low, high
                if not candidate(length, low)["fits"]:
                    for _ in range(40):
                        middle = (lower + upper) / 2
                        if not candidate(length, middle)["fits"]:
                            lower = middle
                        else:
                            upper = middle
                else:
                    upper = low
                choice = candidate(length, upper)
            except SizingError:
                continue
            if 2 * choice["input_current"] / cc < SLEW_MIN:
                continue
            if best is None or choice["input_cin"] < best["input_cin"]:
                best = choice
        if best is None:
            raise SizingError("no input pair length and gm/ID meets the area, tail headroom and slew targets")
        return best

    cin = 0.0
    for _ in range(50):
        beta = SAMPLING_CAPACITOR / (SAMPLING_CAPACITOR + cin + TOP_PLATE_PARASITIC)
        cc = miller_capacitor(beta)
        gm1 = 2 * math.pi * (CLOSED_LOOP_BANDWIDTH / beta) * cc
        pair = input_choice(gm1, cc)
        if abs(pair["input_cin"] - cin) < 1e-18:
            break
        cin = pair["input_cin"]
    else:
        raise SizingError("input capacitance did not converge")

    report.add("sampling_capacitor", SAMPLING_CAPACITOR * 1e12, "pF", "kT/C per side")
    report.add("input_capacitance", cin * 1e12, "pF", "input pair Cgg from the tt table")
    report.add("feedback_factor", beta, "", "Cs/(Cs+Cin+Ctop) in hold")
    report.add("miller_capacitance", cc * 1e12, "pF", f"n_f*2kT/(beta*Cc) = {NOISE_BUDGET:g} V^2 at {NOISE_TEMPERATURE:g} C")
    report.add("unity_gain_bandwidth", CLOSED_LOOP_BANDWIDTH / beta / 1e6, "MHz", "beta*GBW at tt")
    report.add("input_transconductance", gm1 * 1e3, "mS", "gm1 = 2*pi*GBW*Cc")
    report.add("input_pair_gm_id", pair["input_gm_id"], "1/V", "least Cin with W*L >= 40 um^2 and tail headroom")
    report.add("input_pair_current", pair["input_current"] * 1e6, "uA", "gm1/(gm/ID), each side")
    count, width = fingers(pair["input_width"])
    report.add("input_pair_width", width, "um", "ID/(ID/W), total over fingers")
    report.add("input_pair_length", round_near(pair["input_length"]), "um", "least Cin over the table lengths")
    report.add("input_pair_fingers", count, "", f"fingers at most {FINGER_WIDTH_MAX:g} um")
    area = width * pair["input_length"]
    report.add("input_pair_offset_sigma", MISMATCH_AVT / math.sqrt(area) * math.sqrt(2) * 1e3, "mV",
               "AVT*sqrt(2/(W*L)), pair only")
    ft_input = pair["input_point"]["ft_hz"]
    report.add("input_pair_transit_frequency", ft_input / 1e9, "GHz", "fT at the pair's bias")

    # size stage 1 stack
    current = pair["input_current"]
    design = {"input_length": pair["input_length"], "input_density": current / width}

    def device(key, device_name, length, gm_id, branch_current, vds, reason):
        point = operating_point(saturation, "tt", device_name, length, vds, gm_id=gm_id)
        count, width = fingers(branch_current / point["id_per_w"])
        report.add(f"{key}_width", width, "um", reason)
        report.add(f"{key}_length", round_near(length), "um", "")
        report.add(f"{key}_fingers", count, "", "")
        return branch_current / width, point

    design["cascode_density"], cascode = device("nfet_cascode", "nfet_01v8", CASCODE_LENGTH, CASCODE_GM_ID,
                                                current, 0.3, f"gm/ID {CASCODE_GM_ID:g}")
    design["pcascode_density"], pcascode = device("pfet_cascode", "pfet_01v8", CASCODE_LENGTH, CASCODE_GM_ID,
                                                  current, 0.3, f"gm/ID {CASCODE_GM_ID:g}")
    design["load_density"], load = device("pfet_load", "pfet_01v8", LOAD_LENGTH, LOAD_GM_ID, current, 0.3,
                                          f"gm/ID {LOAD_GM_ID:g}, low noise")
    tail_current = 2 * current
    design["tail_density"], _ = device("tail", "nfet_01v8", TAIL_LENGTH, TAIL_GM_ID, tail_current, 0.3,
                                          f"2*ID1 at gm/ID {TAIL_GM_ID:g}")
    report.add("tail_current", tail_current * 1e6, "uA", "twice the pair current")
    report.add("load_noise_factor", 1 + LOAD_GM_ID / pair["input_gm_id"], "",
               f"1 + gm7/gm1, taken as {LOAD_EXCESS_FACTOR:g} for Cc")

    # size stage 2
    series = SAMPLING_CAPACITOR * (cin + TOP_PLATE_PARASITIC) / (SAMPLING_CAPACITOR + cin + TOP_PLATE_PARASITIC)
    load_capacitance = OUTPUT_LOAD + series + SENSE_CAPACITANCE
    report.add("output_load", load_capacitance * 1e12, "pF", "1 pF + Cs in series with Cin+Ctop + sense")
    pole = POLE_RATIO * CLOSED_LOOP_BANDWIDTH
    gm2 = 2 * math.pi * pole * load_capacitance
    report.add("second_pole", pole / 1e6, "MHz", f"{POLE_RATIO:g} times beta*GBW")
    report.add("stage2_transconductance", gm2 * 1e3, "mS", "gm2 = 2*pi*f_p2*C_L")
    stage2_current = gm2 / STAGE2_GM_ID
    report.add("stage2_current", stage2_current * 1e6, "uA", f"gm2/{STAGE2_GM_ID:g}, each side")
    design["stage2_density"], stage2 = device("stage2_pfet", "pfet_01v8", STAGE2_LENGTH, STAGE2_GM_ID,
                                              stage2_current, tt_vds_high, f"gm/ID {STAGE2_GM_ID:g}")
    design["sink_density"], sink = device("stage2_sink", "nfet_01v8", SINK_LENGTH, SINK_GM_ID,
                                          stage2_current, tt_vds_high, f"gm/ID {SINK_GM_ID:g}")

    # draw Cc and Rz
    side = round_near(mim_side(passives, cc))
    report.add("miller_capacitor_side", side, "um", f"square MIM for {cc * 1e12:.3f} pF")
    report.add("miller_capacitor_drawn", mim_value(passives, side) * 1e12, "pF", "kit value at the rounded side")
    nulling = round_near((1 + load_capacitance / cc) / gm2, NULLING_RESISTOR_STEP)
    report.add("nulling_resistance", nulling, "ohm", "(1 + C_L/Cc)/gm2, zero on the second pole")
    report.add("nulling_resistor_width", RESISTOR_WIDTH, "um", NULLING_RESISTOR_DEVICE)
    report.add("nulling_resistor_length", round_near(resistor_length(passives, NULLING_RESISTOR_DEVICE, nulling)),
               "um", "from the kit's R(l) at tt")

    # estimate DC gain
    gds = {name: point["gm_id"] / point["gm_gds"] for name, point in
           (("pair", pair["input_point"]), ("cascode", cascode), ("pcascode", pcascode), ("load", load),
            ("stage2", stage2), ("sink", sink))}
    output_conductance = (gds["pair"] * gds["cascode"] / CASCODE_GM_ID
                          + gds["load"] * gds["pcascode"] / CASCODE_GM_ID)
    gain1 = pair["input_gm_id"] / output_conductance
    gain2 = STAGE2_GM_ID / (gds["stage2"] + gds["sink"])
    report.add("dc_gain_estimate", 20 * math.log10(gain1 * gain2), "dB", "tt, cascoded stage 1 times stage 2")

    # check slew
    slew1 = tail_current / cc
    slew2 = stage2_current / load_capacitance
    report.add("slew_stage1", slew1 / 1e6, "V/us", "tail current / Cc")
    report.add("slew_stage2", slew2 / 1e6, "V/us", "stage 2 current / C_L")
    report.check("slew_stage1", slew1 / 1e6, SLEW_MIN / 1e6, slew1 >= SLEW_MIN, "V/us")
    report.check("slew_stage2", slew2 / 1e6, SLEW_MIN / 1e6, slew2 >= SLEW_MIN, "V/us")

    # check headroom at ss 0 C
    stack = headroom(saturation, design)
    report.add("input_source_ss", stack["input_source"], "V", f"{INPUT_COMMON_MODE:g} V less Vgs1 at ss 0 C")
    report.add("stage1_output_ss", stack["stage1_output"], "V", f"{HEADROOM_VDD:g} V less |Vgs9| at ss 0 C")
    print(f"stage 1 stack at ss 0 C, {HEADROOM_VDD:g} V, input common mode {INPUT_COMMON_MODE:g} V:", flush=True)
    print(f"    {'device':<18} {'Vds':>7} {'Vdsat':>7} {'margin':>7}", flush=True)
    for name, vds, vdsat in stack["stack"]:
        margin = vds - vdsat
        flag = "" if margin >= HEADROOM_MARGIN else "   <-- SHORTFALL"
        print(f"    {name:<18} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}{flag}", flush=True)
        report.check(f"headroom {name}", margin * 1e3, HEADROOM_MARGIN * 1e3, margin >= HEADROOM_MARGIN, "mV")

    # Scale gm with the bias resistor and Cc with the MIM corner to estimate ss 85 C.
    bias = bias_resistor(saturation, passives, report)
    hot_gm = gm1 * resistor_value(passives, BIAS_RESISTOR_DEVICE, bias, "tt", 27.0) \
        / resistor_value(passives, BIAS_RESISTOR_DEVICE, bias, "hh", 85.0)
    hot_cc = cc * mim_value(passives, side, "hh", 85.0) / mim_value(passives, side, "tt", 27.0)
    hot_bandwidth = beta * hot_gm / (2 * math.pi * hot_cc)
    report.add("closed_loop_bandwidth_hot", hot_bandwidth / 1e6, "MHz",
               "ss 85 C estimate, gm tracking the bias resistor")
    report.check("closed_loop_bandwidth_hot", hot_bandwidth / 1e6, HOT_BANDWIDTH_MIN / 1e6,
                 hot_bandwidth >= HOT_BANDWIDTH_MIN, "MHz")

    # size switches
    switches(triode, delay, passives, report)

    # size trim reference
    unit = TRIM_STEP * beta * gm1 / 2
    report.add("trim_unit_current", unit * 1e9, "nA", "step*beta*gm1/2")
    unit_resistance = COMMON_MODE / (TRIM_REFERENCE_UNITS * unit)
    length = round_near(resistor_length(passives, TRIM_RESISTOR_DEVICE, unit_resistance))
    report.add("trim_resistance", unit_resistance / 1e3, "kohm", f"VCM/(N_ref*Iu), N_ref = {TRIM_REFERENCE_UNITS}")
    report.add("trim_resistor_width", RESISTOR_WIDTH, "um", TRIM_RESISTOR_DEVICE)
    report.add("trim_resistor_length", length, "um", "from the kit's R(l) at tt")
    drawn = COMMON_MODE / (TRIM_REFERENCE_UNITS * resistor_value(passives, TRIM_RESISTOR_DEVICE, length))
    step = 2 * drawn / (beta * gm1)
    report.add("trim_step", step * 1e3, "mV", "at the drawn resistor, tt")
    report.check("trim_step", step * 1e3, f"{TRIM_STEP_RANGE[0] * 1e3:g} to {TRIM_STEP_RANGE[1] * 1e3:g}",
                 TRIM_STEP_RANGE[0] <= step <= TRIM_STEP_RANGE[1], "mV")


def bias_resistor(saturation, passives, report):
    corner = "tt"
    vds = vds_sets(saturation, corner, "nfet_01v8")[-1]
    unit = operating_point(saturation, corner, "nfet_01v8", BIAS_LENGTH, vds, gm_id=BIAS_GM_ID)
    width = BIAS_CURRENT / unit["id_per_w"]
    density = unit["id_per_w"] / BIAS_RATIO
    resistance = 0.0
    for _ in range(30):
        wide = operating_point(saturation, corner, "nfet_01v8", BIAS_LENGTH, vds, id_per_w=density,
                               vsb=BIAS_CURRENT * resistance)
        updated = (unit["vgs"] - wide["vgs"]) / BIAS_CURRENT
        if abs(updated - resistance) < 1e-3:
            break
        resistance = updated
    else:
        raise SizingError("bias resistor did not converge")
    report.add("bias_unit_width", round_near(width), "um", f"{BIAS_CURRENT * 1e6:g} uA at gm/ID {BIAS_GM_ID:g}, the wide side is {BIAS_RATIO:g} of these")
    report.add("bias_resistance", resistance / 1e3, "kohm", f"(Vgs1 - Vgs{BIAS_RATIO:g})/I, with body effect")
    report.add("bias_resistor_width", RESISTOR_WIDTH, "um", BIAS_RESISTOR_DEVICE)
    length = round_near(resistor_length(passives, BIAS_RESISTOR_DEVICE, resistance))
    report.add("bias_resistor_length", length, "um", "from the kit's R(l) at tt")
    _, slope = resistor_fit(passives, BIAS_RESISTOR_DEVICE, "tt", 27.0)
    report.add("high_po_sheet", slope, "ohm/um", "kit R(l) slope at w = 1 um, tt 27 C")
    return length


def switches(triode, delay, passives, report):
    corner, vdd = "ss", SWITCH_VDD

    # size bootstrapped input switch
    gate = BOOTSTRAP_VGS_FRACTION * vdd
    point = triode_point(triode, corner, "nfet_01v8", gate, 0.0)
    count, width = fingers(1.0 / (point["conductance"] * INPUT_SWITCH_RON))
    report.add("input_switch_width", width, "um", f"Ron <= {INPUT_SWITCH_RON:g} ohm at Vgs {gate:.2f} V")
    report.add("input_switch_length", SWITCH_LENGTH, "um", "")
    report.add("input_switch_fingers", count, "", "")
    report.add("input_switch_ron", 1.0 / (point["conductance"] * width), "ohm", "ss 0 C")
    gate_load = width * point["cgg_per_w"] + BOOTSTRAP_WIRING
    bootstrap = BOOTSTRAP_RATIO * gate_load
    report.add("bootstrap_capacitance", bootstrap * 1e12, "pF", f"{BOOTSTRAP_RATIO:g} x (Cg + wiring)")
    report.add("bootstrap_capacitor_side", round_up(mim_side(passives, bootstrap)), "um", "square MIM")

    # size top-plate switch
    gate = vdd - INPUT_COMMON_MODE
    point = triode_point(triode, corner, "nfet_01v8_lvt", gate, 0.0)
    count, top_width = fingers(1.0 / (point["conductance"] * TOP_PLATE_SWITCH_RON))
    report.add("top_plate_switch_width", top_width, "um", f"Ron <= {TOP_PLATE_SWITCH_RON:g} ohm at Vgs {gate:.2f} V")
    report.add("top_plate_switch_length", SWITCH_LENGTH, "um", "")
    report.add("top_plate_switch_fingers", count, "", "")
    report.add("top_plate_switch_ron", 1.0 / (point["conductance"] * top_width), "ohm", "ss 0 C")
    top_load = 2 * top_width * point["cgg_per_w"]
    junction = top_width * triode_point(triode, corner, "nfet_01v8_lvt", 0.0, 0.0)["cjd_per_w"]
    report.add("top_plate_switch_junction", junction * 1e15, "fF",
               f"drain junction alone at ad = 0.29*W, against the {TOP_PLATE_PARASITIC * 1e12:g} pF top-plate estimate")

    # size flip and reset gates
    low, high = FLIP_RANGE
    voltages = [low + (high - low) * index / 50 for index in range(51)]
    groups = {"input_switch": 2 * gate_load, "top_plate_switch": top_load}
    for key, points, limit, sides in (("flip", voltages, FLIP_SWITCH_RON, 2),
                                      ("reset", [RESET_VOLTAGE], FLIP_SWITCH_RON, 1)):
        wn, wp, _ = size_transmission_gate(triode, corner, vdd, points, limit)
        count_n, wn = fingers(wn)
        count_p, wp = fingers(wp)
        where, worst = worst_over(lambda v: transmission_gate_ron(triode, corner, vdd, wn, wp, v), points)
        report.add(f"{key}_nfet_width", wn, "um", f"worst Ron <= {limit:g} ohm, least gate capacitance")
        report.add(f"{key}_nfet_length", SWITCH_LENGTH, "um", "")
        report.add(f"{key}_nfet_fingers", count_n, "", "")
        report.add(f"{key}_pfet_width", wp, "um", "")
        report.add(f"{key}_pfet_length", SWITCH_LENGTH, "um", "")
        report.add(f"{key}_pfet_fingers", count_p, "", "")
        report.add(f"{key}_switch_ron", worst, "ohm", f"ss 0 C, worst at {where:.2f} V")
        groups[f"{key}_nfet"] = sides * wn * triode_point(triode, corner, "nfet_01v8_lvt", vdd, 0.0)["cgg_per_w"]
        groups[f"{key}_pfet"] = sides * wp * triode_point(triode, corner, "pfet_01v8", vdd, 0.0)["cgg_per_w"]

    # pick clock buffers
    first = min(row["wn_um"] for row in delay)
    for group, load in groups.items():
        final, fall = smallest_inverter(delay, corner, load, CLOCK_FALL_MAX)
        report.add(f"clock_{group}_load", load * 1e15, "fF", "gate capacitance on the phase, both sides")
        if final is None:
            report.add(f"clock_{group}_fall", fall * 1e12, "ps", "largest table inverter")
            report.check(f"clock_{group}_fall", fall * 1e12, CLOCK_FALL_MAX * 1e12, False, "ps")
            continue
        stages, fanout = chain_stages(final / first)
        report.add(f"clock_{group}_final_nfet", final, "um", f"fall {fall * 1e12:.0f} ps, pfet twice as wide")
        report.add(f"clock_{group}_stages", stages, "", f"from the {first:g} um inverter, fan-out {fanout:.2f}")
        report.add(f"clock_{group}_final_fanout", load / inverter_input(delay, corner, final), "",
                   "switch load over the final inverter's input")
        report.check(f"clock_{group}_fall", fall * 1e12, CLOCK_FALL_MAX * 1e12, fall < CLOCK_FALL_MAX, "ps")


def chain_stages(ratio, target=CLOCK_FANOUT):
    """Stage count whose per-stage fan-out is nearest the target on a log scale."""
    if ratio <= 1.0:
        return 1, 1.0
    ideal = math.log(ratio) / math.log(target)
    best = None
    for steps in sorted({max(1, math.floor(ideal)), max(1, math.ceil(ideal))}):
        fanout = ratio ** (1 / steps)
        if best is None or abs(math.log(fanout / target)) < abs(math.log(best[1] / target)):
            best = (steps + 1, fanout)
    return best


def placement(quantities):
    netlist = {}
    for key, path, instances, parameter, model in PLACEMENT:
        if key not in quantities:
            raise SizingError(f"placement names {key}, which was not computed")
        for instance in instances:
            netlist[f"{path}:{instance}:{parameter}"] = {"value": quantities[key]["value"], "quantity": key,
                                                         "model": model}
    return netlist


def main():
    parser = argparse.ArgumentParser(description="Compute the Hawtrak first-cut sizes from the device tables.")
    parser.add_argument("--tables", default="build/design", type=Path)
    parser.add_argument("--out", default="build/design/sizes.json", type=Path)
    args = parser.parse_args()
    report = Report()
    try:
        size(args.tables, report)
        netlist = placement(report.quantities)
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr, flush=True)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps({"quantities": report.quantities, "checks": report.checks,
                                    "netlist": netlist}, indent=2) + "\n")
    failed = [check["name"] for check in report.checks if not check["pass"]]
    print(f"wrote {args.out}: {len(netlist)} netlist values, "
          f"{len(report.checks) - len(failed)} checks passed, {len(failed)} failed", flush=True)
    if failed:
        print("FAILED CHECKS: " + ", ".join(failed), flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
