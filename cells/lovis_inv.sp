* unit inverter, VDDD domain
* L 0.5 um: edges of 0.3 to 0.5 ns, which ngspice follows at reltol 1e-3 when a delay chain's
* last stage drives it (doc/notes/clk-soft-edges.md)
.subckt lovis_inv VDD VSS A Y
* pmos twice the nmos width for roughly equal edges
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lovis_inv
