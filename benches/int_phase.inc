* Both integrators in their integrating phases, for the stab and op benches.
* lovis_int1 (XINT1) in P1 with OTA1 on, and lovis_int2 (XINT2) in P2 with OTA2 on, each with
* the neighbours it has in lovis_mod: XINT1 drives a lovis_int2 held in P1 (XINT2L: Cs2 sampling,
* OTA2 off), and XINT2 takes its inputs from a lovis_int1 held in P2 (XINT1L: shunt on, OTA1
* off) and drives the comparator. Each deck makes vcmb1 and vcmb2, the CMFB reset levels, in
* its own VCMB SOURCE section.
*
* OPERATING POINT
* A transient of four clock cycles gives the levels that the switched-capacitor CMFB reaches:
* at t = 0 each OTA is cut, its shunt holds the outputs at VCM and its CMFB ties CMC to VCMB;
* then each integrator runs its idle and active phases as lovis_clkgen orders them, and the
* output CM, the CMC level and the virtual grounds' CM are read 234 ns after EN rises in the
* fourth active phase, where P1 ends and the next stage samples. The third cycle's output CM is
* read too: the two must agree within 2 mV, or the phase does not yet repeat.
* The operating point of the integrating phase (the sources' dc values) is then held at DC to
* those levels: the virtual grounds of each integrator through two inductors to their transient
* CM (so their difference, the integrator state, is zero), and the output CM by a bounded servo
* that drives CMC through another inductor. At 1 TH an inductor is a short at DC and open at
* every frequency the benches analyse, so no hold is in any loop that is measured. In the
* transient each hold is 1 nH behind 1e15 Ohm, open: a 1 TH inductor there made ngspice's step
* collapse at the phase edges (doc/notes/ota-op-bench-holds.md). The virtual grounds start the
* transient at VCM (.ic), as after the reset. The control block prints the transient's levels
* (tr_*, pr_* for the third cycle) and the operating point's (op_*); measure/stab.py and
* measure/op.py refuse an operating point whose output CM is more than 2 mV from the
* transient's.

* The idle copies' OTAs are cut, and their inner nodes sit where leakage puts them: ngspice's
* operating point finds no solution there without a DC path, so every node gets 1e12 Ohm to
* ground (0.3 pA at 0.3 V; 16 mHz with 10 fF; doc/notes/ota-op-idle-copies.md).
.option rshunt=1e12

* SUPPLIES AND LOGIC LEVELS
VDDA vdda 0 {vdd}
VDDD hi 0 {vddd}
VLO lo 0 0

* REFERENCES AND INPUT, 100 Ohm and 1 nF at the pins
VRP vrefp_s 0 0.4
RRP vrefp_s vrefp 100
CRP vrefp 0 1n
VRN vrefn_s 0 0.1
RRN vrefn_s vrefn 100
CRN vrefn 0 1n
VCM vcm_s 0 0.25
RCM vcm_s vcm 100
CCM vcm 0 1n
* input at +full scale, equal to DAC1's levels at D = 1: the phase moves no differential
* charge onto Ci1, so OTA1 ends it at the zero state
VINP vinp_s 0 0.4
VINN vinn_s 0 0.1
RIP vinp_s vinp 1k
RIN vinn_s vinn 1k

* BIAS, as in lovis_mod with its wire loads
XBIAS vdda 0 lo vbp vbn vcmb bias_ok lovis_bias
XWBP vbp 0 cap_cmim w=3.6u l=3.6u
XWCB vcmb 0 cap_cmim w=3.6u l=3.6u

* PHASES
* dc: the integrating phase. Transient: four clock cycles of 500 ns, each integrator driven
* on its own lines with the active phase 20 to 255 ns into each cycle, in lovis_clkgen's order:
* the idle phase's P (P2 of the first integrator, P1 of the second) falls at 5 ns and its
* bottom-plate phase at 9 ns; EN and the active P rise at 20 ns; the shunt and CMFB tie release
* tov later (25, 15, 10 ns at the corners, as the clock generator's six stages); DAC1 (P1D)
* comes on 5 ns after that, DAC2 (P2D) with P2. The active P falls at 255 ns, its DAC 4 ns
* later, EN 8 ns later, the shunt tov after EN, and the idle P rises at 271 ns.
.param tov = {vddd < 1.14 ? 25n : (vddd > 1.26 ? 10n : 15n)}
.param ton = 20n
.param toff = 255n
.param tcyc = 500n
* first integrator: P1 active, P2 idle
VAP1 p1a 0 dc {vddd} pulse(0 {vddd} {ton} 1n 1n {toff-ton-1n} {tcyc})
VAP1D p1da 0 dc {vddd} pulse(0 {vddd} {ton+tov+5n} 1n 1n {toff-ton-tov-2n} {tcyc})
VAP2 p2a 0 dc 0 pulse({vddd} 0 5n 1n 1n {toff+10n} {tcyc})
VAP2D p2da 0 dc 0 pulse({vddd} 0 9n 1n 1n {toff+6n} {tcyc})
VAEN en1 0 dc {vddd} pulse(0 {vddd} {ton} 1n 1n {toff-ton+7n} {tcyc})
VAENB en1b 0 dc 0 pulse({vddd} 0 {ton} 1n 1n {toff-ton+7n} {tcyc})
VASH sh1 0 dc 0 pulse({vddd} 0 {ton+tov} 1n 1n {toff-ton+7n} {tcyc})
VASHB sh1b 0 dc {vddd} pulse(0 {vddd} {ton+tov} 1n 1n {toff-ton+7n} {tcyc})
* second integrator: P2 active with DAC2 (P2D), P1 idle with Cd2 at VCM (P1D)
VBP2 p2b 0 dc {vddd} pulse(0 {vddd} {ton} 1n 1n {toff-ton-1n} {tcyc})
VBP2D p2db 0 dc {vddd} pulse(0 {vddd} {ton} 1n 1n {toff-ton+3n} {tcyc})
VBP1 p1b 0 dc 0 pulse({vddd} 0 5n 1n 1n {toff+10n} {tcyc})
VBP1D p1db 0 dc 0 pulse({vddd} 0 9n 1n 1n {toff+6n} {tcyc})
VBEN en2 0 dc {vddd} pulse(0 {vddd} {ton} 1n 1n {toff-ton+7n} {tcyc})
VBENB en2b 0 dc 0 pulse({vddd} 0 {ton} 1n 1n {toff-ton+7n} {tcyc})
VBSH sh2 0 dc 0 pulse({vddd} 0 {ton+tov} 1n 1n {toff-ton+7n} {tcyc})
VBSHB sh2b 0 dc {vddd} pulse(0 {vddd} {ton+tov} 1n 1n {toff-ton+7n} {tcyc})
* DAC2's decision, 1 and 0 in turn, changed in the idle phase: Cd2 moves the second
* integrator's state by -37.5 and +37.5 mV, so it ends the fourth phase at zero (the first
* integrator stays at D = 1, which its input matches)
VBD d2 0 dc {vddd} pulse({vddd} 0 510n 1n 1n 499n 1000n)
VBDB d2b 0 dc 0 pulse(0 {vddd} 510n 1n 1n 499n 1000n)

* FIRST INTEGRATOR, P1, D = 1, reset released
XINT1 vdda 0 hi 0 vinp vinn vrefp vrefn vcm vbp vbn vcmb1
+ p1a p1da p2a p2da sh1 sh1b en1 en1b hi lo lo o1p o1n lovis_int1
* its load: the second integrator in P1, Cs2 sampling o1p, o1n against VCM, OTA2 off, shunt on
XINT2L vdda 0 hi 0 o1p o1n vrefp vrefn vcm vbp vbn vcmb2
+ hi hi lo lo hi lo lo hi hi lo lo l2p l2n lovis_int2

* SECOND INTEGRATOR, P2, D from d2 (1 at DC), reset released
* its inputs: the first integrator in P2, OTA1 off, its shunt holding s1p, s1n at VCM
XINT1L vdda 0 hi 0 vinp vinn vrefp vrefn vcm vbp vbn vcmb1
+ lo lo hi hi hi lo lo hi hi lo lo s1p s1n lovis_int1
XINT2 vdda 0 hi 0 s1p s1n vrefp vrefn vcm vbp vbn vcmb2
+ p1b p1db p2b p2db sh2 sh2b en2 en2b d2 d2b lo o2p o2n lovis_int2
* comparator load, its clock low as in P2 and its latch held by RST, so the DC solution is unique
XCMP hi 0 o2p o2n lo hi dq dqb dqv lovis_comp

* OPERATING-POINT HOLDS (see the header): each a resistor and an inductor in series, 1e15 Ohm
* and 1 nH in the transient, 1 Ohm and 1 TH once the control block has altered them
* virtual grounds of the integrators under test, at VCM plus the offset set after the transient
RG1P xint1.vgp g1p 1e15
LG1P g1p hg1 1n
RG1N xint1.vgn g1n 1e15
LG1N g1n hg1 1n
VHG1 hg1 vcm dc 0
RG2P xint2.vgp g2p 1e15
LG2P g2p hg2 1n
RG2N xint2.vgn g2n 1e15
LG2N g2n hg2 1n
VHG2 hg2 vcm dc 0
* virtual grounds of the idle copies, which float with their OTA cut, at VCM
RG3P xint1l.vgp g3p 1e15
LG3P g3p vcm 1n
RG3N xint1l.vgn g3n 1e15
LG3N g3n vcm 1n
RG4P xint2l.vgp g4p 1e15
LG4P g4p vcm 1n
RG4N xint2l.vgn g4n 1e15
LG4N g4n vcm 1n
* every virtual ground starts the transient at VCM, as after the reset
.ic v(xint1.vgp)=0.25 v(xint1.vgn)=0.25 v(xint2.vgp)=0.25 v(xint2.vgn)=0.25
.ic v(xint1l.vgp)=0.25 v(xint1l.vgn)=0.25 v(xint2l.vgp)=0.25 v(xint2l.vgn)=0.25
* and a start for the idle copies' cut OTAs near the levels leakage gives their inner nodes;
* without it ngspice finds the idle state (t = 0) only by its transient fallback
.nodeset v(xint1l.xota.vddi)=0.8 v(xint1l.xota.vssi)=0.24 v(xint1l.xota.tail)=0.4
.nodeset v(xint1l.xota.xp)=0.24 v(xint1l.xota.xn)=0.24
.nodeset v(xint2l.xota.vddi)=0.8 v(xint2l.xota.vssi)=0.24 v(xint2l.xota.tail)=0.4
.nodeset v(xint2l.xota.xp)=0.24 v(xint2l.xota.xn)=0.24
* output CM servo of OTA1: the outputs' mean through a 0.3 Hz pole against the target VCM
* plus the offset set after the transient; CMC within VCMB +- 0.3 V
RA1P o1p a1 1e9
RA1N o1n a1 1e9
CA1 a1 0 1n
VHO1 ho1 vcm dc 0
BK1 k1 0 v = v(vcmb1) + 0.3*tanh(1000*(v(a1) - v(ho1)))
RK1 k1 k1s 1e15
LK1 k1s xint1.cmc 1n
* the same for OTA2
RA2P o2p a2 1e9
RA2N o2n a2 1e9
CA2 a2 0 1n
VHO2 ho2 vcm dc 0
BK2 k2 0 v = v(vcmb2) + 0.3*tanh(1000*(v(a2) - v(ho2)))
RK2 k2 k2s 1e15
LK2 k2s xint2.cmc 1n

.control
set noaskquit
* four cycles from the idle state, read 234 ns after EN rises in the last active phase, where
* P1 ends and the next stage samples; the third cycle's CM tells whether the phase repeats
tran 0.1n 1756n 0 0.5n
meas tran tr_o1p find v(o1p) at=1754n
meas tran tr_o1n find v(o1n) at=1754n
meas tran tr_o2p find v(o2p) at=1754n
meas tran tr_o2n find v(o2n) at=1754n
meas tran pr_o1p find v(o1p) at=1254n
meas tran pr_o1n find v(o1n) at=1254n
meas tran pr_o2p find v(o2p) at=1254n
meas tran pr_o2n find v(o2n) at=1254n
meas tran tr_g1p find v(xint1.vgp) at=1754n
meas tran tr_g1n find v(xint1.vgn) at=1754n
meas tran tr_g2p find v(xint2.vgp) at=1754n
meas tran tr_g2n find v(xint2.vgn) at=1754n
meas tran tr_c1 find v(xint1.cmc) at=1754n
meas tran tr_c2 find v(xint2.cmc) at=1754n
meas tran tr_vcm find v(vcm) at=1754n
let tr_ocm1 = (tr_o1p + tr_o1n)/2
let tr_ocm2 = (tr_o2p + tr_o2n)/2
let pr_ocm1 = (pr_o1p + pr_o1n)/2
let pr_ocm2 = (pr_o2p + pr_o2n)/2
let tr_dm1 = tr_o1p - tr_o1n
let tr_dm2 = tr_o2p - tr_o2n
let tr_vg1 = (tr_g1p + tr_g1n)/2
let tr_vg2 = (tr_g2p + tr_g2n)/2
echo "tr_ocm1_v = $&tr_ocm1"
echo "tr_ocm2_v = $&tr_ocm2"
echo "pr_ocm1_v = $&pr_ocm1"
echo "pr_ocm2_v = $&pr_ocm2"
echo "tr_dm1_v = $&tr_dm1"
echo "tr_dm2_v = $&tr_dm2"
echo "tr_vg1_v = $&tr_vg1"
echo "tr_vg2_v = $&tr_vg2"
echo "tr_cmc1_v = $&tr_c1"
echo "tr_cmc2_v = $&tr_c2"
* the holds at those levels, the servo connected
let d = tr_vg1 - tr_vcm
alter vhg1 dc = $&d
let d = tr_vg2 - tr_vcm
alter vhg2 dc = $&d
let d = tr_ocm1 - tr_vcm
alter vho1 dc = $&d
let d = tr_ocm2 - tr_vcm
alter vho2 dc = $&d
foreach r rg1p rg1n rg2p rg2n rg3p rg3n rg4p rg4n rk1 rk2
  alter $r = 1
end
foreach l lg1p lg1n lg2p lg2n lg3p lg3n lg4p lg4n lk1 lk2
  alter $l = 1e12
end
op
let op_ocm1 = (v(o1p) + v(o1n))/2
let op_ocm2 = (v(o2p) + v(o2n))/2
let op_c1 = v(xint1.cmc)
let op_c2 = v(xint2.cmc)
echo "op_ocm1_v = $&op_ocm1"
echo "op_ocm2_v = $&op_ocm2"
echo "op_cmc1_v = $&op_c1"
echo "op_cmc2_v = $&op_c2"
let op_o1p = v(o1p)
let op_o2p = v(o2p)
echo "op_outp1_v = $&op_o1p"
echo "op_outp2_v = $&op_o2p"
.endc
