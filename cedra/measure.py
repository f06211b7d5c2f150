from dataclasses import dataclass

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
BASELINE_WINDOW = 50e-9
RETURN_DELAY = 3e-6
PULSE_WIDTH_LIMIT = 10e-9
DAC_CODES = 64
DAC_MID_CODE = 32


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


def charge_fc(time, current):
    time, current = _record(time, current)
    return _integral(current, time) * 1e15


def pulse_start(time, current):
    time, current = _record(time, current)
    top = current.max()
    if not top > 0:
        raise MeasurementError("the detector current has no positive pulse")
    half = 0.5 * top
    above = current >= half
    if above[0]:
        raise MeasurementError("the detector current starts above half its maximum, so its rising edge is not in the record")
    rise = int(np.argmax(above))
    start = _crossing(time, current, rise, half)

    # Reject a record whose current column is really a slow signal
    below_again = np.flatnonzero(~above[rise:])
    if below_again.size == 0:
        raise MeasurementError("the detector current never falls back below half its maximum")
    fall = rise + int(below_again[0])
    width = _crossing(time, current, fall, half) - start
    if width > PULSE_WIDTH_LIMIT:
        raise MeasurementError(f"the detector current stays above half its maximum for {width * 1e9:.3g} ns, not a short pulse")
    return start


def pulse(time, shaper, current, with_return=True):
    time, shaper, current = _record(time, shaper, current)
    start = pulse_start(time, current)

    # BASELINE
    if start - BASELINE_WINDOW < time[0]:
        raise MeasurementError(f"only {(start - time[0]) * 1e9:.3g} ns before the pulse, {BASELINE_WINDOW * 1e9:.0f} ns needed for the baseline")
    baseline = _window_mean(time, shaper, start - BASELINE_WINDOW, start)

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


def noise_rms(frequency, density):
    frequency, density = _record(frequency, density)
    if np.any(density < 0):
        raise MeasurementError("the noise density is negative")
    if frequency[0] < 0:
        raise MeasurementError("the noise spectrum has negative frequencies")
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


def _window_mean(time, values, begin, end):
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    levels = np.interp(points, time, values)
    return _integral(levels, points) / (end - begin)
