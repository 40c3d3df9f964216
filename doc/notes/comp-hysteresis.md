# Comparator: hysteresis and offset from loads on O1 and O2

What failed: in the first cut of the 30-transistor comparator, O1 and O2 drove the output
latch's write transistors directly. With no load capacitor on O1 and O2, the comp bench at tt
(schematic) gave a hysteresis of -2.4 mV (the turn-over point after a low decision minus that
after a high one). A reset clamp on O2 alone (0.5/0.13 um, gate on RST) then moved the nominal
offset to +9.0 mV, and every 1 mV decision went the same way.

Cause: a StrongARM with a pmos pair at 0.25 V inputs works at a large overdrive, so its offset
is about the relative imbalance of the O1 and O2 capacitances times half that overdrive, some
10 mV a femtofarad on the 15 fF or so of each node. A transistor whose gate is on O1 and whose
drain is D loads O1 by an amount that depends on D, so the last decision moved the offset; the
clamp's drain and overlap loaded O2 alone. The old cell hid both behind 100 fF on each node,
at the cost of a 4 to 7 ns decision.

Fix: O1 and O2 drive only two equal inverters, whose outputs are high at every reset, so their
load is the same whatever the last decision; the clamp has an always-off twin on O1. Comp bench
at tt: hysteresis 0.02 mV, nominal offset 0.00 mV (the bisection's step is 0.02 mV).
