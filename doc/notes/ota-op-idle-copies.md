# No operating point with the idle integrators

The stab and op harness (benches/int_phase.inc) gives each integrator under test its real
neighbours: a second integrator held in P1 as the first one's load and a first integrator held
in P2 as the second one's input, both with their OTA cut. With them in, ngspice's operating point
of the integrating phase failed gmin and source stepping and its transient fallback ("timestep
too small"); each idle copy alone broke it, and without both it converged at once.

Cause: a cut OTA's inner nodes (VDDI, VSSI, the tail and the first-stage outputs) have no DC path
but leakage through off devices, picoamps against microsiemens elsewhere, so the Newton matrix
is near singular there. The idle state at t = 0, with all four OTAs cut, met the same, and
converged only by the transient fallback.

Fix: `.option rshunt=1e12` gives every node a DC path (0.3 pA at 0.3 V, a 16 mHz pole with
10 fF), which made the integrating phase converge by gmin stepping, and nodesets at the levels
leakage gives the idle copies' cut nodes (VDDI 0.8 V, VSSI and the first-stage outputs 0.24 V,
the tail 0.4 V, from a transient fallback's solution at tt) made the idle state converge too.
Both operating points now converge by gmin stepping at tt, ss_cold and ff_hot, and
measure/spice.py refuses a run whose operating point came from the fallback.
