# Single-ramp delays stop the modulator transient

What failed: with each delay built as one ramp (a 0.3/8 um nmos discharging a cap_cmim, a fast
pmos resetting it, a small restoring inverter), the whole-modulator dc bench at tt stopped with
"timestep too small, trouble with node xdut.xbias.pdb" between 5 and 13 us at every setting
tried, each time a few ns after a ramp crossed its inverter's threshold. The clock generator
alone ran through at some settings and stopped at others.

Cause: ngspice lets its step grow along a straight ramp, so the restoring inverter and the gates
after it switch inside one long step. PSP has no Newton limiting in ngspice, the linearised
gates overshoot one after the other, and the iterate diverges into a NaN
(`mod-newton-divergence.md`). A weak feedback nmos that snapped the ramp node moved the stop
earlier.

Fix: the delays are chains of long-channel inverters (lovis_dly), whose S-shaped edges make
ngspice shorten its step before the next gate switches. The time-out kept a ramp at first,
with a long-channel inverter after it; in the first cycle after reset, where no decision comes,
that ramp decides P1D, and runs with a 10 ns step limit stopped there. It is now three lovis_dly
stages from SH1 as well (`comp-slow-clock-edges.md` has the same fault inside the comparator).
