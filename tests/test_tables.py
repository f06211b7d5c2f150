from pathlib import Path

import pytest

from cedra import noise
from cedra.waveform import DataError, check_sim, read_code_figures
from scripts import dcop_table, noise_table
from test_noise import devices_text

CASES = Path(__file__).resolve().parent / "cases"
CODES = (0, 32, 63)


def log(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text(change((CASES / "dcop_codes.log").read_text()))
    return path


# FIGURES AT EVERY CODE

def test_dcop_figures_by_code():
    figures = read_code_figures(CASES / "dcop_codes.log", CODES, ("output_diode_sink_margin_v",))
    assert list(figures) == [0, 32, 63]
    assert [figures[code]["baseline_v"] for code in CODES] == [1.01929, 1.0595, 1.09989]
    assert [figures[code]["shaper_up_room_v"] for code in CODES] == [0.120694, 0.0811179, 0.0413652]
    assert list(figures[32]) == ["baseline_v", "x_offset_mv", "output_diode_sink_margin_v", "shaper_up_room_v"]


def test_noise_post_figures_by_code():
    figures = read_code_figures(CASES / "noise_post.log", CODES, ("enc_e", "trim_noise_pct"))
    assert [figures[code]["enc_e"] for code in CODES] == [463.597, 498.267, 527.562]
    assert [figures[code]["trim_noise_pct"] for code in CODES] == [28.8219, 43.0983, 53.136]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("baseline_v_code63 = 1.09989\n", ""), "no baseline_v at code 63"),
        (lambda text: text.split("Doing analysis", 3)[0] + "\n".join(text.split("Doing analysis", 3)[1:3]), "no figure at code 63"),
        (lambda text: text.replace("x_offset_mv_code32 = 0.0343097", "x_offset_mv_code32 = "), "garbled figure 'x_offset_mv_code32 ='"),
        (lambda text: text.replace("x_offset_mv_code32 = 0.0343097", "x_offset_mv_code32 = nan"), "garbled figure"),
        (lambda text: text + "baseline_v_code0 = 1.2\n", "'baseline_v_code0' is printed twice"),
        (lambda text: text + "baseline_v_code16 = 1.2\n", "at code 16, which is not one of 0, 32, 63"),
        (lambda text: text.replace("output_diode_sink_margin_v = 0.39889\n", ""), "printed as 0.358836, 0.439132"),
        (lambda text: text.replace("output_diode_sink_margin_v = 0.39889", "output_diode_sink_margin_v = 0.439132"), "printed as 0.358836, 0.439132, 0.439132"),
        (lambda text: text.replace("output_diode_sink_margin_v = 0.358836\n", "").replace("output_diode_sink_margin_v = 0.39889", "output_diode_sink_margin_v = 0.39889\noutput_diode_sink_margin_v = 0.358836"), "expected its value at codes 0, 32, 63 in turn"),
        (lambda text: text.replace("output_diode_sink_margin_v = ", "output_sink_v = "), "'output_diode_sink_margin_v' is printed as nothing"),
        (lambda text: text + "baseline_v = 1.0595\n", "'baseline_v' is printed as 1.0595"),
        (lambda text: "", "empty"),
    ],
)
def test_bad_code_figures_fail(tmp_path, change, message):
    with pytest.raises(DataError, match=message.replace("(", r"\(")):
        read_code_figures(log(tmp_path, change), CODES, ("output_diode_sink_margin_v",))


def test_missing_log_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        read_code_figures(tmp_path / "run.log", CODES)


# OUTCOME OF SIGNOFF SIM

MET = "dcop tt: baseline_v_code0=1.0193\nrow output_sink_margin, met on the schematic: 0.358836 V (at least 0.05) at tt\nNot a sign-off. Schematic of cedra_amp; runs in build/dcop/spec\n"
MISSED = MET.replace("met on the schematic: 0.358836", "missed on the schematic: -0.002")


def test_sim_met_and_missed_rows_are_read():
    assert check_sim(MET, "", 0, "dcop") == []
    assert check_sim(MISSED, "", 1, "dcop") == ["output_sink_margin"]


@pytest.mark.parametrize(
    "stdout, stderr, code, message",
    [
        (MET, "", 1, "exited with 1"),
        (MISSED, "", 2, "exited with 2"),
        (MET, "Traceback (most recent call last)", 0, "wrote to stderr"),
        ("", "", 0, "printed nothing"),
        (MET.replace("met on the schematic: 0.358836 V (at least 0.05) at tt", "not measured: 1 of 1 runs gave no value"), "", 1, "not measured"),
    ],
)
def test_sim_failures(stdout, stderr, code, message):
    with pytest.raises(DataError, match=message):
        check_sim(stdout, stderr, code, "dcop")


# OPERATING POINT TABLE

@pytest.mark.parametrize(
    "name, value, text",
    [
        ("output_diode_sink_margin_v", 0.049, "**0.049**"),
        ("output_diode_sink_margin_v", -0.002, "**-0.002**"),
        ("output_diode_sink_margin_v", 0.05, "0.050"),
        ("shaper_up_room_v", 0.0413652, "**0.041**"),
        ("csa_down_room_v", 0.373, "0.373"),
        ("x_offset_mv", 0.0189, "0.019"),
        ("preshift_v", -0.01, "-0.010"),
    ],
)
def test_low_margins_are_marked(name, value, text):
    assert dcop_table.cell(name, value) == text


CASES_SHORT = [case for case in dcop_table.CASES if case[0] in ("tt", "ss_rclow")]


def results(sink):
    return {
        label: {code: {"baseline_v": 1.0 + index + code / 1000, "output_diode_sink_margin_v": sink[label][code]} for code in CODES}
        for index, label in enumerate(("tt", "ss_rclow"))
    }


def test_operating_point_columns_by_case_and_code():
    sink = {"tt": {0: 0.36, 32: 0.40, 63: 0.44}, "ss_rclow": {0: 0.03, 32: -0.002, 63: 0.07}}
    text = dcop_table.table(results(sink), CASES_SHORT)
    lines = text.splitlines()
    assert "| Figure | tt 0 | tt 32 | tt 63 | ss_rclow 0 | ss_rclow 32 | ss_rclow 63 |" in lines
    assert "| baseline_v | 1.000 | 1.032 | 1.063 | 2.000 | 2.032 | 2.063 |" in lines
    assert "| output_diode_sink_margin_v | 0.360 | 0.400 | 0.440 | **0.030** | **-0.002** | 0.070 |" in lines
    assert "| ss_rclow | ss | 1.62 | 0 | low |" in lines
    assert "Generated by `make dcop`" in text


def test_operating_point_cases_must_print_the_same_figures():
    sink = {"tt": {0: 0.36, 32: 0.40, 63: 0.44}, "ss_rclow": {0: 0.03, 32: -0.002, 63: 0.07}}
    figures = results(sink)
    for code in CODES:
        del figures["ss_rclow"][code]["baseline_v"]
    with pytest.raises(DataError, match="figures differ from tt"):
        dcop_table.table(figures, CASES_SHORT)


# NOISE TABLE

def record(tmp_path, name, shares):
    path = tmp_path / name
    path.write_text(devices_text(shares))
    return noise.read_devices(path)


M1 = "m.xchannel.xcsa.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt"
SOURCE = "m.xchannel.xdac.xsource1.msky130_fd_pr__pfet_01v8"


@pytest.mark.parametrize("first, second", [(60.0, 20.0), (20.0, 60.0)])
def test_leading_devices_over_columns_in_both_orders(tmp_path, first, second):
    columns = {
        ("tt", 0): (450.0, record(tmp_path, "a.txt", {M1: first, SOURCE: 100 - first})),
        ("tt", 63): (520.0, record(tmp_path, "b.txt", {M1: second, SOURCE: 100 - second})),
    }
    leading = noise_table.leading(columns, count=1)
    assert leading == ["xchannel.xdac.xsource1"]
    assert noise_table.leading(columns, count=2) == ["xchannel.xdac.xsource1", "xchannel.xcsa.xamp.xm1"]


def test_noise_table_blocks_devices_and_enc(tmp_path):
    columns = {
        ("tt", 0): (463.6, record(tmp_path, "a.txt", {M1: 70.0, SOURCE: 25.0, "rstrip": 5.0})),
        ("ff_rchigh", 63): (604.4, record(tmp_path, "b.txt", {M1: 40.0, SOURCE: 50.0, "rstrip": 10.0})),
    }
    lines = noise_table.table(columns).splitlines()
    assert "| Block (% of output noise power) | tt 0 | ff_rchigh 63 |" in lines
    assert "| CSA amplifier | 70.0 | 40.0 |" in lines
    assert "| trim DAC | 25.0 | 50.0 |" in lines
    assert "| anything else | 5.0 | 10.0 |" in lines
    assert "| feedback network | 0.0 | 0.0 |" in lines
    assert "| ENC (e) | 464 | 604 |" in lines
    assert "| Output noise (uV rms) | 200.0 | 200.0 |" in lines
    assert "| xchannel.xcsa.xamp.xm1 | 70.00 | 40.00 | CSA amplifier |" in lines
    assert "| xchannel.xdac.xsource1 | 25.00 | 50.00 | trim DAC |" in lines
    assert any(line.startswith("Generated by `make noise-table` (scripts/noise_table.py) from the noise bench") for line in lines)


# FIGURES FROM TWO BENCHES

def test_dcop_and_margins_merge():
    dcop = {code: {"baseline_v": 1.0 + code} for code in CODES}
    margins = {code: {"csa_m1_margin_v": 0.1 * (code + 1)} for code in CODES}
    merged = dcop_table.merge([dcop, margins])
    assert merged[63] == {"baseline_v": 64.0, "csa_m1_margin_v": 6.4}
    assert dcop_table.merge([margins, dcop])[0] == {"csa_m1_margin_v": 0.1, "baseline_v": 1.0}


def test_figure_in_both_benches_fails():
    dcop = {code: {"baseline_v": 1.0} for code in CODES}
    with pytest.raises(DataError, match="two benches"):
        dcop_table.merge([dcop, {code: {"baseline_v": 1.1} for code in CODES}])
