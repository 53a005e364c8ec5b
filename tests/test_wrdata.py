"""wrdata reader tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from napvfc.errors import MeasurementError
from napvfc.wrdata import column_key, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"

# Copied from a file that ngspice 45 wrote, trailing blanks included
NGSPICE_TEXT = (
    " time            v(fout)         v(rst_n)        i(vdd)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.20000000e-03 \n"
    " 1.00000000e-10  1.20000000e-02  0.00000000e+00 -1.18800000e-03 \n"
    " 2.00000000e-10  2.40000000e-02  0.00000000e+00 -1.17600000e-03 \n"
)


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    table = read_wrdata(write(tmp_path, NGSPICE_TEXT), ["i(vdd)", "v(fout)"])
    assert list(table) == ["time", "i(vdd)", "v(fout)"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-10, 2e-10])
    np.testing.assert_array_equal(table["v(fout)"], [0.0, 0.012, 0.024])
    np.testing.assert_array_equal(table["i(vdd)"], [-1.2e-3, -1.188e-3, -1.176e-3])


@pytest.mark.parametrize("spelling, key", [
    ("v(fout)", "v(fout)"), ("V(FOUT)", "v(fout)"), ("fout", "v(fout)"),
    ("i(vdd)", "i(vdd)"), ("I(VDD)", "i(vdd)"), ("vdd#branch", "i(vdd)"), ("time", "time"),
])
def test_column_spellings(spelling, key):
    assert column_key(spelling) == key


def test_skips_leading_comment(tmp_path):
    table = read_wrdata(write(tmp_path, "# made by hand\n" + NGSPICE_TEXT), ["v(rst_n)"])
    assert table["v(rst_n)"].size == 3


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n \n", "empty"),
    (NGSPICE_TEXT.splitlines(keepends=True)[0], "data rows"),
    (NGSPICE_TEXT.replace("1.20000000e-02", "1.2000O000e-02"), "unreadable"),
    (NGSPICE_TEXT.replace("1.20000000e-02", "nan"), "not finite"),
    (NGSPICE_TEXT.replace("1.20000000e-02", "-inf"), "not finite"),
    (NGSPICE_TEXT.replace("-1.18800000e-03", ""), "unreadable"),
    (NGSPICE_TEXT.replace("i(vdd)", "i(vss)"), r"no column i\(vdd\)"),
    (NGSPICE_TEXT.replace("v(rst_n)", "time"), "appears twice"),
    (NGSPICE_TEXT.replace(" time ", " v(in) "), "not time"),
    (NGSPICE_TEXT.replace("2.00000000e-10", "0.50000000e-10"), "backwards"),
])
def test_bad_file_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path, text), ["v(fout)", "i(vdd)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "fullscale.txt", ["v(fout)"])


def test_reads_what_ngspice_writes(tmp_path):
    deck = tmp_path / "deck.spice"
    shutil.copy(CASES / "wrdata_format.spice", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)

    # Check wrdata writes the name as given, with no extension added
    header = (tmp_path / "spellings.txt").read_text().splitlines()[0].split()
    assert header == ["time", "fout", "v(RST_N)", "vdd#branch"]

    table = read_wrdata(tmp_path / "spellings.txt", ["v(fout)", "v(rst_n)", "i(vdd)"])
    reference = read_wrdata(tmp_path / "fullscale.txt", ["v(fout)", "v(rst_n)", "i(vdd)"])
    for name in table:
        np.testing.assert_array_equal(table[name], reference[name])

    # Check the supply current reads negative while it delivers
    assert reference["i(vdd)"].max() <= 0 < -reference["i(vdd)"].min()
    assert np.all(np.diff(reference["time"]) > 0)
