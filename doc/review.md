# Design review: runs that answer each finding

The findings are those of the plan's design review (`doc/design_review.rst`). For each we give
the bench or test that answers it, its result at the corners where it was run, and what is not
run yet. Every figure comes from the schematic (kit devices, junction areas, estimated wire
loads) in ngspice 45, in the run named in the last column; none is extracted or comes from a
model. The failures on the extracted first integrator and at the range crossings (W3, and the
list at the end) are stated in words, without figures: the project's benches did not make those
runs.

| finding | run that answers it | result | corners run |
|---|---|---|---|
| R1 OTA switched by its bias gates | `settle`: first integrator inside the whole modulator (real bias, clock generator, supply switches, switches, loads), first P1 after reset, input at +FS against DAC1 at -FS (the largest step), OTA1 turned on at the phase start | error 220 ns after P1 rises: 0.235% (tt), 0.329% (ss_cold), 0.444% (ff_hot); met, but only for this case: the output still rings by about 0.5 mV near 220 ns, and the harder case of review finding W3 (the largest state with the largest opposite step) is not built yet | tt, ss_cold, ff_hot |
| R2 CMFB switches and reference | `stab`: CMFB loop margins on the cells; `wake`: each OTA's worst output CM error at a phase end from the wake-up on | CMFB margins 117.9/119.4/137.3 deg (OTA1) and 115.0/112.0/167.9 deg (OTA2) at tt/ss_cold/ff_hot (CI run of 2026-12-24). Worst output CM error from the wake-up on: OTA1 -11/-44/-41 mV, OTA2 -31/-68/-113 mV from VCM (signoff sim of wake with the present settling rule, schematic, 2026-12-24): the CM reference (VCMB) does not track the second stage, still open (W4 below) | tt, ss_cold, ff_hot |
| R3 comparator fires during DAC2 | `order`: the whole modulator's first 14 us (about ten cycles after RST's release), every cycle with a decision timed by `measure/order.py`; `clk`: least non-overlap over every pair and edge after release, P1D after D valid | whole modulator: CKC rises 0.28/0.32/0.26 ns after P2's fall (50% levels), D changes 2.8/4.3/2.1 ns after it, and P1D rises 16.8/15.5/18.6 ns after D and DB have both changed, at tt/ss_cold/ff_hot (15, 12 and 18 cycles, 9, 7 and 11 of them with a new decision); least non-overlap 7.56/7.82/7.90 ns at tt/ss_cold/ff_hot; CKC rises from the slow clock copy once P2 has fallen; P1D 15.3/13.2/17.2 ns after D valid. In the whole modulator, `transfer` runs to the end in CI at tt (mean error -0.0067/0/0 at -0.5/0/+0.5 FS); `dc` is stopped by CI for run time, and signoff's dc decks run to the end outside CI gave -0.0033/-0.0033/-0.01 at tt/ss_cold/ff_hot and -0.0033/-0.0033/-0.01 for three mismatch samples at tt. | tt, ss_cold, ff_hot |
| R4 reset released before the bias is up | `startup` (BIAS_OK in a 100 us supply ramp), `bias` (after PD), `wake` (BIAS_OK and RST times, two wake-ups) | BIAS_OK rises at 89.9/90.4/89.6% of the output current in a ramp and at 91.7/91.9/88.3% after PD; after PD's fall BIAS_OK comes at 1.00/1.51/0.63 us and RST is released at 1.15/1.65/0.65 us; the two wake-ups give the same first 20 bits at every corner (row wake_repeat); the first of them are taken while the integrators still settle (1.15 to 2.65 us after PD's fall), and at ff_hot OTA2's output CM sits 110 mV below VCM (W4), so that row holds with little margin there | tt, ss_cold, ff_hot |
| R5 overload | none yet | not run: the overload detector is not built | none |
| R6 input CM window | `dc` at ss_cold with the input CM at 0.225 and 0.275 V (`make review-r6`: signoff's two decks run to the end, outside CI) | bitstream mean error -0.0033 at both, the same as at 0.25 V; 34.1 and 34.2 uW | ss_cold |
| L1 OTA turn-on | `otaon`, then `settle` | with the shunt and CMFB tie held through turn-on, VDDI recovers in 0.1 to 0.35 ns and the OTA drives its outputs 10 to 25 ns after EN; state recovery to 0.5% takes 99/180/142 ns in `otaon` | tt, ss_cold, ff_hot |
| B1 DAC1 delay tracking | `clk` | P1D waits for the comparator's own completion (DONE) and for OTA1's shunt to release, with a time-out three delay stages after SH1 (about 5 ns after the shunt releases) for an undecided input; decisions take 4.44/6.69/3.73 ns after CKC, and CKC to P1D is 20.3/21.3/21.0 ns, set by the shunt hold, so the delay covers the decision by construction at every corner | tt, ss_cold, ff_hot |
| B2 OTA1 noise | `stab` prints GBW; gm1 from the sizing script | GBW 12.7/15.7/11.7 MHz; gm1 101 uS at ff_hot (sizing); the .noise run is not made | tt, ss_cold, ff_hot |
| B3 CMFB convergence after wake-up | `wake` prints each OTA's output CM at the end of its first three phases | no refresh cycles: each integrator's output CM is settled (inside its steady band, no drift of its mean) 1.15 to 2.65 us after PD's fall at every corner, and the bias line VBP sets the wake-up, 2.65 us at tt/ss_cold/ff_hot (signoff sim of wake, schematic, 2026-12-24); OTA2's CM sits about 110 mV below VCM at ff_hot but does not drift (W4) | tt, ss_cold, ff_hot |
| S1 overload resets the decimator | the top level brings out RST, the PD-or-not-BIAS_OK term, as the decimator's reset | not run: no overload detector or decimator yet | none |
| S2 wake-up counted from RST | `wake`, `tests/test_wake.py` | counted from PD's fall; the test has a case whose reset release and wake-up differ | tt, ss_cold, ff_hot |

The figures come from the CI run of 2026-12-23 (`.ci/run` on a clean clone, schematic; the
transfer figures are CI's own), the `otaon` figures from a `signoff sim` run of the same cells,
and the dc and R6 runs from signoff's own dc decks run to the end outside CI (gear, reltol 1e-3,
10 ns limit; 22 to 25 minutes each with up to eleven runs sharing 8 cores).

## Review of the run cost (X1 to X6) and of the cost budget (C1 to C5)

| finding | run that answers it | result |
|---|---|---|
| X1, C1 run cost | `dc` prints its counts a cycle over the whole run (`measure/cost.py`); 40-cycle profiles of the dc deck for each attempt (`doc/notes/mod-transient-run-time.md`) | not met: 1,864 to 1,997 Newton iterations and 674,700 to 722,800 PSP evaluations a cycle over the nine CI runs (715,800 at tt), against 420,000; a 30-MOS comparator, a 35-MOS bias block and a 131-MOS clock generator each cut the evaluations by 5 to 17% on 40 cycles, but stopped whole runs or missed settling at ff_hot, and none was adopted |
| X2 bitstream rows in CI | `dc` at tt, ss_cold, ff_hot and three mismatch samples, `transfer` at three inputs, all run to the end in CI | met: mean error -0.0033/-0.0033/-0.01 at tt/ss_cold/ff_hot, -0.0033/-0.0033/-0.01 in the samples, -0.0067/0/0 at the transfer points, 48.5 uW; CI's run refused the ss_cold record on a cost count off by one, mended in measure/cost.py and checked by rerunning it on that record |
| X3 start state | the first 300 ns of each bench at each corner; whole dc and transfer design runs of three other starts (`doc/notes/bench-start-state.md`) | settle, pd, wake, order and clk start from the all-zero state and converge at every corner; dc and transfer keep their start (the fallback at ss_cold, open): ramped sources stopped dc at ss_cold twice, a start without an operating point stopped transfer at -0.5 FS, and held only with an unloaded comparator that missed wake_repeat |
| X4 main job | `make sim` | one `signoff sim` of dc at tt, about 20 minutes, prints the mean, the power and the counts |
| X5 comparator loads | the nine whole-modulator design runs with and without the loads on O1 and O2, then the other benches (`doc/notes/comp-output-loads.md`) | kept, said in the cell: unloaded, the nine held, but two wake-ups at ff_hot then gave different bits (wake_repeat 1); Q and QB keep 100 fF as the latch storage of X6; open |
| X6 a latch flipped by the solver | `tests/test_bitstream.py`; the nine whole-modulator design runs of the adopted cells; every dc and transfer run of CI | the reset latches store on 25 fF behind a 0.15/4 um feedback switch and the set-reset latch on 100 fF a side; the nine design runs held with no RST rising again and no late DOUT change, which the measurement refuses |
| C2 nine runs, not twelve | the lock's model_agreement reads dc.model_diff | copied; the row waits for the model |
| C3 overload detector in the budget | none | the detector is not built |
| C4 proof before CI | nine whole runs of each adopted circuit | each candidate was run as nine design runs or stopped first on 40-cycle profiles; only the landed cells held all nine, with the landed dc harness |
| C5 bottom-plate delay | `clk`, rows bottom_plate and bottom_plate_max; the nine whole-modulator design runs | two full delay stages in each chain: least 3.64/3.94/3.69 ns and largest 4.39/4.79/4.39 ns at tt/ss_cold/ff_hot (signoff sim, schematic); a longer first stage stopped whole runs in four cuts and was not adopted (`doc/notes/clk-bottom-plate-delay.md`) |

## Review of the whole-modulator landing (W3 to W7)

| finding | run that answers it | result |
|---|---|---|
| W3 settling and OTA1's gain | `stab` (DC gain), `settle` | not repaired. OTA1's DC gain on the cells is 53.8/55.5/38.1 dB at tt/ss_cold/ff_hot (signoff sim of 2026-12-24, schematic), under the plan's 60 dB. In the records of the W4 attempt below, the first integrator's step at the first P1 after reset rings: at ss_cold the output passes 0.16 to 0.18 V at 100 ns and 0.18 to 0.21 V at 150 ns on its way to 0.150 V, so the settle figure at 220 ns rides on the ring's phase (`doc/notes/ota-output-cm.md`); the worst-window settle case is not built. On the extracted first integrator, in runs outside the project's benches, settling fails at slow transistors, 1.08 V, 105 C for a state of about 0.55 of the reference, and at fast transistors, 1.32 V, 105 C with worst-case passives: the step still rings at 220 ns |
| W4 output common mode | `wake` prints each OTA's worst CM error at a phase end from the wake-up on (cm1_worst_mv, cm2_worst_mv, cm_worst_mv, `tests/test_wake.py`); a design deck of both integrators | not repaired. A replica of each OTA for VCMB with a kick capacitor from ENB to CMC landed every CM within 8 mV, but first_integrator_settling then missed at ss_cold (0.56%) and two wake-ups differed in 8 of 20 bits at tt; not adopted (`doc/notes/ota-output-cm.md`). The CM offset from VCM stays open; it does not set the wake-up |
| wake-up figure at ff_hot | `wake` records read by both rules (`doc/notes/wake-cm-pattern.md`) | 11.9 us was OTA1's steady CM pattern (up to 9 mV) failing a 5 mV band; OTA2 never drifted; now 2.65 us, met |
| W5 and W7 stab on a copy | `stab`, now a command bench (`measure/stab.py`) on lovis_int1 and lovis_int2 with their lovis_mod neighbours, the loop broken at the OTA's pins, the operating point from a four-cycle transient of the phases (`benches/int_phase.inc`) | margins 61.5/56.9/64.9 deg (OTA1), 82.0/83.8/84.9 deg (OTA2), CMFB 117.9/119.4/137.3 and 115.0/112.0/167.9 deg at tt/ss_cold/ff_hot (CI run of 2026-12-24, schematic; the same as its signoff sim); at ff_hot OTA2's CM loop gain peaks at 0.26 dB, so its margin says little (`doc/notes/ota-stab-on-cells.md`) |
| W6 two documentation folders | the tree | one folder, `doc/`, with the design review table, these results and the design failure notes |
| operating-point bench | `op` (`measure/op.py`, a design aid that no row reads) at stab's operating point | tt: every OTA and bias device in saturation, least headroom 36 mV (OTA1's output NMOS); ss_cold: the bias block's XMNTS 42 mV into triode (the headroom detector's branch); ff_hot: both OTAs' output NMOS out of saturation by 67 and 43 mV, with the output CM 40 and 113 mV low (W4) (`doc/notes/op-bench-headroom.md`) |

## Not yet run

- R5 (overload) needs the overload detector, which is not built. Its run (1.2 FS until the
  clear has acted, then 0.5 FS, at ss_cold and ff_hot) is not made. The same holds for S1's over-range run with
  the decimator connected. Both stand in `signoff/pending`.
- B2's noise run (.noise of OTA1 in its integrating configuration at ff_hot) belongs to the
  behavioural model, which is not built.
- The corner crossings (slow and cold at high supply, fast and hot at low supply, passives
  against transistors) are not run by the project's benches. Runs outside them already show two
  failures: first-integrator settling at fast transistors, 1.32 V, 105 C with worst-case
  passives (W3), and OTA1's differential phase margin under 45 degrees at slow transistors,
  1.08 V, -40 C with best-case passives. The other crossings are not run.
