* three-input nand, VDDD domain
* L 0.5 um like lovis_inv: soft edges (doc/notes/clk-soft-edges.md)
.subckt lovis_nand3 VDD VSS A B C Y
XMPA Y A VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB Y B VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC Y C VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series stack, tripled width
XMNA Y A N1 VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNB N1 B N2 VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNC N2 C VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends lovis_nand3
