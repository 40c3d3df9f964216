"""Loop stability of both OTAs in their integrating phases (the stab bench).

A command bench: it breaks the loops inside the cells netlist that signoff supplies (the OTA
instance's INP, INN and CMC pins of lovis_int1 and lovis_int2 move to new nodes), runs
benches/stab.sp behind it, and computes each loop gain by Tian's method from the two AC runs
of each loop:

    Tv = -v(y)/v(x)            series voltage injected, x the OTA's side of the break
    Ti = i(y)/(1 - i(y))       1 A injected into x, i(y) the part that flows into y
    T  = (Tv Ti - 1)/(Tv + Ti + 2)

One margin computation serves the four loops: the crossover is the first frequency where |T|
falls through 1, and the phase margin is 180 deg plus the phase of T there, the phase followed
continuously from where |T| peaks below the crossover (a loop whose T is not within 90 deg of
positive real there has no negative feedback, and is refused). GBW and DC gain are those of the
OTA's differential gain v(out)/v(x) in the voltage run.
"""

import pathlib
import sys

import numpy as np

from measure import spice
from measure.waveform import read_wrdata, column

DECK = spice.ROOT / "benches" / "stab.sp"
CELLS = (("lovis_int1", "lovis_ota1"), ("lovis_int2", "lovis_ota2"))
PINS = ("INP", "INN", "CMC")
LOOPS = {"dm1": "OTA1 differential", "cm1": "OTA1 common mode",
         "dm2": "OTA2 differential", "cm2": "OTA2 common mode"}


def tian(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(vx, vy, iy):
    """Tian's loop gain from the voltage run (vx, vy) and the current run (iy)."""
    if np.any(vx == 0) or np.any(iy == 1):
        raise ValueError("a probe record is degenerate (zero OTA-side voltage or all current into y)")
    return tian(-vy / vx, iy / (1 - iy))


def falling_crossing(f, mag, level=1.0):
    """First frequency where mag falls through level, interpolated in log-log."""
    above = mag >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None
    i = index[0]
    lf, lm = np.log(f[i:i + 2]), np.log(mag[i:i + 2])
    return float(np.exp(lf[0] + (np.log(level) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


def margin(f, t):
    """Crossover frequency, phase margin (deg) and peak gain below the crossover (dB) of loop
    gain t over frequencies f."""
    f, t = np.asarray(f, float), np.asarray(t, complex)
    if len(f) < 3 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise ValueError("the frequencies must be positive and rise")
    if not np.all(np.isfinite(t)):
        raise ValueError("the loop gain has non-finite values")
    mag = np.abs(t)
    fc = falling_crossing(f, mag)
    if fc is None:
        raise ValueError("the loop gain never falls through 1")
    below = np.nonzero(f < fc)[0]
    peak = below[np.argmax(mag[below])]
    phase = np.unwrap(np.angle(t))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if np.cos(phase[peak]) <= 0:
        raise ValueError(f"the loop gain at {f[peak]:.3g} Hz is {np.degrees(phase[peak]):.0f} deg "
                         "from positive real: no negative feedback")
    # phase followed from the peak up to the crossover
    at_fc = np.interp(np.log(fc), np.log(f[peak:]), phase[peak:])
    return fc, 180.0 + float(np.degrees(at_fc)), float(20 * np.log10(mag[peak]))


def read_loop(path):
    """Frequencies and the complex records of one loop file written by benches/stab.sp."""
    data = read_wrdata(path, scale="frequency")
    f = column(data, "frequency")
    pairs = {}
    for name in ("vx", "vy", "iy", "vo"):
        if f"{name}_re" in data or f"{name}_im" in data:
            pairs[name] = column(data, f"{name}_re") + 1j * column(data, f"{name}_im")
    for name in ("vx", "vy", "iy"):
        if name not in pairs:
            raise ValueError(f"{path}: no {name} record")
    return f, pairs


def loop_figures(tag, path):
    """The figures of one loop: pm_TAG_deg, fc_TAG_mhz and tpk_TAG_db (the loop gain's peak
    below the crossover); gbwN_mhz and a0_N_db for the differential loops."""
    f, rec = read_loop(path)
    fc, pm, peak = margin(f, loop_gain(rec["vx"], rec["vy"], rec["iy"]))
    out = {f"pm_{tag}_deg": pm, f"fc_{tag}_mhz": fc / 1e6, f"tpk_{tag}_db": peak}
    if tag.startswith("dm"):
        if "vo" not in rec:
            raise ValueError(f"{path}: no OTA output record")
        gain = np.abs(rec["vo"] / rec["vx"])
        fu = falling_crossing(f, gain)
        if fu is None:
            raise ValueError(f"{path}: the OTA gain never falls through 1")
        n = tag[2:]
        out[f"gbw{n}_mhz"] = fu / 1e6
        out[f"a0_{n}_db"] = float(20 * np.log10(gain[0]))
    return out


def broken_netlist(text):
    lines = spice.logical_lines(text)
    for cell, ota in CELLS:
        lines, _ = spice.break_pins(lines, cell, ota, PINS)
    return "\n".join(lines) + "\n"


def main():
    try:
        workdir, header, netlist = spice.environment()
        broken = workdir / "cells_broken.spice"
        for tag in LOOPS:
            (workdir / f"{tag}.dat").unlink(missing_ok=True)
        broken.write_text(broken_netlist(pathlib.Path(netlist).read_text()))
        log = spice.run(spice.compose(DECK, header, broken), workdir, "stab")
        figures = spice.phase_operating_point(spice.echoed(log))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1
    failed = False
    for tag, what in LOOPS.items():
        try:
            figures.update(loop_figures(tag, workdir / f"{tag}.dat"))
        except (OSError, ValueError) as error:
            print(f"stab: {what} loop: {error}", file=sys.stderr)
            failed = True
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
