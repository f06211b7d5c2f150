import numpy as np
import pytest

from cedra import measure
from cedra.measure import MeasurementError


def frequencies(low=1e2, high=1e10, per_decade=40):
    return np.logspace(np.log10(low), np.log10(high), int(round(np.log10(high / low) * per_decade)) + 1)


def poles(frequency, gain, *corners):
    loop = np.full(frequency.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * frequency / corner
    return loop


def responses(loop):
    # Driver and load of 1 S each, closed through a transadmittance of -2 T from the load to the driver
    transfer = -2 * loop
    total = 2 - transfer
    return (1 - transfer) / total, -1 / total, 1 / total, 1 / total


def two_pole_margin(gain, first, second):
    # Unity where (1 + u / first^2)(1 + u / second^2) = gain^2, with u the squared crossover
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second)), crossover


# PHASE MARGIN OF KNOWN LOOPS

def test_two_pole_loop():
    frequency = frequencies()
    margin = measure.phase_margin(frequency, poles(frequency, 1000, 1e3, 1e6))
    expected, crossover = two_pole_margin(1000, 1e3, 1e6)
    assert expected == pytest.approx(51.9, abs=0.05)
    assert margin.margin_deg == pytest.approx(expected, abs=0.05)
    assert margin.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert margin.low_frequency_gain == pytest.approx(abs(poles(frequency[:1], 1000, 1e3, 1e6)[0]), rel=1e-12)


def test_three_equal_poles_cross_at_the_pole_with_45_degrees():
    frequency = frequencies()
    margin = measure.phase_margin(frequency, poles(frequency, 2 * np.sqrt(2), 1e6, 1e6, 1e6))
    assert margin.margin_deg == pytest.approx(45.0, abs=0.05)
    assert margin.crossover_hz == pytest.approx(1e6, rel=2e-3)


def test_phase_past_180_degrees_reads_negative():
    frequency = frequencies()
    margin = measure.phase_margin(frequency, poles(frequency, 1000, 1e5, 1e5, 1e5))
    assert margin.margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(99))), abs=0.05)
    assert margin.margin_deg == pytest.approx(-72.8, abs=0.1)


@pytest.mark.parametrize(
    "phase_knots, worst_crossing",
    [
        ([-30, -150, -100, -120, -170], 0),
        ([-30, -90, -100, -150, -170], 2),
    ],
)
def test_smallest_margin_of_three_crossings_in_either_place(phase_knots, worst_crossing):
    # Magnitude and phase are straight in log frequency between knots on the grid, so the crossings are exact
    frequency = frequencies(1e3, 1e9)
    decades = np.log10(frequency)
    magnitude = 10 ** np.interp(decades, [3, 5, 5.5, 7, 9], [1, -0.5, 0.5, -1, -2])
    phase_decades = [3, 4.5, 5.25, 6.0, 9]
    loop = magnitude * np.exp(1j * np.radians(np.interp(decades, phase_decades, phase_knots)))
    crossings = [3 + 2 / 1.5, 5.25, 6.0]
    margins = [180 + np.interp(crossing, phase_decades, phase_knots) for crossing in crossings]
    margin = measure.phase_margin(frequency, loop)
    assert margin.margin_deg == pytest.approx(margins[worst_crossing], abs=1e-9)
    assert margin.margin_deg == pytest.approx(min(margins), abs=1e-9)
    assert margin.crossover_hz == pytest.approx(10 ** crossings[worst_crossing], rel=1e-9)


# LOOPS THAT GIVE NO MARGIN

def test_loop_that_never_crosses_unity():
    frequency = frequencies(1e2, 1e4)
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.phase_margin(frequency, poles(frequency, 1000, 1e6))


def test_loop_already_below_unity():
    frequency = frequencies()
    with pytest.raises(MeasurementError, match="already below unity"):
        measure.phase_margin(frequency, poles(frequency, 0.5, 1e6))


def test_positive_feedback_is_refused():
    frequency = frequencies()
    with pytest.raises(MeasurementError, match="not negative"):
        measure.phase_margin(frequency, -poles(frequency, 1000, 1e3, 1e6))


def test_bad_loop_records():
    frequency = frequencies()
    loop = poles(frequency, 1000, 1e3, 1e6)
    broken = loop.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.phase_margin(frequency, broken)
    broken = loop.copy()
    broken[40] = 0
    with pytest.raises(MeasurementError, match="zero at"):
        measure.phase_margin(frequency, broken)
    with pytest.raises(MeasurementError, match="at least two"):
        measure.phase_margin(frequency[:1], loop[:1])
    with pytest.raises(MeasurementError, match="points against"):
        measure.phase_margin(frequency, loop[:-1])
    with pytest.raises(MeasurementError, match="do not rise"):
        measure.phase_margin(frequency[::-1], loop)
    with pytest.raises(MeasurementError, match="do not rise"):
        measure.phase_margin(frequency - frequency[0], loop)


# TWO-WAY INJECTION

class TwoStageAmplifier:
    # Capacitive and resistive feedback from the load to the input, with the probe at the amplifier output
    first_stage = 100e-6
    second_stage = 30e-6

    def solve(self, frequency, series=0.0, shunt=0.0, test_current=None):
        # Nodes in, middle, drive and load, then the current through the series source from drive to load
        s = 2j * np.pi * frequency
        feedback = 100e-12 + s * 200e-15
        matrix = np.zeros((5, 5), dtype=complex)
        source = np.zeros(5, dtype=complex)
        matrix[0, 0] = 1e-12 + s * 2e-12 + feedback
        matrix[0, 3] = -feedback
        matrix[1, 0] = self.first_stage
        matrix[1, 1] = 10e-6 + s * 100e-15
        matrix[2, 2] = 1e-6 + s * 50e-15
        matrix[2, 4] = 1
        source[2] = shunt
        if test_current is None:
            matrix[2, 1] = -self.second_stage
        else:
            source[2] += test_current
        matrix[3, 0] = -feedback
        matrix[3, 3] = s * 100e-15 + feedback
        matrix[3, 4] = -1
        matrix[4, 2] = 1
        matrix[4, 3] = -1
        source[4] = series
        return np.linalg.solve(matrix, source)

    def injections(self, frequency):
        voltage_run = np.array([self.solve(point, series=1.0) for point in frequency])
        current_run = np.array([self.solve(point, shunt=1.0) for point in frequency])
        return voltage_run[:, 2], voltage_run[:, 4], current_run[:, 2], current_run[:, 4]

    def return_ratio(self, frequency):
        return np.array([-self.second_stage * self.solve(point, test_current=1.0)[1] for point in frequency])


def bisected_margin(loop_at, low, high):
    # Unity crossing by bisection on the loop itself, with the phase between -180 and 0 degrees there
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_at(middle)) > 1 else (low, middle)
    return 180 + np.degrees(np.angle(loop_at(low))), low


def test_two_way_injection_gives_the_ideal_loop_gain():
    frequency = frequencies(1e3, 1e10)
    amplifier = TwoStageAmplifier()
    loop = measure.tian_loop_gain(*amplifier.injections(frequency))
    assert np.allclose(loop, amplifier.return_ratio(frequency), rtol=1e-9, atol=0)
    expected, crossover = bisected_margin(lambda point: amplifier.return_ratio([point])[0], 1e6, 1e8)
    assert expected == pytest.approx(58.4, abs=0.1)
    margin = measure.phase_margin(frequency, loop)
    assert margin.margin_deg == pytest.approx(expected, abs=0.05)
    assert margin.crossover_hz == pytest.approx(crossover, rel=2e-3)


def test_injection_runs_are_not_interchangeable():
    frequency = frequencies(1e3, 1e10)
    voltage_voltage, voltage_current, current_voltage, current_current = TwoStageAmplifier().injections(frequency)
    swapped = measure.tian_loop_gain(current_voltage, current_current, voltage_voltage, voltage_current)
    assert not np.allclose(swapped, TwoStageAmplifier().return_ratio(frequency), rtol=1e-2)


def test_two_way_injection_of_a_known_loop():
    frequency = frequencies()
    loop = poles(frequency, 1000, 1e3, 1e6)
    assert np.allclose(measure.tian_loop_gain(*responses(loop)), loop, rtol=1e-6, atol=0)


def test_two_way_injection_rejects_bad_responses():
    frequency = frequencies()
    parts = list(responses(poles(frequency, 1000, 1e3, 1e6)))
    with pytest.raises(MeasurementError, match="points against"):
        measure.tian_loop_gain(parts[0], parts[1][:-1], parts[2], parts[3])
    parts[2] = parts[2].copy()
    parts[2][7] = np.inf
    with pytest.raises(MeasurementError, match="not finite"):
        measure.tian_loop_gain(*parts)
    ones = np.ones(3)
    with pytest.raises(MeasurementError, match="no loop gain at point 1"):
        measure.tian_loop_gain(ones, 0 * ones, 0 * ones, 0 * ones)
