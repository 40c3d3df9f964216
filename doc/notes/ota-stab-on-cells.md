# The stab bench on the cells, at the output CM the CMFB gives

The stab bench rebuilt both integrators from loose devices, and that copy had drifted from the
cells (one 25.8 um Cs1 against five 11.55 um units, 2 um input and DAC switches against 5 um;
review findings W5 and W7). It also set its operating point with an ideal DC loop that forced
each output CM to VCM through 1 GOhm into CMC, which the circuit does not reach (finding W4).

It now instances lovis_int1 and lovis_int2 themselves, each with its neighbours as in lovis_mod
(a second integrator held in P1 as the first one's load, a first integrator held in P2 as the
second one's input, the comparator), the bias block and its wire loads. measure/stab.py moves the
OTA instance's INP, INN and CMC pins onto new nodes in the netlist that signoff supplies, and the
deck closes each break with Tian's probes. The operating point comes from a transient of four
clock cycles (benches/int_phase.inc): the output CM, CMC and the virtual grounds' CM are read
where the fourth active phase ends, and the DC point is held there through inductors that are
open in every AC run. One margin computation in measure/stab.py serves the four loops.

Figures, `signoff sim` of the committed cells (schematic), old bench against new:

| figure | tt old | tt new | ss_cold old | ss_cold new | ff_hot old | ff_hot new |
|---|---|---|---|---|---|---|
| pm_dm1_deg | 62.1 | 61.5 | 60.0 | 56.9 | 61.7 | 64.9 |
| pm_cm1_deg | 114.5 | 117.9 | 116.7 | 119.4 | 122.6 | 137.3 |
| pm_dm2_deg | 82.4 | 82.0 | 84.6 | 83.8 | 84.5 | 84.9 |
| pm_cm2_deg | 107.7 | 115.0 | 105.7 | 112.0 | 110.5 | 167.9 |
| fc_dm1_mhz | 10.43 | 10.40 | 13.25 | 13.41 | 9.51 | 8.07 |
| fc_cm1_mhz | 1.91 | 1.90 | 2.03 | 2.02 | 1.80 | 1.45 |
| fc_dm2_mhz | 5.94 | 5.91 | 5.95 | 5.92 | 6.32 | 5.44 |
| fc_cm2_mhz | 0.93 | 0.92 | 0.97 | 0.96 | 0.90 | 0.21 |
| gbw1_mhz | 12.7 | 12.7 | 15.7 | 15.9 | 11.7 | 10.0 |
| gbw2_mhz | 9.6 | 9.6 | 9.7 | 9.6 | 10.5 | 9.0 |
| a0_1_db | 54.3 | 53.8 | 55.8 | 55.5 | 45.0 | 38.1 |
| a0_2_db | 47.5 | 47.2 | 48.0 | 47.7 | 46.8 | 36.4 |
| op_outp1_v | 0.2497 | 0.2403 | 0.2501 | 0.2293 | 0.2490 | 0.2104 |
| op_outp2_v | 0.2495 | 0.2231 | 0.2501 | 0.2150 | 0.2479 | 0.1370 |

Every margin still meets its 45 deg row. What moved them, from one more run of the new bench at
each corner with the output CM and the virtual grounds held at VCM instead (not committed):
- The cells alone (at VCM): pm_dm1 61.4, 57.0 and 61.3 deg at tt, ss_cold and ff_hot, so the
  3 deg lost at ss_cold belongs to the cells and their neighbours, not to the operating point.
- The CM margins rose 3 to 8 deg at VCM already (117.7, 119.4, 126.3 for OTA1; 114.7, 111.8,
  118.6 for OTA2): the old bench's DC loop still fed CMC near the crossover, with a lag.
- At ff_hot the real output CM (OTA1 40 mV, OTA2 113 mV below VCM) puts both output NMOS out
  of saturation (the op bench: 67 and 43 mV under Vdsat). OTA1's DC gain falls to 38 dB and
  OTA2's to 36 dB, and OTA2's CM loop gain peaks at only 0.26 dB (tpk_cm2_db) before it crosses
  at 0.21 MHz. Its 168 deg is the margin of a loop that barely has gain: the CM level there is
  set by where VCMB balances the second stage, not by the loop (finding W4). A little less
  gain and the loop never reaches 1, and the row gets no figure.

The output CM levels agree with the wake bench's at the end of a phase in the whole modulator
(OTA2 28 mV low at tt, 107 mV at ff_hot there; 27 and 113 mV here). The fix belongs to VCMB
(a replica of each OTA, finding W4), not to the bench; each stab and op deck makes VCMB in one
marked section.
