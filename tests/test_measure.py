import re
from pathlib import Path

import numpy as np
import pytest

from cedra import measure
from cedra.measure import MeasurementError

TAU = 250e-9
PULSE_AT = 300e-9
START = PULSE_AT + 0.05e-9


def detector(time, amplitude, at=PULSE_AT):
    return np.interp(time, [0, at, at + 0.1e-9, at + 1.0e-9, at + 1.1e-9, 1], [0, 0, amplitude, amplitude, 0, 0])


def crrc(time, peak, start=START, baseline=1.0):
    x = np.clip((time - start) / TAU, 0, None)
    return baseline + peak * x * np.exp(1 - x)


def grid(stop=4e-6, at=PULSE_AT):
    edges = at + np.array([0, 0.05e-9, 0.1e-9, 1.0e-9, 1.05e-9, 1.1e-9])
    return np.unique(np.round(np.concatenate([np.arange(0, stop, 1e-9), edges, [at + 0.05e-9 + TAU, stop]]), 15))


# CHARGE AND PULSE START

def test_charge_of_one_nanosecond_pulse():
    time = grid()
    assert measure.charge_fc(time, detector(time, 80e-6)) == pytest.approx(80.0, rel=1e-9)
    assert measure.charge_fc(time, detector(time, 1e-6)) == pytest.approx(1.0, rel=1e-9)


def test_start_is_the_rising_half_point():
    time = grid()
    assert measure.pulse_start(time, detector(time, 5e-6)) == pytest.approx(START, abs=1e-15)


def test_start_needs_a_pulse():
    time = grid()
    with pytest.raises(MeasurementError, match="no positive pulse"):
        measure.pulse_start(time, np.zeros_like(time))
    with pytest.raises(MeasurementError, match="no positive pulse"):
        measure.pulse_start(time, -detector(time, 5e-6))


def test_start_rejects_current_high_at_time_zero():
    time = grid()
    with pytest.raises(MeasurementError, match="rising edge"):
        measure.pulse_start(time, detector(time, 5e-6) + 5e-6 * (time < 10e-9))


def test_start_rejects_a_slow_signal_in_the_current_column():
    time = grid()
    with pytest.raises(MeasurementError, match="not a short pulse"):
        measure.pulse_start(time, crrc(time, 0.24, baseline=0.0))


def test_every_charge_is_found():
    time = grid(stop=12e-6)
    time = np.unique(np.concatenate([time, grid(stop=12e-6, at=6.3e-6)]))
    current = detector(time, 80e-6) + detector(time, 20e-6, at=6.3e-6)
    assert measure.charge_starts(time, current) == pytest.approx([START, 6.3e-6 + 0.05e-9], abs=1e-15)
    assert measure.pulse_start(time, current) == pytest.approx(START, abs=1e-15)


# PULSE FIGURES

def test_crrc_pulse_figures():
    time = grid()
    figures = measure.pulse(time, crrc(time, 0.24), detector(time, 80e-6))
    assert figures.peak_mv == pytest.approx(240.0, rel=1e-6)
    assert figures.peaking_ns == pytest.approx(250.0, abs=0.01)
    assert figures.baseline == pytest.approx(1.0, abs=1e-12)
    assert figures.return_pct == pytest.approx(12 * np.exp(-11) * 100, rel=1e-3)


def test_peaking_follows_the_shaper_not_the_current():
    time = grid()
    figures = measure.pulse(time, crrc(time, 0.003, start=START + 40e-9), detector(time, 1e-6))
    assert figures.peaking_ns == pytest.approx(290.0, abs=1.0)


@pytest.mark.parametrize("tail", [2.4e-3, -2.4e-3])
def test_return_is_a_magnitude(tail):
    time = grid()
    shaper = crrc(time, 0.24) + tail * (time > START + 2e-6)
    figures = measure.pulse(time, shaper, detector(time, 80e-6))
    assert figures.return_pct == pytest.approx(abs(tail + 0.24 * 12 * np.exp(-11)) / 0.24 * 100, rel=1e-3)
    assert figures.return_pct > 0.9


def test_baseline_is_the_mean_of_the_50_ns_before_the_start():
    time = grid()
    slope = 1e4
    before = np.where(time < START, slope * (time - START), 0.0)
    figures = measure.pulse(time, crrc(time, 0.24) + before, detector(time, 80e-6))
    assert figures.baseline == pytest.approx(1.0 - slope * 25e-9, abs=1e-9)
    assert figures.peak_mv == pytest.approx(240.0 + slope * 25e-9 * 1e3, rel=1e-6)


def test_pulse_needs_50_ns_before_the_start():
    time = grid(at=30e-9)
    with pytest.raises(MeasurementError, match="50 ns needed"):
        measure.pulse(time, crrc(time, 0.24, start=30.05e-9), detector(time, 80e-6, at=30e-9))


def test_return_needs_3_us_after_the_start():
    time = grid(stop=3.2e-6)
    with pytest.raises(MeasurementError, match="3 us needed"):
        measure.pulse(time, crrc(time, 0.24), detector(time, 80e-6))
    figures = measure.pulse(time, crrc(time, 0.24), detector(time, 80e-6), with_return=False)
    assert figures.return_pct is None


def test_pulse_needs_a_rising_shaper():
    time = grid()
    with pytest.raises(MeasurementError, match="never rises"):
        measure.pulse(time, 2.0 - crrc(time, 0.24), detector(time, 80e-6))


def test_pulse_rejects_nan_and_unequal_lengths():
    time = grid()
    shaper = crrc(time, 0.24)
    shaper[500] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.pulse(time, shaper, detector(time, 80e-6))
    with pytest.raises(MeasurementError, match="points against"):
        measure.pulse(time, crrc(time, 0.24)[:-1], detector(time, 80e-6))


# REPEAT

SECOND_AT = 6e-6


def repeat_record(first, second, tail=0.0):
    time = np.unique(np.concatenate([grid(stop=12e-6, at=1e-6), grid(stop=12e-6, at=SECOND_AT)]))
    current = detector(time, 80e-6, at=1e-6) + detector(time, 80e-6, at=SECOND_AT)
    shaper = crrc(time, first, start=1e-6 + 0.05e-9) + crrc(time, second, start=SECOND_AT + 0.05e-9, baseline=0.0)
    shaper += tail * (time > 3e-6)
    return time, shaper, current


@pytest.mark.parametrize("first, second", [(0.24, 0.228), (0.228, 0.24)])
def test_second_peak_in_both_orders(first, second):
    ratio = measure.second_peak_pct(*repeat_record(first, second))
    assert ratio == pytest.approx(second / first * 100, rel=1e-5)


def test_second_peak_rides_on_the_tail():
    ratio = measure.second_peak_pct(*repeat_record(0.24, 0.228, tail=0.02))
    assert ratio == pytest.approx(95.0, rel=1e-5)


def test_second_peak_needs_two_charges():
    time, shaper, current = repeat_record(0.24, 0.228)
    with pytest.raises(MeasurementError, match="1 charge in the record, expected 2"):
        measure.second_peak_pct(time, shaper, detector(time, 80e-6, at=1e-6))
    third = detector(time, 80e-6, at=9e-6)
    with pytest.raises(MeasurementError, match="3 charges in the record, expected 2"):
        measure.second_peak_pct(time, shaper, current + third)
    with pytest.raises(MeasurementError, match="no positive pulse"):
        measure.second_peak_pct(time, shaper, np.zeros_like(time))


def test_second_peak_rejects_a_bad_record():
    time, shaper, current = repeat_record(0.24, 0.228)
    shaper[4000] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.second_peak_pct(time, shaper, current)
    with pytest.raises(MeasurementError, match="never rises"):
        measure.second_peak_pct(*repeat_record(-0.24, 0.228))


# LINEARITY

def test_straight_line():
    charges = [5, 10, 20, 40, 80]
    fit = measure.linearity(charges, [3.0 * q + 2.0 for q in charges])
    assert fit.gain_mv_fc == pytest.approx(3.0, rel=1e-12)
    assert fit.inl_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [3.6, -3.6])
def test_single_bump(bump):
    fit = measure.linearity([0, 40, 80], [0.0, 120.0 + bump, 240.0])
    assert fit.gain_mv_fc == pytest.approx(3.0, rel=1e-12)
    assert fit.inl_pct == pytest.approx(abs(2 * bump / 3) / 240 * 100, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0, -2.0), (-2.0, 1.0)])
def test_worst_point_in_either_place(first, second):
    charges = np.array([0, 20, 40, 60, 80], dtype=float)
    error = np.array([0, first, 0, second, 0])
    fit = measure.linearity(charges, 3 * charges + error)
    slope, intercept = np.polyfit(charges, 3 * charges + error, 1)
    worst = np.max(np.abs(error - (slope - 3) * charges - intercept))
    assert fit.inl_pct == pytest.approx(worst / (240 + error[-1]) * 100, rel=1e-9)
    assert fit.inl_pct > 0.5


def test_inl_is_over_the_largest_charge_in_any_order():
    charges = [80, 5, 40, 20, 10]
    peaks = [250.0, 15.5, 121.0, 60.0, 30.0]
    fit = measure.linearity(charges, peaks)
    reversed_fit = measure.linearity(charges[::-1], peaks[::-1])
    assert reversed_fit.inl_pct == pytest.approx(fit.inl_pct, rel=1e-9)
    assert reversed_fit.gain_mv_fc == pytest.approx(fit.gain_mv_fc, rel=1e-9)
    slope, intercept = np.polyfit(charges, peaks, 1)
    worst = np.max(np.abs(np.array(peaks) - slope * np.array(charges) - intercept))
    assert fit.inl_pct == pytest.approx(worst / 250.0 * 100, rel=1e-9)


def test_inl_uses_the_largest_charge_even_when_its_peak_is_not_the_largest():
    charges = np.array([5, 10, 20, 40, 80], dtype=float)
    peaks = np.array([15.0, 30.0, 60.0, 125.0, 118.0])
    fit = measure.linearity(charges, peaks)
    slope, intercept = np.polyfit(charges, peaks, 1)
    assert fit.inl_pct == pytest.approx(np.max(np.abs(peaks - slope * charges - intercept)) / 118.0 * 100, rel=1e-9)


def test_linearity_needs_three_distinct_charges():
    with pytest.raises(MeasurementError, match="at least 3"):
        measure.linearity([10, 10, 80], [30, 30, 240])
    with pytest.raises(MeasurementError, match="at least 3"):
        measure.linearity([10, 80], [30, 240])
    with pytest.raises(MeasurementError, match="not finite"):
        measure.linearity([10, 40, 80], [30, np.nan, 240])


# ENC

def band(points=281):
    low, high = measure.NOISE_BAND
    return np.logspace(np.log10(low), np.log10(high), points)


def test_enc_of_a_white_spectrum():
    frequency = band()
    density = np.full_like(frequency, 10e-6 / np.sqrt(frequency[-1] - frequency[0]))
    time = grid()
    enc = measure.enc_electrons(frequency, density, time, crrc(time, 3e-3), detector(time, 1e-6))
    electrons = 1e-15 / measure.ELECTRON_CHARGE
    assert enc == pytest.approx(10e-6 / (3e-3 / electrons), rel=1e-6)
    assert enc == pytest.approx(20.81, abs=0.01)


def test_enc_scales_with_noise_and_gain():
    frequency = band(81)
    time = grid()
    pulse = (time, crrc(time, 3e-3), detector(time, 1e-6))
    base = measure.enc_electrons(frequency, np.full_like(frequency, 5e-9), *pulse)
    assert measure.enc_electrons(frequency, np.full_like(frequency, 10e-9), *pulse) == pytest.approx(2 * base, rel=1e-9)
    assert measure.enc_electrons(frequency, np.full_like(frequency, 5e-9), time, crrc(time, 6e-3), detector(time, 2e-6)) == pytest.approx(base, rel=1e-6)
    assert measure.enc_electrons(frequency, np.full_like(frequency, 5e-9), time, crrc(time, 1.5e-3), detector(time, 1e-6)) == pytest.approx(2 * base, rel=1e-6)


def test_noise_rms_integrates_the_square():
    frequency = np.array([100.0, 1e6, 1e9])
    assert measure.noise_rms(frequency, np.full(3, 2e-9)) == pytest.approx(2e-9 * np.sqrt(1e9 - 100), rel=1e-12)
    density = np.array([0.0, 3e-9, 0.0])
    expected = np.sqrt(9e-18 * (1e6 - 100) / 2 + 9e-18 * (1e9 - 1e6) / 2)
    assert measure.noise_rms(frequency, density) == pytest.approx(expected, rel=1e-12)


def test_noise_rejects_bad_spectra():
    with pytest.raises(MeasurementError, match="negative"):
        measure.noise_rms([1, 2, 3], [1e-9, -1e-9, 1e-9])
    with pytest.raises(MeasurementError, match="not finite"):
        measure.noise_rms([1, 2, 3], [1e-9, np.nan, 1e-9])
    with pytest.raises(MeasurementError, match="does not increase"):
        measure.noise_rms([1, 3, 2], [1e-9, 1e-9, 1e-9])
    with pytest.raises(MeasurementError, match="does not increase"):
        measure.noise_rms([2, 2, 2], [1e-9, 1e-9, 1e-9])


def test_noise_rejects_a_spectrum_that_is_zero_everywhere():
    frequency = band()
    with pytest.raises(MeasurementError, match="zero everywhere"):
        measure.noise_rms(frequency, np.zeros_like(frequency))


@pytest.mark.parametrize(
    "low, high",
    [(100, 101), (1, 1e9), (100, 1e10), (110, 1e9), (100, 0.95e9), (1e3, 1e8)],
)
def test_noise_rejects_a_spectrum_outside_the_band(low, high):
    frequency = np.logspace(np.log10(low), np.log10(high), 101)
    with pytest.raises(MeasurementError, match="not the band 100 to 1e[+]09 Hz"):
        measure.noise_rms(frequency, np.full_like(frequency, 1e-9))


def test_noise_band_ends_within_the_tolerance():
    frequency = band()
    frequency[0] *= 1 + 0.5 * measure.NOISE_BAND_TOLERANCE
    frequency[-1] *= 1 - 0.5 * measure.NOISE_BAND_TOLERANCE
    expected = 1e-9 * np.sqrt(frequency[-1] - frequency[0])
    assert measure.noise_rms(frequency, np.full_like(frequency, 1e-9)) == pytest.approx(expected, rel=1e-12)


def test_noise_deck_asks_for_the_band():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "noise.sp").read_text()
    lines = [line.split() for line in deck.splitlines() if line.split()[:1] == ["noise"]]
    assert len(lines) == 1
    assert lines[0][3] == "dec" and len(lines[0]) == 8
    assert [spice_number(field) for field in lines[0][5:7]] == pytest.approx(measure.NOISE_BAND, rel=1e-12)

    # The last argument asks for the noise of every device, which the trim share is made of
    assert lines[0][-1] == "1"


def spice_number(text):
    scales = {"g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[gkmun])?", text.lower())
    assert match, text
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


# DAC

def staircase(steps):
    return 1.0 + np.concatenate([[0.0], np.cumsum(steps)])


def test_ideal_staircase():
    figures = measure.dac(np.arange(64), staircase(np.full(63, 1.33e-3)))
    assert figures.span_down_mv == pytest.approx(32 * 1.33, rel=1e-9)
    assert figures.span_up_mv == pytest.approx(31 * 1.33, rel=1e-9)
    assert figures.step_min_lsb == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("small, large", [(5, 50), (50, 5)])
def test_smallest_step_in_either_place(small, large):
    steps = np.full(63, 1.33e-3)
    steps[small] = 0.40e-3
    steps[large] = 2.26e-3
    figures = measure.dac(np.arange(64), staircase(steps))
    assert figures.step_min_lsb == pytest.approx(0.40 / 1.33, rel=1e-9)
    assert figures.span_down_mv + figures.span_up_mv == pytest.approx(63 * 1.33, rel=1e-9)
    assert figures.span_down_mv == pytest.approx(steps[:32].sum() * 1e3, rel=1e-9)


def test_codes_in_any_order():
    levels = staircase(np.linspace(1.2e-3, 1.4e-3, 63))
    order = np.random.default_rng(7).permutation(64)
    assert measure.dac(order, levels[order]) == measure.dac(np.arange(64), levels)


def test_reversed_staircase_reads_negative():
    figures = measure.dac(np.arange(64), staircase(np.full(63, -1.33e-3)))
    assert figures.span_down_mv == pytest.approx(-32 * 1.33, rel=1e-9)
    assert figures.span_up_mv == pytest.approx(-31 * 1.33, rel=1e-9)
    assert figures.step_min_lsb == pytest.approx(-1.0, rel=1e-9)


def test_one_backward_step_reads_negative():
    steps = np.full(63, 1.33e-3)
    steps[31] = -0.5e-3
    assert measure.dac(np.arange(64), staircase(steps)).step_min_lsb < 0


def test_dac_needs_every_code_once():
    levels = staircase(np.full(63, 1.33e-3))
    with pytest.raises(MeasurementError, match=r"codes \[17\] are missing"):
        measure.dac(np.delete(np.arange(64), 17), np.delete(levels, 17))
    codes = np.arange(64)
    codes[18] = 17
    with pytest.raises(MeasurementError, match=r"codes \[17\] appear more than once"):
        measure.dac(codes, levels)
    with pytest.raises(MeasurementError, match="outside"):
        measure.dac(np.arange(1, 65), levels)
    with pytest.raises(MeasurementError, match="same at codes 0 and 63"):
        measure.dac(np.arange(64), np.ones(64))
