* Lovis whole modulator in its conversion harness, used by benches/dc.sp (dc and transfer):
* the supply ramp and start-up step hold, inputs at vin_fs and vin_cm (each deck's .param),
* references, clock and the decimator's load.

XDUT vdda 0 vddd 0 vinp vinn vrefp vrefn vcm clk pd dout rst lovis_mod

* SUPPLIES AND STEP HOLD
* the supplies ramp up in 200 ns (the operating point is then the all-off state); a source that
* drives nothing holds ngspice's step short through start-up: written by benches/dc_sources.py
.include benches/dc_sources.inc
RDDA vdda_s vdda 1
RDDD vddd_s vddd 1

* INPUT: 0.3 V differential full scale, 1 kOhm a side
VINP vinp_s 0 {vin_cm + 0.15*vin_fs}
VINN vinn_s 0 {vin_cm - 0.15*vin_fs}
RINP vinp_s vinp 1k
RINN vinn_s vinn 1k

* REFERENCES: 100 Ohm and 1 nF at the pin
VREFP vrefp_s 0 0.4
VREFN vrefn_s 0 0.1
VCM vcm_s 0 0.25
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
