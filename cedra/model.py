import argparse
import math
import re
import subprocess
import sys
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
MID_CODE = 32
# The rows name no code, so the model and the discriminator are judged at both ends of the range too
CODES = (0, MID_CODE, 63)
CSA_MOMENTS = (50e-9, 250e-9, 1000e-9)
FEEDBACK_SPAN = 0.3
STEP_SIZES = (0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.13, 0.16, 0.2, 0.25, 0.3)
STEP_LENGTH = 0.6e-6
STEP_EDGE = 5e-9
# The shaper carries its current from 100 to 250 ns after the charge, and the resistors are read there,
# since the coupled gate of Rd drifts later in a long step
STEP_WINDOW = (0.1e-6, 0.25e-6)
LEVEL_SHIFT = -0.02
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


def amplifiers(runner, levels):
    runner.run("amplifier", FIXTURES / "amplifier.sp", levels)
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
        table = runner.table(f"amplifier_sweep_{name}.txt", "v-sweep", 2)
        output = extract.output_curve(table.column(0), table.column(1), levels[f"{name}_out"], amplifier.gout)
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


def resistors(runner, levels):
    # Each step goes out from the level and comes back to it for as long
    steps = []
    for size in STEP_SIZES:
        steps += [size, -size]
    period = 2 * STEP_LENGTH
    points = []
    for index, step in enumerate(steps):
        begin = index * period
        points.append(f"{begin:.6g} 0 {begin + STEP_EDGE:.6g} {step:.6g} {begin + STEP_LENGTH:.6g} {step:.6g} {begin + STEP_LENGTH + STEP_EDGE:.6g} 0")
    duration = len(steps) * period
    (runner.folder / "steps.inc").write_text("Vsteps steps 0 pwl(" + " ".join(points) + ")\n")
    runner.run("resistors", FIXTURES / "resistors.sp", {**levels, "duration": duration, "shift": LEVEL_SHIFT})

    windows = []
    for index in range(len(steps)):
        begin = index * period
        windows += [(begin + STEP_WINDOW[0], begin + STEP_WINDOW[1]), (begin + STEP_LENGTH + STEP_WINDOW[0], begin + STEP_LENGTH + STEP_WINDOW[1])]
    curves = {}
    for name in ("rd", "ri"):
        sweeps = []
        for suffix in ("", "_shifted"):
            table = runner.table(f"resistor_{name}{suffix}.txt", "time", 4)
            seen, currents = extract.step_levels(table.column(0), table.column(1), table.column(2), windows)
            if np.max(np.abs(seen[0::2] - np.array(steps))) > 1e-4 or np.max(np.abs(seen[1::2])) > 1e-4:
                raise ModelError(f"the steps of the {name}{suffix} sweep read back {seen[0::2]} against {steps}")

            # Each step against the level just after it, so a slow drift of the gate lines cancels
            sweeps.append(currents[0::2] - currents[1::2])
        coefficients, error = extract.polynomial(np.array(steps), sweeps[0])
        sensitivity = extract.level_sensitivity(np.array(steps), sweeps[0], sweeps[1], LEVEL_SHIFT)
        curves[name] = (coefficients, error, sensitivity)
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
    lift = np.array(series(log, "vlift#branch"))
    sh = np.array(series(log, "vsh#branch"))
    if lift.size != extract.CODES or sh.size != extract.CODES:
        raise ModelError(f"the DAC run gave {lift.size} and {sh.size} codes, expected {extract.CODES}")
    return extract.dac(lift), extract.dac(sh), lift, sh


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

def parameters(levels, csa, shaper, outputs, passives, nodes, curves, mf, loads, dac_lift, dac_sh, lift_dac_currents, disc):
    rd, _, rd_level = curves["rd"]
    ri, _, ri_level = curves["ri"]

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
        "rd_level": rd_level, "rd_delay": nodes["rd_delay"],
        "ri_c": nodes["ri"][1], "ri_level": ri_level, "rlift": passives["rlift"], "ci": passives["ci"], "rn": passives["rn"],
        "cl": passives["cl"], "csh": nodes["sh"][0] - passives["cl"], "cs": nodes["s"][0] - delayed_charge, "clift": nodes["lift"][0],
        "lift_g": nodes["lift"][1], "lift_level": levels["lift_level"],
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
    for index in range(extract.POLYNOMIAL_ORDER):
        values[f"rd_g{index + 1}"] = rd[index]
        values[f"ri_g{index + 1}"] = ri[index]
    for bit in range(extract.BITS):
        values[f"dac_lift_bit{bit}"] = dac_lift.weights[bit]
        values[f"dac_sh_bit{bit}"] = dac_sh.weights[bit]
    for name in ("cx", "cs", "clift", "csh", "lift_g", "csa_cin", "csa_cout"):
        if not values[name] >= 0:
            raise ModelError(f"{name} comes out at {values[name]:.4g}, below zero")
    return values, own_feed


# CHANNEL AND MODEL AT 50 FC

def pulses(runner, code):
    settings = {"charge": CHARGE_FC * 1e-15, **{f"bit{bit}": code >> bit & 1 for bit in range(extract.BITS)}}
    runner.run(f"channel_code{code}", FIXTURES / "channel.sp", settings)
    channel = runner.table("channel_pulse.txt", "time", 4)
    runner.run(f"chain_code{code}", FIXTURES / "chain.sp", settings)
    chain = runner.table("chain_pulse.txt", "time", 4)
    return channel, chain


def compare(channel, chain):
    figures = {}
    records = {}
    for name, table in (("channel", channel), ("model", chain)):
        time, shaper, csa, current = (table.column(index) for index in range(4))
        with measure.labelled(name):
            pulse = measure.pulse(time, shaper, current)
            charge = measure.charge_fc(time, current)
            baseline = float(np.mean(csa[(time > pulse.start - measure.BASELINE_WINDOW) & (time < pulse.start)]))
            steps = [baseline - float(np.interp(pulse.start + moment, time, csa)) for moment in CSA_MOMENTS]
        records[name] = (pulse, charge, steps)
        figures[f"{name}_peak_mv"] = pulse.peak_mv
        figures[f"{name}_peaking_ns"] = pulse.peaking_ns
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
    csa, shaper, outputs = amplifiers(runner, levels)
    nodes = network(runner, levels)
    curves = resistors(runner, levels)
    mf, loads = feedback(runner, levels)
    dac_lift, dac_sh, lift_currents, _ = dac(runner, levels)
    discriminators = {code: discriminator(runner, levels, code, baselines[code]) for code in CODES}
    passives = netlist_values(runner)
    values, own_feed = parameters(levels, csa, shaper, outputs, passives, nodes, curves, mf, loads, dac_lift, dac_sh,
                                  lift_currents, discriminators[MID_CODE])
    line = ".model chain cedra_chain " + " ".join(f"{key}={value:.9g}" for key, value in values.items())
    (folder / "chain.inc").write_text("* MODEL PARAMETERS FROM THE BLOCK RUNS\n" + _wrapped(line) + "\n")

    # CHANNEL AGAINST MODEL AT EACH CODE
    figures = []
    details = {}
    for code in CODES:
        compared = compare(*pulses(runner, code))
        hysteresis = discriminators[code].hysteresis * 1e3
        for name, value in (("peak_error_pct", compared["peak_error_pct"]), ("model_gain_mv_fc", compared["model_gain_mv_fc"]), ("hysteresis_mv", hysteresis)):
            figures += [(name, value), (f"{name}_code{code}", value)]
        if code == MID_CODE:
            details = {name: value for name, value in compared.items() if name not in ("peak_error_pct", "model_gain_mv_fc")}

    # FIGURES AT MID CODE
    details["csa_gout_ac_us"] = csa.gout * 1e6
    details["shaper_gout_ac_us"] = shaper.gout * 1e6
    for amplifier in ("csa", "shaper"):
        (_, _, _, input_error), (_, output_error) = outputs[amplifier]
        details[f"{amplifier}_input_fit_error_pct"] = input_error * 100
        details[f"{amplifier}_output_fit_error_pct"] = output_error * 100
    details["rd_fit_error_pct"] = curves["rd"][1] * 100
    details["ri_fit_error_pct"] = curves["ri"][1] * 100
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
