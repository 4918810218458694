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


def read_header(handle, path):
    """The header fields and variable names of a raw file, read up to its data marker."""
    lines = []
    for line in handle:
        text = line.rstrip(b"\r\n")
        if text in (b"Values:", b"Binary:"):
            break
        lines.append(line.decode(errors="replace").rstrip("\r\n"))
    else:
        raise Failure(f"{path} has no 'Values:' or 'Binary:' line")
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
    return text == b"Binary:", count, points, names


def read_raw(path):
    """Time and {node: volts} from an ngspice raw file, ASCII or binary."""
    if not path.is_file():
        raise Failure(f"{path} does not exist")
    with path.open("rb") as handle:
        binary, count, points, names = read_header(handle, path)

        # Read the values in one piece; a whole stress run takes gigabytes of text
        if binary:
            values = np.fromfile(handle, dtype="<f8")
            if points < 2 or values.size != points * count:
                raise Failure(f"{path}: {values.size} numbers, where {points} points of {count} vectors need {points * count}")
            values = values.reshape(points, count)
        else:
            body = handle.read()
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
            values = values[:, 1:]
    if not np.isfinite(values).all():
        column = int(np.nonzero(~np.isfinite(values).all(axis=0))[0][0])
        raise Failure(f"{path}: vector {names[column][1]} holds a non-finite value")
    if np.any(np.diff(values[:, 0]) < 0):
        raise Failure(f"{path}: time runs backwards")

    volts = {}
    for (index, name, kind, *_), column in zip(names[1:], values[:, 1:].T):
        if kind == "voltage":
            volts[re.sub(r"^v\((.*)\)$", r"\1", name.lower())] = column
    return values[:, 0], volts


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
STATES = ("ramp", "parked", "running", "overload", "power-down", "mode change")
WRITE = re.compile(r"^\s*write\s+(\S+\.raw)\b", re.I | re.M)
OVERLOAD_V = 0.3


def raw_names(deck):
    """The raw files that the deck's control block writes, one a run, in order."""
    names = WRITE.findall(deck.read_text(errors="replace"))
    if not names:
        raise Failure(f"{deck} writes no raw file")
    if len(set(names)) != len(names):
        raise Failure(f"{deck} writes a raw file twice")
    return names


def segments(labels):
    """Starts of the runs of equal labels."""
    return np.concatenate(([0], np.nonzero(np.diff(labels))[0] + 1))


def phase_labels(time, volts):
    """Index into WINDOWS for each point: the ramp, then track, hold and the edges between them."""
    supply = volts["vdd"][-1]
    ramped = int(np.argmax(volts["vdd"] >= 0.99 * supply))
    after = np.arange(len(time)) >= ramped
    track = after & (volts["p1"] > volts["vdd"] / 2)
    hold = after & (volts["p2"] > volts["vdd"] / 2)
    return np.select([~after, hold, track], [0, 2, 1], 3)


def state_labels(time, volts):
    """Index into STATES for each point, or None where the run has no ready output."""
    if "rdy" not in volts:
        return None
    supply = volts["vdd"][-1]
    half = volts["vdd"] / 2
    ramped = np.arange(len(time)) >= int(np.argmax(volts["vdd"] >= 0.99 * supply))
    down = volts["pd"] > half if "pd" in volts else np.zeros(len(time), bool)

    # Overloads last one clock period past the input's return, so the recovery counts too
    beyond = np.zeros(len(time), bool)
    for node in ("inps", "inns"):
        if node in volts:
            beyond |= np.abs(volts[node] - volts["vcm"]) > OVERLOAD_V
    period = overload_tail(time, volts)
    overload = beyond.copy()
    for end in time[np.nonzero(beyond[:-1] & ~beyond[1:])[0]]:
        overload |= (time > end) & (time <= end + period)

    # A mode change is the clock period after each PD edge
    change = np.zeros(len(time), bool)
    for edge in time[np.nonzero(np.diff(down.astype(int)))[0] + 1]:
        change |= (time >= edge) & (time <= edge + period)
    parked = volts["rdy"] < half
    return np.select([~ramped, change, down, overload & ~parked, parked], [0, 5, 4, 3, 1], 2)


def overload_tail(time, volts):
    """The clock period, from the spacing of P1's rising edges."""
    rising = time[np.nonzero((volts["p1"][:-1] < volts["vdd"][:-1] / 2) & (volts["p1"][1:] >= volts["vdd"][1:] / 2))[0] + 1]
    return float(np.median(np.diff(rising))) if len(rising) > 2 else 0.0


class Peaks:
    """The worst value of each label, with its device, pair and time, kept per kind."""

    def __init__(self, labels, time, count):
        self.labels, self.time = labels, time
        self.starts = segments(labels)
        self.owner = labels[self.starts]
        self.count = count
        self.found = {}

    def add(self, kind, stress, path, pair):
        segment_peaks = np.maximum.reduceat(stress, self.starts)
        for label in range(self.count):
            mine = np.nonzero(self.owner == label)[0]
            if not len(mine):
                continue
            best = mine[int(np.argmax(segment_peaks[mine]))]
            stop = self.starts[best + 1] if best + 1 < len(self.starts) else len(stress)
            point = self.starts[best] + int(np.argmax(stress[self.starts[best]:stop]))
            self.found.setdefault((kind, label), []).append((float(stress[point]), (path, pair, float(self.time[point]))))

    def worst(self, kind, label):
        entries = self.found.get((kind, label), [])
        return max(entries, key=lambda entry: entry[0]) if entries else (-np.inf, None)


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


def measure_run(devices, raw):
    """Worst stress of one run: totals, and peaks by phase window and by state."""
    time, volts = read_raw(raw)
    print(f"stress_post: {raw.name}: {len(time)} points to {time[-1]:.4g} s", flush=True)

    # Check that every node was saved
    needed = {"vdd", "p1", "p2"} | {node for _, _, nodes in devices for node in nodes.values()}
    missing = sorted(needed - set(volts) - {"0"})
    if missing:
        raise Failure(f"{raw.name}: {len(missing)} nodes are missing from the raw file, ngspice may have collapsed them: {' '.join(missing[:20])}")
    volts["0"] = np.zeros_like(time)
    supply = volts["vdd"][-1]
    if supply <= 0:
        raise Failure(f"{raw.name}: the final supply is {supply:g} V")

    # Label every point by phase window and, where the deck has a ready output, by state
    phases = phase_labels(time, volts)
    for index, window in enumerate(WINDOWS):
        if not (phases == index).any():
            raise Failure(f"the {window} window holds no time point in {raw.name}")
    states = state_labels(time, volts)
    by_phase = Peaks(phases, time, len(WINDOWS))
    by_state = Peaks(states, time, len(STATES)) if states is not None else None

    # Collect each device's worst stress in every window and state
    oxide, reverse, forward = (-np.inf, None), (-np.inf, None), (-np.inf, None)
    for path, model, nodes in devices:
        if FET.fullmatch(model):
            for first, second in OXIDE_PAIRS:
                stress = np.abs(volts[nodes[first]] - volts[nodes[second]])
                oxide = worse(oxide, stress, path, f"{first}-{second}", time)
                for peaks in filter(None, (by_phase, by_state)):
                    peaks.add("oxide", stress, path, f"{first}-{second}")
        for pair, high, low in junctions(model, nodes):
            bias = volts[high] - volts[low]
            reverse = worse(reverse, bias, path, pair, time)
            forward = worse(forward, -bias, path, pair, time)
            for peaks in filter(None, (by_phase, by_state)):
                peaks.add("forward", -bias, path, pair)
    return supply, oxide, reverse, forward, by_phase, by_state


def describe(value, where):
    path, pair, moment = where
    return f"{value * 1000:.1f} mV across {pair} of {path} at {moment:.4g} s"


def report_run(name, by_phase, by_state):
    """Print the worst forward bias of each window and the worst devices of each window and state."""
    tag = "" if name is None else f"{name}: "
    for index, window in enumerate(WINDOWS):
        value, where = by_phase.worst("forward", index)
        if value > 0:
            print(f"stress_post: {tag}worst forward bias in the {window} window {describe(value, where)}")
        else:
            print(f"stress_post: {tag}no forward bias in the {window} window")
    for kind, title in (("oxide", "oxide stress"), ("forward", "forward bias")):
        for index, window in enumerate(WINDOWS):
            listed = ranking(by_phase.found.get((kind, index), []))
            if kind == "forward":
                listed = [entry for entry in listed if entry[0] > 0]
            print(f"stress_post: {tag}{title} in the {window} window, worst devices:")
            if not listed:
                print("stress_post:   none")
            for rank, (value, where) in enumerate(listed, 1):
                print(f"stress_post:   {rank}. {describe(value, where)}")
    if by_state is None:
        return
    for index, state in enumerate(STATES):
        if not (by_state.labels == index).any():
            print(f"stress_post: {tag}state {state}: no time point")
            continue
        span = by_state.time[by_state.labels == index]
        print(f"stress_post: {tag}state {state} from {span[0]:.4g} s to {span[-1]:.4g} s")
        for kind, title in (("oxide", "oxide stress"), ("forward", "forward bias")):
            value, where = by_state.worst(kind, index)
            print(f"stress_post: {tag}state {state}, worst {title} {describe(value, where)}")


def main(arguments):
    try:
        if arguments:
            folder = Path(arguments[0])
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise Failure("no folder given and SIGNOFF_DIR is not set")
        deck = folder / "run.sp"
        devices = flatten(read_netlist(deck))
        fets = sum(1 for _, model, _ in devices if FET.fullmatch(model))
        print(f"stress_post: kit devices {fets} MOSFET, {len(devices) - fets} diode", flush=True)
        if not devices:
            raise Failure("the deck holds no kit MOSFET or diode")
        names = raw_names(deck)
        print(f"stress_post: reading {deck} and {', '.join(names)}", flush=True)

        # Measure each run in turn, so one run's waveforms are in memory at a time
        supply, oxide, reverse, forward = None, (-np.inf, None), (-np.inf, None), (-np.inf, None)
        state_worst = {}
        for name in names:
            run = None if len(names) == 1 else Path(name).stem
            found = measure_run(devices, folder / name)
            supply = found[0] if supply is None else min(supply, found[0])
            oxide, reverse, forward = (max(held, new, key=lambda entry: entry[0]) for held, new in zip((oxide, reverse, forward), found[1:4]))
            report_run(run, *found[4:])
            if found[5] is not None:
                for index, state in enumerate(STATES):
                    for kind in ("oxide", "forward"):
                        value = found[5].worst(kind, index)
                        if value[1] is not None and value[0] > state_worst.get((kind, state), (-np.inf, None))[0]:
                            state_worst[kind, state] = value
        if state_worst:
            for state in STATES:
                if ("oxide", state) not in state_worst:
                    raise Failure(f"the {state} state holds no time point in any run")
    except Failure as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    print(f"stress_post: final supply {supply:.4f} V")
    print(f"stress_post: worst oxide stress {describe(*oxide)}")
    print(f"stress_post: worst reverse junction {describe(*reverse)}")
    if forward[0] > 0:
        print(f"stress_post: worst forward bias over the run {describe(*forward)}")
    else:
        print("stress_post: no forward bias over the run")

    # Name the worst device of each state over every run
    for state in STATES if state_worst else ():
        for kind, title in (("oxide", "oxide stress"), ("forward", "forward bias")):
            print(f"stress_post: {state}, worst {title} of every run {describe(*state_worst[kind, state])}")
    print(f"oxide_margin_mv = {(supply - oxide[0]) * 1000:.3f}")
    print(f"junction_margin_mv = {(2 * supply - reverse[0]) * 1000:.3f}")
    print(f"forward_bias_mv = {max(forward[0], 0.0) * 1000:.3f}")
    if state_worst:
        operation = max(value for (kind, state), (value, _) in state_worst.items() if kind == "forward" and state != "ramp")
        print(f"forward_bias_operation_mv = {max(operation, 0.0) * 1000:.3f}")
        for state in STATES:
            key = state.replace(" ", "_").replace("-", "_")
            print(f"oxide_margin_{key}_mv = {(supply - state_worst['oxide', state][0]) * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
