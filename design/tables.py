#!/usr/bin/env python3
# Device tables for sizing

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "n"),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n"),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "p"),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p"),
}
LENGTHS = [0.15, 0.3, 0.5, 1.0, 2.0]
MINIMUM_LENGTHS = {"pfet_01v8_lvt": 0.35}
WIDTH = 5.0
VGS_STEP = 0.01
BODY_BIASES = {"nfet_01v8": [0.0, 0.3, 0.6], "nfet_01v8_lvt": [0.0, 0.3, 0.6], "pfet_01v8": [0.0, 0.3],
               "pfet_01v8_lvt": [0.0, 0.3]}

SWITCH_VDS = 0.01
SWITCH_VGS_STEP = 0.05
# Sweep Vsb up to the full supply, so a transmission gate can be read over its whole range.
SWITCH_VSB_MAX = 1.8
SWITCH_VSB_STEP = 0.1

RESISTOR_LENGTHS = [1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0]
# Resistor sets: result prefix, kit device, width
RESISTORS = [("rh", "res_high_po", 1.0), ("rn", "res_high_po", 0.35), ("rg", "res_generic_po", 1.0)]
MIM_SIDES = [5.0, 10.0, 20.0, 30.0]

# Corner decks: deck name, kit section (the corner column), temperatures, supply, sweeps
CORNERS = [
    {"name": "tt", "section": "tt", "temps": [27.0], "vdd": 1.8, "sweeps": ("saturation", "triode", "passives")},
    {"name": "ss", "section": "ss", "temps": [0.0], "vdd": 1.7, "sweeps": ("saturation", "triode", "passives")},
    {"name": "ss_hot", "section": "ss", "temps": [85.0], "vdd": 1.7, "sweeps": ("triode",)},
    {"name": "hh", "section": "hh", "temps": [0.0, 27.0, 85.0], "vdd": 1.8, "sweeps": ("passives",)},
]

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def mos_line(name, drain, gate, source, body, model, width, length):
    area = width * 0.29
    perimeter = 2.0 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def inner(instance, model, quantity):
    return f"@m.{instance.lower()}.m{model}[{quantity}]"


def device_lengths(device):
    minimum = MINIMUM_LENGTHS.get(device, LENGTHS[0])
    return sorted({minimum} | {length for length in LENGTHS if length >= minimum})


def switch_length(device):
    return MINIMUM_LENGTHS.get(device, LENGTHS[0])


def saturation_points(vdd):
    points = []
    for device, (model, polarity) in DEVICES.items():
        for length in device_lengths(device):
            for vds in (0.3, round(vdd / 2, 3)):
                for vsb in BODY_BIASES.get(device, [0.0]):
                    points.append({"device": device, "model": model, "polarity": polarity,
                                   "l_um": length, "vds": vds, "vsb": vsb})
    for index, point in enumerate(points):
        point["instance"] = f"XS{index}"
    return points


def switch_points():
    points = []
    for index, (device, (model, polarity)) in enumerate(DEVICES.items()):
        points.append({"device": device, "model": model, "polarity": polarity,
                       "length": switch_length(device), "instance": f"XT{index}"})
    return points


def saturation_netlist(corner, lines, control):
    sat = saturation_points(corner["vdd"])

    # add saturation devices
    lines.append("vgs gsat 0 0")
    lines.append("egn gsatn 0 gsat 0 -1")
    for point in sat:
        tag = point["instance"].lower()
        n = point["polarity"] == "n"
        lines.append(f"vd_{tag} d_{tag} 0 {point['vds'] if n else -point['vds']}")
        lines.append(f"vb_{tag} b_{tag} 0 {-point['vsb'] if n else point['vsb']}")
        lines.append(mos_line(point["instance"], f"d_{tag}", "gsat" if n else "gsatn", "0",
                              f"b_{tag}", point["model"], WIDTH, point["l_um"]))

    # sweep and measure
    vectors = ["v(gsat)"]
    for point in sat:
        for quantity in ("id", "gm", "gds", "cgg", "vdsat", "vth"):
            vectors.append(inner(point["instance"], point["model"], quantity))
    control.append("save " + " ".join(vectors))
    control.append(f"dc vgs 0 1.8 {VGS_STEP}")
    control.append("wrdata {out}/sat_" + corner["name"] + ".dat " + " ".join(vectors))


def triode_netlist(corner, lines, control):
    tri = switch_points()

    # add triode devices
    lines.append("vgtri gtri 0 0")
    lines.append("egtrin gtrin 0 gtri 0 -1")
    lines.append("vsbtri sbtri 0 0")
    lines.append("ebtrin btrin 0 sbtri 0 -1")
    for point in tri:
        tag = point["instance"].lower()
        n = point["polarity"] == "n"
        lines.append(f"vd_{tag} d_{tag} 0 {SWITCH_VDS if n else -SWITCH_VDS}")
        lines.append(mos_line(point["instance"], f"d_{tag}", "gtri" if n else "gtrin", "0",
                              "btrin" if n else "sbtri", point["model"], WIDTH, point["length"]))

    # sweep and measure
    vectors = ["v(gtri)", "v(sbtri)"]
    for point in tri:
        for quantity in ("id", "cgg", "capbd"):
            vectors.append(inner(point["instance"], point["model"], quantity))
    control.append("save " + " ".join(vectors))
    control.append(f"dc vgtri 0 1.8 {SWITCH_VGS_STEP} vsbtri 0 {SWITCH_VSB_MAX} {SWITCH_VSB_STEP}")
    control.append("wrdata {out}/tri_" + corner["name"] + ".dat " + " ".join(vectors))


def passive_netlist(lines):
    for prefix, device, width in RESISTORS:
        # res_high_po has a body terminal, res_generic_po has none
        body = " 0" if device == "res_high_po" else ""
        for index, length in enumerate(RESISTOR_LENGTHS):
            lines.append(f"v{prefix}{index} {prefix}{index} 0 0.1")
            lines.append(f"X{prefix.upper()}{index} {prefix}{index} 0{body} sky130_fd_pr__{device} "
                         f"w={width:g} l={length:g}")
    for index, side in enumerate(MIM_SIDES):
        lines.append(f"XC{index} cm{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")
        lines.append(f"vc{index} cm{index} 0 0")


def passive_control(control, temperature):
    saved = [f"i(v{prefix}{index})" for prefix, _, _ in RESISTORS for index in range(len(RESISTOR_LENGTHS))]
    control.append(f"option temp={temperature:g}")
    control.append("save " + " ".join(saved))
    control.append("op")
    key = f"{temperature:g}"
    for prefix, _, _ in RESISTORS:
        for index in range(len(RESISTOR_LENGTHS)):
            control.append(f"echo RESULT {prefix}{index}_{key} $&i(v{prefix}{index})")
    for index in range(len(MIM_SIDES)):
        control.append(f"echo RESULT cm{index}_{key} $&@c.xc{index}.c1[capacitance]")


def write_deck(corner, out):
    lines = [f"* Hawtrak sizing tables, {corner['name']} corner",
             f".lib {KIT_LIB} {corner['section']}",
             f".temp {corner['temps'][0]:g}"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    if "saturation" in corner["sweeps"]:
        saturation_netlist(corner, lines, control)
    if "triode" in corner["sweeps"]:
        triode_netlist(corner, lines, control)
    if "passives" in corner["sweeps"]:
        passive_netlist(lines)
        for temperature in corner["temps"]:
            passive_control(control, temperature)
    control = [line.replace("{out}", str(out)) for line in control]
    text = "\n".join(lines + [".control"] + control + ["quit", ".endc", ".end"]) + "\n"
    deck = out / f"tables_{corner['name']}.sp"
    deck.write_text(text)
    return deck


def run_deck(deck):
    begin = time.monotonic()
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=deck.parent, timeout=600)
    print(f"  {deck.name}: exit {result.returncode} after {time.monotonic() - begin:.1f} s", flush=True)
    return deck, result.returncode, log


def check_log(log, returncode):
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|fatal|singular|timestep too small|no convergence", line, re.I)]
    if returncode != 0 or problems:
        sys.exit(f"ngspice failed on {log}: exit {returncode}\n" + "\n".join(problems[:20]))
    results = {}
    for line in text.splitlines():
        if line.startswith("RESULT "):
            fields = line.split()
            if len(fields) != 3 or not NUMBER.match(fields[2]):
                sys.exit(f"unparsed result in {log}: {line!r}")
            value = float(fields[2])
            if not math.isfinite(value):
                sys.exit(f"non-finite result in {log}: {line!r}")
            results[fields[1]] = value
    return results


def read_columns(path, expected):
    if not path.exists():
        sys.exit(f"missing sweep output {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = rows[0]
    for name in expected:
        if name not in header:
            sys.exit(f"{path}: no column {name}")
    data = []
    for row in rows[1:]:
        if len(row) != len(header) or not all(NUMBER.match(field) for field in row):
            sys.exit(f"{path}: unparsed row {' '.join(row)!r}")
        values = [float(field) for field in row]
        if not all(math.isfinite(value) for value in values):
            sys.exit(f"{path}: non-finite value in {' '.join(row)!r}")
        data.append(dict(zip(header, values)))
    if not data:
        sys.exit(f"{path}: no data rows")
    return data


def saturation_rows(corner, out):
    vdd = corner["vdd"]
    temperature = corner["temps"][0]
    points = saturation_points(vdd)
    names = [inner(p["instance"], p["model"], q) for p in points
             for q in ("id", "gm", "gds", "cgg", "vdsat", "vth")]
    data = read_columns(out / f"sat_{corner['name']}.dat", ["v(gsat)"] + names)
    rows = []
    for point in points:
        for sample in data:
            def get(quantity):
                return sample[inner(point["instance"], point["model"], quantity)]
            current = abs(get("id"))
            gm = abs(get("gm"))
            gds = abs(get("gds"))
            cgg = abs(get("cgg"))
            vgs = sample["v(gsat)"]
            if vgs <= 0.0 or current <= 0.0 or gds <= 0.0 or cgg <= 0.0:
                continue
            rows.append({
                "corner": corner["section"], "temp_c": temperature, "device": point["device"],
                "w_um": WIDTH, "l_um": point["l_um"], "vds": point["vds"], "vsb": point["vsb"],
                "vgs": round(vgs, 4), "id_per_w": current / WIDTH, "gm_id": gm / current,
                "gm_gds": gm / gds, "ft_hz": gm / (2 * math.pi * cgg),
                "vdsat": abs(get("vdsat")), "vth": abs(get("vth")), "cgg_per_w": cgg / WIDTH,
            })
    return rows


def triode_rows(corner, out):
    temperature = corner["temps"][0]
    points = switch_points()
    names = [inner(p["instance"], p["model"], q) for p in points for q in ("id", "cgg", "capbd")]
    data = read_columns(out / f"tri_{corner['name']}.dat", ["v(gtri)", "v(sbtri)"] + names)
    rows = []
    for point in points:
        for sample in data:
            current = abs(sample[inner(point["instance"], point["model"], "id")])
            if current <= 0.0:
                sys.exit(f"{corner['name']}: zero triode current for {point['device']}")
            rows.append({
                "corner": corner["section"], "temp_c": temperature, "device": point["device"],
                "w_um": WIDTH, "l_um": point["length"], "vds": SWITCH_VDS,
                "vgs": round(sample["v(gtri)"], 4), "vsb": round(sample["v(sbtri)"], 4),
                "ron_w": SWITCH_VDS / current * WIDTH,
                "cgg_per_w": abs(sample[inner(point["instance"], point["model"], "cgg")]) / WIDTH,
                "cjd_per_w": abs(sample[inner(point["instance"], point["model"], "capbd")]) / WIDTH,
            })
    return rows


def passive_rows(corner, results):
    rows = []
    for temperature in corner["temps"]:
        key = f"{temperature:g}"
        for prefix, device, width in RESISTORS:
            for index, length in enumerate(RESISTOR_LENGTHS):
                current = abs(results.get(f"{prefix}{index}_{key}", 0.0))
                if current <= 0.0:
                    sys.exit(f"{corner['name']}: no current through {device} w={width:g} l={length:g} at {key} C")
                rows.append({"corner": corner["section"], "temp_c": temperature, "device": device,
                             "w_um": width, "l_um": length, "value": 0.1 / current, "unit": "ohm"})
        for index, side in enumerate(MIM_SIDES):
            value = results.get(f"cm{index}_{key}", 0.0)
            if value <= 0.0:
                sys.exit(f"{corner['name']}: no capacitance for cap_mim_m3_1 {side:g} um at {key} C")
            rows.append({"corner": corner["section"], "temp_c": temperature, "device": "cap_mim_m3_1",
                         "w_um": side, "l_um": side, "value": value, "unit": "F"})
    return rows


def write_csv(path, rows):
    if not rows:
        sys.exit(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    print(f"  wrote {path} ({len(rows)} rows)", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Sweep the kit devices into sizing tables.")
    parser.add_argument("--out", default="build/design", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args()
    out = args.out.resolve()
    work = out / "decks"
    work.mkdir(parents=True, exist_ok=True)
    if not KIT_LIB.exists():
        sys.exit(f"kit model library not found: {KIT_LIB}")

    # remove earlier sweeps, which a deck that writes nothing would leave to be read
    for stale in list(work.glob("sat_*.dat")) + list(work.glob("tri_*.dat")):
        stale.unlink()

    # write and run decks
    begin = time.monotonic()
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    decks = [write_deck(corner, work) for corner in CORNERS]
    print(f"running {len(decks)} decks on {min(args.jobs, 2)} cores", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        runs = list(pool.map(run_deck, decks))

    # collect tables
    saturation, triode, passive = [], [], []
    for corner, (deck, returncode, log) in zip(CORNERS, runs):
        results = check_log(log, returncode)
        if "saturation" in corner["sweeps"]:
            saturation += saturation_rows(corner, work)
        if "triode" in corner["sweeps"]:
            triode += triode_rows(corner, work)
        if "passives" in corner["sweeps"]:
            passive += passive_rows(corner, results)
    write_csv(out / "saturation.csv", saturation)
    write_csv(out / "triode.csv", triode)
    write_csv(out / "passives.csv", passive)
    print(f"tables done in {time.monotonic() - begin:.1f} s", flush=True)


if __name__ == "__main__":
    main()
