"""Trim search arithmetic"""

import subprocess
from pathlib import Path

import pytest

from napvfc.errors import MeasurementError
from napvfc.trim_bench import (best_code, carry_step, check_code, interpolate, neighbours,
                                next_step)

ROOT = Path(__file__).resolve().parent.parent


def test_codes_inside_the_range_pass():
    print("checking the range of trim codes")
    assert [check_code(code) for code in (0, 57, 64, 127)] == [0, 57, 64, 127]


@pytest.mark.parametrize("code", [-1, 128, 3.5])
def test_code_outside_range_fails(code):
    with pytest.raises(MeasurementError, match="outside 0 to 127"):
        check_code(code)


def test_interpolation_is_linear_in_period():
    # Periods of 1.8 us at code 0 and 3.3 us at code 127
    ends = {0: 1 / 1.8e-6, 127: 1 / 3.3e-6}
    assert interpolate(ends, 1 / 2.5e-6) == pytest.approx(127 * 0.7 / 1.5)
    assert interpolate(ends, 1 / 1.8e-6) == pytest.approx(0)
    assert interpolate(ends, 1 / 3.3e-6) == pytest.approx(127)


def test_interpolation_takes_the_segment_of_the_target():
    # A bent line: 2.60 us at 63 and 2.65 us at 64
    runs = {0: 1 / 1.8e-6, 63: 1 / 2.60e-6, 64: 1 / 2.65e-6, 127: 1 / 3.3e-6}
    assert interpolate(runs, 1 / 2.2e-6) == pytest.approx(63 * 0.4 / 0.8)
    assert interpolate(runs, 1 / 2.625e-6) == pytest.approx(63.5)
    assert interpolate(runs, 1 / 3.0e-6) == pytest.approx(64 + 63 * 0.35 / 0.65)


def test_interpolation_past_the_ends_leaves_the_range():
    runs = {0: 1 / 1.8e-6, 63: 1 / 2.60e-6, 64: 1 / 2.65e-6, 127: 1 / 3.3e-6}
    assert interpolate(runs, 1 / 1.7e-6) < 0
    assert interpolate(runs, 1 / 3.4e-6) > 127


def test_interpolation_with_swapped_ends_fails():
    with pytest.raises(MeasurementError, match="not longer"):
        interpolate({0: 1 / 3.3e-6, 127: 1 / 1.8e-6}, 1 / 2.5e-6)
    with pytest.raises(MeasurementError, match="not longer"):
        interpolate({0: 1 / 1.8e-6, 63: 1 / 2.7e-6, 64: 1 / 2.65e-6, 127: 1 / 3.3e-6}, 1 / 2.2e-6)


def test_interpolation_of_one_code_fails():
    with pytest.raises(MeasurementError, match="two codes"):
        interpolate({64: 385e3})


def test_neighbours_take_the_other_side():
    assert neighbours(57.3) == [57, 58]
    assert neighbours(57.7) == [58, 57]
    assert neighbours(0.2) == [0, 1]
    assert neighbours(126.9) == [127, 126]


@pytest.mark.parametrize("estimate", [-0.6, 127.6, 300.0])
def test_unreachable_target_fails(estimate):
    with pytest.raises(MeasurementError, match="cannot reach"):
        neighbours(estimate)


def test_best_code_in_both_orders():
    assert best_code({57: 400.5e3, 58: 398.9e3}) == 57
    assert best_code({58: 398.9e3, 57: 400.5e3}) == 57
    assert best_code({57: 401.3e3, 58: 399.6e3}) == 58
    assert best_code({58: 399.6e3, 57: 401.3e3}) == 58


def test_best_code_of_nothing_fails():
    with pytest.raises(MeasurementError):
        best_code({})


def test_carry_step_sign():
    # The frequency falls as the code rises, so a healthy carry is positive
    assert carry_step({63: 390.0e3, 64: 387.0e3}) == pytest.approx(3 / 387 * 100)
    assert carry_step({63: 387.0e3, 64: 390.0e3}) == pytest.approx(-3 / 390 * 100)


def test_walk_stops_once_bracketed():
    assert next_step({57: 400.6e3, 58: 399.1e3}) is None
    assert next_step({58: 399.1e3, 57: 400.6e3}) is None


def test_walk_follows_a_bent_line():
    # Both codes above the target: the next code up
    assert next_step({57: 402.9e3, 58: 401.2e3}) == 59
    # Both below: the next code down
    assert next_step({57: 398.9e3, 58: 397.2e3}) == 56


def test_walk_stops_at_the_ends():
    assert next_step({126: 401.5e3, 127: 400.7e3}) is None
    assert next_step({0: 398.0e3, 1: 396.6e3}) is None


@pytest.mark.parametrize("code", [0, 57, 64, 127])
def test_deck_pins_carry_the_code_with_the_msb_inverted(tmp_path, code):
    # Evaluate the deck's own pin expressions in ngspice, with vdd_core at 1 V
    deck = (ROOT / "bench" / "trim.spice").read_text().splitlines()
    levels = [line for line in deck if line.startswith(".csparam level")]
    assert len(levels) == 7
    lines = ["* pins", f".param code={code} vdd_core=1", *levels, "V1 a 0 1", "R1 a 0 1",
             ".control", "echo pins " + " ".join(f"$&level{bit}" for bit in range(7)), ".endc", ".end"]
    (tmp_path / "pins.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "pins.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    printed = [line for line in result.stdout.splitlines() if line.startswith("pins ")]
    assert len(printed) == 1, result.stdout + result.stderr
    pins = [round(float(value)) for value in printed[0].split()[1:]]
    assert pins == [(code ^ 64) >> bit & 1 for bit in range(7)]
