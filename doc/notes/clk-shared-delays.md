# Clock generator with shared, slower delays: runs stop (not adopted)

What was tried, to cut the whole modulator's simulation cost: a clock generator of 131 to 137
MOS (from 178) in which one bottom-plate delay from the clock serves both clock edges, P2 rises
on SH1 so that the shunt chain doubles as the non-overlap before P2, each delay has two to four
stages instead of five or six (one of them a long stage, pmos 3 um and nmos 6.5 um), and the
reset latches are seven-transistor cells with a weak keeper on 25 fF.

What it gave (schematic): the clk bench held at tt, ss_cold and ff_hot in one cut (non-overlap
6.16 to 6.41 ns, shunt hold 7.25 to 7.61 ns, bottom plate 3.64 to 3.89 ns), and the order bench
held at the three corners. But the whole modulator's cost hardly fell, and its runs stopped:

| variant (40 cycles of the dc deck, 10 to 30 us) | corner | Newton iterations / PSP evaluations a cycle |
|---|---|---|
| landed cells | tt | 1,992 / 721,000 (362 MOS) |
| one long stage per delay, into a unit stage | tt | 2,185 / 688,000 (315 MOS) |
| the same | ss_cold | stops at 9.01 us, "timestep too small" |
| the same with the 30-MOS comparator and a 35-MOS bias block | tt | 2,106 / 602,000 (286 MOS) |
| the same with the 30-MOS comparator and the landed bias block | tt, ss_cold | stop at 22.8 and 12.3 us |
| two to four stages a delay (last cut) | ff_hot | 2,028 / 651,000 (321 MOS) |
| the same | tt | stops at 27.0 us, about 12 ns after a CLK fall, where SH1 rises and P2, P2D and EN2 follow |

Cause: a long stage is a slow rise into the next stage's fast fall, which breaks the rule that
no edge is more than about three times faster than its driver; the saved steps of the ss_cold
stop show the stage after the long one moving 0.4 to 0.6 V within one 1 to 1.3 ns step. The
iterations a timepoint rose from 4.4 to 5.2, which ate what the fewer devices saved. Fewer
stages in series did not lower the iterations: most of them belong to the clock edges and the
OTA turn-ons, not to the delay chains.

Fix: none adopted; the landed clock generator stays. Its bottom-plate delay, then 2.6 to 3.0 ns
against the plan's 3 to 5 ns, was mended afterwards with two full delay stages in each
bottom-plate chain (`clk-bottom-plate-delay.md`).
