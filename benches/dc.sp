* Lovis whole modulator, DC input: bitstream mean and supply power
.param vin_fs=0.25 vin_cm=0.25
* gear, reltol 1e-3 and a 10 ns step limit (tran below): with the clock generator's and the
* comparator's soft edges these held over whole runs at every corner, in three mismatch samples
* and at the three transfer inputs; reltol 2e-3 and trapezoidal integration stop
* (doc/notes/mod-newton-divergence.md, third part)
.option method=gear reltol=1e-3

* the whole modulator, its sources and its load (shared with benches/order.sp)
.include benches/mod_harness.inc

.control
save v(clk) v(dout) v(rst) i(vdda) i(vddd) v(vdda_s) v(vddd_s) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
tran 1n 172u 0 10n
* simulation cost, read by measure/cost.py
rusage traniter tranpoints accept rejected > cost.txt
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(clk) v(dout) v(rst) i(vdda) i(vddd) v(vdda_s) v(vddd_s) v(vinp_s) v(vinn_s) v(vrefp_s) v(vrefn_s)
.endc
.end
