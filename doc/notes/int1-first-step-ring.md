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

Next: runs that separate the feedforward (a slower P1D edge or series resistance in DAC1), the
slew (OTA1's tail and second-stage current against Cc) and the turn-on (the same step a cycle
later, OTA1 already on); then settle judged at its worst window (review W3), before the VCMB
replica can land.
