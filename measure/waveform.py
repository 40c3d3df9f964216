"""Reading ngspice wrdata files and finding threshold crossings."""

import os

import numpy as np


def read_wrdata(path, scale="time"):
    """Read a file written with wr_singlescale and wr_vecnames; return {name: array}. Its first
    column is the scale (time, or frequency for an AC record), which must rise."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: no header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(v) for v in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    values = columns.get(scale)
    if values is None:
        raise ValueError(f"{path}: no {scale} column")
    if np.any(np.diff(values) < 0):
        raise ValueError(f"{path}: {scale} is not monotonic")
    return columns


def column(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise ValueError(f"no column {name}; have {sorted(data)}") from None


def crossings(t, v, level, edge):
    """Times where v crosses level, rising (edge='rise') or falling (edge='fall')."""
    if edge not in ("rise", "fall"):
        raise ValueError("edge must be 'rise' or 'fall'")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def changes(t, v, level):
    """Times where v crosses level either way, in order."""
    return np.sort(np.concatenate((crossings(t, v, level, "rise"), crossings(t, v, level, "fall"))))


def within(times, start, stop):
    return times[(times >= start) & (times < stop)]


def each_edge(times, start, stop, what):
    """The edges in [start, stop); a cycle without one is an error."""
    found = within(times, start, stop)
    if len(found) == 0:
        raise ValueError(f"no {what} in the cycle from {start * 1e9:.2f} ns")
    return found


def cycle_starts(t, clk, p1, level, release):
    """CLK rises from the one that starts the first P1 after the reset's release (RST falls
    just after that CLK rise)."""
    p1_rises = crossings(t, p1, level, "rise")
    p1_rises = p1_rises[p1_rises > release]
    if len(p1_rises) == 0:
        raise ValueError("no P1 after the reset's release")
    clk_rises = crossings(t, clk, level, "rise")
    before = np.nonzero(clk_rises < p1_rises[0])[0]
    if len(before) == 0:
        raise ValueError("no CLK rise before the first P1 after the release")
    return clk_rises[before[-1]:]


def average(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal on the simulator's own grid."""
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("averaging window outside the record")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.trapezoid(values, grid) / (stop - start))


def record_path(name):
    """A post script's record: relative to $SIGNOFF_DIR, where signoff runs the bench, if set."""
    if not os.path.isabs(name) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    return name


def reset_release(t, rst, vddd, supply):
    """RST's first fall once the supply is up (from 90% of vddd); the benches ramp their
    supplies from 0 V, so RST starts low with them."""
    up = crossings(t, supply, 0.9 * vddd, "rise")
    if len(up):
        start = up[0]
    elif supply[0] >= 0.9 * vddd:
        start = t[0]
    else:
        raise ValueError("the supply never comes up")
    if np.interp(start, t, rst) < vddd / 2:
        raise ValueError("reset is not asserted once the supply is up")
    falls = crossings(t, rst, vddd / 2, "fall")
    falls = falls[falls > start]
    if len(falls) == 0:
        raise ValueError("reset is never released")
    release = falls[0]
    if np.any(crossings(t, rst, vddd / 2, "rise") > release):
        raise ValueError("reset is asserted again after its release")
    return release
