# Oxide and junction stress of every kit device

import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

FET = re.compile(r"sky130_fd_pr__\S*fet\S*")
DIODE = re.compile(r"sky130_fd_pr__\S*diode\S*")
KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}
OXIDE_PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
MAX_DEPTH = 64


class Failure(Exception):
    pass


def card_lines(path, title):
    """The deck's cards, with continuations joined and comments and control blocks removed."""
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    cards, control = [], False
    for line in path.read_text(errors="replace").splitlines()[1 if title else 0:]:
        line = re.sub(r"(\s\$|;|\s//).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".control"):
            control = True
        elif line.lower().startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def words(card):
    # Keep braced and quoted expressions whole and glue "name = value" together
    card = re.sub(r"\s*=\s*", "=", card)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s{'\"])+", card)


def read_netlist(path, netlist=None, depth=0):
    """Top-level elements, subcircuit definitions and global nodes of a deck and its includes."""
    if netlist is None:
        netlist = {"top": [], "subckt": {}, "global": set()}
    if depth > MAX_DEPTH:
        raise Failure(f"includes nest deeper than {MAX_DEPTH} levels at {path}")
    open_definitions = []

    for card in card_lines(path, title=depth == 0):
        # Follow includes from the including file's folder
        if re.match(r"\.inc\w*\s", card, re.I):
            included = words(card)[1:]
            if len(included) != 1:
                raise Failure(f"{path}: cannot read the include card '{card}'")
            read_netlist(path.parent / included[0].strip("'\""), netlist, depth + 1)
            continue

        # Open and close subcircuit definitions, in lower case as ngspice names them
        tokens = words(card.lower())
        keyword = tokens[0]
        if keyword == ".subckt":
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            open_definitions.append((tokens[1], ports, []))
        elif keyword == ".ends":
            if not open_definitions:
                raise Failure(f"{path}: .ends without .subckt")
            name, ports, elements = open_definitions.pop()
            netlist["subckt"].setdefault(name, (ports, elements))

        elif keyword == ".global":
            netlist["global"].update(tokens[1:])
        elif keyword == ".end":
            break

        # Keep subcircuit calls, since kit devices are subcircuits too
        elif keyword.startswith("x"):
            if "params:" in tokens:
                tokens = tokens[:tokens.index("params:")]
            nodes = [token for token in tokens[1:] if "=" not in token]
            if len(nodes) < 2:
                raise Failure(f"{path}: cannot read the instance '{card}'")
            element = (keyword, nodes[:-1], nodes[-1])
            (open_definitions[-1][2] if open_definitions else netlist["top"]).append(element)

    if open_definitions:
        raise Failure(f"{path}: subcircuit {open_definitions[-1][0]} has no .ends")
    return netlist


def flatten(netlist):
    """Every kit MOSFET and diode as (path, model, {terminal: flat node})."""
    devices = []

    def visit(elements, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise Failure(f"the hierarchy is deeper than {MAX_DEPTH} levels at {prefix}")

        def flat(node):
            if node in GROUND:
                return "0"
            if node in ports:
                return ports[node]
            return node if node in netlist["global"] or not prefix else prefix + node

        for name, nodes, model in elements:
            path = prefix + name
            if FET.fullmatch(model) or DIODE.fullmatch(model):
                terminals = "dgsb" if FET.fullmatch(model) else "ac"
                if len(nodes) != len(terminals):
                    raise Failure(f"{path} ({model}) has {len(nodes)} nodes, not {len(terminals)}")
                devices.append((path, model, {terminal: flat(node) for terminal, node in zip(terminals, nodes)}))
            elif model.startswith(KIT):
                continue
            elif model in netlist["subckt"]:
                inner_ports, inner_elements = netlist["subckt"][model]
                if len(inner_ports) != len(nodes):
                    raise Failure(f"{path} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)} ports")
                visit(inner_elements, path + ".", dict(zip(inner_ports, map(flat, nodes))), depth + 1)
            else:
                raise Failure(f"{path} calls {model}, which neither the deck nor its includes define")

    visit(netlist["top"], "", {}, 0)
    return devices


def read_raw(path):
    """Time and {node: volts} from an ngspice ASCII raw file."""
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    # Read the header line by line, then the values in one piece; the values of a
    # whole stress run take over a gigabyte of text
    lines, found = [], False
    with path.open("rb") as handle:
        for line in handle:
            if line.rstrip(b"\r\n") == b"Values:":
                found = True
                break
            lines.append(line.decode(errors="replace").rstrip("\r\n"))
        body = handle.read() if found else b""
    if not found:
        raise Failure(f"{path} has no 'Values:' line (is it an ASCII raw file?)")

    # Read the header
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line[:1].isspace())
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        names = [line.split() for line in lines[lines.index("Variables:") + 1:]]
    except (KeyError, ValueError) as error:
        raise Failure(f"{path}: the header does not parse ({error})") from None
    if fields.get("Flags", "").strip() != "real":
        raise Failure(f"{path}: flags '{fields.get('Flags', '').strip()}', not real")
    if len(names) != count or any(len(entry) < 3 or entry[0] != str(index) for index, entry in enumerate(names)):
        raise Failure(f"{path}: the variable list does not match its count of {count}")
    if names[0][1].lower() != "time":
        raise Failure(f"{path}: the first vector is {names[0][1]}, not time")

    # Read the values, one point index then every vector
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", DeprecationWarning)
            values = np.fromstring(body, sep=" ")
    except (ValueError, DeprecationWarning) as error:
        raise Failure(f"{path}: a value does not parse ({error})") from None
    del body
    if points < 2 or values.size != points * (count + 1):
        raise Failure(f"{path}: {values.size} numbers, where {points} points of {count} vectors need {points * (count + 1)}")
    values = values.reshape(points, count + 1)
    if not np.array_equal(values[:, 0], np.arange(points)):
        raise Failure(f"{path}: the point indices are out of order")
    if not np.isfinite(values).all():
        column = int(np.nonzero(~np.isfinite(values).all(axis=0))[0][0])
        raise Failure(f"{path}: vector {names[column - 1][1]} holds a non-finite value")

    volts = {}
    for (index, name, kind, *_), column in zip(names[1:], values[:, 2:].T):
        if kind == "voltage":
            volts[re.sub(r"^v\((.*)\)$", r"\1", name.lower())] = column
    return values[:, 1], volts


def junctions(model, nodes):
    """(terminal pair, the two nodes) of each junction, reverse biased when the first is higher."""
    if DIODE.fullmatch(model):
        return [("c-a", nodes["c"], nodes["a"])]
    if "pfet" in model:
        return [("b-d", nodes["b"], nodes["d"]), ("b-s", nodes["b"], nodes["s"]), ("b-0", nodes["b"], "0")]
    if "nfet" in model:
        return [("d-b", nodes["d"], nodes["b"]), ("s-b", nodes["s"], nodes["b"])]
    raise Failure(f"{model} is neither an nfet nor a pfet")


RANKED = 5
WINDOWS = ("ramp", "track", "hold", "edges")


def worse(held, stress, path, pair, time):
    point = int(np.argmax(stress))
    return (stress[point], (path, pair, time[point])) if stress[point] > held[0] else held


def ranking(peaks, count=RANKED):
    """The worst pair of each device, worst device first, at most count of them."""
    best = {}
    for value, where in peaks:
        if where is None or not np.isfinite(value):
            continue
        if where[0] not in best or value > best[where[0]][0]:
            best[where[0]] = (value, where)
    return sorted(best.values(), key=lambda entry: (-entry[0], entry[1][0]))[:count]


def measure(folder):
    devices = flatten(read_netlist(folder / "run.sp"))
    time, volts = read_raw(folder / "stress.raw")
    fets = sum(1 for _, model, _ in devices if FET.fullmatch(model))
    print(f"stress_post: kit devices {fets} MOSFET, {len(devices) - fets} diode, {len(time)} points to {time[-1]:.4g} s", flush=True)
    if not devices:
        raise Failure("the deck holds no kit MOSFET or diode")

    # Check that every node was saved
    needed = {"vdd", "p1", "p2"} | {node for _, _, nodes in devices for node in nodes.values()}
    missing = sorted(needed - set(volts) - {"0"})
    if missing:
        raise Failure(f"{len(missing)} nodes are missing from the raw file, ngspice may have collapsed them: {' '.join(missing[:20])}")
    volts["0"] = np.zeros_like(time)

    supply = volts["vdd"][-1]
    if supply <= 0:
        raise Failure(f"the final supply is {supply:g} V")

    # Split the run into its windows; edges are the gaps between the phases
    ramped = int(np.argmax(volts["vdd"] >= 0.99 * supply))
    after = np.arange(len(time)) >= ramped
    track = after & (volts["p1"] > volts["vdd"] / 2)
    hold = after & (volts["p2"] > volts["vdd"] / 2)
    windows = {"ramp": ~after, "track": track, "hold": hold, "edges": after & ~track & ~hold}
    for window, inside in windows.items():
        if not inside.any():
            raise Failure(f"the {window} window holds no time point")

    # Collect each device's worst stress in every window
    oxide, reverse = (-np.inf, None), (-np.inf, None)
    forward = {window: (-np.inf, None) for window in ("all", *windows)}
    peaks = {(kind, window): [] for kind in ("oxide", "forward") for window in windows}
    for path, model, nodes in devices:
        if FET.fullmatch(model):
            for first, second in OXIDE_PAIRS:
                stress = np.abs(volts[nodes[first]] - volts[nodes[second]])
                oxide = worse(oxide, stress, path, f"{first}-{second}", time)
                for window, inside in windows.items():
                    peaks["oxide", window].append(worse((-np.inf, None), np.where(inside, stress, -np.inf), path, f"{first}-{second}", time))
        for pair, high, low in junctions(model, nodes):
            bias = volts[high] - volts[low]
            reverse = worse(reverse, bias, path, pair, time)
            forward["all"] = worse(forward["all"], -bias, path, pair, time)
            for window, inside in windows.items():
                peak = worse((-np.inf, None), np.where(inside, -bias, -np.inf), path, pair, time)
                forward[window] = peak if peak[0] > forward[window][0] else forward[window]
                peaks["forward", window].append(peak)
    ranked = {key: ranking(found) for key, found in peaks.items()}
    for window in windows:
        ranked["forward", window] = [entry for entry in ranked["forward", window] if entry[0] > 0]
    return supply, oxide, reverse, forward, ranked


def describe(value, where):
    path, pair, moment = where
    return f"{value * 1000:.1f} mV across {pair} of {path} at {moment:.4g} s"


def main(arguments):
    try:
        if arguments:
            folder = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise Failure("no folder given and SIGNOFF_DIR is not set")
        print(f"stress_post: reading {folder / 'run.sp'} and {folder / 'stress.raw'}", flush=True)
        supply, oxide, reverse, forward, ranked = measure(folder)
    except Failure as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    print(f"stress_post: final supply {supply:.4f} V")
    print(f"stress_post: worst oxide stress {describe(*oxide)}")
    print(f"stress_post: worst reverse junction {describe(*reverse)}")
    for window in ("all", *WINDOWS):
        value, where = forward[window]
        span = "over the run" if window == "all" else f"in the {window} window"
        if value > 0:
            print(f"stress_post: worst forward bias {span} {describe(value, where)}")
        else:
            print(f"stress_post: no forward bias {span}")

    # List the worst devices of each window
    for kind, title in (("oxide", "oxide stress"), ("forward", "forward bias")):
        for window in WINDOWS:
            print(f"stress_post: {title} in the {window} window, worst devices:")
            if not ranked[kind, window]:
                print("stress_post:   none")
            for rank, (value, where) in enumerate(ranked[kind, window], 1):
                print(f"stress_post:   {rank}. {describe(value, where)}")
    print(f"oxide_margin_mv = {(supply - oxide[0]) * 1000:.3f}")
    print(f"junction_margin_mv = {(2 * supply - reverse[0]) * 1000:.3f}")
    print(f"forward_bias_mv = {max(forward['all'][0], 0.0) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
