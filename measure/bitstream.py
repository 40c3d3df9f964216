"""Bitstream mean and supply power of a whole-modulator transient.

The bench writes, with wrdata, the clock, the output bit, the reset, the bench-side input
and reference sources and the two supply currents. Bits are read at each CLK fall after
the reset's release (D changes only just after a CLK rise), the first DISCARD are dropped
and the mean of the next COUNT, on a +-1 scale, is compared with the ideal
(VINP - VINN) / (VREFP - VREFN).

A record is refused when RST rises again after its release, or when DOUT changes later than
DECISION_WINDOW after the last CLK rise: either means that a latch changed state without its
cause, which a failed solver step can do.
"""

import argparse
import sys

import numpy as np

from measure.waveform import (read_wrdata, column, crossings, changes, average, record_path,
                              reset_release)

DISCARD = 20
COUNT = 300
# a sampled bit must sit within 10% of a rail
RAIL_MARGIN = 0.1
# DOUT follows the decision a few ns after each CLK rise (4 to 7 ns in the clk bench)
DECISION_WINDOW = 50e-9


def read_bits(t, clk, dout, vddd, release):
    """The output bit at each CLK fall after release, as +1 or -1."""
    instants = crossings(t, clk, vddd / 2, "fall")
    instants = instants[instants > release]
    levels = np.interp(instants, t, dout)
    low = levels < RAIL_MARGIN * vddd
    high = levels > (1 - RAIL_MARGIN) * vddd
    if not np.all(low | high):
        bad = instants[~(low | high)][0]
        raise ValueError(f"output bit between the rails at {bad:.4e} s")
    return instants, np.where(high, 1.0, -1.0)


def check_decision_window(t, clk, dout, vddd, release, window=DECISION_WINDOW):
    """Every DOUT change after the release lies within window of the CLK rise before it."""
    rises = crossings(t, clk, vddd / 2, "rise")
    for change in changes(t, dout, vddd / 2):
        if change <= release:
            continue
        before = rises[rises <= change]
        if len(before) == 0 or change - before[-1] > window:
            after = (change - before[-1]) * 1e9 if len(before) else float("nan")
            raise ValueError(f"DOUT changed at {change:.4e} s, {after:.1f} ns after the CLK rise, "
                             f"outside its {window * 1e9:.0f} ns decision window")


def bitstream_mean(bits, discard=DISCARD, count=COUNT):
    if len(bits) < discard + count:
        raise ValueError(f"only {len(bits)} bits after release, need {discard + count}")
    return float(np.mean(bits[discard:discard + count]))


def measure(path, discard=DISCARD, count=COUNT):
    data = read_wrdata(path)
    t = column(data, "time")
    vdda = float(column(data, "v(vdda_s)")[-1])
    vddd_source = column(data, "v(vddd_s)")
    vddd = float(vddd_source[-1])
    if vddd <= 0:
        raise ValueError("VDDD source is not up at the end of the record")
    release = reset_release(t, column(data, "v(rst)"), vddd, vddd_source)
    clk, dout = column(data, "v(clk)"), column(data, "v(dout)")
    check_decision_window(t, clk, dout, vddd, release)
    instants, bits = read_bits(t, clk, dout, vddd, release)
    mean = bitstream_mean(bits, discard, count)
    # window of the counted bits: from the CLK fall before the first to the one after the last
    period = float(np.median(np.diff(instants)))
    start = instants[discard] - period / 2
    stop = instants[discard + count - 1] + period / 2
    if stop > t[-1]:
        raise ValueError("record ends inside the counted window")
    # the sources ramp up with the supplies, so the ideal is read over the counted window
    counted = (t >= start) & (t <= stop)
    vin = column(data, "v(vinp_s)")[counted] - column(data, "v(vinn_s)")[counted]
    vref = column(data, "v(vrefp_s)")[counted] - column(data, "v(vrefn_s)")[counted]
    if np.min(np.abs(vref)) <= 0:
        raise ValueError("reference source is zero")
    ideal = float(np.median(vin / vref))
    power = -(average(t, column(data, "i(vdda)"), start, stop) * vdda
              + average(t, column(data, "i(vddd)"), start, stop) * vddd)
    return {
        "mean": mean,
        "ideal": ideal,
        "mean_err": mean - ideal,
        "power_uw": power * 1e6,
        "t_release_us": release * 1e6,
        "bits": bits,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--bits", help="also write the counted bits, one a line, here")
    args = parser.parse_args(argv)
    try:
        result = measure(record_path(args.file))
    except (OSError, ValueError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name in ("mean", "ideal", "mean_err", "power_uw", "t_release_us"):
        print(f"{name} = {result[name]:.6g}")
    if args.bits:
        counted = result["bits"][DISCARD:DISCARD + COUNT]
        with open(args.bits, "w") as handle:
            handle.write("\n".join("1" if b > 0 else "0" for b in counted) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
