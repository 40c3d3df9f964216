# Comparator: load capacitors kept only for the simulator (review X5, kept)

What was open: about 100 fF of cap_cmim on each of the StrongARM's outputs O1 and O2, and 25 fF
on the set-reset latch's Q and QB, had been added only so that ngspice's Newton steps held
through the decision (`clk-soft-edges.md`). A comparator of 30 MOS without any of them stopped a
whole dc run at tt, but in a cut that carried other changes too (`comp-lean-stops.md`), so
whether the simulator still needed them was not settled.

What was run (design runs of signoff's dc and transfer decks, the nine whole-modulator cases,
schematic), each with the latch storage of `clk-latch-flip.md`:

| cut | O1 and O2 | result |
|---|---|---|
| longer first bottom-plate stage (`clk-bottom-plate-delay.md`, not adopted) | unloaded | dc at ff_hot stopped at 30.75 us (the rest were ended there); the same cut with the loads stopped one other run, so this stop says little of the loads |
| two-stage bottom-plate chains, dc start without an operating point (`bench-start-state.md`) | loaded | transfer at -0.5 FS stopped at 15.25 us |
| the same | unloaded | all nine ran the whole 172 us; decisions 1.6 to 2.3 ns (clk bench) |

The unloaded cut then ran the other benches at the three corners (signoff sim, schematic): every
row held as before but wake_repeat, which missed at ff_hot: of the first 20 bits after the wake
bench's two wake-ups, the 20th differed. At ff_hot OTA2's output common mode is 107 mV below VCM
after the second wake-up and not after the first (review finding W4), so a decision near zero
can go either way, and the faster comparator's went differently.

Fix: none; the loads stay on O1 and O2, and the cell says that they are there for the
simulator. Q and QB keep a capacitor, now about 100 fF a side, as the latch's storage against a
diverged Newton step (review finding X6), not for the step size. Whether the loads on O1 and O2
can go is open until the wake-up common mode (W4) is repaired (`signoff/pending`).
