#!/usr/bin/env python3
"""Stock OpenROAD flow for vfc_counter"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "vfc_counter"
STAGES = ["synth", "floorplan", "place", "cts", "route"]
THREADS = 2

# Liberty and wire scale of each corner. The kit's extraction rules are nominal, and the
# slow and fast wires lie about 11% above and below them.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}

# Route metrics counted as violations: the detailed router's DRC markers after its last
# iteration, fill cells included, and the nets that break the antenna rule.
VIOLATION_METRICS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def worst_slacks(text):
    """Setup and hold slack in ns from the timing report of one corner."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"worst slack (max|min) {NUMBER}", line.strip())
        if match:
            if match[1] in found:
                raise FlowError(f"worst {match[1]} slack reported twice")
            found[match[1]] = float(match[2])
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the timing report")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_metrics(path):
    """The route stage's metrics file as a dictionary."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"route metrics in {path} are not a table")
    return metrics


def route_violations(metrics):
    """Violations of the routed design from the route stage's metrics."""
    total = 0
    for key in VIOLATION_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is missing or not a count: {value!r}")
        total += value
    return total


def design_size(text):
    """Cell count without fill, and cell area in um2, from the timing report."""
    total = fill = area = None
    for line in text.splitlines():
        if match := re.fullmatch(rf"Total\s+(\d+)\s+{NUMBER}", line.strip()):
            total = int(match[1])
        elif match := re.fullmatch(rf"Fill cell\s+(\d+)\s+{NUMBER}", line.strip()):
            fill = int(match[1])
        elif match := re.match(rf"Design area {NUMBER} um\^2", line.strip()):
            area = float(match[1])
    if total is None or area is None:
        raise FlowError("no cell count or design area in the timing report")
    return total - (fill or 0), area


def run_stage(stage, orfs, log):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
               f"NUM_CORES={THREADS}", stage]
    with open(log, "a") as stream:
        result = subprocess.run(command, cwd=orfs, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"stage {stage} failed, see {log}")


def time_corner(corner, orfs, work):
    library, rc_factor = CORNERS[corner]
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    routed = orfs / "results" / PLATFORM / DESIGN / "base" / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"no routed design at {routed}")
    environment = dict(os.environ, PLATFORM_DIR=str(platform),
                       CORNER_LIB=str(platform / "lib" / library), ROUTED_ODB=str(routed),
                       RC_FACTOR=str(rc_factor), CORNER_SPEF=str(work / f"{corner}.spef"),
                       COUNTER_SDC=str(FLOW / "constraint.sdc"))
    log = work / f"timing_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-threads", str(THREADS), "-exit",
                                 str(FLOW / "timing.tcl")],
                                cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at corner {corner} failed, see {log}")
    return log.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="run folder")
    arguments = parser.parse_args()

    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    work = arguments.work.resolve()
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    log = work / "flow.log"
    log.write_text("")
    start = time.monotonic()

    # Run the stock flow up to the routed design
    for stage in STAGES:
        print(f"{stage} ...", flush=True)
        run_stage(stage, orfs, log)
        print(f"{stage} done at {time.monotonic() - start:.0f} s", flush=True)

    # Time each corner in a session of its own
    slacks = {}
    for corner in CORNERS:
        text = time_corner(corner, orfs, work)
        slacks[corner] = worst_slacks(text)
        print(f"{corner}: setup slack {slacks[corner][0]:.3f} ns, "
              f"hold slack {slacks[corner][1]:.3f} ns", flush=True)
    cells, area = design_size(text)

    metrics = read_metrics(orfs / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    violations = route_violations(metrics)

    setup, hold = worst_over_corners(slacks)
    print(f"cells: {cells} without fill, cell area {area:.0f} um2")
    print(f"wall time: {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"counter flow: {error}", file=sys.stderr)
        sys.exit(1)
