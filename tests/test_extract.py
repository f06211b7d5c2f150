import math
from pathlib import Path

import numpy as np
import pytest

from cedra import extract, measure, model
from cedra.extract import ExtractionError
from cedra.waveform import Table
from test_measure import crrc, detector, grid

FREQUENCY = np.logspace(4, 9, 101)
OMEGA = 2 * np.pi * FREQUENCY


def amplifier_runs(gm=0.4e-3, pole=120e6, gout=1.2e-6, cin=0.34e-12, cout=0.11e-12, feedthrough=0.5e-15):
    transfer = gm / (1 + 1j * FREQUENCY / pole)
    input_driven = (1j * OMEGA * (cin + feedthrough), transfer - 1j * OMEGA * feedthrough)
    output_driven = (-1j * OMEGA * feedthrough, gout + 1j * OMEGA * (cout + feedthrough))
    return input_driven, output_driven


# AMPLIFIER

def test_amplifier_gives_back_its_parameters():
    input_driven, output_driven = amplifier_runs()
    found = extract.amplifier(FREQUENCY, input_driven, output_driven)
    assert found.gm == pytest.approx(0.4e-3, rel=1e-3)
    assert found.pole == pytest.approx(120e6, rel=0.02)
    assert found.gout == pytest.approx(1.2e-6, rel=1e-6)
    assert found.cin == pytest.approx(0.34e-12, rel=1e-6)
    assert found.cout == pytest.approx(0.11e-12 + 0.5e-15, rel=1e-6)
    assert found.feedthrough == pytest.approx(0.5e-15, rel=1e-6)


def test_amplifier_pole_follows_a_factor_of_two():
    slow = extract.amplifier(FREQUENCY, *amplifier_runs(pole=60e6))
    fast = extract.amplifier(FREQUENCY, *amplifier_runs(pole=120e6))
    assert fast.pole / slow.pole == pytest.approx(2, rel=0.02)


def test_amplifier_with_its_ports_swapped_fails():
    input_driven, output_driven = amplifier_runs()
    with pytest.raises(ExtractionError, match="transconductance"):
        extract.amplifier(FREQUENCY, (input_driven[0], -input_driven[1]), output_driven)


def test_amplifier_with_a_garbled_point_fails():
    input_driven, output_driven = amplifier_runs()
    garbled = input_driven[1].copy()
    garbled[40] = np.nan
    with pytest.raises(ExtractionError, match="not finite"):
        extract.amplifier(FREQUENCY, (input_driven[0], garbled), output_driven)


def test_amplifier_run_that_stops_short_fails():
    input_driven, output_driven = amplifier_runs()
    short = FREQUENCY < 5e5
    with pytest.raises(ExtractionError):
        extract.amplifier(FREQUENCY[short], tuple(column[short] for column in input_driven), tuple(column[short] for column in output_driven))


# NODE LOADS AND ELEMENTS BETWEEN PORTS

def test_ground_admittance_sums_the_ports():
    # 200 fF and 1 uS to the supplies, and 1 pF to a held port that must not count
    to_port = 1j * OMEGA * 1e-12
    driven = 1e-6 + 1j * OMEGA * 1.2e-12
    capacitance, conductance = extract.ground_admittance(FREQUENCY, [driven, -to_port])
    assert capacitance == pytest.approx(0.2e-12, rel=1e-6)
    assert conductance == pytest.approx(1e-6, rel=1e-6)


def test_transfer_gives_conductance_and_capacitance_with_their_signs():
    # A long channel's delay shows as a capacitance below zero across the element
    conductance, capacitance = extract.transfer(FREQUENCY, -(6e-6 - 1j * OMEGA * 21e-15))
    assert conductance == pytest.approx(6e-6, rel=1e-6)
    assert capacitance == pytest.approx(-21e-15, rel=1e-6)
    conductance, capacitance = extract.transfer(FREQUENCY, -(3e-6 + 1j * OMEGA * 29e-15))
    assert capacitance == pytest.approx(29e-15, rel=1e-6)


def test_line_delay_of_a_long_channel():
    current = -(7e-6 / (1 + 1j * OMEGA * 5e-9) + 1j * OMEGA * 12e-15)
    assert extract.line_delay(FREQUENCY, current, 7e-6) == pytest.approx(5e-9, rel=0.02)
    assert extract.line_delay(FREQUENCY, -(7e-6 / (1 + 1j * OMEGA * 10e-9)), 7e-6) == pytest.approx(10e-9, rel=0.02)


def test_line_delay_not_seen_in_a_short_run():
    low = FREQUENCY < 1e6
    with pytest.raises(ExtractionError, match="delay is not seen"):
        extract.line_delay(FREQUENCY[low], -(7e-6 / (1 + 1j * OMEGA[low] * 5e-9)), 7e-6)


# MOS RESISTORS

STEPS = np.array([size * sign for size in (0.005, 0.01, 0.02, 0.04, 0.08, 0.13, 0.2, 0.3) for sign in (1, -1)])


def test_polynomial_gives_back_its_coefficients():
    coefficients = (6e-6, 4e-6, 5e-5, -3e-5, -2e-5)
    currents = sum(value * STEPS ** (power + 1) for power, value in enumerate(coefficients))
    found, error = extract.polynomial(STEPS, currents)
    assert found == pytest.approx(coefficients, rel=1e-6)
    assert error < 1e-9


def test_polynomial_holds_the_small_signal_conductance_of_a_saturating_curve():
    currents = 1e-6 * np.tanh(STEPS / 0.2)
    found, error = extract.polynomial(STEPS, currents)
    assert found[0] == pytest.approx(5e-6, rel=2e-3)
    assert 0 < error < 0.05


def test_polynomial_refuses_a_current_against_its_step():
    with pytest.raises(ExtractionError, match="against its own sign"):
        extract.polynomial(STEPS, -6e-6 * STEPS)


def test_polynomial_needs_steps_of_both_signs():
    with pytest.raises(ExtractionError, match="each sign"):
        extract.polynomial(np.abs(STEPS), 6e-6 * np.abs(STEPS))


def test_level_sensitivity_gives_the_relative_change_per_volt():
    currents = 6e-6 * STEPS
    shifted = currents * (1 + 4.0 * -0.02)
    assert extract.level_sensitivity(STEPS, currents, shifted, -0.02) == pytest.approx(4.0, rel=1e-9)
    assert extract.level_sensitivity(STEPS, currents, currents * (1 - 4.0 * -0.02), -0.02) == pytest.approx(-4.0, rel=1e-9)


def test_level_sensitivity_refuses_an_unshifted_run():
    currents = 6e-6 * STEPS
    with pytest.raises(ExtractionError, match="not shifted"):
        extract.level_sensitivity(STEPS, currents, currents, 0.0)


# STEPS FROM REST

EDGE_START = 40e-9
EDGE_LENGTH = 5e-9
WINDOW = (0.1e-6, 0.25e-6)
CONDUCTANCE = 5e-6
LINEAR = 0.4e-12
# Charge of each end beyond the linear capacitance, q2 u^2 + q3 u^3 (C)
DRIVEN_CHARGE = (2e-12, -6e-12, 0.0, 0.0)
FAR_CHARGE = (-1e-12, 3e-12, 0.0, 0.0)
SIZES = np.array([sign * size for size in (0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4) for sign in (1, -1)])


def ramp(time, size):
    return size * np.clip((time - EDGE_START) / EDGE_LENGTH, 0, 1)


def charge(u, coefficients):
    return sum(value * u ** (power + 2) for power, value in enumerate(coefficients))


def stepped(size, displaced=0.0, far_linear=-0.1e-12):
    # A resistor with a known nonlinear capacitor at each end, as the step bench records it
    time = np.linspace(0, 0.3e-6, 30001)
    u = ramp(time, size)
    slope = np.gradient(u, time)
    driven = CONDUCTANCE * u + (LINEAR + 2 * DRIVEN_CHARGE[0] * u + 3 * DRIVEN_CHARGE[1] * u ** 2) * slope
    far = -CONDUCTANCE * u + (far_linear + 2 * FAR_CHARGE[0] * u + 3 * FAR_CHARGE[1] * u ** 2) * slope
    gate = np.where(time > EDGE_START / 2, 0.6 + displaced, 0.6)
    return time, u + 1.2, driven + 1e-10, far - 1e-10, {"gate": (gate, 0.6)}


def test_a_step_gives_its_current_and_the_charge_of_each_end():
    taken = extract.step(*stepped(-0.2), EDGE_START, WINDOW)
    assert taken.size == pytest.approx(-0.2, rel=1e-6)
    assert taken.current == pytest.approx(CONDUCTANCE * -0.2, rel=1e-6)
    assert taken.driven_charge == pytest.approx(LINEAR * -0.2 + charge(-0.2, DRIVEN_CHARGE), rel=1e-3)
    assert taken.far_charge == pytest.approx(-0.1e-12 * -0.2 + charge(-0.2, FAR_CHARGE), rel=1e-3)


def test_the_charge_reader_gives_back_a_known_nonlinear_capacitor():
    steps = [extract.step(*stepped(size), EDGE_START, WINDOW) for size in SIZES]
    sizes = np.array([taken.size for taken in steps])
    for side in (-1, 1):
        found, error = extract.charge_polynomial(sizes, [taken.driven_charge for taken in steps], LINEAR, side)
        assert found == pytest.approx(DRIVEN_CHARGE, abs=2e-14)
        assert error < 1e-3
        found, _ = extract.charge_polynomial(sizes, [taken.far_charge for taken in steps], -0.1e-12, side)
        assert found == pytest.approx(FAR_CHARGE, abs=2e-14)


def test_the_charge_reader_keeps_to_the_driven_side():
    # Another square term on the other side of zero, as the kit's charge model kinks there
    charges = np.where(SIZES < 0, charge(SIZES, DRIVEN_CHARGE), charge(SIZES, (-5e-12, 0.0, 0.0, 0.0)))
    found, _ = extract.charge_polynomial(SIZES, charges, 0.0, -1)
    assert found == pytest.approx(DRIVEN_CHARGE, abs=1e-15)
    found, _ = extract.charge_polynomial(SIZES, charges, 0.0, 1)
    assert found == pytest.approx((-5e-12, 0.0, 0.0, 0.0), abs=1e-15)


def test_the_charge_reader_takes_off_only_the_linear_capacitance_it_is_given():
    charges = LINEAR * SIZES + charge(SIZES, DRIVEN_CHARGE)
    found, _ = extract.charge_polynomial(SIZES, charges, 2 * LINEAR, -1)
    assert found != pytest.approx(DRIVEN_CHARGE, abs=1e-13)


def test_the_charge_reader_refuses_too_few_steps_and_a_wrong_side():
    with pytest.raises(ExtractionError, match="driven side"):
        extract.charge_polynomial(SIZES[:6], SIZES[:6] * 0, 0.0, 1)
    with pytest.raises(ExtractionError, match="side"):
        extract.charge_polynomial(SIZES, SIZES * 0, 0.0, 0)


def test_the_charge_reader_refuses_a_garbled_charge():
    charges = charge(SIZES, DRIVEN_CHARGE)
    charges[3] = np.nan
    with pytest.raises(ExtractionError, match="not finite"):
        extract.charge_polynomial(SIZES, charges, 0.0, -1)


@pytest.mark.parametrize("displaced", [3e-3, -3e-3])
def test_a_step_taken_with_a_displaced_gate_is_refused(displaced):
    with pytest.raises(ExtractionError, match="from rest"):
        extract.step(*stepped(-0.2, displaced=displaced), EDGE_START, WINDOW)


def test_a_step_taken_near_rest_is_read():
    assert extract.step(*stepped(-0.2, displaced=1e-3), EDGE_START, WINDOW).size == pytest.approx(-0.2, rel=1e-6)


def test_a_step_that_did_not_move_is_refused():
    time, across, driven, far, gates = stepped(0.0)
    with pytest.raises(ExtractionError, match="moved the voltage across"):
        extract.step(time, across, driven, far, gates, EDGE_START, WINDOW)


def test_a_step_with_a_short_record_is_refused():
    time, across, driven, far, gates = stepped(-0.2)
    short = time < 0.12e-6
    gates = {"gate": (gates["gate"][0][short], 0.6)}
    with pytest.raises(ExtractionError, match="fewer than 3"):
        extract.step(time[short], across[short], driven[short], far[short], gates, EDGE_START, WINDOW)


# LEVEL TERMS

def test_level_terms_give_back_a_square_law():
    first, second = 4.0, 30.0
    shifts = np.array([-0.01, -0.03])
    sensitivities = first + second * shifts
    assert extract.level_terms(shifts, sensitivities) == pytest.approx((first, second), rel=1e-9)
    assert extract.level_terms(shifts[::-1], sensitivities[::-1]) == pytest.approx((first, second), rel=1e-9)


def test_level_terms_need_two_distinct_shifts():
    with pytest.raises(ExtractionError, match="exactly two"):
        extract.level_terms([-0.01], [4.0])
    with pytest.raises(ExtractionError, match="must differ"):
        extract.level_terms([-0.01, -0.01], [4.0, 4.0])
    with pytest.raises(ExtractionError, match="must differ"):
        extract.level_terms([0.0, -0.01], [4.0, 4.0])


# SPAN OF THE CURVES

def test_a_voltage_inside_the_span_passes():
    extract.inside_span(np.array([-0.39, 0.0, 0.2]), -0.4, 0.4, "Rd")


@pytest.mark.parametrize("values", [[-0.41, 0.0], [0.0, 0.45]])
def test_a_voltage_outside_the_span_is_refused(values):
    with pytest.raises(ExtractionError, match="outside"):
        extract.inside_span(np.array(values), -0.4, 0.4, "Rd")


# AMPLIFIER INPUT CURVE

def test_transconductor_has_its_slope_and_its_bound():
    offset = np.array([-1e-4, 0.0, 1e-4, 0.2])
    current = extract.transconductor(offset, 0.4e-3, 7.5e-6, 0.15)
    assert (current[2] - current[0]) / 2e-4 == pytest.approx(0.4e-3, rel=1e-3)
    assert current[1] == pytest.approx(0.0, abs=1e-12)
    assert current[3] == pytest.approx(7.5e-6, rel=1e-3)


def test_input_curve_gives_back_slope_bound_and_scale():
    level = 1.22
    sweep = level + np.arange(-0.06, 0.0601, 0.002)
    current = 2e-8 + extract.transconductor(sweep - level, 0.4e-3, 7.4e-6, 0.18)
    gm, sink, scale, error = extract.input_curve(sweep, current, level)
    assert gm == pytest.approx(0.4e-3, rel=0.01)
    assert sink == pytest.approx(7.4e-6, rel=1e-3)
    assert scale == pytest.approx(0.18, rel=0.01)
    assert error < 0.01
    _, _, wider, _ = extract.input_curve(sweep, 2e-8 + extract.transconductor(sweep - level, 0.4e-3, 7.4e-6, 0.36), level)
    assert wider / scale == pytest.approx(2, rel=0.02)


def test_input_curve_without_a_bound_fails():
    level = 1.22
    sweep = level + np.arange(-0.06, 0.0601, 0.002)
    with pytest.raises(ExtractionError, match="no bound"):
        extract.input_curve(sweep, 0.4e-3 * (sweep - level), level)


# AMPLIFIER OUTPUT CURVE

def test_conductance_curve_gives_back_the_current_polynomial():
    # A cascode near its rail: the conductance rises as the output nears it
    coefficients = (0.8e-6, 0.7e-6, 6e-6, -5e-5, 1e-4)
    levels = np.arange(0.76, 1.34, 0.01)
    offset = levels - 0.84
    slope = sum((power + 1) * value * offset ** power for power, value in enumerate(coefficients))
    found, error = extract.conductance_curve(levels, slope, 0.84)
    assert found == pytest.approx(coefficients, rel=1e-6)
    assert error < 1e-9


def test_conductance_curve_follows_unequal_ends_in_both_orders():
    levels = np.linspace(0.70, 1.00, 31)
    rising = 1e-6 + 2e-6 * (levels - 0.85)
    found, _ = extract.conductance_curve(levels, rising, 0.85)
    assert found[0] == pytest.approx(1e-6, rel=1e-9) and found[1] == pytest.approx(1e-6, rel=1e-6)
    found, _ = extract.conductance_curve(levels, rising[::-1], 0.85)
    assert found[0] == pytest.approx(1e-6, rel=1e-9) and found[1] == pytest.approx(-1e-6, rel=1e-6)


def test_conductance_curve_needs_the_level_inside_the_levels():
    levels = np.arange(0.7, 1.1, 0.01)
    with pytest.raises(ExtractionError, match="miss the operating level"):
        extract.conductance_curve(levels, np.full(levels.size, 1e-6), 1.2)


def test_conductance_curve_refuses_a_negative_conductance():
    levels = np.arange(0.7, 1.1, 0.01)
    conductances = np.full(levels.size, 1e-6)
    conductances[5] = -1e-7
    with pytest.raises(ExtractionError, match="not positive"):
        extract.conductance_curve(levels, conductances, 0.9)


# BOUNDED FEEDBACK

def test_feedback_gives_bound_slope_and_copies():
    sweep = np.linspace(-0.3, 0.3, 601)
    found = extract.feedback(sweep, 1.25e-9 * np.tanh(sweep / 0.027), sweep, 6 * 1.25e-9 * np.tanh(sweep / 0.027))
    assert found.bound == pytest.approx(1.25e-9, rel=1e-6)
    assert found.slope == pytest.approx(0.027, rel=1e-3)
    assert found.copies == pytest.approx(6, rel=1e-6)


def test_feedback_with_its_sign_reversed_fails():
    sweep = np.linspace(-0.3, 0.3, 601)
    with pytest.raises(ExtractionError):
        extract.feedback(sweep, -1.25e-9 * np.tanh(sweep / 0.027), sweep, 6 * 1.25e-9 * np.tanh(sweep / 0.027))


# TRIM DAC

def test_dac_gives_back_unequal_weights_in_order():
    weights = (-61e-9, -125e-9, -249e-9, -497e-9, -985e-9, -1960e-9)
    codes = np.arange(64)
    currents = 9e-6 + sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))
    found = extract.dac(currents)
    assert found.base == pytest.approx(9e-6, rel=1e-9)
    assert found.weights == pytest.approx(weights, rel=1e-9)
    assert found.residual < 1e-15


def test_dac_residual_shows_a_code_off_its_bits():
    currents = np.arange(64) * 60e-9
    currents[17] += 30e-9
    assert extract.dac(currents).residual > 20e-9


def test_dac_needs_every_code():
    with pytest.raises(ExtractionError, match="expected 64"):
        extract.dac(np.zeros(63))


# DISCRIMINATOR

def test_discriminator_converts_span_and_delay():
    found = extract.discriminator(0.3e-3, 0.75e-3, 2.197e-6 * 2, 92e-9)
    assert found.slope == pytest.approx(2e-6, rel=1e-3)
    assert found.delay == pytest.approx(92e-9 / math.log(2), rel=1e-9)
    assert found.hysteresis == 0.75e-3
    assert found.offset == 0.3e-3


@pytest.mark.parametrize("hysteresis, span, delay", [(-0.75e-3, 1e-6, 92e-9), (0.75e-3, -1e-6, 92e-9), (0.75e-3, 1e-6, -92e-9)])
def test_discriminator_refuses_a_figure_of_the_wrong_sign(hysteresis, span, delay):
    with pytest.raises(ExtractionError):
        extract.discriminator(0.3e-3, hysteresis, span, delay)


# NETLIST

NETLIST = """* two cells
.subckt cedra_fb in out x ifb vdd vss
X3 in out sky130_fd_pr__cap_mim_m3_1 l=6.83 w=6.83
X7 out in sky130_fd_pr__cap_mim_m3_1
+ l=6.83 w=6.83 $ the second unit
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.83 w=6.83
Cw5 in out 1.03653e-14
Cw7 in vss 4.7f
.ends
.subckt cedra_shnet out x s sh lift lvl ish ifb vdd vss
XRlift lift sh vss sky130_fd_pr__res_high_po w=0.35 l=24.5
.ends
"""


def test_netlist_capacitors_between_two_nodes_in_either_order():
    cells = extract.subcircuits(NETLIST)
    units, plain = extract.capacitors(cells["cedra_fb"][1], "in", "out")
    assert units == [(6.83, 6.83), (6.83, 6.83)]
    assert plain == pytest.approx(10.3653e-15)
    assert extract.resistors(cells["cedra_shnet"][1], "sh", "lift") == [(0.35, 24.5)]


@pytest.mark.parametrize("text, value", [("10f", 10e-15), ("2.5meg", 2.5e6), ("1e-3", 1e-3), ("3.3kOhm", 3.3e3), ("7", 7.0)])
def test_number_reads_spice_suffixes(text, value):
    assert extract.number(text) == pytest.approx(value)


def test_number_refuses_words():
    with pytest.raises(ExtractionError):
        extract.number("ten")


def test_netlist_with_an_open_subcircuit_fails():
    with pytest.raises(ExtractionError, match="never closed"):
        extract.subcircuits(".subckt cedra_fb in out\nC1 in out 1f\n")


# CHANNEL AGAINST MODEL

def pulse_table(peak_v, csa_steps):
    time = grid(stop=5e-6)
    current = detector(time, 50e-6)
    start = measure.pulse_start(time, current)
    csa = 1.2 - np.interp(time - start, [0, 50e-9, 250e-9, 1000e-9, 5e-6], [0, *csa_steps, csa_steps[-1]], left=0)
    return Table(Path("synthetic"), ("time", "sh", "out", "iin"), (time, 0.9 + crrc(time, peak_v), csa, current))


def test_compare_gives_the_peak_error_and_the_csa_errors():
    channel = pulse_table(0.150, (0.200, 0.220, 0.230))
    chain = pulse_table(0.153, (0.198, 0.221, 0.230))
    figures = model.compare(channel, chain)
    assert figures["peak_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["peak_error_signed_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["model_gain_mv_fc"] == pytest.approx(153 / 50, rel=2e-3)
    assert figures["csa_error_50ns_pct"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["csa_error_250ns_pct"] == pytest.approx(100 / 220, rel=1e-3)
    assert figures["csa_error_1000ns_pct"] == pytest.approx(0.0, abs=1e-3)


def test_compare_keeps_the_error_a_magnitude_in_both_orders():
    low = pulse_table(0.147, (0.200, 0.220, 0.230))
    high = pulse_table(0.150, (0.200, 0.220, 0.230))
    assert model.compare(high, low)["peak_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert model.compare(high, low)["peak_error_signed_pct"] == pytest.approx(-2.0, rel=1e-3)
    assert model.compare(low, high)["peak_error_signed_pct"] == pytest.approx(100 * 3 / 147, rel=1e-3)


def test_model_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_printed_figures_must_all_be_there():
    log = "v(in) = 1.2225400000e+00\nnoise\nv(xchannel.out) = 1.22e+00\n"
    assert model.printed(log, {"v(in)", "v(xchannel.out)"}) == {"v(in)": 1.22254, "v(xchannel.out)": 1.22}
    with pytest.raises(model.ModelError, match="v\\(xchannel.sh\\)"):
        model.printed(log, {"v(in)", "v(xchannel.sh)"})
