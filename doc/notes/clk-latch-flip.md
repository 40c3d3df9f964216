# Reset latch flipped by a diverged Newton step (open)

What failed: in a whole-modulator dc run at ff_hot, at an input that no bench uses, the first
reset latch (XL1) flipped while it held, inside one 0.24 ns step as P1 rose about 12 ns after a
CLK rise, and RST rose again for one cycle. The bitstream measurement refused the record.

Cause: after a step that does not converge, ngspice retries from the diverged iterate
(`mod-newton-divergence.md`). The latch held its state through a feedback switch of
0.3/0.13 um from its own output inverter, a loop whose conductance (tens of uS) outweighed the
femtofarads on M over a step of a fraction of a nanosecond. Such a loop has two solutions for
the step, and the retry can land on the other one with nothing at the latch's inputs.

What was tried (cells/lovis_latch.sp): about 25 fF of cap_cmim on M, and the feedback switch
made weak and long (0.15/4 um, well under 1 uA). Over a step of 0.2 ns or more, M's
capacitance then dominates the loop, so the step's equations have one solution near the stored
state, while the input switch (0.5/0.13 um) still writes M at once. The clk bench (signoff sim,
schematic) released RST and RSTC as before at tt, ss_cold and ff_hot (rst_release_ns 451.2,
451.9 and 450.8).

Why it is not adopted: together with a longer first stage in the bottom-plate chains
(`clk-shared-delays.md`), two of the nine whole-modulator runs (design runs, signoff's decks)
stopped with "timestep too small": dc at ff_hot at 30.75 us, on a CLK rise, and transfer at
0 FS at 25.75 us, 4 ns after one. Which of the two changes moved them was not separated, and
the time left went to the nine runs of the landed cells.

What stands meanwhile: the whole-modulator measurements refuse a record in which RST rises
again after its release or DOUT changes outside its 50 ns decision window after a CLK rise
(`measure/bitstream.py`), so a flip in any dc or transfer run of CI fails that run rather than
changing a bit silently. The comparator's set-reset latch is in the same position
(`comp-lean-stops.md`).
