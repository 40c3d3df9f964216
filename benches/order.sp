* Lovis whole modulator: order of P2, CKC, D and P1D in each cycle (design review R3)
* The dc deck's settings, cut to the first ten or so cycles after RST's release
* (RST is released at 4 to 8 us); measure/order.py reads the edges
.param vin_fs=0.25 vin_cm=0.25
* gear, reltol 1e-3 and a 10 ns step limit, as in benches/dc.sp (doc/notes/clk-soft-edges.md)
.option method=gear reltol=1e-3

* the dc deck's modulator and load, at 0.25 FS, where D changes often; its inputs and references
* ramp up with the supplies (the dc deck's start DC), so the operating point at the start is the
* all-zero state, which ngspice finds at every corner (doc/notes/bench-start-state.md)
XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn vcm clk pd dout rst lovis_mod

* SUPPLIES AND STEP HOLD
* the supplies ramp up in 200 ns (the operating point is then the all-off state); a source that
* drives nothing holds ngspice's step short through start-up: written by benches/dc_sources.py
.include benches/dc_sources.inc
RDDA vdda_s vdda 1
RDDD vddd_s vddd 1

* INPUT: 0.3 V differential full scale, 1 kOhm a side
* every source starts at 0 V and rises with the supplies, so the operating point at the start is
* the all-zero state, which ngspice finds at every corner (at ss_cold it found none with the
* inputs and references already up)
VINP vinp_s 0 PWL(0 0 200n {vin_cm + 0.15*vin_fs})
VINN vinn_s 0 PWL(0 0 200n {vin_cm - 0.15*vin_fs})
RINP vinp_s vinp 1k
RINN vinn_s vinn 1k

* REFERENCES: 100 Ohm and 1 nF at the pin
VREFP vrefp_s 0 PWL(0 0 200n 0.4)
VREFN vrefn_s 0 PWL(0 0 200n 0.1)
VCM vcm_s 0 PWL(0 0 200n 0.25)
RREFP vrefp_s vrefp 100
RREFN vrefn_s vrefn 100
RCM vcm_s vcm 100
CREFP vrefp 0 1n
CREFN vrefn 0 1n
CCM vcm 0 1n

* CLOCK 2 MHz, 1 ns edges; PD low from the start
VCLK clk_s 0 PULSE(0 {vddd} 250n 1n 1n 249n 500n)
RCLK clk_s clk 50
VPD pd 0 0

* decimator input as load
CDOUT dout 0 10f

.control
save v(vddd) v(clk) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.ckc) v(xdut.d) v(xdut.db) v(xdut.p1d)
tran 1n 14u 0 10n
set wr_singlescale
set wr_vecnames
wrdata order.dat v(vddd) v(clk) v(rst) v(xdut.p1) v(xdut.p2) v(xdut.ckc) v(xdut.d) v(xdut.db) v(xdut.p1d)
.endc
.end
