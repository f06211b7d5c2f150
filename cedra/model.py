import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cedra import extract, measure
from cedra.bench import BenchError, environment, existing
from cedra.extract import ExtractionError
from cedra.measure import MeasurementError
from cedra.waveform import DataError, read_table

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "benches" / "model"
NGSPICE = "ngspice"
CHARGE_FC = 50.0
SMALL_FC = 1.0
LARGE_FC = 80.0
CHARGE_START = 0.2e-6
# Largest time steps of the pulse runs. The MOS resistors' charge kink at zero drain-source voltage
# makes a 1 fC peak depend on the step by up to 1.4 % at 2 ns and 0.2 % at 0.5 ns.
SMALL_STEP = 0.25e-9
LARGE_STEP = 0.5e-9
# The return is read 3 us after the charge, and the peak within 0.4 us
RETURN_RECORD = 3.2e-6
PEAK_RECORD = 1.2e-6
MID_CODE = 32
# The rows name no code, so the model and the discriminator are judged at both ends of the range too
CODES = (0, MID_CODE, 63)
CSA_MOMENTS = (50e-9, 250e-9, 1000e-9)
FEEDBACK_SPAN = 0.3
# Steps reach past what 80 fC drives at ss_rclow, near 0.29 V across Ri
STEP_SIZES = tuple(sign * size for size in (0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3, 0.35, 0.4) for sign in (1, -1))
STEP_DELAY = 40e-9
STEP_EDGE = 5e-9
# The shaper carries its current from 100 to 250 ns after the charge, and the resistors are read there,
# since the coupled gate of Rd drifts later in a long step
STEP_WINDOW = (0.1e-6, 0.25e-6)
# S dips about 19 mV at 50 fC and more at 80 fC
LEVEL_SHIFTS = (-0.01, -0.03)
LEVEL_SIZES = tuple(sign * size for size in (0.02, 0.04, 0.1, 0.16, 0.2) for sign in (1, -1))
# X falls below S on a charge, and LIFT rises above it
PULSE_SIDE = {"rd": -1, "ri": 1}
PROBE_FREQUENCY = 1e6
PROBE_VOLTAGE = 0.1

# An ngspice line that means the circuit or its analysis is not the one asked for
FAILURE = re.compile(r"\berror\b|abort|cannot recover|timestep too small|transient op started|\bignored\b|no such vector|singular matrix", re.I)
PRINTED = re.compile(r"^\s*([a-z0-9_.#()]+)\s*=\s*([-+0-9.e]+)\s*$", re.I)
OPERATING_NODES = {
    "csa_in": "v(in)",
    "csa_out": "v(xchannel.out)",
    "x_level": "v(xchannel.x)",
    "shaper_in": "v(xchannel.s)",
    "shaper_out": "v(xchannel.sh)",
    "lift_level": "v(xchannel.lift)",
    "v_iamp": "v(iamp)",
    "v_ifb": "v(ifb)",
    "v_ish": "v(ish)",
    "v_idac": "v(idac)",
}


class ModelError(BenchError):
    pass


@dataclass(frozen=True)
class Resistor:
    coefficients: tuple
    error: float
    level: tuple
    charges: tuple
    span: tuple
    sensitivities: tuple


# NGSPICE RUNS

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, name, fixture, parameters=None):
        lines = [f"* cedra model bench, {name}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        for key, value in (parameters or {}).items():
            lines.append(f".param {key} = {value:.12g}")
        lines += [f'.include "{fixture}"', ".end"]
        deck = self.folder / f"model_{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        result = subprocess.run([NGSPICE, "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"model_{name}.log").write_text(log)
        failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or failures:
            detail = "; ".join(failures[:4]) or f"exit status {result.returncode}"
            raise ModelError(f"ngspice run {name} failed: {detail} (see model_{name}.log)")
        return log

    def table(self, name, scale, count, minimum_rows=2):
        return read_table(self.folder / name, scale, count, minimum_rows)


def printed(log, names):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"the run printed no {', '.join(missing)}")
    return values


def series(log, name):
    return [float(match.group(2)) for match in map(PRINTED.match, log.splitlines()) if match and match.group(1).lower() == name]


# BLOCK RUNS

def operating_point(runner):
    log = runner.run("operating", FIXTURES / "operating.sp")
    ends = {f"baseline_code{code}" for code in CODES if code != MID_CODE}
    values = printed(log, set(OPERATING_NODES.values()) | ends)
    levels = {name: values[node] for name, node in OPERATING_NODES.items()}
    baselines = {code: levels["shaper_out"] if code == MID_CODE else values[f"baseline_code{code}"] for code in CODES}
    return levels, baselines


def amplifiers(runner, levels, baselines):
    # The shaper's output curve reaches from code 0's baseline to code 63's and beyond, as a pulse drives it
    log = runner.run("amplifier", FIXTURES / "amplifier.sp", {**levels, "baseline_low": min(baselines.values())})
    responses = {}
    for port in ("csa_in", "csa_out", "shaper_in", "shaper_out"):
        table = runner.table(f"amplifier_{port}.txt", "frequency", 9)
        columns = [table.column(index) for index in range(9)]
        currents = [-(columns[index] + 1j * columns[index + 1]) for index in (1, 3, 5, 7)]
        responses[port] = (columns[0], currents)
    frequency = responses["csa_in"][0]
    csa = extract.amplifier(frequency, responses["csa_in"][1][0:2], responses["csa_out"][1][0:2])
    shaper = extract.amplifier(frequency, responses["shaper_in"][1][2:4], responses["shaper_out"][1][2:4])
    curves = {}
    for name, amplifier in (("csa", csa), ("shaper", shaper)):
        table = runner.table(f"amplifier_input_{name}.txt", "v-sweep", 2)
        transfer = extract.input_curve(table.column(0), table.column(1), levels[f"{name}_in"])
        points = np.array(series(log, f"output_point_{name}"))
        if points.size % 2 or points.size < 2 * extract.POLYNOMIAL_ORDER:
            raise ModelError(f"the amplifier run printed {points.size} values of output_point_{name}")
        output = extract.conductance_curve(points[0::2], points[1::2], levels[f"{name}_out"])
        curves[name] = (transfer, output)
    return csa, shaper, curves


def network(runner, levels):
    runner.run("network", FIXTURES / "network.sp", levels)
    ports = ("out", "x", "s", "lift", "sh")
    result = {}
    for driven in ("x", "s", "lift", "sh"):
        table = runner.table(f"network_{driven}.txt", "frequency", 11)
        frequency = table.column(0)
        currents = {port: -(table.column(1 + 2 * index) + 1j * table.column(2 + 2 * index)) for index, port in enumerate(ports)}
        result[driven] = extract.ground_admittance(frequency, currents.values())
        if driven == "x":
            result["rd"] = extract.transfer(frequency, currents["s"])
            result["rd_delay"] = extract.line_delay(frequency, currents["s"], result["rd"][0])
        if driven == "lift":
            result["ri"] = extract.transfer(frequency, currents["s"])
    return result


def resistors(runner, levels, nodes, passives):
    # Every step is its own transient from the operating point, plain first and then at two common shifts
    pairs = [(size, 0.0) for size in STEP_SIZES]
    pairs += [(size, shift) for shift in LEVEL_SHIFTS for size in LEVEL_SIZES]
    # ngspice reads a minus sign in a vector literal as a subtraction, so each element is set alone
    lines = [".control", f"let sizes = vector({len(pairs)})", f"let shifts = vector({len(pairs)})"]
    for index, (size, shift) in enumerate(pairs):
        lines += [f"let sizes[{index}] = {size:.6g}", f"let shifts[{index}] = {shift:.6g}"]
    (runner.folder / "steps.inc").write_text("\n".join(lines + [".endc", ""]))
    settings = {**levels, "delay": STEP_DELAY, "edge": STEP_EDGE, "length": STEP_DELAY + STEP_WINDOW[1] + STEP_EDGE}
    log = runner.run("resistors", FIXTURES / "resistors.sp", settings)
    rest = printed(log, {"v(xnet.xgate)", "v(xnet.shgate)"})

    # Each end's capacitance that the model already holds, for a step of the driven end
    linear = {
        "rd": (passives["cd"] + nodes["x"][0] + nodes["rd"][1], -nodes["rd"][1]),
        "ri": (nodes["lift"][0] + nodes["ri"][1], -nodes["ri"][1]),
    }
    driven = {"rd": (1, 5), "ri": (3, 6)}
    curves = {}
    for name in ("rd", "ri"):
        found = []
        for index, (size, shift) in enumerate(pairs):
            table = runner.table(f"resistor_{name}_{index}.txt", "time", 9)
            across = table.column(driven[name][0]) - table.column(2)
            gates = {"the coupled gate": (table.column(7), rest["v(xnet.xgate)"]), "the follower's gate": (table.column(8), rest["v(xnet.shgate)"])}
            taken = extract.step(table.column(0), across, -table.column(driven[name][1]), -table.column(4), gates, STEP_DELAY, STEP_WINDOW)
            if abs(taken.size - size) > 0.02 * abs(size):
                raise ModelError(f"the {name} step {index} moved {taken.size * 1e3:.4g} mV across, against {size * 1e3:.4g} mV asked for")
            found.append(taken)
        plain = found[:len(STEP_SIZES)]
        steps = np.array([taken.size for taken in plain])
        currents = np.array([taken.current for taken in plain])
        coefficients, error = extract.polynomial(steps, currents)

        # LEVEL AS A PULSE MOVES IT
        sensitivities = []
        for number, shift in enumerate(LEVEL_SHIFTS):
            shifted = found[len(STEP_SIZES) + number * len(LEVEL_SIZES):][:len(LEVEL_SIZES)]
            reference = [plain[STEP_SIZES.index(size)] for size in LEVEL_SIZES]
            sensitivities.append(extract.level_sensitivity(np.array([taken.size for taken in reference]), np.array([taken.current for taken in reference]),
                                                           np.array([taken.current for taken in shifted]), shift))
        level = extract.level_terms(LEVEL_SHIFTS, sensitivities)

        # CHARGE AT EACH END
        side = PULSE_SIDE[name]
        charges = [extract.charge_polynomial(steps, [getattr(taken, end) for taken in plain], capacitance, side)
                   for end, capacitance in zip(("driven_charge", "far_charge"), linear[name])]
        span = (float(steps.min()), float(steps.max()))
        curves[name] = Resistor(coefficients, error, level, charges, span, sensitivities)
    return curves


def feedback(runner, levels):
    runner.run("feedback", FIXTURES / "feedback.sp", {**levels, "span": FEEDBACK_SPAN})
    mf = runner.table("feedback_mf.txt", "v-sweep", 3)
    mz = runner.table("feedback_mz.txt", "v-sweep", 3)
    level = levels["csa_out"]
    bound = extract.feedback(mf.column(0) - level, mf.column(1), mz.column(0) - level, mz.column(2))
    loads = {}
    for driven in ("in", "out"):
        table = runner.table(f"feedback_{driven}.txt", "frequency", 7)
        currents = [-(table.column(1 + 2 * index) + 1j * table.column(2 + 2 * index)) for index in range(3)]
        loads[driven] = extract.ground_admittance(table.column(0), currents)
        if driven == "out":
            loads["cf"] = extract.transfer(table.column(0), currents[0])
    return bound, loads


def dac(runner, levels):
    log = runner.run("dac", FIXTURES / "dac.sp", levels)
    names = ("vlift#branch", "vsh#branch", "lift_conductance", "sh_conductance", "lift_capacitance", "sh_capacitance")
    found = {name: np.array(series(log, name)) for name in names}
    for name, values in found.items():
        if values.size != extract.CODES:
            raise ModelError(f"the DAC run gave {values.size} codes of {name}, expected {extract.CODES}")
    lift = found["vlift#branch"]
    loads = {name: extract.dac(found[name]) for name in names[2:]}
    return extract.dac(lift), extract.dac(found["vsh#branch"]), lift, loads


def discriminator(runner, levels, code, baseline):
    log = runner.run(f"discriminator_code{code}", FIXTURES / "discriminator.sp", {**levels, "shaper_out": baseline})
    values = printed(log, {"offset", "hysteresis", "span", "delay"})
    return extract.discriminator(values["offset"], values["hysteresis"], values["span"], values["delay"])


# NETLIST VALUES

def netlist_values(runner):
    cells = extract.subcircuits(Path(runner.netlist).read_text())
    for name in ("cedra_fb", "cedra_shnet"):
        if name not in cells:
            raise ModelError(f"the netlist has no subcircuit {name}")
    feedback_cell = cells["cedra_fb"][1]
    network_cell = cells["cedra_shnet"][1]

    # CAPACITORS AND RESISTORS BY THEIR NODES
    wanted = {
        "cf": (feedback_cell, "in", "out"),
        "cd": (network_cell, "out", "x"),
        "ci": (network_cell, "s", "null"),
        "cl": (network_cell, "sh", "vss"),
    }
    units = {name: extract.capacitors(elements, first, second) for name, (elements, first, second) in wanted.items()}
    resistors = {
        "rlift": extract.resistors(network_cell, "lift", "sh"),
        "rn": extract.resistors(network_cell, "null", "sh"),
    }
    for name, found in list(units.items()):
        if not found[0]:
            raise ModelError(f"no MIM unit of {name} in the netlist")
    for name, found in resistors.items():
        if len(found) != 1:
            raise ModelError(f"{len(found)} resistors for {name} in the netlist, expected 1")

    # EACH GEOMETRY AT THIS CORNER
    geometries = sorted({unit for found in units.values() for unit in found[0]})
    shapes = sorted({shape for found in resistors.values() for shape in found})
    lines = []
    for index, (width, length) in enumerate(geometries):
        lines += [f"Vc{index} c{index} 0 dc 0 ac 1", f"Xc{index} c{index} 0 {extract.MIM} w={width:g} l={length:g}"]
    for index, (width, length) in enumerate(shapes):
        lines += [f"Vr{index} r{index} 0 dc {PROBE_VOLTAGE}", f"Xr{index} r{index} 0 0 {extract.RESISTOR} w={width:g} l={length:g}"]
    prints = " ".join([f"imag(i(vc{index}))" for index in range(len(geometries))])
    currents = " ".join([f"i(vr{index})" for index in range(len(shapes))])
    lines += [".control", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}", f"print {prints}", "op", f"print {currents}", ".endc"]
    fixture = runner.folder / "model_passives.inc"
    fixture.write_text("* PASSIVES OF THE NETLIST, ONE OF EACH SHAPE\n" + "\n".join(lines) + "\n")
    log = runner.run("passives", fixture)
    names = {f"imag(i(vc{index}))" for index in range(len(geometries))} | {f"i(vr{index})" for index in range(len(shapes))}
    values = printed(log, names)
    unit_value = {geometry: abs(values[f"imag(i(vc{index}))"]) / (2 * math.pi * PROBE_FREQUENCY) for index, geometry in enumerate(geometries)}
    shape_value = {shape: PROBE_VOLTAGE / abs(values[f"i(vr{index})"]) for index, shape in enumerate(shapes)}

    result = {name: sum(unit_value[unit] for unit in found[0]) + found[1] for name, found in units.items()}
    result.update({name: shape_value[found[0]] for name, found in resistors.items()})
    result["cf_units"] = len(units["cf"][0])
    result["ci_units"] = len(units["ci"][0])
    result["cd_units"] = len(units["cd"][0])
    return result


# MODEL PARAMETERS

def parameters(levels, csa, shaper, outputs, passives, nodes, curves, mf, loads, trim, disc):
    dac_lift, dac_sh, lift_dac_currents, sinks = trim

    # DC BALANCE OF LIFT
    # LIFT sits one pre-shift above SH, carried through Rlift by the DAC and by the network's own feed
    # and follower, which the model holds together as its code-0 current into LIFT.
    mid_code = extract.CODES // 2
    lift_total = (levels["lift_level"] - levels["shaper_out"]) / passives["rlift"]
    own_feed = lift_total - lift_dac_currents[mid_code]

    # RD'S LONG CHANNEL
    # The charge that the delay holds in the channel, g tau, returns to ground at both ends, where the
    # block run counted it as node capacitance, and it leaves Rd's capacitance across X and S.
    delayed_charge = nodes["rd"][0] * nodes["rd_delay"]

    values = {
        "csa_cin": csa.cin + loads["in"][0], "csa_cout": csa.cout + loads["out"][0],
        "csa_pole": csa.pole, "csa_vin": levels["csa_in"], "csa_vout": levels["csa_out"],
        "shaper_cin": shaper.cin, "shaper_cout": shaper.cout,
        "shaper_pole": shaper.pole, "shaper_vin": levels["shaper_in"], "shaper_vout": levels["shaper_out"],
        "cf": passives["cf"] + csa.feedthrough, "mf_bound": mf.bound, "mf_slope": mf.slope, "copies": mf.copies,
        "cd": passives["cd"], "cx": nodes["x"][0] - delayed_charge, "rd_c": nodes["rd"][1] + delayed_charge,
        "rd_delay": nodes["rd_delay"],
        "ri_c": nodes["ri"][1], "rlift": passives["rlift"], "ci": passives["ci"], "rn": passives["rn"],
        "cl": passives["cl"], "cs": nodes["s"][0] - delayed_charge,
        "lift_level": levels["lift_level"],
        "dac_lift": dac_lift.base + own_feed, "dac_sh": dac_sh.base,
        "disc_offset": disc.offset, "disc_slope": disc.slope, "disc_hysteresis": disc.hysteresis, "disc_delay": disc.delay,
        "v_iamp": levels["v_iamp"], "v_ifb": levels["v_ifb"], "v_ish": levels["v_ish"], "v_idac": levels["v_idac"],
    }
    for amplifier, small_signal in (("csa", csa), ("shaper", shaper)):
        (_, sink, scale, _), (output, _) = outputs[amplifier]
        values[f"{amplifier}_gm"] = small_signal.gm
        values[f"{amplifier}_sink"] = sink
        values[f"{amplifier}_scale"] = scale
        values[f"{amplifier}_gout"] = output[0]
        for index in range(1, extract.POLYNOMIAL_ORDER):
            values[f"{amplifier}_gout{index + 1}"] = output[index]

    # MOS RESISTORS
    for name, ends in (("rd", ("x", "s")), ("ri", ("lift", "s"))):
        resistor = curves[name]
        for index in range(extract.POLYNOMIAL_ORDER):
            values[f"{name}_g{index + 1}"] = resistor.coefficients[index]
        values[f"{name}_level"], values[f"{name}_level2"] = resistor.level
        values[f"{name}_span"] = min(-resistor.span[0], resistor.span[1])
        for end, (charge, _) in zip(ends, resistor.charges):
            for index, value in enumerate(charge):
                values[f"{name}_charge_{end}{index + 2}"] = value

    # TRIM DAC AND THE CONDUCTANCE OF ITS SINKS
    # The network's run holds mid code, where only the top bit is set.
    values["lift_g"] = nodes["lift"][1] - sinks["lift_conductance"].weights[-1]
    values["sh_g"] = nodes["sh"][1] - sinks["sh_conductance"].weights[-1]
    values["clift"] = nodes["lift"][0] - sinks["lift_capacitance"].weights[-1]
    values["csh"] = nodes["sh"][0] - passives["cl"] - sinks["sh_capacitance"].weights[-1]
    for bit in range(extract.BITS):
        values[f"dac_lift_bit{bit}"] = dac_lift.weights[bit]
        values[f"dac_sh_bit{bit}"] = dac_sh.weights[bit]
        values[f"lift_g_bit{bit}"] = sinks["lift_conductance"].weights[bit]
        values[f"sh_g_bit{bit}"] = sinks["sh_conductance"].weights[bit]
        values[f"clift_bit{bit}"] = sinks["lift_capacitance"].weights[bit]
        values[f"csh_bit{bit}"] = sinks["sh_capacitance"].weights[bit]
    for name in ("cx", "cs", "clift", "csh", "lift_g", "sh_g", "csa_cin", "csa_cout"):
        if not values[name] >= 0:
            raise ModelError(f"{name} comes out at {values[name]:.4g}, below zero")
    return values, own_feed


# CHANNEL AND MODEL AFTER ONE CHARGE

def pulses(runner, code, charge, curves, with_return=False):
    length = CHARGE_START + (RETURN_RECORD if with_return else PEAK_RECORD)
    step = SMALL_STEP if charge == SMALL_FC else LARGE_STEP
    settings = {"charge": charge * 1e-15, "start": CHARGE_START, "length": length, "step": step,
                **{f"bit{bit}": code >> bit & 1 for bit in range(extract.BITS)}}
    suffix = "" if charge == CHARGE_FC else f"_{charge:g}fc"
    runner.run(f"channel_code{code}{suffix}", FIXTURES / "channel.sp", settings)
    channel = runner.table("channel_pulse.txt", "time", 4)
    runner.run(f"chain_code{code}{suffix}", FIXTURES / "chain.sp", settings)
    chain = runner.table("chain_pulse.txt", "time", 7)

    # The model holds only while each resistor stays where its steps were taken
    for name, (first, second) in (("rd", (4, 5)), ("ri", (6, 5))):
        low, high = curves[name].span
        extract.inside_span(chain.column(first) - chain.column(second), low, high, f"the model's {name} at {charge:g} fC and code {code}")
    return channel, chain


def compare(channel, chain, with_return=False):
    figures = {}
    records = {}
    for name, table in (("channel", channel), ("model", chain)):
        time, shaper, csa, current = (table.column(index) for index in range(4))
        with measure.labelled(name):
            pulse = measure.pulse(time, shaper, current, with_return)
            charge = measure.charge_fc(time, current)
            baseline = float(np.mean(csa[(time > pulse.start - measure.BASELINE_WINDOW) & (time < pulse.start)]))
            steps = [baseline - float(np.interp(pulse.start + moment, time, csa)) for moment in CSA_MOMENTS]
        records[name] = (pulse, charge, steps)
        figures[f"{name}_peak_mv"] = pulse.peak_mv
        figures[f"{name}_peaking_ns"] = pulse.peaking_ns
        if with_return:
            figures[f"{name}_return_pct"] = pulse.return_pct
        figures[f"{name}_baseline_v"] = pulse.baseline
    channel_pulse, channel_charge, channel_steps = records["channel"]
    model_pulse, model_charge, model_steps = records["model"]
    if abs(model_charge - channel_charge) > 1e-3 * channel_charge:
        raise ModelError(f"the model took {model_charge:.5g} fC and the channel {channel_charge:.5g} fC")

    figures["peak_error_pct"] = abs(model_pulse.peak_mv / channel_pulse.peak_mv - 1) * 100
    figures["peak_error_signed_pct"] = (model_pulse.peak_mv / channel_pulse.peak_mv - 1) * 100
    figures["model_gain_mv_fc"] = model_pulse.peak_mv / model_charge
    figures["channel_gain_mv_fc"] = channel_pulse.peak_mv / channel_charge
    for moment, model_step, channel_step in zip(CSA_MOMENTS, model_steps, channel_steps):
        if not channel_step > 0:
            raise ModelError(f"the channel's CSA output has not fallen {moment * 1e9:.0f} ns after the charge")
        label = f"{moment * 1e9:.0f}ns"
        figures[f"csa_error_{label}_pct"] = (model_step / channel_step - 1) * 100
        figures[f"channel_csa_step_{label}_mv"] = channel_step * 1e3
    return figures


# BENCH

def run(osdi):
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    header = existing(environment("SIGNOFF_HEADER"), "header")
    netlist = existing(environment("SIGNOFF_NETLIST"), "netlist")
    existing(osdi, "compiled model (make model)")
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(folder, header, netlist)

    # BLOCK RUNS
    levels, baselines = operating_point(runner)
    passives = netlist_values(runner)
    csa, shaper, outputs = amplifiers(runner, levels, baselines)
    nodes = network(runner, levels)
    curves = resistors(runner, levels, nodes, passives)
    mf, loads = feedback(runner, levels)
    trim = dac(runner, levels)
    discriminators = {code: discriminator(runner, levels, code, baselines[code]) for code in CODES}
    values, own_feed = parameters(levels, csa, shaper, outputs, passives, nodes, curves, mf, loads, trim, discriminators[MID_CODE])
    line = ".model chain cedra_chain " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
    (folder / "chain.inc").write_text("* MODEL PARAMETERS FROM THE BLOCK RUNS\n" + _wrapped(line) + "\n")

    # CHANNEL AGAINST MODEL AT EACH CODE
    figures = []
    details = {}
    for code in CODES:
        compared = compare(*pulses(runner, code, CHARGE_FC, curves, code == MID_CODE), code == MID_CODE)
        hysteresis = discriminators[code].hysteresis * 1e3
        for name, value in (("peak_error_pct", compared["peak_error_pct"]), ("model_gain_mv_fc", compared["model_gain_mv_fc"]), ("hysteresis_mv", hysteresis)):
            figures += [(name, value), (f"{name}_code{code}", value)]
        if code == MID_CODE:
            details = {name: value for name, value in compared.items() if name not in ("peak_error_pct", "model_gain_mv_fc")}

    # SMALL AND LARGE CHARGES
    small = {}
    for code in CODES:
        small[code] = compare(*pulses(runner, code, SMALL_FC, curves))
    large = compare(*pulses(runner, MID_CODE, LARGE_FC, curves))
    figures += [("peak_error_1fc_pct", small[MID_CODE]["peak_error_pct"]), ("peak_error_80fc_pct", large["peak_error_pct"])]
    changes = {}
    for name in ("channel", "model"):
        changes[name] = (small[CODES[-1]][f"{name}_gain_mv_fc"] / small[CODES[0]][f"{name}_gain_mv_fc"] - 1) * 100
        details[f"{name}_gain_change_1fc_pct"] = changes[name]
    figures.append(("gain_change_error_pts", abs(changes["model"] - changes["channel"])))
    for name, compared in (("1fc", small[MID_CODE]), ("80fc", large)):
        for key in ("channel_peak_mv", "model_peak_mv", "channel_peaking_ns", "model_peaking_ns", "peak_error_signed_pct"):
            details[f"{key}_{name}"] = compared[key]

    # FIGURES AT MID CODE
    details["csa_gout_ac_us"] = csa.gout * 1e6
    details["shaper_gout_ac_us"] = shaper.gout * 1e6
    for amplifier in ("csa", "shaper"):
        (_, _, _, input_error), (_, output_error) = outputs[amplifier]
        details[f"{amplifier}_input_fit_error_pct"] = input_error * 100
        details[f"{amplifier}_output_fit_error_pct"] = output_error * 100
    for name, resistor in curves.items():
        details[f"{name}_fit_error_pct"] = resistor.error * 100
        for shift, sensitivity in zip(LEVEL_SHIFTS, resistor.sensitivities):
            details[f"{name}_level_at_{abs(shift) * 1e3:.0f}mv_per_v"] = sensitivity
        for end, (_, error) in zip(("driven", "far"), resistor.charges):
            details[f"{name}_{end}_charge_fit_error_pct"] = error * 100
    dac_lift, dac_sh = trim[0], trim[1]
    lsb = abs(dac_lift.weights[0])
    details["dac_lift_residual_lsb"] = dac_lift.residual / lsb
    details["dac_sh_residual_lsb"] = dac_sh.residual / lsb
    details["own_lift_feed_na"] = own_feed * 1e9
    details["cf_units"] = passives["cf_units"]
    details["cd_units"] = passives["cd_units"]
    details["ci_units"] = passives["ci_units"]
    details["csa_feedthrough_ff"] = csa.feedthrough * 1e15
    details["csa_amplifier_cin_ff"] = csa.cin * 1e15
    details["csa_amplifier_cout_ff"] = csa.cout * 1e15
    details["shaper_feedthrough_ff"] = shaper.feedthrough * 1e15
    details["feedback_capacitance_ff"] = loads["cf"][1] * 1e15
    details["rd_small_signal_us"] = nodes["rd"][0] * 1e6
    details["ri_small_signal_us"] = nodes["ri"][0] * 1e6
    return figures + list(details.items()) + list(values.items())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cedra.model")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "cedra_chain.osdi"))
    options = parser.parse_args(arguments)
    try:
        figures = run(options.osdi)
    except (BenchError, ExtractionError, MeasurementError, DataError, OSError) as error:
        print(f"cedra.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def _wrapped(line, width=100):
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
