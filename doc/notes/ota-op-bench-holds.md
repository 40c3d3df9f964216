# 1 TH inductors in a transient

The harness holds the operating point of the integrating phase at the levels a transient
reached, through inductors of 1 TH: a short at DC and open at 10 Hz and up, so that no hold is in
a measured loop. In the first cut those inductors stayed in the circuit during the transient
too, where their current is simply constant. A one-phase transient ran, but the four-cycle one
stopped with "timestep too small" at 541 ns (DAC1's edge in the second cycle, "trouble with
node vrefp"); a 0.2 ns step limit moved the stop to 540 ns (node vinn), and 2 ns phase edges
to 762 ns (node vcm).

Cause, as far as the fix shows it: an inductor's branch row in the transient carries L over
the step, 1e12/1e-10 = 1e22, against conductances near 1e-3, so the matrix is badly scaled and
ngspice's step control collapses at the next sharp edge. The nodes it names are not the cause.

Fix: each hold is a resistor and an inductor in series, 1e15 Ohm and 1 nH in the transient
(open, and well scaled), altered to 1 Ohm and 1 TH before the operating point and the AC runs.
The virtual grounds, which the holds set at t = 0 before, start the transient at VCM by .ic.
The four-cycle transient then runs to its end at the three corners.
