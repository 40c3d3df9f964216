OTA loop stability in the integrating phase: lovis_int1 and lovis_int2, loops broken at the OTA inputs
* Run by measure/stab.py (a command bench). It writes this deck behind the kit header and the
* cells netlist that signoff supplies, in which one line of lovis_int1 and one of lovis_int2
* differ: the OTA instance's INP, INN and CMC pins sit on new nodes VGP_BRK, VGN_BRK and
* CMC_BRK. The probes below close each break (0 V at DC), so the operating point is that of the
* cells, taken as benches/int_phase.inc says. In each AC run one probe injects: Tian's method, a
* series voltage and then a shunt current at the OTA's side of the break. Each loop's records
* go to LOOP.dat; measure/stab.py computes the loop gains, their margins, GBW and DC gain.
.include benches/int_phase.inc

* ---- VCMB SOURCE -------------------------------------------------------------------
* The CMFB reset level of OTA1 (vcmb1: XINT1, XINT1L) and of OTA2 (vcmb2: XINT2, XINT2L).
* Today both are the bias block's VCMB output, as in cells/lovis_mod.sp; a change to how VCMB
* is made changes these lines only.
VLCMB1 vcmb1 vcmb 0
VLCMB2 vcmb2 vcmb 0
* -------------------------------------------------------------------------------------

* PROBES, + on the OTA's side of each break
* OTA1 differential loop: INP (VGP_BRK) and INN (VGN_BRK) against the virtual grounds
VDP1 xint1.vgp_brk xint1.vgp dc 0 ac 0
IDP1 0 xint1.vgp_brk dc 0 ac 0
VDN1 xint1.vgn_brk xint1.vgn dc 0 ac 0
IDN1 0 xint1.vgn_brk dc 0 ac 0
* OTA1 common-mode loop: the load gates (CMC_BRK) against the CMFB's sense node
VC1 xint1.cmc_brk xint1.cmc dc 0 ac 0
IC1 0 xint1.cmc_brk dc 0 ac 0
* OTA2, the same
VDP2 xint2.vgp_brk xint2.vgp dc 0 ac 0
IDP2 0 xint2.vgp_brk dc 0 ac 0
VDN2 xint2.vgn_brk xint2.vgn dc 0 ac 0
IDN2 0 xint2.vgn_brk dc 0 ac 0
VC2 xint2.cmc_brk xint2.cmc dc 0 ac 0
IC2 0 xint2.cmc_brk dc 0 ac 0
* the idle copies' breaks, closed
VZ1P xint1l.vgp_brk xint1l.vgp 0
VZ1N xint1l.vgn_brk xint1l.vgn 0
VZ1C xint1l.cmc_brk xint1l.cmc 0
VZ2P xint2l.vgp_brk xint2l.vgp 0
VZ2N xint2l.vgn_brk xint2l.vgn 0
VZ2C xint2l.cmc_brk xint2l.cmc 0

.control
set wr_singlescale
set wr_vecnames
* Each loop: the voltage run, then the current run; the record holds the OTA side (x) and the
* driving side (y) of the break in the voltage run, the probe current into y in the current
* run, and for the differential loops the OTA's output in the voltage run.

* OTA1 differential loop
alter @vdp1[acmag] = 1
alter @vdn1[acmag] = 1
alter @vdn1[acphase] = 180
ac dec 20 10 3g
alter @vdp1[acmag] = 0
alter @vdn1[acmag] = 0
alter @idp1[acmag] = 1
alter @idn1[acmag] = 1
alter @idn1[acphase] = 180
ac dec 20 10 3g
alter @idp1[acmag] = 0
alter @idn1[acmag] = 0
let vx = ac1.v(xint1.vgp_brk)
let vy = ac1.v(xint1.vgp)
let vo = ac1.v(o1p)
let iy = i(vdp1)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let iy_re = real(iy)
let iy_im = imag(iy)
let vo_re = real(vo)
let vo_im = imag(vo)
wrdata dm1.dat vx_re vx_im vy_re vy_im iy_re iy_im vo_re vo_im

* OTA1 common-mode loop
alter @vc1[acmag] = 1
ac dec 20 10 3g
alter @vc1[acmag] = 0
alter @ic1[acmag] = 1
ac dec 20 10 3g
alter @ic1[acmag] = 0
let vx = ac3.v(xint1.cmc_brk)
let vy = ac3.v(xint1.cmc)
let iy = i(vc1)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let iy_re = real(iy)
let iy_im = imag(iy)
wrdata cm1.dat vx_re vx_im vy_re vy_im iy_re iy_im

* OTA2 differential loop
alter @vdp2[acmag] = 1
alter @vdn2[acmag] = 1
alter @vdn2[acphase] = 180
ac dec 20 10 3g
alter @vdp2[acmag] = 0
alter @vdn2[acmag] = 0
alter @idp2[acmag] = 1
alter @idn2[acmag] = 1
alter @idn2[acphase] = 180
ac dec 20 10 3g
alter @idp2[acmag] = 0
alter @idn2[acmag] = 0
let vx = ac5.v(xint2.vgp_brk)
let vy = ac5.v(xint2.vgp)
let vo = ac5.v(o2p)
let iy = i(vdp2)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let iy_re = real(iy)
let iy_im = imag(iy)
let vo_re = real(vo)
let vo_im = imag(vo)
wrdata dm2.dat vx_re vx_im vy_re vy_im iy_re iy_im vo_re vo_im

* OTA2 common-mode loop
alter @vc2[acmag] = 1
ac dec 20 10 3g
alter @vc2[acmag] = 0
alter @ic2[acmag] = 1
ac dec 20 10 3g
alter @ic2[acmag] = 0
let vx = ac7.v(xint2.cmc_brk)
let vy = ac7.v(xint2.cmc)
let iy = i(vc2)
let vx_re = real(vx)
let vx_im = imag(vx)
let vy_re = real(vy)
let vy_im = imag(vy)
let iy_re = real(iy)
let iy_im = imag(iy)
wrdata cm2.dat vx_re vx_im vy_re vy_im iy_re iy_im
.endc
.end
