# Devices out of saturation in the first op tables

The op bench (stab's operating point: both integrators in their integrating phases, output CM
where the CMFB puts it) shows, at the committed cells:

- ff_hot: the second-stage NMOS of both OTAs are out of saturation, XMOP and XMON of OTA1 at
  Vds 203 mV against Vdsat 270 mV (-67 mV) and of OTA2 at 130 against 173 mV (-43 mV). Cause:
  the output CM sits 40 and 113 mV below VCM, since VCMB does not track the second stage
  (review finding W4). The stab bench shows what it costs: DC gain 38 and 36 dB, and OTA2's CM
  loop gain barely above 1 (doc/notes/ota-stab-on-cells.md). The bias block's least headroom
  there is the core NMOS XMN1, 19 mV.
- ss_cold: in the bias block, XMNTS, the headroom detector's core copy under the long PMOS
  diode, is 42 mV into triode: the diode takes 1.01 V of the 1.08 V supply at 0.36 uA. The
  detector trips when that branch's current halves; here it carries 79% of its matched copy's
  (XMNS), and SUP is high. Whether the branch is meant to run in triode at the low supply is for
  the bias block's design to say; the table marks it. Both OTAs saturate there, the least
  headroom their output NMOS at 77 and 112 mV.
- tt: no device meant to saturate is out of it; the least headroom is OTA1's output NMOS at
  36 mV, then OTA2's output NMOS and the bias block's XMNTS at 86 to 87 mV.

No cell was changed for these; the OTAs' case is finding W4 (VCMB), open in signoff/pending
(output_cm). The op bench prints, per block, the least Vds - Vdsat and the number of devices out
of saturation.
