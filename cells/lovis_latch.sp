* static latch with asynchronous set: open while G is high, Q high while S is high
.subckt lovis_latch VDD VSS D G GB S Q QB
* input switch
XMIN M G D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIP M GB D VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* QB = nor(M, S)
XMG1P QX M VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2P QB S QX VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG1N QB M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMG2N QB S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMQP Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMQN Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* feedback switch, closed while the input switch is open: no fight on a write
XMFN M GB Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMFP M G Q VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends lovis_latch
