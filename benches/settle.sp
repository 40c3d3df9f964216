* Lovis first integrator: settling 220 ns after P1 starts, largest DAC step, OTA turn-on included
* The first P1 after reset takes the input at +full scale against the DAC at -full scale
* (D is held 0 in reset), a 0.6 V differential step on Cs1. A second run with the clock
* ten times slower gives the final value.
.param per=500n
.option method=gear reltol=1e-4

XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn vcm clk pd dout rst lovis_mod

* SUPPLIES
* supplies, inputs, references and PD ramp up together in 200 ns: the operating point is
* then the all-zero state, which ngspice finds at every corner
VDDA vdda_s 0 PWL(0 0 200n {vdd})
RDDA vdda_s vdda 1
VDDD vddd_s 0 PWL(0 0 200n {vddd})
RDDD vddd_s vddd 1

* INPUT +full scale, 1 kOhm a side
VINP vinp_s 0 PWL(0 0 200n 0.4)
VINN vinn_s 0 PWL(0 0 200n 0.1)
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

* CLOCK, 1 ns edges
VCLK clk_s 0 PULSE(0 {vddd} {per/2} 1n 1n {per/2-1n} {per})
RCLK clk_s clk 50
VPD pd 0 0
CDOUT dout 0 10f

.control
save v(xdut.p1) v(rst) v(xdut.o1p) v(xdut.o1n)
set wr_singlescale
set wr_vecnames
* 0.5 ns step limit: with 1 ns, ngspice's Newton steps diverge at a clock edge at ss_cold
tran 0.2n 12u 0 0.5n
wrdata settle_fast.dat v(xdut.p1) v(rst) v(xdut.o1p) v(xdut.o1n)
alterparam per=5u
reset
tran 2n 22u 0 5n
wrdata settle_slow.dat v(xdut.p1) v(rst) v(xdut.o1p) v(xdut.o1n)
.endc
.end
