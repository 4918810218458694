# Sizing script and netlist agreement

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import size  # noqa: E402

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
# The kit scales w and l to um, and the bootstrap cell passes its sizes in um too.
LENGTH_PARAMETERS = {"w", "l", "wmain", "wbranch", "cside"}


# Read netlists

def spice_value(text, parameter, constants):
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        name = text[1:-1].strip().lower()
        if name not in constants:
            raise ValueError(f"{parameter}={text} is an expression this check cannot evaluate")
        text = constants[name]
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{parameter}={text} is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    if suffix and parameter in LENGTH_PARAMETERS:
        raise ValueError(f"{parameter}={text} carries a unit, but the value is already in um")
    if suffix:
        value *= SUFFIXES[suffix]
    if not math.isfinite(value):
        raise ValueError(f"{parameter}={text} is not finite")
    return value


def read_instances(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    # join "name = value" into one token
    lines = [re.sub(r"\s*=\s*", "=", line) for line in lines]

    # resolve {name} from .param values and subcircuit defaults
    constants = {}
    for line in lines:
        if line.lower().startswith((".param", ".subckt")):
            for token in line.split()[1:]:
                if "=" in token:
                    name, value = token.split("=", 1)
                    constants[name.lower()] = value

    # collect instances with their model or cell and parameters
    instances = {}
    for line in lines:
        if not line[:1].lower() == "x":
            continue
        tokens = line.split()
        name = tokens[0].lower()
        if name in instances:
            raise ValueError(f"{path}: instance {tokens[0]} appears twice")
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        instances[name] = {"model": positional[-1].lower() if positional else "", "parameters": parameters}
    return instances, constants


def netlist_mismatches(path, expected):
    """Problems between one netlist file and its expected entries {instance: {parameter: (value, model)}}."""
    if not Path(path).exists():
        return [f"netlist {path} does not exist"]
    instances, constants = read_instances(path)
    problems = []
    for instance, parameters in sorted(expected.items()):
        found = instances.get(instance.lower())
        if found is None:
            problems.append(f"{path}: instance {instance} is missing")
            continue
        for parameter, (value, model) in sorted(parameters.items()):
            if found["model"] != model.lower():
                problems.append(f"{path}:{instance}: model {found['model']}, expected {model}")
                break
            if parameter not in found["parameters"]:
                problems.append(f"{path}:{instance}: no parameter {parameter} (expected {value:g})")
                continue
            try:
                actual = spice_value(found["parameters"][parameter], parameter, constants)
                if parameter == "w" and "m" in found["parameters"]:
                    actual *= spice_value(found["parameters"]["m"], "m", constants)
            except ValueError as error:
                problems.append(f"{path}:{instance}: {error}")
                continue
            if abs(actual - value) > 0.01 * abs(value):
                problems.append(f"{path}:{instance}:{parameter} = {actual:g}, sizing gives {value:g}")
    return problems


# Run sizing

@pytest.fixture(scope="module")
def sizing(tmp_path_factory):
    print("\nbuilding device tables (make tables)", flush=True)
    made = subprocess.run(["make", "-f", "design/design.mk", "tables"], cwd=ROOT)
    if made.returncode != 0:
        pytest.fail(f"make tables failed with exit {made.returncode}")
    out = tmp_path_factory.mktemp("sizes") / "sizes.json"
    print("running design/size.py", flush=True)
    result = subprocess.run([sys.executable, "design/size.py", "--tables", "build/design", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-4000:], flush=True)
    if result.returncode not in (0, 1) or not out.exists():
        pytest.fail(f"size.py could not run (exit {result.returncode}): {result.stderr.strip()}")
    return result.returncode, json.loads(out.read_text())


def test_design_checks_pass(sizing):
    # Checks listed in size.LISTED_MISSES (and in signoff/pending) are known misses.
    returncode, data = sizing
    failed = {check["name"] for check in data["checks"] if not check["pass"]}
    unlisted = sorted(failed - set(size.LISTED_MISSES))
    assert not unlisted, "sizing checks missed: " + "; ".join(unlisted)
    assert failed == set(size.LISTED_MISSES), "a listed miss now passes: " + "; ".join(
        sorted(set(size.LISTED_MISSES) - failed))
    assert returncode == 0


def test_every_placement_has_a_value(sizing):
    _, data = sizing
    for key, path, instances, parameter, _ in size.PLACEMENT:
        for instance in instances:
            entry = data["netlist"].get(f"{path}:{instance}:{parameter}")
            assert entry is not None, f"sizes.json has no {path}:{instance}:{parameter}"
            assert math.isfinite(float(entry["value"])) and entry["value"] > 0


def test_every_switch_has_a_cold_ron(sizing):
    _, data = sizing
    rons = data["quantities"]["ron_ss_cold"]["value"]
    for name in ("input", "flip", "top plate", "output reset XMRN/XMRP", "stage 1 reset", "CMFB XM1",
                 "CMFB XM2/XM4", "CMFB XM3/XM5"):
        assert any(key.startswith(name) for key in rons), f"no ss 0 C Ron for the {name} switch"
    assert all(math.isfinite(value) and value > 0 for value in rons.values())


def test_snr_estimate_adds_every_term(sizing):
    _, data = sizing
    quantities = data["quantities"]
    terms = [quantities[key]["value"] * 1e-6
             for key in ("sampled_ktc_noise", "stage1_noise", "stage2_noise", "nulling_noise")]
    expected = 10 * math.log10(size.FULL_SCALE_POWER / sum(term * term for term in terms))
    assert quantities["snr_estimate"]["value"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("netlist", sorted({path for _, path, _, _, _ in size.PLACEMENT}))
def test_netlist_carries_sizes(sizing, netlist):
    _, data = sizing
    expected = {}
    for target, entry in data["netlist"].items():
        path, instance, parameter = target.split(":")
        if path == netlist:
            expected.setdefault(instance, {})[parameter] = (float(entry["value"]), entry["model"])
    assert expected, f"no sizes map to {netlist}"
    print(f"checking {sum(len(values) for values in expected.values())} values in {netlist}", flush=True)
    problems = netlist_mismatches(ROOT / netlist, expected)
    assert not problems, "\n".join(problems)


# Check arithmetic

SATURATION_HEADER = "corner,temp_c,device,w_um,l_um,vds,vsb,vgs,id_per_w,gm_id,gm_gds,ft_hz,vdsat,vth,cgg_per_w\n"


def write_saturation(path, rows):
    path.write_text(SATURATION_HEADER + "".join(
        f"tt,27,nfet_01v8,5,1,0.3,{vsb},{vgs},{density},{gm_id},50,1e9,0.1,0.5,{cgg}\n"
        for vsb, vgs, density, gm_id, cgg in rows))
    return size.load_table(path, size.TABLE_COLUMNS["saturation.csv"])


def test_lookup_interpolates_between_rows(tmp_path):
    table = write_saturation(tmp_path / "saturation.csv", [
        (0, 0.4, 1e-7, 20.0, 4e-15),
        (0, 0.5, 1e-6, 16.0, 5e-15),
        (0, 0.6, 3e-6, 12.0, 6e-15),
        (0, 0.7, 8e-6, 8.0, 7e-15),
    ])
    point = size.operating_point(table, "tt", "nfet_01v8", 1.0, 0.3, gm_id=13.0)
    assert point["vgs"] == pytest.approx(0.575, abs=1e-9)
    assert point["id_per_w"] == pytest.approx(2.5e-6, rel=1e-9)
    assert point["cgg_per_w"] == pytest.approx(5.75e-15, rel=1e-9)

    # geometric midpoint of ID/W lands halfway on a log scale
    point = size.operating_point(table, "tt", "nfet_01v8", 1.0, 0.3, id_per_w=math.sqrt(3e-6 * 8e-6))
    assert point["vgs"] == pytest.approx(0.65, abs=1e-9)
    with pytest.raises(size.SizingError):
        size.operating_point(table, "tt", "nfet_01v8", 1.0, 0.3, gm_id=30.0)


def test_lookup_between_body_biases(tmp_path):
    table = write_saturation(tmp_path / "saturation.csv", [
        (0, 0.5, 1e-6, 16.0, 5e-15), (0, 0.6, 3e-6, 12.0, 6e-15),
        (0.3, 0.6, 1e-6, 16.0, 5e-15), (0.3, 0.7, 3e-6, 12.0, 6e-15),
    ])
    point = size.operating_point(table, "tt", "nfet_01v8", 1.0, 0.3, gm_id=16.0, vsb=0.1)
    assert point["vgs"] == pytest.approx(0.5 + 0.1 / 3, abs=1e-9)


def test_constant_gm_resistor(tmp_path):
    # Vgs = 0.5 V + 0.1 V per decade of ID/W above 1 uA/um + 0.2 * Vsb
    rows = []
    for vsb in (0.0, 0.3, 0.6):
        for step in range(31):
            vgs = 0.3 + 0.02 * step
            rows.append((vsb, round(vgs, 4), 1e-6 * 10 ** ((vgs - 0.5 - 0.2 * vsb) / 0.1), 20 - 10 * vgs, 5e-15))
    table = write_saturation(tmp_path / "saturation.csv", rows)

    # 20 uA in 5 um against 4 x 5 um: R = 0.1*log10(4)/(1.2 * 20 uA)
    resistance = size.constant_gm_resistance(table, 20e-6, 5.0, 4, 1.0)
    assert resistance == pytest.approx(0.1 * math.log10(4) / (1.2 * 20e-6), rel=1e-4)


def test_noise_and_slew():
    energy = 1.380649e-23 * 358.15
    assert size.sampled_noise(0.85, 2e-12, 85.0) == pytest.approx(2 * energy / (0.85 * 2e-12), rel=1e-9)
    assert size.sampled_noise(0.85, 2e-12, 85.0) == pytest.approx(5.8174e-9, rel=1e-4)
    assert size.stage1_noise(0.85, 3.4e-12, 1.34, 85.0) == pytest.approx(4.5855e-9, rel=1e-4)
    assert size.stage2_noise(1.5e-12, 1.42, 85.0) == pytest.approx(9.3621e-9, rel=1e-4)

    # 5.4 mS against 255 ohm into 1.5 pF, and twice the noise with twice the resistor
    assert size.nulling_noise(1.5e-12, 5.4e-3, 255.0, 85.0) == pytest.approx(9.0786e-9, rel=1e-4)
    assert size.nulling_noise(1.5e-12, 5.4e-3, 510.0, 85.0) == pytest.approx(18.157e-9, rel=1e-4)

    # 320 uA tail into 3.4 pF; 450 uA a side into 1.5 pF + 3.4 pF, both sides moving
    first, second = size.slew_rates(320e-6, 450e-6, 3.4e-12, 1.5e-12)
    assert first == pytest.approx(94.118e6, rel=1e-4)
    assert second == pytest.approx(183.67e6, rel=1e-4)


def test_worst_is_found_in_both_orders():
    values = {0.65: 120.0, 0.9: 180.0, 1.15: 140.0}
    assert size.worst_over(values.get, [0.65, 0.9, 1.15]) == (0.9, 180.0)
    assert size.worst_over(values.get, [1.15, 0.9, 0.65]) == (0.9, 180.0)
    with pytest.raises(size.SizingError):
        size.worst_over(lambda point: math.nan, [0.9])
    with pytest.raises(size.SizingError):
        size.worst_over(values.get, [])


def test_rounding():
    assert size.round_up(11.08, 1.0) == 12.0
    assert size.round_up(12.0, 1.0) == 12.0
    assert size.round_down(37.95, 1.0) == 37.0
    assert size.round_near(7.58, 1.0) == 8.0
    assert size.round_near(29.8504, 0.01) == pytest.approx(29.85)


def write_triode(path, nfet, pfet, temperatures=(0,)):
    """Conductance per um as functions of (Vgs, Vsb, temperature) for the lvt nfet and the lvt pfet."""
    text = "corner,temp_c,device,w_um,l_um,vds,vgs,vsb,ron_w,cgg_per_w,cjd_per_w\n"
    for temperature in temperatures:
        for device, conductance in (("nfet_01v8_lvt", nfet), ("pfet_01v8_lvt", pfet)):
            for gate in range(0, 19):
                for body in range(0, 19):
                    vgs, vsb = gate / 10, body / 10
                    ron = 1 / conductance(vgs, vsb, temperature)
                    text += f"ss,{temperature},{device},5,0.15,0.01,{vgs},{vsb},{ron},1e-15,5e-16\n"
    path.write_text(text)
    return size.load_table(path, size.TABLE_COLUMNS["triode.csv"])


def test_triode_body_bias_enters(tmp_path):
    table = write_triode(tmp_path / "triode.csv", lambda vgs, vsb, temperature: 1e-3 * vgs - 5e-4 * vsb + 1e-3,
                         lambda vgs, vsb, temperature: 1e-9)
    point = size.triode_point(table, "ss", "nfet_01v8_lvt", 0.75, 0.35)
    assert point["conductance"] == pytest.approx(1e-3 * 0.75 - 5e-4 * 0.35 + 1e-3, rel=1e-6)

    # 4 um at Vgs 0.8 V, Vsb 0.9 V
    ron = size.switch_ron(table, "nfet_01v8_lvt", 0.8, 0.9, 4.0)
    assert ron == pytest.approx(1 / (4 * (1e-3 * 0.8 - 5e-4 * 0.9 + 1e-3)), rel=1e-6)
    with pytest.raises(size.SizingError):
        size.triode_point(table, "ss", "nfet_01v8_lvt", 2.5, 0.0)


def test_triode_temperature_is_selected(tmp_path):
    table = write_triode(tmp_path / "triode.csv", lambda vgs, vsb, temperature: 1e-4 * (vgs + 0.5) * (1 + temperature / 85),
                         lambda vgs, vsb, temperature: 1e-9, temperatures=(0, 85))
    assert size.switch_ron(table, "nfet_01v8_lvt", 0.5, 0.0, 2.0) == pytest.approx(5e3, rel=1e-6)
    assert size.switch_ron(table, "nfet_01v8_lvt", 0.5, 0.0, 2.0, temperature=85.0) == pytest.approx(2.5e3, rel=1e-6)
    with pytest.raises(size.SizingError, match="no table rows"):
        size.switch_ron(table, "nfet_01v8_lvt", 0.5, 0.0, 2.0, temperature=27.0)


def gate_table(tmp_path):
    # nfet Vgs, pfet Vsg and either body term enter differently, so a swapped terminal changes the answer
    return write_triode(tmp_path / "triode.csv",
                        lambda vgs, vsb, temperature: 1e-5 + 1e-4 * vgs + 2e-5 * vsb,
                        lambda vgs, vsb, temperature: 2e-5 + 5e-5 * vgs - 1e-5 * vsb)


def test_gate_ron_uses_each_device_terminals(tmp_path):
    table = gate_table(tmp_path)

    # 4/8 um at 1.0 V from 1.7 V: nfet Vgs 0.7 V, Vsb 1.0 V, pfet Vsg 1.0 V, body 0.7 V above the source
    nfet = 1e-5 + 1e-4 * 0.7 + 2e-5 * 1.0
    pfet = 2e-5 + 5e-5 * 1.0 - 1e-5 * 0.7
    assert size.gate_ron(table, 4.0, 8.0, 1.0, 1.7) == pytest.approx(1 / (4 * nfet + 8 * pfet), rel=1e-6)
    assert size.gate_ron(table, 4.0, 0.0, 1.0, 1.7) == pytest.approx(1 / (4 * nfet), rel=1e-6)
    with pytest.raises(size.SizingError):
        size.gate_ron(table, 4.0, 8.0, 2.0, 1.7)


def test_gate_worst_finds_the_middle(tmp_path):
    # the nfet dies at 1.1 V and the pfet starts at 0.6 V, so 2/1 um is weakest at 1.1 V
    table = write_triode(tmp_path / "triode.csv",
                         lambda vgs, vsb, temperature: 1e-9 + 1e-4 * max(vgs - 0.6, 0.0),
                         lambda vgs, vsb, temperature: 1e-9 + 1e-4 * max(vgs - 0.6, 0.0))
    level, ron = size.gate_worst(table, 2.0, 1.0, 0.65, 1.4, 1.7)
    assert level == pytest.approx(1.1, abs=1e-6)
    assert ron == pytest.approx(1 / (1e-4 * 0.5 + 3e-9), rel=1e-6)

    # the mirror image is weakest at the low end
    level, ron = size.gate_worst(table, 1.0, 2.0, 0.65, 1.4, 1.7)
    assert level == pytest.approx(0.65, abs=1e-6)
    assert ron == pytest.approx(1 / (1e-4 * 0.45 + 2e-4 * 0.05 + 3e-9), rel=1e-6)
    with pytest.raises(size.SizingError, match="empty level range"):
        size.gate_worst(table, 2.0, 1.0, 1.4, 0.65, 1.7)


def test_track_budget():
    # 23 ns to 1e-4 with 2 pF: tau 2.497 ns, so 1248.6 ohm in all
    assert size.track_limit(23e-9, 1e-4, 2e-12, 600.0) == pytest.approx(23e-9 / (2e-12 * math.log(1e4)) - 600,
                                                                       rel=1e-9)
    assert size.track_limit(23e-9, 1e-4, 2e-12, 600.0) == pytest.approx(648.6, abs=0.1)
    assert size.track_error(23e-9, 1150.0, 2e-12) == pytest.approx(math.exp(-10), rel=1e-9)
    with pytest.raises(size.SizingError):
        size.track_limit(23e-9, 1e-4, 2e-12, 1300.0)


def write_passives(path):
    text = "corner,temp_c,device,w_um,l_um,value,unit\n"
    for length in (1, 10, 100):
        text += f"tt,27,res_high_po,1,{length},{400 + 300 * length},ohm\n"
        text += f"tt,27,res_high_po,0.35,{length},{1000 + 1000 * length},ohm\n"
    for side in (5, 10, 20, 30):
        text += f"tt,27,cap_mim_m3_1,{side},{side},{2e-15 * side ** 2 + 0.6e-15 * side},F\n"
    path.write_text(text)
    return size.load_table(path, size.TABLE_COLUMNS["passives.csv"])


def test_resistor_and_mim_fits(tmp_path):
    table = write_passives(tmp_path / "passives.csv")
    assert size.resistor_length(table, "res_high_po", 1.0, 3400.0) == pytest.approx(10.0, rel=1e-9)
    assert size.resistor_length(table, "res_high_po", 0.35, 3400.0) == pytest.approx(2.4, rel=1e-9)
    with pytest.raises(size.SizingError):
        size.resistor_length(table, "res_high_po", 1.0, 100.0)
    with pytest.raises(size.SizingError):
        size.resistor_length(table, "res_high_po", 0.5, 3400.0)

    # C = 2 fF/um^2 * s^2 + 0.6 fF/um * s
    assert size.mim_value(table, 10.0) == pytest.approx(206e-15, rel=1e-9)
    assert size.mim_side(table, 200e-15) == pytest.approx(9.85112, rel=1e-5)
    assert size.mim_side(table, 1.8e-12) == pytest.approx(29.85037, rel=1e-5)


def test_trim_scaling(tmp_path):
    table = write_passives(tmp_path / "passives.csv")
    measured = 1000 + 1000 * size.MEASURED_TRIM_LENGTH

    # a shorter unit resistor gives a larger step
    assert size.trim_step(table, 1e-3, 20.0) == pytest.approx(1e-3 * measured / 21000, rel=1e-9)
    assert size.trim_length(table, 1e-3, 2e-3) == pytest.approx(measured / 2 / 1000 - 1, rel=1e-9)


# Reject bad inputs

def test_missing_table_fails(tmp_path):
    with pytest.raises(size.SizingError, match="missing table"):
        size.load_table(tmp_path / "saturation.csv", size.TABLE_COLUMNS["saturation.csv"])


@pytest.mark.parametrize("field, message", [("abc", "not a number"), ("nan", "not finite"), ("", "empty")])
def test_garbled_table_fails(tmp_path, field, message):
    path = tmp_path / "saturation.csv"
    path.write_text(SATURATION_HEADER + f"tt,27,nfet_01v8,5,1,0.3,0,0.5,{field},16,50,1e9,0.1,0.5,5e-15\n")
    with pytest.raises(size.SizingError, match=message):
        size.load_table(path, size.TABLE_COLUMNS["saturation.csv"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "saturation.csv"
    path.write_text(SATURATION_HEADER.replace("gm_id,", "")
                    + "tt,27,nfet_01v8,5,1,0.3,0,0.5,1e-6,50,1e9,0.1,0.5,5e-15\n")
    with pytest.raises(size.SizingError, match="gm_id"):
        size.load_table(path, size.TABLE_COLUMNS["saturation.csv"])


def test_script_fails_without_tables(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "design/size.py"), "--tables", str(tmp_path),
                             "--out", str(tmp_path / "sizes.json")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "missing table" in result.stderr
    assert not (tmp_path / "sizes.json").exists()


def test_miss_is_printed_and_kept(capsys):
    report = size.Report()
    report.check("trim_range", 14.3, 15.0, False, "mV")
    report.check("slew_stage1", 133.0, 100.0, True, "V/us")
    assert "MISS trim_range: 14.3 mV, limit 15.0 mV" in capsys.readouterr().out
    assert [check["pass"] for check in report.checks] == [False, True]
    with pytest.raises(size.SizingError):
        report.check("snr_estimate", math.nan, 66.0, True, "dB")
    with pytest.raises(size.SizingError):
        report.add("feedback_factor", math.inf, "", "Cs/(Cs + Cin + Ctop)")
    with pytest.raises(size.SizingError):
        report.add("tail_width", 24.0, "um", "")


# Check netlist reader

def test_netlist_reader(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(
        "* block\n"
        ".param wpair=57.6\n"
        ".subckt block a b wtail=25.8\n"
        "XM0 a b 0 0 sky130_fd_pr__nfet_01v8 w={wtail} l=1\n"
        "XM1A a b 0 0 sky130_fd_pr__nfet_01v8 w={wpair} l=1\n"
        "+ ad=1 as=1\n"
        "XM3A a b 0 0 sky130_fd_pr__nfet_01v8 w=4.78 l=0.3 m=2\n"
        "XRZA a b sky130_fd_pr__res_generic_po w=1 l=11.36\n"
        "XRZB a b sky130_fd_pr__res_generic_po w=1 l=11.36u\n"
        "XCCA a b sky130_fd_pr__cap_mim_m3_1 w=25.51 l=25.51\n"
        "XBOOT a b c d e f cell wmain=12 wbranch=3 cside=14.0\n"
        "XGATE a b 0 0 sky130_fd_pr__nfet_01v8 w={2*wtail} l=1\n"
        ".ends\n")
    nfet = "sky130_fd_pr__nfet_01v8"
    good = {"XM1A": {"w": (57.6, nfet), "l": (1.0, nfet)},
            "XM0": {"w": (25.8, nfet)},
            "XM3A": {"w": (9.56, nfet), "l": (0.3, nfet)},
            "XRZA": {"l": (11.36, "sky130_fd_pr__res_generic_po")},
            "XCCA": {"w": (25.51, "sky130_fd_pr__cap_mim_m3_1")},
            "XBOOT": {"wmain": (12.0, "cell"), "wbranch": (3.0, "cell")}}
    assert netlist_mismatches(path, good) == []

    problems = netlist_mismatches(path, {"XM1A": {"w": (28.8, nfet)}, "XM9A": {"w": (1.0, nfet)},
                                         "XCCA": {"w": (25.51, nfet)},
                                         "XRZB": {"l": (11.36, "sky130_fd_pr__res_generic_po")},
                                         "XBOOT": {"wmain": (8.0, "cell"), "nf": (2, "cell")},
                                         "XGATE": {"w": (51.6, nfet)}})
    assert any("XM1A:w = 57.6" in problem for problem in problems)
    assert any("XM9A is missing" in problem for problem in problems)
    assert any("model" in problem for problem in problems)
    assert any("XRZB" in problem and "carries a unit" in problem for problem in problems)
    assert any("XBOOT:wmain = 12" in problem for problem in problems)
    assert any("XBOOT: no parameter nf" in problem for problem in problems)
    assert any("XGATE" in problem and "cannot evaluate" in problem for problem in problems)
    absent = tmp_path / "absent.spice"
    assert netlist_mismatches(absent, good) == [f"netlist {absent} does not exist"]
