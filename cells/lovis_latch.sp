* static latch with asynchronous set: open while G is high, Q high while S is high
* The stored node M sits on 25 fF and is held through a weak, long feedback switch: over any
* step of ngspice's up to about 1.5 ns (the flip once seen was inside a 0.24 ns step), M's
* capacitance outweighs the feedback switch, so a step's equations have one solution, near the
* stored state, and a retried Newton step cannot land the latch on its other state
* (doc/notes/clk-latch-flip.md)
.subckt lovis_latch VDD VSS D G GB S Q QB
* input switch: writes M's 25 fF while the feedback switch is open
XMIN M G D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP M GB D VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* storage, about 25 fF: 100 uS at a 0.24 ns step, six times the feedback switch
XCM M VSS cap_cmim w=4u l=4u
* QB = nor(M, S)
XMG1P QX M VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2P QB S QX VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1N QB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG2N QB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMQP Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMQN Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* feedback switch, closed while the input switch is open: no fight on a write. Minimum width
* and 4 um long, 12 uS (nmos) and 4 uS (pmos) on at tt: it only makes up M's leakage
XMFN M GB Q VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFP M G Q VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends lovis_latch
