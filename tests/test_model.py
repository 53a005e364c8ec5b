"""Converter model tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

from napvfc import model, model_bench
from napvfc.errors import MeasurementError

PF = 1e-12
NS = 1e-9
UA = 1e-6
US = 1e-6

# Loop delays of bench vwc_delay at 8 uA, typical, extracted vfc_cdc (ns)
TD_TOP = 9.0
TD_BOTTOM = 8.5


def ideal_vtoi():
    return model.VtoI(gain=1.0, offset=0.0, r0_coefficients=np.array([100e3]))


def unit_mirror():
    return model.Mirror(np.array([1.0]), np.array([1.0]))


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
    jitter = model.period_jitter(100e-6, 100e-6, 10 * PF, 1 * UA, 1 * UA)
    assert jitter == pytest.approx(np.sqrt(2) * NS, rel=1e-9)


def test_period_jitter_uses_each_ramp_for_its_comparator():
    # Top crossing on the charge ramp, bottom crossing on the discharge ramp
    jitter = model.period_jitter(100e-6, 0.0, 10 * PF, 1 * UA, 4 * UA)
    assert jitter == pytest.approx(1 * NS, rel=1e-9)
    jitter = model.period_jitter(0.0, 100e-6, 10 * PF, 1 * UA, 4 * UA)
    assert jitter == pytest.approx(0.25 * NS, rel=1e-9)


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
    current = np.array([1, 3, 9]) * UA
    kc = 1.002 - 1e-3 * current / UA
    kd = 1.015 - 2e-3 * current / UA + 1e-4 * (current / UA) ** 2
    mirror = model.fit_mirror(current, kc * current, kd * current)
    assert mirror.kc(8 * UA) == pytest.approx(0.994, rel=1e-9)
    assert mirror.kd(8 * UA) == pytest.approx(1.0054, rel=1e-9)


def test_fit_mirror_keeps_charge_and_discharge_apart():
    current = np.array([1, 3, 9]) * UA
    mirror = model.fit_mirror(current, 0.9 * current, 1.1 * current)
    assert mirror.kc(5 * UA) == pytest.approx(0.9, rel=1e-9)
    assert mirror.kd(5 * UA) == pytest.approx(1.1, rel=1e-9)


def half_periods(ceff, a_up, a_down, currents):
    t_up = ceff * model.DELTA_V / currents + a_up
    t_down = ceff * model.DELTA_V / currents + a_down
    return t_up, t_down


def test_fit_reversal_known_answer():
    currents = np.array([1, 3, 9]) * UA
    t_up, t_down = half_periods(10.1 * PF, 18 * NS, 17 * NS, currents)
    reversal = model.fit_reversal(currents, t_up, currents, t_down)
    assert reversal.ceff == pytest.approx(10.1 * PF, rel=1e-9)
    assert reversal.a_up == pytest.approx(18 * NS, rel=1e-6)
    assert reversal.a_down == pytest.approx(17 * NS, rel=1e-6)


def test_fit_reversal_keeps_edges_apart():
    currents = np.array([1, 3, 9]) * UA
    t_up, t_down = half_periods(10 * PF, 5 * NS, 30 * NS, currents)
    reversal = model.fit_reversal(currents, t_up, currents, t_down)
    assert reversal.a_up == pytest.approx(5 * NS, rel=1e-6)
    assert reversal.a_down == pytest.approx(30 * NS, rel=1e-6)


def test_delay_counted_once():
    # Each intercept holds about twice the loop delay (the delay, then the ramp
    # back over the overshoot). A model that added 4 td on top would read 35 ns
    # long at 0.8 V, 1.35% low.
    currents = np.array([1, 3, 9]) * UA
    t_up, t_down = half_periods(10.1 * PF, 2 * TD_TOP * NS, 2 * TD_BOTTOM * NS, currents)
    reversal = model.fit_reversal(currents, t_up, currents, t_down)
    converter = model.Converter(ideal_vtoi(), unit_mirror(), reversal)
    expected = 1 / (2 * 10.1 * PF * model.DELTA_V / (8 * UA) + 2 * (TD_TOP + TD_BOTTOM) * NS)
    assert float(converter.frequency(0.8)) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(390.625e3, rel=1e-6)


def test_agreement_picks_worst_in_both_orders():
    assert model.agreement([101.0, 200.0], [100.0, 200.0]) == pytest.approx(1.0)
    assert model.agreement([200.0, 101.0], [200.0, 100.0]) == pytest.approx(1.0)
    assert model.agreement([99.0, 202.0], [100.0, 200.0]) == pytest.approx(1.0)
    assert model.agreement([100.0, 196.0], [100.0, 200.0]) == pytest.approx(2.0)


def test_sweep_of_a_straight_line():
    converter = model.Converter(ideal_vtoi(), unit_mirror(), model.Reversal(10 * PF, 0.0, 0.0))
    vin, f, linearity = model.sweep(converter)
    assert vin.size == 701
    assert vin[0] == pytest.approx(0.1) and vin[-1] == pytest.approx(0.8)
    assert f[-1] == pytest.approx(400e3, rel=1e-9)
    assert linearity == pytest.approx(0.0, abs=1e-9)


def test_sweep_of_a_delay_bends_the_line():
    reversal = model.Reversal(10 * PF, 20 * NS, 20 * NS)
    converter = model.Converter(ideal_vtoi(), unit_mirror(), reversal)
    _, _, linearity = model.sweep(converter)
    assert 0.05 < linearity < 0.5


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


def test_fit_reversal_refuses_one_current():
    with pytest.raises(MeasurementError):
        model.fit_reversal([1 * UA, 1 * UA], [10 * US, 10 * US], [1 * UA, 1 * UA], [10 * US, 10 * US])


def test_read_figures_known_answer():
    text = "note: something\ngain = 0.9995\ncomp_n_noise_uv = 139.281\n"
    assert model_bench.read_figures(text) == {"gain": 0.9995, "comp_n_noise_uv": 139.281}


@pytest.mark.parametrize("text", ["sense_v_1 = abc\n", "sense_v_1 = nan\n"])
def test_read_figures_refuses_garbled(text):
    with pytest.raises(MeasurementError):
        model_bench.read_figures(text)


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
    lines = model_bench.expand(tmp_path / "deck.spice", {"leaf"}, {"vdd", "vdd_core"})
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
    lines = model_bench.expand(tmp_path / "deck.spice", set(), {"vdd"},
                               settings={"full_scale_period": 3.9e-6})
    assert ".param full_scale_period=3.9e-06" in lines
    assert not any("2.6u" in line for line in lines)


def test_bench_refuses_to_run_outside_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "napvfc.model_bench"], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error: model: SIGNOFF_DIR is not set" in result.stderr
