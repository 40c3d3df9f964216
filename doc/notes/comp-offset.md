# Comparator offset above budget in the first cut

The first cut (input pair 4/0.26 um, nmos latch 2/0.26 um, pmos cross pair 2/0.13 um) showed
offsets of -15 to +9 mV over 8 fixed-seed mismatch samples at tt (input ramp of 0.1 mV a
decision), about 8 mV sigma against the 5 mV budget. A slow clock edge that also opened the
reset switches made it worse, since the reset switches' own mismatch then acted while the tail
was already on.

Fix: input pair 6/0.4 um (2.0 mV pair sigma from the kit's 2.2 mV um), nmos latch 2/0.5 um,
pmos cross pair 2/0.26 um, and a fast nand edge that opens the reset switches before the slow
tail gate turns the tail on. The same 8 samples now give -2.4 to +7.1 mV, 3.6 mV sigma. That is
a small sample, so the mismatch rows of the modulator must confirm it.

Later (the 30-transistor cell, `comp-latch-flip.md`): the comp bench now finds the offset by
bisection (20 uV steps) after a high and after a low decision. Over 32 fixed-seed mismatch
samples at tt (the kit's mos_tt_mismatch, seeds 1 to 32, schematic) the offset has a mean of
-0.5 mV and a sigma of 3.9 mV, from -11.0 to +6.1 mV; the old cell gave 5.6 mV sigma over
seeds 1 to 16 by the same method, so the 3.6 mV above came from a coarser search. The pair
sets most of it: doubling the pair (12/0.4 um) brought seeds 1 to 16 from 4.1 to 3.2 mV, but
doubled the kickback charge (31.6 against 16.0 fC at tt, comp bench), so it was not kept, and
doubling the nmos latch or the pmos cross pair or halving the output inverters changed
nothing (4.2, 4.4 and 4.1 mV). 32 samples bound sigma only loosely: the mismatch rows of
the modulator must confirm the 5 mV budget. Not run at ss_cold or ff_hot.
