# Layout: the drawn block's configuration has no bench row yet

`signoff/int1.toml` carries one row on the drawn block alone, its area (lovis_int1.area_um2,
32,951 um^2 against a budget of 35,000 um^2 set from the floorplan). The row passes, but the spec
check still ends in an error, "no binding row is measured by a bench": for a block of kind
analog, signoff needs at least one binding row that a bench measures on the extracted netlist.
A row on the extracted wiring (lovis_int1.wiring_fF) cannot stand in, because a row's figure is
read as BENCH.FIGURE unless it is a cell's area, width or height.

Fix: none yet. The configuration passes its spec check once a bench row on the extracted block
(the settle bench) joins it.
