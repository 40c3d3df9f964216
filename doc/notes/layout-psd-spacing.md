# Layout: pSD between PMOS devices (pSD.b)

The first DRC run of the drawn first integrator gave three pSD.b errors (pSD space or notch under
0.31 um) in the VDDA PMOS group. Each PMOS carried its own pSD, 0.3 um around its Activ, which
pSD.i needs (pSD enclosure of a PFET gate, 0.3 um, also at the ends of the fingers). With 0.7 um
between neighbouring Activs, two such rectangles were only 0.1 um apart.

Fix: `layout/int1.py` draws one pSD over each PMOS group, 0.3 um beyond its first and last Activ
and its widest device. The group's well tie lies 1.3 um below the Activs, outside the pSD.
