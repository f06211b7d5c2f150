import argparse
import ctypes
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cedra.bench import BenchError, environment, existing

LIBRARY = "/usr/local/lib/libngspice.so"
FIXTURE = "benches/trim_fixture.sp"
BITS = 6
MID_CODE = 32
TEST_CHARGE_FC = 1.0

# The same variables as signoff's own decks, since ngbehavior changes how the kit draws its mismatch
SPICE_SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue")

# A transient op counts as a failure because it leaves the discriminator's latch undefined, and
# an ignored netlist line because the circuit is then not the one drawn
FAILURE = re.compile(r"\berror\b|abort|cannot recover|timestep too small|transient op started|\bignored\b", re.I)
MISMATCH_SWITCH = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\S+", re.I | re.M)


class TrimError(BenchError):
    pass


class SimulationError(TrimError):
    pass


@dataclass(frozen=True)
class Settings:
    threshold_steps: int = 16
    charge_range_fc: float = 16.0
    charge_steps: int = 11
    delay: float = 0.3e-6
    stop: float = 1.5e-6
    step: float = 5e-9


# SEARCHES

@dataclass(frozen=True)
class Edge:
    lower: float
    upper: float
    decided: bool

    @property
    def middle(self):
        return 0.5 * (self.lower + self.upper)


@dataclass(frozen=True)
class Trim:
    untrimmed: Edge
    code: int
    trimmed: Edge

    @property
    def offset_untrimmed_fc(self):
        return self.untrimmed.middle - TEST_CHARGE_FC

    @property
    def offset_trimmed_fc(self):
        return self.trimmed.middle - TEST_CHARGE_FC


def bisect(rises, low, high, steps):
    lower, upper = low, high
    outcomes = set()
    for _ in range(steps):
        middle = 0.5 * (lower + upper)
        outcome = bool(rises(middle))
        outcomes.add(outcome)
        if outcome:
            upper = middle
        else:
            lower = middle

    # A search whose trials all agree has not seen its edge inside the range
    return Edge(lower, upper, outcomes == {False, True})


def find_threshold(fires_at, low, high, steps):
    return bisect(lambda threshold: not fires_at(threshold), low, high, steps)


def find_charge(fires_with, limit, steps):
    return bisect(fires_with, -limit, limit, steps)


def find_code(fires_at, bits=BITS):
    # Highest code at which the test charge stays quiet. The next code up fires, but it may fire
    # at rest as well, because a slow discriminator needs more overdrive for a pulse than at DC.
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if not fires_at(trial):
            code = trial
    return code


def trim(fires, settings):
    untrimmed = find_charge(lambda charge: fires(MID_CODE, charge), settings.charge_range_fc, settings.charge_steps)
    code = find_code(lambda trial: fires(trial, TEST_CHARGE_FC))
    trimmed = find_charge(lambda charge: fires(code, charge), settings.charge_range_fc, settings.charge_steps)
    return Trim(untrimmed, code, trimmed)


# NGSPICE LIBRARY

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# libngspice can be started only once in a process, so every caller shares one session
_sessions = {}


class Ngspice:
    def __init__(self, library):
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.log = None
        self.exited = None
        self.callbacks = (
            _SendChar(self._receive),
            _SendStat(lambda text, identity, user: 0),
            _ControlledExit(self._exit),
            _BackgroundRunning(lambda running, identity, user: 0),
        )
        send, status, leave, background = self.callbacks
        self.library.ngSpice_Init(send, status, leave, None, None, background, None)
        for setting in SPICE_SETTINGS:
            self.command(setting)

    def _receive(self, text, identity, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, identity, user):
        self.exited = status
        return 0

    def command(self, text):
        if self.exited is not None:
            raise SimulationError(f"ngspice stopped (status {self.exited}) and takes no more commands")
        first = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        errors = [line.removeprefix("stderr ").strip() for line in self.lines[first:] if line.startswith("stderr")]
        failed = status != 0 or self.exited is not None or any(FAILURE.search(line) for line in errors)
        if failed:
            detail = [line for line in errors if FAILURE.search(line) or not line.lower().startswith(("note", "warning"))]
            raise SimulationError(f"ngspice '{text}' failed: {'; '.join(detail[:4]) or f'status {status}'}")

    def load(self, deck):
        if " " in str(deck):
            raise SimulationError(f"ngspice cannot source a path with a space: {deck}")
        self.command(f"source {deck}")

    def remove(self):
        self.command("destroy all")
        self.command("remcirc")

    def current_plot(self):
        name = self.library.ngSpice_CurPlot()
        return name.decode() if name else None

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"ngspice has no vector '{name}' in plot {self.current_plot()}")
        info = pointer.contents
        if not info.real or info.length <= 0:
            raise SimulationError(f"ngspice vector '{name}' holds no real data")
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()

    def write_log(self, path):
        if self.log:
            self.log.close()
        self.log = open(path, "w", buffering=1)


def session(library=LIBRARY, log=None):
    if library not in _sessions:
        _sessions[library] = Ngspice(library)
    spice = _sessions[library]
    if log:
        spice.write_log(log)
    return spice


# CHANNEL

class Channel:
    def __init__(self, spice, vdd, settings, trace, label):
        self.spice = spice
        self.vdd = vdd
        self.settings = settings
        self.trace = trace
        self.label = label
        self.values = {}
        self.threshold = float("nan")
        self.runs = 0

    def set_threshold(self, threshold):
        self._alter("vth", "dc", f"{threshold:.9g}")
        self.threshold = threshold

    def set_code(self, code):
        if not 0 <= code < 1 << BITS:
            raise TrimError(f"code {code} is outside the DAC")
        for bit in range(BITS):
            level = self.vdd if code >> bit & 1 else 0.0
            self._alter(f"vtrim{bit}", "dc", f"{level:.9g}")

    def set_charge(self, charge_fc):
        amplitude = charge_fc * 1e-15 / 1e-9
        delay = self.settings.delay
        period = 10 * self.settings.stop
        self._alter("idet", "pulse", f"[ 0 {amplitude:.9g} {delay:.9g} 1e-10 1e-10 9e-10 {period:.9g} ]")

    def fires(self, code, charge_fc):
        self.set_code(code)
        self.set_charge(charge_fc)
        hit = self._transient()

        # A negative charge pulls the shaper down, so a channel that sits above its threshold
        # at rest fires for that charge only if its hit stays high through the dip
        if charge_fc >= 0:
            reading, level = "max", float(hit.max())
        else:
            reading, level = "min", float(hit.min())
        outcome = level > self.vdd / 2
        self.trace.write(
            f"{self.label} code {code:2d} charge {charge_fc:9.5f} fC threshold {self.threshold:.6f} V "
            f"{reading}(hit) {level:.3f} V {'fires' if outcome else 'quiet'}\n"
        )
        return outcome

    def fires_at_threshold(self, threshold):
        self.set_threshold(threshold)
        return self.fires(MID_CODE, TEST_CHARGE_FC)

    def _alter(self, source, parameter, value):
        if self.values.get((source, parameter)) == value:
            return
        self.spice.command(f"alter @{source}[{parameter}] = {value}")
        self.values[(source, parameter)] = value

    def _transient(self):
        # Each run starts from its own operating point, and its plot is dropped after reading
        before = self.spice.current_plot()
        self.spice.command(f"tran {self.settings.step:.6g} {self.settings.stop:.6g}")
        self.runs += 1
        plot = self.spice.current_plot()
        if plot == before or not plot or not plot.startswith("tran"):
            raise SimulationError(f"the transient made no new plot (current plot {plot})")
        time = self.spice.vector("time")
        hit = self.spice.vector("v(hit)")
        if hit.shape != time.shape or not np.all(np.isfinite(hit)):
            raise SimulationError("v(hit) is not finite or does not match the time vector")
        if time[-1] < self.settings.stop * (1 - 1e-6):
            raise SimulationError(f"the transient stopped at {time[-1]:.4g} s of {self.settings.stop:.4g} s")
        self.spice.command("destroy all")
        return hit


# COMMAND BENCH

def nominal_header(text):
    nominal, count = MISMATCH_SWITCH.subn(r"\g<1>0", text)
    if count != 1:
        raise TrimError(f"the header sets MC_MM_SWITCH {count} times, expected once")
    return nominal


def write_deck(path, title, header, netlist, fixture, saves="v(hit)"):
    path.write_text(
        f"* {title}\n"
        f'.include "{header}"\n'
        f'.include "{netlist}"\n'
        f'.include "{fixture}"\n'
        f".save {saves}\n"
        ".end\n"
    )


def run(fixture, library, settings=Settings()):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = existing(environment("SIGNOFF_HEADER"), "header")
    netlist = existing(environment("SIGNOFF_NETLIST"), "netlist")
    fixture = existing(fixture, "fixture")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise TrimError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}', not a number") from None

    # DECKS
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / "trim_header_nominal.spice"
    nominal.write_text(nominal_header(header.read_text()))
    nominal_deck = folder / "trim_nominal.sp"
    sample_deck = folder / "trim_sample.sp"
    write_deck(nominal_deck, "cedra trim, mismatch off", nominal, netlist, fixture)
    write_deck(sample_deck, "cedra trim, sample", header, netlist, fixture)

    spice = session(library, log=folder / "trim_ngspice.log")
    with open(folder / "trim.log", "w") as trace:

        # GLOBAL THRESHOLD
        spice.load(nominal_deck)
        channel = Channel(spice, vdd, settings, trace, "nominal")
        edge = find_threshold(channel.fires_at_threshold, 0.0, vdd, settings.threshold_steps)
        if not edge.decided:
            raise TrimError(f"no threshold between 0 and {vdd} V separates firing from quiet for {TEST_CHARGE_FC} fC at code {MID_CODE}")
        threshold = edge.lower
        runs = channel.runs
        spice.remove()

        # SAMPLE
        spice.load(sample_deck)
        channel = Channel(spice, vdd, settings, trace, "sample")
        channel.set_threshold(threshold)
        result = trim(channel.fires, settings)
        runs += channel.runs
        spice.remove()

    summary = (
        f"threshold {threshold:.6f} V, edge at code {MID_CODE} {result.untrimmed.middle:.4f} fC, "
        f"code {result.code}, edge {result.trimmed.middle:.4f} fC, {runs} transients"
    )
    print(f"cedra.trim: {summary}", file=sys.stderr)

    # UNDECIDED SEARCHES
    for name, edge in (("untrimmed", result.untrimmed), ("trimmed", result.trimmed)):
        if not edge.decided:
            raise TrimError(
                f"the {name} charge search saw no edge within {settings.charge_range_fc} fC "
                f"(every trial {'fired' if edge.upper < settings.charge_range_fc else 'stayed quiet'})"
            )
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cedra.trim")
    parser.add_argument("--fixture", default=FIXTURE)
    parser.add_argument("--library", default=LIBRARY)
    options = parser.parse_args(arguments)
    try:
        result = run(options.fixture, options.library)
    except (BenchError, OSError) as error:
        print(f"cedra.trim: {error}", file=sys.stderr)
        return 1
    print(f"offset_untrimmed_fc = {abs(result.offset_untrimmed_fc):.6g}")
    print(f"offset_trimmed_fc = {abs(result.offset_trimmed_fc):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
