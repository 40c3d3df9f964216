# Bottom-plate delay under the plan's 3 ns; a longer first stage stopped whole runs (fixed)

What failed: P2D and P1D trailed P2 and P1 by 2.60 to 2.96 ns (clk bench, schematic), under
the 3 to 5 ns of Lovis architecture, Timing (design review C5). Each bottom-plate chain was one
delay stage (lovis_dly, L 2 um) and one medium stage (lovis_dlym, L 1.2 um).

First fix tried: a longer first stage in each chain (L 3 um), which gave 3.73 to 4.15 ns at
tt, ss_cold and ff_hot. Whole runs of signoff's dc and transfer decks (design runs, schematic)
stopped with "timestep too small" in every cut that carried it, each 2.7 to 4.7 ns after a CLK
rise, where P2D falls and the comparator decides:

| cut | stop |
|---|---|
| longer stage alone, landed latches | dc, mismatch sample 1 at tt, at 130.25 us (dc at tt and ss_cold had run through; the rest were ended there) |
| longer stage, latch storage of `clk-latch-flip.md` | transfer at -0.5 FS at 45.25 us; the other eight ran through |
| the same, without the comparator's loads on O1 and O2 | dc at ff_hot at 30.75 us (the rest were ended there) |
| the same with loads, CKC from P2D rather than P2 | dc, mismatch sample 2 at tt, at 14.25 us (the rest were ended there) |

Cause: not found. The edges were measured (clk bench at tt, 10 to 90%): with the L 3 um
stage, 3.1 ns into 1.5 ns into the nor's 0.7 ns, none over about three times faster than its
driver, so the rule of `clk-soft-edges.md` was kept. What the stopping cuts share is P2D's
fall about 1 ns later, at about 5 ns after the CLK rise, inside the comparator's regeneration;
that a switch edge there makes ngspice's Newton steps diverge fits the stops, but no stop was
saved node by node.

Fix (cells/lovis_clkgen.sp): two full delay stages (lovis_dly twice) in each bottom-plate
chain. The delay is 3.64 to 3.94 ns on the least side and 4.39 to 4.79 ns on the largest at tt,
ss_cold and ff_hot (clk bench, schematic), and the edges run 2.8, 1.7, 0.7 and 0.3 ns from the
first stage to P2D at tt. P2D still falls about 1 ns later than before. With the latch storage
of `clk-latch-flip.md`, the nine whole-modulator cases ran the whole 172 us (design runs,
schematic, nine sharing 8 cores with up to nine others, 30 to 32 minutes each): dc mean error
-0.0033, -0.0033 and -0.01 at tt, ss_cold and ff_hot; +0.0033, +0.0033 and -0.0033 in three
mismatch samples at tt; -0.0067, 0 and 0 at -0.5, 0 and +0.5 FS; 677,900 to 733,800 PSP
evaluations a cycle. Two rows of the project's own hold the delay: clk.bottom_plate_ns at least
3 ns and clk.bottom_plate_max_ns at most 5 ns.

Why the two full stages hold where the longer stage stopped is not known either: the whole runs
hold or stop on small numerical differences (`mod-newton-divergence.md`), so this cut is
trusted for the nine cases it ran, not beyond them.
