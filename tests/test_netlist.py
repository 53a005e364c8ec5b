"""Typed-out netlists"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "netlist" / "vfc_cdc_array.py"
ARRAY = ROOT / "netlist" / "vfc_cdc_array.spice"
UNIT = re.compile(r"^XCU(\d)_\d+ vc b(\d) cap_cmim w=(\S+) l=(\S+)$", re.MULTILINE)


def typed_out():
    result = subprocess.run([sys.executable, str(GENERATOR), "--stdout"],
                            capture_output=True, text=True, check=True)
    return result.stdout


def test_committed_array_is_the_generators():
    print("comparing netlist/vfc_cdc_array.spice with its generator")
    assert ARRAY.read_text() == typed_out()


def test_each_bit_holds_its_weight_in_units():
    units = UNIT.findall(typed_out())
    counts = {}
    for name_bit, net_bit, width, length in units:
        assert name_bit == net_bit
        assert (width, length) == ("5.4u", "5.4u")
        counts[int(net_bit)] = counts.get(int(net_bit), 0) + 1
    assert counts == {bit: 2 ** bit for bit in range(7)}


def test_fixed_part_is_four_plates_on_vss():
    plates = re.findall(r"^XCF\d vc vss cap_cmim w=(\S+) l=(\S+)$", typed_out(), re.MULTILINE)
    assert len(plates) == 4
    assert len(set(plates)) == 1
