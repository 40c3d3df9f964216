# Clock generator simulation cost

What was slow: the first clock generator held 395 of the modulator's 577 transistors: 70 delay
inverters in chains of 8 to 12 (0.5 and 1.8 ns stages), a replica StrongARM with a 10-stage line
behind it to time P1D, and three set flip-flops of 24 transistors for the reset release. Every
stage switched at least twice a cycle, and each whole-modulator iteration evaluated all of them.

What changed:
- P1D waits for the comparator's own completion (DONE, from a nor of its two outputs inside
  lovis_comp) or, without a decision, for a time-out about 5 ns after OTA1's shunt releases
  (first a ramp about 30 ns after P1, now three delay stages from SH1). The replica comparator
  and its line are gone.
- Each delay is a chain of lovis_dly stages (one 0.3/2 um and 0.6/2 um inverter, about 1.6 ns):
  five for each non-overlap, two for each bottom-plate delay, six for each shunt hold. Single
  ramps were cheaper but stopped the modulator transient (`clk-ramp-timestep.md`).
- CKC rises once P2 has fallen, straight from the clock edge, so the comparator decides while
  ngspice still takes the short steps of the edge.
- The shunts SH1 and SH2 are EN1 and EN2 delayed on both edges, so one chain gives both the hold
  through turn-on and the non-overlap before the shunt comes on.
- Reset release uses three latches with switched feedback (lovis_latch, 10 transistors) on the
  buffered clock, and the comparator gets its own reset RSTC, half a cycle after RST, in place of
  a gate on CKC and EN2.

The clock generator now has 172 transistors and the modulator 360. From the schematic, clk
bench at tt (benches/clk.sp, `signoff sim`): least non-overlap 7.95 ns, shunt hold 9.7 ns,
P1D 19.3 ns after D valid, clock-generator power 6.3 uW (7.97 uW before). With the time-out
chain, the comparator's fast edges (`comp-slow-clock-edges.md`) and the slow copies of the
clock lines (`clk-latch-race.md`) the clock generator has 178 transistors, the comparator 41
and the modulator 362; clk bench (`signoff sim`, schematic) at
tt/ss_cold/ff_hot: non-overlap 7.95/8.25/8.34 ns, shunt hold 9.72/10.09/10.33 ns, P1D
19.96/20.57/21.01 ns after D valid, power 5.58/4.23/9.34 uW.

With soft gates and a medium last stage in each delay chain (`clk-soft-edges.md`) the clock
generator has 178 transistors, the comparator 41 and the modulator 362, as before. The
whole-modulator transient now holds at gear, reltol 1e-3 and a 10 ns limit, 330 to 339
accepted timepoints a cycle (design runs). Counted over 200 cycles of one run at tt, 60 of
them fall in the 7.5 ns after the CLK rise and 66 in the 7.5 ns after the CLK fall (the clock
edge, the phase switches' charge and the comparator), about 25 in each OTA's turn-on with its
first charge transfer, about 45 in the quiet rest of the cycle at the 10 ns limit, and about
100 in the delay chains and the gates they drive (accepted timepoints of the dc run at tt,
cycles 100 to 300).
