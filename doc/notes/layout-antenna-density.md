# Layout: antenna and density rules, outside signoff's DRC

signoff runs the kit's KLayout deck without its antenna and density rules (density only for a
finished tile), so both were run apart with the kit's run_drc.py on one thread.

Antenna: the first cut ran every port's Metal3 track to the left edge of the cell, past the
OTA compensation caps. RST drives only two gates of 1 um x 0.13 um (the Ci1 reset switches MZP
and MZN), and its track then gave Ant.b ratios of 210 on Metal3 and above, over the limit of 200
without a protection diode. Fix: the ports end at the channel's left end instead, 32 um
shorter; the antenna rules then find nothing. The level above adds its own wire to RST, so it
must keep that net short or give it a diode.

Density: the global densities (Activ, GatPoly, Metal1 to Metal4, TopMetal2) fail, as they must
for a block with no fill; they belong to the chip's fill, not to this cell.
