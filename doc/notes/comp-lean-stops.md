# Comparator of 30 MOS without simulator loads: the whole modulator stops (not adopted)

What was tried, to cut the whole modulator's simulation cost and the loads kept only for the
simulator (about 100 fF on O1 and O2, 25 fF on Q and QB): a comparator of 30 MOS (from 41). One
clock inverter in place of the nand and two inverters; no reset switches on X1 and X2; RST
holding O2 low; O1 and O2 driving only two equal inverters; D a single storage node written
from both sides by the decision and held by a 0.15/8 um keeper inverter (under 4 uA), which a
failed Newton step of about a nanosecond cannot overturn; no load capacitor anywhere.

What it gave (schematic, design runs): decisions of 1.60/2.46/1.25 ns at tt/ss_cold/ff_hot
(comp bench, against 4.94/8.09/3.76), 0.51 uW at tt (against 1.24), the same kickback charge,
an offset sigma of 3.9 mV over 32 mismatch samples at tt (5.6 mV over 16 before, same method),
the clk and order rows met at the three corners, and 40 cycles of the dc deck at each corner run
to the end at 662,000 to 689,000 PSP evaluations a cycle, 5 to 8% below the landed cells. But the
whole 172 us dc run at tt (signoff's deck, with the reset latches of `clk-latch-flip.md` and the
longer bottom-plate stage) stopped at 93.75 us, 2.5 ns after a CLK rise, inside the decision:
"timestep too small". Its Newton iterations up to the stop averaged about 3,900 a cycle, twice
the landed cells' whole-run figure.

Cause: not separated. The stop falls in the decision, where the unloaded StrongARM regenerates
in well under a nanosecond and drives 0.13 um inverters, faster than three times the clock edge
that started it; but the same run carried the reset-latch and bottom-plate changes, which
stopped two of nine runs without this comparator (`clk-latch-flip.md`). The nodes at the stop
were not saved.

Fix: none adopted. The landed comparator stays, with its loads on O1, O2, Q and QB; whether the
simulator still needs them (review finding X5) is not settled by this run.

Later: with the latch storage and bottom-plate chains adopted since, a comparator without the
loads on O1 and O2 (the other 41 MOS kept) held the nine whole-modulator runs with a dc start
without an operating point, but two wake-ups at ff_hot then gave different bits, and the loads
stay (`comp-output-loads.md`).
