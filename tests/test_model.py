"""Converter model tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from napvfc import decks, model, model_bench
from napvfc.errors import MeasurementError
from tests.stubs import stub_files

ROOT = Path(__file__).resolve().parent.parent

PF = 1e-12
FF = 1e-15
NS = 1e-9
UA = 1e-6
US = 1e-6

# Forced currents of the block runs
FORCED = np.array([0.8, 1.6, 3.2, 6.4, 12]) * UA

# Loop delays of bench vwc_delay at 8 uA, typical, extracted vfc_cdc (ns)
TD_TOP = 9.0
TD_BOTTOM = 8.5


def ideal_vtoi():
    return model.VtoI(gain=1.0, offset=0.0, r0_coefficients=np.array([100e3]))


def unit_mirror():
    return model.Mirror(np.array([1.0]), np.array([1.0]))


def constant(value):
    return model.Intercept(value, 0.0)


def flat_trim(ceff, unit=44 * FF):
    """A trim line through ceff at the reference code."""
    return model.Trim(ceff - model.REFERENCE_CODE * unit, unit)


def converter_of(reversal, trim=None):
    return model.Converter(ideal_vtoi(), unit_mirror(), reversal, trim or flat_trim(reversal.ceff))


# Equations

def test_resistor_current_known_answer():
    assert model.resistor_current(0.5, 0.99, 0.002, 100e3) == pytest.approx(4.9302e-6, rel=1e-9)


def test_resistor_current_offset_sign():
    above = model.resistor_current(0.1, 1.0, 0.005, 100e3)
    below = model.resistor_current(0.1, 1.0, -0.005, 100e3)
    assert above == pytest.approx(0.95e-6, rel=1e-9)
    assert below == pytest.approx(1.05e-6, rel=1e-9)


def test_mirror_currents_known_answer():
    assert model.charge_current(8 * UA, 0.995) == pytest.approx(7.96 * UA, rel=1e-12)
    assert model.discharge_current(8 * UA, 1.005) == pytest.approx(8.04 * UA, rel=1e-12)


def test_period_known_answer():
    t = model.period(10 * PF, 1.0, 8 * UA, 4 * UA, 20 * NS, 10 * NS)
    assert t == pytest.approx(3.78 * US, rel=1e-12)


def test_period_takes_each_current_once():
    # A factor of 2 on either ramp moves the period by far more than the tolerance
    base = model.period(10 * PF, 1.0, 8 * UA, 8 * UA, 0, 0)
    assert base == pytest.approx(2.5 * US, rel=1e-12)
    assert model.period(10 * PF, 1.0, 8 * UA, 4 * UA, 0, 0) == pytest.approx(3.75 * US, rel=1e-12)


def test_frequency_is_inverse_period():
    f = model.frequency(10 * PF, 1.0, 8 * UA, 8 * UA, 18 * NS, 17 * NS)
    assert f == pytest.approx(1 / (2.535 * US), rel=1e-12)


def test_period_jitter_known_answer():
    # 100 uV on a 0.1 V/us ramp is 1 ns a crossing; the inner crossing counts twice
    for edge in ("rising", "falling"):
        jitter = model.period_jitter(100e-6, 100e-6, 10 * PF, 1 * UA, 1 * UA, edge)
        assert jitter == pytest.approx(np.sqrt(6) * NS, rel=1e-9)


def test_period_jitter_names_the_inner_crossing():
    # A rising-to-rising period holds the top crossing, a falling-to-falling one
    # the bottom crossing; ramps of 10 us/V up and 2.5 us/V down
    top_only = {edge: model.period_jitter(100e-6, 0.0, 10 * PF, 1 * UA, 4 * UA, edge)
                for edge in ("rising", "falling")}
    bottom_only = {edge: model.period_jitter(0.0, 100e-6, 10 * PF, 1 * UA, 4 * UA, edge)
                   for edge in ("rising", "falling")}
    assert top_only["rising"] == pytest.approx(1.25 * NS, rel=1e-9)
    assert top_only["falling"] == pytest.approx(np.sqrt(1.0625) * NS, rel=1e-9)
    assert bottom_only["rising"] == pytest.approx(np.sqrt(1.0625) * NS, rel=1e-9)
    assert bottom_only["falling"] == pytest.approx(1.25 * NS, rel=1e-9)


def test_period_jitter_refuses_an_unknown_edge():
    with pytest.raises(ValueError):
        model.period_jitter(100e-6, 100e-6, 10 * PF, 1 * UA, 1 * UA, "both")


def ramp_oscillator(noise_top, noise_bottom, ceff, ic, id_, count, seed):
    """Periods of an ideal ramp oscillator whose every crossing is noisy.

    Each ramp starts where the previous crossing left C0, so a crossing's noise
    lengthens one ramp and shortens the next.
    """
    generator = np.random.default_rng(seed)
    top = 2.0 + noise_top * generator.standard_normal(count + 1)
    bottom = 1.0 + noise_bottom * generator.standard_normal(count + 2)
    up = (top - bottom[:-1]) * ceff / ic
    down = (top - bottom[1:]) * ceff / id_
    rising = up[:-1] + down[:-1]
    falling = down[:-1] + up[1:]
    return rising, falling


def test_period_jitter_matches_a_monte_carlo():
    # Comparator noise and Ceff at tt, 0.1 V input
    noise_top, noise_bottom, ceff, current = 139e-6, 248e-6, 10.155 * PF, 0.99 * UA
    rising, falling = ramp_oscillator(noise_top, noise_bottom, ceff, current, current,
                                      200_000, seed=7)
    expected = {edge: model.period_jitter(noise_top, noise_bottom, ceff, current, current, edge)
                for edge in ("rising", "falling")}
    print(f"rising {np.std(rising) / NS:.3f} ns against {expected['rising'] / NS:.3f} ns, "
          f"falling {np.std(falling) / NS:.3f} ns against {expected['falling'] / NS:.3f} ns")
    assert np.std(rising) == pytest.approx(expected["rising"], rel=0.015)
    assert np.std(falling) == pytest.approx(expected["falling"], rel=0.015)
    assert expected["rising"] == pytest.approx(4.59 * NS, rel=0.01)

    # Independent crossings would read about 1.6 times low
    independent = np.hypot(noise_top, noise_bottom) * ceff / current
    assert np.std(rising) / independent > 1.5


# Fits

def test_fit_vtoi_known_answer():
    vin = np.linspace(0.1, 0.8, 8)
    sense = 0.999 * (vin - 0.002)
    isink = sense / (100e3 * (1 + 0.01 * sense))
    vtoi = model.fit_vtoi(vin, sense, isink)
    assert vtoi.gain == pytest.approx(0.999, rel=1e-9)
    assert vtoi.offset == pytest.approx(0.002, rel=1e-6)
    assert vtoi.r0(0.5) == pytest.approx(100.5e3, rel=1e-9)
    assert vtoi.current(0.8) == pytest.approx(isink[-1], rel=1e-9)


def test_fit_vtoi_offset_sign():
    vin = np.linspace(0.1, 0.8, 8)
    for offset in (0.003, -0.003):
        sense = vin - offset
        vtoi = model.fit_vtoi(vin, sense, sense / 100e3)
        assert vtoi.offset == pytest.approx(offset, rel=1e-6)


def test_fit_mirror_known_answer():
    # Kd falls by 0.3% for each doubling of the current, with some bend
    current = FORCED
    doublings = np.log2(current / UA)
    kc = 1.002 - 1e-4 * doublings
    kd = 1.012 - 3e-3 * doublings + 1e-4 * doublings ** 2
    mirror = model.fit_mirror(current, kc * current, kd * current)
    assert mirror.kc(8 * UA) == pytest.approx(1.0017, rel=1e-9)
    assert mirror.kd(8 * UA) == pytest.approx(1.0039, rel=1e-9)
    assert mirror.kd(2 * UA) == pytest.approx(1.0091, rel=1e-9)


def test_fit_mirror_keeps_charge_and_discharge_apart():
    current = FORCED
    mirror = model.fit_mirror(current, 0.9 * current, 1.1 * current)
    assert mirror.kc(5 * UA) == pytest.approx(0.9, rel=1e-9)
    assert mirror.kd(5 * UA) == pytest.approx(1.1, rel=1e-9)


def half_periods(ceff, a_up, a_down, currents, kc=1.0, kd=1.0):
    """Half periods with intercepts given as (a0, a1) or (a0, a1, a2) of a0 + a1 / sqrt(I) + a2 ln(I / 1 uA)."""
    t_up = ceff * model.DELTA_V / (kc * currents) + model.intercept(*a_up[:2], currents, *a_up[2:])
    t_down = ceff * model.DELTA_V / (kd * currents) + model.intercept(*a_down[:2], currents, *a_down[2:])
    return t_up, t_down


def fit(currents, t_up, t_down, kc=1.0, kd=1.0):
    return model.fit_reversal(currents, kc * currents, t_up, kd * currents, t_down)


def test_intercept_known_answer():
    assert model.intercept(10 * NS, 4e-12, 4 * UA) == pytest.approx(12 * NS, rel=1e-12)
    assert model.Intercept(10 * NS, 4e-12)(1 * UA) == pytest.approx(14 * NS, rel=1e-12)


def test_fit_reversal_known_answer():
    t_up, t_down = half_periods(10.1 * PF, (12 * NS, 6e-12), (18 * NS, 4e-12), FORCED)
    reversal = fit(FORCED, t_up, t_down)
    assert reversal.ceff == pytest.approx(10.1 * PF, rel=1e-9)
    assert reversal.up.constant == pytest.approx(12 * NS, rel=1e-6)
    assert reversal.up.term == pytest.approx(6e-12, rel=1e-6)
    assert reversal.a_up(1 * UA) == pytest.approx(18 * NS, rel=1e-6)
    assert reversal.a_down(4 * UA) == pytest.approx(20 * NS, rel=1e-6)
    assert reversal.residual == pytest.approx(0.0, abs=1e-13)


def test_fit_reversal_keeps_edges_apart():
    t_up, t_down = half_periods(10 * PF, (5 * NS, 0.0), (30 * NS, 2e-12), FORCED)
    reversal = fit(FORCED, t_up, t_down)
    assert reversal.up.constant == pytest.approx(5 * NS, rel=1e-6)
    assert reversal.up.term == pytest.approx(0.0, abs=1e-16)
    assert reversal.down.constant == pytest.approx(30 * NS, rel=1e-6)
    assert reversal.down.term == pytest.approx(2e-12, rel=1e-6)


def test_fit_reversal_uses_each_ramp_current():
    # Kc and Kd of 0.98 and 1.02 against a fit on the forced current alone
    t_up, t_down = half_periods(10 * PF, (15 * NS, 0.0), (15 * NS, 0.0), FORCED, 0.98, 1.02)
    reversal = fit(FORCED, t_up, t_down, 0.98, 1.02)
    assert reversal.ceff == pytest.approx(10 * PF, rel=1e-9)
    assert reversal.residual < 1e-13


def test_fit_reversal_residual_of_one_bad_point():
    t_up, t_down = half_periods(10 * PF, (15 * NS, 3e-12), (15 * NS, 3e-12), FORCED)
    for index in (0, 4):
        moved = t_down.copy()
        moved[index] += 8 * NS
        reversal = fit(FORCED, t_up, moved)
        # The three-term intercepts take up part of the step, the rest shows
        assert 0.5 * NS < reversal.residual < 8 * NS


def test_delay_counted_once():
    # Each intercept holds about twice the loop delay (the delay, then the ramp
    # back over the overshoot). A model that added 4 td on top would read 35 ns
    # long at 0.8 V, 1.35% low.
    t_up, t_down = half_periods(10.1 * PF, (2 * TD_TOP * NS, 0.0), (2 * TD_BOTTOM * NS, 0.0),
                                FORCED)
    reversal = fit(FORCED, t_up, t_down)
    converter = converter_of(reversal)
    expected = 1 / (2 * 10.1 * PF * model.DELTA_V / (8 * UA) + 2 * (TD_TOP + TD_BOTTOM) * NS)
    assert float(converter.frequency(0.8)) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(390.625e3, rel=1e-6)


def test_agreement_picks_worst_in_both_orders():
    assert model.agreement([101.0, 200.0], [100.0, 200.0]) == pytest.approx(1.0)
    assert model.agreement([200.0, 101.0], [200.0, 100.0]) == pytest.approx(1.0)
    assert model.agreement([99.0, 202.0], [100.0, 200.0]) == pytest.approx(1.0)
    assert model.agreement([100.0, 196.0], [100.0, 200.0]) == pytest.approx(2.0)


def test_sweep_of_a_straight_line():
    converter = converter_of(model.Reversal(10 * PF, constant(0.0), constant(0.0)))
    vin, f, linearity = model.sweep(converter)
    assert vin.size == 701
    assert vin[0] == pytest.approx(0.1) and vin[-1] == pytest.approx(0.8)
    assert f[-1] == pytest.approx(400e3, rel=1e-9)
    assert linearity == pytest.approx(0.0, abs=1e-9)


def test_sweep_of_a_delay_bends_the_line():
    reversal = model.Reversal(10 * PF, constant(20 * NS), constant(20 * NS))
    _, _, linearity = model.sweep(converter_of(reversal))
    assert 0.05 < linearity < 0.5


def test_linearity_difference_known_answer():
    vin = np.linspace(0.1, 0.8, 8)
    straight = 500e3 * vin
    bent = straight.copy()
    bent[3] += 0.004 * 400e3
    difference = model.linearity_difference(vin, bent, straight)
    assert 0.2 < difference < 0.4
    assert model.linearity_difference(vin, straight, bent) == pytest.approx(-difference)


def test_linearity_difference_refuses_garbled_points():
    vin = np.linspace(0.1, 0.8, 8)
    with pytest.raises(MeasurementError):
        model.linearity_difference(vin, 500e3 * vin, np.full(8, np.nan))
    with pytest.raises(MeasurementError):
        model.linearity_difference(vin, 500e3 * vin, 500e3 * vin[:7])


# Trim

def test_capacitance_known_answer():
    assert model.capacitance(7.3 * PF, 44 * FF, 64) == pytest.approx(10.116 * PF, rel=1e-12)


def test_fit_trim_known_answer():
    codes = np.array([0, 64, 127])
    trim = model.fit_trim(codes, 7.3 * PF + codes * 44.6 * FF)
    assert trim.fixed == pytest.approx(7.3 * PF, rel=1e-9)
    assert trim.unit == pytest.approx(44.6 * FF, rel=1e-9)
    assert trim.ceff(100) == pytest.approx(11.76 * PF, rel=1e-9)
    assert trim.deviation == pytest.approx(0.0, abs=1e-20)


def test_fit_trim_deviation_of_a_bent_line():
    codes = np.array([0, 64, 127])
    ceff = 7.3 * PF + codes * 44.6 * FF
    for index in (0, 1):
        bent = ceff.copy()
        bent[index] += 30 * FF
        trim = model.fit_trim(codes, bent)
        assert 5 * FF < trim.deviation < 30 * FF


@pytest.mark.parametrize("codes, ceff", [
    ([0, 127], [12 * PF, 7 * PF]),
    ([64, 64], [10 * PF, 10.1 * PF]),
    ([0, 127], [7 * PF, np.nan]),
    ([0, 64, 127], [7 * PF, 10 * PF]),
])
def test_fit_trim_refuses_bad_points(codes, ceff):
    with pytest.raises(MeasurementError):
        model.fit_trim(codes, ceff)


def test_code_ceff_recovers_another_code():
    # Intercepts that follow the ramp slope: at 7.4 pF and 8 uA the slope is that
    # of 10.1 pF and 10.92 uA
    reversal = model.Reversal(10.1 * PF, model.Intercept(12 * NS, 8e-12), model.Intercept(18 * NS, 6e-12))
    current, ceff = 8 * UA, 7.4 * PF
    same_slope = current * 10.1 / 7.4
    t_up = ceff / (0.99 * current) + reversal.up(same_slope)
    t_down = ceff / (1.01 * current) + reversal.down(same_slope)
    found = model.code_ceff(reversal, current, 0.99 * current, t_up, 1.01 * current, t_down)
    assert found == pytest.approx(ceff, rel=1e-9)

    # Intercepts taken at the forced current would miss it
    t_up = ceff / (0.99 * current) + reversal.up(current)
    t_down = ceff / (1.01 * current) + reversal.down(current)
    missed = model.code_ceff(reversal, current, 0.99 * current, t_up, 1.01 * current, t_down)
    assert abs(missed / ceff - 1) > 1e-4


@pytest.mark.parametrize("t_up", [np.nan, -1 * US, 1 * NS])
def test_code_ceff_refuses_bad_half_periods(t_up):
    reversal = model.Reversal(10 * PF, constant(15 * NS), constant(15 * NS))
    with pytest.raises(MeasurementError):
        model.code_ceff(reversal, 8 * UA, 8 * UA, t_up, 8 * UA, 1 * NS)


def test_converter_follows_the_code():
    reversal = model.Reversal(10 * PF, model.Intercept(0.0, 20e-12), constant(0.0))
    converter = converter_of(reversal, model.Trim(7 * PF, 50 * FF))

    # Code 64 is 10.2 pF; code 0 is 7 pF, whose ramp at 8 uA is as steep as 11.43 uA at 10 pF
    expected = 1 / (2 * 10.2 * PF / (8 * UA) + 20e-12 / np.sqrt(8 * UA * 10 / 10.2))
    assert float(converter.frequency(0.8)) == pytest.approx(expected, rel=1e-9)
    expected = 1 / (2 * 7 * PF / (8 * UA) + 20e-12 / np.sqrt(8 * UA * 10 / 7))
    assert float(converter.frequency(0.8, 0)) == pytest.approx(expected, rel=1e-9)


def test_trim_code_known_answer():
    # No intercepts: code 60 gives 10 pF and 400 kHz at 8 uA
    reversal = model.Reversal(10 * PF, constant(0.0), constant(0.0))
    converter = converter_of(reversal, model.Trim(7 * PF, 50 * FF))
    assert float(converter.frequency(0.8, 60)) == pytest.approx(400e3, rel=1e-12)
    assert model.trim_code(converter) == 60


def test_trim_code_takes_the_nearer_neighbour():
    # Codes 60 and 61 give 400.0 and 398.0 kHz
    reversal = model.Reversal(10 * PF, constant(0.0), constant(0.0))
    converter = converter_of(reversal, model.Trim(7 * PF, 50 * FF))
    assert model.trim_code(converter, target=399.2e3) == 60
    assert model.trim_code(converter, target=398.8e3) == 61


def test_trim_code_stops_at_the_ends():
    reversal = model.Reversal(10 * PF, constant(0.0), constant(0.0))
    converter = converter_of(reversal, model.Trim(7 * PF, 50 * FF))
    assert model.trim_code(converter, target=600e3) == 0
    assert model.trim_code(converter, target=300e3) == 127


def test_trim_code_refuses_a_broken_model():
    reversal = model.Reversal(10 * PF, constant(0.0), constant(0.0))
    converter = converter_of(reversal, model.Trim(7 * PF, np.nan))
    with pytest.raises(MeasurementError):
        model.trim_code(converter)


# Block runs at tt

def blocks_tt():
    path = Path(__file__).parent / "cases" / "model" / "blocks_tt.txt"
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")][1:]
    reference = np.array([[float(value) for value in row] for row in rows if row[0] == "64"])
    codes = {int(row[0]): (float(row[1]) * UA, float(row[4]) * NS, float(row[5]) * NS)
             for row in rows if row[0] != "64"}
    current, ic, id_ = reference[:, 1:4].T * UA
    t_up, t_down = reference[:, 4:6].T * NS
    return current, ic, id_, t_up, t_down, codes


def test_reversal_fit_holds_on_the_block_runs():
    current, ic, id_, t_up, t_down, _ = blocks_tt()
    mirror = model.fit_mirror(current, ic, id_)
    reversal = model.fit_reversal(current, mirror.kc(current) * current, t_up,
                                  mirror.kd(current) * current, t_down)
    print(f"Ceff {reversal.ceff / PF:.4f} pF, residual {reversal.residual / NS:.3f} ns")
    assert reversal.ceff == pytest.approx(10.067 * PF, rel=1e-3)
    assert reversal.residual < 0.5 * NS

    # Kd taken as a quadratic in I itself misses the slow ramps by several ns
    kd = np.polyval(np.polyfit(current, id_ / current, 2), current)
    bent = model.fit_reversal(current, ic, t_up, kd * current, t_down)
    assert bent.residual > model_bench.RESIDUAL_LIMIT_NS * NS


def test_trim_from_the_block_runs():
    current, ic, id_, t_up, t_down, codes = blocks_tt()
    mirror = model.fit_mirror(current, ic, id_)
    reversal = model.fit_reversal(current, mirror.kc(current) * current, t_up,
                                  mirror.kd(current) * current, t_down)
    ceff = {model.REFERENCE_CODE: reversal.ceff}
    for code, (level, code_up, code_down) in codes.items():
        ceff[code] = model.code_ceff(reversal, level, mirror.kc(level) * level, code_up,
                                     mirror.kd(level) * level, code_down)
    trim = model.fit_trim(sorted(ceff), [ceff[code] for code in sorted(ceff)])
    print(f"Ceff at codes 0 and 127: {ceff[0] / PF:.4f} and {ceff[127] / PF:.4f} pF, "
          f"Cu {trim.unit / FF:.2f} fF")
    assert ceff[0] == pytest.approx(7.237 * PF, rel=2e-3)
    assert ceff[127] == pytest.approx(12.827 * PF, rel=2e-3)
    assert trim.unit == pytest.approx(44.0 * FF, rel=0.01)

    # R0 of 101.28 kOhm puts 7.9 uA into the cell at 0.8 V
    vtoi = model.VtoI(1.0, 0.0, np.array([101.28e3]))
    converter = model.Converter(vtoi, mirror, reversal, trim)
    assert model.trim_code(converter) == 57


# Bad block output

@pytest.mark.parametrize("columns", [
    ([0.1, 0.2, np.nan], [0.1, 0.2, 0.3], [1e-6, 2e-6, 3e-6]),
    ([0.1, 0.2, 0.3], [0.1, 0.2], [1e-6, 2e-6, 3e-6]),
    ([0.1, 0.2], [0.1, 0.2], [1e-6, 2e-6]),
    ([0.1, 0.2, 0.3], [0.1, 0.2, 0.3], [1e-6, -2e-6, 3e-6]),
])
def test_fit_vtoi_refuses_bad_points(columns):
    with pytest.raises(MeasurementError):
        model.fit_vtoi(*columns)


def test_fit_reversal_refuses_three_currents():
    currents = np.array([1, 3, 9, 9]) * UA
    t_up, t_down = half_periods(10 * PF, (15 * NS, 0.0), (15 * NS, 0.0), currents)
    with pytest.raises(MeasurementError, match="four"):
        fit(currents, t_up, t_down)


@pytest.mark.parametrize("index, value", [(0, np.nan), (2, -1 * US), (4, 0.0)])
def test_fit_reversal_refuses_bad_half_periods(index, value):
    t_up, t_down = half_periods(10 * PF, (15 * NS, 0.0), (15 * NS, 0.0), FORCED)
    t_down[index] = value
    with pytest.raises(MeasurementError):
        fit(FORCED, t_up, t_down)


def test_read_figures_known_answer():
    text = "note: something\ngain = 0.9995\ncomp_n_noise_uv = 139.281\n"
    assert decks.read_figures(text) == {"gain": 0.9995, "comp_n_noise_uv": 139.281}


@pytest.mark.parametrize("text", ["sense_v_1 = abc\n", "sense_v_1 = nan\n"])
def test_read_figures_refuses_garbled(text):
    with pytest.raises(MeasurementError):
        decks.read_figures(text)


def test_residual_warning_at_the_limit():
    assert model_bench.residual_warning(0.0) is None
    assert model_bench.residual_warning(0.99) is None
    for residual in (1.01, 7.1, np.nan):
        assert "reversal fit" in model_bench.residual_warning(residual)


def test_series_refuses_a_missing_figure():
    figures = {"sense_v_1": 0.1, "sense_v_3": 0.3}
    with pytest.raises(MeasurementError, match="sense_v_2"):
        model_bench.series(figures, "sense_v", 3, "model_vtoi")


# Waveform readings

def write_wave(path, columns, corners, stop):
    """A wrdata file of piecewise-linear columns given by their corners."""
    grid = sorted({0.0, stop, *(t for points in corners.values() for t, _ in points)})
    grid = np.array(grid)
    lines = ["time " + " ".join(columns)]
    for t in grid:
        values = [np.interp(t, *zip(*corners[name])) for name in columns]
        lines.append(" ".join(f"{value:.12e}" for value in (t, *values)))
    path.write_text("\n".join(lines) + "\n")


def square(highs, stop, ramp=1e-9, high=3.3):
    points = [(0.0, 0.0)]
    for rise, fall in highs:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, high),
                   (fall - ramp / 2, high), (fall + ramp / 2, 0.0)]
    return points + [(stop, 0.0)]


def test_half_periods_known_answer(tmp_path):
    # up is high from release, falls at 1.0 us, then charges 1.0 us and discharges 1.2 us
    stop = 7 * US
    later = square([(2.2 * US, 3.2 * US), (4.4 * US, 5.4 * US), (6.6 * US, 6.9 * US)], stop)
    up = [(0.0, 3.3), (0.9995 * US, 3.3), (1.0005 * US, 0.0)] + later[1:]
    reset = [(0.0, 0.0), (0.3 * US, 0.0), (0.31 * US, 3.3), (stop, 3.3)]
    path = tmp_path / "vwc_1.txt"
    write_wave(path, ["v(up)", "v(rst_n)"], {"v(up)": up, "v(rst_n)": reset}, stop)
    charge, down = model_bench.half_periods(path)
    assert charge == pytest.approx(1.0 * US, rel=1e-6)
    assert down == pytest.approx(1.2 * US, rel=1e-6)


def test_half_periods_refuses_too_few_edges(tmp_path):
    stop = 3 * US
    up = square([(0.5 * US, 1.0 * US)], stop)
    reset = [(0.0, 0.0), (0.3 * US, 0.0), (0.31 * US, 3.3), (stop, 3.3)]
    path = tmp_path / "vwc_1.txt"
    write_wave(path, ["v(up)", "v(rst_n)"], {"v(up)": up, "v(rst_n)": reset}, stop)
    with pytest.raises(MeasurementError, match="falls"):
        model_bench.half_periods(path)


def test_converter_frequency_takes_period_two(tmp_path):
    # Falling edges at 1, 3.5, 6.5 and 10 us: period 2 is 3 us long
    stop = 11 * US
    fout = square([(0.5 * US, 1 * US), (2 * US, 3.5 * US), (5 * US, 6.5 * US),
                   (8 * US, 10 * US)], stop)
    reset = [(0.0, 0.0), (0.3 * US, 0.0), (0.31 * US, 3.3), (stop, 3.3)]
    vin = [(0.0, 0.8), (stop, 0.8)]
    path = tmp_path / "transfer_1.txt"
    write_wave(path, ["v(fout)", "v(rst_n)", "v(vin)"],
               {"v(fout)": fout, "v(rst_n)": reset, "v(vin)": vin}, stop)
    level, f = model_bench.converter_frequency(path)
    assert level == pytest.approx(0.8)
    assert f == pytest.approx(1 / (3 * US), rel=1e-6)


def test_converter_frequency_refuses_a_missing_column(tmp_path):
    stop = 11 * US
    path = tmp_path / "transfer_1.txt"
    write_wave(path, ["v(fout)", "v(rst_n)"],
               {"v(fout)": square([(2 * US, 3 * US)], stop),
                "v(rst_n)": [(0.0, 0.0), (0.3 * US, 0.0), (0.31 * US, 3.3), (stop, 3.3)]}, stop)
    with pytest.raises(MeasurementError, match="v\\(vin\\)"):
        model_bench.converter_frequency(path)


# Decks

def test_expand_drops_listed_cells_and_inlines_levels_above(tmp_path):
    (tmp_path / "leaf.spice").write_text("* leaf\n.subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    (tmp_path / "top.spice").write_text(
        "* top\n.include leaf.spice\n.subckt top a b\nX1 a b leaf\n.ends top\n")
    (tmp_path / "deck.spice").write_text(
        "* deck\n.lib models.lib mos_tt\n.param vdd=3.3 vdd_core=1.2\n.param iset=1u\n"
        ".include top.spice\nX1 1 0 top\n.end\n")
    lines = decks.expand(tmp_path / "deck.spice", {"leaf"}, {"vdd", "vdd_core"})
    text = "\n".join(lines)
    assert ".subckt top a b" in text
    assert ".subckt leaf" not in text
    assert ".include" not in text and ".lib" not in text
    assert ".param iset=1u" in text and "vdd=3.3" not in text


def test_prepare_refuses_a_second_definition(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "model_twice.spice").write_text(
        "* twice\n.subckt leaf a b\nR1 a b 2k\n.ends leaf\nX1 1 0 leaf\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.3\n")
    monkeypatch.setattr(model_bench, "BENCH", bench)
    with pytest.raises(MeasurementError, match="defined twice: leaf"):
        model_bench.prepare("twice", tmp_path, header, netlist)


def test_expand_sets_a_named_parameter(tmp_path):
    (tmp_path / "deck.spice").write_text(
        "* deck\n.param full_scale_period=2.6u\n.param vdd=3.3\nR1 1 0 1k\n.end\n")
    lines = decks.expand(tmp_path / "deck.spice", set(), {"vdd"},
                               settings={"full_scale_period": 3.9e-6})
    assert ".param full_scale_period=3.9e-06" in lines
    assert not any("2.6u" in line for line in lines)


def test_bench_refuses_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "napvfc.model_bench"], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error: model: SIGNOFF_DIR is not set" in result.stderr


def record_decks(monkeypatch, converter):
    """Stand in for ngspice and the fit; return the list that collects the decks run."""
    order = []

    def simulate(deck):
        order.append(deck.name)
        return {}

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "half_periods", lambda path: (1 * US, 1 * US))
    monkeypatch.setattr(model_bench, "fit_blocks", lambda folder, results: (converter, 0, 0, 0))
    return order


def test_run_takes_the_decks_one_at_a_time(tmp_path, monkeypatch):
    header, netlist = stub_files(tmp_path)

    class Converter:
        def frequency(self, vin, code=None):
            return 400e3

    order = record_decks(monkeypatch, Converter())
    monkeypatch.setattr(model_bench, "fit_codes", lambda folder, results, converter: (converter, {}))
    monkeypatch.setattr(model_bench, "evaluate", lambda *arguments: [("error_pct", 0.0)])
    assert model_bench.run(tmp_path, header, netlist, 27.0) == [("error_pct", 0.0)]
    print(f"decks in order: {', '.join(order)}")
    assert order == ["run_vtoi.sp", "run_cdc.sp", "run_noise.sp", "run_vwc.sp", "run_transfer.sp",
                     "run_trim.sp"]

    # Each deck runs all its points, and the converter as long as the model says
    transfer = (tmp_path / "run_transfer.sp").read_text().splitlines()
    assert ".param full_scale_period=2.5e-06" in transfer
    assert ".param first_point=1" in transfer and ".param last_point=8" in transfer
    loop = (tmp_path / "run_vwc.sp").read_text().splitlines()
    assert ".param first_point=1" in loop and ".param last_point=5" in loop


def test_fit_runs_the_block_decks_alone(tmp_path, monkeypatch):
    header, netlist = stub_files(tmp_path)

    class Converter:
        reversal = model.Reversal(10 * PF, model.Intercept(0, 0, 0), model.Intercept(0, 0, 0), 0.2 * NS)
        mirror = model.Mirror(np.array([1.0]), np.array([1.0]))

        def frequency(self, vin, code=None):
            return 500e3 * np.asarray(vin)

    order = record_decks(monkeypatch, Converter())
    figures = dict(model_bench.run_fit(tmp_path, header, netlist))
    print(f"decks in order: {', '.join(order)}")
    assert order == ["run_vtoi.sp", "run_cdc.sp", "run_vwc.sp"]
    assert figures["f_fullscale_khz"] == pytest.approx(400.0)
    assert figures["f_lowest_khz"] == pytest.approx(50.0)
    assert figures["reversal_residual_ns"] == pytest.approx(0.2)


def test_short_record_reruns_the_deck_at_the_longer_spare(tmp_path, monkeypatch):
    header, netlist = stub_files(tmp_path)
    spares = []

    def simulate(deck):
        spares.append(next(line for line in deck.read_text().splitlines()
                           if line.startswith(".param run_spare")))
        return {"code_1": 0.0}

    def half_periods(path):
        if len(spares) == 1:
            raise MeasurementError(f"{path.name}: up falls 2 times after release, 3 needed")
        return 1 * US, 1 * US

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "half_periods", half_periods)
    figures = model_bench.simulate_long_enough("trim", tmp_path, header, netlist, ["trim_1.txt"])
    print(f"runs: {spares}")
    assert spares == [".param run_spare=1.3", ".param run_spare=2.6"]
    assert figures == {"code_1": 0.0}


def test_fit_reversal_recovers_a_log_term():
    t_up, t_down = half_periods(10.1 * PF, (12 * NS, 5e-12, 0.8 * NS), (18 * NS, 2e-12, -0.5 * NS),
                                FORCED)
    reversal = fit(FORCED, t_up, t_down)
    assert reversal.ceff == pytest.approx(10.1 * PF, rel=1e-9)
    assert reversal.up.log_term == pytest.approx(0.8 * NS, rel=1e-6)
    assert reversal.down.log_term == pytest.approx(-0.5 * NS, rel=1e-6)
    assert reversal.residual < 1e-3 * NS


def test_code_ceff_with_log_terms():
    reversal = model.Reversal(10.1 * PF, model.Intercept(12 * NS, 8e-12, 0.7 * NS),
                              model.Intercept(18 * NS, 6e-12, -0.4 * NS))
    current, target = 8 * UA, 7.3 * PF
    ic, id_ = 0.99 * current, 1.01 * current
    t_up = target / ic + reversal.a_up(current, target)
    t_down = target / id_ + reversal.a_down(current, target)
    assert model.code_ceff(reversal, current, ic, t_up, id_, t_down) == pytest.approx(target, rel=1e-9)


def test_trim_keeps_the_codes_run():
    trim = model.fit_trim([0, 64, 127], [7.3 * PF, 10.2 * PF, 12.9 * PF])
    assert float(trim.ceff(64)) == pytest.approx(10.2 * PF, rel=1e-12)
    assert float(trim.ceff(32)) == pytest.approx(8.75 * PF, rel=1e-12)
    assert float(trim.ceff(127)) == pytest.approx(12.9 * PF, rel=1e-12)
    assert trim.deviation > 0


def test_fit_trim_refuses_a_falling_code():
    with pytest.raises(MeasurementError, match="does not rise"):
        model.fit_trim([0, 64, 127], [7.3 * PF, 12.95 * PF, 12.9 * PF])


def converter_from(parameters):
    """The converter rebuilt from a model_parameters.json of the model bench."""
    vtoi = model.VtoI(parameters["gain"], parameters["offset_v"], np.array(parameters["r0_coefficients"]))
    mirror = model.Mirror(np.array(parameters["kc_coefficients"]), np.array(parameters["kd_coefficients"]))
    reversal = model.Reversal(parameters["ceff_f"], model.Intercept(*parameters["a_up_s"]),
                              model.Intercept(*parameters["a_down_s"]))
    points = tuple((int(code), value) for code, value in parameters["ceff_by_code_f"].items())
    trim = model.Trim(parameters["fixed_f"], parameters["unit_f"], points=points)
    return model.Converter(vtoi, mirror, reversal, trim)


def test_model_trim_code_against_the_trim_search_at_tt():
    parameters = json.loads((Path(__file__).parent / "cases" / "model" / "parameters_tt.json").read_text())
    converter = converter_from(parameters)

    # Check the rebuild against the bench's own full-scale figure (387.7031 kHz)
    assert float(converter.frequency(0.8)) == pytest.approx(387.7031e3, rel=1e-5)
    code = model.trim_code(converter)
    print(f"model code {code}, trim search code {parameters['trim_bench_code']}")
    assert abs(code - parameters["trim_bench_code"]) <= 1
