import argparse
import sys

import numpy as np

from measure import waveform
from measure.waveform import (read_wrdata, column, crossings, average, record_path, reset_release,
                              within, each_edge)

# columns of the clk bench's wrdata record, in any order
COLUMNS = (
    "time", "v(vddd)", "v(clk)", "v(bias_ok)", "v(p1)", "v(p1d)", "v(p2)", "v(p2d)",
    "v(sh1)", "v(sh2)", "v(en1)", "v(en2)", "v(ckc)", "v(rst)", "v(d)", "v(db)", "v(done)",
    "i(vddd)",
)
# falling signal first, rising second
PAIRS = (
    ("p2", "p1"), ("p2d", "p1d"), ("p2", "p1d"), ("p2d", "p1"), ("p2", "en1"), ("en2", "sh2"),
    ("p1", "p2"), ("p1d", "p2d"), ("p1d", "p2"), ("p1", "p2d"), ("en1", "p2"), ("en1", "sh1"),
)
# enable rising, then its shunt falling
HOLDS = (("en1", "sh1"), ("en2", "sh2"))
# top plate falling, then bottom plate falling
BOTTOM_PLATES = (("p2", "p2d"), ("p1", "p1d"))
# thresholds, fractions of VDDD
NONOVERLAP_LEVEL = 0.1
EDGE_LEVEL = 0.5
RESET_LEVEL = 0.1
FIGURES = (
    "nonoverlap_ns", "shunt_hold_ns", "bottom_plate_ns", "bottom_plate_max_ns",
    "p1d_after_d_ns", "p1d_delay_ns", "decision_ns", "rst_release_ns", "power_uw",
)


def edges(data, vddd, signal, edge, fraction=EDGE_LEVEL):
    t = column(data, "time")
    return crossings(t, column(data, f"v({signal})"), fraction * vddd, edge)


def changes(data, vddd, signal):
    return waveform.changes(column(data, "time"), column(data, f"v({signal})"), EDGE_LEVEL * vddd)


def next_edge(times, after, stop, what):
    later = times[(times > after) & (times < stop)]
    if len(later) == 0:
        raise ValueError(f"{what} does not come after {after * 1e9:.2f} ns, within its cycle")
    return later[0]


def cycle_starts(data, vddd, release):
    starts = waveform.cycle_starts(column(data, "time"), column(data, "v(clk)"),
                                   column(data, "v(p1)"), EDGE_LEVEL * vddd, release)
    if len(starts) < 3:
        raise ValueError("the record ends before the second cycle after the release is whole")
    return starts


def intervals(data, vddd, cycles, first, second, fraction=EDGE_LEVEL):
    # from each first edge in a cycle to the next second edge in the same cycle
    (first_signal, first_edge), (second_signal, second_edge) = first, second
    starts = edges(data, vddd, first_signal, first_edge, fraction)
    ends = edges(data, vddd, second_signal, second_edge, fraction)
    first_name = f"{first_signal.upper()} {first_edge}"
    second_name = f"{second_signal.upper()} {second_edge}"
    values = []
    for start, stop in cycles:
        for when in each_edge(starts, start, stop, first_name):
            values.append(next_edge(ends, when, stop, f"{second_name} after {first_name}") - when)
    return np.array(values)


def check_decisions(data, vddd, first_cycle, cycles):
    t = column(data, "time")
    d = column(data, "v(d)")

    # reset level through the first cycle
    start, stop = first_cycle
    inside = d[(t >= start) & (t <= stop)]
    highest = max(np.max(inside, initial=-np.inf), *np.interp([start, stop], t, d))
    if highest >= RESET_LEVEL * vddd:
        raise ValueError(f"D reaches {highest:.3f} V, above its reset level, in the first cycle")

    # at most one change a cycle
    for signal in ("d", "db"):
        times = changes(data, vddd, signal)
        for start, stop in cycles:
            count = len(within(times, start, stop))
            if count > 1:
                where = f"the cycle from {start * 1e9:.2f} ns"
                raise ValueError(f"{signal.upper()} changes {count} times in {where}")


def decision_timing(data, vddd, cycles):
    ckc_rises = edges(data, vddd, "ckc", "rise")
    d_changes = changes(data, vddd, "d")
    db_changes = changes(data, vddd, "db")
    p1d_rises = edges(data, vddd, "p1d", "rise")
    done_rises = edges(data, vddd, "done", "rise")
    after_d, p1d_delay, decision = [], [], []
    for start, stop in cycles:
        for ckc in each_edge(ckc_rises, start, stop, "CKC rise"):
            valid = max(next_edge(d_changes, ckc, stop, "D change after CKC rise"),
                        next_edge(db_changes, ckc, stop, "DB change after CKC rise"))
            p1d = next_edge(p1d_rises, ckc, stop, "P1D rise after CKC rise")
            done = next_edge(done_rises, ckc, stop, "DONE rise after CKC rise")
            after_d.append(p1d - valid)
            p1d_delay.append(p1d - ckc)
            decision.append(done - ckc)
    return min(after_d), max(p1d_delay), max(decision)


def measure(path):
    data = read_wrdata(path)
    for name in COLUMNS:
        column(data, name)
    t = column(data, "time")
    vddd = float(column(data, "v(vddd)")[-1])
    if not vddd > 0:
        raise ValueError(f"v(vddd) at the end of the record is {vddd:.4g} V")

    # cycles from the second after the release
    release = reset_release(column(data, "time"), column(data, "v(rst)"), vddd, column(data, "v(vddd)"))
    ok_rises = edges(data, vddd, "bias_ok", "rise")
    if len(ok_rises) == 0:
        raise ValueError("BIAS_OK never rises")
    starts = cycle_starts(data, vddd, release)
    first_cycle = (starts[0], starts[1])
    cycles = list(zip(starts[1:-1], starts[2:]))
    check_decisions(data, vddd, first_cycle, cycles)

    # non-overlap of every pair
    pairs = {}
    for falling, rising in PAIRS:
        values = intervals(data, vddd, cycles, (falling, "fall"), (rising, "rise"),
                           NONOVERLAP_LEVEL)
        pairs[f"{falling}>{rising}"] = float(np.min(values)) * 1e9

    holds = [np.min(intervals(data, vddd, cycles, (enable, "rise"), (shunt, "fall")))
             for enable, shunt in HOLDS]
    plates = [intervals(data, vddd, cycles, (top, "fall"), (bottom, "fall"))
              for top, bottom in BOTTOM_PLATES]
    after_d, p1d_delay, decision = decision_timing(data, vddd, cycles)

    # supply power over the measured cycles
    power = -column(data, "i(vddd)") * column(data, "v(vddd)")
    power_uw = average(t, power, starts[1], starts[-1]) * 1e6

    return {
        "nonoverlap_ns": min(pairs.values()),
        "shunt_hold_ns": float(min(holds)) * 1e9,
        "bottom_plate_ns": float(min(np.min(side) for side in plates)) * 1e9,
        "bottom_plate_max_ns": float(max(np.max(side) for side in plates)) * 1e9,
        "p1d_after_d_ns": float(after_d) * 1e9,
        "p1d_delay_ns": float(p1d_delay) * 1e9,
        "decision_ns": float(decision) * 1e9,
        "rst_release_ns": float(release - ok_rises[0]) * 1e9,
        "power_uw": power_uw,
        "pairs": pairs,
        "cycles": len(cycles),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="phase, decision and reset timing and supply power of the clock generator")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    args = parser.parse_args(argv)
    try:
        result = measure(record_path(args.file))
    except (OSError, ValueError) as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
