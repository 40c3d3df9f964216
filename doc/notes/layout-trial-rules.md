# Layout: rules met on trial cells

Before the first integrator was drawn, two trial cells (one cmim unit with a TopMetal1 tab, and
an NMOS, a PMOS, an NMOS in its own substrate and a unit cap, routed through a small channel)
were put through the kit's KLayout deck and through signoff. They failed three rules:

| rule | cause | what `layout/int1.py` does |
|---|---|---|
| TV1.d, TopMetal1 enclosure of TopVia1 0.42 um | the tab ended 0.40 um past the via | every TopVia1 sits in a TopMetal1 pad of 2.0 um (1.8 um where no TopVia2 lands) |
| NW.e, NWell enclosure of a well tie 0.24 um | the well ended 0.11 um past the tie's end | the NWell runs 0.4 um past the tie on every side |
| M3.d, Metal3 area 0.144 um^2 | a port's track with one stub was 0.4 um long | stubs are at least 0.49 um apart and a track runs 0.2 um past its outer vias, so it is at least 0.25 um^2; a port with no device gets 2.4 um of track |

The trial cells also showed what the drawn cell relies on: Magic extracts a finger that the
script draws as one sg13_lv device, a cmim drawn as MIM on Metal5 with the Vmim array of the
kit's cmim PCell and no PWell:block as cap_cmim, and an NMOS under DigiBnd (16/0) with its own
tie as a device on that tie's net, so VSSD stays apart from VSSA, which ties the rest of the
substrate.
