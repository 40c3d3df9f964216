# Reading PSP operating points by name

The op bench needs gm, ID, Vds and Vdsat of about 80 devices. ngspice's `show n : gm ids ...`
prints every OSDI device at once, but it cuts each device name to 21 characters
(n.xint1.xota.xminp.ns), so devices deep in the hierarchy cannot be told apart, whatever the
`width` setting. A print of a device that does not exist (`print @n.x.xm9.nsg13_lv_nmos[ids]`)
writes "Error: no such device" and leaves ngspice's exit code at 0.

Fix: measure/op.py lists the MOS of lovis_ota1, lovis_ota2 and lovis_bias from the netlist
that signoff supplies and writes one print line a device with the full flattened name of the
kit's PSP instance, @n.xint1.xota.xminp.nsg13_lv_pmos[ids] (the kit's MOS is a subcircuit
holding one PSP instance, Nsg13_lv_pmos). It refuses a run with an error line, and a device with
a quantity missing from the print file. PSP gives ids, gm, gds, vgs, vth, vds and vdss (its
drain saturation voltage) with NMOS signs for a PMOS too.
