# Whole modulator: the 320-cycle transient takes 15 to 20 minutes (open)

The dc and transfer benches simulate 172 us of the whole modulator in ngspice with the kit's
PSP models. With the first clock generator (395 of 577 transistors) the run had not finished
after 40 minutes at tt. A behavioural stand-in for the clock generator (not committed) brought
it to 10.5 minutes at the committed settings and about 4 minutes with trapezoidal integration,
reltol 1e-3 and a 20 ns step limit, which showed that the analog blocks alone fit.

With the transistor clock generator, every setting that would fit stops with "timestep too
small". The cause is now known: ngspice's Newton iterations diverge through chains of fast
gates whose inputs cross their thresholds inside one long step, PSP overflows to a NaN, and
ngspice cannot recover from it (`mod-newton-divergence.md`). The clock generator was rebuilt
with 172 transistors (`clk-simulation-cost.md`), which makes each Newton iteration cheaper, but
the step limit and tolerances that keep the iterations from diverging (gear, reltol 1e-4, a
2 ns limit) still cost about ten times CI's budget a run, so CI stops the dc and transfer runs
early (now after a minute) and the bitstream rows stand in `signoff/pending`.

Tried on the dc deck, besides the clock generator: KLU, trapezoidal and gear integration,
reltol 1e-3 to 1e-4, trtol, step limits of 2 to 20 ns, bypass, rshunt, pivtol and pivrel, merged
unit capacitors, a supply ramp in 2 ns segments, and extra breakpoints after each clock edge.

Second round (`mod-newton-divergence.md`, second part): the slow edges that remained in the
clock generator and the comparator are gone, and the dc deck holds the step short through
start-up. At reltol 1e-3 and a 10 ns limit, which would cost about 15 to 18 minutes a run,
40 us runs still stop at some clock edge at ss_cold and, at some inputs, at tt; every looser or
cheaper setting of the table stops too, and the settings that pass at all three corners over
40 us (reltol 5e-4 with 3 ns, reltol 3e-4 with 10 ns) cost over 30 minutes a run. Counting shows
where the time goes: about ten timepoints for each gate edge in sequence after a clock edge,
and 1.6 ms of device evaluation a Newton iteration for the 358 transistors. A run that fits
needs a clock generator and comparator with far fewer edges in sequence and fewer
transistors, which is a redesign of those blocks.

Third step (this landing): with slow copies of the clock lines behind the phase logic
(`clk-latch-race.md`), the dc deck at reltol 1e-3 and a 10 ns limit ran the whole 172 us at tt
at four inputs, about 19 minutes a run with six at once (design runs). Put into CI at those
settings, the transfer run at +0.5 FS stopped at 117 us, and two of three mismatch samples at
tt stopped too (design runs), so the deck keeps the settings that hold and CI stops the dc and
transfer benches after a minute. Even at 19 minutes, a 320-cycle run is over the 10 minutes
aimed at, and nine of them (three corners, three mismatch samples, three transfer points) would
not fit CI's time on 2 cores beside the rest.
At the settings that hold, this landing's cells ran the dc deck through at every corner and in
three mismatch samples (58 to 60 minutes each with nine runs on 8 cores).

Fourth step (this landing, `clk-soft-edges.md`): with every edge within about three times the
edge that drives it, the dc deck holds at gear, reltol 1e-3 and a 10 ns limit over whole runs at
every corner, in three mismatch samples and at the three transfer inputs (design runs, nine
sharing 8 cores, 20 to 21 minutes each). The deck runs at those settings. CI runs the three
transfer points to the end, so dc_transfer is judged in CI, and stops the six dc runs (three
corners, three mismatch samples) after a minute: nine runs of 17 to 19 core-minutes each (the
transfer runs took 17.3 to 17.4 minutes in one CI run and 18.9 to 19.3 in the next) beside the
other benches' 45 would take over 30 minutes on 8 cores, where the ninth run waits for a core,
and over 100 on 2. The last CI run of 2026-12-23 took 22.5 minutes on 8 cores. Still open: a
320-cycle run over 10 minutes. Where its time goes (`clk-simulation-cost.md`): about 330
accepted timepoints a cycle, of which the two clock edges with the phase switches and the
comparator take about 125, the two OTA turn-ons about 50, the quiet rest at the 10 ns limit
about 45 and the delay chains about 100; 4.2 Newton iterations a timepoint; and about 90% of
the time in evaluating the 362 PSP transistors. Halving it needs fewer transistors evaluated
at every iteration (the bias block has 53, the clock generator 178) and fewer gate edges in
sequence, not other settings: reltol 2e-3 and trapezoidal integration stop again.

Fifth step: the cost counted, and three attempts to cut it. The dc deck now writes ngspice's
counts (`rusage`), and `measure/cost.py` prints Newton iterations, accepted and rejected
timepoints and PSP evaluations (MOS of lovis_mod times iterations) a clock cycle over the whole
run. The plan's budget is about 420,000 evaluations a cycle (12 core-minutes a run). Each
attempt below was measured first on 40 cycles of the dc deck (10 to 30 us, gear, reltol 1e-3,
10 ns limit, schematic):

| attempt | corner | Newton iterations / PSP evaluations a cycle | result |
|---|---|---|---|
| landed cells (362 MOS) | tt | 1,992 / 721,000 | the reference |
| 1. comparator of 30 MOS, no simulator loads (`comp-lean-stops.md`) | tt, ss_cold, ff_hot | 1,948 / 684,000; 1,887 / 662,000; 1,962 / 689,000 | the whole 172 us dc run at tt stopped at 93.75 us; not adopted |
| 2. bias block of 35 MOS (`bias-trim-settle.md`) | tt | 1,986 / 683,000 (344 MOS) | settling at ff_hot 0.81%, not adopted |
| 3. clock generator of 131 to 137 MOS with shared, slower delays (`clk-shared-delays.md`) | tt, ss_cold, ff_hot | 2,028 to 2,185 iterations, 602,000 to 688,000; runs stop at tt and ss_cold | not adopted |
| reset latches with 25 fF storage and the landed comparator, longer bottom-plate stage | nine whole runs | dc at ff_hot stopped at 30.75 us, transfer at 0 FS at 25.75 us | not adopted (`clk-latch-flip.md`) |
| settings: 20 ns step limit in place of 10 ns | tt, ss_cold | 1,971 / 714,000; 1,874 / 678,000 | 1 to 3%, not adopted |
| settings: itl4 5, 15 or 30 | tt | the same counts to the last digit | no effect |

Fewer devices cut the evaluations in proportion, but the iterations a cycle did not fall: about
150 accepted timepoints fall in the 35 ns after each CLK rise and 130 in the 30 ns after each
fall, where the clock edge, the phase drivers, the comparator and the OTA turn-ons move at once,
and only about 45 in the quiet rest of the cycle. A run that meets the budget needs fewer
iterations at the clock edges themselves (slower clock lines with non-overlapping edges for the
reset latches, fewer fast drivers), which none of the three attempts reached.

Sixth step: the latch storage (`clk-latch-flip.md`) and the two-stage bottom-plate chains
(`clk-bottom-plate-delay.md`), adopted together after their nine whole-modulator design runs,
add no MOS and cost about as much as the landed cells: 1,873 to 2,027 Newton iterations and
677,900 to 733,800 PSP evaluations a cycle over the nine cases (723,400 at tt, against 715,800
before).
The run cost stays open with the three attempts above.
