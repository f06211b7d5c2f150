import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Run as python3 scripts/swap_run.py, the package sits one folder up
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from cedra import extract, model
from cedra.bench import BenchError
from cedra.extract import ExtractionError
from cedra.measure import MeasurementError
from cedra.waveform import DataError, check_sim, read_figures

CONFIG = "signoff/cedra.toml"
FOLDER = ROOT / "build" / "swap"
CELLS = ROOT / "cells"
RUNS_AT_ONCE = 2
PEAK_LIMIT_PCT = 0.5
PEAKING_LIMIT_NS = 5.0
# A swap that moves the baseline further has found another operating point, not a small error
BASELINE_LIMIT = 0.05
ORDERS = range(1, extract.POLYNOMIAL_ORDER + 1)
CHARGE_ORDERS = range(2, extract.POLYNOMIAL_ORDER + 1)
BENCH_FILES = ("header.spice", "cells.spice", "chain.inc", "command.log", f"model_channel_code{model.MID_CODE}.sp", "model_network.sp")
PRINTED = ("csa_amplifier_cin_ff", "csa_amplifier_cout_ff", "csa_feedthrough_ff", "peak_error_signed_pct", "channel_peaking_ns", "model_peaking_ns")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


class SwapError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    label: str
    devices: tuple
    ends: tuple
    delayed: bool

    def keys(self):
        keys = [f"{self.name}_g{order}" for order in ORDERS]
        keys += [f"{self.name}_level", f"{self.name}_level2", f"{self.name}_c", "shaper_vin"]
        keys += [f"{self.name}_charge_{end}{order}" for end in self.ends for order in CHARGE_ORDERS]
        if self.delayed:
            keys.append(f"{self.name}_delay")
        return keys


@dataclass(frozen=True)
class Amplifier:
    name: str
    label: str
    subcircuit: str
    ends: tuple


@dataclass(frozen=True)
class Swap:
    name: str
    label: str
    resistors: tuple = ()
    amplifier: Amplifier | None = None
    charges: bool = True


RD = Resistor("rd", "Rd", ("XMrd1", "XMrd2"), ("x", "s"), True)
RI = Resistor("ri", "Ri", ("XMri1", "XMri2"), ("lift", "s"), False)
CSA = Amplifier("csa", "CSA amplifier", "cedra_csa", ("in", "out"))
SHAPER = Amplifier("shaper", "Shaper amplifier", "cedra_shaper", ("s", "sh"))
AMPLIFIER_KEYS = ("gm", "sink", "scale", "gout", *(f"gout{order}" for order in CHARGE_ORDERS), "pole", "vin", "vout")
SWAPS = (
    Swap("rd", "Rd", (RD,)),
    Swap("ri", "Ri", (RI,)),
    Swap("csa", "CSA amplifier", amplifier=CSA),
    Swap("shaper", "Shaper amplifier", amplifier=SHAPER),
    Swap("rd_ri", "Rd and Ri", (RD, RI)),
    Swap("rd_no_charge", "Rd without its charge terms", (RD,), charges=False),
    Swap("ri_no_charge", "Ri without its charge terms", (RI,), charges=False),
)


# NETLIST TEXT

def swapped(text, subcircuit, devices, replacement, ends):
    # The named instances of one subcircuit give way to the replacement lines, at the first one's place
    lines = text.splitlines()
    opened = [index for index, line in enumerate(lines) if _words(line)[:2] == [".subckt", subcircuit.lower()]]
    if len(opened) != 1:
        raise SwapError(f"{len(opened)} subcircuits {subcircuit} in the netlist, expected 1")
    closed = next((index for index in range(opened[0] + 1, len(lines)) if _words(lines[index])[:1] == [".ends"]), None)
    if closed is None:
        raise SwapError(f"subcircuit {subcircuit} is never closed")

    # NAMED INSTANCES WITH THEIR CONTINUATION LINES
    found = {}
    for index in range(opened[0] + 1, closed):
        words = _words(lines[index])
        if words and words[0] in (device.lower() for device in devices):
            if words[0] in found:
                raise SwapError(f"{words[0]} appears twice in {subcircuit}")
            last = index
            while last + 1 < closed and lines[last + 1].lstrip().startswith("+"):
                last += 1
            found[words[0]] = (index, last)
    missing = [device for device in devices if device.lower() not in found]
    if missing:
        raise SwapError(f"{subcircuit} has no {', '.join(missing)}")
    for device in devices:
        first, last = found[device.lower()]
        nodes = _words(lines[first])[1:] + [word for line in lines[first + 1:last + 1] for word in _words(line.lstrip()[1:])]
        if not set(ends) <= set(nodes):
            raise SwapError(f"{device} in {subcircuit} does not reach both {ends[0]} and {ends[1]}")

    removed = {index for first, last in found.values() for index in range(first, last + 1)}
    start = min(first for first, _ in found.values())
    result = []
    for index, line in enumerate(lines):
        if index == start:
            result += replacement
        if index not in removed:
            result.append(line)
    return "\n".join(result) + "\n"


def rewired(text, includes, where):
    # Each named include points at its replacement, and every one must be there
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].strip("\"'") in includes:
            target = words[1].strip("\"'")
            seen.add(target)
            line = f'.include "{includes[target]}"'
        lines.append(line)
    missing = [target for target in includes if target not in seen]
    if missing:
        raise SwapError(f"{where} does not include {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def card(name, kind, parameters):
    words = [f"{key}={value:.9g}" for key, value in parameters.items()]
    lines = [f".model {name} {kind}"] + ["+ " + " ".join(words[index:index + 4]) for index in range(0, len(words), 4)]
    return "\n".join(lines)


def _words(line):
    return line.split("$")[0].lower().split()


# BENCH FILES

def chain_values(text, where="chain.inc"):
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SwapError(f"{where} opens with a continuation line")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    cards = [statement for statement in statements if statement.lower().startswith(".model")]
    if len(cards) != 1 or cards[0].split()[1:3] != ["chain", "cedra_chain"]:
        raise SwapError(f"{where} holds no single .model chain cedra_chain")
    text = cards[0].split(None, 3)[3] if len(cards[0].split()) > 3 else ""
    assignments = ASSIGNMENT.findall(text)
    if len(assignments) != text.count("=") or ASSIGNMENT.sub("", text).strip():
        raise SwapError(f"{where} holds a parameter that is not key=value")
    values = {}
    for key, value in assignments:
        if key.lower() in values:
            raise SwapError(f"{where} sets {key} twice")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise SwapError(f"{where}: {key} is '{value}', not a number") from None
        if not math.isfinite(values[key.lower()]):
            raise SwapError(f"{where}: {key} is not finite")
    return values


def required(values, keys, where):
    missing = [key for key in keys if key not in values]
    if missing:
        raise SwapError(f"{where} lacks {', '.join(missing)}")
    return {key: values[key] for key in keys}


def deck_parameters(text, where):
    values = {}
    for line in text.splitlines():
        match = PARAMETER.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SwapError(f"{where}: {match.group(1)} is '{match.group(2)}', not a number") from None
    if not values:
        raise SwapError(f"{where} sets no .param")
    return values


def channel_settings(text, where):
    # The bench's own channel deck at mid code, so the swaps meet the same charge and code
    keys = ["charge", "start", "length", "step"] + [f"bit{bit}" for bit in range(extract.BITS)]
    settings = required(deck_parameters(text, where), keys, where)
    code = sum(int(settings[f"bit{bit}"]) << bit for bit in range(extract.BITS))
    if code != model.MID_CODE:
        raise SwapError(f"{where} runs at code {code}, expected {model.MID_CODE}")
    if abs(settings["charge"] / (model.CHARGE_FC * 1e-15) - 1) > 1e-6:
        raise SwapError(f"{where} takes {settings['charge'] * 1e15:.4g} fC, expected {model.CHARGE_FC:g} fC")
    return settings


@dataclass(frozen=True)
class Bench:
    folder: Path
    spiceinit: Path
    chain: dict
    printed: dict
    levels: dict
    settings: dict


def bench(run_folder, corner):
    folder = Path(run_folder) / "spec" / "model" / corner
    spiceinit = Path(run_folder) / "spice" / ".spiceinit"
    for path in [folder / name for name in BENCH_FILES] + [spiceinit]:
        if not path.is_file():
            raise SwapError(f"{path} is missing (is {run_folder} a finished model bench run at {corner}?)")
    startup = spiceinit.read_text()
    if "osdi" not in startup or "ngbehavior=hsa" not in startup:
        raise SwapError(f"{spiceinit} loads no model or lacks ngbehavior=hsa")

    chain = chain_values((folder / "chain.inc").read_text(), str(folder / "chain.inc"))
    keys = [f"{amplifier.name}_{key}" for amplifier in (CSA, SHAPER) for key in AMPLIFIER_KEYS]
    keys += ["shaper_cin", "shaper_cout"] + RD.keys() + RI.keys()
    required(chain, list(dict.fromkeys(keys)), str(folder / "chain.inc"))
    levels = required(deck_parameters((folder / "model_network.sp").read_text(), "model_network.sp"), list(model.OPERATING_NODES), "model_network.sp")
    deck = f"model_channel_code{model.MID_CODE}.sp"
    settings = channel_settings((folder / deck).read_text(), deck)
    printed = read_figures(folder / "command.log", set(PRINTED))
    return Bench(folder, spiceinit, chain, printed, levels, settings)


# ELEMENT PARAMETERS

def resistor_parameters(chain, resistor, ca, cb, charges=True):
    values = required(chain, resistor.keys(), "chain.inc")
    name = resistor.name
    parameters = {f"g{order}": values[f"{name}_g{order}"] for order in ORDERS}
    parameters.update(level=values[f"{name}_level"], level2=values[f"{name}_level2"], level_ref=values["shaper_vin"])
    if resistor.delayed:
        parameters["delay"] = values[f"{name}_delay"]
    parameters.update(c=values[f"{name}_c"], ca=ca, cb=cb)

    # The span where the polynomial holds has the same default in the chain and in the device
    if f"{name}_span" in chain:
        parameters["span"] = chain[f"{name}_span"]
    for side, end in zip("ab", resistor.ends):
        for order in CHARGE_ORDERS:
            parameters[f"charge_{side}{order}"] = values[f"{name}_charge_{end}{order}"] if charges else 0.0
    return parameters


def amplifier_parameters(chain, printed, amplifier):
    name = amplifier.name
    values = required(chain, [f"{name}_{key}" for key in AMPLIFIER_KEYS], "chain.inc")
    parameters = {key: values[f"{name}_{key}"] for key in AMPLIFIER_KEYS}

    # The chain's CSA capacitances also hold the feedback cell's load, so the CSA takes its own from the log
    if amplifier is CSA:
        figures = required(printed, ["csa_amplifier_cin_ff", "csa_amplifier_cout_ff"], "command.log")
        parameters.update(cin=figures["csa_amplifier_cin_ff"] * 1e-15, cout=figures["csa_amplifier_cout_ff"] * 1e-15)
    else:
        figures = required(chain, [f"{name}_cin", f"{name}_cout"], "chain.inc")
        parameters.update(cin=figures[f"{name}_cin"], cout=figures[f"{name}_cout"])
    return parameters


def resistor_lines(resistor, capacitances):
    # The device takes no end capacitance below zero, so such a remainder is a capacitor beside it.
    # It comes where the delay's own g tau at that end exceeds what the devices hold there.
    lines = [f"N{resistor.name} {resistor.ends[0]} {resistor.ends[1]} vss {resistor.name}_swap"]
    for end, value in zip(resistor.ends, capacitances):
        if value < 0:
            lines.append(f"C{resistor.name}_{end} {end} vss {value:.6g}")
    return lines


def amplifier_lines(amplifier, printed):
    lines = [f"N{amplifier.name} {amplifier.ends[0]} {amplifier.ends[1]} vss {amplifier.name}_swap"]

    # The model holds the CSA amplifier's feedthrough in cf, and drops the shaper's
    if amplifier is CSA:
        feedthrough = required(printed, ["csa_feedthrough_ff"], "command.log")["csa_feedthrough_ff"]
        lines.append(f"Cfeedthrough {amplifier.ends[0]} {amplifier.ends[1]} {feedthrough * 1e-15:.6g}")
    return lines


# NGSPICE RUNS

def runner(source, folder, cells):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source.spiceinit, folder / ".spiceinit")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return model.Runner(folder, source.folder / "header.spice", netlist)


def network_text(source, resistors, ends, charges=True):
    # The shaper network with each resistor swapped and given the end capacitances in ends
    text = (source.folder / "cells.spice").read_text()
    cards = []
    for resistor in resistors:
        capacitances = ends.get(resistor.name, (0.0, 0.0))
        text = swapped(text, "cedra_shnet", resistor.devices, resistor_lines(resistor, capacitances), resistor.ends)
        ca, cb = (max(value, 0.0) for value in capacitances)
        cards.append(card(f"{resistor.name}_swap", "cedra_mos_resistor", resistor_parameters(source.chain, resistor, ca, cb, charges)))
    return text + "\n".join(cards) + "\n"


def end_capacitances(source, folder):
    # Each resistor's own capacitance of its ends to ground: the network's load at each end with the
    # devices against the same with the element at none, so the element's delay keeps its own share.
    cases = [("original", ())] + [(resistor.name, (resistor,)) for resistor in (RD, RI)]
    runners = [runner(source, folder / f"network_{name}", network_text(source, resistors, {})) for name, resistors in cases]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        loads = dict(zip((name for name, _ in cases), pool.map(lambda each: model.network(each, source.levels), runners)))
    return {resistor.name: tuple(loads["original"][end][0] - loads[resistor.name][end][0] for end in resistor.ends) for resistor in (RD, RI)}


def nodeset(levels):
    return ".nodeset " + " ".join(f"{node}={levels[name]:.9g}" for name, node in model.OPERATING_NODES.items())


def channel_fixture(folder, csa, shaper, levels):
    # The channel deck and the files it includes, down to the two level files
    (folder / "cedra_csa.spice").write_text(csa)
    (folder / "cedra_shaper.spice").write_text(shaper)
    copies = {"cedra_csa.spice": folder / "cedra_csa.spice", "cedra_shaper.spice": folder / "cedra_shaper.spice"}
    (folder / "cedra_channel.spice").write_text(rewired((CELLS / "cedra_channel.spice").read_text(), copies, "cells/cedra_channel.spice"))

    # A resistor polynomial taken past its span has false roots far from the level, where the operating
    # point can settle, so every run starts from the bench's levels.
    copies = {"cells/cedra_channel.spice": folder / "cedra_channel.spice"}
    text = rewired((ROOT / "benches" / "channel.inc").read_text(), copies, "benches/channel.inc")
    (folder / "channel.inc").write_text(text + nodeset(levels) + "\n")

    copies = {"benches/channel.inc": folder / "channel.inc"}
    (folder / "channel.sp").write_text(rewired((model.FIXTURES / "channel.sp").read_text(), copies, "benches/model/channel.sp"))
    return folder / "channel.sp"


def prepare(source, folder, swap, ends):
    csa = (CELLS / "cedra_csa.spice").read_text()
    shaper = (CELLS / "cedra_shaper.spice").read_text()
    cells = network_text(source, swap.resistors, ends, swap.charges)
    amplifier = swap.amplifier
    if amplifier is not None:
        level = swapped(csa if amplifier is CSA else shaper, amplifier.subcircuit, ("Xamp",), amplifier_lines(amplifier, source.printed), amplifier.ends)
        csa, shaper = (level, shaper) if amplifier is CSA else (csa, level)
        cells += card(f"{amplifier.name}_swap", "cedra_amplifier", amplifier_parameters(source.chain, source.printed, amplifier)) + "\n"
    each = runner(source, folder, cells)
    return swap, each, channel_fixture(folder, csa, shaper, source.levels)


def pulse(source, prepared):
    swap, each, fixture = prepared
    try:
        each.run("channel", fixture, source.settings)
        return each.table("channel_pulse.txt", "time", 4)
    except (BenchError, DataError) as error:
        raise SwapError(f"{swap.label}: {error}") from None


# TABLE

@dataclass(frozen=True)
class Row:
    label: str
    peak_pct: float
    peaking_ns: float

    @property
    def within(self):
        return abs(self.peak_pct) < PEAK_LIMIT_PCT and abs(self.peaking_ns) < PEAKING_LIMIT_NS


def table(corner, reference, rows, ends, printed):
    lines = [
        f"Swaps at {corner}, {model.CHARGE_FC:g} fC at code {model.MID_CODE}, against the transistor channel "
        f"(peak {reference['channel_peak_mv']:.3f} mV, peaking {reference['channel_peaking_ns']:.1f} ns).",
        "",
        f"| Element | Peak change (%) | Peaking change (ns) | Under {PEAK_LIMIT_PCT:g} % and {PEAKING_LIMIT_NS:g} ns |",
        "|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.label} | {row.peak_pct:+.3f} | {row.peaking_ns:+.2f} | {'yes' if row.within else 'no'} |")
    peaking = printed["model_peaking_ns"] - printed["channel_peaking_ns"]
    lines += [
        "",
        f"The whole model in the bench: {printed['peak_error_signed_pct']:+.3f} % in peak and {peaking:+.2f} ns in peaking.",
        f"End capacitances to ground: Rd {ends['rd'][0] * 1e15:.2f} fF at X and {ends['rd'][1] * 1e15:.2f} fF at S, "
        f"Ri {ends['ri'][0] * 1e15:.2f} fF at LIFT and {ends['ri'][1] * 1e15:.2f} fF at S.",
    ]
    return "\n".join(lines)


# MAIN

def run_bench(corner, out):
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    check_sim(result.stdout, result.stderr, result.returncode, f"signoff sim model at {corner}")


def swaps(source, corner):
    folder = FOLDER / corner / "swaps"
    ends = end_capacitances(source, folder)

    # UNCHANGED CHANNEL AND EACH SWAP
    cases = [prepare(source, folder / "reference", Swap("reference", "Transistor channel"), ends)]
    cases += [prepare(source, folder / swap.name, swap, ends) for swap in SWAPS]
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        reference, *tables = pool.map(lambda prepared: pulse(source, prepared), cases)

    # AGAINST THE UNCHANGED CHANNEL
    rows = []
    for swap, swapped_pulse in zip(SWAPS, tables):
        figures = model.compare(reference, swapped_pulse)
        moved = figures["model_baseline_v"] - figures["channel_baseline_v"]
        if abs(moved) > BASELINE_LIMIT:
            raise SwapError(f"{swap.label} moves the baseline by {moved * 1e3:.1f} mV, so the channel sits at another operating point")
        rows.append(Row(swap.label, figures["peak_error_signed_pct"], figures["model_peaking_ns"] - figures["channel_peaking_ns"]))
    return table(corner, figures, rows, ends, source.printed)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/swap_run.py", description="Puts each model element into the transistor channel in place of its devices.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--from", dest="source", metavar="DIR", help="a finished run folder of the model bench (the --out of signoff sim) to use instead of a new run")
    options = parser.parse_args(arguments)
    try:
        if options.source is None:
            out = FOLDER / options.corner
            run_bench(options.corner, out)
        else:
            out = Path(options.source).resolve()
        print(swaps(bench(out, options.corner), options.corner))
    except (SwapError, BenchError, ExtractionError, MeasurementError, DataError, OSError) as error:
        print(f"swap_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
