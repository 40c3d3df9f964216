* StrongARM comparator with PMOS input pair and NOR set-reset latch
.subckt lovis_comp VDDD VSSD INP INN CKC RST D DB DONE

* INTERNAL CLOCK
* evaluation is held off while RST is high, so the StrongARM stays in reset
XMRBP RSTB RST VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRBN RSTB RST VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nand with equal edges, L 0.5 um like the clock generator's gates (about 0.4 ns); the two
* inverters behind it at 0.3 um (about 0.15 ns), and O1 and O2 loaded, so that no edge here is
* over about three times faster than the one that drives it: ngspice's Newton steps then hold at
* reltol 1e-3 (doc/notes/clk-soft-edges.md). The kickback of the clock edges lands on OTA2's
* output while OTA2 drives it (decision) or while its shunt holds it at VCM (reset)
XMCPA CKB CKC VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCPB CKB RSTB VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCNA CKB CKC NCK VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCNB NCK RSTB VSSD VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP CKBB CKB VDDD VDDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKN CKBB CKB VSSD VSSD sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.3 um: the tail turns on in about 0.15 ns
XMTP CKT CKBB VDDD VDDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTN CKT CKBB VSSD VSSD sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STRONGARM
* tail switch: 170 uA of the pair at 0.3 V drop, ss_cold
XMT TAIL CKT VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* input pair: sigma(dVt) 2.0 mV for the pair at WL 2.4 um2
XM1 X1 INP TAIL VDDD sg13_lv_pmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XM2 X2 INN TAIL VDDD sg13_lv_pmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* cross-coupled pmos, WL 0.52 um2 for matching
XM3 O1 O2 X1 VDDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 O2 O1 X2 VDDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled nmos, WL 1 um2 for matching
XM5 O1 O2 VSSD VSSD sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 O2 O1 VSSD VSSD sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset switches: short, so little channel charge at the opening edge; straight to ground, so
* O1 and O2 fall fast into the latch gates
XMR1 O1 CKB VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMR2 O2 CKB VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMR3 X1 CKB VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMR4 X2 CKB VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* regeneration load, about 100 fF a side: the regeneration time constant near 0.2 ns, longer than
* ngspice's step there; decisions take 3.6 to 6.7 ns (clk bench), well inside the 15 ns budget.
* For the simulator only, and kept: without it (and with a dc start without an operating point)
* the nine whole-modulator runs held, but two wake-ups at ff_hot then gave different bits
* (doc/notes/comp-output-loads.md)
XCO1 O1 VSSD cap_cmim w=8u l=8u
XCO2 O2 VSSD cap_cmim w=8u l=8u

* SET-RESET LATCH
* O2 high sets Q (INP above INN); O1 or RST clears it
* Q = nor(O1, RST, QB)
XMQP1 QP1 O1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQP2 QP2 RST QP1 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQP3 Q QB QP2 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMQN1 Q O1 VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN2 Q RST VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQN3 Q QB VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* QB = nor(O2, Q); O2 sees the same load as O1
XMBP1 BP1 O2 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMBP2 QB Q BP1 VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMBN1 QB O2 VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN2 QB Q VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* storage, about 100 fF a side: 420 uS at a 0.24 ns step of ngspice's, more than the 0.5 um
* nmos of the cross-coupling at any gate level (90 uS at mid-rail, 370 uS at VDDD, tt), so
* over steps up to about 0.25 ns the latch's equations have one solution, near the stored
* state, and a retried Newton step cannot flip it (doc/notes/clk-latch-flip.md)
XCQ Q VSSD cap_cmim w=8u l=8u
XCQB QB VSSD cap_cmim w=8u l=8u

* OUTPUT BUFFERS
* 2x inverters for about 50 fF of dac switch gates
XMDP D QB VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMDN D QB VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEP DB Q VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMEN DB Q VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPLETION
* DONE rises once either output has risen; its slow nor lets D settle before DAC1 acts
XMVP1 VX O1 VDDD VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMVP2 DN O2 VX VDDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMVN1 DN O1 VSSD VSSD sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMVN2 DN O2 VSSD VSSD sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMVOP DONE DN VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVON DONE DN VSSD VSSD sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lovis_comp
