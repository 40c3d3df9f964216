# Comparator: a latch write that had to win a fight

What failed: a first output latch had cross-coupled pmos pull-ups on D and DB, fed from a node
that a pmos on DN (the nor of O1 and O2) fed strongly once the decision was made, and nmos
writes from O1 and O2. With 0.3/0.13 um writes the comp bench at tt (schematic) stuck: after O2
won, DB stayed at 0.94 V and D at 0 for the whole phase, and the offset search ran into its
+20 mV limit.

Cause: the write on DB had to pull against DB's own pull-up, whose gate D could not rise before
DB had fallen; once DN fell that pull-up was strong, and a ratioed write wins only by size
(with 1/0.13 um writes it did, narrowly).

Fix: the latch is written from both sides by transistors that are never on together (a pmos on
O2B raises D, an nmos on O1's inverter twice lowers it), with only the weak keeper to overcome
(`comp-latch-flip.md`).
