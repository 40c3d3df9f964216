* fast unit inverter, VDDD domain: only for the reset latches' clock, which switches at CLK's
* own edge, where ngspice already takes short steps
.subckt lovis_invf VDD VSS A Y
* pmos twice the nmos width for roughly equal edges
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lovis_invf
