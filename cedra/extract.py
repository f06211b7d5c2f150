import math
import re
from dataclasses import dataclass

import numpy as np

# The band where the pulse lives, above the bias filters and below the second pole
TRANSCONDUCTANCE_FREQUENCY = 100e3
CAPACITANCE_FREQUENCY = 1e6
POLE_BAND = (1e6, 30e6)
SMALL_STEP = 2e-3
SINK_SOFTNESS = 0.02
BOUND_FLATNESS = 0.01
BOUND_STEP = 0.25
GATE_TOLERANCE = 2e-3
POLYNOMIAL_ORDER = 5
BITS = 6
CODES = 1 << BITS
# tanh goes from 10 % to 90 % of its swing over 2 atanh(0.8) of its argument
TANH_SPAN = 2 * math.atanh(0.8)

MIM = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_high_po"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class Amplifier:
    gm: float
    gout: float
    cin: float
    cout: float
    pole: float
    feedthrough: float


@dataclass(frozen=True)
class Feedback:
    bound: float
    slope: float
    copies: float


@dataclass(frozen=True)
class Dac:
    base: float
    weights: tuple
    residual: float


@dataclass(frozen=True)
class Discriminator:
    offset: float
    hysteresis: float
    slope: float
    delay: float


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    parameters: dict
    value: float | None


# AMPLIFIER

def amplifier(frequency, input_driven, output_driven):
    # Each run holds both ports and drives one. Its columns are the currents into the amplifier at
    # the input and at the output, as complex numbers.
    frequency = _increasing(frequency)
    input_current, output_current = (_complex(column, frequency) for column in input_driven)
    feedback_current, load_current = (_complex(column, frequency) for column in output_driven)

    # TRANSCONDUCTANCE AND SECOND POLE
    transfer = output_current
    gm = float(np.real(_at(frequency, transfer, TRANSCONDUCTANCE_FREQUENCY)))
    if not gm > 0:
        raise ExtractionError(f"the amplifier's transconductance at {TRANSCONDUCTANCE_FREQUENCY:g} Hz is {gm:.4g} S, not positive")
    band = (frequency >= POLE_BAND[0]) & (frequency <= POLE_BAND[1])
    if np.count_nonzero(band) < 3:
        raise ExtractionError(f"fewer than 3 points from {POLE_BAND[0]:g} to {POLE_BAND[1]:g} Hz for the second pole")
    lag = np.imag(gm / transfer[band])
    inverse_pole = float(np.sum(lag * frequency[band]) / np.sum(frequency[band] ** 2))
    if not inverse_pole > 0:
        raise ExtractionError("the transconductance does not lag in phase, so it shows no second pole")

    # OUTPUT CONDUCTANCE AND CAPACITANCES
    load = _at(frequency, load_current, CAPACITANCE_FREQUENCY)
    gout = float(np.real(_at(frequency, load_current, TRANSCONDUCTANCE_FREQUENCY)))
    cout = float(np.imag(load)) / (2 * np.pi * CAPACITANCE_FREQUENCY)
    feedthrough = -float(np.imag(_at(frequency, feedback_current, CAPACITANCE_FREQUENCY))) / (2 * np.pi * CAPACITANCE_FREQUENCY)
    cin = float(np.imag(_at(frequency, input_current, CAPACITANCE_FREQUENCY))) / (2 * np.pi * CAPACITANCE_FREQUENCY) - feedthrough
    for name, value in (("output conductance", gout), ("output capacitance", cout), ("input capacitance", cin)):
        if not value > 0:
            raise ExtractionError(f"the amplifier's {name} is {value:.4g}, not positive")
    return Amplifier(gm, gout, cin, cout, 1 / inverse_pole, feedthrough)


def ground_admittance(frequency, currents):
    # Currents into the cell at every held port while one is driven: what they leave to the supplies
    # is the driven node's load, a capacitance at 1 MHz and a conductance at 100 kHz.
    frequency = _increasing(frequency)
    total = sum(_complex(current, frequency) for current in currents)
    capacitance = float(np.imag(_at(frequency, total, CAPACITANCE_FREQUENCY))) / (2 * np.pi * CAPACITANCE_FREQUENCY)
    conductance = float(np.real(_at(frequency, total, TRANSCONDUCTANCE_FREQUENCY)))
    return capacitance, conductance


def transfer(frequency, current):
    # Current into the cell at a held port while another is driven, as the conductance and the
    # capacitance of an element between the two
    frequency = _increasing(frequency)
    current = _complex(current, frequency)
    conductance = -float(np.real(_at(frequency, current, TRANSCONDUCTANCE_FREQUENCY)))
    capacitance = -float(np.imag(_at(frequency, current, CAPACITANCE_FREQUENCY))) / (2 * np.pi * CAPACITANCE_FREQUENCY)
    return conductance, capacitance


def transconductor(offset, gm, sink, scale):
    # The model's output current: the input device's share above the bleed against the fixed sink
    share = sink + gm * scale * (np.exp(-np.asarray(offset, dtype=float) / scale) - 1)
    width = SINK_SOFTNESS * sink
    return sink - (np.maximum(share, 0) + width * np.log1p(np.exp(-np.abs(share) / width)))


def input_curve(sweep, current, level):
    # Output current against input voltage about the operating level, with the output held
    sweep = _increasing(sweep)
    current = np.asarray(current, dtype=float)
    _finite(current)
    if not sweep[0] < level < sweep[-1]:
        raise ExtractionError(f"the input sweep from {sweep[0]:.4g} to {sweep[-1]:.4g} V misses the level {level:.4g} V")
    offset = sweep - level
    current = current - np.interp(level, sweep, current)

    # SLOPE AT THE LEVEL
    small = np.abs(offset) <= 2 * SMALL_STEP
    if np.count_nonzero(small) < 3:
        raise ExtractionError(f"fewer than 3 points within {2 * SMALL_STEP * 1e3:g} mV of the input level")
    gm = float(np.polyfit(offset[small], current[small], 1)[0])
    if not gm > 0:
        raise ExtractionError(f"the transconductance is {gm:.4g} S, not positive")

    # BOUND
    # The sink's current is reached where the input device's share falls below the bleed
    top = current[-3:]
    if not np.ptp(top) <= BOUND_FLATNESS * np.max(top) or not np.max(top) > 0:
        raise ExtractionError(f"the output current is still rising at the end of the input sweep ({top[-1]:.4g} A), so it shows no bound")
    sink = float(np.max(top))

    # EXPONENTIAL SCALE OF THE INPUT DEVICE
    candidates = np.geomspace(0.01, 1.0, 2001)
    misfit = [np.sum((transconductor(offset, gm, sink, scale) - current) ** 2) for scale in candidates]
    scale = float(candidates[int(np.argmin(misfit))])
    error = float(np.max(np.abs(transconductor(offset, gm, sink, scale) - current)) / np.max(np.abs(current)))
    return gm, sink, scale, error


def conductance_curve(levels, conductances, level, order=POLYNOMIAL_ORDER):
    # Output conductance at the pulse's frequencies along the output's swing, each point from an AC
    # run at that level with the bias lines' filters in place as in a pulse. The current about the
    # operating level is then sum of g_k u^k, whose slope k g_k u^(k-1) is fitted to the points.
    levels = _increasing(levels)
    conductances = np.asarray(conductances, dtype=float)
    _finite(conductances)
    if conductances.shape != levels.shape:
        raise ExtractionError("levels and conductances differ in shape")
    if not levels[0] < level < levels[-1]:
        raise ExtractionError(f"the levels from {levels[0]:.4g} to {levels[-1]:.4g} V miss the operating level {level:.4g} V")
    if levels.size < 2 * order:
        raise ExtractionError(f"{levels.size} levels for {order} coefficients, at least {2 * order} needed")
    if np.any(conductances <= 0):
        raise ExtractionError("an output conductance is not positive")
    offset = levels - level
    design = np.column_stack([power * offset ** (power - 1) for power in range(1, order + 1)])
    weight = 1 / conductances
    coefficients, *_ = np.linalg.lstsq(design * weight[:, None], conductances * weight, rcond=None)
    error = float(np.max(np.abs(design @ coefficients / conductances - 1)))
    return tuple(float(value) for value in coefficients), error


def line_delay(frequency, current, conductance):
    # A long channel passes current to its far end as g / (1 + j w tau), so its conductance falls
    # to half at w tau = 1. The delay is read where it has fallen by 20 to 80 %.
    frequency = _increasing(frequency)
    admittance = -_complex(current, frequency)
    if not conductance > 0:
        raise ExtractionError(f"the element's conductance is {conductance:.4g} S, not positive")
    ratio = np.real(admittance) / conductance
    falling = (ratio > 0.2) & (ratio < 0.8)
    if np.count_nonzero(falling) < 2:
        raise ExtractionError("the element's conductance does not fall within the run, so its delay is not seen")
    delay = np.sqrt(1 / ratio[falling] - 1) / (2 * np.pi * frequency[falling])
    return float(np.median(delay))


# MOS RESISTORS

def polynomial(steps, currents, order=POLYNOMIAL_ORDER, each_sign=POLYNOMIAL_ORDER):
    # Current against voltage through the origin, sum of g_k u^k for k = 1 to order. Each point is
    # weighted by its own current, so the small steps hold the small-signal conductance.
    steps = np.asarray(steps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    _finite(steps, currents)
    if steps.shape != currents.shape or steps.ndim != 1:
        raise ExtractionError("steps and currents differ in shape")
    if np.count_nonzero(steps > 0) < each_sign or np.count_nonzero(steps < 0) < each_sign:
        raise ExtractionError(f"the sweep needs at least {each_sign} steps of each sign")
    if steps.size < 2 * order:
        raise ExtractionError(f"{steps.size} steps for {order} coefficients, at least {2 * order} needed")
    if np.any(steps * currents <= 0):
        raise ExtractionError("a step drives current against its own sign, so the element is no resistor")
    design = np.column_stack([steps ** power for power in range(1, order + 1)])
    weight = 1 / np.abs(currents)
    coefficients, *_ = np.linalg.lstsq(design * weight[:, None], currents * weight, rcond=None)
    if not coefficients[0] > 0:
        raise ExtractionError(f"the small-signal conductance is {coefficients[0]:.4g} S, not positive")
    residual = (design @ coefficients - currents) / currents
    return tuple(float(value) for value in coefficients), float(np.max(np.abs(residual)))


def level_sensitivity(steps, currents, shifted_currents, shift, span=0.2):
    # Relative change of a MOS resistor's current per volt of its common level, at equal steps
    steps, currents, shifted_currents = (np.asarray(values, dtype=float) for values in (steps, currents, shifted_currents))
    _finite(steps, currents, shifted_currents)
    if steps.shape != currents.shape or steps.shape != shifted_currents.shape:
        raise ExtractionError("the shifted sweep differs in shape from the first")
    if shift == 0:
        raise ExtractionError("the common level was not shifted")
    used = (np.abs(steps) >= 0.01) & (np.abs(steps) <= span)
    if np.count_nonzero(used) < 4:
        raise ExtractionError(f"fewer than 4 steps from 10 mV to {span * 1e3:g} mV for the level sensitivity")
    if np.any(currents[used] * steps[used] <= 0):
        raise ExtractionError("a step drives current against its own sign, so the element is no resistor")
    weights = np.abs(currents[used])
    change = (shifted_currents[used] / currents[used] - 1) / shift
    return float(np.sum(weights * change) / np.sum(weights))


@dataclass(frozen=True)
class Step:
    size: float
    current: float
    driven_charge: float
    far_charge: float


def step(time, across, driven_current, far_current, gates, start, window, tolerance=GATE_TOLERANCE):
    # One step of a MOS resistor from rest. The currents are into the cell at the driven end and at
    # the held end. The resistive part follows the voltage across, scaled from its late value, and
    # what the ends take beyond it until the window opens is their charge.
    time = _increasing(time)
    across, driven_current, far_current = (np.asarray(values, dtype=float) for values in (across, driven_current, far_current))
    _finite(across, driven_current, far_current)
    if not (across.shape == driven_current.shape == far_current.shape == time.shape):
        raise ExtractionError("a step's columns differ in length")
    before = (time > start / 2) & (time < start)
    inside = (time > start + window[0]) & (time < start + window[1])
    if np.count_nonzero(before) < 3 or np.count_nonzero(inside) < 3:
        raise ExtractionError(f"fewer than 3 samples before the step at {start * 1e9:.4g} ns or in its window")

    # GATES AT THE EDGE
    for name, (column, rest) in gates.items():
        level = float(np.interp(start, time, np.asarray(column, dtype=float)))
        if abs(level - rest) > tolerance:
            raise ExtractionError(f"the step at {start * 1e9:.4g} ns was taken with {name} {(level - rest) * 1e3:+.3g} mV from rest, beyond {tolerance * 1e3:g} mV")

    # SIZE AND LATE CURRENTS
    moved = across - float(np.mean(across[before]))
    size = float(np.mean(moved[inside]))
    if abs(size) < 1e-4:
        raise ExtractionError(f"the step at {start * 1e9:.4g} ns moved the voltage across by {size * 1e3:.3g} mV only")
    charges = []
    for current in (driven_current, far_current):
        rest = float(np.mean(current[before]))
        late = float(np.mean(current[inside]))
        resistive = rest + (late - rest) * moved / size
        counted = (time > start / 2) & (time <= start + window[0])
        charges.append(_integral(time[counted], (current - resistive)[counted]))
    far_rest = float(np.mean(far_current[before]))
    return Step(size, -(float(np.mean(far_current[inside])) - far_rest), *charges)


def charge_polynomial(sizes, charges, linear, side, order=POLYNOMIAL_ORDER):
    # Charge at one end beyond the linear capacitance that the model holds, as sum of q_k u^k from
    # k = 2, fitted on the side that a pulse drives, since the kit's charge model kinks at zero.
    sizes, charges = (np.asarray(values, dtype=float) for values in (sizes, charges))
    _finite(sizes, charges)
    if sizes.shape != charges.shape or sizes.ndim != 1:
        raise ExtractionError("sizes and charges differ in shape")
    if side not in (-1, 1):
        raise ExtractionError(f"the side is {side}, not -1 or 1")
    used = sizes * side > 0
    if np.count_nonzero(used) < order + 1:
        raise ExtractionError(f"{np.count_nonzero(used)} steps on the driven side, at least {order + 1} needed")
    steps = sizes[used]
    remainder = charges[used] - linear * steps
    design = np.column_stack([steps ** power for power in range(2, order + 1)])
    coefficients, *_ = np.linalg.lstsq(design, remainder, rcond=None)
    scale = max(float(np.max(np.abs(charges[used]))), 1e-30)
    error = float(np.max(np.abs(design @ coefficients - remainder)) / scale)
    return tuple(float(value) for value in coefficients), error


def level_terms(shifts, sensitivities):
    # A factor 1 + a d + b d^2 on the current, from the relative change per volt at two shifts
    shifts, sensitivities = (np.asarray(values, dtype=float) for values in (shifts, sensitivities))
    _finite(shifts, sensitivities)
    if shifts.shape != (2,) or sensitivities.shape != (2,):
        raise ExtractionError("the level terms need exactly two shifts")
    if np.any(shifts == 0) or shifts[0] == shifts[1]:
        raise ExtractionError(f"the shifts {shifts[0]:g} and {shifts[1]:g} V must differ and not be zero")
    design = np.column_stack([shifts, shifts ** 2])
    first, second = np.linalg.solve(design, sensitivities * shifts)
    return float(first), float(second)


def inside_span(values, low, high, name):
    values = np.asarray(values, dtype=float)
    _finite(values)
    if values.min() < low or values.max() > high:
        raise ExtractionError(f"{name} runs from {values.min():.4g} to {values.max():.4g} V, outside the {low:.4g} to {high:.4g} V its curves were fitted over")


# BOUNDED FEEDBACK

def feedback(sweep, feedback_current, copy_sweep, copy_current):
    # The sweeps run about the output, so zero is the operating point
    sweep, feedback_current = _increasing(sweep), np.asarray(feedback_current, dtype=float)
    copy_sweep, copy_current = _increasing(copy_sweep), np.asarray(copy_current, dtype=float)
    _finite(feedback_current, copy_current)

    # SMALL-SIGNAL CONDUCTANCE
    small = np.abs(sweep) <= SMALL_STEP
    if np.count_nonzero(small) < 3:
        raise ExtractionError(f"fewer than 3 points within {SMALL_STEP * 1e3:g} mV of the operating point")
    conductance = float(np.polyfit(sweep[small], feedback_current[small], 1)[0])

    # BOUND
    bound = _saturated(sweep, feedback_current)
    copy_bound = _saturated(copy_sweep, copy_current)
    if not conductance > 0:
        raise ExtractionError(f"the feedback's small-signal conductance is {conductance:.4g} S, not positive")
    return Feedback(bound, bound / conductance, copy_bound / bound)


def _saturated(sweep, current):
    large = sweep >= BOUND_STEP
    if np.count_nonzero(large) < 3:
        raise ExtractionError(f"fewer than 3 points beyond {BOUND_STEP * 1e3:g} mV for the bound")
    bound = float(np.mean(current[large]))
    if not bound > 0:
        raise ExtractionError(f"the bounded current is {bound:.4g} A, not positive")
    return bound


# TRIM DAC

def dac(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise ExtractionError(f"{currents.size} DAC currents, expected {CODES}")
    _finite(currents)
    codes = np.arange(CODES)
    design = np.column_stack([np.ones(CODES)] + [(codes >> bit) & 1 for bit in range(BITS)])
    coefficients, *_ = np.linalg.lstsq(design, currents, rcond=None)
    residual = float(np.max(np.abs(currents - design @ coefficients)))
    return Dac(float(coefficients[0]), tuple(float(value) for value in coefficients[1:]), residual)


# DISCRIMINATOR

def discriminator(offset, hysteresis, span, delay):
    _finite(np.array([offset, hysteresis, span, delay]))
    if not hysteresis > 0:
        raise ExtractionError(f"the hysteresis is {hysteresis * 1e3:.4g} mV, not positive")
    if not span > 0:
        raise ExtractionError(f"the output crosses 10 to 90 % over {span * 1e6:.4g} uV of input, not a rising edge")
    if not delay > 0:
        raise ExtractionError(f"the delay is {delay * 1e9:.4g} ns, not positive")

    # A first-order state reaches half its swing after ln 2 time constants
    return Discriminator(offset, hysteresis, span / TANH_SPAN, delay / math.log(2))


# NETLIST

def subcircuits(text):
    cells = {}
    name, body = None, []
    for line in _joined(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ExtractionError(f"subcircuit {words[1]} opens inside {name}")
            name, ports, body = words[1].lower(), tuple(word.lower() for word in words[2:]), []
        elif keyword == ".ends":
            if name is None:
                raise ExtractionError("a .ends closes no subcircuit")
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(_element(words))
    if name is not None:
        raise ExtractionError(f"subcircuit {name} is never closed")
    return cells


def capacitors(elements, first, second):
    # MIM units and plain capacitors between two nodes, in either order
    pair = {first, second}
    units, plain = [], 0.0
    for element in elements:
        if set(element.nodes[:2]) != pair:
            continue
        if element.model == MIM:
            units.append((_parameter(element, "w"), _parameter(element, "l")))
        elif element.name.startswith("c"):
            plain += element.value
    return units, plain


def resistors(elements, first, second):
    pair = {first, second}
    return [(_parameter(element, "w"), _parameter(element, "l")) for element in elements
            if element.model == RESISTOR and set(element.nodes[:2]) == pair]


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"'{text}' is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def _joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _element(words):
    name = words[0].lower()
    if name.startswith("x"):
        positional = [word.lower() for word in words[1:] if "=" not in word]
        parameters = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
        return Element(name, tuple(positional[:-1]), positional[-1], parameters, None)
    if name.startswith("c"):
        if len(words) < 4:
            raise ExtractionError(f"capacitor line '{' '.join(words)}' has no value")
        return Element(name, (words[1].lower(), words[2].lower()), "", {}, number(words[3]))
    return Element(name, tuple(word.lower() for word in words[1:3]), "", {}, None)


def _parameter(element, key):
    if key not in element.parameters:
        raise ExtractionError(f"{element.name} ({element.model}) has no {key}")
    return number(element.parameters[key])


# HELPERS

def _complex(column, frequency):
    values = np.asarray(column)
    if values.shape != frequency.shape:
        raise ExtractionError(f"a response has {values.size} points against {frequency.size} frequencies")
    _finite(np.real(values), np.imag(values))
    return values


def _at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise ExtractionError(f"{target:g} Hz is outside the run, {frequency[0]:g} to {frequency[-1]:g} Hz")
    logarithm = np.log(frequency)
    return np.interp(np.log(target), logarithm, np.real(values)) + 1j * np.interp(np.log(target), logarithm, np.imag(values))


def _increasing(values):
    values = np.asarray(values, dtype=float)
    _finite(values)
    if values.ndim != 1 or values.size < 2 or np.any(np.diff(values) <= 0):
        raise ExtractionError("a sweep does not increase")
    return values


def _integral(time, values):
    if time.size < 2:
        raise ExtractionError("fewer than 2 samples to integrate")
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ExtractionError("a curve holds values that are not finite")
