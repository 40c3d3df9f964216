# Clock generator: slowed clock lines let the reset latches race

What failed: to give the gates behind the clock lines edges that ngspice follows over several
steps, C and CB were first made slow (a unit inverter into a cap, about 0.5 ns an edge). The clk
bench then failed at tt and ff_hot: "D reaches VDDD, above its reset level, in the first cycle"
(`signoff sim`, schematic). The comparator was let out of reset half a cycle early.

Cause: the three reset latches are clocked by C and CB in turn (XL1 and XL3 open while C is
low, XL2 while C is high). With slow lines, C rises about 0.5 ns after CB has fallen. In that gap
XL2's pmos switch is already on (CB low) and XL3's pmos switch is still on (C low), so the
change at Q2 ran through XL3 at the same CLK rise and RSTC fell with RST.

Fix: C and CB stay fast and clock only the latches; two more unit inverters, each into a cap,
make slow copies CS and CBS for the phase logic (the P2 gate, the comparator clock's nor, P1's
nand and EN2's gate). The clk bench passes again at all three corners, with the same phase
timing as before.
