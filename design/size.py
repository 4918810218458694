#!/usr/bin/env python3
# Hawtrak first-cut sizing

import argparse
import csv
import json
import math
import sys
from pathlib import Path

# Levels and timing
NOMINAL_VDD = 1.8  # V, tt supply
SWITCH_VDD = 1.7  # V, ss supply, where switches and headroom are worst
SWITCH_TEMPERATURE = 0.0  # C, ss_cold
HOT_TEMPERATURE = 85.0  # C, ss_hot
COMMON_MODE = 0.9  # V, VCM from the macro port
TOP_PLATE_LEVEL = 1.0  # V, VTP, the OTA input common mode in track and hold
SAMPLE_RATE = 20e6  # Hz
SAMPLING_EDGE_LEAD = 2.0e-9  # s, P1E falls this long before the end of P1
TRACK_TIME = 1 / (2 * SAMPLE_RATE) - SAMPLING_EDGE_LEAD  # s, P1 rise to the P1E sampling edge
FULL_SCALE = 1.0  # V, differential peak-to-peak
RESOLUTION_BITS = 10

# Sampling network
SAMPLING_UNIT = 0.2e-12  # F, one Cs unit
SAMPLING_UNITS = 10  # units a side, 2 pF keeps sampled kT/C far below 10-bit quantization
TOP_PLATE_PARASITIC = 0.1e-12  # F, top-plate wiring and switch junctions, estimate
OUTPUT_LOAD = 1.0e-12  # F per side, the next stage
SENSE_CAPACITANCE = 0.2e-12  # F, CMFB sense capacitor and wiring at each output
CMFB_CAPACITOR = 150e-15  # F, sense and refresh capacitors alike, so a cycle halves a common-mode error

# Noise
NOISE_TEMPERATURE = 85.0  # C, the snr row's temperature
SNR_MIN = 66.0  # dB, the snr row
FULL_SCALE_POWER = 0.125  # V^2, a 1 Vpp differential sine

# Bias
BIAS_CURRENT = 20e-6  # A, one branch of the constant-gm core
BIAS_RATIO = 4  # width ratio of the constant-gm pair
BIAS_LENGTH = 1.0  # um, every bias mirror and the loads they feed
NFET_MIRROR_GM_ID = 9.5  # 1/V, Vdsat near 0.17 V, so the tail copy fits under the input pair
PFET_MIRROR_GM_ID = 7.0  # 1/V, stage 1 loads, low gm for noise with Vdsat near 0.25 V
TRIM_BIAS_FRACTION = 0.25  # VBT branch at 5 uA for the trim reference amplifier
LEVEL_DROP_HEADROOM = 0.3  # V across the VTP and VBCP level resistors
LEVEL_DROP_CASCODE = 0.5  # V across the VBCN level resistor
RESISTOR_WIDTH = 1.0  # um, bias, level and nulling resistors
VTP_CAPACITOR = 9.0e-12  # F, holds VTP against the charge the top plates return at each reset and at a single-sided overload

# Stage 1
INPUT_AREA = 60.0  # um^2, W*L of each input device for 0.71 mV offset sigma, as lvt matches worse than nfet_01v8
INPUT_LENGTH = 0.5  # um, short for Cin and fT, long enough for gain
MISMATCH_AVT_LVT = 5.5e-3  # V*um, Vth matching of nfet_01v8_lvt
LOAD_RATIO = 8  # stage 1 loads and the fixed tail half at 8 bias branches, 160 uA a side, raised with Cc
CASCODE_GM_ID = 15.4  # 1/V, Vdsat near 90 mV, which the ss 0 C stack still holds
CASCODE_LENGTH = 0.15  # um, cascode pole well above the loop's crossover
PFET_CASCODE_LENGTH = 0.5  # um, drawn as wide as the load it cascodes
TAIL_SENSE_LENGTH = 0.3  # um, the sense halves are replicas of the stage 2 nfets
HEADROOM_MARGIN = 0.05  # V, every stack device keeps Vds at least Vdsat plus this

# Stage 2 and compensation
# Stage 2 current was set together with Cc and the nulling resistor on the noise bench at 85 C (tt, ff_cold,
# ss_hot). The nulling resistor follows from gm2 below.
STAGE2_RATIO = 22.5  # bias branches, 450 uA a side
STAGE2_GM_ID = 12.0  # 1/V, nfet common source
STAGE2_LENGTH = 0.3  # um, above minimum for its own gain
STAGE2_LOAD_GM_ID = 5.0  # 1/V, long and narrow loads keep their gm, and so their noise, low
STAGE2_REPLICA_FRACTION = 0.1  # each stage 1 output drives a copy of stage 2 at a tenth of its current into VBCM
# The replica nfets must share the model bin of stage 2 (W of 7 um or more at L 0.3 um). A 6 um replica
# fell in the next bin, whose threshold moves differently over the corners, and the output common mode
# followed it. Their drain R is held near the output level by an nfet follower into VBCM, so the replica
# sees the Vds of stage 2; with a diode load the common mode sat 33 mV high at ss_hot.
# R is the replica loop's dominant pole, and 1 pF keeps it clear of the follower's pole on the load gates.
STAGE2_REPLICA_RATIO = 1.0 / 6.0
REPLICA_FOLLOWER_WIDTH = 24.0  # um, lvt at l 0.5 um, so R sits one low Vgs above VBCM, near the output level
REPLICA_CAPACITOR = 1.0e-12  # F
# The replica loads are drawn 2% narrower than their ratio, which centres the output common mode over the
# corners (the stability bench's hold levels sat 12 mV below VCM on average at the full ratio, and the
# function bench gave -13 mV at ss_cold and +19 mV at ff 85 C with 2.7%).
REPLICA_LOAD_TRIM = 0.98
# The noise bench at 85 C gave 64.7 dB at tt with 1.8 pF. With 3.4 pF it gave 66.3 dB at tt, 66.1 dB at
# ff_cold and 66.3 dB at ss_hot, against the 66 dB row.
MILLER_CAPACITANCE = 3.4e-12  # F
CLOSED_LOOP_BANDWIDTH = 130e6  # Hz, beta*GBW at tt, 0.1 % settling inside the hold phase
HOT_BANDWIDTH_MIN = 72e6  # Hz, beta*GBW floor at ss 85 C
POLE_RATIO_MIN = 2.0  # second pole over beta*GBW, 63 degrees before the nulling zero's lead
SLEW_MIN = 100e6  # V/s, differential, a full-scale step slews in a few ns
NULLING_RESISTOR_DEVICE = "res_generic_po"  # a few hundred ohms is too short on res_high_po
MEASURED_SNR = 66.3  # dB, noise bench at tt 85 C with the drawn OTA

# Switches at ss 0 C, 1.7 V
SWITCH_LENGTH = 0.15  # um, least Ron per gate capacitance
LVT_WIDTH_MIN = 0.42  # um, kit minimum for nfet_01v8_lvt
PFET_LVT_LENGTH = 0.35  # um, kit minimum for pfet_01v8_lvt
GATE_PFET_RATIO = 2.0  # pfet over nfet width in a transmission gate, for the holes' lower mobility
LEVEL_STEP = 0.01  # V, grid on which a transmission gate's worst Ron is searched
BOOTSTRAP_VGS_FRACTION = 0.8  # boosted Vgs over VDD after charge sharing
INPUT_SWITCH_RON = 100.0  # ohm, signal-dependent part of the input time constant
FLIP_SWITCH_RON = 150.0  # ohm, in series with the OTA output in hold
BOOST_BRANCH_RATIO = 0.25  # boost path devices against the main switch, a small gate load on the boost capacitor
SOURCE_RESISTANCE = 500.0  # ohm per side, the benches' input source
TRACK_ERROR_MAX = 0.1 / 2 ** RESOLUTION_BITS  # of a full-scale step left at the sampling edge, a tenth of an LSB
HOT_TOP_PLATE_LEVEL = 1.07  # V, VTP in the function bench at ss_hot
# The function bench at ss_hot left 0.7 % of a full-scale step on the top plates at the sampling edge with
# 10 um top-plate switches. The triode table must predict at least that much, or the budget is optimistic.
MEASURED_TRACK_WIDTH = 10.0  # um
MEASURED_TRACK_ERROR = 0.007
TOP_PLATE_SWITCH_WIDTH = 60.0  # um, function bench at ss_hot, 0.19 mV of held error against 5 mV at 10 um
RESET_SWITCH_RON = 4000.0  # ohm, Ron*C_L/2 near 3 ns, seven time constants in the track phase
OUTPUT_HIGH_COLD = 1.4  # V, highest output at the end of a hold in the ss_cold benches
# The ss_cold benches left 11 mV between X1A and X1B in track with a 2 um stage 1 reset, and stage 2 made
# 0.3 V of it at the outputs. The 4 um switch halves its Ron.
STAGE1_RESET_WIDTH = 4.0  # um
MEASURED_STAGE1_RESIDUAL = (2.0, 11e-3)  # um, V
CMFB_TIME_CONSTANTS = 3  # per phase, a CMFB cycle only has to halve the common-mode error
SWITCH_WIDTH_STEP = 1.0  # um, switch widths round up to this

# Trim
TRIM_REFERENCE_UNITS = 16  # unit devices in the reference branch
TRIM_RESISTOR_WIDTH = 0.35  # um, narrowest res_high_po, the most resistance per area
# The step scales with 1/R of the unit resistor. The signoff trim bench, 10 mismatch samples at each of
# tt, ss_hot and ff_cold with XRU l = 37 um and the 3.4 pF OTA, measured step_mv from 0.8177 mV to 0.9514 mV.
MEASURED_TRIM_LENGTH = 37.0  # um
MEASURED_TRIM_STEPS = (0.8177e-3, 0.9514e-3)  # V, smallest and largest sample
# The step rose 2.78 times, not the 2.95 times of 1/R, when XRU went from 120 um to 40 um, so the
# range is aimed 5% above the row; more would push the largest step past TRIM_STEP_MAX.
TRIM_RANGE_MARGIN = 1.05
TRIM_RANGE_MIN = 15e-3  # V, the trim_range row
TRIM_STEP_MAX = 1.2e-3  # V, half a step leaves 0.4 mV of the 1 mV trimmed_offset row for drift
TRIM_CODES_PER_HALF = 15.5  # steps from code 0 or 31 to the midpoint between 15 and 16
REFERENCE_CAPACITOR = 1.0e-12  # F, sets the reference loop's dominant pole on GR

# Drawing grids
WIDTH_STEP = 1.0  # um, widths computed from gm/ID
BRANCH_STEP = 0.5  # um, boost path widths
RESISTOR_LENGTH_STEP = 1.0  # um
SIDE_STEP = 0.01  # um, MIM sides

BOLTZMANN = 1.380649e-23

OTA = "spice/hawtrak_ota.spice"
BIAS = "spice/hawtrak_bias.spice"
SAMPLER = "spice/hawtrak_sampler.spice"
BOOTSTRAP = "spice/hawtrak_bootstrap.spice"
SWITCHES = "spice/hawtrak_switches.spice"
CMFB = "spice/hawtrak_cmfb.spice"
TRIMDAC = "spice/hawtrak_trimdac.spice"
NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
HIGH_PO = "sky130_fd_pr__res_high_po"
GENERIC_PO = "sky130_fd_pr__" + NULLING_RESISTOR_DEVICE
BOOTSTRAP_CELL = "hawtrak_bootstrap"
SAMPLING_CAPACITORS = tuple(f"XCS{side}{index}" for side in "PN" for index in range(SAMPLING_UNITS))
CMFB_NFET_SWITCHES = ("XM2P", "XM2N", "XM4P", "XM4N")
CMFB_GATE_NFETS = ("XM1P", "XM1N", "XM3P", "XM3N")
CMFB_GATE_PFETS = ("XM6P", "XM6N", "XM5P", "XM5N")

# Netlist placement: quantity, file, instances, parameter, model
# Left out: the widths of the CMFB transmission gates, XM1/XM6 on the VCM side and XM3/XM5 on the output
# side, which are drawn wider than the refresh time constant needs, the clock inverters, for which no delay table is kept, and the bootstrap's
# small fixed devices (precharge, CB pull-downs and local clocks, boost path, kick capacitor, H keepers, the H pull-down XMNH with its cascode XMNHC, gate discharge),
# which take no size from the tables.
PLACEMENT = [
    ("bias_nfet_width", BIAS, ("XMB1", "XMN1"), "w", NFET),
    ("bias_wide_width", BIAS, ("XMB2",), "w", NFET),
    ("bias_pfet_width", BIAS, ("XMB3", "XMB4", "XMP1", "XMP2", "XMP3"), "w", PFET),
    ("trim_bias_pfet_width", BIAS, ("XMP5",), "w", PFET),
    ("trim_bias_nfet_width", BIAS, ("XMN5",), "w", NFET),
    ("bias_length", BIAS, ("XMB1", "XMB2", "XMN1", "XMN5"), "l", NFET),
    ("bias_length", BIAS, ("XMB3", "XMB4", "XMP1", "XMP2", "XMP3", "XMP5"), "l", PFET),
    ("cascode_length", BIAS, ("XMN2",), "l", NFET),
    ("input_pair_length", BIAS, ("XMN3",), "l", LVT),
    ("resistor_width", BIAS, ("XRB", "XRP", "XRC", "XRT"), "w", HIGH_PO),
    ("vtp_capacitor_side", BIAS, ("XCVTP",), "w", MIM),
    ("vtp_capacitor_side", BIAS, ("XCVTP",), "l", MIM),
    ("input_pair_width", OTA, ("XM1A", "XM1B"), "w", LVT),
    ("input_pair_length", OTA, ("XM1A", "XM1B"), "l", LVT),
    ("cascode_width", OTA, ("XM3A", "XM3B"), "w", NFET),
    ("cascode_length", OTA, ("XM3A", "XM3B"), "l", NFET),
    ("pfet_cascode_width", OTA, ("XM5A", "XM5B"), "w", PFET),
    ("pfet_cascode_length", OTA, ("XM5A", "XM5B"), "l", PFET),
    ("pfet_load_width", OTA, ("XM7A", "XM7B"), "w", PFET),
    ("bias_length", OTA, ("XM7A", "XM7B"), "l", PFET),
    ("tail_width", OTA, ("XM0",), "w", NFET),
    ("bias_length", OTA, ("XM0",), "l", NFET),
    ("tail_sense_length", OTA, ("XM2A", "XM2B"), "l", NFET),
    ("stage2_width", OTA, ("XM9A", "XM9B"), "w", NFET),
    ("stage2_length", OTA, ("XM9A", "XM9B"), "l", NFET),
    ("stage2_replica_width", OTA, ("XM9RA", "XM9RB"), "w", NFET),
    ("stage2_length", OTA, ("XM9RA", "XM9RB"), "l", NFET),
    ("replica_load_width", OTA, ("XM11R",), "w", PFET),
    ("replica_follower_width", OTA, ("XMLF",), "w", LVT),
    ("bias_nfet_width", OTA, ("XMLS",), "w", NFET),
    ("bias_length", OTA, ("XMLS",), "l", NFET),
    ("replica_capacitor_side", OTA, ("XCLR",), "w", MIM),
    ("replica_capacitor_side", OTA, ("XCLR",), "l", MIM),
    ("stage2_load_width", OTA, ("XM11A", "XM11B", "XM13A", "XM13B"), "w", PFET),
    ("bias_length", OTA, ("XM11R", "XM11A", "XM11B", "XM13A", "XM13B"), "l", PFET),
    ("stage1_reset_width", OTA, ("XMXR",), "w", LVT),
    ("switch_length", OTA, ("XMXR",), "l", LVT),
    ("miller_capacitor_side", OTA, ("XCCA", "XCCB"), "w", MIM),
    ("miller_capacitor_side", OTA, ("XCCA", "XCCB"), "l", MIM),
    ("resistor_width", OTA, ("XRZA", "XRZB"), "w", GENERIC_PO),
    ("nulling_resistor_length", OTA, ("XRZA", "XRZB"), "l", GENERIC_PO),
    ("sampling_unit_side", SAMPLER, SAMPLING_CAPACITORS, "w", MIM),
    ("sampling_unit_side", SAMPLER, SAMPLING_CAPACITORS, "l", MIM),
    ("input_switch_width", SAMPLER, ("XBOOTP", "XBOOTN"), "wmain", BOOTSTRAP_CELL),
    ("input_branch_width", SAMPLER, ("XBOOTP", "XBOOTN"), "wbranch", BOOTSTRAP_CELL),
    ("switch_length", BOOTSTRAP, ("XMS",), "l", NFET),
    ("top_plate_switch_width", SWITCHES, ("XMTP", "XMTN"), "w", LVT),
    ("switch_length", SWITCHES, ("XMTP", "XMTN"), "l", LVT),
    ("flip_switch_width", SWITCHES, ("XFLIPP", "XFLIPN"), "wmain", BOOTSTRAP_CELL),
    ("flip_branch_width", SWITCHES, ("XFLIPP", "XFLIPN"), "wbranch", BOOTSTRAP_CELL),
    ("reset_switch_width", SWITCHES, ("XMRN",), "w", LVT),
    ("switch_length", SWITCHES, ("XMRN",), "l", LVT),
    ("reset_pfet_width", SWITCHES, ("XMRP",), "w", PFET_LVT),
    ("pfet_lvt_length", SWITCHES, ("XMRP",), "l", PFET_LVT),
    ("cmfb_capacitor_side", CMFB, ("XCSP", "XCSN", "XCRP", "XCRN"), "w", MIM),
    ("cmfb_capacitor_side", CMFB, ("XCSP", "XCSN", "XCRP", "XCRN"), "l", MIM),
    ("cmfb_switch_width", CMFB, CMFB_NFET_SWITCHES, "w", LVT),
    ("switch_length", CMFB, CMFB_NFET_SWITCHES + CMFB_GATE_NFETS, "l", LVT),
    ("pfet_lvt_length", CMFB, CMFB_GATE_PFETS, "l", PFET_LVT),
    ("trim_resistor_width", TRIMDAC, ("XRU",), "w", HIGH_PO),
    ("trim_resistor_length", TRIMDAC, ("XRU",), "l", HIGH_PO),
    ("reference_capacitor_side", TRIMDAC, ("XCGR",), "w", MIM),
    ("reference_capacitor_side", TRIMDAC, ("XCGR",), "l", MIM),
]

TEXT_COLUMNS = {"corner", "device", "unit"}
TABLE_COLUMNS = {
    "saturation.csv": ["corner", "temp_c", "device", "l_um", "vds", "vsb", "vgs", "id_per_w", "gm_id",
                       "gm_gds", "ft_hz", "vdsat", "vth", "cgg_per_w"],
    "triode.csv": ["corner", "temp_c", "device", "l_um", "vgs", "vsb", "ron_w", "cgg_per_w", "cjd_per_w"],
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


def triode_point(triode, corner, device, vgs, vsb, temperature=SWITCH_TEMPERATURE):
    """Bilinear interpolation of conductance per um and Cgg per um at (Vgs, Vsb).

    For a pfet, Vgs is Vsg and Vsb is the body above the source."""
    def build():
        rows = select(triode, corner=corner, device=device, temp_c=float(temperature))
        return (sorted({row["vgs"] for row in rows}), sorted({row["vsb"] for row in rows}),
                {(row["vgs"], row["vsb"]): row for row in rows})

    gates, bodies, grid = memo(triode, ("grid", corner, device, float(temperature)), build)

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


def resistor_fit(passives, device, width, corner="tt", temperature=27.0):
    rows = select(passives, device=device, w_um=float(width), corner=corner, temp_c=float(temperature))
    lengths = [row["l_um"] for row in rows]
    values = [row["value"] for row in rows]
    count = len(rows)
    if count < 2:
        raise SizingError(f"need two lengths of {device} w={width:g} to fit")
    mean_length = sum(lengths) / count
    mean_value = sum(values) / count
    slope = (sum((x - mean_length) * (y - mean_value) for x, y in zip(lengths, values))
             / sum((x - mean_length) ** 2 for x in lengths))
    return mean_value - slope * mean_length, slope


def resistor_length(passives, device, width, resistance, corner="tt", temperature=27.0):
    offset, slope = resistor_fit(passives, device, width, corner, temperature)
    length = (resistance - offset) / slope
    if length <= 0:
        raise SizingError(f"{resistance:g} ohm is below the end resistance of {device} ({offset:g} ohm)")
    return length


def resistor_value(passives, device, width, length, corner="tt", temperature=27.0):
    offset, slope = resistor_fit(passives, device, width, corner, temperature)
    return offset + slope * length


def mim_fit(passives, corner="tt", temperature=27.0):
    """Area and edge terms of a square MIM, C = a*s^2 + b*s, by least squares."""
    rows = select(passives, device="cap_mim_m3_1", corner=corner, temp_c=float(temperature))
    if len(rows) < 2:
        raise SizingError("need two MIM sizes to fit")
    sides = [row["w_um"] for row in rows]
    values = [row["value"] for row in rows]
    s4 = sum(s ** 4 for s in sides)
    s3 = sum(s ** 3 for s in sides)
    s2 = sum(s ** 2 for s in sides)
    c2 = sum(s ** 2 * c for s, c in zip(sides, values))
    c1 = sum(s * c for s, c in zip(sides, values))
    determinant = s4 * s2 - s3 * s3
    if determinant == 0:
        raise SizingError("MIM sides do not span a fit")
    area = (c2 * s2 - c1 * s3) / determinant
    edge = (s4 * c1 - s3 * c2) / determinant
    if area <= 0:
        raise SizingError("MIM fit has no positive area term")
    return area, edge


def mim_side(passives, capacitance, corner="tt", temperature=27.0):
    area, edge = mim_fit(passives, corner, temperature)
    return (-edge + math.sqrt(edge * edge + 4 * area * capacitance)) / (2 * area)


def mim_value(passives, side, corner="tt", temperature=27.0):
    area, edge = mim_fit(passives, corner, temperature)
    return area * side * side + edge * side


# Compute figures

def round_up(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def round_down(value, step):
    return round(math.floor(value / step + 1e-9) * step, 6)


def round_near(value, step):
    return round(round(value / step) * step, 6)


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


def thermal_energy(temperature):
    return BOLTZMANN * (temperature + 273.15)


def sampled_noise(beta, sampling, temperature):
    """Differential sampled kT/C referred to the input, as the noise bench adds it."""
    return 2 * thermal_energy(temperature) / (beta * sampling)


def stage1_noise(beta, miller, excess, temperature):
    """Differential stage 1 noise of the closed loop, 2kT*nf/(beta*Cc).

    The pair's in-band density 8kT*nf/gm1 reaches the outputs as 1/beta^2 over the noise bandwidth
    beta*gm1/(4*Cc), so gm1 cancels and Cc alone sets this term."""
    return 2 * thermal_energy(temperature) * excess / (beta * miller)


def stage2_noise(load, excess, temperature):
    """Differential stage 2 noise at the outputs, 2kT*n2/C_L."""
    return 2 * thermal_energy(temperature) * excess / load


def nulling_noise(load, stage2_transconductance, resistance, temperature):
    """Differential nulling resistor noise at the outputs, 2kT*gm2*RZ/C_L.

    Above the loop bandwidth the Cc branch carries almost no current, so the resistor's noise sits on X1 and
    stage 2 passes it to the output through gm2/(gm2 + s*C_L)."""
    return 2 * thermal_energy(temperature) * stage2_transconductance * resistance / load


def slew_rates(tail_current, stage2_current, miller, load):
    """Differential slew of each stage. The rising output has only the fixed load current for C_L and Cc."""
    return tail_current / miller, 2 * stage2_current / (load + miller)


def switch_ron(triode, device, vgs, vsb, width, corner="ss", temperature=SWITCH_TEMPERATURE):
    return 1.0 / (triode_point(triode, corner, device, vgs, vsb, temperature)["conductance"] * width)


def gate_ron(triode, nfet_width, pfet_width, level, vdd, corner="ss", temperature=SWITCH_TEMPERATURE):
    """Ron of an lvt transmission gate passing level, nfet body at VSS and pfet body at VDD."""
    conductance = nfet_width * triode_point(triode, corner, "nfet_01v8_lvt", vdd - level, level,
                                            temperature)["conductance"]
    if pfet_width > 0:
        conductance += pfet_width * triode_point(triode, corner, "pfet_01v8_lvt", level, vdd - level,
                                                 temperature)["conductance"]
    return 1.0 / conductance


def level_grid(low, high, step=LEVEL_STEP):
    if not low < high:
        raise SizingError(f"empty level range {low:g} to {high:g} V")
    count = math.ceil((high - low) / step - 1e-9)
    return [round(low + index * (high - low) / count, 6) for index in range(count + 1)]


def gate_worst(triode, nfet_width, pfet_width, low, high, vdd, corner="ss", temperature=SWITCH_TEMPERATURE):
    """Level and Ron where a transmission gate is weakest between low and high."""
    return worst_over(lambda level: gate_ron(triode, nfet_width, pfet_width, level, vdd, corner, temperature),
                      level_grid(low, high))


def track_limit(time, error, sampling, series):
    """Largest top-plate Ron that settles a step to error in time, with series Ron and Cs per side."""
    limit = time / (sampling * math.log(1 / error)) - series
    if limit <= 0:
        raise SizingError(f"{series:.0f} ohm in series already leaves no track time for {error:g}")
    return limit


def track_error(time, resistance, sampling):
    return math.exp(-time / (resistance * sampling))


def constant_gm_resistance(saturation, current, unit_width, ratio, length, corner="tt"):
    """Source resistor of the wide device, (Vgs1 - Vgs2)/I, with the wide device's body effect."""
    vds = vds_sets(saturation, corner, "nfet_01v8")[-1]
    unit = operating_point(saturation, corner, "nfet_01v8", length, vds, id_per_w=current / unit_width)
    resistance = 0.0
    for _ in range(50):
        wide = operating_point(saturation, corner, "nfet_01v8", length, vds,
                               id_per_w=current / (ratio * unit_width), vsb=current * resistance)
        updated = (unit["vgs"] - wide["vgs"]) / current
        if abs(updated - resistance) < 1e-3:
            return updated
        resistance = updated
    raise SizingError("constant-gm resistor did not converge")


def trim_step(passives, measured_step, length):
    """Step at a unit resistor length, scaled from a step measured at MEASURED_TRIM_LENGTH by 1/R."""
    measured = resistor_value(passives, "res_high_po", TRIM_RESISTOR_WIDTH, MEASURED_TRIM_LENGTH)
    return measured_step * measured / resistor_value(passives, "res_high_po", TRIM_RESISTOR_WIDTH, length)


def trim_length(passives, measured_step, step):
    """Unit resistor length that turns a step measured at MEASURED_TRIM_LENGTH into step."""
    measured = resistor_value(passives, "res_high_po", TRIM_RESISTOR_WIDTH, MEASURED_TRIM_LENGTH)
    return resistor_length(passives, "res_high_po", TRIM_RESISTOR_WIDTH, measured * measured_step / step)


# Print and record

class Report:
    def __init__(self):
        self.quantities = {}
        self.checks = []
        print(f"{'quantity':<34} {'value':>10}  {'unit':<7} reason", flush=True)
        print("-" * 100, flush=True)

    def section(self, title):
        print(f"\n[{title}]", flush=True)

    def add(self, key, value, unit, reason):
        if isinstance(value, float) and not math.isfinite(value):
            raise SizingError(f"{key} is not finite")
        if key in self.quantities:
            raise SizingError(f"{key} is computed twice")
        if not reason:
            raise SizingError(f"{key} has no reason")
        self.quantities[key] = {"value": value, "unit": unit, "reason": reason}
        shown = f"{value:.4g}" if isinstance(value, float) else str(value)
        print(f"{key:<34} {shown:>10}  {unit:<7} {reason}", flush=True)
        return value

    def check(self, name, value, limit, passed, unit):
        if not math.isfinite(value):
            raise SizingError(f"check {name} is not finite")
        self.checks.append({"name": name, "value": value, "limit": limit, "unit": unit, "pass": bool(passed)})
        if not passed:
            print(f"MISS {name}: {value:.4g} {unit}, limit {limit} {unit}", flush=True)


def tail_level(saturation, corner, density):
    """Source of the input pair below VTP, with the pair's own body effect."""
    vds = vds_sets(saturation, corner, "nfet_01v8_lvt")[0]
    source = 0.3
    for _ in range(50):
        point = operating_point(saturation, corner, "nfet_01v8_lvt", INPUT_LENGTH, vds, id_per_w=density,
                                vsb=max(source, 0.0))
        updated = TOP_PLATE_LEVEL - point["vgs"]
        if abs(updated - source) < 1e-6:
            return updated, point
        source = updated
    raise SizingError("input pair source did not converge")


def stack(saturation, corner, vdd, design):
    """Stage 1 stack as (name, Vds, Vdsat), the spare voltage of each segment split evenly."""
    low_vds = vds_sets(saturation, corner, "nfet_01v8")[0]
    high_vds = vds_sets(saturation, corner, "nfet_01v8")[-1]

    def vdsat(device, length, density, vsb=0.0):
        return operating_point(saturation, corner, device, length, low_vds, id_per_w=density, vsb=vsb)["vdsat"]

    tail, pair = tail_level(saturation, corner, design["input_density"])
    output = operating_point(saturation, corner, "nfet_01v8", STAGE2_LENGTH, high_vds,
                             id_per_w=design["stage2_density"])["vgs"]
    cascode_guess = (tail + output) / 2
    cascode = vdsat("nfet_01v8", CASCODE_LENGTH, design["cascode_density"], vsb=cascode_guess)
    lower_spare = (output - tail - pair["vdsat"] - cascode) / 2
    middle = tail + pair["vdsat"] + lower_spare
    pfet_cascode = vdsat("pfet_01v8", PFET_CASCODE_LENGTH, design["pfet_cascode_density"])
    load = vdsat("pfet_01v8", BIAS_LENGTH, design["load_density"])
    upper_spare = (vdd - output - pfet_cascode - load) / 2
    return {
        "tail": tail, "output": output, "middle": middle, "pair": pair,
        "devices": [
            ("tail XM0", tail, vdsat("nfet_01v8", BIAS_LENGTH, design["tail_density"])),
            ("tail sense XM2", tail, vdsat("nfet_01v8", TAIL_SENSE_LENGTH, design["sense_density"])),
            ("input XM1", pair["vdsat"] + lower_spare, pair["vdsat"]),
            ("cascode XM3", cascode + lower_spare, cascode),
            ("pfet cascode XM5", pfet_cascode + upper_spare, pfet_cascode),
            ("pfet load XM7", load + upper_spare, load),
        ],
    }


def size(tables, report):
    saturation = load_table(tables / "saturation.csv", TABLE_COLUMNS["saturation.csv"])
    triode = load_table(tables / "triode.csv", TABLE_COLUMNS["triode.csv"])
    passives = load_table(tables / "passives.csv", TABLE_COLUMNS["passives.csv"])
    high = vds_sets(saturation, "tt", "nfet_01v8")[-1]
    low = vds_sets(saturation, "tt", "nfet_01v8")[0]
    design = {}

    # size bias mirrors
    report.section("bias")
    nfet = operating_point(saturation, "tt", "nfet_01v8", BIAS_LENGTH, high, gm_id=NFET_MIRROR_GM_ID)
    raw = BIAS_CURRENT / nfet["id_per_w"]
    unit = report.add("bias_nfet_width", round_near(raw, WIDTH_STEP), "um",
                      f"{BIAS_CURRENT * 1e6:g} uA at gm/ID {NFET_MIRROR_GM_ID:g}, {raw:.2f} um")
    report.add("bias_length", BIAS_LENGTH, "um", "every mirror, and the loads and tail they feed")
    report.add("bias_wide_width", BIAS_RATIO * unit, "um", f"{BIAS_RATIO} units, constant-gm ratio")
    pfet = operating_point(saturation, "tt", "pfet_01v8", BIAS_LENGTH, high, gm_id=PFET_MIRROR_GM_ID)
    raw = BIAS_CURRENT / pfet["id_per_w"]
    pfet_unit = report.add("bias_pfet_width", round_near(raw, WIDTH_STEP), "um",
                           f"{BIAS_CURRENT * 1e6:g} uA at gm/ID {PFET_MIRROR_GM_ID:g}, {raw:.2f} um")
    report.add("trim_bias_pfet_width", TRIM_BIAS_FRACTION * pfet_unit, "um",
               f"{TRIM_BIAS_FRACTION * BIAS_CURRENT * 1e6:g} uA VBT branch")
    report.add("trim_bias_nfet_width", TRIM_BIAS_FRACTION * unit, "um", "VBT diode at the mirror density")
    resistance = constant_gm_resistance(saturation, BIAS_CURRENT, unit, BIAS_RATIO, BIAS_LENGTH)
    report.add("bias_resistance", resistance / 1e3, "kohm", f"(Vgs1 - Vgs{BIAS_RATIO})/I with body effect")
    report.add("resistor_width", RESISTOR_WIDTH, "um", "res_high_po and res_generic_po")
    raw = resistor_length(passives, "res_high_po", RESISTOR_WIDTH, resistance)
    report.add("bias_resistor_length", round_near(raw, RESISTOR_LENGTH_STEP), "um",
               f"kit R(l) at tt, {raw:.2f} um")
    for key, drop, where in (("vtp_resistor_length", LEVEL_DROP_HEADROOM, "VTP below the pair replica"),
                             ("vbcp_resistor_length", LEVEL_DROP_HEADROOM, "VBCP below the pfet diode"),
                             ("vbcn_resistor_length", LEVEL_DROP_CASCODE, "VBCN above the cascode replica")):
        raw = resistor_length(passives, "res_high_po", RESISTOR_WIDTH, drop / BIAS_CURRENT)
        report.add(key, round_near(raw, RESISTOR_LENGTH_STEP), "um",
                   f"{drop:g} V at {BIAS_CURRENT * 1e6:g} uA, {where}, {raw:.2f} um")
    side = mim_side(passives, VTP_CAPACITOR)
    report.add("vtp_capacitor_side", round_near(side, SIDE_STEP), "um",
               f"square MIM for {VTP_CAPACITOR * 1e12:g} pF")

    # size stage 1 around the 6x current
    report.section("stage 1")
    pair_current = LOAD_RATIO * BIAS_CURRENT
    report.add("pair_current", pair_current * 1e6, "uA", f"{LOAD_RATIO} bias branches a side")
    report.add("pfet_load_width", LOAD_RATIO * pfet_unit, "um", f"{LOAD_RATIO} x the VBP diode")
    report.add("tail_width", LOAD_RATIO * unit, "um", f"fixed half of the tail, {LOAD_RATIO} x the VBN diode")
    width = round_near(INPUT_AREA / INPUT_LENGTH, WIDTH_STEP)
    report.add("input_pair_width", width, "um", f"W*L = {INPUT_AREA:g} um^2")
    report.add("input_pair_length", INPUT_LENGTH, "um", "nfet_01v8_lvt, so the tail keeps headroom under VTP")
    design["input_density"] = pair_current / width
    tail, pair = tail_level(saturation, "tt", design["input_density"])
    gm1 = pair["gm_id"] * pair_current
    report.add("input_pair_gm_id", pair["gm_id"], "1/V", f"tt, source at {tail:.3f} V")
    report.add("input_transconductance", gm1 * 1e3, "mS", "gm/ID x ID at tt")
    sigma = MISMATCH_AVT_LVT / math.sqrt(width * INPUT_LENGTH)
    report.add("input_offset_sigma", sigma * 1e3, "mV", f"AVT/sqrt(W*L), AVT {MISMATCH_AVT_LVT * 1e3:g} mV*um")
    cin = width * pair["cgg_per_w"]
    report.add("input_capacitance", cin * 1e12, "pF", "pair Cgg at tt")
    report.add("pair_replica_width", round_near(width * BIAS_CURRENT / pair_current, WIDTH_STEP), "um",
               "VTP diode at the pair's density")
    report.add("cascode_length", CASCODE_LENGTH, "um", "cascode pole well above the loop's crossover")

    # take a first cascode density without body effect, for the stack's midpoint below
    cascode = operating_point(saturation, "tt", "nfet_01v8", CASCODE_LENGTH, low, gm_id=CASCODE_GM_ID, vsb=0.0)
    design["cascode_density"] = cascode["id_per_w"]
    report.add("pfet_cascode_width", LOAD_RATIO * pfet_unit, "um", "as wide as the load XM7")
    report.add("pfet_cascode_length", PFET_CASCODE_LENGTH, "um", "half the load's length")
    design["pfet_cascode_density"] = pair_current / (LOAD_RATIO * pfet_unit)
    design["load_density"] = design["pfet_cascode_density"]
    design["tail_density"] = BIAS_CURRENT / unit

    # size stage 2
    report.section("stage 2")
    stage2_current = STAGE2_RATIO * BIAS_CURRENT
    report.add("stage2_current", stage2_current * 1e6, "uA", f"{STAGE2_RATIO} bias branches a side")
    stage2 = operating_point(saturation, "tt", "nfet_01v8", STAGE2_LENGTH, high, gm_id=STAGE2_GM_ID)
    raw = stage2_current / stage2["id_per_w"]
    stage2_width = report.add("stage2_width", round_near(raw, WIDTH_STEP), "um",
                              f"gm/ID {STAGE2_GM_ID:g}, {raw:.2f} um")
    report.add("stage2_length", STAGE2_LENGTH, "um", "above minimum for its own gain")

    # size the stage 2 loads at their gm/ID
    diode_current = 2 * STAGE2_REPLICA_FRACTION * stage2_current
    diode = operating_point(saturation, "tt", "pfet_01v8", BIAS_LENGTH, high, gm_id=STAGE2_LOAD_GM_ID)
    raw = diode_current / diode["id_per_w"]
    diode_width = round_near(raw, WIDTH_STEP)
    stage2_load_width = report.add("stage2_load_width", diode_width * stage2_current / 2 / diode_current, "um",
                                   f"two halves, each carrying half of stage 2, at gm/ID {STAGE2_LOAD_GM_ID:g}")
    design["vbcm_density"] = diode_current / diode_width
    design["stage2_density"] = stage2_current / stage2_width
    stage2 = operating_point(saturation, "tt", "nfet_01v8", STAGE2_LENGTH, high, id_per_w=design["stage2_density"])
    gm2 = stage2["gm_id"] * stage2_current
    report.add("stage2_transconductance", gm2 * 1e3, "mS", "at the drawn width")
    report.add("stage1_output_level", stage2["vgs"], "V", "X1, the Vgs that gives stage 2 its current")

    # size tail sense halves as replicas of stage 2
    sense_current = (2 * pair_current - LOAD_RATIO * BIAS_CURRENT) / 2
    sense_rows = curve(saturation, "tt", "nfet_01v8", TAIL_SENSE_LENGTH, low)
    sense = interpolate(sense_rows, "vgs", stage2["vgs"])
    design["sense_density"] = sense["id_per_w"]
    report.add("tail_sense_current", sense_current * 1e6, "uA", "each half, the tail less its fixed half")
    report.add("tail_sense_width", round_near(sense_current / sense["id_per_w"], 0.1), "um",
               f"at X1 with Vds {low:g} V against the stage 2 Vds {high:g} V")
    report.add("tail_sense_length", TAIL_SENSE_LENGTH, "um", "stage 2 length")

    # scale the VBCM replicas within the stage 2 model bin, the density estimate beside them
    replica_current = STAGE2_REPLICA_FRACTION * stage2_current
    raw = replica_current / sense["id_per_w"]
    report.add("stage2_replica_width", round_near(STAGE2_REPLICA_RATIO * stage2_width, 0.1), "um",
               f"{STAGE2_REPLICA_RATIO:.3g} of stage 2 in its model bin, against {raw:.2f} um for {replica_current * 1e6:g} uA "
               f"at X1 with Vds {low:g} V")

    # scale the replica loads to both load halves, and the follower that holds R at the output level
    replica_width = report.quantities["stage2_replica_width"]["value"]
    raw = 2 * stage2_load_width * 2 * replica_width / stage2_width
    report.add("replica_load_width", round_near(REPLICA_LOAD_TRIM * raw, 0.1), "um",
               f"XM11 and XM13 of one side scaled to the two replica nfets, {raw:g} um, less the trim")
    report.add("replica_follower_width", REPLICA_FOLLOWER_WIDTH, "um", "lvt follower on one bias branch from XMLS")
    report.add("replica_capacitor_side", round_near(mim_side(passives, REPLICA_CAPACITOR), SIDE_STEP), "um",
               f"{REPLICA_CAPACITOR * 1e12:g} pF on R")

    # size the nfet cascode at the stack's midpoint
    middle = stack(saturation, "tt", NOMINAL_VDD, design)["middle"]
    cascode = operating_point(saturation, "tt", "nfet_01v8", CASCODE_LENGTH, low, gm_id=CASCODE_GM_ID, vsb=middle)
    raw = pair_current / cascode["id_per_w"]
    cascode_width = report.add("cascode_width", round_near(raw, WIDTH_STEP), "um",
                               f"gm/ID {CASCODE_GM_ID:g}, source at {middle:.2f} V, {raw:.2f} um")
    design["cascode_density"] = pair_current / cascode_width
    report.add("cascode_replica_width", round_near(cascode_width * BIAS_CURRENT / pair_current, 0.1), "um",
               "VBCN diode at the cascode's density")

    # place the compensation
    report.section("compensation and loop")
    sampling = SAMPLING_UNITS * SAMPLING_UNIT
    beta = sampling / (sampling + cin + TOP_PLATE_PARASITIC)
    report.add("feedback_factor", beta, "", "Cs/(Cs + Cin + Ctop) in hold")
    series = sampling * (cin + TOP_PLATE_PARASITIC) / (sampling + cin + TOP_PLATE_PARASITIC)
    load = OUTPUT_LOAD + series + SENSE_CAPACITANCE
    report.add("output_load", load * 1e12, "pF", "1 pF + Cs in series with Cin + Ctop + sense")
    report.add("miller_capacitance", MILLER_CAPACITANCE * 1e12, "pF", "noise bench at 85 C, every corner")
    side = report.add("miller_capacitor_side", round_near(mim_side(passives, MILLER_CAPACITANCE), SIDE_STEP), "um",
                      "square MIM")
    report.add("miller_capacitor_drawn", mim_value(passives, side) * 1e12, "pF", "kit value at the rounded side")
    bandwidth = beta * gm1 / (2 * math.pi * MILLER_CAPACITANCE)
    report.add("closed_loop_bandwidth", bandwidth / 1e6, "MHz", "beta*gm1/(2*pi*Cc), tt")
    report.check("closed_loop_bandwidth", bandwidth / 1e6, CLOSED_LOOP_BANDWIDTH / 1e6,
                 bandwidth >= CLOSED_LOOP_BANDWIDTH, "MHz")
    pole = gm2 / (2 * math.pi * load)
    report.add("second_pole", pole / 1e6, "MHz", "gm2/(2*pi*C_L)")
    report.add("pole_ratio", pole / bandwidth, "", "second pole over beta*GBW")
    report.check("pole_ratio", pole / bandwidth, POLE_RATIO_MIN, pole / bandwidth >= POLE_RATIO_MIN, "")
    nulling = (1 + load / MILLER_CAPACITANCE) / gm2
    report.add("nulling_resistance", nulling, "ohm", "(1 + C_L/Cc)/gm2, zero on the second pole")
    raw = resistor_length(passives, NULLING_RESISTOR_DEVICE, RESISTOR_WIDTH, nulling)
    nulling_length = report.add("nulling_resistor_length", round_near(raw, RESISTOR_LENGTH_STEP), "um",
                                f"{NULLING_RESISTOR_DEVICE}, {raw:.2f} um")
    nulling_drawn = report.add("nulling_resistor_drawn", resistor_value(passives, NULLING_RESISTOR_DEVICE,
                                                                        RESISTOR_WIDTH, nulling_length),
                               "ohm", f"kit value at the rounded length, 1/gm2 is {1 / gm2:.0f} ohm")

    # estimate ss 85 C bandwidth, gm tracking the bias resistor
    bias_length = report.quantities["bias_resistor_length"]["value"]
    hot = resistor_value(passives, "res_high_po", RESISTOR_WIDTH, bias_length) \
        / resistor_value(passives, "res_high_po", RESISTOR_WIDTH, bias_length, "hh", 85.0)
    hot_bandwidth = bandwidth * hot
    report.add("closed_loop_bandwidth_hot", hot_bandwidth / 1e6, "MHz", "ss 85 C, gm scaled by R(tt)/R(hh 85 C)")
    report.check("closed_loop_bandwidth_hot", hot_bandwidth / 1e6, HOT_BANDWIDTH_MIN / 1e6,
                 hot_bandwidth >= HOT_BANDWIDTH_MIN, "MHz")

    # estimate DC gain
    def conductance(point, current):
        return point["gm_id"] * current / point["gm_gds"]

    load_point = operating_point(saturation, "tt", "pfet_01v8", BIAS_LENGTH, low, id_per_w=design["load_density"])
    pcascode_point = operating_point(saturation, "tt", "pfet_01v8", PFET_CASCODE_LENGTH, low,
                                     id_per_w=design["pfet_cascode_density"])
    down = conductance(pair, pair_current) * conductance(cascode, pair_current) / (cascode["gm_id"] * pair_current)
    up = conductance(load_point, pair_current) * conductance(pcascode_point, pair_current) \
        / (pcascode_point["gm_id"] * pair_current)
    stage2_load = operating_point(saturation, "tt", "pfet_01v8", BIAS_LENGTH, high, id_per_w=design["vbcm_density"])
    gain = gm1 / (down + up) * gm2 / (conductance(stage2, stage2_current) + conductance(stage2_load, stage2_current))
    report.add("dc_gain", 20 * math.log10(gain), "dB", "tt, cascoded stage 1 times stage 2")

    # check slew
    slew1, slew2 = slew_rates(2 * pair_current, stage2_current, MILLER_CAPACITANCE, load)
    report.add("slew_stage1", slew1 / 1e6, "V/us", "tail current/Cc, differential")
    report.add("slew_stage2", slew2 / 1e6, "V/us", "2 x load current/(C_L + Cc), differential")
    report.check("slew_stage1", slew1 / 1e6, SLEW_MIN / 1e6, slew1 >= SLEW_MIN, "V/us")
    report.check("slew_stage2", slew2 / 1e6, SLEW_MIN / 1e6, slew2 >= SLEW_MIN, "V/us")

    # check noise at 85 C
    report.section("noise at 85 C")
    report.add("sampling_unit_side", round_near(mim_side(passives, SAMPLING_UNIT), SIDE_STEP), "um",
               f"{SAMPLING_UNIT * 1e15:g} fF unit, {SAMPLING_UNITS} a side")
    ktc = sampled_noise(beta, sampling, NOISE_TEMPERATURE)
    report.add("sampled_ktc_noise", math.sqrt(ktc) * 1e6, "uV", "2kT/(beta*Cs)")
    quantization = (FULL_SCALE / 2 ** RESOLUTION_BITS) ** 2 / 12
    report.check("sampled_ktc_noise", math.sqrt(ktc) * 1e6, f"{math.sqrt(quantization) * 1e6:.0f}",
                 ktc <= quantization, "uV")
    excess1 = 1 + load_point["gm_id"] / pair["gm_id"]
    excess2 = 1 + stage2_load["gm_id"] / stage2["gm_id"]
    noise1 = stage1_noise(beta, MILLER_CAPACITANCE, excess1, NOISE_TEMPERATURE)
    noise2 = stage2_noise(load, excess2, NOISE_TEMPERATURE)
    noise3 = nulling_noise(load, gm2, nulling_drawn, NOISE_TEMPERATURE)
    report.add("stage1_noise", math.sqrt(noise1) * 1e6, "uV", f"2kT*nf/(beta*Cc), nf = 1 + gm7/gm1 = {excess1:.2f}")
    report.add("stage2_noise", math.sqrt(noise2) * 1e6, "uV", f"2kT*n2/C_L, n2 = 1 + gm11/gm9 = {excess2:.2f}")
    report.add("nulling_noise", math.sqrt(noise3) * 1e6, "uV", f"2kT*gm2*RZ/C_L, gm2*RZ = {gm2 * nulling_drawn:.2f}")
    total = ktc + noise1 + noise2 + noise3
    ratio = 10 * math.log10(FULL_SCALE_POWER / total)
    report.add("snr_estimate", ratio, "dB",
               f"thermal only, no 1/f noise, the noise bench gave {MEASURED_SNR:g} dB at tt 85 C")
    report.check("snr_estimate", ratio, SNR_MIN, ratio >= SNR_MIN, "dB")

    # check the stage 1 stack at ss 0 C
    report.section("stage 1 stack")
    levels = stack(saturation, "ss", SWITCH_VDD, design)
    print(f"ss 0 C, {SWITCH_VDD:g} V, VTP {TOP_PLATE_LEVEL:g} V, tail {levels['tail']:.3f} V, "
          f"X1 {levels['output']:.3f} V", flush=True)
    print(f"    {'device':<18} {'Vds':>7} {'Vdsat':>7} {'margin':>7}", flush=True)
    for name, vds, vdsat in levels["devices"]:
        margin = vds - vdsat
        flag = "" if margin >= HEADROOM_MARGIN else "   MISS"
        print(f"    {name:<18} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}{flag}", flush=True)
        report.check(f"headroom {name}", margin * 1e3, HEADROOM_MARGIN * 1e3, margin >= HEADROOM_MARGIN, "mV")

    design["stage1_output_ss"] = levels["output"]
    switches(saturation, triode, passives, report, design, load)
    trim(passives, report, sigma)


def switches(saturation, triode, passives, report, design, load):
    vdd = SWITCH_VDD
    report.section("switches")
    report.add("switch_length", SWITCH_LENGTH, "um", "minimum, least Ron per gate capacitance")
    report.add("pfet_lvt_length", PFET_LVT_LENGTH, "um", "kit minimum for pfet_01v8_lvt")

    # size bootstrapped switches, body at the source
    boosted = BOOTSTRAP_VGS_FRACTION * vdd
    rons = []
    widths = {}
    for key, target, name in (("input", INPUT_SWITCH_RON, "input XBOOTP/N"),
                              ("flip", FLIP_SWITCH_RON, "flip XFLIPP/N")):
        raw = 1.0 / (triode_point(triode, "ss", "nfet_01v8", boosted, 0.0)["conductance"] * target)
        width = report.add(f"{key}_switch_width", round_up(raw, SWITCH_WIDTH_STEP), "um",
                           f"Ron <= {target:g} ohm at Vgs {boosted:.2f} V, {raw:.2f} um")
        branch = report.add(f"{key}_branch_width", round_near(BOOST_BRANCH_RATIO * width, BRANCH_STEP), "um",
                            f"{BOOST_BRANCH_RATIO:g} x the main switch")
        gate = triode_point(triode, "ss", "nfet_01v8", boosted, 0.0)["cgg_per_w"] * (width + branch)
        boost = gate * BOOTSTRAP_VGS_FRACTION / (1 - BOOTSTRAP_VGS_FRACTION)
        report.add(f"{key}_boost_side_min", round_near(mim_side(passives, boost), SIDE_STEP), "um",
                   f"{boost * 1e15:.0f} fF against {gate * 1e15:.0f} fF of gate alone, no wiring or junctions")
        widths[key] = width
        rons.append((name, f"{width:g}", boosted, 0.0, switch_ron(triode, "nfet_01v8", boosted, 0.0, width), target))

    # size top-plate switches on the track budget, body at VTP
    side = report.quantities["sampling_unit_side"]["value"]
    levels = {SWITCH_TEMPERATURE: TOP_PLATE_LEVEL, HOT_TEMPERATURE: HOT_TOP_PLATE_LEVEL}

    def budget(temperature):
        # Both sides settle in series through VTP, so one side's source, input switch and top-plate switch
        # with its own Cs set the differential time constant.
        sampling = SAMPLING_UNITS * mim_value(passives, side, "hh", temperature)
        series = SOURCE_RESISTANCE + switch_ron(triode, "nfet_01v8", boosted, 0.0, widths["input"],
                                                temperature=temperature)
        gate = vdd - levels[temperature]
        unit = switch_ron(triode, "nfet_01v8_lvt", gate, 0.0, 1.0, temperature=temperature)
        limit = track_limit(TRACK_TIME, TRACK_ERROR_MAX, sampling, series)
        return {"sampling": sampling, "series": series, "gate": gate, "unit": unit, "limit": limit}

    temperature, raw = worst_over(lambda point: budget(point)["unit"] / budget(point)["limit"], sorted(levels))
    worst = budget(temperature)
    report.add("top_plate_ron_limit", worst["limit"], "ohm",
               f"{TRACK_ERROR_MAX * 100:.4f} % in {TRACK_TIME * 1e9:g} ns at ss {temperature:g} C, with "
               f"{worst['series']:.0f} ohm of source and input switch and Cs {worst['sampling'] * 1e12:.2f} pF (hh)")
    report.add("top_plate_switch_width_min", round_up(raw, SWITCH_WIDTH_STEP), "um",
               f"Vgs {worst['gate']:.2f} V at ss {temperature:g} C, the weaker corner, {raw:.2f} um")
    width = report.add("top_plate_switch_width", TOP_PLATE_SWITCH_WIDTH, "um",
                       "function bench at ss_hot, checked against the budget below")
    error = track_error(TRACK_TIME, worst["series"] + worst["unit"] / width, worst["sampling"])
    report.add("track_error", error * 100, "%", f"left of a full-scale step at {width:g} um, ss {temperature:g} C")
    report.check("track_error", error * 100, f"{TRACK_ERROR_MAX * 100:.4f}", error <= TRACK_ERROR_MAX, "%")

    # check that the table is no kinder than the measured failure
    hot = budget(HOT_TEMPERATURE)
    predicted = track_error(TRACK_TIME, hot["series"] + hot["unit"] / MEASURED_TRACK_WIDTH, hot["sampling"])
    report.add("track_error_measured_width", predicted * 100, "%",
               f"table at {MEASURED_TRACK_WIDTH:g} um and ss 85 C, "
               f"the function bench at ss_hot measured {MEASURED_TRACK_ERROR * 100:g} %")
    report.check("track_error_measured_width", predicted * 100, f"{MEASURED_TRACK_ERROR * 100:g}",
                 predicted >= MEASURED_TRACK_ERROR, "%")
    cold = budget(SWITCH_TEMPERATURE)
    rons.append(("top plate XMTP/N", f"{width:g}", cold["gate"], 0.0, cold["unit"] / width, cold["limit"]))

    # size output reset, an nfet at VCM with a pfet for the outputs above it
    gate = vdd - COMMON_MODE
    raw = switch_ron(triode, "nfet_01v8_lvt", gate, COMMON_MODE, 1.0) / RESET_SWITCH_RON
    nfet = report.add("reset_switch_width", round_up(raw, SWITCH_WIDTH_STEP), "um",
                      f"nfet Ron <= {RESET_SWITCH_RON:g} ohm at {COMMON_MODE:g} V, {raw:.2f} um")
    pfet = report.add("reset_pfet_width", GATE_PFET_RATIO * nfet, "um", f"{GATE_PFET_RATIO:g} x the nfet")
    low = COMMON_MODE - FULL_SCALE / 4
    level, ron = gate_worst(triode, nfet, pfet, low, OUTPUT_HIGH_COLD, vdd)
    report.add("reset_weakest_level", level, "V", f"worst Ron of the gate from {low:g} to {OUTPUT_HIGH_COLD:g} V")
    rons.append(("output reset XMRN/XMRP", f"{nfet:g}/{pfet:g}", vdd - level, level, ron, RESET_SWITCH_RON))
    report.add("reset_time_constant", ron * load / 2 * 1e9, "ns", "worst Ron*C_L/2")

    # take stage 1 reset from the ss_cold benches
    measured_width, measured_residual = MEASURED_STAGE1_RESIDUAL
    width = report.add("stage1_reset_width", STAGE1_RESET_WIDTH, "um",
                       f"ss_cold benches, {measured_width:g} um left {measured_residual * 1e3:g} mV across X1A and X1B")
    report.add("stage1_reset_residual", measured_residual * measured_width / width * 1e3, "mV",
               "the measured residual scaled by Ron at the same imbalance current")
    level = design["stage1_output_ss"]
    rons.append(("stage 1 reset XMXR", f"{width:g}", vdd - level, level,
                 switch_ron(triode, "nfet_01v8_lvt", vdd - level, level, width), None))

    # size CMFB nfet switches at VBCM
    limit = TRACK_TIME / (CMFB_TIME_CONSTANTS * CMFB_CAPACITOR)
    report.add("cmfb_capacitor_side", round_near(mim_side(passives, CMFB_CAPACITOR), SIDE_STEP), "um",
               f"square MIM for {CMFB_CAPACITOR * 1e15:g} fF")
    diode_vds = vds_sets(saturation, "ss", "pfet_01v8")[-1]
    vbcm = vdd - operating_point(saturation, "ss", "pfet_01v8", BIAS_LENGTH, diode_vds,
                                 id_per_w=design["vbcm_density"])["vgs"]
    raw = switch_ron(triode, "nfet_01v8_lvt", vdd - vbcm, vbcm, 1.0) / limit
    width = report.add("cmfb_switch_width", max(LVT_WIDTH_MIN, round_up(raw, 0.01)), "um",
                       f"Ron <= {limit / 1e3:.0f} kohm at {vbcm:.2f} V needs {raw:.2f} um, "
                       f"lvt minimum {LVT_WIDTH_MIN:g}")
    rons.append(("CMFB XM2/XM4 at VBCM", f"{width:g}", vdd - vbcm, vbcm,
                 switch_ron(triode, "nfet_01v8_lvt", vdd - vbcm, vbcm, width), limit))

    # size the VCM and output-side gates from the same nfet, with a pfet for the levels above it
    pfet = report.add("cmfb_gate_pfet_width", GATE_PFET_RATIO * width, "um",
                      f"{GATE_PFET_RATIO:g} x the nfet, not placed, as XM1/XM6 and XM3/XM5 are drawn wider")
    shown = f"{width:g}/{pfet:g}"
    rons.append(("CMFB XM1/XM6 gate", shown, vdd - COMMON_MODE, COMMON_MODE,
                 gate_ron(triode, width, pfet, COMMON_MODE, vdd), limit))
    level, ron = gate_worst(triode, width, pfet, low, OUTPUT_HIGH_COLD, vdd)
    rons.append(("CMFB XM3/XM5 gate", shown, vdd - level, level, ron, limit))

    # print every switch
    print(f"\nRon at ss 0 C, {vdd:g} V, gates at their weakest level:", flush=True)
    print(f"    {'switch':<22} {'W um':>9} {'Vgs':>6} {'Vsb':>6} {'Ron ohm':>9} {'limit':>9}", flush=True)
    for name, shown_width, gate, body, ron, target in rons:
        shown = f"{target:9.0f}" if target is not None else f"{'none':>9}"
        flag = "" if target is None or ron <= target * (1 + 1e-9) else "   MISS"
        print(f"    {name:<22} {shown_width:>9} {gate:6.3f} {body:6.3f} {ron:9.0f} {shown}{flag}", flush=True)
        if target is not None:
            report.check(f"ron {name}", ron, f"{target:.0f}", ron <= target * (1 + 1e-9), "ohm")
    report.quantities["ron_ss_cold"] = {"value": {row[0]: row[4] for row in rons}, "unit": "ohm",
                                        "reason": "every switch at ss 0 C, a gate at its weakest level"}


def trim(passives, report, sigma):
    report.section("trim")
    smallest, largest = MEASURED_TRIM_STEPS
    measured = TRIM_CODES_PER_HALF * smallest
    verdict = "meets" if measured >= TRIM_RANGE_MIN else "below"
    report.add("trim_range_measured", measured * 1e3, "mV",
               f"smallest sample at l = {MEASURED_TRIM_LENGTH:g} um, {verdict} the {TRIM_RANGE_MIN * 1e3:g} mV row")

    # size the unit resistor so the smallest sample still spans the range
    step = TRIM_RANGE_MARGIN * TRIM_RANGE_MIN / TRIM_CODES_PER_HALF
    raw = trim_length(passives, smallest, step)
    # Round down, because a longer resistor gives a smaller step and so less range.
    length = report.add("trim_resistor_length", round_down(raw, RESISTOR_LENGTH_STEP), "um",
                        f"smallest step {step * 1e3:.3f} mV, scaled from l = {MEASURED_TRIM_LENGTH:g} um, {raw:.2f} um")
    report.add("trim_resistor_width", TRIM_RESISTOR_WIDTH, "um", "res_high_po")
    reference = COMMON_MODE / resistor_value(passives, "res_high_po", TRIM_RESISTOR_WIDTH, length)
    report.add("trim_reference_current", reference * 1e6, "uA", "VCM/R at tt")
    report.add("trim_unit_current", reference / TRIM_REFERENCE_UNITS * 1e9, "nA",
               f"over {TRIM_REFERENCE_UNITS} reference units")

    # check range and step over the measured spread
    low = trim_step(passives, smallest, length)
    high = trim_step(passives, largest, length)
    report.add("trim_step", low * 1e3, "mV", f"smallest sample at {length:g} um, largest {high * 1e3:.3f} mV")
    span = TRIM_CODES_PER_HALF * low
    report.add("trim_range", span * 1e3, "mV",
               f"{TRIM_CODES_PER_HALF:g} smallest steps, {span / sigma:.0f} offset sigmas")
    report.check("trim_range", span * 1e3, TRIM_RANGE_MIN * 1e3, span >= TRIM_RANGE_MIN, "mV")
    report.check("trim_step", high * 1e3, TRIM_STEP_MAX * 1e3, high <= TRIM_STEP_MAX, "mV")
    report.add("reference_capacitor_side", round_near(mim_side(passives, REFERENCE_CAPACITOR), SIDE_STEP), "um",
               f"square MIM for {REFERENCE_CAPACITOR * 1e12:g} pF")


def placement(quantities):
    netlist = {}
    for key, path, instances, parameter, model in PLACEMENT:
        if key not in quantities:
            raise SizingError(f"placement names {key}, which was not computed")
        for instance in instances:
            netlist[f"{path}:{instance}:{parameter}"] = {"value": quantities[key]["value"], "quantity": key,
                                                         "model": model}
    return netlist


# Checks known to miss, each also listed in signoff/pending. They are still printed
# as misses. A listed check that passes fails the run, so the list cannot go stale.
LISTED_MISSES = {
    "closed_loop_bandwidth": "first-order beta*gm1/(2*pi*Cc) with the 3.4 pF noise Cc is under the 130 MHz "
                             "first-cut target; the stability bench shows 148 MHz at tt",
    "slew_stage1": "320 uA of tail into 3.4 pF gives 94 V/us against the 100 V/us line; "
                   "the settling row holds at every corner",
    "trim_step": "the step spreads 16% over the corners, so a step that spans 15 mV at the smallest "
                 "corner is 1.205 mV at the largest, just over the 1.2 mV budget",
}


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
    print("\n[checks]", flush=True)
    for check in report.checks:
        status = "pass" if check["pass"] else "MISS"
        print(f"{status:<5} {check['name']:<34} {check['value']:>10.4g}  limit {check['limit']} {check['unit']}",
              flush=True)
    placed = {key for key, _, _, _, _ in PLACEMENT}
    loose = [key for key, entry in report.quantities.items() if entry["unit"] == "um" and key not in placed]
    print("\ncomputed but placed in no netlist: " + ", ".join(loose), flush=True)
    failed = [check["name"] for check in report.checks if not check["pass"]]
    print(f"\nwrote {args.out}: {len(netlist)} netlist values, "
          f"{len(report.checks) - len(failed)} checks passed, {len(failed)} missed", flush=True)
    unlisted = [name for name in failed if name not in LISTED_MISSES]
    stale = [name for name in LISTED_MISSES if name not in failed]
    for name in failed:
        if name in LISTED_MISSES:
            print(f"listed miss {name}: {LISTED_MISSES[name]}", flush=True)
    if unlisted:
        print("MISSED CHECKS: " + ", ".join(unlisted), flush=True)
    if stale:
        print("LISTED MISSES THAT NOW PASS (remove them): " + ", ".join(stale), flush=True)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
