# Hawtrak model fixture

import math
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "trim"))

import ngspice_session  # noqa: E402
import trim_procedure  # noqa: E402
from trim_procedure import TrimError  # noqa: E402

# One input level a period, each ramped in over the first nanosecond of its
# track as in the settling bench
LEVEL_COUNT = 8
RAMP_TIME = 1.0e-9
READ_BEFORE_PERIOD_END = 1.0e-9
P2_RISE_AFTER_MIDDLE = -0.5e-9
FINE_TIME_STEP = "20p"


def input_level_names():
    return [f"vin{index}" for index in range(LEVEL_COUNT)]


def input_source_lines():
    names = input_level_names()
    points = [f"0 {{vcm+{names[0]}/2}}"]
    for index in range(1, LEVEL_COUNT):
        points.append(
            f"{{{index}*per}} {{vcm+{names[index - 1]}/2}} "
            f"{{{index}*per+{RAMP_TIME:g}}} {{vcm+{names[index]}/2}}"
        )
    lines = ["VIP inps 0 PWL(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return lines


def fixture_deck(header, netlist, top):
    defined = ngspice_session.header_parameters(Path(header).read_text())
    lines = [
        "* hawtrak model extraction",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "",
    ]

    # add defaults the header does not set
    for name, value in ngspice_session.DEFAULT_PARAMETERS.items():
        if name not in defined:
            lines.append(f".param {name}={value}")
    lines.append(".csparam model_period={1/fclk}")
    lines.append(".csparam model_vdd={vdd}")
    lines.append(".csparam model_vcm={vcm}")
    lines.append("")

    lines += [
        ".param tclk=0",
        ".param cmcic=0.5",
        ".param " + " ".join(f"{name}=0" for name in input_level_names()),
        f'.include "{BENCHES / "clocks.inc"}"',
        f'.include "{BENCHES / "load.inc"}"',
        "VDD vdd 0 {vdd}",
        "VCM vcm 0 {vcm}",
        "",
        "* differential input, one level a period, from 500 ohm a side",
        *input_source_lines(),
        "EIN inns 0 vol='2*v(vcm)-v(inps)'",
        "RIP inps inp 500",
        "RIN inns inn 500",
        "",
        "* CMFB capacitors preset to their refreshed level",
        ".ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}",
    ]

    # preset the sequencer to its running state; a stand-in top has none
    if "hawtrak_sequencer" in Path(top).read_text():
        lines.append(f'.include "{BENCHES / "ready.inc"}"')
    lines += ["", ".end", ""]
    return "\n".join(lines)


def padded_levels(levels):
    if not 1 <= len(levels) <= LEVEL_COUNT:
        raise TrimError(f"{len(levels)} input levels, the fixture takes 1 to {LEVEL_COUNT}")
    return list(levels) + [levels[-1]] * (LEVEL_COUNT - len(levels))


def breakpoints(levels, period):
    levels = padded_levels(levels)
    points = [(0.0, levels[0])]
    for index in range(1, LEVEL_COUNT):
        points.append((index * period, levels[index - 1]))
        points.append((index * period + RAMP_TIME, levels[index]))
    return points


def read_time(period_index, period):
    return (period_index + 1) * period - READ_BEFORE_PERIOD_END


def p2_rising_edge(period_index, period):
    return period_index * period + period / 2 + P2_RISE_AFTER_MIDDLE


class Transient:
    def __init__(self, tag, plot, time, difference, top_difference):
        self.tag = tag
        self.plot = plot
        self.time = time
        self.difference = difference
        self.top_difference = top_difference


class ModelBench:
    def __init__(self, session, deck_path):
        self.session = session
        self.session.command(f"source {deck_path}")
        self.period = self.session.vector("const.model_period")[0]
        if not math.isfinite(self.period) or self.period <= 0:
            raise TrimError(f"clock period {self.period} s is not usable")
        self.supply = self.session.vector("const.model_vdd")[0]
        self.common_mode = self.session.vector("const.model_vcm")[0]
        if not all(math.isfinite(value) and value > 0 for value in (self.supply, self.common_mode)):
            raise TrimError(f"supply {self.supply} V or common mode {self.common_mode} V is not usable")
        self.plots = set()

    def run(self, tag, code, levels, periods, time_step=ngspice_session.TIME_STEP):
        session = self.session
        if periods < 2:
            raise TrimError(f"run {tag} has {periods} periods, at least 2 are needed")

        # set code and input levels, then reload
        for bit, level in enumerate(trim_procedure.code_bits(code)):
            session.command(f"alterparam trim_b{bit}={level}")
        for name, level in zip(input_level_names(), padded_levels(levels)):
            session.command(f"alterparam {name}={level:.9g}")
        session.command("reset")

        # preset the CMFB to VBCM, then reload again
        session.command("op")
        preset = session.vector(f"{session.current_plot()}.xdut.vbcm")
        if not preset or not math.isfinite(preset[0]):
            raise TrimError(f"run {tag} found no operating point for the CMFB preset")
        session.command(f"alterparam cmcic={preset[0]:.6f}")
        session.command("reset")

        # A reset drops the save list, so it is given again after each one.
        session.command("save v(outp) v(outn) v(xdut.topp) v(xdut.topn)")

        # run and check for a new, complete plot
        stop_time = periods * self.period
        previous_plot = session.current_plot()
        session.command(f"tran {time_step} {stop_time:.6e}")
        plot = session.current_plot()
        if not plot.startswith("tran") or plot == previous_plot or plot in self.plots:
            raise TrimError(f"run {tag} made no new transient plot (current plot {plot})")
        self.plots.add(plot)
        time = session.vector(f"{plot}.time")
        if not time or time[-1] < stop_time * (1 - 1e-9):
            reached = time[-1] if time else 0.0
            raise TrimError(f"run {tag} stopped at {reached:.4e} s of {stop_time:.4e} s")
        outp = session.vector(f"{plot}.outp")
        outn = session.vector(f"{plot}.outn")
        topp = session.vector(f"{plot}.xdut.topp")
        topn = session.vector(f"{plot}.xdut.topn")
        if not len(outp) == len(outn) == len(topp) == len(topn) == len(time):
            raise TrimError(f"run {tag} returned vectors of unequal length")
        difference = [high - low for high, low in zip(outp, outn)]
        top_difference = [high - low for high, low in zip(topp, topn)]
        return Transient(tag, plot, time, difference, top_difference)
