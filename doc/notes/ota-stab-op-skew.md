# Skewed operating point in the stab bench at ss_cold

With the bias block driving the bias lines, the stab bench's operating point at ss_cold has
OTA1's outputs at 0.212 V and 0.286 V (OTA2 at 0.232 V and 0.268 V) although the bench is
symmetric; with bench-side diode bias they sat at 0.250 V. A .nodeset at the symmetric point
did not move it, and the otaon transient at ss_cold returns to the right state, so the skew
seems confined to the DC solution with the 100 MOhm Ci bypass. The phase margins at ss_cold
(59.3 deg for OTA1) are taken at this skewed point. Cause not yet found.

The stab bench now instances the cells and takes its operating point from a transient of the
phase, holding both virtual grounds of an integrator at one level (doc/notes/ota-stab-on-cells.md).
At ss_cold the outputs then differ by 0.1 and 0.2 mV at the phase end and by nothing at the operating
point, so no skew enters the margins. The cause of the old DC solution's skew was not found.
