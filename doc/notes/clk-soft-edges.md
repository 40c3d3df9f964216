# Clock generator and comparator: edges too fast for the step that reaches them (fixed)

What failed: at gear, reltol 1e-3 and a 10 ns step limit, whole-modulator runs stopped at some
clock edge ("timestep too small"), at every corner and at some inputs at tt
(`mod-newton-divergence.md`, first two tables). A first change made every gate behind the clock
lines soft (L 0.5 um) and loaded the comparator's regeneration nodes: tt then stopped at 14.8 us
and at 85.8 us (-0.5 FS), and one mismatch sample at 121.3 us, each 10 to 14 ns after a CLK rise.

Cause, from every node saved over the last steps of the stop at 14.8 us (design run): only the
delay chain in front of P1 was moving. At reltol 1e-3 ngspice takes steps of about a quarter
of the edge that is moving, here 0.5 to 0.7 ns on the chain's 2 ns edges. The chain's last
stage (S1D) then crossed the threshold of the P1 nand, whose edge is about 0.3 ns, and behind it
P1, EN1, EN1B and OTA1's supply switches, all inside one step. With no voltage limiting in PSP,
Newton's iterates diverged through that cascade, as in the earlier stops.

Rule drawn from it: no edge may be more than about three times faster than the edge that
drives it, so that the step ngspice has chosen for the driving edge also resolves the driven one.

Fix (cells/lovis_clkgen.sp, lovis_comp.sp and the gate cells):
- every logic gate behind the clock lines at L 0.5 um (lovis_inv, lovis_nand2, lovis_nand3,
  lovis_nor2, and the P2, P1D and EN2 gates): edges of 0.3 to 0.5 ns;
- each delay chain ends in a medium stage (lovis_dlym, L 1.2 um, about a third of a chain stage's
  edge time) before the gates it drives;
- the two slow clock copies CS and CBS need no capacitor any more: the soft inverters make them;
- the reset latches and their clock (lovis_invf) stay fast: their clocks must not overlap
  (`clk-latch-race.md`), and they switch at CLK's own edge, where ngspice takes short steps;
- comparator: its clock nand at L 0.5 um and the two inverters behind it at 0.3 um; about
  100 fF on O1 and O2 puts the regeneration time constant near 0.2 ns, and about 25 fF on Q and
  QB slows the set-reset latch the same way. Decisions now take 4.4, 6.7 and 3.7 ns at tt,
  ss_cold and ff_hot (clk bench, schematic), against 1.3, 1.8 and 1.1 ns before, inside the
  15 ns the plan allows.

Result (design runs of the dc deck, gear, reltol 1e-3, 10 ns limit, schematic, nine runs sharing
8 cores): the whole 172 us ran at tt, ss_cold and ff_hot, in three mismatch samples at tt and at
-0.5, 0 and +0.5 FS, 20 to 21 minutes each, 330 to 339 accepted timepoints a cycle and 4.2 Newton
iterations a timepoint. Reltol 2e-3 and trapezoidal integration still stop (at 17 to 65 us).

What it cost elsewhere (clk bench, schematic, tt/ss_cold/ff_hot): non-overlap 7.56/7.82/7.90 ns
(was 7.95/8.25/8.34), shunt hold 8.73/9.03/9.26 ns (was 9.72/10.09/10.33), the bottom-plate
delay 2.64/2.96/2.60 ns (the plan asks 3 to 5 ns; the right-plate switch is off well before),
clock generator and comparator power 6.7/5.1/10.9 uW.
