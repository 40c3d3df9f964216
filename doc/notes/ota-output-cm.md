# OTA output common mode off VCM (review W4, design review F2; open, one attempt recorded)

What failed: OTA2's output common mode sits about 110 mV below VCM at ff_hot (OTA1 about
40 mV), which left the first bits after two wake-ups different once the comparator lost its
simulator loads (`comp-output-loads.md`). OTA2's CM does not drift after a wake-up: it lies
inside its steady band from 1.15 us after PD's fall at ff_hot. The 11.9 us wake-up once given
here was set by OTA1's steady CM pattern under an earlier rule of `measure/wake.py`
(`wake-cm-pattern.md`); wake_up is met, 2.65 us at every corner.

Cause, in two parts, traced with a design deck of both integrator cells, the bias block and
ideal phases, an ideal comparator closing the loop at zero input, 16 cycles, output CM read at
the end of each active phase (schematic, outside the project's benches; the shunt and tie hold
after EN 9 ns, as the clk bench measures it at every corner, unless a row says otherwise):

- The switched-capacitor CMFB carries only changes: in the idle phase it ties CMC to VCMB with
  the output shunted to VCM, so in the active phase CMC = VCMB + k (CM - VCM), with k about 0.3.
  The output CM therefore ends at VCM + (CMC needed - VCMB)/k. VCMB came from a diode of the bias
  block (L 1 um at 1 uA/um); the level the second stage needs comes from the first-stage loads
  (L 8 and 4 um) mirrored into output devices of another length (2 and 1 um), and from the
  supply switch's drop. The two part over the corners.
- At each turn-on the OTA's internal supply jumps about 0.3 V and the loads' gate-source
  capacitance lifts CMC 40 to 50 mV while it is still tied. With VCMB at 0.55 V at ss_cold both
  halves of the 1 and 2 um tie are near threshold, and 9 ns after EN CMC was still about 25 mV
  high when the tie opened.

| cut (design deck, output CM error at the phase end, OTA1 / OTA2, mV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| as landed: VCMB from the bias block; hold 10 ns | -8 / -28 | -43 / -67 | -35 / -111 |
| replica of each OTA as a diode (no hold loop), 5 pF; hold 10 ns | +22 / +46 | -50 / -74 | +32 / +64 |
| replica with its output held at VCM, 0.9 pF on VCMB; hold 10 ns | -38 / -75 | -64 / -95 | -61 / -126 |
| the same, VCMB behind 15 kOhm and 20 pF; hold 10 ns | 0 / -4 | -60 / -90 | -1 / -10 |
| and a three-times mirror into the gate diode, 10 pF (landed) | +2 / -2 | -60 / -91 | +4 / -9 |
| and tie halves of 4 / 4, 8 / 16 and 8 / 8 um | +8 / +4; -14 / -14; +10 / +6 | -23 / -55; -8 / -16; +9 / -9 | +9 / -4; -12 / -25; +10 / -4 |
| 1 / 2 um ties and 11 fF (OTA1) and 20 fF (OTA2) from ENB to CMC (landed) | +5 / +2 | -2 / 0 | +7 / -4 |

The diode replica has its output device at 0.6 V and its load at 0.55 V instead of 0.25 and
0.9 V, and lengths of 1 and 2 um make that a few per cent of current, which k multiplies by
about three. With its output held at VCM the replica gives the right level, but on 0.9 pF each
turn-on's tie charge moved VCMB by 15 to 25 mV; behind a filter the tie sees a stiff line.

Wider ties took the turn-on lift off at ss_cold, but they cost settling: the settle bench at
ss_cold (signoff sim, whole modulator, schematic) gave 0.0002, 0.13, 0.42, 0.46 and 0.59% with
ties of 1 / 2, 2 / 2, 4 / 4, 4 / 8 and 8 / 8 um (limit 0.5%), and 0.63% with the bias block's
VCMB and 8 / 8 um. So the ties keep their 1 and 2 um, and a capacitor from the OTA's ENB, which
falls as VDDI rises, cancels the lift at its source.

Tried (kept in the repository's branch w4-replica, not in the cells): `lovis_vcmb1` and `lovis_vcmb2`, one replica of
each OTA as it runs when on (supply switches at the OTA's drop, a tail finger, the input device
at VCM, the first-stage loads as a diode, one output finger and one load finger, at the OTA's
densities) with a small amplifier that holds the replica's output at VCM; VCMB leaves through
15 kOhm and 10 pF, and the bias block no longer makes it. In PD the replica is off (VBP at VDDA),
VCMB is held at VDDA and the hold loop's output at VSSA, so that every wake-up starts from one
state (with neither held, the wake bench's two wake-ups gave 10 and 6 differing first bits at tt
and ss_cold; the first phases after release still see VCMB on its way down). Each replica is
17 MOS and draws 17 uA (OTA1) or 12 uA (OTA2), about 35 uW at tt. Each OTA has the kick
capacitor from ENB to CMC.

What those cells gave (signoff sim of the project's benches, whole modulator, schematic):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake: slower wake-up (us, the earlier wake rule) | 2.65 | 3.65 | 2.15 (the landed cells then 11.9) |
| wake: worst output CM error from the wake-up on, either OTA (mV) | 5.2 | 2.4 | 7.7 (was about 110) |
| wake: differing bits of the first 20 after two wake-ups | 8 | 6 | 0 |
| settle: error at 220 ns (%, limit 0.5) | 0.19 | 0.56 | 0.36 |

The same with 2.5 pF on VCMB gave 0, 0 and 0 differing bits, but 0.58% of settling error at
ss_cold and a wake-up of 11.9 us at ff_hot by the earlier wake rule, then read as OTA2's CM,
25 mV low, drifting; that record was not read again under the present rule. So the common mode
lands at VCM, but a row that holds today would miss, and the cells stay as they were.

Why the settling row moves with the CM: at the first P1 after reset the first integrator's
differential output rings. At ss_cold it passes 0.16 to 0.18 V at 100 ns and 0.18 to 0.21 V at
150 ns on its way to 0.150 V, and the bench's figure is where that ringing happens to be at
220 ns against the 10-times-slower run's final value, which itself drifts by about 0.5 mV over
its long phase as the CM sags. Any change of the CM moves the ringing's phase at 220 ns, which is
why ties of 1 / 2 um with the replica gave 0.0002% and every larger tie 0.13 to 0.59%. The
settle row as it stands holds by the phase of a ring, not by settling; the repair is design
review F1 and review W3 (OTA1's gain and the settle bench's worst window), which comes before
this one can land. Next: damp the first integrator's step response (its ringing at the first P1
after reset), then the replica and the kick capacitors again, with the nine whole runs.
