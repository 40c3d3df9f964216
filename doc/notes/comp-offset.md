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
