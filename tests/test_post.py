import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cedra import post
from cedra.post import LOOP_COLUMNS
from cedra.waveform import DataError, read_figures
from scripts.crossings import parse_logs
from test_loop import frequencies, poles, responses, two_pole_margin
from test_measure import START, TAU, crrc, detector, grid, repeat_record
from test_noise import devices_text
from test_startup import reference as startup_reference
from test_startup import settling
from test_startup import train as startup_train

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, names, columns):
    # Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_pulse(path, peak_v, amplitude, stop=4e-6, peaking=TAU):
    time = np.unique(np.append(grid(stop=stop), START + peaking))
    shaper = crrc(time, peak_v, start=START + peaking - TAU)
    write_wrdata(path, ["time", "v(xdut.sh)", "i(vdet)"], [time, shaper, detector(time, amplitude)])


def run(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(text):
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def printed(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    return [(name, float(value)) for name, value in lines]


# PULSE

# Unequal peaking times, so that swapped records are seen
SMALL_PEAKING = 330e-9
LARGE_PEAKING = 250e-9


def write_small(path):
    write_pulse(path, 3e-3, 1e-6, stop=2.5e-6, peaking=SMALL_PEAKING)


def write_large(path):
    write_pulse(path, 0.24, 80e-6, peaking=LARGE_PEAKING)


def write_pulses(folder, small=write_small, large=write_large):
    small(folder / "pulse_1fc.txt")
    large(folder / "pulse_80fc.txt")


def test_pulse_at_both_charges(tmp_path, monkeypatch, capsys):
    write_pulses(tmp_path)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert printed(out) == [
        ("peaking_ns", pytest.approx(330.0, abs=0.1)),
        ("peaking_ns", pytest.approx(250.0, abs=0.1)),
        ("return_pct", pytest.approx(12 * np.exp(-11) * 100, rel=1e-3)),
        ("peak_mv", pytest.approx(240.0, rel=1e-5)),
        ("peaking_ns_1fc", pytest.approx(330.0, abs=0.1)),
        ("peaking_ns_80fc", pytest.approx(250.0, abs=0.1)),
    ]


def test_pulse_figures_are_read_by_the_tables(tmp_path, monkeypatch, capsys):
    write_pulses(tmp_path)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert status == 0, err

    # CROSSINGS
    figures = parse_logs([out], "tt")
    assert (figures["peaking_ns"].least, figures["peaking_ns"].most) == (pytest.approx(250.0, abs=0.1), pytest.approx(330.0, abs=0.1))
    assert figures["peak_mv"] == pytest.approx(240.0, rel=1e-5)

    # STARTUP RUNS
    log = tmp_path / "post.log"
    log.write_text(out)
    assert read_figures(log, ("peak_mv", "peaking_ns_80fc"))["peaking_ns_80fc"] == pytest.approx(250.0, abs=0.1)
    with pytest.raises(DataError, match="printed twice"):
        read_figures(log, ("peaking_ns",))


@pytest.mark.parametrize(
    "small, large, message",
    [
        (write_large, write_small, "pulse_1fc.txt: the record carries 80 fC, expected 1 fC"),
        (write_small, write_small, "pulse_80fc.txt: the record carries 1 fC, expected 80 fC"),
        (write_large, write_large, "pulse_1fc.txt: the record carries 80 fC"),
        (lambda path: write_pulse(path, 6e-3, 2e-6, peaking=SMALL_PEAKING), write_large, "pulse_1fc.txt: the record carries 2 fC"),
        (lambda path: write_pulse(path, 3e-3, 1.2e-6, peaking=SMALL_PEAKING), write_large, "pulse_1fc.txt: the record carries 1.2 fC"),
    ],
)
def test_pulse_records_must_carry_their_charge(tmp_path, monkeypatch, capsys, small, large, message):
    write_pulses(tmp_path, small, large)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert message in err


@pytest.mark.parametrize("name", ["pulse_1fc.txt", "pulse_80fc.txt"])
@pytest.mark.parametrize(
    "content, message",
    [
        (None, "missing"),
        ("", "empty"),
        (" time v(sh) i(vdet)\n", "0 data rows"),
        (" 0.0 1.0 0.0\n 1e-9 1.0 0.0\n", "not vector names"),
        (" time v(sh)\n 0 1.0\n 1e-9 1.0\n", "2 columns"),
        (" frequency v(sh) i(vdet)\n 0 1.0 0\n 1 1.0 0\n", "expected the scale 'time'"),
        (" time v(sh) i(vdet)\n 0 1.0 0\n 1e-9 nan 0\n", "not finite"),
        (" time v(sh) i(vdet)\n 0 1.0 0\n Error: unknown vector\n", "not numeric"),
        (" time v(sh) i(vdet)\n 0 1.0 0\n 1e-9 1.0\n", "line 3 has 2 fields"),
        (" time v(sh) i(vdet)\n 0 1.0 0\n 1e-9 1.0 0 0\n", "line 3 has 4 fields"),
        (" time v(sh) i(vdet)\n 0 1.0 0\n 2e-9 1.0 0\n 1e-9 1.0 0\n", "does not increase"),
    ],
)
def test_pulse_rejects_bad_files(tmp_path, monkeypatch, capsys, name, content, message):
    write_pulses(tmp_path)
    (tmp_path / name).unlink()
    if content is not None:
        (tmp_path / name).write_text(content)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert name in err and message in err


def test_pulse_without_records(tmp_path, monkeypatch, capsys):
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "pulse_1fc.txt" in err and "missing" in err


def test_pulse_too_short_for_the_return(tmp_path, monkeypatch, capsys):
    write_pulses(tmp_path, large=lambda path: write_pulse(path, 0.24, 80e-6, stop=2e-6, peaking=LARGE_PEAKING))
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "pulse_80fc.txt" in err and "3 us needed" in err


@pytest.mark.parametrize("name", ["pulse_1fc.txt", "pulse_80fc.txt"])
def test_pulse_without_charge(tmp_path, monkeypatch, capsys, name):
    write_pulses(tmp_path)
    write_pulse(tmp_path / name, 0.24, 0.0)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert f"{name}: the record carries 0 fC" in err


# LINEARITY

CODES = (0, 32, 63)
CHARGES = (0.5, 1, 2, 5, 10, 20, 35, 50, 65, 80)
GAINS = {0: 2.9, 32: 3.0, 63: 3.1}


def write_linearity(folder, gains=GAINS, bump=None, charges=CHARGES):
    # A bump of (code, charge, mV) lifts one peak; file names follow the deck, but the charge comes from the current
    for code, gain in gains.items():
        for charge in charges:
            extra = bump[2] if bump and bump[:2] == (code, charge) else 0.0
            write_pulse(folder / f"linearity_code{code}_{charge}.txt", (gain * charge + extra) * 1e-3, charge * 1e-6, stop=1.5e-6)


def fit(gain, bump=None):
    charges = np.array(CHARGES, dtype=float)
    peaks = gain * charges + np.where(charges == (bump or (0, 0))[0], (bump or (0, 0))[1], 0.0)
    slope, intercept = np.polyfit(charges, peaks, 1)
    return slope, np.max(np.abs(peaks - slope * charges - intercept)) / peaks[-1] * 100


def test_linearity_at_every_code(tmp_path, monkeypatch, capsys):
    write_linearity(tmp_path, bump=(32, 35, 1.5))
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    lines = printed(out)

    # JUDGED FIGURES, ONCE A CODE IN CODE ORDER
    assert [value for name, value in lines if name == "gain_mv_fc"] == [pytest.approx(2.9, rel=1e-5), pytest.approx(fit(3.0, (35, 1.5))[0], rel=1e-5), pytest.approx(3.1, rel=1e-5)]
    assert [value for name, value in lines if name == "inl_pct"] == [pytest.approx(0.0, abs=1e-3), pytest.approx(fit(3.0, (35, 1.5))[1], rel=1e-3), pytest.approx(0.0, abs=1e-3)]
    assert fit(3.0, (35, 1.5))[1] > 0.3

    # FIGURES FOR TABLES
    values = dict(lines)
    assert values["gain_mv_fc_code0"] == pytest.approx(2.9, rel=1e-5)
    assert values["gain_mv_fc_code63"] == pytest.approx(3.1, rel=1e-5)
    assert values["inl_pct_code32"] == pytest.approx(fit(3.0, (35, 1.5))[1], rel=1e-3)
    assert values["inl_pct_code0"] < 1e-3 and values["inl_pct_code63"] < 1e-3
    assert values["peak_mv_0p5_code0"] == pytest.approx(1.45, rel=1e-5)
    assert values["peak_mv_80_code63"] == pytest.approx(248.0, rel=1e-5)
    assert values["peak_mv_35_code32"] == pytest.approx(106.5, rel=1e-5)
    assert len(lines) == 3 * (4 + len(CHARGES))


@pytest.mark.parametrize("gains", [{0: 2.6, 32: 3.0, 63: 3.4}, {0: 3.4, 32: 3.0, 63: 2.6}])
def test_linearity_keeps_each_code_with_its_records(tmp_path, monkeypatch, capsys, gains):
    write_linearity(tmp_path, gains)
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = dict(printed(out))
    for code, gain in gains.items():
        assert values[f"gain_mv_fc_code{code}"] == pytest.approx(gain, rel=1e-5)
    assert [value for name, value in printed(out) if name == "gain_mv_fc"] == [pytest.approx(gains[code], rel=1e-5) for code in CODES]


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda folder: [path.unlink() for path in folder.glob("linearity_code63_*.txt")], "no linearity record at code 63"),
        (lambda folder: (folder / "linearity_code32_35.txt").unlink(), "code 32 has no record of charge 35"),
        (lambda folder: (folder / "linearity_code0_0.5.txt").unlink(), "code 0 has no record of charge 0p5"),
        (lambda folder: write_pulse(folder / "linearity_code32_35.txt", 60e-3, 20e-6, stop=1.5e-6), "same charge (20)"),
        (lambda folder: write_pulse(folder / "linearity_code32_35.txt", 120e-3, 40e-6, stop=1.5e-6), "code 32 has no record of charge 35"),
        (lambda folder: write_pulse(folder / "linearity_code32_90.txt", 270e-3, 90e-6, stop=1.5e-6), "charge 90, which the deck does not give"),
        (lambda folder: write_pulse(folder / "linearity_code5_1.txt", 3e-3, 1e-6, stop=1.5e-6), "code 5, which the deck does not give"),
        (lambda folder: write_pulse(folder / "linearity_1.txt", 3e-3, 1e-6, stop=1.5e-6), "linearity_1.txt: not a record name"),
        (lambda folder: (folder / "linearity_code32_20.txt").write_text(" time v(sh) i(vdet)\n"), "linearity_code32_20.txt"),
        (lambda folder: (folder / "linearity_code63_5.txt").write_text(" time v(sh) i(vdet)\n 0 1.0 0\n 1e-9 garbled 0\n"), "not numeric"),
        (lambda folder: write_pulse(folder / "linearity_code0_10.txt", 30e-3, 0.0, stop=1.5e-6), "no positive pulse"),
    ],
)
def test_linearity_fails_whole(tmp_path, monkeypatch, capsys, edit, message):
    write_linearity(tmp_path)
    edit(tmp_path)
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert message in err


def test_linearity_without_records(tmp_path, monkeypatch, capsys):
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "no linearity record at code 0, 32, 63" in err


# NOISE

DENSITIES = {0: 1e-9, 32: 1.2e-9, 63: 1.5e-9}
TRIM_SHARES = {0: 20.0, 32: 40.0, 63: 55.0}


def write_spectrum(path, frequency, density):
    write_wrdata(path, ["frequency", "onoise_spectrum"], [frequency, density])


def write_noise(folder, densities=DENSITIES, trim_shares=TRIM_SHARES):
    frequency = np.logspace(2, 9, 281)
    for code in CODES:
        write_spectrum(folder / f"noise_code{code}_spectrum.txt", frequency, np.full_like(frequency, densities[code]))
        write_pulse(folder / f"noise_code{code}_pulse.txt", 3e-3, 1e-6, stop=1.5e-6)
        shares = {
            "m.xchannel.xdac.xsource1.msky130_fd_pr__pfet_01v8": trim_shares[code] / 2,
            "m.xchannel.xdac.xsink0_1_1.msky130_fd_pr__nfet_01v8": trim_shares[code] / 2,
            "m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt": 100 - trim_shares[code] - 5,
            "rstrip": 5.0,
        }
        (folder / f"noise_code{code}_devices.txt").write_text(devices_text(shares))


def enc(density):
    electrons = 1e-15 / 1.602176634e-19
    return density * np.sqrt(1e9 - 100) / (3e-3 / electrons)


def test_noise_at_every_code(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path)
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    lines = printed(out)
    assert [value for name, value in lines if name == "enc_e"] == [pytest.approx(enc(DENSITIES[code]), rel=1e-5) for code in CODES]
    assert [value for name, value in lines if name == "trim_noise_pct"] == [pytest.approx(TRIM_SHARES[code], rel=1e-5) for code in CODES]
    values = dict(lines)
    for code in CODES:
        assert values[f"enc_e_code{code}"] == pytest.approx(enc(DENSITIES[code]), rel=1e-5)
        assert values[f"trim_noise_pct_code{code}"] == pytest.approx(TRIM_SHARES[code], rel=1e-5)
    assert len(lines) == 12


@pytest.mark.parametrize("shares", [{0: 60.0, 32: 30.0, 63: 10.0}, {0: 10.0, 32: 30.0, 63: 60.0}])
def test_noise_keeps_each_code_with_its_records(tmp_path, monkeypatch, capsys, shares):
    write_noise(tmp_path, trim_shares=shares)
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert [value for name, value in printed(out) if name == "trim_noise_pct"] == [pytest.approx(shares[code], rel=1e-5) for code in CODES]


@pytest.mark.parametrize(
    "frequency, density, message",
    [
        (np.logspace(2, 9, 281), np.zeros(281), "zero everywhere"),
        (np.linspace(100, 101, 41), np.full(41, 1e-9), "spans 100 to 101 Hz"),
    ],
)
def test_noise_rejects_a_spectrum_that_cannot_give_the_enc(tmp_path, monkeypatch, capsys, frequency, density, message):
    write_noise(tmp_path)
    write_spectrum(tmp_path / "noise_code32_spectrum.txt", frequency, density)
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "noise_code32_spectrum.txt" in err and message in err


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda folder: (folder / "noise_code32_spectrum.txt").unlink(), "code 32 has records"),
        (lambda folder: (folder / "noise_code63_devices.txt").unlink(), "code 63 has records"),
        (lambda folder: [path.unlink() for path in folder.glob("noise_code0_*.txt")], "no noise record at code 0"),
        (lambda folder: (folder / "noise_code5_pulse.txt").write_text(""), "code 5, which the deck does not give"),
        (lambda folder: (folder / "noise_spectrum.txt").write_text(""), "noise_spectrum.txt: not a record name"),
        (lambda folder: (folder / "noise_code0_spectrum.txt").write_text(" frequency onoise_spectrum\n 1 nan\n 2 1e-9\n"), "not finite"),
        (lambda folder: (folder / "noise_code0_spectrum.txt").write_text(" time onoise_spectrum\n 1 1e-9\n 2 1e-9\n"), "expected the scale 'frequency'"),
        (lambda folder: (folder / "noise_code0_spectrum.txt").write_text(" frequency onoise_spectrum\n 1 1e-9\n"), "1 data rows"),
        (lambda folder: (folder / "noise_code63_pulse.txt").write_text(""), "noise_code63_pulse.txt: empty"),
        (lambda folder: (folder / "noise_code32_devices.txt").write_text("Error: no such vector onoise_total\n"), "noise_code32_devices.txt: line 1 is not 'name = value'"),
        (lambda folder: (folder / "noise_code32_devices.txt").write_text(devices_text({"rstrip": 90.0})), "add up to 90.000 %"),
    ],
)
def test_noise_fails_whole(tmp_path, monkeypatch, capsys, edit, message):
    write_noise(tmp_path)
    edit(tmp_path)
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert message in err


# LOOP

def write_loop(path, loop, names=LOOP_COLUMNS):
    frequency = frequencies()
    columns = [frequency]
    for response in responses(loop(frequency)):
        columns += [response.real, response.imag]
    write_wrdata(path, names, columns)


def write_loops(folder):
    write_loop(folder / "loop_csa.txt", lambda frequency: poles(frequency, 1000, 1e3, 1e6))
    write_loop(folder / "loop_shaper.txt", lambda frequency: poles(frequency, 2 * np.sqrt(2), 1e6, 1e6, 1e6))


def test_loop(tmp_path, monkeypatch, capsys):
    write_loops(tmp_path)
    status, out, err = run("loop", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)
    margin, crossover = two_pole_margin(1000, 1e3, 1e6)
    assert list(values) == ["csa_pm_deg", "csa_crossover_hz", "csa_loop_gain_lf", "shaper_pm_deg", "shaper_crossover_hz", "shaper_loop_gain_lf"]
    assert values["csa_pm_deg"] == pytest.approx(margin, abs=0.05)
    assert values["csa_crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert values["csa_loop_gain_lf"] == pytest.approx(1000 / np.sqrt(1 + 0.1**2), rel=1e-4)
    assert values["shaper_pm_deg"] == pytest.approx(45.0, abs=0.05)
    assert values["shaper_crossover_hz"] == pytest.approx(1e6, rel=2e-3)
    assert values["shaper_loop_gain_lf"] == pytest.approx(2 * np.sqrt(2), rel=1e-4)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda path: path.unlink(), "missing"),
        (lambda path: path.write_text(""), "empty"),
        (lambda path: write_loop(path, lambda frequency: poles(frequency, 1000, 1e3, 1e6), LOOP_COLUMNS[:1] + LOOP_COLUMNS[5:] + LOOP_COLUMNS[1:5]), "expected frequency voltage_run_voltage_real"),
        (lambda path: path.write_text(path.read_text().replace(" 1.00000000e+02 ", " nan ", 1)), "not finite"),
        (lambda path: path.write_text(path.read_text().replace(" 1.00000000e+02 ", " 1.0e+02x ", 1)), "not numeric"),
        (lambda path: path.write_text(path.read_text() + " Error: no such vector\n"), "has 4 fields, expected 9"),
        (lambda path: path.write_text("\n".join(line.rsplit(" ", 2)[0] for line in path.read_text().splitlines())), "8 columns"),
        (lambda path: write_loop(path, lambda frequency: poles(frequency, 0.5, 1e6)), "already below unity"),
        (lambda path: write_loop(path, lambda frequency: -poles(frequency, 1000, 1e3, 1e6)), "not negative"),
    ],
)
def test_loop_rejects_bad_records(tmp_path, monkeypatch, capsys, edit, message):
    write_loops(tmp_path)
    edit(tmp_path / "loop_shaper.txt")
    status, out, err = run("loop", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "loop_shaper.txt" in err and message in err


# REPEAT

def write_repeat(path, first, second, current=None):
    time, shaper, both = repeat_record(first, second)
    write_wrdata(path, ["time", "v(xchannel.sh)", "iin"], [time, shaper, both if current is None else current(time)])


@pytest.mark.parametrize("first, second", [(0.24, 0.228), (0.228, 0.24)])
def test_repeat(tmp_path, monkeypatch, capsys, first, second):
    write_repeat(tmp_path / "repeat.txt", first, second)
    status, out, err = run("repeat", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figures(out) == {"second_peak_pct": pytest.approx(second / first * 100, rel=1e-5)}


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda path: path.unlink(), "missing"),
        (lambda path: write_repeat(path, 0.24, 0.228, current=lambda time: detector(time, 80e-6, at=1e-6)), "1 charge in the record"),
        (lambda path: path.write_text(path.read_text().replace("e-06 ", "e-06 garbage ", 1)), "fields, expected 3"),
        (lambda path: path.write_text(path.read_text().replace(" time ", " frequency ", 1)), "expected the scale 'time'"),
    ],
)
def test_repeat_rejects_bad_records(tmp_path, monkeypatch, capsys, edit, message):
    write_repeat(tmp_path / "repeat.txt", 0.24, 0.228)
    edit(tmp_path / "repeat.txt")
    status, out, err = run("repeat", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "repeat.txt" in err and message in err


# STARTUP

def write_startup(folder, record=None):
    names = ["time", "v(xchannel.sh)", "iin"]
    write_wrdata(folder / "startup_reference.txt", names, startup_reference())
    write_wrdata(folder / "startup_record.txt", names, record or startup_train(baseline=settling(0.5, 50e-6)))


def test_startup(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path)
    status, out, err = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)
    assert list(values) == ["settle_us", "reference_baseline_v", "reference_peak_mv"]
    assert values["settle_us"] == pytest.approx(50 * np.log(500), abs=0.2)
    assert values["reference_baseline_v"] == pytest.approx(1.068, abs=1e-6)
    assert values["reference_peak_mv"] == pytest.approx(30.0, rel=1e-5)


def test_startup_dead_reference_reads_the_record_end(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path)
    names = ["time", "v(xchannel.sh)", "iin"]
    write_wrdata(tmp_path / "startup_reference.txt", names, startup_reference(2e-3))
    status, out, err = run("startup", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figures(out)["settle_us"] == pytest.approx(600.0, abs=1e-6)


@pytest.mark.parametrize(
    "name, edit, message",
    [
        ("startup_reference.txt", lambda path: path.unlink(), "missing"),
        ("startup_record.txt", lambda path: path.unlink(), "missing"),
        ("startup_record.txt", lambda path: path.write_text(path.read_text().replace("e-05 ", "e-05 1.0 ", 1)), "fields, expected 3"),
        ("startup_record.txt", lambda path: path.write_text(path.read_text().replace(" time ", " ", 1)), "2 columns"),
        ("startup_reference.txt", lambda path: path.write_text(path.read_text() + " 4.6e-05 nan 0\n"), "not finite"),
        ("startup_record.txt", lambda path: path.write_text(path.read_text() + " 1.0e-03 1.068 oops\n"), "not numeric"),
    ],
)
def test_startup_rejects_bad_records(tmp_path, monkeypatch, capsys, name, edit, message):
    write_startup(tmp_path)
    edit(tmp_path / name)
    status, out, err = run("startup", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert name in err and message in err


def test_startup_without_charges(tmp_path, monkeypatch, capsys):
    time, shaper, _ = startup_train()
    write_startup(tmp_path, record=(time, shaper, np.zeros_like(time)))
    status, out, err = run("startup", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "record: the detector current has no positive pulse" in err


# DAC

def write_dac(path, codes, levels, header=True):
    lines = ["# code baseline"] if header else []
    lines += [f"{code} {level:.9e}" for code, level in zip(codes, levels)]
    path.write_text("\n".join(lines) + "\n")


def test_dac_shuffled(tmp_path, monkeypatch, capsys):
    order = np.random.default_rng(3).permutation(64)
    write_dac(tmp_path / "dac.txt", order, 0.9 + 1.3e-3 * order)
    status, out, err = run("dac", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    assert figures(out) == {
        "span_down_mv": pytest.approx(32 * 1.3, rel=1e-6),
        "span_up_mv": pytest.approx(31 * 1.3, rel=1e-6),
        "step_min_lsb": pytest.approx(1.0, rel=1e-6),
    }


def test_dac_reversed_prints_negative_figures(tmp_path, monkeypatch, capsys):
    codes = np.arange(64)
    write_dac(tmp_path / "dac.txt", codes, 0.9 - 1.3e-3 * codes, header=False)
    status, out, err = run("dac", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)
    assert values["span_down_mv"] == pytest.approx(-32 * 1.3, rel=1e-6)
    assert values["span_up_mv"] == pytest.approx(-31 * 1.3, rel=1e-6)
    assert values["step_min_lsb"] == pytest.approx(-1.0, rel=1e-6)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda lines: lines[:-1], "codes [63] are missing"),
        (lambda lines: lines + ["5 0.95"], "codes [5] appear more than once"),
        (lambda lines: lines + ["64 0.95"], "outside"),
        (lambda lines: lines[:10] + ["10 0.91 extra"] + lines[11:], "3 fields"),
        (lambda lines: lines[:10] + ["10 nan"] + lines[11:], "not finite"),
        (lambda lines: lines[:10] + ["10.5 0.91"] + lines[11:], "not an integer"),
        (lambda lines: ["code baseline"] + lines, "not numeric"),
        (lambda lines: [], "empty"),
    ],
)
def test_dac_rejects_bad_files(tmp_path, monkeypatch, capsys, edit, message):
    lines = [f"{code} {0.9 + 1.3e-3 * code:.9e}" for code in range(64)]
    (tmp_path / "dac.txt").write_text("\n".join(edit(lines)) + "\n")
    status, out, err = run("dac", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "dac.txt" in err and message in err


# COMMAND LINE

def test_unknown_bench_and_missing_folder(tmp_path, monkeypatch, capsys):
    assert run("power", tmp_path, monkeypatch, capsys)[0] == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert post.main(["pulse"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_nothing_is_printed_beside_a_figure_that_is_not_a_number(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(post.BENCHES, "pulse", lambda folder: [("peak_mv", 240.0), ("return_pct", float("nan"))])
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "return_pct is nan" in err


def test_module_entry(tmp_path):
    write_pulses(tmp_path)
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "cedra.post", "pulse"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert dict(printed(done.stdout))["peak_mv"] == pytest.approx(240.0, rel=1e-5)
    (tmp_path / "pulse_80fc.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "cedra.post", "pulse"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""


# FIGURES PRINTED BY A RUN

def test_figures_are_read_by_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: banner\ngain_mv_fc = 2.95\ninl_pct = 0.5\nother = 7\n")
    assert read_figures(log, ("inl_pct", "gain_mv_fc")) == {"gain_mv_fc": 2.95, "inl_pct": 0.5}
    assert read_figures(log)["other"] == 7.0


@pytest.mark.parametrize(
    "content, message",
    [
        (None, "missing"),
        ("Error: no such vector\n", "no 'name = number' figure"),
        ("gain_mv_fc = 2.95\n", "no figure inl_pct"),
        ("gain_mv_fc = 2.95\ninl_pct = nan-ish\n", "no figure inl_pct"),
        ("gain_mv_fc = 2.95\ngain_mv_fc = 3.1\ninl_pct = 0.5\n", "printed twice"),
    ],
)
def test_figures_missing_or_garbled_fail(tmp_path, content, message):
    log = tmp_path / "run.log"
    if content is not None:
        log.write_text(content)
    with pytest.raises(DataError, match=message):
        read_figures(log, ("gain_mv_fc", "inl_pct"))
