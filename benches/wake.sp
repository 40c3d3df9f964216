* Lovis whole modulator: wake-up from power-down with the clock running, twice
* PD falls at 2 us and at 19 us; the post script times each wake-up from PD's fall
* and compares the first bits after the two releases.
.option method=gear reltol=1e-4

XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn vcm clk pd dout rst lovis_mod

* supplies, inputs, references and PD ramp up together in 200 ns: the operating point is
* then the all-zero state, which ngspice finds at every corner
VDDA vdda_s 0 PWL(0 0 200n {vdd})
RDDA vdda_s vdda 1
VDDD vddd_s 0 PWL(0 0 200n {vddd})
RDDD vddd_s vddd 1

* INPUT at a quarter of full scale, 1 kOhm a side
VINP vinp_s 0 PWL(0 0 200n 0.2875)
VINN vinn_s 0 PWL(0 0 200n 0.2125)
RINP vinp_s vinp 1k
RINN vinn_s vinn 1k

VREFP vrefp_s 0 PWL(0 0 200n 0.4)
VREFN vrefn_s 0 PWL(0 0 200n 0.1)
VCM vcm_s 0 PWL(0 0 200n 0.25)
RREFP vrefp_s vrefp 100
RREFN vrefn_s vrefn 100
RCM vcm_s vcm 100
CREFP vrefp 0 1n
CREFN vrefn 0 1n
CCM vcm 0 1n

VCLK clk_s 0 PULSE(0 {vddd} 250n 1n 1n 249n 500n)
RCLK clk_s clk 50
* PD rises with VDDD, is released at 2.1 us, set at 17.1 us, released again at 19.1 us; 1 ns edges
VPD pd 0 PWL(0 0 200n {vddd} 2.1u {vddd} 2.101u 0 17.1u 0 17.101u {vddd} 19.1u {vddd} 19.101u 0)
CDOUT dout 0 10f

.control
save v(clk) v(pd) v(rst) v(dout) v(vcm) v(xdut.bias_ok) v(xdut.vbp) v(xdut.p1) v(xdut.p2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 1n 34u 0 2n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(rst) v(dout) v(vcm) v(xdut.bias_ok) v(xdut.vbp) v(xdut.p1) v(xdut.p2) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
.endc
.end
