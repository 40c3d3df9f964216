# Whole-modulator benches: operating point only by the transient fallback at ss_cold (fixed)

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

Not fixed: the dc and transfer benches, whose harness has the same start and the same fallback
at ss_cold. With the ramped sources in that harness too, the dc run at ss_cold stopped at
56.75 us ("timestep too small", on a CLK rise; design run of signoff's deck), while the landed
start has run the nine whole-modulator cases to the end (`mod-newton-divergence.md`, third
part). The whole runs hold or stop on small numerical differences, so the dc deck keeps the
start that has held, and the fallback stays noted there.
