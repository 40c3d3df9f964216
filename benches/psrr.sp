OTA differential supply rejection at 10 kHz, both integrators in the integrating phase
.option method=gear reltol=1e-4

* SUPPLIES AND LOGIC LEVELS
VDDA vdda 0 dc {vdd} ac 0
VDDD hi 0 {vddd}
VLO lo 0 0

* REFERENCES AND INPUT, 100 Ohm and 1 nF at the pins
VRP vrefp_s 0 dc 0.4 ac 0
RRP vrefp_s vrefp 100
CRP vrefp 0 1n
VRN vrefn_s 0 dc 0.1 ac 0
RRN vrefn_s vrefn 100
CRN vrefn 0 1n
VCM vcm_s 0 0.25
RCM vcm_s vcm 100
CCM vcm 0 1n
VIN vin_s 0 0.25
RIP vin_s vinp 1k
RIN vin_s vinn 1k

* BIAS
XBIAS vdda 0 lo vbp vbn vcmb bias_ok lovis_bias

* ---------------- FIRST INTEGRATOR, P1 (OTA1 on) ----------------
* input switches (off) and DAC switches (on, D = 1)
XMS1P lp1 lo vinp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1N ln1 lo vinn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1P lp1 hi vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1N ln1 hi vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1Q lp1 lo vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1R ln1 lo vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cs1 1 pF a side
XCS1P rp1 lp1 cap_cmim w=25.8u l=25.8u
XCS1N rn1 ln1 cap_cmim w=25.8u l=25.8u
* right plates: VCM switch off, virtual-ground switch on
XMR1P rp1 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1N rn1 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG1P rp1 hi vgn1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG1N rn1 hi vgp1 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ci1 4 pF a side, reset switches off
XCI1P vgn1 outp1 cap_cmim w=51.6u l=51.6u
XCI1N vgp1 outn1 cap_cmim w=51.6u l=51.6u
XMZ1P vgn1 lo outp1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ1N vgp1 lo outn1 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* idle shunts off
XMH1P outp1 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH1N outn1 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* next stage: Cs2 0.8 pF to VCM through its P1 switch
XCS2P rs2p outp1 cap_cmim w=23.1u l=23.1u
XCS2N rs2n outn1 cap_cmim w=23.1u l=23.1u
XMQ2P rs2p hi vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ2N rs2n hi vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ3P rs2p lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQ3N rs2n lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wire load est., virtual grounds and outputs
XW1A vgp1 0 cap_cmim w=3.6u l=3.6u
XW1B vgn1 0 cap_cmim w=3.6u l=3.6u
XW1C outp1 0 cap_cmim w=3.6u l=3.6u
XW1D outn1 0 cap_cmim w=3.6u l=3.6u

* OTA1 and its CMFB
XOTA1 vdda 0 vgp1 vgn1 outp1 outn1 hi lo cmc1 vbp vbn lovis_ota1
XCMF1 vdda 0 outp1 outn1 vcmb cmc1 lo hi lovis_cmfb

* CMC reset to VCMB every idle phase, as its switched-capacitor equivalent
* R = 1/(fs C) at fs = 2 MHz. C is all that the reset recharges: sense capacitors 139 fF,
* load gates 173 fF (2 x 12 um, L = 1 um, 7.2 fF/um at 1 uA/um from the tt gm/ID
* table), wire 6 fF and switch junctions 2 fF: 320 fF, 1.56 MOhm.
* The capacitor in series keeps it out of the operating point.
RSC1 cmc1 cmr1 1.56e6
CSC1 cmr1 vcmb 1
* operating point only: a DC common-mode loop stands in for the charge balance that
* sets CMC in each phase. Its input pole at 0.3 Hz leaves it no weight at 10 kHz, and
* its output is bounded to VCMB +- 0.3 V, so that the solver never drives the
* device models far outside the supply.
RA1P outp1 avg1 1e9
RA1N outn1 avg1 1e9
CA1 avg1 0 1n
BK1 ek1 0 v = v(vcmb) + 0.3*tanh(300*(v(avg1) - v(vcm)))
RK1 ek1 cmc1 1e9
* Ci bypass for the differential mode only: its pole sits at 0.4 kHz, under the 10 kHz
* point. The virtual grounds' common mode is held at VCM, as their charge holds it in
* operation. A bypass to the outputs let the DC solution latch with both outputs at VDDA.
EB1P eb1p vcm outp1 avg1 1
EB1N eb1n vcm outn1 avg1 1
RB1P vgn1 eb1p 1e8
RB1N vgp1 eb1n 1e8

* ---------------- SECOND INTEGRATOR, P2 (OTA2 on) ----------------
* Cs2 left plates held at VCM by the first integrator's shunts
XMH2P ls2p hi vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMH2N ls2n hi vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCS3P rp2 ls2p cap_cmim w=23.1u l=23.1u
XCS3N rn2 ls2n cap_cmim w=23.1u l=23.1u
* Cd2 0.2 pF on the references
XMD2P lq2p hi vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2N lq2n hi vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2Q lq2p lo vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2R lq2n lo vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD2P rp2 lq2p cap_cmim w=11.55u l=11.55u
XCD2N rn2 lq2n cap_cmim w=11.55u l=11.55u
* right plates: VCM switch off, virtual-ground switch on
XMR2P rp2 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2N rn2 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2P rp2 hi vgn2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2N rn2 hi vgp2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ci2 1.6 pF a side, reset and shunt switches off
XCI2P vgn2 outp2 cap_cmim w=32.7u l=32.7u
XCI2N vgp2 outn2 cap_cmim w=32.7u l=32.7u
XMZ2P vgn2 lo outp2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZ2N vgp2 lo outn2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2P outp2 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2N outn2 lo vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* comparator load, in reset, its latch held by RST so the DC solution is unique
XCMP hi 0 outp2 outn2 lo hi dq dqb dqv lovis_comp
* wire load est.
XW2A vgp2 0 cap_cmim w=3.6u l=3.6u
XW2B vgn2 0 cap_cmim w=3.6u l=3.6u
XW2C outp2 0 cap_cmim w=3.6u l=3.6u
XW2D outn2 0 cap_cmim w=3.6u l=3.6u

XOTA2 vdda 0 vgp2 vgn2 outp2 outn2 hi lo cmc2 vbp vbn lovis_ota2
XCMF2 vdda 0 outp2 outn2 vcmb cmc2 lo hi lovis_cmfb

* CMC reset as for the first integrator: sense capacitors 139 fF, load gates 333 fF
* (2 x 11.1 um, L = 2 um, 15.0 fF/um), wire 6 fF and junctions 2 fF: 480 fF, 1.04 MOhm
RSC2 cmc2 cmr2 1.04e6
CSC2 cmr2 vcmb 1
RA2P outp2 avg2 1e9
RA2N outn2 avg2 1e9
CA2 avg2 0 1n
BK2 ek2 0 v = v(vcmb) + 0.3*tanh(300*(v(avg2) - v(vcm)))
RK2 ek2 cmc2 1e9
EB2P eb2p vcm outp2 avg2 1
EB2N eb2n vcm outn2 avg2 1
RB2P vgn2 eb2p 1e8
RB2N vgp2 eb2n 1e8

* start the operating point symmetric; the cross-coupled loads otherwise let the
* solver settle on a skewed first stage at ss_cold
.nodeset v(outp1)=0.25 v(outn1)=0.25 v(outp2)=0.25 v(outn2)=0.25
.nodeset v(xota1.xp)=0.43 v(xota1.xn)=0.43 v(xota2.xp)=0.32 v(xota2.xn)=0.32
.nodeset v(vgp1)=0.25 v(vgn1)=0.25 v(vgp2)=0.25 v(vgn2)=0.25
* the comparator's tail floats while it is held in reset: start it where the input pair holds it,
* or at ss_cold the solver can land both OTAs off their intended point
.nodeset v(xcmp.tail)=0.39

.control
set noaskquit
* The operating point counts only when it lies at the intended one (a latched output
* follows VDDA at 0 dB), and each analysis solves it again. Without it nothing is printed.
let done = 0
let tries = 1
op
let ok = 1
if abs(v(outp1) - 0.25) > 0.1 | abs(v(outn1) - 0.25) > 0.1
  let ok = 0
end
if abs(v(outp2) - 0.25) > 0.1 | abs(v(outn2) - 0.25) > 0.1
  let ok = 0
end
if abs(v(vgp1) - v(vgn1)) > 0.02 | abs(v(vgp2) - v(vgn2)) > 0.02
  let ok = 0
end
if ok = 1
  * supply to differential and common-mode output
  alter @vdda[acmag] = 1
  ac lin 1 10k 10k
  let s1 = abs(v(outp1) - v(outn1))
  let s2 = abs(v(outp2) - v(outn2))
  let c1 = abs(v(outp1) + v(outn1))/2
  let c2 = abs(v(outp2) + v(outn2))/2
  set s1v = "$&s1"
  set s2v = "$&s2"
  set c1v = "$&c1"
  set c2v = "$&c2"
  alter @vdda[acmag] = 0
  * differential reference input to differential output
  alter @vrp[acmag] = 0.5
  alter @vrn[acmag] = 0.5
  alter @vrn[acphase] = 180
  ac lin 1 10k 10k
  let g1 = abs(v(outp1) - v(outn1))
  let g2 = abs(v(outp2) - v(outn2))
  let gc1 = abs(v(outp1) + v(outn1))/2
  let gc2 = abs(v(outp2) + v(outn2))/2
  alter @vrp[acmag] = 0
  alter @vrn[acmag] = 0
  let s1 = $s1v
  let s2 = $s2v
  let c1 = $c1v
  let c2 = $c2v
  if c1 < 0.8 & c2 < 0.8 & g1 > 0.1 & g2 > 0.1
    let done = 1
  end
end

if done = 1
  let p1 = db(g1/s1)
  let p2 = db(g2/s2)
  let pw = p1
  if p2 < p1
    let pw = p2
  end
  echo "psrr1_db = $&p1"
  echo "psrr2_db = $&p2"
  echo "psrr_db = $&pw"
  * contributions: supply to output common mode, and that to differential
  let cm1 = db(c1)
  let cm2 = db(c2)
  let x1 = db(s1/c1)
  let x2 = db(s2/c2)
  echo "cm1_db = $&cm1"
  echo "cm2_db = $&cm2"
  echo "cmdm1_db = $&x1"
  echo "cmdm2_db = $&x2"
  echo "op_tries = $&tries"
else
  echo "no operating point near the intended one"
end
.endc
.end
