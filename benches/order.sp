* Lovis whole modulator: order of P2, CKC, D and P1D in each cycle (design review R3)
* The dc deck's sources and settings, cut to the first ten or so cycles after RST's release
* (RST is released at 4 to 8 us); measure/order.py reads the edges
.param vin_fs=0.25 vin_cm=0.25
* gear, reltol 1e-3 and a 10 ns step limit, as in benches/dc.sp (doc/notes/clk-soft-edges.md)
.option method=gear reltol=1e-3

* the dc deck's modulator, sources and load, at 0.25 FS, where D changes often
.include benches/mod_harness.inc

.control
save v(vddd) v(clk) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.ckc) v(xdut.d) v(xdut.db) v(xdut.p1d)
tran 1n 14u 0 10n
set wr_singlescale
set wr_vecnames
wrdata order.dat v(vddd) v(clk) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.ckc) v(xdut.d) v(xdut.db) v(xdut.p1d)
.endc
.end
