# Trim ngspice session

import ctypes
import math
import re
from pathlib import Path

import trim_procedure
from trim_procedure import TrimError

LIBRARY_PATH = "/usr/local/lib/libngspice.so"
TIME_STEP = "1n"
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

# Extra deck lines placed after the fixture, for example a common-mode
# feedback preset such as ".ic v(xdut.cmc)=0.9". Empty while the macro
# starts on its own.

# Parameters that the fixture defines when the header leaves them out
BENCHES = Path(__file__).resolve().parents[1] / "benches"
DEFAULT_PARAMETERS = {"vdd": "1.8", "vcm": "0.9", "fclk": "20e6"}

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


ERROR_PATTERN = re.compile(r"error|aborted|timestep too small", re.IGNORECASE)


def header_parameters(header_text):
    names = set()
    for line in header_text.splitlines():
        text = line.strip()
        if not text.lower().startswith(".param"):
            continue
        for match in re.finditer(r"([A-Za-z_]\w*)\s*=", text[len(".param"):]):
            names.add(match.group(1).lower())
    return names


def fixture_deck(header, netlist, top):
    defined = header_parameters(Path(header).read_text())
    lines = [
        "* hawtrak offset trim",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "",
    ]

    # add defaults the header does not set
    for name, value in DEFAULT_PARAMETERS.items():
        if name not in defined:
            lines.append(f".param {name}={value}")
    lines.append(".csparam trim_period={1/fclk}")
    lines.append("")

    lines += [
        ".param tclk=0",
        ".param cmcic=0.5",
        f'.include "{BENCHES / "clocks.inc"}"',
        f'.include "{BENCHES / "load.inc"}"',
        "VDD vdd 0 {vdd}",
        "VCM vcm 0 {vcm}",
        "",
        "* inputs shorted to common mode",
        "RINP inp vcm 500",
        "RINN inn vcm 500",
        "",
        "* CMFB capacitors preset to their refreshed level",
        ".ic v(xdut.cmc)={cmcic} v(outp)={vcm} v(outn)={vcm}",
    ]

    # preset the sequencer to its running state; a stand-in top has none
    if "hawtrak_sequencer" in Path(top).read_text():
        lines.append(f'.include "{BENCHES / "ready.inc"}"')
    lines += ["", ".end", ""]
    return "\n".join(lines)


# The session is driven through the shared library rather than a pipe,
# because the plot name and the time vector of each trial can then be read
# directly, which is how a trial that wrote nothing new is caught.
class NgspiceSession:
    def __init__(self, library=LIBRARY_PATH, log=None, search_path=None):
        if not Path(library).is_file():
            raise TrimError(f"ngspice shared library {library} not found")
        self.output = []
        self.exit_status = None
        self.log = log
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # keep references, ngspice calls back into them
        self.callbacks = (
            SEND_CHAR(self.on_output),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self.on_exit),
            SEND_DATA(lambda data, count, ident, user: 0),
            SEND_INIT_DATA(lambda data, ident, user: 0),
            BACKGROUND_RUNNING(lambda running, ident, user: 0),
        )

        # start with the settings of the signoff decks
        self.library.ngSpice_Init(*self.callbacks, None)
        for setting in SETTINGS:
            self.command(setting)

        # let netlists include files by paths relative to the project root
        if search_path is not None:
            self.command(f"setcs sourcepath = ( $sourcepath '{search_path}' )")

    def on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.output.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
        return 0

    def on_exit(self, status, unload, quit_request, ident, user):
        self.exit_status = status
        return 0

    def command(self, text):
        start = len(self.output)
        status = self.library.ngSpice_Command(text.encode())
        produced = self.output[start:]
        errors = [line[len("stderr "):] for line in produced if line.startswith("stderr") and ERROR_PATTERN.search(line)]
        if self.exit_status is not None:
            raise TrimError(f"ngspice exited with status {self.exit_status} on '{text}': {'; '.join(errors)}")
        if status != 0 or errors:
            raise TrimError(f"ngspice failed on '{text}': {'; '.join(errors) or f'status {status}'}")
        return [line.split(" ", 1)[1] if " " in line else "" for line in produced]

    def current_plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise TrimError(f"no vector {name}")
        length = info.contents.v_length
        return [info.contents.v_realdata[index] for index in range(length)]


class TrimBench:
    def __init__(self, session, deck_path, periods):
        if periods < 2:
            raise TrimError(f"{periods} periods a trial, at least 2 are needed")
        self.session = session
        self.periods = periods
        self.session.command(f"source {deck_path}")
        self.period = self.session.vector("const.trim_period")[0]
        if not math.isfinite(self.period) or self.period <= 0:
            raise TrimError(f"clock period {self.period} s is not usable")
        self.sample_time = periods * self.period - 1.0e-9

    def measure(self, trial, code, temperature, supply):
        session = self.session

        # set code and supply, then reload
        for bit, level in enumerate(trim_procedure.code_bits(code)):
            session.command(f"alterparam trim_b{bit}={level}")
        session.command(f"alterparam vdd={supply}")
        session.command("reset")

        # Set the temperature after the reset, because the reset restores the
        # .temp of the header.
        session.command(f"option temp={temperature}")

        # preset the CMFB to VBCM of this condition, then reload again
        session.command("op")
        preset = session.vector(f"{session.current_plot()}.xdut.vbcm")
        if not preset or not math.isfinite(preset[0]):
            raise TrimError(f"trial {trial} found no operating point for the CMFB preset")
        session.command(f"alterparam cmcic={preset[0]:.6f}")
        session.command("reset")
        session.command(f"option temp={temperature}")

        # Run the trial longer while the held value still moves, because a
        # condition can start from an operating point some periods away from its own.
        periods = self.periods
        while periods:
            plot, value = self.transient(trial, periods)
            self.trial_periods = periods
            periods = trim_procedure.longer_trial(periods, self.last_change)
        return trim_procedure.Measurement(trial=trial, plot=plot, value=value)

    def transient(self, trial, periods):
        session = self.session
        stop_time = periods * self.period
        sample_time = stop_time - 1.0e-9

        # run and check for a new, complete plot
        previous_plot = session.current_plot()
        session.command(f"tran {TIME_STEP} {stop_time:.6e}")
        plot = session.current_plot()
        if not plot.startswith("tran") or plot == previous_plot:
            raise TrimError(f"trial {trial} made no new transient plot (current plot {plot})")
        time = session.vector(f"{plot}.time")
        if not time or time[-1] < stop_time * (1 - 1e-9):
            reached = time[-1] if time else 0.0
            raise TrimError(f"trial {trial} stopped at {reached:.4e} s of {stop_time:.4e} s")

        # read the held value and the one a period earlier
        session.command("let trim_difference = v(outp) - v(outn)")
        held = f"held_t{trial}_{periods}"
        lines = session.command(f"meas tran {held} find trim_difference at={sample_time:.6e}")
        value = trim_procedure.parse_measure_line(lines, held)
        earlier = f"earlier_t{trial}_{periods}"
        lines = session.command(f"meas tran {earlier} find trim_difference at={sample_time - self.period:.6e}")
        self.last_change = value - trim_procedure.parse_measure_line(lines, earlier)
        return plot, value
