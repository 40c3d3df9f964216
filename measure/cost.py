"""Simulation cost of a whole-modulator transient, a clock cycle at a time.

The deck writes ngspice's counts with `rusage traniter tranpoints accept rejected > FILE`; the
record gives the span and the clock period, and the run's netlist the MOS count of the top cell.
PSP evaluations are the MOS count times the Newton iterations, since every MOS is evaluated at
every iteration.
"""

import argparse
import re
import sys

import numpy as np

from measure.spice import MOS_MODELS
from measure.waveform import read_wrdata, column, crossings, record_path

COUNTS = {
    "Transient iterations": "iterations",
    "Transient timepoints": "tries",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
}


def read_counts(path):
    counts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*([A-Za-z ]+?)\s*=\s*(\S+)\s*", line)
            if not match or match.group(1) not in COUNTS:
                raise ValueError(f"{path}:{number}: unparsed line")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed count") from None
            counts[COUNTS[match.group(1)]] = value
    missing = [name for name in COUNTS.values() if name not in counts]
    if missing:
        raise ValueError(f"{path}: no count of {', '.join(missing)}")
    # ngspice counts one timepoint more than accepted and rejected together after an operating
    # point found by its transient fallback, so the sum is checked to within one
    if abs(counts["accepted"] + counts["rejected"] - counts["tries"]) > 1 or min(counts.values()) < 0:
        raise ValueError(f"{path}: accepted and rejected timepoints do not add up to those tried")
    return counts


def subcircuits(text):
    """{name: [model or subcircuit of each X instance]} of a flat SPICE netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, current = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            names = [t for t in tokens[1:] if "=" not in t]
            if not names:
                raise ValueError(f"instance without a model: {line.strip()}")
            found[current].append(names[-1].lower())
    return found


def mos_count(text, top):
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")

    def count(cell, path):
        if cell in path:
            raise ValueError(f"subcircuit {cell} instances itself")
        total = 0
        for model in cells[cell]:
            if model in MOS_MODELS:
                total += 1
            elif model in cells:
                total += count(model, path + (cell,))
        return total

    return count(top.lower(), ())


def cycles(path):
    """Clock cycles in the record: its span over the median CLK period."""
    data = read_wrdata(path)
    t = column(data, "time")
    clk = column(data, "v(clk)")
    rises = crossings(t, clk, (np.max(clk) + np.min(clk)) / 2, "rise")
    if len(rises) < 3:
        raise ValueError(f"{path}: fewer than three CLK rises")
    return (t[-1] - t[0]) / float(np.median(np.diff(rises)))


def measure(counts_path, record, netlist, top):
    counts = read_counts(counts_path)
    span = cycles(record)
    with open(netlist) as handle:
        mos = mos_count(handle.read(), top)
    if mos == 0:
        raise ValueError(f"no MOS in {top}")
    iterations = counts["iterations"] / span
    return {
        "cycles": span,
        "iterations_per_cycle": iterations,
        "points_per_cycle": counts["accepted"] / span,
        "rejected_per_cycle": counts["rejected"] / span,
        "mos": mos,
        "psp_evals_per_cycle": iterations * mos,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("counts", help="ngspice rusage output, relative to $SIGNOFF_DIR if set")
    parser.add_argument("record", help="wrdata file with time and v(clk)")
    parser.add_argument("netlist", help="the run's netlist")
    parser.add_argument("--top", default="lovis_mod")
    args = parser.parse_args(argv)
    try:
        result = measure(record_path(args.counts), record_path(args.record),
                         record_path(args.netlist), args.top)
    except (OSError, ValueError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
