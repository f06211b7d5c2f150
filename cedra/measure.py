from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
BASELINE_WINDOW = 50e-9
RETURN_DELAY = 3e-6
PULSE_WIDTH_LIMIT = 10e-9
CHARGE_DETECT_FRACTION = 0.01
DAC_CODES = 64
DAC_MID_CODE = 32
NOISE_BAND = (100.0, 1e9)
NOISE_BAND_TOLERANCE = 1e-3
LOOP_START_PHASE_LIMIT = 90.0
STARTUP_PULSE_SPAN = 5e-6
STARTUP_BASELINE_LIMIT = 1e-3
STARTUP_PEAK_LIMIT = 0.01
# Half the nominal 3 mV/fC at the 10 fC of the start-up charges, below which the channel gives no working pulse
STARTUP_PEAK_MINIMUM = 15e-3


class MeasurementError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    start: float
    baseline: float
    peak_mv: float
    peaking_ns: float
    return_pct: float | None


@dataclass(frozen=True)
class Linearity:
    gain_mv_fc: float
    inl_pct: float


@dataclass(frozen=True)
class Dac:
    span_down_mv: float
    span_up_mv: float
    step_min_lsb: float


@dataclass(frozen=True)
class PhaseMargin:
    margin_deg: float
    crossover_hz: float
    low_frequency_gain: float


@dataclass(frozen=True)
class Startup:
    settle_us: float
    reference_baseline_v: float
    reference_peak_mv: float


def charge_fc(time, current):
    time, current = _record(time, current)
    return _integral(current, time) * 1e15


def charge_starts(time, current):
    time, current = _record(time, current)
    top = current.max()
    if not top > 0:
        raise MeasurementError("the detector current has no positive pulse")
    above = current > CHARGE_DETECT_FRACTION * top
    if above[0]:
        raise MeasurementError("the detector current is already high where the record begins, so its rising edge is not in the record")
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if falls.size < rises.size:
        raise MeasurementError("the detector current never falls back after its last rise")

    # EDGES AT HALF OF EACH PULSE
    starts = []
    for rise, fall in zip(rises, falls):
        half = 0.5 * current[rise:fall].max()
        high = rise + np.flatnonzero(current[rise:fall] >= half)
        start = _crossing(time, current, high[0], half)
        width = _crossing(time, current, high[-1] + 1, half) - start

        # Reject a record whose current column is really a slow signal
        if width > PULSE_WIDTH_LIMIT:
            raise MeasurementError(f"the detector current stays above half its peak for {width * 1e9:.3g} ns from {start * 1e6:.5g} us, not a short pulse")
        starts.append(start)
    return np.array(starts)


def pulse_start(time, current):
    return float(charge_starts(time, current)[0])


def pulse(time, shaper, current, with_return=True):
    time, shaper, current = _record(time, shaper, current)
    start = pulse_start(time, current)

    # BASELINE
    baseline = _baseline(time, shaper, start)

    # PEAK
    after = time >= start
    index = int(np.argmax(shaper[after]))
    peak = shaper[after][index] - baseline
    if not peak > 0:
        raise MeasurementError("the shaper output never rises above its baseline after the pulse")
    peaking = time[after][index] - start

    # RETURN
    return_pct = None
    if with_return:
        moment = start + RETURN_DELAY
        if time[-1] < moment:
            raise MeasurementError(f"the record ends {(time[-1] - start) * 1e6:.3g} us after the pulse, {RETURN_DELAY * 1e6:.0f} us needed for the return")
        return_pct = abs(float(np.interp(moment, time, shaper)) - baseline) / peak * 100
    return Pulse(start, baseline, peak * 1e3, peaking * 1e9, return_pct)


def linearity(charges_fc, peaks_mv):
    charges = np.asarray(charges_fc, dtype=float)
    peaks = np.asarray(peaks_mv, dtype=float)
    if charges.ndim != 1 or charges.shape != peaks.shape:
        raise MeasurementError("charges and peaks differ in shape")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("a charge or a peak is not finite")
    if np.unique(charges).size < 3:
        raise MeasurementError(f"{np.unique(charges).size} distinct charges, at least 3 needed for a line")

    # LEAST-SQUARES LINE
    design = np.column_stack([charges, np.ones_like(charges)])
    (slope, intercept), *_ = np.linalg.lstsq(design, peaks, rcond=None)
    residual = peaks - (slope * charges + intercept)

    # INL OVER THE LARGEST CHARGE
    full_scale = peaks[int(np.argmax(charges))]
    if not full_scale > 0:
        raise MeasurementError("the peak at the largest charge is not positive")
    return Linearity(float(slope), float(np.max(np.abs(residual)) / full_scale * 100))


def second_peak_pct(time, shaper, current):
    time, shaper, current = _record(time, shaper, current)
    starts = charge_starts(time, current)
    if starts.size != 2:
        raise MeasurementError(f"{starts.size} {'charge' if starts.size == 1 else 'charges'} in the record, expected 2")
    first, second = starts

    # FIRST PEAK ABOVE THE BASELINE
    first_peak = _peak(time, shaper, first, second)[1] - _baseline(time, shaper, first)
    if not first_peak > 0:
        raise MeasurementError("the shaper output never rises above its baseline after the first charge")

    # SECOND PEAK ABOVE THE TAIL
    level = float(np.interp(second, time, shaper))
    second_peak = _peak(time, shaper, second, time[-1])[1] - level
    return second_peak / first_peak * 100


def noise_rms(frequency, density):
    frequency, density = _record(frequency, density)
    if np.any(density < 0):
        raise MeasurementError("the noise density is negative")
    if frequency[0] < 0:
        raise MeasurementError("the noise spectrum has negative frequencies")
    if not np.any(density > 0):
        raise MeasurementError("the noise density is zero everywhere")

    # BAND OF THE NOISE DECK
    low, high = NOISE_BAND
    if abs(frequency[0] / low - 1) > NOISE_BAND_TOLERANCE or abs(frequency[-1] / high - 1) > NOISE_BAND_TOLERANCE:
        raise MeasurementError(f"the noise spectrum spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not the band {low:.6g} to {high:.6g} Hz")
    return float(np.sqrt(_integral(density**2, frequency)))


def enc_electrons(frequency, density, time, shaper, current):
    rms = noise_rms(frequency, density)
    peak = pulse(time, shaper, current, with_return=False).peak_mv * 1e-3
    charge = charge_fc(time, current) * 1e-15
    if not charge > 0:
        raise MeasurementError("the test pulse carries no positive charge")
    gain = peak / (charge / ELECTRON_CHARGE)
    return rms / gain


def dac(codes, baselines):
    codes = np.asarray(codes)
    baselines = np.asarray(baselines, dtype=float)
    if codes.ndim != 1 or codes.shape != baselines.shape:
        raise MeasurementError("codes and baselines differ in shape")
    if not np.all(np.isfinite(baselines)):
        raise MeasurementError("a baseline is not finite")

    # EVERY CODE EXACTLY ONCE
    values, counts = np.unique(codes, return_counts=True)
    duplicated = values[counts > 1].tolist()
    if duplicated:
        raise MeasurementError(f"codes {duplicated} appear more than once")
    outside = [int(code) for code in values if not 0 <= code < DAC_CODES]
    if outside:
        raise MeasurementError(f"codes {outside} are outside 0 to {DAC_CODES - 1}")
    missing = sorted(set(range(DAC_CODES)) - set(int(code) for code in values))
    if missing:
        raise MeasurementError(f"codes {missing} are missing")

    # SPANS AND STEPS
    level = baselines[np.argsort(codes)]
    lsb = abs(level[-1] - level[0]) / (DAC_CODES - 1)
    if not lsb > 0:
        raise MeasurementError("the baseline is the same at codes 0 and 63")
    return Dac(
        (level[DAC_MID_CODE] - level[0]) * 1e3,
        (level[-1] - level[DAC_MID_CODE]) * 1e3,
        float(np.min(np.diff(level)) / lsb),
    )


def tian_loop_gain(voltage_run_voltage, voltage_run_current, current_run_voltage, current_run_current):
    responses = [np.asarray(response, dtype=complex) for response in (voltage_run_voltage, voltage_run_current, current_run_voltage, current_run_current)]
    if responses[0].ndim != 1 or responses[0].size == 0:
        raise MeasurementError("the injection responses are not one list of points each")
    for response in responses:
        if response.shape != responses[0].shape:
            raise MeasurementError(f"an injection response has {response.size} points against {responses[0].size}")
        if not np.all(np.isfinite(response)):
            raise MeasurementError("an injection response holds values that are not finite")

    # TWO-WAY COMBINATION
    # The voltage run drives the series source and the current run the shunt source, both at the amplifier
    # output, and each gives the voltage there and the current through the series source towards the load.
    voltage_voltage, voltage_current, current_voltage, current_current = responses
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1 / (1 - 1 / (2 * (voltage_current * current_voltage - voltage_voltage * current_current) + voltage_voltage + current_current))
    singular = ~np.isfinite(loop)
    if singular.any():
        raise MeasurementError(f"the two injections give no loop gain at point {int(np.argmax(singular)) + 1}")
    return loop


def phase_margin(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasurementError("a loop gain needs at least two frequencies")
    if loop.shape != frequency.shape:
        raise MeasurementError(f"the loop gain has {loop.size} points against {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasurementError("a loop gain holds values that are not finite")
    if not frequency[0] > 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies of a loop gain do not rise from above 0 Hz")
    magnitude = np.abs(loop)
    if not np.all(magnitude > 0):
        raise MeasurementError(f"the loop gain is zero at {frequency[int(np.argmin(magnitude))]:.6g} Hz")

    # LOWEST FREQUENCY
    # A loop gain near -1 there is positive feedback, and 180 degrees plus its phase would read as a wide margin.
    start_phase = float(np.degrees(np.angle(loop[0])))
    if abs(start_phase) > LOOP_START_PHASE_LIMIT:
        raise MeasurementError(f"the loop gain has a phase of {start_phase:.1f} deg at {frequency[0]:.6g} Hz, more than {LOOP_START_PHASE_LIMIT:.0f} deg from 0, so its feedback is not negative")
    if not magnitude[0] > 1:
        raise MeasurementError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency {frequency[0]:.6g} Hz, already below unity")

    # UNITY CROSSINGS
    level = np.log(magnitude)
    above = level > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasurementError(f"the loop gain stays above unity up to {frequency[-1]:.6g} Hz, so it never crosses")

    # SMALLEST MARGIN
    phase = np.degrees(np.unwrap(np.angle(loop)))
    scale = np.log(frequency)
    margins = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        crossover = float(np.exp(scale[index] + fraction * (scale[index + 1] - scale[index])))
        margins.append((float(180 + phase[index] + fraction * (phase[index + 1] - phase[index])), crossover))
    margin, crossover = min(margins)
    return PhaseMargin(margin, crossover, float(magnitude[0]))


def startup(reference_time, reference_shaper, reference_current, time, shaper, current):
    # REFERENCE FROM THE OPERATING POINT
    with labelled("reference"):
        reference_time, reference_shaper, reference_current = _record(reference_time, reference_shaper, reference_current)
        first = _pulse_windows(reference_time, charge_starts(reference_time, reference_current))[0]
        reference_baseline = _baseline(reference_time, reference_shaper, first[0])
        reference_peak = _peak(reference_time, reference_shaper, *first)[1] - reference_baseline
    dead = not reference_peak >= STARTUP_PEAK_MINIMUM

    with labelled("record"):
        time, shaper, current = _record(time, shaper, current)
        windows = _pulse_windows(time, charge_starts(time, current))

        # PEAK OF EVERY CHARGE
        peaks_off = []
        for start, stop in windows:
            baseline = _baseline(time, shaper, start)
            moment, top = _peak(time, shaper, start, stop)
            peaks_off.append((dead or abs(top - baseline - reference_peak) > STARTUP_PEAK_LIMIT * reference_peak, moment))

        # BASELINE OUTSIDE THE PULSES
        quiet = np.ones(time.size, dtype=bool)
        for start, stop in windows:
            quiet &= ~((time >= start) & (time <= stop))
        if not quiet.any():
            raise MeasurementError(f"no sample outside the {STARTUP_PULSE_SPAN * 1e6:.0f} us after each charge")
        baseline_off = quiet & (dead | (np.abs(shaper - reference_baseline) > STARTUP_BASELINE_LIMIT))

    # LAST TIME ANYTHING IS OFF
    if peaks_off[-1][0] or baseline_off[np.flatnonzero(quiet)[-1]]:
        settle = time[-1]
    else:
        moments = [moment for off, moment in peaks_off if off] + time[baseline_off].tolist()
        settle = max(moments, default=time[0])
    return Startup(float(settle) * 1e6, reference_baseline, reference_peak * 1e3)


def _record(scale, *signals):
    scale = np.asarray(scale, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if scale.ndim != 1 or scale.size < 2:
        raise MeasurementError("a record needs at least two points")
    for array in arrays:
        if array.shape != scale.shape:
            raise MeasurementError(f"a signal has {array.size} points against {scale.size} of its scale")
    for array in (scale, *arrays):
        if not np.all(np.isfinite(array)):
            raise MeasurementError("a record holds values that are not finite")
    if np.any(np.diff(scale) < 0) or not scale[-1] > scale[0]:
        raise MeasurementError("the scale of a record does not increase")
    return (scale, *arrays)


def _integral(values, scale):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(scale)) / 2)


def _crossing(time, values, index, level):
    before, after = values[index - 1], values[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def _baseline(time, values, start):
    if start - BASELINE_WINDOW < time[0]:
        raise MeasurementError(f"only {(start - time[0]) * 1e9:.3g} ns before the charge at {start * 1e6:.5g} us, {BASELINE_WINDOW * 1e9:.0f} ns needed for the baseline")
    return _window_mean(time, values, start - BASELINE_WINDOW, start)


def _pulse_windows(time, starts):
    stops = np.minimum(starts + STARTUP_PULSE_SPAN, np.append(starts[1:], time[-1]))
    return list(zip(starts.tolist(), stops.tolist()))


def _peak(time, values, begin, end):
    inside = np.flatnonzero((time >= begin) & (time <= end))
    if inside.size == 0:
        raise MeasurementError(f"no sample from {begin * 1e6:.6g} to {end * 1e6:.6g} us for a peak")
    index = int(inside[np.argmax(values[inside])])
    if index == inside[0] or index == inside[-1]:
        return float(time[index]), float(values[index])

    # Parabola through the largest sample and its neighbours, since the solver steps widely over the top
    (before, middle, after), (low, top, high) = time[index - 1:index + 2], values[index - 1:index + 2]
    if not before < middle < after:
        return float(middle), float(top)
    slope = (top - low) / (middle - before)
    curvature = ((high - top) / (after - middle) - slope) / (after - before)
    if not curvature < 0:
        return float(middle), float(top)
    moment = (before + middle) / 2 - slope / (2 * curvature)
    return float(moment), float(low + slope * (moment - before) + curvature * (moment - before) * (moment - middle))


@contextmanager
def labelled(label):
    try:
        yield
    except MeasurementError as error:
        raise MeasurementError(f"{label}: {error}") from None


def _window_mean(time, values, begin, end):
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    levels = np.interp(points, time, values)
    return _integral(levels, points) / (end - begin)
