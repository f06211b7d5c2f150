import re
from pathlib import Path

from scripts import dac_netlist

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "cells" / "cedra_dac.spice").read_text() == dac_netlist.netlist()


def test_each_bit_has_twice_the_units_of_the_one_below():
    counts = {}
    for line in dac_netlist.netlist().splitlines():
        match = re.match(r"^Xsink(\d)_\d+ ", line)
        if match:
            bit = int(match.group(1))
            counts[bit] = counts.get(bit, 0) + 1
    assert counts == {bit: 3 << bit for bit in range(6)}
