# Whole-modulator benches: operating point only by the transient fallback at ss_cold (fixed in five benches, open in dc)

What failed: signoff noted for settle, pd, wake, clk and order that the operating point
converged only by ngspice's transient fallback, so a node may float or be unsettled and a latch
may start metastable. The first 300 ns of each deck, run with each corner's models, showed the
fallback at ss_cold in all five and a converged operating point at tt and ff_hot.

Cause: each deck ramps its supplies from 0 V, but its inputs, references and (in pd and wake) PD
were already at their levels at time zero. With both supplies at 0 V, 0.1 to 0.4 V on the
inputs and references and 1.08 V on PD, at -40 C, nothing conducts enough to pin the internal
nodes, and ngspice's gmin and source stepping found no solution. The clk bench holds PD and
BIAS_OK at their levels through VDDD's ramp in the same way.

Fix: every source of these benches starts at 0 V and rises with the supplies (200 ns, 50 ns in
the clk bench), so the operating point at time zero is the all-zero state, which ngspice finds
at once at every corner (the same 300 ns check, run again at ss_cold: converged in all five).
The order bench carries its own copy of the dc deck's harness for this, with the ramped
sources. measure/bitstream.py reads the ideal input over the counted bits, so it serves either
start.

Then the dc and transfer benches, whose harness had the same start and the same fallback at
ss_cold (dc at ss_cold alone of the nine whole-modulator cases). Each start below was run as
design runs of signoff's dc and transfer decks (schematic):

| start | cells | result |
|---|---|---|
| every source of the harness ramped from 0 V in 200 ns | landed | the operating point converges; dc at ss_cold stopped at 56.75 us ("timestep too small", on a CLK rise) |
| the same | latch storage (`clk-latch-flip.md`), two-stage bottom-plate chains (`clk-bottom-plate-delay.md`) | the operating point converges; dc at ss_cold stopped at 18.26 us, 12.8 ns after a CLK rise (the other runs were ended there) |
| no operating point: ngspice's uic, every node from 0 V as the supplies ramp | the same | transfer at -0.5 FS stopped at 15.25 us, 3.8 ns after a CLK rise (the other runs were ended there) |
| more gmin and source steps and iterations for the operating point (gminsteps, srcsteps 100, itl1 300 to 500), first 20 ns at ss_cold | the same | gmin and source stepping still fail; ngspice falls back to the transient operating point, or fails at once |
| supplies at their level from time zero and PD high until 3.5 us (design check of the first 20 ns, not a whole run) | the same | the operating point converges by gmin stepping at ss_cold and ff_hot, but at tt it needs the transient fallback; not run further |
| uic, as above | the same, with the comparator's O1 and O2 unloaded (`comp-output-loads.md`) | all nine cases ran the whole 172 us, with no operating point in any (dc mean error -0.0033, -0.0033 and +0.0033 at tt, ss_cold and ff_hot); but with that comparator the wake bench's two wake-ups at ff_hot gave different bits (wake_repeat 1), so it was not adopted |

Not fixed: the dc deck keeps the start whose nine runs have held with the adopted cells, and
signoff's note on the fallback stays for dc at ss_cold (review finding X3, open in
`signoff/pending`). The whole runs hold or stop on small numerical differences
(`mod-newton-divergence.md`), and each start changes every run's trajectory. Holding PD high
with the supplies up does not give a clean operating point at every corner either (table
above); what is left to try is a defined state that does not hang on ngspice's stepping, for
example initial conditions on the nodes that the operating point leaves floating, with the nine
whole runs.
