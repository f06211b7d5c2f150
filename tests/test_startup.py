import numpy as np
import pytest

from cedra import measure
from cedra.measure import MeasurementError
from test_measure import TAU, crrc, detector

LEVEL = 1.068
PEAK = 0.030
EVERY = 20e-6
EDGE = 0.05e-9
STOP = 600e-6


def train(stop=STOP, baseline=None, height=None, step=0.2e-6):
    # 10 fC every 20 us from 20 us, sampled finely around each charge and its peak
    charges = np.arange(EVERY, stop - 1e-9, EVERY)
    pieces = [np.arange(0, stop, step), [stop]]
    for at in charges:
        pieces.append(at + np.array([0, 0.05e-9, 0.1e-9, 1.0e-9, 1.05e-9, 1.1e-9]))
        pieces.append(at + np.arange(10e-9, 1.5e-6, 10e-9))
        pieces.append(at - np.arange(10e-9, 100e-9, 10e-9))
    time = np.unique(np.round(np.concatenate(pieces), 15))
    shaper = np.full_like(time, LEVEL) if baseline is None else baseline(time)
    current = np.zeros_like(time)
    for at in charges:
        shaper += crrc(time, PEAK if height is None else height(at), start=at + EDGE, baseline=0.0)
        current += detector(time, 10e-6, at=at)
    return time, shaper, current


def reference(peak=PEAK):
    return train(45e-6, height=lambda at: peak, step=0.1e-6)


def settling(amplitude, constant):
    return lambda time: LEVEL + amplitude * np.exp(-time / constant)


def deviating(last_off, deviation):
    # Off by the deviation up to the charge at last_off, then 0.6 % the other way, which is on
    return lambda at: PEAK * (1 + deviation if at <= last_off + 1e-9 else 1 - 0.6 * np.sign(deviation) * 1e-2)


# SETTLING

@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_baseline_settles_with_its_time_constant(amplitude):
    figures = measure.startup(*reference(), *train(baseline=settling(amplitude, 50e-6)))
    assert figures.settle_us == pytest.approx(50 * np.log(500), abs=0.2)
    assert figures.reference_baseline_v == pytest.approx(LEVEL, abs=1e-12)
    assert figures.reference_peak_mv == pytest.approx(30.0, rel=1e-5)


@pytest.mark.parametrize(
    "amplitude, constant, last_off, deviation, expected_us",
    [
        (0.5, 50e-6, 200e-6, -0.015, 50 * np.log(500)),
        (0.3, 10e-6, 400e-6, 0.015, 400 + (EDGE + TAU) * 1e6),
        (0.3, 10e-6, 400e-6, -0.015, 400 + (EDGE + TAU) * 1e6),
        (0.5, 50e-6, 400e-6, 0.006, 50 * np.log(500)),
    ],
)
def test_the_later_of_baseline_and_peak_decides(amplitude, constant, last_off, deviation, expected_us):
    record = train(baseline=settling(amplitude, constant), height=deviating(last_off, deviation))
    figures = measure.startup(*reference(), *record)
    assert figures.settle_us == pytest.approx(expected_us, abs=0.2)
    if expected_us > 400:
        assert figures.settle_us == pytest.approx(expected_us, abs=0.002)


def test_baseline_limit_is_1_mv_from_the_reference():
    for offset, expected_us in [(0.6e-3, 50 * np.log(500)), (1.5e-3, 510.0)]:
        baseline = lambda time: settling(0.5, 50e-6)(time) + offset * ((time > 505e-6) & (time < 510e-6))
        figures = measure.startup(*reference(), *train(baseline=baseline))
        assert figures.settle_us == pytest.approx(expected_us, abs=0.2)


def test_baseline_inside_the_5_us_after_a_charge_is_not_judged():
    inside = lambda time: settling(0.5, 50e-6)(time) + 3e-3 * ((time > 502e-6) & (time < 504.5e-6))
    figures = measure.startup(*reference(), *train(baseline=inside))
    assert figures.settle_us == pytest.approx(50 * np.log(500), abs=0.2)
    outside = lambda time: settling(0.5, 50e-6)(time) + 3e-3 * ((time > 502e-6) & (time < 506e-6))
    figures = measure.startup(*reference(), *train(baseline=outside))
    assert figures.settle_us == pytest.approx(506.0, abs=0.2)


def test_record_that_matches_from_the_start():
    figures = measure.startup(*reference(), *train())
    assert figures.settle_us == 0.0


# NOT SETTLED WITHIN THE RECORD

def test_baseline_still_off_at_the_end():
    baseline = lambda time: settling(0.5, 50e-6)(time) + 2e-3 * (time > 500e-6)
    figures = measure.startup(*reference(), *train(baseline=baseline))
    assert figures.settle_us == pytest.approx(STOP * 1e6, abs=1e-9)


def test_last_peak_still_off():
    height = lambda at: PEAK * (1.015 if at > STOP - EVERY - 1e-9 else 1.0)
    figures = measure.startup(*reference(), *train(baseline=settling(0.5, 50e-6), height=height))
    assert figures.settle_us == pytest.approx(STOP * 1e6, abs=1e-9)


def test_slow_baseline_never_settles():
    figures = measure.startup(*reference(), *train(baseline=settling(0.5, 200e-6)))
    assert figures.settle_us == pytest.approx(STOP * 1e6, abs=1e-9)


# DEAD REFERENCE

@pytest.mark.parametrize("peak, expected_us", [(2e-3, STOP * 1e6), (14e-3, STOP * 1e6), (16e-3, 50 * np.log(500))])
def test_reference_without_a_working_pulse_never_settles(peak, expected_us):
    record = train(baseline=settling(0.5, 50e-6), height=lambda at: peak)
    figures = measure.startup(*reference(peak), *record)
    assert figures.reference_peak_mv == pytest.approx(peak * 1e3, rel=1e-5)
    assert figures.settle_us == pytest.approx(expected_us, abs=0.2)


# PEAK BETWEEN SPARSE SAMPLES

def test_reference_peak_from_a_parabola_through_sparse_samples():
    # A dome that is a parabola over 4 us, sampled every 0.5 us with its top between two samples
    time = np.unique(np.concatenate([np.arange(0, 45e-6, 0.5e-6), 20e-6 + np.array([0, 0.05e-9, 0.1e-9, 1.0e-9, 1.05e-9, 1.1e-9])]))
    current = detector(time, 10e-6, at=20e-6)
    dome = PEAK * np.clip(1 - ((time - 22.25e-6) / 2e-6) ** 2, 0, None)
    figures = measure.startup(time, LEVEL + dome, current, *train())
    assert dome.max() < 0.99 * PEAK
    assert figures.reference_peak_mv == pytest.approx(30.0, rel=1e-9)


# REFUSED RECORDS

def test_reference_and_record_need_charges():
    time, shaper, current = reference()
    with pytest.raises(MeasurementError, match="reference: the detector current has no positive pulse"):
        measure.startup(time, shaper, np.zeros_like(time), *train())
    time, shaper, current = train()
    with pytest.raises(MeasurementError, match="record: the detector current has no positive pulse"):
        measure.startup(*reference(), time, shaper, np.zeros_like(time))


def test_refuses_records_that_are_not_finite_or_short():
    time, shaper, current = train()
    shaper[100] = np.nan
    with pytest.raises(MeasurementError, match="record: a record holds values that are not finite"):
        measure.startup(*reference(), time, shaper, current)
    time, shaper, current = reference()
    with pytest.raises(MeasurementError, match="reference: a signal has"):
        measure.startup(time, shaper[:-1], current, *train())
    late = time >= 19.97e-6
    with pytest.raises(MeasurementError, match="reference: only 30.1 ns before the charge at 20 us, 50 ns needed"):
        measure.startup(time[late], shaper[late], current[late], *train())
