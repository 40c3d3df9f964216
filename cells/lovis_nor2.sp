* two-input nor, VDDD domain
* L 0.5 um like lovis_inv: soft edges (doc/notes/clk-soft-edges.md)
.subckt lovis_nor2 VDD VSS A B Y
* series stack, doubled width
XMPA N1 A VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB Y B N1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA Y A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB Y B VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lovis_nor2
