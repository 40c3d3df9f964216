# Reset latch flipped by a diverged Newton step (fixed)

What failed: in a whole-modulator dc run at ff_hot, at an input that no bench uses, the first
reset latch (XL1) flipped while it held, inside one 0.24 ns step as P1 rose about 12 ns after a
CLK rise, and RST rose again for one cycle. The bitstream measurement refused the record.

Cause: after a step that does not converge, ngspice retries from the diverged iterate
(`mod-newton-divergence.md`). The latch held its state through a feedback switch of
0.3/0.13 um from its own output inverter, a loop whose conductance (tens of uS) outweighed the
femtofarads on M over a step of a fraction of a nanosecond. Such a loop has two solutions for
the step, and the retry can land on the other one with nothing at the latch's inputs. The
comparator's set-reset latch holds its decision across the CLK fall in the same way, through
two cross-coupled nor gates with 0.5/0.13 um nmos (about 300 uS at mid-rail) on 25 fF.

Fix (cells/lovis_latch.sp, cells/lovis_comp.sp):
- reset latches: about 25 fF of cap_cmim on M, and the feedback switch weak and long
  (0.15/4 um, about 10 uS on). Over a step of 0.24 ns, M's capacitance (about 100 uS) then
  outweighs the loop, so the step's equations have one solution near the stored state, while
  the input switch (0.5/0.13 um) still writes M within the half cycle;
- set-reset latch: about 100 fF on Q and QB (from 25 fF), about 420 uS at a 0.24 ns step,
  more than the cross-coupled nmos. D and DB now change 0.7 to 2.2 ns later, so P1D comes
  14.1/11.1/16.5 ns after them at tt/ss_cold/ff_hot (from 15.3/13.2/17.2), and the clock
  generator with its comparator draws 7.0 uW at tt (from 6.7); RST's release moves by 0.4 ns
  (clk bench, schematic, signoff sim of both cuts).

First try (not adopted): the reset-latch change alone, together with a longer first stage in
each bottom-plate chain; two of the nine whole-modulator runs stopped with "timestep too
small". The two changes were separated afterwards: the longer bottom-plate stage alone stopped
a run too (`clk-bottom-plate-delay.md`).

Result (design runs of signoff's dc and transfer decks, schematic, nine runs with up to 18
sharing 8 cores): with these two latches and the landed rest, all nine cases ran the whole
172 us: dc at tt, ss_cold and ff_hot, mean error -0.0033 at each; three mismatch samples at tt,
+0.0033, +0.0033 and -0.0033; transfer at -0.5, 0 and +0.5 FS, -0.0067, 0 and 0. 670,700 to
709,100 PSP evaluations a cycle, 20 to 25 minutes a run. No record showed RST rising again or
DOUT changing outside its decision window (measure/bitstream.py refuses either).

The storage was adopted together with the two-stage bottom-plate chains, whose nine runs held
too (`clk-bottom-plate-delay.md`).
