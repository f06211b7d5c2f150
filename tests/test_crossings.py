import subprocess
import tomllib
from pathlib import Path

import pytest

from scripts import crossings
from scripts.crossings import Outcome, Row, RunError, parse_limit, parse_output, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def dcop(text=None, log=None, returncode=0):
    text = case("crossings_dcop.out") if text is None else text
    log = case("crossings_dcop.log") if log is None else log
    return parse_output(text, returncode, "dcop", "ff_cold", {"run.log": log})


# RUNS THAT ARE READ

def test_dcop_figures_and_row():
    outcome = dcop()
    assert len(outcome.figures) == 30
    assert list(outcome.figures)[:2] == ["v1_csa_v", "v1_shaper_v"]
    assert outcome.figures["output_gate_line_v"] == 0.747925
    assert outcome.figures["coupled_gate_offset_mv"] == -4.25455
    row = outcome.rows["output_gate_level"]
    assert (row.value, row.unit, row.least, row.most, row.status, row.schematic) == (0.747925, "V", 0.05, None, "met", True)
    assert row.limit == "at least 0.05"


def test_disc_measures_with_windows():
    outcome = parse_output(case("crossings_disc.out"), 0, "disc", "ss_hot", {"run.log": case("crossings_disc.log")})
    assert len(outcome.figures) == 29
    assert outcome.figures["idle_current"] == -3.767465e-06
    assert outcome.figures["idle_peak"] == 5.987184e-06
    assert outcome.figures["trimmed_again_quiet_peak"] == 2.051993e-05
    assert outcome.figures["offset_mv"] == -0.0229
    assert outcome.rows == {}


def test_post_figures_follow_the_deck():
    logs = {"run.log": "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n", "post.log": case("crossings_pulse_post.log")}
    outcome = parse_output(case("crossings_pulse.out"), 0, "pulse", "ss_hot", logs)
    assert outcome.figures == {"peaking_ns": 283.036, "return_pct": 0.249172, "peak_mv": 236.137}
    assert (outcome.rows["peaking"].least, outcome.rows["peaking"].most) == (150, 350)
    assert outcome.rows["peaking"].limit == "150 to 350"
    assert outcome.rows["baseline_return"].limit == "at most 1"


def test_missed_measured_and_stretch_rows():
    stretch = {"loop_printed", "loop_stretch_missed"}
    outcome = parse_output(case("crossings_loop_missed.out"), 1, "loop", "ss_hot", {"run.log": case("crossings_loop_missed.log")}, stretch)
    rows = outcome.rows
    assert [rows[name].status for name in rows] == ["met", "met", "missed", "measured", "missed"]
    assert rows["loop_tight"].value == 98.9521 and rows["loop_tight"].least == 120
    assert rows["loop_printed"].limit == "none" and rows["loop_printed"].unit == ""
    assert rows["loop_stretch_missed"].most == 10 and rows["loop_stretch_missed"].stretch
    assert outcome.figures["csa_phase"] == -81.04788


def test_shortened_summary_is_checked_against_the_log():
    outcome = parse_output(case("crossings_shortened.out"), 0, "dcop", "tt", {"run.log": case("crossings_shortened.log")})
    assert len(outcome.figures) == 31
    assert outcome.figures["level30_v"] == pytest.approx(55.8)


# RUNS THAT MUST FAIL

def test_failed_run():
    with pytest.raises(RunError, match="no such command"):
        parse_output(case("crossings_fault.out"), 1, "loop", "tt", {"run.log": ""})


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "printed nothing"),
    (lambda text: text.rsplit("\n", 2)[0], "unparsed last line"),
    (lambda text: text.replace("row output_gate_level", "note: something\nrow output_gate_level"), "unparsed line"),
    (lambda text: text.replace("dcop ff_cold:", "dcop ss_hot:"), "unparsed first line"),
    (lambda text: text.replace("lvl_v=1.4381", "lvl_v=none"), "signoff shows none"),
    (lambda text: text.replace("lvl_v=1.4381", "lvl_v=1.4382"), "signoff shows 1.4382"),
    (lambda text: text.replace("at ff_cold\n", "at ff\n"), "judged at ff"),
    (lambda text: text.replace("met on the schematic: 0.747925", "missed on the schematic: 0.747925"), "missed with 0.747925"),
    (lambda text: text.replace("0.747925 V (at least 0.05)", "0.747925 V (at most 0.05)"), "met with 0.747925"),
    (lambda text: text.replace("(at least 0.05)", "(at least 0.05 or so)"), "unparsed limit"),
    (lambda text: text.replace("met on the schematic", "not measured"), "not measured"),
    (lambda text: text.replace("\nNot a", "\n" + text.splitlines()[1] + "\nNot a"), "printed twice"),
])
def test_garbled_output(change, message):
    with pytest.raises(RunError, match=message):
        dcop(change(case("crossings_dcop.out")))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("lvl_v = 1.43806", "lvl_v = 1.43906"), "1.4391 in the logs"),
    (lambda text: text.replace("lvl_v = 1.43806\n", ""), "the logs print"),
    (lambda text: text.replace("lvl_v = 1.43806", "lvl_v = nan"), "not a finite number"),
    (lambda text: text + "lvl_v = 1.5\n", "different values"),
    (lambda text: text + "extra_v = 1.5\n", "the logs print"),
])
def test_garbled_log(change, message):
    with pytest.raises(RunError, match=message):
        dcop(log=change(case("crossings_dcop.log")))


def test_repeated_equal_value_is_one_figure():
    assert dcop(log=case("crossings_dcop.log") + "lvl_v = 1.43806\n").figures["lvl_v"] == 1.43806


def test_missing_run_log():
    with pytest.raises(RunError, match="no run.log"):
        parse_output(case("crossings_dcop.out"), 0, "dcop", "ff_cold", {})


def test_exit_code_must_fit_the_verdicts():
    logs = {"run.log": case("crossings_loop_missed.log")}
    with pytest.raises(RunError, match="exited with 0, expected 1"):
        parse_output(case("crossings_loop_missed.out"), 0, "loop", "ss_hot", logs, {"loop_printed", "loop_stretch_missed"})
    with pytest.raises(RunError, match="exited with 1, expected 0"):
        dcop(returncode=1)
    with pytest.raises(RunError, match="exited with 2"):
        dcop(returncode=2)

    # A missed stretch row leaves the exit code at 0 only if it is a stretch row
    text = case("crossings_loop_missed.out").replace("row loop_tight, missed on the schematic: 98.9521 deg (at least 120) at ss_hot\n", "")
    outcome = parse_output(text, 0, "loop", "ss_hot", logs, {"loop_printed", "loop_stretch_missed"})
    assert not outcome.rows["loop_stretch_missed"].met
    with pytest.raises(RunError, match="exited with 0, expected 1"):
        parse_output(text, 0, "loop", "ss_hot", logs, {"loop_printed"})


@pytest.mark.parametrize("text, bars", [
    ("at least 150, at most 350", (150, 350)),
    ("at least -0.5", (-0.5, None)),
    ("at most 1", (None, 1)),
    ("no limit", (None, None)),
])
def test_limits(text, bars):
    assert parse_limit(text, "row") == bars


@pytest.mark.parametrize("text", ["at most 350, at least 150", "at least 1, at least 2", "below 3", "at most x", ""])
def test_garbled_limits(text):
    with pytest.raises(RunError):
        parse_limit(text, "row")


# TABLE

NAMES = [crossing.name for crossing in crossings.CROSSINGS]
BENCHES = (("loop", "CSA and shaper loops"),)


def outcomes(margins, figures=None):
    found = {}
    for name, margin in zip(NAMES, margins):
        row = Row("csa_phase_margin", margin, "deg", 60, None, "met" if margin >= 60 else "missed", True)
        found["loop", name] = Outcome(figures or {"csa_pm_deg": margin, "csa_phase": margin - 180}, {row.name: row})
    return found


@pytest.mark.parametrize("margins, missed", [((45.0, 98.0, 99.0), NAMES[0]), ((98.0, 99.0, 45.0), NAMES[2])])
def test_table_marks_the_missed_crossing(margins, missed):
    text = table(outcomes(margins), benches=BENCHES)
    cells = [f"{margin:.5g} " + ("missed" if name == missed else "met") for name, margin in zip(NAMES, margins)]
    assert f"| csa_phase_margin | loop | at least 60 | deg | {' | '.join(cells)} |" in text
    assert f"We miss 1 of 3 verdicts.\n\n- csa_phase_margin at {missed} is 45 deg, against at least 60\n" in text
    assert f"| csa_phase | {margins[0] - 180:.5g} | {margins[1] - 180:.5g} | {margins[2] - 180:.5g} |" in text
    assert "Generated by `make crossings` (scripts/crossings.py)" in text
    assert "Every row was judged on the schematic, as signoff calls" in text


def test_table_all_met():
    assert "Every row is met at every crossing." in table(outcomes((98.0, 99.0, 97.0)), benches=BENCHES)


def test_table_needs_the_same_figures_and_limits():
    found = outcomes((98.0, 99.0, 97.0))
    found["loop", NAMES[1]] = Outcome({"csa_pm_deg": 99.0}, found["loop", NAMES[1]].rows)
    with pytest.raises(RunError, match="figures at"):
        table(found, benches=BENCHES)

    found = outcomes((98.0, 99.0, 97.0))
    row = Row("csa_phase_margin", 97.0, "deg", 45, None, "met", True)
    found["loop", NAMES[2]] = Outcome(found["loop", NAMES[2]].figures, {row.name: row})
    with pytest.raises(RunError, match="another limit"):
        table(found, benches=BENCHES)

    found = {key: Outcome(outcome.figures, {}) for key, outcome in outcomes((98.0, 99.0, 97.0)).items()}
    with pytest.raises(RunError, match="no bench printed a row verdict"):
        table(found, benches=BENCHES)


# CONFIGURATION

def test_crossings_are_the_three_that_the_corners_leave_out():
    settings = tomllib.loads(crossings.configuration())
    added = {corner["name"]: corner for corner in settings["corner"]}
    assert added["ff_cold"] == {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": 0}
    assert added["ss_hot"] == {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 70}
    assert added["ff_low_supply_rclow"] == {"name": "ff_low_supply_rclow", "process": "ff", "vdd": 1.62, "temp": 70, "res": "low", "cap": "low"}
    assert settings["include"] == "signoff/cedra.limits.toml"
    assert {bench for bench, _ in crossings.BENCHES} <= {bench["name"] for bench in settings["bench"]}


def test_signoff_accepts_the_configuration(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(crossings.configuration())
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_coded_figure_spread():
    from scripts.crossings import Spread, parse_logs

    text = "margin_v_code0 = 0.2\nmargin_v = 0.2\nmargin_v_code63 = 0.05\nmargin_v = 0.05\n"
    figures = parse_logs([text], "tt")
    assert figures["margin_v"] == Spread(0.05, 0.2)
    assert f"{figures['margin_v']:.5g}" == "0.05..0.2"
    with pytest.raises(RunError, match="no coded copies"):
        parse_logs(["margin_v = 0.2\nmargin_v = 0.05\nmargin_v_code0 = 0.2\n"], "tt")


# ROWS JUDGED AT SEVERAL CODES

def spread(suffix, status="met"):
    text = case("crossings_dcop.out").replace("at ff_cold\n", f"at ff_cold; {suffix}\n", 1)
    return dcop(text.replace("met on the schematic: 0.747925", f"{status} on the schematic: 0.747925"))


def test_row_with_a_spread():
    row = spread("3 values from 0.74793 to 0.81").rows["output_gate_level"]
    assert (row.value, row.least, row.status) == (0.747925, 0.05, "met")


@pytest.mark.parametrize("suffix, status, message", [
    ("3 values from 0.6 to 0.74793", "met", "not the end of its spread"),
    ("3 values from 0.81 to 0.74793", "met", "unparsed spread"),
    ("1 values from 0.74793 to 0.74793", "met", "unparsed spread"),
    ("3 values from 0.74793 to 0.81, 1 outside", "met", "met with 1 values outside"),
    ("3 values from 0.74793 to 0.81", "missed", "missed with 0.747925"),
    ("3 values from 0.74793 to 0.81 or so", "met", "unparsed verdict"),
])
def test_garbled_spread(suffix, status, message):
    with pytest.raises(RunError, match=message):
        spread(suffix, status)
