* last delay stage: a medium edge, about 0.5 ns, between a delay chain's slow edges and the gates
* behind it, so that no edge is more than about three times faster than the one that drives it
.subckt lovis_dlym VDD VSS A Y
* 0.6 of the length of lovis_dly, so about a third of its edge time
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=1.2u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=1.2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends lovis_dlym
