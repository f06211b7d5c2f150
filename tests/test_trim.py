import io
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cedra import trim
from cedra.trim import BITS, MID_CODE, TEST_CHARGE_FC, Settings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB_FC = 0.4433
KIT_MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


class FakeChannel:
    def __init__(self, offset_fc, lsb_fc=LSB_FC):
        self.offset_fc = offset_fc
        self.lsb_fc = lsb_fc
        self.calls = []

    def edge(self, code):
        return TEST_CHARGE_FC + self.offset_fc - self.lsb_fc * (code - MID_CODE)

    def fires(self, code, charge_fc):
        assert 0 <= code < 1 << BITS
        self.calls.append((code, charge_fc))
        return charge_fc >= self.edge(code)


# BISECTION

@pytest.mark.parametrize("edge", [0.02, 3.7, 11.9])
def test_bisect_finds_an_edge(edge):
    calls = []

    def rises(value):
        calls.append(value)
        return value >= edge

    found = trim.bisect(rises, 0.0, 16.0, 10)
    assert len(calls) == 10
    assert found.decided
    assert found.lower < edge <= found.upper
    assert found.upper - found.lower == pytest.approx(16.0 / 2**10)


@pytest.mark.parametrize("always", [True, False])
def test_bisect_without_an_edge_is_undecided(always):
    assert not trim.bisect(lambda value: always, 0.0, 16.0, 10).decided


def test_threshold_fires_below_and_keeps_the_firing_side():
    edge = 1.0123
    found = trim.find_threshold(lambda threshold: threshold < edge, 0.0, 1.8, 16)
    assert found.decided
    assert found.lower < edge <= found.upper
    assert found.upper - found.lower == pytest.approx(1.8 / 2**16)


# CODE SEARCH

@pytest.mark.parametrize("first_firing", range(0, 65))
def test_code_search_finds_the_highest_quiet_code(first_firing):
    calls = []

    def fires(code):
        calls.append(code)
        return code >= first_firing

    assert trim.find_code(fires) == max(first_firing - 1, 0)
    assert len(calls) == BITS
    assert calls[0] == 32


def test_code_search_goes_up_for_a_late_channel_and_down_for_an_early_one():
    late = FakeChannel(+0.67)
    early = FakeChannel(-0.67)
    up = trim.find_code(lambda code: late.fires(code, TEST_CHARGE_FC))
    down = trim.find_code(lambda code: early.fires(code, TEST_CHARGE_FC))
    assert (up, down) == (33, 30)


def test_code_search_keeps_clear_of_a_code_that_fires_at_rest():
    # A slow discriminator needs 1 fC more for a pulse than at DC
    def fires(code, charge_fc):
        margin = 1.3 - LSB_FC * (code - MID_CODE)
        return margin <= 0 or charge_fc >= margin + 1.0

    code = trim.find_code(lambda trial: fires(trial, TEST_CHARGE_FC))
    assert code == 34
    assert not fires(code, 0.0)
    assert fires(code + 1, 0.0)


# WHOLE PROCEDURE ON A FAKE CHANNEL

@pytest.mark.parametrize("offset", [0.67, -0.67, 0.0, 3.1, -0.95, -1.5, -4.2, 9.5])
def test_trim_of_a_known_offset(offset):
    channel = FakeChannel(offset)
    settings = Settings()
    result = trim.trim(channel.fires, settings)
    resolution = 2 * settings.charge_range_fc / 2**settings.charge_steps
    expected_code = MID_CODE + math.ceil(round(offset / LSB_FC, 9)) - 1
    assert len(channel.calls) == 2 * settings.charge_steps + BITS
    assert result.untrimmed.decided and result.trimmed.decided
    assert result.offset_untrimmed_fc == pytest.approx(offset, abs=resolution / 2)
    assert result.code == expected_code
    assert result.offset_trimmed_fc == pytest.approx(offset - LSB_FC * (expected_code - MID_CODE), abs=resolution / 2)
    assert -resolution / 2 <= result.offset_trimmed_fc <= LSB_FC + resolution / 2


def test_trim_beyond_the_dac_shows_the_residual():
    result = trim.trim(FakeChannel(15.5).fires, Settings())
    assert result.code == 63
    assert result.trimmed.decided
    assert result.offset_trimmed_fc == pytest.approx(15.5 - 31 * LSB_FC, abs=0.02)


def test_charge_searches_start_at_zero_charge():
    channel = FakeChannel(-1.5)
    trim.trim(channel.fires, Settings())
    assert channel.calls[0] == (MID_CODE, 0.0)
    assert channel.calls[-Settings().charge_steps][1] == 0.0


def test_untrimmed_search_beyond_its_range_is_undecided():
    result = trim.trim(FakeChannel(-20.0).fires, Settings())
    assert not result.untrimmed.decided
    assert result.code == 0


# HEADER

def test_nominal_header_switches_mismatch_off():
    header = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"
    assert trim.nominal_header(header) == "* tt sample 3\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=3\n"
    with pytest.raises(trim.TrimError, match="0 times"):
        trim.nominal_header("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(trim.TrimError, match="2 times"):
        trim.nominal_header(".param MC_MM_SWITCH=1\n.param mc_mm_switch = 1\n")


# NGSPICE WITH KIT DEVICES

def kit_header(path, mismatch, seed):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [
        f"* tt sample {seed}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {library / model}" for model in KIT_MODELS]
    lines += [f".option seed={seed}", ".temp 27", ".param vdd=1.8"]
    path.write_text("\n".join(lines) + "\n")
    return path


def operating_point(spice):
    spice.command("op")
    return {node: float(spice.vector(node)[0]) for node in ("probe", "hit", "xchannel.dump")}


def test_mismatch_survives_the_search(tmp_path):
    sample = tmp_path / "sample.sp"
    nominal = tmp_path / "nominal.sp"
    cells = CASES / "mismatch_cells.spice"
    fixture = CASES / "mismatch_fixture.sp"
    trim.write_deck(sample, "mismatch sample", kit_header(tmp_path / "sample.spice", 1, 11), cells, fixture, saves="all")
    trim.write_deck(nominal, "mismatch off", kit_header(tmp_path / "nominal.spice", 0, 11), cells, fixture, saves="all")
    spice = trim.session(log=tmp_path / "ngspice.log")

    # SAMPLE BEFORE AND AFTER THE SEARCH
    spice.load(sample)
    before = operating_point(spice)
    trace = io.StringIO()
    channel = trim.Channel(spice, 1.8, Settings(), trace, "sample")
    trim.find_threshold(channel.fires_at_threshold, 0.0, 1.8, 3)
    trim.trim(channel.fires, Settings(charge_steps=2))
    assert channel.runs == 3 + 2 + BITS + 2
    assert "fires" in trace.getvalue() and "quiet" in trace.getvalue()
    channel.set_code(MID_CODE)
    channel.set_threshold(0.6)
    after = operating_point(spice)
    spice.remove()

    # SAME CIRCUIT WITHOUT MISMATCH
    spice.load(nominal)
    without = operating_point(spice)
    spice.remove()

    for node in before:
        assert after[node] == pytest.approx(before[node], abs=1e-9), node
    assert abs(before["probe"] - without["probe"]) > 1e-4


# COMMAND BENCH ON THE STAND-IN CHANNEL

def run_trim(folder, header_text, fixture=CASES / "standin_fixture.sp", netlist=CASES / "standin_cells.spice"):
    header = folder / "header.spice"
    header.write_text(header_text)
    environment = dict(
        os.environ,
        SIGNOFF_DIR=str(folder),
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(netlist),
        SIGNOFF_VDD="1.8",
        SIGNOFF_CORNER="tt",
        SIGNOFF_SEED="1",
    )
    command = [sys.executable, "-m", "cedra.trim", "--fixture", str(fixture)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


STANDIN_HEADER = "* stand-in sample\n.param MC_MM_SWITCH=1\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_standin_channel(tmp_path):
    done = run_trim(tmp_path, STANDIN_HEADER)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"offset_untrimmed_fc", "offset_trimmed_fc"}

    # 2 mV over 3 mV/fC, then one DAC step of 1.33 mV
    assert float(figures["offset_untrimmed_fc"]) == pytest.approx(2 / 3, abs=0.03)
    assert float(figures["offset_trimmed_fc"]) == pytest.approx(2 / 3 - 1.33 / 3, abs=0.03)
    assert "code 33," in done.stderr
    assert (tmp_path / "trim.log").read_text().count("\n") == 16 + 11 + 6 + 11


def test_standin_without_mismatch_has_no_offset(tmp_path):
    done = run_trim(tmp_path, STANDIN_HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["offset_untrimmed_fc"]) < 0.02
    assert float(figures["offset_trimmed_fc"]) == pytest.approx(1.33 / 3, abs=0.03)
    assert "code 31," in done.stderr


def standin_with_offset(folder, offset_mv):
    fixture = folder / "fixture.sp"
    fixture.write_text((CASES / "standin_fixture.sp").read_text().replace("MC_MM_SWITCH * 2m", f"MC_MM_SWITCH * {offset_mv}m"))
    return fixture


def test_standin_firing_at_rest(tmp_path):
    done = run_trim(tmp_path, STANDIN_HEADER, fixture=standin_with_offset(tmp_path, -5))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())

    # -5 mV is -1.67 fC, so the sample fires without charge at mid code and needs four steps down
    assert float(figures["offset_untrimmed_fc"]) == pytest.approx(5 / 3, abs=0.03)
    assert float(figures["offset_trimmed_fc"]) == pytest.approx(-5 / 3 + 4 * 1.33 / 3, abs=0.03)
    assert "code 28," in done.stderr
    assert "min(hit)" in (tmp_path / "trim.log").read_text()


def test_standin_beyond_the_search_fails(tmp_path):
    done = run_trim(tmp_path, STANDIN_HEADER, fixture=standin_with_offset(tmp_path, -60))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "untrimmed charge search" in done.stderr and "fired" in done.stderr


def test_missing_trim_source_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text((CASES / "standin_fixture.sp").read_text().replace("Vtrim5 trim5 0 {vdd}", "Rtrim5 trim5 0 1k"))
    done = run_trim(tmp_path, STANDIN_HEADER, fixture=fixture)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "vtrim5" in done.stderr


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Rin in vss 250k", "Rin in vss", "not a valid resistor"),
        ("trim5 vdd vss offset=0", "trim5 vdd offset=0", "Too many parameters"),
    ],
)
def test_broken_netlist_fails(tmp_path, old, new, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "standin_cells.spice").read_text().replace(old, new))
    done = run_trim(tmp_path, STANDIN_HEADER, netlist=netlist)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ngspice 'source" in done.stderr and message in done.stderr


def test_operating_point_that_needs_a_transient_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "standin_cells.spice").read_text().replace("Rin in vss 250k", ""))
    done = run_trim(tmp_path, STANDIN_HEADER, netlist=netlist)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "Transient op started" in done.stderr


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "cedra.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "SIGNOFF_DIR is not set" in done.stderr
