"""Trim search bench"""

import argparse
import re
import subprocess
import sys

from napvfc.decks import BENCH, check_output, prepare, print_figures, read_figures, signoff_files
from napvfc.errors import MeasurementError
from napvfc.measure import falling_after_release
from napvfc.waveform import frequency
from napvfc.wrdata import read_wrdata

TARGET_HZ = 400e3
CODES = 128
CARRY = (63, 64)
MAX_STEPS = 4
PINS = 7
RECORD = ("v(fout)", "v(rst_n)")

# Line that ends each answer, and the prompt, which is cut off so that an error
# printed after it is still found
MARK = "trim_bench_ready"
PROMPT = re.compile(r"^ngspice \d+ -> ")

# Run length: release at 2 us, then falling edge 4 with 30% to spare
RELEASE_S = 2e-6
EDGES_NEEDED = 4.5
SPARE = 1.3

# Lowest frequencies of the first codes over the corners and crossings, with margin
FIRST_CODES = {0: 380e3, 63: 240e3, 64: 240e3, 127: 200e3}


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def check_code(code):
    if not 0 <= code < CODES or int(code) != code:
        raise MeasurementError(f"code {code} is outside 0 to {CODES - 1}")
    return int(code)


def line_code(first, second, target_period):
    """Code at which the line through two (code, period) points reaches the target period."""
    (code_a, period_a), (code_b, period_b) = first, second
    step = (period_b - period_a) / (code_b - code_a)
    if step <= 0:
        raise MeasurementError(
            f"the period at code {code_b} ({period_b * 1e6:.4g} us) is not longer than at "
            f"code {code_a} ({period_a * 1e6:.4g} us)")
    return code_a + (target_period - period_a) / step


def interpolate(frequencies, target=TARGET_HZ):
    """Code for the target, with the period linear in the code between the codes run."""
    points = sorted((code, 1 / f) for code, f in frequencies.items())
    if len(points) < 2:
        raise MeasurementError("two codes are needed to interpolate")
    target_period = 1 / target
    segment = 0
    while segment < len(points) - 2 and points[segment + 1][1] < target_period:
        segment += 1
    for first, second in zip(points, points[1:]):
        line_code(first, second, target_period)
    return line_code(points[segment], points[segment + 1], target_period)


def neighbours(estimate):
    """The code nearest the estimate and the one on the estimate's other side."""
    nearest = int(round(estimate))
    if not 0 <= nearest < CODES:
        raise MeasurementError(
            f"the target needs code {estimate:.1f}, outside 0 to {CODES - 1}: the trim cannot reach it")
    other = nearest + 1 if estimate > nearest else nearest - 1
    return [nearest] + ([other] if 0 <= other < CODES else [])


def best_code(frequencies, target=TARGET_HZ):
    """Code whose frequency is nearest the target, the lower code on a tie."""
    if not frequencies:
        raise MeasurementError("no code was run")
    return min(sorted(frequencies), key=lambda code: abs(frequencies[code] - target))


def carry_step(frequencies):
    """Fall of frequency from code 63 to 64, in % of the frequency at 64."""
    low, high = (frequencies[code] for code in CARRY)
    return (low - high) / high * 100


def code_commands(code, stop, record):
    """Commands that run one code and write its record.

    alterparam and reset give the deck's pin levels for the code. The trim sources
    of the harness are constants, which alterparam does not reach, so each is set
    by alter after the reset. The reset keeps the mismatch draw of the run.
    """
    return [
        f"alterparam code = {check_code(code)}",
        "reset",
        f"save {' '.join(RECORD)}",
        *(f"alter vtrim{pin} dc = $&level{pin}" for pin in range(PINS)),
        f"tran 2n {stop:.6g} 0 20n",
        f"wrdata {record} {' '.join(RECORD)}",
        "echo code = $&trim_code",
    ]


def read_answer(stream, mark, log, name):
    """What ngspice printed up to the mark, refused on an error or an early end."""
    lines = []
    while True:
        line = stream.readline()
        if not line:
            check_output("".join(lines), name, log.name)
            raise MeasurementError(f"{name}: ngspice ended before it answered (see {log.name})")
        log.write(line)
        if line.strip() == mark:
            break
        lines.append(PROMPT.sub("", line))
    text = "".join(lines)
    check_output(text, name, log.name)
    return text


class Ngspice:
    """One ngspice in pipe mode, driven a batch of commands at a time."""

    def __init__(self, deck):
        self.name = deck.name
        self.log = deck.with_suffix(".log").open("w")
        self.batches = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck.name], cwd=deck.parent, text=True, errors="replace",
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def send(self, commands):
        """Run the commands and return what ngspice printed for them."""
        self.batches += 1
        mark = f"{MARK} {self.batches}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*commands, f"echo {mark}"]))
            self.process.stdin.flush()
        except OSError:
            raise MeasurementError(
                f"{self.name}: the pipe to ngspice is lost (see {self.log.name})") from None
        return read_answer(self.process.stdout, mark, self.log, self.name)

    def close(self):
        """Quit ngspice, and refuse a failed exit."""
        self.log.write(self.process.communicate("quit\n")[0])
        self.log.close()
        if self.process.returncode != 0:
            raise MeasurementError(f"{self.name}: ngspice exited with {self.process.returncode}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
            return
        self.process.kill()
        self.log.write(self.process.communicate()[0])
        self.log.close()


class Search:
    def __init__(self, spice, folder):
        self.spice, self.folder = spice, folder
        self.frequencies = {}

    def run(self, code, stop):
        """Frequency at 0.8 V input over periods 2 to 4 after release."""
        record = self.folder / f"code_{code:03d}.txt"
        record.unlink(missing_ok=True)
        answer = self.spice.send(code_commands(code, stop, record.name))

        # Check that ngspice ran this code, to the end
        printed = read_figures(answer, self.spice.name).get("code")
        if printed != code:
            raise MeasurementError(
                f"{self.spice.name}: code {code} was asked for, ngspice reports {printed}")
        table = read_wrdata(record, RECORD)
        end = table["time"][-1]
        if end < stop * (1 - 1e-4):
            raise MeasurementError(
                f"{record.name} ends at {end * 1e6:.4g} us, short of {stop * 1e6:.4g} us")

        falling, _ = falling_after_release(table)
        f = frequency(falling, 2, 4)
        progress(f"code {code}: {f / 1e3:.3f} kHz")
        return f

    def measure(self, codes, slowest_hz):
        """Run the codes not yet run, one after another, each long enough for slowest_hz."""
        for code in dict.fromkeys(codes):
            if code not in self.frequencies:
                self.frequencies[code] = self.run(code, run_length(slowest_hz(code)))


def run_length(slowest_hz):
    return RELEASE_S + SPARE * EDGES_NEEDED / slowest_hz


def next_step(frequencies, target=TARGET_HZ):
    """The next code to run when no two neighbouring codes run so far bracket the target.

    The frequency falls as the code rises. Returns None once the target is bracketed,
    or when the code nearest it is 0 or 127 with the target beyond.
    """
    code = best_code(frequencies, target)
    if code - 1 in frequencies and frequencies[code - 1] >= target >= frequencies[code]:
        return None
    if code + 1 in frequencies and frequencies[code] >= target >= frequencies[code + 1]:
        return None
    step = code + 1 if frequencies[code] > target else code - 1
    return step if 0 <= step < CODES else None


def run(folder, header, netlist):
    deck = prepare(BENCH / "trim.spice", folder / "trim_search.sp", header, netlist,
                   control=False)
    with Ngspice(deck) as spice:
        spice.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
        return find_code(Search(spice, folder))


def find_code(search):
    # Bracket the target with the end codes and the major carry
    search.measure(list(FIRST_CODES), FIRST_CODES.get)
    first = dict(search.frequencies)
    estimate = interpolate(first)
    progress(f"interpolated code {estimate:.2f}")

    # Try the nearest code and its neighbour
    slowest = lambda code: min(first[127], TARGET_HZ)
    candidates = neighbours(estimate)
    search.measure(candidates, slowest)

    # Walk on while the line's bend leaves the target outside the codes run
    tried = {code: search.frequencies[code] for code in candidates}
    for _ in range(MAX_STEPS):
        step = next_step(tried)
        if step is None:
            break
        progress(f"target not bracketed, trying code {step}")
        search.measure([step], slowest)
        tried[step] = search.frequencies[step]
    else:
        raise MeasurementError(f"the target is not bracketed after {MAX_STEPS} more codes")
    code = best_code(tried)
    f_trimmed = search.frequencies[code]
    ends = {end: first[end] for end in (0, CODES - 1)}

    return [
        ("code", code),
        ("code_interpolated", estimate),
        ("codes_run", len(search.frequencies)),
        ("f_trimmed_khz", f_trimmed / 1e3),
        ("trim_error_pct", (f_trimmed - TARGET_HZ) / TARGET_HZ * 100),
        ("carry_step_pct", carry_step(first)),
        ("bend_codes_64", interpolate(ends, first[64]) - 64),
        ("f_code0_khz", first[0] / 1e3),
        ("f_code63_khz", first[63] / 1e3),
        ("f_code64_khz", first[64] / 1e3),
        ("f_code127_khz", first[127] / 1e3),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m napvfc.trim_bench",
        description="Find the trim code that sets 400 kHz at 0.8 V input, and the carry step.")
    parser.parse_args(argv)

    # Measure everything before printing a figure
    try:
        figures = run(*signoff_files())
    except MeasurementError as exc:
        print(f"error: trim: {exc}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
