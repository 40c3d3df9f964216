"""Wake-up time from power-down release, and the repeatability of two wake-ups.

Counted from PD's fall (not from the reset's release, which comes later): the bias line VBP,
sampled at every CLK rise, stays within VBP_TOL of its final value, the reset is released, and
each integrator's output common mode has settled. An integrator's CM at the end of its active
phases keeps a steady pattern that follows the loop's bits (it moves with the integrator's
state), so it counts as settled from the first phase end after the release from which

- every phase end lies inside the band of the window's final FINAL_PHASES phase ends (their
  least to their largest) widened by CM_TOL on each side, and
- the mean of every MEAN_PHASES consecutive phase ends stays within MEAN_TOL of its final value
  (the mean of the window's last MEAN_PHASES), so that no drift is left under the pattern.

That phase end must leave the final band's FINAL_PHASES phase ends after it, or the window
never shows the integrator settled. The final mean's distance from VCM is printed as a static
error, not counted as settling. The end of the first active phase of the second integrator
after the release is the earliest the integrators can count as settled.

Each OTA's worst common-mode error is the largest distance from VCM at a phase end from the
wake-up time on, over both wake-ups (review finding W4: the CMFB must land the CM at VCM).
"""

import argparse
import os
import sys

import numpy as np

from measure.waveform import read_wrdata, column, crossings

VBP_TOL = 2e-3
CM_TOL = 5e-3
# phase ends at the end of a window whose least and largest give the final band
FINAL_PHASES = 16
# phase ends of the running mean, and how far it may lie from its final value
MEAN_PHASES = 8
MEAN_TOL = 2e-3
# phase-end samples are read this long before the phase's falling edge
BEFORE_END = 1e-9
# bits compared between the two wake-ups
REPEAT_BITS = 20


def settled_from(times, values, final, tol):
    """Earliest time from which every later value stays within tol of final."""
    outside = np.nonzero(np.abs(values - final) > tol)[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        raise ValueError("never settles inside the window")
    return times[outside[-1] + 1]


def cm_settled_from(times, values):
    """Earliest phase end from which the common mode keeps inside the final band and its running
    mean stays at its final value; returns (time, final mean)."""
    final = values[-FINAL_PHASES:]
    centre, half = (final.max() + final.min()) / 2, (final.max() - final.min()) / 2 + CM_TOL
    means = np.convolve(values, np.ones(MEAN_PHASES) / MEAN_PHASES, mode="valid")
    first = max(settled_from(times, values, centre, half),
                settled_from(times[:len(means)], means, means[-1], MEAN_TOL))
    if first > times[-FINAL_PHASES]:
        raise ValueError("the common mode never settles inside the window")
    return first, float(means[-1])


def wake_window(data, vddd, start, stop):
    t = column(data, "time")
    inside = lambda x: x[(x > start) & (x < stop)]
    pd_falls = inside(crossings(t, column(data, "v(pd)"), vddd / 2, "fall"))
    if len(pd_falls) == 0:
        raise ValueError("no PD release in the window")
    t_pd = pd_falls[0]
    # the window closes when PD is set again
    pd_rises = crossings(t, column(data, "v(pd)"), vddd / 2, "rise")
    pd_rises = pd_rises[(pd_rises > t_pd) & (pd_rises < stop)]
    if len(pd_rises):
        stop = pd_rises[0]
    rst_falls = crossings(t, column(data, "v(rst)"), vddd / 2, "fall")
    rst_falls = rst_falls[(rst_falls > t_pd) & (rst_falls < stop)]
    if len(rst_falls) == 0:
        raise ValueError("reset not released after PD")
    t_rst = rst_falls[0]
    ok_rises = crossings(t, column(data, "v(xdut.bias_ok)"), vddd / 2, "rise")
    ok_rises = ok_rises[(ok_rises > t_pd) & (ok_rises < stop)]
    if len(ok_rises) == 0:
        raise ValueError("BIAS_OK never rises after PD")

    # bias: VBP at each CLK rise, final value from the last five
    clk_rises = crossings(t, column(data, "v(clk)"), vddd / 2, "rise")
    clk_rises = clk_rises[(clk_rises > t_pd) & (clk_rises < stop)]
    if len(clk_rises) < 10:
        raise ValueError("too few clock cycles in the window")
    vbp = np.interp(clk_rises, t, column(data, "v(xdut.vbp)"))
    t_bias = settled_from(clk_rises, vbp, np.mean(vbp[-5:]), VBP_TOL)

    # integrators: output CM at the end of each active phase after the release
    vcm = column(data, "v(vcm)")
    ends = []
    for phase, plus, minus in (("p1", "o1p", "o1n"), ("p2", "o2p", "o2n")):
        falls = crossings(t, column(data, f"v(xdut.{phase})"), vddd / 2, "fall")
        falls = falls[(falls > t_rst) & (falls < stop)]
        if len(falls) < FINAL_PHASES:
            raise ValueError(f"{len(falls)} {phase} phase ends after the release, too few for the final band")
        at = falls - BEFORE_END
        cm = (np.interp(at, t, column(data, f"v(xdut.{plus})"))
              + np.interp(at, t, column(data, f"v(xdut.{minus})"))) / 2 - np.interp(at, t, vcm)
        ends.append((falls, cm))
    settled = [cm_settled_from(falls, cm) for falls, cm in ends]
    finals = [final for _, final in settled]
    t_int = max(max(t for t, _ in settled), ends[1][0][0])

    t_woken = max(t_bias, t_int, t_rst)
    worst = []
    for falls, cm in ends:
        after = cm[falls >= t_woken]
        if len(after) == 0:
            raise ValueError("no phase end after the wake-up")
        worst.append(float(after[np.argmax(np.abs(after))]))

    return {
        "t_pd": t_pd,
        "t_wake_us": (t_woken - t_pd) * 1e6,
        "t_bias_ok_us": (ok_rises[0] - t_pd) * 1e6,
        "t_rst_us": (t_rst - t_pd) * 1e6,
        "t_bias_us": (t_bias - t_pd) * 1e6,
        "cm1_mv": ends[0][1][:3] * 1e3,
        "cm2_mv": ends[1][1][:3] * 1e3,
        "cm_final_mv": [f * 1e3 for f in finals],
        "cm_worst_mv": [v * 1e3 for v in worst],
        "t_rst": t_rst,
    }


def bits_after(data, vddd, t_rst, count):
    t = column(data, "time")
    falls = crossings(t, column(data, "v(clk)"), vddd / 2, "fall")
    falls = falls[falls > t_rst][:count]
    if len(falls) < count:
        raise ValueError("too few bits after a release")
    levels = np.interp(falls, t, column(data, "v(dout)"))
    if np.any((levels > 0.1 * vddd) & (levels < 0.9 * vddd)):
        raise ValueError("output bit between the rails")
    return levels > vddd / 2


def measure(path, vddd, split):
    data = read_wrdata(path)
    t_end = column(data, "time")[-1]
    first = wake_window(data, vddd, 0.0, split)
    second = wake_window(data, vddd, split, t_end)
    bits_a = bits_after(data, vddd, first["t_rst"], REPEAT_BITS)
    bits_b = bits_after(data, vddd, second["t_rst"], REPEAT_BITS)
    result = {name: first[name] for name in ("t_bias_ok_us", "t_rst_us", "t_bias_us")}
    # every wake-up must meet the limit: the figure is the slower of the two
    result["t_wake_us"] = max(first["t_wake_us"], second["t_wake_us"])
    result["t_wake1_us"] = first["t_wake_us"]
    result["t_wake2_us"] = second["t_wake_us"]
    result["repeat_diff_bits"] = int(np.sum(bits_a != bits_b))
    result["cm1_final_mv"], result["cm2_final_mv"] = first["cm_final_mv"]
    # the signed error of largest size, of each OTA over both wake-ups, and the larger size
    for ota in range(2):
        pair = (first["cm_worst_mv"][ota], second["cm_worst_mv"][ota])
        result[f"cm{ota + 1}_worst_mv"] = max(pair, key=abs)
    result["cm_worst_mv"] = max(abs(result["cm1_worst_mv"]), abs(result["cm2_worst_mv"]))
    for k in range(3):
        result[f"cm1_err{k + 1}_mv"] = first["cm1_mv"][k]
        result[f"cm2_err{k + 1}_mv"] = first["cm2_mv"][k]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--split", type=float, required=True,
                        help="a time between the first wake-up window and the second, in s")
    args = parser.parse_args(argv)
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
        result = measure(os.path.join(os.environ.get("SIGNOFF_DIR", ""), args.file), vddd, args.split)
    except (KeyError, OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
