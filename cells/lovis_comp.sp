* StrongARM comparator with PMOS input pair and a weakly kept output latch
.subckt lovis_comp VDDD VSSD INP INN CKC RST D DB DONE

* CLOCK
* 0.3 um: CKB's edges about 0.15 ns, within three times CKC's
XMKP CKB CKC VDDD VDDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKN CKB CKC VSSD VSSD sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STRONGARM
* no load capacitor on O1, O2 or D: the whole modulator runs without them at tt, ss_cold and
* ff_hot (doc/notes/comp-latch-flip.md)
* tail switch: 170 uA of the pair at 0.3 V drop, ss_cold
XMT TAIL CKB VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* input pair: sigma(dVt) 2.0 mV for the pair at WL 2.4 um2
XM1 X1 INP TAIL VDDD sg13_lv_pmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XM2 X2 INN TAIL VDDD sg13_lv_pmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* cross-coupled pmos, WL 0.52 um2 for matching
XM3 O1 O2 X1 VDDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 O2 O1 X2 VDDD sg13_lv_pmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cross-coupled nmos, WL 1 um2 for matching
XM5 O1 O2 VSSD VSSD sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 O2 O1 VSSD VSSD sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* reset switches on O1 and O2 only: X1 and X2 discharge through XM3 and XM4
XMR1 O1 CKB VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMR2 O2 CKB VSSD VSSD sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* RST holds O2 low, so that every decision under reset is O1's and agrees with D cleared: one
* already made holds when RST falls before CKC does
XMC2 O2 RST VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* its twin on O1, always off: the pair's large overdrive turns 1 fF of imbalance on O1 and O2
* into about 10 mV of offset
XMC1 O1 VSSD VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTERS
* O1 and O2 see only these equal inverters, whose outputs are high at every reset: their load
* does not depend on the last decision, so the comparator has no hysteresis from it
XMAP O1B O1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAN O1B O1 VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBP O2B O2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBN O2B O2 VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCP O1S O1B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN O1S O1B VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMPLETION
* DONE = nand(O1B, O2B); slow pull-ups, so that D and DB settle first
XMEP1 DONE O1B VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMEP2 DONE O2B VDDD VDDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMEN1 DONE O1B EN VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN2 EN O2B VSSD VSSD sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT LATCH
* a decision writes D from both sides, and nothing fights the write but the keeper: O2 raises
* D through XMWU, O1 lowers it through XMWD; RST clears D
XMWU D O2B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWD D O1S VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRD D RST VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* DB for about 50 fF of dac switch gates
XMDP DB D VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
XMDN DB D VSSD VSSD sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keeper from DB back to D, under 4 uA at any corner: in a 1 ns step, about the longest that
* meets a clock edge, it moves D's 40 fF by 0.1 V at most, and D's capacitance over the step
* outweighs the loop's conductance about fivefold, so a failed Newton step cannot flip the
* stored decision (doc/notes/comp-latch-flip.md). Every write beats it fiftyfold
XMHP D DB VDDD VDDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMHN D DB VSSD VSSD sg13_lv_nmos w=0.15u l=8u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends lovis_comp
