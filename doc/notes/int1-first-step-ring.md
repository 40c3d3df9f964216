# First integrator: the first P1 after reset rings (review W3, design review F1; open)

What was seen: the settle bench's step (first P1 after reset, input at +FS against DAC1 at -FS,
a 150 mV differential output step) does not settle smoothly. Read from the records of the CI run
of 2026-12-24 (settle bench, whole modulator, schematic), differential output of OTA1 in volts,
nanoseconds after P1 rises:

| corner, clock | 20 | 40 | 60 | 80 | 100 | 120 | 150 | 180 | 200 | 220 | final |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2 MHz | -0.220 | -0.064 | 0.079 | 0.193 | 0.223 | 0.184 | 0.145 | 0.147 | 0.149 | 0.150 | |
| tt, 200 kHz | -0.217 | -0.037 | 0.119 | 0.214 | 0.203 | 0.161 | 0.145 | 0.150 | 0.150 | 0.149 | 0.1494 |
| ss_cold, 2 MHz | -0.219 | -0.124 | -0.020 | 0.078 | 0.166 | 0.234 | 0.196 | 0.149 | 0.148 | 0.150 | |
| ss_cold, 200 kHz | -0.219 | -0.118 | -0.009 | 0.090 | 0.178 | 0.235 | 0.185 | 0.147 | 0.149 | 0.151 | 0.1495 |
| ff_hot, 2 MHz | -0.216 | -0.019 | 0.137 | 0.209 | 0.193 | 0.158 | 0.141 | 0.145 | 0.147 | 0.147 | |
| ff_hot, 200 kHz | -0.213 | 0.009 | 0.166 | 0.209 | 0.174 | 0.146 | 0.143 | 0.146 | 0.147 | 0.146 | 0.1474 |

The output first goes 0.22 V the wrong way: when P1D moves Cs1's left plates from the input to
the references, the virtual grounds follow the plates through Cs1 and the outputs follow the
virtual grounds through Ci1 before OTA1 can answer. OTA1 then slews, passes the final value at
60 to 90 ns and overshoots by about half the step (0.21 to 0.23 V at 100 to 120 ns) before it
settles. The settle figure (the 2 MHz value at 220 ns against the slow run's final value) is
read on the tail of that overshoot, and the slow run's final value itself moves by about 0.5 mV
over its long phase. So the figure moves with anything that shifts the ring's phase by a few
nanoseconds: with the VCMB replica of `ota-output-cm.md` it went from 0.34 to 0.56% at ss_cold,
and with 1 / 2 um CMFB ties against wider ones from 0.0002 to 0.59%.

Cause, as read from these records (no run isolates it yet): a large-signal step, slewing and an
overshoot well above what the small-signal margins give (stab: 56.9 to 64.9 deg for OTA1, which
would give under 10%), so the overshoot comes from the slew and its recovery through the
Miller loop, and from the turn-on of OTA1 in the same phase.

Runs that separate the causes (design deck outside the project's benches: lovis_int1 and
lovis_int2 with the bias block and ideal phases, input at +FS, D held at -FS, RST released one
cycle before; schematic, committed cells; differential output in volts at 60, 80, 100, 150 and
220 ns after P1 rises, tt / ss_cold):

| case | tt | ss_cold |
|---|---|---|
| as in the cells (P1D edge 1 ns) | 0.157, 0.199, 0.169, 0.149, 0.1493 | 0.105, 0.189, 0.188, 0.153, 0.1500 |
| P1D edge 20 ns (less feedforward) | 0.107, 0.195, 0.183, 0.149, 0.1493 | 0.054, 0.155, 0.200, 0.153, 0.1501 |
| the next P1, a second 150 mV step from 0.15 V | 0.284, 0.363, 0.352, 0.296, 0.2974 | 0.204, 0.279, 0.356, 0.314, 0.2991 |
| OTA1's Cc 1.5 pF instead of 1.0 pF | 0.137, 0.174, 0.161, 0.151, 0.1495 | 0.094, 0.167, 0.172, 0.154, 0.1505 |

A slower DAC edge removes the wrong-way jump but not the overshoot (30 to 33%), and the next
step overshoots as much (43 to 48% of its step), so neither the feedforward nor the first
turn-on after reset makes the ring. A larger Cc halves the overshoot (14 to 16%) but leaves a
slower tail (at ss_cold 0.5 mV above the committed cells' value at 220 ns). The overshoot is that of a loop
with much less margin than the stab bench's 57 to 65 degrees: in the phase itself OTA1 turns on
from its cut state each time (its Cc floats in the idle phase, Rz is open), and slews.

Next: find where the phase margin of the real phase goes (the turned-on OTA at its real CM, the
next stage's Cs2 and the CMFB caps as load, the Rz switch), then settle judged at its worst
window (review W3), before the VCMB replica can land.
