"""Model bench"""

import argparse
import json
import os
import sys

import numpy as np

from napvfc import decks, model
from napvfc.errors import MeasurementError
from napvfc.linearity import linearity_error
from napvfc.measure import falling_after_release
from napvfc.waveform import edges, edges_after, frequency
from napvfc.wrdata import read_wrdata

BENCH = decks.BENCH

INPUTS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
FORCED = 5
TRIM_CODES = [0, 127]

# Run length over the nominal for a rerun of a block deck short of edges
LONG_SPARE = 2.6

# Largest half-period error of the reversal fit
RESIDUAL_LIMIT_NS = 1.0


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def prepare(name, folder, header, netlist, settings=None):
    """Write run_NAME.sp from bench/model_NAME.spice."""
    return decks.prepare(BENCH / f"model_{name}.spice", folder / f"run_{name}.sp", header,
                         netlist, settings)


def simulate(deck):
    return decks.simulate(deck, progress)


def simulate_long_enough(name, folder, header, netlist, records, settings=None):
    """Run a block deck, and once more at a longer spare where a record is short of edges.

    The runs are sized for nominal mirrors. A circuit whose ramps are slower, as under a
    planted mirror fault, gets one rerun instead of a failed fit.
    """
    settings = settings or {}
    figures = simulate(prepare(name, folder, header, netlist, settings))
    try:
        for record in records:
            half_periods(folder / record)
    except MeasurementError as exc:
        progress(f"{exc}; running model_{name} again at a spare of {LONG_SPARE}")
        longer = dict(settings, run_spare=LONG_SPARE)
        figures = simulate(prepare(name, folder, header, netlist, longer))
    return figures


def series(figures, prefix, count, name):
    """Figures prefix_1 to prefix_count."""
    keys = [f"{prefix}_{index}" for index in range(1, count + 1)]
    missing = [key for key in keys if key not in figures]
    if missing:
        raise MeasurementError(f"{name}: figure {missing[0]} not printed")
    return np.array([figures[key] for key in keys])


def half_periods(path):
    """Mean charge and discharge times of the two full periods after the first reversal.

    up is high while C0 charges. After release the first charge starts from VL
    with a partial ramp, so the count starts at the first fall of up.
    """
    table = read_wrdata(path, ["v(up)", "v(rst_n)"])
    falling, release = falling_after_release(table, "v(up)", "up")
    rising = edges_after(edges(table["time"], table["v(up)"], "rising", name="up"), release)
    if falling.size < 3:
        raise MeasurementError(f"{path.name}: up falls {falling.size} times after release, 3 needed")
    rising = rising[rising > falling[0]]
    if rising.size < 2:
        raise MeasurementError(f"{path.name}: up rises {rising.size} times after its first fall, 2 needed")
    down = rising[:2] - falling[:2]
    charge = falling[1:3] - rising[:2]
    if np.any(down <= 0) or np.any(charge <= 0):
        raise MeasurementError(f"{path.name}: edges of up out of order")
    return float(np.mean(charge)), float(np.mean(down))


def converter_frequency(path):
    """Frequency of period 2 after release, between falling edges 2 and 3 of fout."""
    table = read_wrdata(path, ["v(fout)", "v(rst_n)", "v(vin)"])
    falling, _ = falling_after_release(table)
    return float(np.mean(table["v(vin)"])), frequency(falling, 2, 2)


def fit_blocks(folder, results):
    """Fit the model's parameters at the reference code from the block runs."""
    vtoi = results["vtoi"]
    vin = series(vtoi, "vin_v", len(INPUTS), "model_vtoi")
    sense = series(vtoi, "sense_v", len(INPUTS), "model_vtoi")
    isink = series(vtoi, "isink_ua", len(INPUTS), "model_vtoi") * 1e-6
    converter_vtoi = model.fit_vtoi(vin, sense, isink)

    cdc = results["cdc"]
    current = series(cdc, "iset_ua", FORCED, "model_cdc") * 1e-6
    ic = series(cdc, "ic_ua", FORCED, "model_cdc") * 1e-6
    id_ = series(cdc, "id_ua", FORCED, "model_cdc") * 1e-6
    mirror = model.fit_mirror(current, ic, id_)

    # Fit the reversals on the cell's own currents at each forced input
    forced = series(results["vwc"], "iset_ua", FORCED, "model_vwc") * 1e-6
    if not np.allclose(forced, current, rtol=1e-9):
        raise MeasurementError("model_vwc and model_cdc force different currents")
    times = [half_periods(folder / f"vwc_{index}.txt") for index in range(1, FORCED + 1)]
    t_up, t_down = np.array(times).T
    reversal = model.fit_reversal(current, mirror.kc(current) * current, t_up,
                                  mirror.kd(current) * current, t_down)

    # Hold Ceff at every code until the trim runs are in
    flat = model.Trim(reversal.ceff, 0.0)
    return model.Converter(converter_vtoi, mirror, reversal, flat), current, t_up, t_down


def fit_codes(folder, results, converter):
    """The converter with Ceff fitted against the code, and Ceff at each code run."""
    mirror, reversal = converter.mirror, converter.reversal
    trim = results["trim"]
    codes = series(trim, "code", len(TRIM_CODES), "model_trim")
    if not np.array_equal(codes, TRIM_CODES):
        raise MeasurementError(f"model_trim ran codes {codes.tolist()}, not {TRIM_CODES}")
    levels = series(trim, "iset_ua", len(TRIM_CODES), "model_trim") * 1e-6

    # Take Ceff at each end code from one period
    ceff = {model.REFERENCE_CODE: reversal.ceff}
    for index, (code, level) in enumerate(zip(TRIM_CODES, levels), start=1):
        code_up, code_down = half_periods(folder / f"trim_{index}.txt")
        ceff[code] = model.code_ceff(reversal, level, mirror.kc(level) * level, code_up,
                                     mirror.kd(level) * level, code_down)
    codes = sorted(ceff)
    line = model.fit_trim(codes, [ceff[code] for code in codes])
    return model.Converter(converter.vtoi, mirror, reversal, line), ceff


def run_blocks(folder, header, netlist, names):
    """Run the block decks named, then the loop deck, one after another."""
    results = {name: simulate(prepare(name, folder, header, netlist)) for name in names}
    results["vwc"] = simulate_long_enough(
        "vwc", folder, header, netlist, [f"vwc_{index}.txt" for index in range(1, FORCED + 1)])
    return results


def run_fit(folder, header, netlist):
    """The model's own figures at the reference code, from the block runs alone.

    The fit needs no run of the whole converter, so the rows on the model's own
    frequency are judged here, at a fraction of the full bench's time.
    """
    results = run_blocks(folder, header, netlist, ("vtoi", "cdc"))
    converter, _, _, _ = fit_blocks(folder, results)
    reversal = converter.reversal
    vin = np.array(INPUTS)
    f_model = converter.frequency(vin)
    return [
        ("f_fullscale_khz", float(f_model[np.argmax(vin)]) / 1e3),
        ("f_lowest_khz", float(f_model[np.argmin(vin)]) / 1e3),
        ("linearity_pct", linearity_error(vin, f_model)),
        ("ceff_pf", reversal.ceff * 1e12),
        ("kc_8ua", float(converter.mirror.kc(8e-6))),
        ("kd_8ua", float(converter.mirror.kd(8e-6))),
        ("reversal_residual_ns", reversal.residual * 1e9),
    ]


def run(folder, header, netlist, temperature):
    # Run the block decks one after another
    results = run_blocks(folder, header, netlist, ("vtoi", "cdc", "noise"))
    converter, current, t_up, t_down = fit_blocks(folder, results)

    # Run the converter as long as the model says it needs
    full_scale_period = 1 / float(converter.frequency(max(INPUTS)))
    progress(f"model full-scale period {full_scale_period * 1e6:.4g} us")
    simulate(prepare("transfer", folder, header, netlist, {"full_scale_period": full_scale_period}))

    # Run the trim codes
    records = [f"trim_{index}.txt" for index in range(1, len(TRIM_CODES) + 1)]
    results["trim"] = simulate_long_enough("trim", folder, header, netlist, records)
    converter, ceff = fit_codes(folder, results, converter)
    return evaluate(folder, results, (converter, current, t_up, t_down, ceff), temperature)


def evaluate(folder, results, fitted, temperature):
    """The model's figures from its fitted parameters and the converter run."""
    converter, current, t_up, t_down, ceff = fitted
    reversal = converter.reversal

    # Measure the transistors
    measured = [converter_frequency(folder / f"transfer_{index}.txt")
                for index in range(1, len(INPUTS) + 1)]
    vin, f_transistors = (np.array(column) for column in zip(*measured))
    f_model = converter.frequency(vin)
    error = model.agreement(f_model, f_transistors)

    # Sweep the model in 1 mV steps
    sweep_vin, sweep_f, sweep_linearity = model.sweep(converter)
    lines = ["vin_v,f_khz"] + [f"{v:.4f},{f / 1e3:.6f}" for v, f in zip(sweep_vin, sweep_f)]
    (folder / "model_sweep.csv").write_text("\n".join(lines) + "\n")

    # Estimate the jitter from the comparators' noise
    noise = results["noise"]
    for key in ("comp_n_noise_uv", "comp_p_noise_uv", "rppd_noise_uv"):
        if key not in noise:
            raise MeasurementError(f"model_noise: figure {key} not printed")
    kt_over_c = np.sqrt(1.380649e-23 * (temperature + 273.15) / 1e-12) * 1e6
    resistor_ratio = noise["rppd_noise_uv"] / kt_over_c
    if not 0.9 <= resistor_ratio <= 1.1:
        raise MeasurementError(
            f"model_noise: rppd noise {noise['rppd_noise_uv']:.4g} uV against kT/C "
            f"{kt_over_c:.4g} uV, so the kit's resistor noise cannot be trusted")
    ends = np.array([0.1, 0.8])
    jitter = {edge: converter.jitter(ends, noise["comp_n_noise_uv"] * 1e-6,
                                     noise["comp_p_noise_uv"] * 1e-6, edge)
              for edge in ("rising", "falling")}
    progress("jitter is the rms period of fout, rising to rising and falling to falling, "
             "from the comparators' input noise alone; the noise of the mirrors and of R0 "
             "over each ramp is left out")

    # Find the trim code
    code = model.trim_code(converter)
    f_trimmed = float(converter.frequency(model.TRIM_INPUT, code))

    # Keep a table for the datasheet
    table = ["vin_v f_transistors_khz f_model_khz error_pct"]
    table += [f"{v:.4f} {t / 1e3:.6g} {m / 1e3:.6g} {(m - t) / t * 100:.4f}"
              for v, t, m in zip(vin, f_transistors, f_model)]
    (folder / "model_table.txt").write_text("\n".join(table) + "\n")
    parameters = {
        "gain": converter.vtoi.gain, "offset_v": converter.vtoi.offset,
        "r0_coefficients": converter.vtoi.r0_coefficients.tolist(),
        "kc_coefficients": converter.mirror.kc_coefficients.tolist(),
        "kd_coefficients": converter.mirror.kd_coefficients.tolist(),
        "ceff_f": reversal.ceff,
        "a_up_s": [reversal.up.constant, reversal.up.term, reversal.up.log_term],
        "a_down_s": [reversal.down.constant, reversal.down.term, reversal.down.log_term],
        "forced_a": current.tolist(), "t_up_s": t_up.tolist(), "t_down_s": t_down.tolist(),
        "ceff_by_code_f": {str(key): value for key, value in ceff.items()},
        "fixed_f": converter.trim.fixed, "unit_f": converter.trim.unit,
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    r0_800 = converter.vtoi.r0(converter.vtoi.sense(0.8))
    full_scale = converter.vtoi.current(0.8)
    return [
        ("error_pct", error),
        ("f_fullscale_khz", f_model[np.argmax(vin)] / 1e3),
        ("linearity_pct", linearity_error(vin, f_model)),
        ("linearity_1mv_pct", sweep_linearity),
        ("transistor_linearity_pct", linearity_error(vin, f_transistors)),
        ("linearity_difference_pct", model.linearity_difference(vin, f_model, f_transistors)),
        ("gain", converter.vtoi.gain),
        ("offset_mv", converter.vtoi.offset * 1e3),
        ("r0_kohm", r0_800 / 1e3),
        ("kc_8ua", float(converter.mirror.kc(8e-6))),
        ("kd_8ua", float(converter.mirror.kd(8e-6))),
        ("ceff_pf", reversal.ceff * 1e12),
        ("a_up_ns_800mv", float(reversal.a_up(full_scale)) * 1e9),
        ("a_down_ns_800mv", float(reversal.a_down(full_scale)) * 1e9),
        ("reversal_residual_ns", reversal.residual * 1e9),
        ("fixed_pf", converter.trim.fixed * 1e12),
        ("unit_ff", converter.trim.unit * 1e15),
        ("trim_line_deviation_ff", converter.trim.deviation * 1e15),
        ("f_code0_khz", float(converter.frequency(model.TRIM_INPUT, 0)) / 1e3),
        ("f_code127_khz", float(converter.frequency(model.TRIM_INPUT, model.CODES - 1)) / 1e3),
        ("trim_code", code),
        ("f_trimmed_khz", f_trimmed / 1e3),
        ("comp_n_noise_uv", noise["comp_n_noise_uv"]),
        ("comp_p_noise_uv", noise["comp_p_noise_uv"]),
        ("jitter_rising_ns_100mv", float(jitter["rising"][0]) * 1e9),
        ("jitter_falling_ns_100mv", float(jitter["falling"][0]) * 1e9),
        ("jitter_rising_ns_800mv", float(jitter["rising"][1]) * 1e9),
        ("jitter_falling_ns_800mv", float(jitter["falling"][1]) * 1e9),
    ]


def residual_warning(residual_ns):
    """A line for the log when the reversal fit misses a half period by more than the limit.

    The figure is printed either way, and row model_reversal_fit fails on it, so that a
    circuit that breaks the fit still reports its other figures.
    """
    if residual_ns <= RESIDUAL_LIMIT_NS:
        return None
    return (f"the reversal fit misses a half period by {residual_ns:.3g} ns, more than "
            f"{RESIDUAL_LIMIT_NS:.3g} ns, so its intercepts do not hold over the currents")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m napvfc.model_bench",
        description="Fit the converter model from block runs and compare it with the transistors.")
    parser.add_argument("--fit-only", action="store_true",
                        help="run the block decks and print the model's own figures, "
                             "without the whole converter")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = decks.signoff_files()
        try:
            temperature = float(os.environ.get("SIGNOFF_TEMP", ""))
        except ValueError:
            raise MeasurementError("SIGNOFF_TEMP is not set to a temperature") from None
        if args.fit_only:
            figures = run_fit(folder, header, netlist)
        else:
            figures = run(folder, header, netlist, temperature)
    except MeasurementError as exc:
        print(f"error: model: {exc}", file=sys.stderr)
        return 1

    decks.print_figures(figures)

    # Say so where the reversal fit does not hold; its row judges the figure
    warning = residual_warning(dict(figures)["reversal_residual_ns"])
    if warning:
        print(f"model: {warning}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
