import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cedra import post
from cedra.waveform import DataError, read_figures
from test_measure import crrc, detector, grid

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, names, columns):
    # Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_pulse(path, peak_v, amplitude, stop=4e-6):
    time = grid(stop=stop)
    write_wrdata(path, ["time", "v(xdut.sh)", "i(vdet)"], [time, crrc(time, peak_v), detector(time, amplitude)])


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


# PULSE

def test_pulse(tmp_path, monkeypatch, capsys):
    write_pulse(tmp_path / "pulse.txt", 0.24, 80e-6)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)
    assert set(values) == {"peaking_ns", "return_pct", "peak_mv"}
    assert values["peak_mv"] == pytest.approx(240.0, rel=1e-5)
    assert values["peaking_ns"] == pytest.approx(250.0, abs=0.1)
    assert values["return_pct"] == pytest.approx(12 * np.exp(-11) * 100, rel=1e-3)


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
def test_pulse_rejects_bad_files(tmp_path, monkeypatch, capsys, content, message):
    if content is not None:
        (tmp_path / "pulse.txt").write_text(content)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert status == 1
    assert out == ""
    assert "pulse.txt" in err and message in err


def test_pulse_too_short_for_the_return(tmp_path, monkeypatch, capsys):
    write_pulse(tmp_path / "pulse.txt", 0.24, 80e-6, stop=2e-6)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "3 us needed" in err


def test_pulse_without_charge(tmp_path, monkeypatch, capsys):
    write_pulse(tmp_path / "pulse.txt", 0.24, 0.0)
    status, out, err = run("pulse", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "no positive pulse" in err


# LINEARITY

def write_linearity(folder, points):
    # File names deliberately disagree with the charges inside them
    for index, (charge, peak_v) in enumerate(points):
        write_pulse(folder / f"linearity_{index:02d}.txt", peak_v, charge * 1e-6, stop=1.5e-6)


def test_linearity(tmp_path, monkeypatch, capsys):
    charges = [80, 5, 40, 10, 20]
    write_linearity(tmp_path, [(q, (3.0 * q + (1.2 if q == 40 else 0.0)) * 1e-3) for q in charges])
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    values = figures(out)
    ordered = np.array(sorted(charges), dtype=float)
    peaks = 3.0 * ordered + np.where(ordered == 40, 1.2, 0.0)
    slope, intercept = np.polyfit(ordered, peaks, 1)
    assert values["gain_mv_fc"] == pytest.approx(slope, rel=1e-5)
    assert values["inl_pct"] == pytest.approx(np.max(np.abs(peaks - slope * ordered - intercept)) / 240 * 100, rel=1e-4)
    assert values["peak_mv_05"] == pytest.approx(15.0, rel=1e-5)
    assert values["peak_mv_80"] == pytest.approx(240.0, rel=1e-5)


def test_linearity_needs_three_records(tmp_path, monkeypatch, capsys):
    write_linearity(tmp_path, [(5, 15e-3), (80, 240e-3)])
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "2 linearity_*.txt records" in err


def test_linearity_fails_whole_on_one_bad_record(tmp_path, monkeypatch, capsys):
    write_linearity(tmp_path, [(5, 15e-3), (20, 60e-3), (40, 120e-3), (80, 240e-3)])
    (tmp_path / "linearity_02.txt").write_text(" time v(sh) i(vdet)\n")
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "linearity_02.txt" in err


def test_linearity_charge_comes_from_the_current(tmp_path, monkeypatch, capsys):
    write_linearity(tmp_path, [(5, 15e-3), (20, 60e-3), (40, 120e-3), (80, 240e-3)])
    write_pulse(tmp_path / "linearity_01.txt", 60e-3, 0.0, stop=1.5e-6)
    status, out, err = run("linearity", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "linearity_01.txt" in err and "no positive pulse" in err


# NOISE

def test_noise(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 9, 91)
    write_wrdata(tmp_path / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 1e-9)])
    write_pulse(tmp_path / "noise_pulse.txt", 3e-3, 1e-6, stop=1.5e-6)
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert status == 0, err
    electrons = 1e-15 / 1.602176634e-19
    expected = 1e-9 * np.sqrt(1e9 - 1) / (3e-3 / electrons)
    assert figures(out) == {"enc_e": pytest.approx(expected, rel=1e-5)}


@pytest.mark.parametrize(
    "spectrum, message",
    [
        (None, "missing"),
        (" frequency onoise_spectrum\n 1 nan\n 2 1e-9\n", "not finite"),
        (" time onoise_spectrum\n 1 1e-9\n 2 1e-9\n", "expected the scale 'frequency'"),
        (" frequency onoise_spectrum\n 1 1e-9\n", "1 data rows"),
    ],
)
def test_noise_rejects_bad_spectra(tmp_path, monkeypatch, capsys, spectrum, message):
    if spectrum is not None:
        (tmp_path / "noise_spectrum.txt").write_text(spectrum)
    write_pulse(tmp_path / "noise_pulse.txt", 3e-3, 1e-6, stop=1.5e-6)
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "noise_spectrum.txt" in err and message in err


def test_noise_needs_the_pulse(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "noise_spectrum.txt", ["frequency", "onoise_spectrum"], [[1.0, 2.0], [1e-9, 1e-9]])
    status, out, err = run("noise", tmp_path, monkeypatch, capsys)
    assert (status, out) == (1, "")
    assert "noise_pulse.txt" in err and "missing" in err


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
    write_pulse(tmp_path / "pulse.txt", 0.24, 80e-6)
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "cedra.post", "pulse"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["peak_mv"] == pytest.approx(240.0, rel=1e-5)
    (tmp_path / "pulse.txt").unlink()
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
