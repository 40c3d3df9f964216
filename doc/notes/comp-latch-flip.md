# Comparator: a stored decision that one failed solver step could flip (fixed)

What was wrong: D was held between decisions by a set-reset latch of two nor gates with
1.5/0.13 um pull-ups, whose loop conductance (hundreds of uS) far outweighed the 25 fF on Q
and QB over a step of a nanosecond. After a failed step ngspice retries from the diverged
iterate (`mod-newton-divergence.md`), and a latch whose loop dominates its capacitance has two
solutions for that step: the retry could come back with D flipped and nothing at its inputs.
The comparator also carried about 100 fF on O1 and O2 and 25 fF on Q and QB only so that
ngspice held, which slowed the decision from about 1.3 ns to 3.7 to 6.7 ns, and 41
transistors, all evaluated at every Newton iteration of the whole modulator.

Fix (cells/lovis_comp.sp, 30 transistors):
- D is a single storage node written from both sides by the decision itself: O2 raises it
  through a pmos on O2B, O1 lowers it through an nmos on O1's inverter twice; each write is
  off while the other acts, so nothing opposes a write but the keeper. DB is D inverted.
- The keeper from DB back to D is a 0.15/8 um inverter, under 4 uA at any corner (operating
  point of the inverter alone at 1.32 V, tt, ss_cold and ff_hot models). In a 1 ns step it moves
  D's 40 fF or so by 0.1 V at most, and D's capacitance over the step outweighs the loop's
  conductance about fivefold, so the discretised loop has one solution near the old state.
  The writes are about fifty times stronger.
- O1 and O2 drive only two equal inverters (`comp-hysteresis.md`); DONE is their nand with
  0.3/1 um pull-ups, so it rises after D and DB: by 0.95 to 1.35 ns at tt, 0.65 to 1.1 ns at
  ss_cold and 1.1 to 1.5 ns at ff_hot (clk bench, signoff sim, schematic, 50% crossings).
- One clock inverter replaces the nand and two inverters; RST holds O2 low and clears D
  (`comp-reset-release-race.md`); X1 and X2 lost their reset switches (they discharge through
  the pmos cross pair; in the first cut the comp bench at tt gave a hysteresis of -2.42 mV with
  them and -2.48 mV without, from another cause, `comp-hysteresis.md`).
- No load capacitor anywhere in the cell. The whole-modulator profile
  (the dc deck cut to 30 us, with ngspice's counts taken from 10 to 30 us, schematic) runs to the end without them at all three
  corners:

| corner | before: Newton iterations / PSP evaluations a cycle | after |
|---|---|---|
| tt | 1,992 / 721,000 (362 MOS) | 1,948 / 684,000 (351 MOS) |
| ss_cold | 1,897 / 687,000 | 1,887 / 662,000 |
| ff_hot | 1,951 / 706,000 | 1,962 / 689,000 |

The iterations barely move: the decision shares the timepoints of the clock edge that starts
it, and most iterations belong to the clock generator. The saving is in the devices.

Figures (schematic, signoff sim unless said; comp bench run by hand with the corner's models,
since signoff/lovis.toml has no comp bench):

| figure | tt | ss_cold | ff_hot | before (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| clk.decision_ns (DONE after CKC) | 2.95 | 3.53 | 2.71 | 4.44 / 6.7 / 3.7 |
| clk.p1d_after_d_ns | 18.7 | 19.0 | 19.8 | 15.3 / 13.2 / 17.2 |
| clk.power_uw (clock generator and comparator) | 5.99 | 4.53 | 9.78 | 6.74 / 5.1 / 10.9 |
| order.d_after_p2_ns | 0.98 | 1.31 | 0.82 | 2.81 / 4.27 / 2.15 |
| order.p1d_after_d_ns | 19.2 | 19.7 | 20.3 | 16.8 / 15.5 / 18.6 |
| comp t_dec_ns (D after CKC, 1 mV) | 1.60 | 2.46 | 1.25 | 4.94 / 8.09 / 3.76 |
| comp power_uw | 0.51 | 0.37 | 0.85 | 1.24 / 0.89 / 1.96 |
| comp kick_mv (peak at 20 kOhm) | 379 | 268 | 501 | 697 / 448 / 821 |
| comp kick_fc | 16.0 | 11.4 | 21.1 | 16.6 / 11.9 / 21.8 |
| comp vos_mv, hyst_mv (nominal) | 0.00, 0.02 | 0.01, 0 | 0.00, 0.02 | 0.14, -0.27 at tt |

Not run: the 320-cycle dc and transfer benches, the wake, settle and pd benches, and a profile
over other spans or inputs; a stop elsewhere in a whole run is not excluded by these 40 cycles.
