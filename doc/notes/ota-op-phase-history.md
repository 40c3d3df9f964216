# One phase from DC is not the phase that repeats

The first cut read the output CM at the end of one phase started from the idle state's DC
point. OTA1's came out at 0.256 to 0.266 V at tt, depending on how the solver had started the
cut OTAs, and the CM was still falling there: the turn-on kicked it 90 mV above VCM, and the
CMFB loop (about 2 MHz) brings it back with a time constant of about 130 ns.

Cause: a cut OTA keeps state from its active phase through a 250 ns idle phase. Its Cc floats
and keeps its charge (the Rz switch is open), and its internal supply falls only to 0.89 V,
against 0.81 V in the DC idle state. From the DC state the first turn-on kicks the output CM up
to 0.339 V and the phase ends at 0.267 V; the later turn-ons peak at 0.254 to 0.263 V and their
phases end at 0.243, 0.240 and 0.240 V (four-cycle run at tt).

Fix: the transient runs four clock cycles, each integrator on its own phase lines in
lovis_clkgen's order (DAC2's decision alternating so that the second integrator ends at zero),
and the levels are read at the end of the fourth active phase. The third cycle's output CM is
read as well; the two agree within 0.2 mV at tt and 1.1 mV at ff_hot (OTA2), and
measure/spice.py refuses a run where they differ by more than 2 mV.
