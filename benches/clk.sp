Lovis clock generator with its comparator: phases, non-overlap, reset release and power
.param vdm=1m

* SUPPLIES
* VDDD ramps up in the first 50 ns, while PD holds the reset: no operating point through the
* latches; every other source rises with it, so the operating point is the all-zero state
VDDD vddd 0 PWL(0 0 50n {vddd})
* switch channel level
VCM vcm 0 PWL(0 0 50n 0.25)

* CLOCK, POWER-DOWN AND BIAS_OK
* 2 MHz with 1 ns edges through 1 kOhm; PD rises with VDDD (the operating point is then the
* all-zero state), falls at 200 ns; BIAS_OK rises at 600 ns
* PD and BIAS_OK come from the analog domain, at VDDA level
VCLK clks 0 PULSE(0 {vddd} 50n 1n 1n 249n 500n)
RCLK clks clk 1k
VPD pds 0 PWL(0 0 50n {vdd} 200n {vdd} 201n 0)
RPD pds pd 1k
VBOK boks 0 PWL(0 0 600n 0 601n {vdd})
RBOK boks bias_ok 1k

* OTA2 STAND-IN
* +-1 mV at 0.25 V common mode through 20 kOhm, sign changing in each P2 from the second
* decision on, so every decision after the first flips D
VINP srcp 0 PWL(0n 0 50n {0.25+vdm/2} 1895n {0.25+vdm/2} 1905n {0.25-vdm/2} 2395n {0.25-vdm/2} 2405n {0.25+vdm/2} 2895n {0.25+vdm/2} 2905n {0.25-vdm/2} 3395n {0.25-vdm/2} 3405n {0.25+vdm/2})
VINN srcn 0 PWL(0n 0 50n {0.25-vdm/2} 1895n {0.25-vdm/2} 1905n {0.25+vdm/2} 2395n {0.25+vdm/2} 2405n {0.25-vdm/2} 2895n {0.25-vdm/2} 2905n {0.25+vdm/2} 3395n {0.25+vdm/2} 3405n {0.25-vdm/2})
RINP srcp inp 20k
RINN srcn inn 20k

* DEVICES UNDER TEST
XCG vddd 0 clk pd bias_ok done p1 p1d p2 p2d sh1 sh1b sh2 sh2b en1 en1b en2 en2b ckc rst rstc lovis_clkgen
XCMP vddd 0 inp inn ckc rstc d db done lovis_comp

* LOADS
* each phase: 10 um of nmos switch gate and about 85 fF of switch gates and wire
XMLp1 vcm p1 vcm 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XCLp1 p1 0 cap_cmim w=7.5u l=7.5u
XMLp1d vcm p1d vcm 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XCLp1d p1d 0 cap_cmim w=7.5u l=7.5u
XMLp2 vcm p2 vcm 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XCLp2 p2 0 cap_cmim w=7.5u l=7.5u
XMLp2d vcm p2d vcm 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XCLp2d p2d 0 cap_cmim w=7.5u l=7.5u
* supply-switch gates: 10 um pmos and 5 um nmos on EN1 and on EN1B, half on EN2 and EN2B
XMPen1 vddd en1 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XMNen1 0 en1 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.7u pd=6.7u
XMPen1b vddd en1b vddd vddd sg13_lv_pmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XMNen1b 0 en1b 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.7u pd=6.7u
XMPen2 vddd en2 vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.7u pd=6.7u
XMNen2 0 en2 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.43p ad=0.43p ps=3.36u pd=3.36u
XMPen2b vddd en2b vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.7u pd=6.7u
XMNen2b 0 en2b 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=2 as=0.43p ad=0.43p ps=3.36u pd=3.36u
* shunt and cmfb ties, reset lines: about 50 fF each
XCLsh1 sh1 0 cap_cmim w=5.7u l=5.7u
XCLsh1b sh1b 0 cap_cmim w=5.7u l=5.7u
XCLsh2 sh2 0 cap_cmim w=5.7u l=5.7u
XCLsh2b sh2b 0 cap_cmim w=5.7u l=5.7u
XCLrst rst 0 cap_cmim w=5.7u l=5.7u
XCLrstc rstc 0 cap_cmim w=3u l=3u
* dac switch gates on the comparator outputs
XCLD d 0 cap_cmim w=5.7u l=5.7u
XCLDB db 0 cap_cmim w=5.7u l=5.7u

.option method=gear reltol=1e-4

.control
save v(vddd) v(clk) v(bias_ok) v(p1) v(p1d) v(p2) v(p2d) v(sh1) v(sh2) v(en1) v(en2) v(ckc) v(rst) v(d) v(db) v(done) i(VDDD)
tran 50p 4100n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata clk.dat v(vddd) v(clk) v(bias_ok) v(p1) v(p1d) v(p2) v(p2d) v(sh1) v(sh2) v(en1) v(en2) v(ckc) v(rst) v(d) v(db) v(done) i(VDDD)
.endc
.end
