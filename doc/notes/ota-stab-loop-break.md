# Breaking a loop inside a cell

The stab bench must measure the loops of lovis_int1 and lovis_int2 themselves, broken at the OTA
inputs, but each loop closes inside the cell: OTA outputs, Ci and the virtual grounds, and the
CMFB's sense node, are all inner nets, and no port carries the loop signal. A top-level element
can reach an inner node by its flattened name (xint1.vgp), which serves a shunt current, but
Tian's method also needs a series voltage, and a node cannot be split from outside. ngspice's
`.probe i(DEVICE, PIN)` inserts just such a 0 V source, but only in top-level instances: it
ignores every device inside a subcircuit.

Fix: stab is a command bench. measure/stab.py reads the netlist that signoff supplies and moves
three pins of the one OTA instance in each integrator (INP, INN, CMC) onto new nodes VGP_BRK,
VGN_BRK and CMC_BRK; nothing else in the netlist changes, and it refuses a cell with no OTA
instance or with two. benches/stab.sp then closes each break with Tian's probes at top level
(xint1.vgp_brk against xint1.vgp), and with 0 V sources in the idle copies. A netlist whose
OTA is not one instance by that name (a drawn and extracted integrator) fails the bench rather
than being measured unbroken.
