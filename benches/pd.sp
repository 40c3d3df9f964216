* Lovis whole modulator in power-down: VDDA current from a transient, clock running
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
* PD high from the start, rising with VDDD
VPD pd 0 PWL(0 0 200n {vddd})
CDOUT dout 0 10f

.control
save i(vdda)
tran 1n 20u 0 5n
meas tran ipd AVG i(vdda) from=15u to=20u
if ipd > 0
  echo "pd: VDDA source sinks current"
else
  let ipd_ua = -ipd*1e6
  echo "ipd_ua = $&ipd_ua"
end
.endc
.end
