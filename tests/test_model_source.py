import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts import model_check

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "cedra_chain.va"
CHECK = ROOT / "scripts" / "model_check.py"
CASES = ROOT / "tests" / "cases"
PINS = "in hit vth trim0 trim1 trim2 trim3 trim4 trim5 iamp ifb ish idac vdd 0"
VDD = 1.8
TROUBLE = re.compile(r"error|abort|too small|singular|cannot|can't|not found", re.IGNORECASE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH, so the model cannot be checked")
    return path


def compile_model(folder):
    osdi = folder / "cedra_chain.osdi"
    done = subprocess.run([tool("openvaf"), str(MODEL), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not osdi.is_file() or osdi.stat().st_size == 0:
        pytest.fail(f"openvaf did not compile {MODEL} (status {done.returncode}): {done.stdout}{done.stderr}")
    return osdi


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def channel(model, vth, trims=(0,) * 6, extra=()):
    lines = [f"Vdd vdd 0 {VDD}", f"Vth vth 0 {vth}"]
    lines += [f"Vtrim{bit} trim{bit} 0 {VDD if level else 0}" for bit, level in enumerate(trims)]
    lines += list(extra)
    lines += [f"N1 {PINS} chain", ".model chain cedra_chain " + " ".join(f"{name}={value}" for name, value in model.items())]
    return lines


def simulate(folder, osdi, circuit, analysis):
    deck = ["* cedra_chain model check", *circuit, ".control", "set num_threads=1", f"pre_osdi {osdi}"]
    deck += [*analysis, ".endc", ".end", ""]
    (folder / "deck.sp").write_text("\n".join(deck))
    done = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        detail = "; ".join(trouble[:5] or log.splitlines()[-5:])
        pytest.fail(f"ngspice failed on {folder / 'deck.sp'} (status {done.returncode}): {detail}")
    return log


def columns(folder, name, count):
    path = folder / name
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count or len(data) < 3:
        pytest.fail(f"{path}: {data.shape[1]} columns and {len(data)} rows, expected {count} columns")
    return data.T


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if match is None:
        pytest.fail(f"ngspice printed no value of {name}")
    return float(match.group(1))


def crossings(time, values, level, rising):
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    found = []
    for index in edges:
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


# SOURCE CHECK

def test_the_model_passes_the_source_check():
    assert model_check.findings(MODEL) == []
    done = subprocess.run([sys.executable, str(CHECK), str(MODEL)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize(
    "name, line, construct",
    [
        ("model_forbidden_cross.va", 12, "cross"),
        ("model_forbidden_transition.va", 10, "transition"),
        ("model_forbidden_absdelay.va", 11, "absdelay"),
    ],
)
def test_the_source_check_refuses_a_forbidden_construct(name, line, construct):
    path = CASES / name
    done = subprocess.run([sys.executable, str(CHECK), str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.splitlines() == [f"{path}:{line}: uses {construct}, which the model must not use"]


def test_the_source_check_allows_forbidden_words_in_comments_and_strings():
    path = CASES / "model_allowed_words.va"
    assert "cross" in path.read_text() and "transition" in path.read_text()
    done = subprocess.run([sys.executable, str(CHECK), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_the_source_check_fails_on_a_missing_file(tmp_path):
    path = tmp_path / "absent.va"
    done = subprocess.run([sys.executable, str(CHECK), str(path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert str(path) in done.stderr and "cannot read" in done.stderr


def test_the_source_check_fails_without_a_file():
    done = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True)
    assert done.returncode == 1


# COMPILATION

def test_the_model_compiles(tmp_path):
    assert compile_model(tmp_path).parent == tmp_path


# KNOWN ANSWER

# Fast amplifiers with poles far above their crossovers and bounds far above their currents, so the
# chain is an ideal integrator and CR-RC shaper.
IDEAL = {
    "csa_gm": 1, "csa_gout": 1e-9, "csa_cin": 0, "csa_cout": 0, "csa_pole": 1e12, "csa_sink": 1, "csa_scale": 1e3,
    "shaper_gm": 1, "shaper_gout": 1e-9, "shaper_cin": 0, "shaper_cout": 0, "shaper_pole": 1e12, "shaper_sink": 1, "shaper_scale": 1e3,
    "mf_bound": 1e-12, "cx": 0, "cs": 0, "clift": 0, "csh": 0, "rlift": 1, "rn": 1,
}
CF = 200e-15
CD = 1.2e-12
CI = 0.4e-12
TAU = 120e-9
STRIP = 2e-12
DELAY = 20e-9
EDGE = 0.1e-9
WIDTH = 1e-9


def test_a_charge_gives_the_ideal_cr_rc_peak(osdi, tmp_path):
    model = dict(IDEAL, cf=CF, cd=CD, ci=CI, rd_g1=CD / TAU, ri_g1=CI / TAU)
    peaks = {}
    for charge in (4e-15, 8e-15):
        folder = tmp_path / f"charge_{charge * 1e15:g}fc"
        folder.mkdir()
        amplitude = charge / (WIDTH + EDGE)
        source = f"Iq 0 in pulse(0 {amplitude} {DELAY} {EDGE} {EDGE} {WIDTH} 1)"
        circuit = channel(model, VDD, extra=[f"Cstrip in 0 {STRIP}", source])
        analysis = ["tran 0.5n 700n 0 0.5n", "set wr_singlescale", "set wr_vecnames", "wrdata pulse.txt v(n1#out) v(n1#sh)"]
        simulate(folder, osdi, circuit, analysis)
        time, out, shaper = columns(folder, "pulse.txt", 3)

        # BASELINES
        rest = time < DELAY
        shaper = shaper - shaper[rest][-1]
        out = out - out[rest][-1]

        # PEAK BY PARABOLA
        index = int(np.argmax(shaper))
        step = time[index + 1] - time[index]
        low, middle, high = shaper[index - 1:index + 2]
        shift = 0.5 * (low - high) / (low - 2 * middle + high)
        peak = middle - 0.25 * (low - high) * shift
        peak_time = time[index] + shift * step
        peaks[charge] = peak

        # SIGNS AND SIZES
        expected = charge / CF * CD / CI * math.exp(-1)
        assert shaper.max() > 10 * -shaper.min()
        assert out[time < DELAY + 5e-9][-1] == pytest.approx(-charge / CF, rel=0.01)
        assert peak == pytest.approx(expected, rel=0.005)
        assert peak_time - (DELAY + EDGE + WIDTH / 2) == pytest.approx(TAU, rel=0.02)

    assert peaks[8e-15] / peaks[4e-15] == pytest.approx(2, rel=0.005)


# DISCRIMINATOR

COMPARATOR = {"disc_offset": 0.5e-3, "disc_slope": 5e-6, "disc_hysteresis": 1e-3, "disc_delay": 130e-9}


def test_the_discriminator_trips_at_offset_and_hysteresis(osdi, tmp_path):
    high, low = 1.222, 1.218
    vth = f"pwl(0 {high} 100u {low} 200u {high})"
    analysis = ["tran 20n 200u 0 20n", "set wr_singlescale", "set wr_vecnames", "wrdata ramp.txt v(n1#sh) v(vth) v(hit)"]
    simulate(tmp_path, osdi, channel(COMPARATOR, vth), analysis)
    time, shaper, threshold, hit = columns(tmp_path, "ramp.txt", 4)
    difference = shaper - threshold

    # ONE TRIP EACH WAY
    ups = crossings(time, hit, VDD / 2, rising=True)
    downs = crossings(time, hit, VDD / 2, rising=False)
    assert len(ups) == 1 and len(downs) == 1
    assert ups[0] < 100e-6 < downs[0]

    # TRIP LEVELS
    tolerance = 0.05 * COMPARATOR["disc_hysteresis"]
    up = np.interp(ups[0], time, difference)
    down = np.interp(downs[0], time, difference)
    assert up == pytest.approx(COMPARATOR["disc_offset"], abs=tolerance)
    assert down == pytest.approx(COMPARATOR["disc_offset"] - COMPARATOR["disc_hysteresis"], abs=tolerance)


def test_the_discriminator_delay_after_an_overdrive_step(osdi, tmp_path):
    model = dict(COMPARATOR, disc_delay=200e-9)
    start = 200e-9
    vth = f"pwl(0 1.222 {start} 1.222 {start + EDGE} 1.2145)"
    analysis = ["tran 0.2n 1u 0 0.2n", "set wr_singlescale", "set wr_vecnames", "wrdata step.txt v(n1#sh) v(vth) v(hit)"]
    simulate(tmp_path, osdi, channel(model, vth), analysis)
    time, shaper, threshold, hit = columns(tmp_path, "step.txt", 4)

    # OVERDRIVE NEAR 5 MV
    after = time > start + EDGE
    assert (shaper - threshold)[after].min() - model["disc_offset"] > 4e-3

    # DELAY
    ups = crossings(time, hit, VDD / 2, rising=True)
    assert len(ups) == 1
    assert ups[0] - (start + EDGE / 2) == pytest.approx(model["disc_delay"] * math.log(2), rel=0.05)


# TRIM DAC

LIFT_WEIGHTS = [0.5e-6 * 2**bit for bit in range(6)]
DAC = {
    "csa_gm": 1, "shaper_gm": 1, "csa_vin": 1.22, "csa_vout": 1.22, "shaper_vin": 1.22,
    "rlift": 25e3, "dac_lift": 2e-6, "dac_sh": -2e-6,
    **{f"dac_lift_bit{bit}": weight for bit, weight in enumerate(LIFT_WEIGHTS)},
    **{f"dac_sh_bit{bit}": -weight for bit, weight in enumerate(LIFT_WEIGHTS)},
}


@pytest.mark.parametrize("code", [0b000101, 0b110010])
def test_the_dac_current_sets_lift_above_the_shaper_output(osdi, tmp_path, code):
    trims = [code >> bit & 1 for bit in range(6)]
    analysis = ["op", "let lift_sh = v(n1#lift) - v(n1#sh)", "print lift_sh"]
    log = simulate(tmp_path, osdi, channel(DAC, 1.8, trims), analysis)

    current = DAC["dac_lift"] + sum(weight for weight, bit in zip(LIFT_WEIGHTS, trims) if bit)
    assert printed(log, "lift_sh") == pytest.approx(DAC["rlift"] * current, rel=0.002)
