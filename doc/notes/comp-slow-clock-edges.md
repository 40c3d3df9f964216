# Comparator: slowed internal clock edges stop the modulator transient

What failed: with a 10 ns step limit (gear, reltol 1e-3) the whole-modulator dc deck stopped
with "timestep too small" 3.3 ns after a CLK fall at tt, in four runs at three inputs
(29.0, 40.5, 63.5 and 66.5 us into the run), and about 3 ns after a CLK rise at ss_cold
(27.25 us). The nodes saved up to the stop (design runs in build/, not kept) show the
comparator in mid-edge at both places:
- at the reset (CKC falling), CKB rose through a weak 0.3/1 um pull-up and O1, O2, X1 and X2
  discharged through 0.3/4 um always-on limiters in series with the reset switches, over about
  5 ns, into the fast gates of the set-reset latch and of the DONE nor; the last accepted step
  moved O1 from 0.95 to 0.78 V and the DONE nor's inner node from 0.18 to 0.44 V;
- at the decision (CKC rising), the tail gate CKT fell through a 0.3/4 um pull-down, so the
  tail turned on over 1 to 2 ns and the regeneration started from a slow edge.

Cause: each of these edges had been slowed on purpose, to cut kickback into OTA2's output
(`comp-kickback.md`), which lowered the peak on the comp bench's 20 kOhm stand-in but left the
charge per event unchanged. A
slow edge into a fast gate is what makes ngspice's Newton steps diverge into a NaN inside PSP
(`mod-newton-divergence.md`).

Fix: every internal clock edge of lovis_comp is fast: the nand pull-ups are 1/0.13 um, the tail
gate's pull-down is a unit 0.5/0.13 um nmos, and the reset switches go straight to ground (the
four limiters are gone). The kickback of the fast edges lands where it does no harm: at the
decision OTA2 is on and drives its output until P1D, about 20 ns later, and at the reset OTA2's
shunt holds its output at VCM. The decision is faster, 1.29/1.83/1.11 ns after CKC at
tt/ss_cold/ff_hot (clk bench, signoff sim, schematic), against 1.95/2.62/1.68 ns before.
With the change, 40 us of the dc deck at 0.25 FS ran through at tt and ff_hot at those
settings; at ss_cold, and at tt with -0.5 FS, the runs stopped earlier, at a clock edge just
after the reset's release, where a dozen gates switch at once (`mod-newton-divergence.md`).
The committed dc deck keeps the settings that hold.

Later (`clk-soft-edges.md`): what mattered was not fast edges as such but the ratio between an
edge and the edge that drives it. The comparator's clock nand is now at L 0.5 um and the two
inverters behind it at 0.3 um, and O1, O2, Q and QB carry about 100, 100, 25 and 25 fF, so
each edge is within about three times its driver's. Decisions take 4.4/6.7/3.7 ns at
tt/ss_cold/ff_hot (clk bench, schematic), and whole runs of the dc deck hold at reltol 1e-3.
