"""Order of the comparator's edges inside the whole modulator (design review R3).

In each cycle after the first decision: P2 falls (Cs2 and Cd2 leave OTA2's virtual ground),
then CKC rises and the comparator decides, then D and DB change (if the decision differs from
the last one), and only then P1D rises (DAC1 acts on D). A decision that lands while P2 is still
high would be fed back through DAC2 into the same phase.

Figures, each the least over the measured cycles, at 50% of VDDD:
- ckc_after_p2_ns: CKC's rise after P2's fall;
- d_after_p2_ns: the earlier of D's and DB's change after P2's fall, over cycles where D changes;
- p1d_after_d_ns: P1D's rise after the later of D's and DB's change, over the same cycles.
"""

import argparse
import sys

import numpy as np

from measure.waveform import column, crossings, read_wrdata, record_path, reset_release

# the whole-modulator deck's record: top-level nodes, and lovis_mod's nets inside XDUT
COLUMNS = (
    "time", "v(vddd)", "v(clk)", "v(rst)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.ckc)",
    "v(xdut.d)", "v(xdut.db)", "v(xdut.p1d)",
)
FIGURES = ("ckc_after_p2_ns", "d_after_p2_ns", "p1d_after_d_ns", "cycles", "d_changes")
EDGE_LEVEL = 0.5


def edges(data, vddd, name, edge):
    return crossings(column(data, "time"), column(data, name), EDGE_LEVEL * vddd, edge)


def changes(data, vddd, name):
    return np.sort(np.concatenate((edges(data, vddd, name, "rise"),
                                   edges(data, vddd, name, "fall"))))


def inside(times, start, stop):
    return times[(times >= start) & (times < stop)]


def first_in(times, start, stop, what):
    found = inside(times, start, stop)
    if len(found) == 0:
        raise ValueError(f"no {what} in the cycle from {start * 1e9:.2f} ns")
    return found[0]


def cycle_starts(data, vddd, release):
    """CLK rises from the one that starts the first P1 after the reset's release."""
    p1_rises = edges(data, vddd, "v(xdut.p1)", "rise")
    p1_rises = p1_rises[p1_rises > release]
    if len(p1_rises) == 0:
        raise ValueError("no P1 after the reset's release")
    clk_rises = edges(data, vddd, "v(clk)", "rise")
    before = np.nonzero(clk_rises < p1_rises[0])[0]
    if len(before) == 0:
        raise ValueError("no CLK rise before the first P1 after the release")
    return clk_rises[before[-1]:]


def measure(path):
    data = read_wrdata(path)
    for name in COLUMNS:
        column(data, name)
    t = column(data, "time")
    vddd = float(column(data, "v(vddd)")[-1])
    if not vddd > 0:
        raise ValueError(f"v(vddd) at the end of the record is {vddd:.4g} V")
    release = reset_release(t, column(data, "v(rst)"), vddd, column(data, "v(vddd)"))

    # the first cycle after the release has no decision (the comparator's reset is held half a
    # cycle longer); the last, partial cycle is left out
    starts = cycle_starts(data, vddd, release)
    cycles = list(zip(starts[1:-1], starts[2:]))
    if len(cycles) < 3:
        raise ValueError(f"{len(cycles)} whole cycles with a decision; at least 3 are needed")

    p2_falls = edges(data, vddd, "v(xdut.p2)", "fall")
    ckc_rises = edges(data, vddd, "v(xdut.ckc)", "rise")
    p1d_rises = edges(data, vddd, "v(xdut.p1d)", "rise")
    d_changes = changes(data, vddd, "v(xdut.d)")
    db_changes = changes(data, vddd, "v(xdut.db)")

    ckc_after_p2, d_after_p2, p1d_after_d = [], [], []
    for start, stop in cycles:
        where = f"the cycle from {start * 1e9:.2f} ns"
        p2 = first_in(p2_falls, start, stop, "P2 fall")
        ckc = first_in(ckc_rises, start, stop, "CKC rise")
        p1d = first_in(p1d_rises, start, stop, "P1D rise")
        ckc_after_p2.append(ckc - p2)
        d = inside(d_changes, start, stop)
        db = inside(db_changes, start, stop)
        if len(d) > 1 or len(db) > 1:
            raise ValueError(f"D changes {len(d)} times and DB {len(db)} times in {where}")
        if len(d) != len(db):
            raise ValueError(f"D and DB do not change together in {where}")
        if len(d):
            d_after_p2.append(min(d[0], db[0]) - p2)
            p1d_after_d.append(p1d - max(d[0], db[0]))
    if not d_after_p2:
        raise ValueError("D never changes in the measured cycles")

    return {
        "ckc_after_p2_ns": float(min(ckc_after_p2)) * 1e9,
        "d_after_p2_ns": float(min(d_after_p2)) * 1e9,
        "p1d_after_d_ns": float(min(p1d_after_d)) * 1e9,
        "cycles": len(cycles),
        "d_changes": len(d_after_p2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="order of P2, CKC, D and P1D in each cycle of the whole modulator")
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    args = parser.parse_args(argv)
    try:
        result = measure(record_path(args.file))
    except (OSError, ValueError) as error:
        print(f"order: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
