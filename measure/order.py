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

from measure.waveform import (changes, column, crossings, cycle_starts, each_edge, read_wrdata,
                              record_path, reset_release, within)

# the whole-modulator deck's record: top-level nodes, and lovis_mod's nets inside XDUT
COLUMNS = (
    "time", "v(vddd)", "v(clk)", "v(rst)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.ckc)",
    "v(xdut.d)", "v(xdut.db)", "v(xdut.p1d)",
)
FIGURES = ("ckc_after_p2_ns", "d_after_p2_ns", "p1d_after_d_ns", "cycles", "d_changes")
EDGE_LEVEL = 0.5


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
    level = EDGE_LEVEL * vddd
    starts = cycle_starts(t, column(data, "v(clk)"), column(data, "v(xdut.p1)"), level, release)
    cycles = list(zip(starts[1:-1], starts[2:]))
    if len(cycles) < 3:
        raise ValueError(f"{len(cycles)} whole cycles with a decision; at least 3 are needed")

    p2_falls = crossings(t, column(data, "v(xdut.p2)"), level, "fall")
    ckc_rises = crossings(t, column(data, "v(xdut.ckc)"), level, "rise")
    p1d_rises = crossings(t, column(data, "v(xdut.p1d)"), level, "rise")
    d_changes = changes(t, column(data, "v(xdut.d)"), level)
    db_changes = changes(t, column(data, "v(xdut.db)"), level)

    ckc_after_p2, d_after_p2, p1d_after_d = [], [], []
    for start, stop in cycles:
        where = f"the cycle from {start * 1e9:.2f} ns"
        p2 = each_edge(p2_falls, start, stop, "P2 fall")[0]
        ckc = each_edge(ckc_rises, start, stop, "CKC rise")[0]
        p1d = each_edge(p1d_rises, start, stop, "P1D rise")[0]
        ckc_after_p2.append(ckc - p2)
        d = within(d_changes, start, stop)
        db = within(db_changes, start, stop)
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
