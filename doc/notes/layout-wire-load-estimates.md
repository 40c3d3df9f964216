# Layout: the schematic's estimated wire loads have no drawn device (LVS)

`signoff run signoff/int1.toml` fails LVS on capacitors only: 8 cap_cmim in the layout and 14
in the schematic, counting parallel units as one. The six missing ones are the estimated wire
loads of the schematic, each a small cmim to a supply:

| cell | instance | nets | size |
|---|---|---|---|
| lovis_int1 | XWGP, XWGN | VGP, VGN to VSSA | 3.6 x 3.6 um (19.4 fF) |
| lovis_int1 | XWOP, XWON | OUTP, OUTN to VSSA | 3.6 x 3.6 um |
| lovis_ota1 | XCWB | VBP to VSSA | 2 x 2 um (6 fF) |
| lovis_ota1 | XCWC | CMC to VDDA | 2 x 2 um |

They stand for wiring that the layout now draws and that extraction returns, so the layout does
not carry them as devices. Drawn too, they would be counted twice in the extracted run.

What was run: the same configuration against a copy of the cells with these six lines removed
matched (LVS and extraction pass, signoff 1.6c). The extracted wiring on the nets they stood for
(fF, every net and the substrate, first cut):

| net | extracted | of which to the estimate's supply | estimate |
|---|---|---|---|
| VGP | 118.7 | 39.1 | 19.4 |
| VGN | 116.8 | 40.0 | 19.4 |
| OUTP | 176.0 | 67.7 | 19.4 |
| OUTN | 163.2 | 70.0 | 19.4 |
| VBP | 17.1 | 1.1 | 6 |
| CMC | 54.9 | 3.3 (VDDA) | 6 |

About 37 fF of each virtual ground's wiring is to its own output (VGN to OUTP, VGP to OUTN),
in parallel with Ci1. The rest, about 80 fF a side, is four times the schematic's 19.4 fF
estimate, so the settle row must be run on the extracted netlist before it is taken as met.

Fix needed in the cells, not made here: the six instances leave lovis_int1 and lovis_ota1 once
the layout is what is simulated (the OTA's two also leave the OTA's own benches, or those benches
add them themselves).
