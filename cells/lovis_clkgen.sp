* four-phase non-overlapping clock generator with reset release
* Every gate behind the clock lines is soft (L 0.5 um, edges of 0.3 to 0.5 ns) and each delay
* chain ends in a medium stage (lovis_dlym), so that no edge is over about three times faster
* than the edge that drives it: ngspice then holds at reltol 1e-3 and a 10 ns step limit
* (doc/notes/clk-soft-edges.md). Only the reset latches and their clock stay fast.
.subckt lovis_clkgen VDDD VSSD CLK PD BIAS_OK DONE P1 P1D P2 P2D SH1 SH1B SH2 SH2B EN1 EN1B EN2 EN2B CKC RST RSTC

* CLOCK INPUT
XIC1 VDDD VSSD CLK CB lovis_invf
* C and CB clock the three reset latches with fast, complementary edges: no overlap in which
* two latches in a row are open at once
XIC2 VDDD VSSD CB C lovis_invf
* CS and CBS are C and CB again for the phase logic, through soft unit inverters (L 0.5 um), so
* their edges take about 0.5 ns and the gates behind them switch over several of ngspice's steps
* rather than all inside one (doc/notes/clk-soft-edges.md)
XIS1 VDDD VSSD CB CS lovis_inv
XIS2 VDDD VSSD C CBS lovis_inv

* RESET
* RA = PD or not BIAS_OK sets every latch at once. BIAS_OK comes with a slow edge, which two
* inverters of falling length sharpen before any fast gate sees it: a fast gate on a slow
* input makes ngspice's Newton steps diverge.
XIPD VDDD VSSD PD PDN lovis_inv
* about 10 ns an edge
XIB1P BOKN BIAS_OK VDDD VDDD sg13_lv_pmos w=0.6u l=4u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XIB1N BOKN BIAS_OK VSSD VSSD sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XIB2 VDDD VSSD BOKN BOK lovis_dly
XIRA VDDD VSSD PDN BOK RA lovis_nand2
* about 25 fF each: these edges stay slow enough for ngspice's step at ff_hot too
XCBK BOK VSSD cap_cmim w=4u l=4u
XCRA RA VSSD cap_cmim w=4u l=4u
* two latches, open on C low and on C high, release RST on the first CLK rise after RA falls
XL1 VDDD VSSD RA CB C RA Q1 Q1B lovis_latch
XL2 VDDD VSSD Q1 C CB RA Q2 RSTN lovis_latch
* RST drives both integrators' reset switches and the port
XIRO VDDD VSSD RSTN RST lovis_inv4
* a third latch, open on C low: the comparator's reset RSTC follows RST half a cycle later,
* so D holds 0 through the first P1 and the first decision ends the first P2
XL3 VDDD VSSD Q2 CB C RA RSTC RSTCB lovis_latch

* P2 AND P2D
* P2 = (CBS and S2D) or RST: Cs1 tracks the input through reset; L 0.5 um like the gate cells
XP2PA P2X CBS VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2PB P2X S2D VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2PC P2N RST P2X VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2NA P2N CBS P2Y VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2NB P2Y S2D VSSD VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2NC P2N RST VSSD VSSD sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2D VDDD VSSD P2N P2 lovis_inv4
* P2D falls two full delay stages after P2: 3 to 5 ns of bottom-plate delay at every corner
* (3.6 to 4.8 ns over both chains, clk bench). Edges of 2.8, 1.7, 0.7 and 0.3 ns in turn at
* tt, so none is over about three times faster than the one that drives it
* (doc/notes/clk-bottom-plate-delay.md)
XB21 VDDD VSSD P2 B2_1 lovis_dly
XB22 VDDD VSSD B2_1 P2L lovis_dly
XP2F VDDD VSSD P2 P2L P2DN lovis_nor2
XP2G VDDD VSSD P2DN P2D lovis_inv4

* COMPARATOR CLOCK
* CKC rises once P2 has fallen and falls with CLK: the comparator decides on OTA2's output,
* frozen by P2, while the simulator still takes the short steps of the clock edge
XCK1 VDDD VSSD CBS P2 CKC lovis_nor2

* P1, EN1 AND P1D
* P1 rises five delay stages after P2D falls
XD11 VDDD VSSD P2D D1_1 lovis_dly
XD12 VDDD VSSD D1_1 D1_2 lovis_dly
XD13 VDDD VSSD D1_2 D1_3 lovis_dly
XD14 VDDD VSSD D1_3 D1_4 lovis_dly
XD15 VDDD VSSD D1_4 S1D lovis_dlym
XP1A VDDD VSSD CS S1D RSTN P1N lovis_nand3
XP1B VDDD VSSD P1N P1 lovis_inv4
* P1S is P1 stretched by two full delay stages at its fall, as in P2D's chain: P1D falls on it
XB11 VDDD VSSD P1 B1_1 lovis_dly
XB12 VDDD VSSD B1_1 P1L lovis_dly
XP1C VDDD VSSD P1 P1L P1SN lovis_nor2
XP1E VDDD VSSD P1SN P1S lovis_inv
* time-out: TO is SH1 three delay stages later (E1D's polarity), so P1D comes about 5 ns
* after OTA1's shunt has released even without a decision (first P1 after reset, a metastable
* comparator), with D as it stands; a delay line, not a ramp, so that no slow edge meets a fast
* gate, and driven from SH1's strong driver, not from the last stage of E1D's chain
XTO1 VDDD VSSD SH1 TO_1 lovis_dly
XTO2 VDDD VSSD TO_1 TO_2 lovis_dly
XTO3 VDDD VSSD TO_2 TO lovis_dlym
* P1D = P1S and E1D and (DONE or TO): it rises once OTA1's shunt has released and D is valid;
* L 0.5 um like the gate cells
XPDPA P1DN P1S VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDPB P1DN E1D VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDPC PDY DONE VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPDPD P1DN TO PDY VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* three in series, 1.5 um
XPDNA P1DN P1S PDZ VSSD sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPDNB PDZ E1D PDW VSSD sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPDNC PDW DONE VSSD VSSD sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPDND PDW TO VSSD VSSD sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPDB VDDD VSSD P1DN P1D lovis_inv4
* EN1 rises with P1 and falls after P1D
XE1A VDDD VSSD P1 P1D EN1N lovis_nor2
XE1B VDDD VSSD EN1N EN1 lovis_inv4
XE1C VDDD VSSD EN1 EN1B lovis_inv4

* SH1
* OTA1's idle shunt and CMFB tie: E1D is EN1 six delay stages later on both edges, so the
* shunt releases once OTA1's internal supply has recovered and comes on after OTA1 is cut
XDE11 VDDD VSSD EN1 DE1_1 lovis_dly
XDE12 VDDD VSSD DE1_1 DE1_2 lovis_dly
XDE13 VDDD VSSD DE1_2 DE1_3 lovis_dly
XDE14 VDDD VSSD DE1_3 DE1_4 lovis_dly
XDE15 VDDD VSSD DE1_4 DE1_5 lovis_dly
XDE16 VDDD VSSD DE1_5 E1D lovis_dlym
XH1A VDDD VSSD E1D SH1 lovis_inv4
XH1B VDDD VSSD SH1 SH1B lovis_inv4

* P2 RISE
* P2 rises five delay stages after EN1 falls, hence after P1D
XD21 VDDD VSSD EN1 D2_1 lovis_dly
XD22 VDDD VSSD D2_1 D2_2 lovis_dly
XD23 VDDD VSSD D2_2 D2_3 lovis_dly
XD24 VDDD VSSD D2_3 D2_4 lovis_dly
XD25 VDDD VSSD D2_4 S2D lovis_dlym

* EN2
* EN2 = (P2 or (CS and not P1D)) and not RST: OTA2 drives the comparator until P1D; L 0.5 um
* like the gate cells
XE2PA EN2N RSTN VDDD VDDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2PB E2X P2 VDDD VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE2PC EN2N CS E2X VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE2PD EN2N P1DN E2X VDDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XE2NA EN2N RSTN E2Y VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2NB E2Y P2 VSSD VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XE2NC E2Y CS E2Z VSSD sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XE2ND E2Z P1DN VSSD VSSD sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XE2B VDDD VSSD EN2N EN2 lovis_inv4
XE2C VDDD VSSD EN2 EN2B lovis_inv4

* SH2
* as SH1, from EN2
XDE21 VDDD VSSD EN2 DE2_1 lovis_dly
XDE22 VDDD VSSD DE2_1 DE2_2 lovis_dly
XDE23 VDDD VSSD DE2_2 DE2_3 lovis_dly
XDE24 VDDD VSSD DE2_3 DE2_4 lovis_dly
XDE25 VDDD VSSD DE2_4 DE2_5 lovis_dly
XDE26 VDDD VSSD DE2_5 E2D lovis_dlym
XH2A VDDD VSSD E2D SH2 lovis_inv4
XH2B VDDD VSSD SH2 SH2B lovis_inv4
.ends lovis_clkgen
