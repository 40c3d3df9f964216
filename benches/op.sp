Operating point of every OTA and bias-block device, both integrators in their integrating phases
* Run by measure/op.py (a command bench, a design aid that no row reads). It writes this deck
* behind the kit header and the cells netlist that signoff supplies, unchanged, and writes
* devices.inc beside it: one print line of PSP's operating-point quantities (ids, gm, gds, vgs,
* vth, vds, vdss) for each MOS of lovis_ota1 in XINT1, lovis_ota2 in XINT2 and lovis_bias (XBIAS),
* the device list read from that netlist. The operating point is the stab bench's: the same
* harness (benches/int_phase.inc) and the same VCMB below, without the loop probes, which carry
* no DC. measure/op.py turns the quantities into the table.
.include benches/int_phase.inc

* ---- VCMB SOURCE -------------------------------------------------------------------
* The CMFB reset level of OTA1 (vcmb1: XINT1, XINT1L) and of OTA2 (vcmb2: XINT2, XINT2L).
* Today both are the bias block's VCMB output, as in cells/lovis_mod.sp; a change to how VCMB
* is made changes these lines only.
VLCMB1 vcmb1 vcmb 0
VLCMB2 vcmb2 vcmb 0
* -------------------------------------------------------------------------------------

* the print lines, after the harness's operating point
.include devices.inc
.end
