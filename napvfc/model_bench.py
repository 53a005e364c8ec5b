"""Model bench"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from napvfc import model
from napvfc.errors import MeasurementError
from napvfc.linearity import linearity_error
from napvfc.measure import falling_after_release
from napvfc.waveform import edges, edges_after, frequency
from napvfc.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"

BLOCKS = ["vtoi", "cdc", "vwc", "noise"]
INPUTS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
FORCED = 3

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|redefinition of \.subckt",
    re.IGNORECASE | re.MULTILINE)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def subcircuits(text):
    return [name.lower() for name in SUBCKT.findall(text)]


def param_names(match):
    """Names that a matched .param line sets."""
    return {part.split("=")[0].strip().lower() for part in match.group(1).split()}


def header_params(header):
    """Names that the corner header sets with .param."""
    names = set()
    for line in header.splitlines():
        match = PARAM.match(line)
        if match:
            names |= param_names(match)
    return names


def expand(path, cells, params, seen=(), settings=None):
    """A deck's lines with the listed cells and the models left out.

    An included file whose subcircuits are all listed cells is dropped, because
    those come from the corner's netlist alone. Any other included file (a
    harness, or a level above the cells such as napvfc or vfc_vwc) goes in
    without its own .include lines, so that ngspice never meets a second
    definition of a listed cell.
    """
    path = path.resolve()
    if path in seen:
        raise MeasurementError(f"{path.name} includes itself")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    settings = settings or {}
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".lib"):
            continue
        match = PARAM.match(line)
        if match:
            names = param_names(match)
            if names <= params:
                continue
            if len(names) == 1 and next(iter(names)) in settings:
                name = next(iter(names))
                lines.append(f".param {name}={settings[name]:.6g}")
                continue
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if not target.is_file():
                raise MeasurementError(f"{path.name}: included file {match.group(1)} not found")
            defined = subcircuits(target.read_text())
            if defined and set(defined) <= cells:
                continue
            lines.append(f"* from {target.name}")
            lines += expand(target, cells, params, seen + (path,), settings)
            continue
        if stripped == ".end":
            continue
        lines.append(line)
    return lines


def prepare(name, folder, header, netlist, settings=None):
    """Write run_NAME.sp into the run folder and check its subcircuits.

    settings gives new values to .param lines of the deck that set one name.
    """
    source = BENCH / f"model_{name}.spice"
    netlist_text = netlist.read_text()
    cells = set(subcircuits(netlist_text))
    params = header_params(header.read_text())
    title = source.read_text().splitlines()[0]
    body_text = "\n".join(expand(source, cells, params, settings=settings)[1:])

    # Refuse a deck that defines a subcircuit twice
    names = subcircuits(netlist_text) + subcircuits(body_text)
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasurementError(f"model_{name}.spice: subcircuit defined twice: {', '.join(twice)}")

    deck = folder / f"run_{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body_text}\n.end\n")
    return deck


def simulate(deck):
    """Run ngspice on a deck in its folder and return its figures."""
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode} (see {log})")
    problem = SPICE_ERROR.search(text)
    if problem:
        line = text[text.rfind("\n", 0, problem.start()) + 1:text.find("\n", problem.end())]
        raise MeasurementError(f"{deck.name}: {line.strip()} (see {log})")
    progress(f"{deck.name} done")
    return read_figures(text, deck.name)


def read_figures(text, name="log"):
    """Figures printed as name = number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{name}: unreadable figure: {line.strip()}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name}: figure not finite: {line.strip()}")
        figures[match.group(1)] = value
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


def build_model(folder, results):
    """Fit the model's parameters from the block runs."""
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
    reversal = model.fit_reversal(mirror.kc(current) * current, t_up,
                                  mirror.kd(current) * current, t_down)
    return model.Converter(converter_vtoi, mirror, reversal), current, t_up, t_down


def run(folder, header, netlist, temperature):
    blocks = {name: prepare(name, folder, header, netlist) for name in BLOCKS}

    # Run the slow loop beside the short block runs, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        loop = pool.submit(simulate, blocks["vwc"])
        results = {name: simulate(blocks[name]) for name in BLOCKS if name != "vwc"}
        results["vwc"] = loop.result()
    fitted = build_model(folder, results)
    converter = fitted[0]

    # Run the converter as long as the model says it needs
    full_scale_period = 1 / float(converter.frequency(max(INPUTS)))
    progress(f"model full-scale period {full_scale_period * 1e6:.4g} us")
    deck = prepare("transfer", folder, header, netlist,
                   {"full_scale_period": full_scale_period})
    simulate(deck)
    return evaluate(folder, results, fitted, temperature)


def evaluate(folder, results, fitted, temperature):
    """The model's figures from its fitted parameters and the converter run."""
    converter, current, t_up, t_down = fitted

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
    jitter = converter.jitter(np.array([0.1, 0.8]), noise["comp_n_noise_uv"] * 1e-6,
                              noise["comp_p_noise_uv"] * 1e-6)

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
        "ceff_f": converter.reversal.ceff, "a_up_s": converter.reversal.a_up,
        "a_down_s": converter.reversal.a_down, "forced_a": current.tolist(),
        "t_up_s": t_up.tolist(), "t_down_s": t_down.tolist(),
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    r0_800 = converter.vtoi.r0(converter.vtoi.sense(0.8))
    return [
        ("error_pct", error),
        ("f_fullscale_khz", f_model[np.argmax(vin)] / 1e3),
        ("linearity_pct", linearity_error(vin, f_model)),
        ("linearity_1mv_pct", sweep_linearity),
        ("transistor_linearity_pct", linearity_error(vin, f_transistors)),
        ("gain", converter.vtoi.gain),
        ("offset_mv", converter.vtoi.offset * 1e3),
        ("r0_kohm", r0_800 / 1e3),
        ("kc_8ua", float(converter.mirror.kc(8e-6))),
        ("kd_8ua", float(converter.mirror.kd(8e-6))),
        ("ceff_pf", converter.reversal.ceff * 1e12),
        ("a_up_ns", converter.reversal.a_up * 1e9),
        ("a_down_ns", converter.reversal.a_down * 1e9),
        ("comp_n_noise_uv", noise["comp_n_noise_uv"]),
        ("comp_p_noise_uv", noise["comp_p_noise_uv"]),
        ("jitter_estimate_ns_100mv", float(jitter[0]) * 1e9),
        ("jitter_estimate_ns_800mv", float(jitter[1]) * 1e9),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m napvfc.model_bench",
        description="Fit the converter model from block runs and compare it with the transistors.")
    parser.parse_args(argv)

    try:
        settings = {}
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise MeasurementError(f"{key} is not set; run this through signoff")
            settings[key] = Path(os.environ[key])
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not settings[key].is_file():
                raise MeasurementError(f"{settings[key]}: no such file")
        try:
            temperature = float(os.environ.get("SIGNOFF_TEMP", ""))
        except ValueError:
            raise MeasurementError("SIGNOFF_TEMP is not set to a temperature") from None
        figures = run(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"],
                      settings["SIGNOFF_NETLIST"], temperature)
    except MeasurementError as exc:
        print(f"error: model: {exc}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
