from pathlib import Path

import pytest

from scripts import swap_run
from scripts.swap_run import RD, RI, Row, SwapError, chain_values, channel_settings, required, resistor_parameters, rewired, swapped

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def lines_of(text, subcircuit):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {subcircuit} ")))
    end = lines.index(f".ends {subcircuit}")
    return lines[start + 1:end]


# NETLIST EDITING

def test_swap_replaces_both_halves_at_the_first_place():
    text = swapped(case("swap_network.spice"), "cedra_shnet", RD.devices, ["Nrd x s vss rd_swap"], RD.ends)
    body = lines_of(text, "cedra_shnet")
    assert [line.split()[0] for line in body] == ["XCd1", "Nrd", "XCc1", "XMri1", "XMri2", "Cw2"]


def test_swap_takes_the_continuation_line_along():
    text = swapped(case("swap_network.spice"), "cedra_shnet", RD.devices, ["Nrd x s vss rd_swap"], RD.ends)
    assert "ad=0.99 as=0.99 pd=7.44 ps=7.44" not in "\n".join(lines_of(text, "cedra_shnet"))
    assert not any(line.startswith("+") for line in lines_of(text, "cedra_shnet"))


def test_swap_leaves_other_subcircuits_alone():
    original = case("swap_network.spice")
    text = swapped(original, "cedra_shnet", RD.devices, ["Nrd x s vss rd_swap"], RD.ends)
    assert lines_of(text, "cedra_other") == lines_of(original, "cedra_other")


def test_swap_adds_every_replacement_line():
    replacement = ["Ncsa in out vss csa_swap", "Cfeedthrough in out 4.4e-16"]
    text = "* level\n.subckt cedra_csa in out bp vdd vss\nXamp in out bp vdd vss cedra_amp\nXfb in out vdd vss cedra_fb\n.ends\n"
    result = swapped(text, "cedra_csa", ("Xamp",), replacement, ("in", "out"))
    assert result.splitlines()[2:5] == replacement + ["Xfb in out vdd vss cedra_fb"]


def test_swap_refuses_a_missing_device():
    with pytest.raises(SwapError, match="XMrd3"):
        swapped(case("swap_network.spice"), "cedra_shnet", ("XMrd1", "XMrd3"), ["Nrd x s vss rd_swap"], RD.ends)


def test_swap_refuses_a_missing_subcircuit():
    with pytest.raises(SwapError, match="cedra_shaper"):
        swapped(case("swap_network.spice"), "cedra_shaper", ("Xamp",), ["Nshaper s sh vss shaper_swap"], ("s", "sh"))


def test_swap_refuses_a_device_off_its_ends():
    with pytest.raises(SwapError, match="XMri1"):
        swapped(case("swap_network.spice"), "cedra_shnet", ("XMrd1", "XMri1"), ["Nrd x s vss rd_swap"], RD.ends)


def test_rewiring_points_each_include_at_its_copy():
    text = ".include cedra_csa.spice\n.include cedra_shaper.spice\n.subckt cedra_channel in\n.ends\n"
    result = rewired(text, {"cedra_csa.spice": Path("/run/cedra_csa.spice")}, "channel")
    assert result.splitlines()[:2] == ['.include "/run/cedra_csa.spice"', ".include cedra_shaper.spice"]


def test_rewiring_refuses_a_missing_include():
    with pytest.raises(SwapError, match="benches/channel.inc"):
        rewired(".include benches/sources.inc\n", {"benches/channel.inc": Path("/run/channel.inc")}, "channel.sp")


# CHAIN PARAMETERS

def test_chain_reading_joins_continuation_lines():
    values = chain_values(case("swap_chain.inc"))
    assert values["csa_gm"] == 0.00039117287
    assert values["rd_g4"] == -4.79583702e-05
    assert values["ri_c"] == 3.38345458e-14
    assert len(values) == 27


def test_chain_reading_refuses_a_second_card():
    with pytest.raises(SwapError, match="single"):
        chain_values(case("swap_chain.inc") + ".model chain cedra_chain rd_g1=1\n")


def test_chain_reading_refuses_a_word_that_is_no_parameter():
    with pytest.raises(SwapError, match="key=value"):
        chain_values(".model chain cedra_chain rd_g1=1 stray\n")


def test_missing_keys_are_named():
    values = chain_values(case("swap_chain.inc"))
    with pytest.raises(SwapError) as error:
        required(values, RI.keys(), "chain.inc")
    assert "ri_level2, ri_charge_lift2" in str(error.value)
    assert "ri_charge_s5" in str(error.value)
    assert "ri_g1" not in str(error.value)


def test_resistor_takes_its_ends_and_level_reference():
    parameters = resistor_parameters(chain_values(case("swap_chain.inc")), RD, 1.6e-13, 0.0)
    assert parameters["level_ref"] == 1.222841
    assert parameters["delay"] == 5.20682357e-09
    assert (parameters["charge_a2"], parameters["charge_b5"]) == (1.5e-13, 4e-13)
    assert (parameters["ca"], parameters["cb"]) == (1.6e-13, 0.0)


def test_resistor_without_charge_terms():
    parameters = resistor_parameters(chain_values(case("swap_chain.inc")), RD, 0.0, 0.0, charges=False)
    assert all(parameters[f"charge_{side}{order}"] == 0 for side in "ab" for order in range(2, 6))
    assert parameters["g3"] == 4.17783264e-05


def test_span_comes_along_when_the_chain_holds_it():
    values = chain_values(case("swap_chain.inc"))
    assert "span" not in resistor_parameters(values, RD, 0.0, 0.0)
    assert resistor_parameters({**values, "rd_span": 0.35}, RD, 0.0, 0.0)["span"] == 0.35


def test_ri_has_no_delay():
    assert "ri_delay" not in RI.keys()
    assert "ri_charge_lift3" in RI.keys()


def test_negative_end_capacitance_goes_beside_the_element():
    lines = swap_run.resistor_lines(RD, (1.6e-13, -6.3e-15))
    assert lines == ["Nrd x s vss rd_swap", "Crd_s s vss -6.3e-15"]


# BENCH DECK AND TABLE

def test_channel_settings_are_the_bench_deck_at_mid_code():
    settings = channel_settings(case("swap_channel_code32.sp"), "model_channel_code32.sp")
    assert settings["charge"] == 5e-14
    assert settings["bit5"] == 1


def test_channel_settings_refuse_another_code():
    with pytest.raises(SwapError, match="code 33"):
        channel_settings(case("swap_channel_code32.sp").replace(".param bit0 = 0", ".param bit0 = 1"), "deck")


def test_row_is_within_only_under_both_limits():
    assert Row("Rd", -0.49, 4.9).within
    assert not Row("Rd", -0.51, 1.0).within
    assert not Row("Rd", 0.1, -5.2).within
