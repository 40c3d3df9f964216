# Comparator kickback on a 20 kOhm source

The first cut drove the tail switch and the reset switches from one fast nand. On the comp
bench (20 kOhm a side standing in for OTA2, nothing else on the inputs) an input moved by
0.37 V when the tail turned on and by 0.86 V when the reset pulled X1, X2 to ground, about
7.7 fC a side at tt.

Cause: the input pair's gate sees the whole channel. When the tail rises by 0.8 V or the drains
fall by 1.2 V within 0.1 ns, that swing lands on the gate, since 20 kOhm and about 8 fF settle in
0.2 ns.

Fix: the tail gate falls through a 0.3/4 um pull-down (about 1 ns edge), and each reset switch
works through a 0.3/4 um always-on limiter (about 5 ns discharge, with 245 ns of reset phase
to spare). The peak fell to about 0.2 to 0.3 V on this bench. The charge per event is unchanged
(8 to 17 fC); on OTA2's real output node, with its load and Miller capacitance, it is a
proportionally smaller step.

Later: the slowed edges were reversed (`comp-slow-clock-edges.md`): a slow edge into the latch's
fast gates stopped the whole-modulator transient. Since the slowing left the charge per event
unchanged and only lowered the peak on this bench's 20 kOhm stand-in, the fast edges put the
same charge onto OTA2's output, which OTA2 drives at the decision and its shunt holds at VCM at
the reset.
