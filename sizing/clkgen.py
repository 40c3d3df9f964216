"""Delays of the clock generator (lovis_clkgen) and sizes of its gate cells."""

import math

# delays of the clock generator: chains of one long-channel inverter stage (lovis_dly). The
# stage delay is from benches/clk.sp at tt with the first cut of these chains: five stages and
# a nand gave nonoverlap_ns 7.95, two stages and a nor gave bottom_plate_ns 2.94, six stages
# and an inverter gave shunt_hold_ns 9.7.
STAGE_NS = 1.6
LOGIC_NS = 0.3
L_STAGE_UM = 2.0
L_LAST_UM = 1.2
L_GATE_UM = 0.5
NONOVERLAP_TARGET_NS = 7.0   # 5 ns at ff_hot with margin, 10% to 10% of VDDD
BOTTOM_PLATE_TARGET_NS = 3.0
HOLD_TARGET_NS = 9.0         # shunt held while the OTA's internal supply recovers
# time-out: P1D comes this long after OTA1's shunt releases when the comparator has not decided
# (a ramp into an inverter was cheaper, but a slow edge into a fast gate makes ngspice's Newton
# steps diverge: doc/notes/mod-newton-divergence.md)
TIMEOUT_AFTER_SHUNT_NS = 4.5


def size():
    rows = []
    # chains of lovis_dly, odd counts where the logic wants the
    # edge inverted
    stages = math.ceil((NONOVERLAP_TARGET_NS - LOGIC_NS) / STAGE_NS)
    stages += 1 - stages % 2
    rows.append(("clkgen delay stages, each non-overlap chain, the last lovis_dlym", stages, L_STAGE_UM, 1,
                 f"{stages} x {STAGE_NS} ns and a gate: {NONOVERLAP_TARGET_NS:.0f} ns target, inverting"))
    stages = 2 * math.ceil((BOTTOM_PLATE_TARGET_NS - LOGIC_NS) / STAGE_NS / 2)
    rows.append(("clkgen delay stages, each bottom-plate chain, the last lovis_dlym", stages, L_STAGE_UM, 1,
                 f"{stages} x {STAGE_NS} ns and a nor: {BOTTOM_PLATE_TARGET_NS:.0f} ns target"))
    stages = 2 * math.ceil((HOLD_TARGET_NS - LOGIC_NS) / STAGE_NS / 2)
    rows.append(("clkgen delay stages, each shunt-hold chain, the last lovis_dlym", stages, L_STAGE_UM, 1,
                 f"{stages} x {STAGE_NS} ns: {HOLD_TARGET_NS:.0f} ns target on both edges"))
    rows.append(("dly XMN", 0.3, L_STAGE_UM, 1,
                 "long channel: slow, soft edge that ngspice follows in short steps"))
    rows.append(("dly XMP", 0.6, L_STAGE_UM, 1, "twice the nmos width for equal edges"))
    # each chain ends in one medium stage, so that no edge is over about three times faster
    # than the edge that drives it (doc/notes/clk-soft-edges.md)
    rows.append(("dlym XMN", 0.3, L_LAST_UM, 1,
                 f"last stage of each chain: {L_LAST_UM} um, about a third of a stage's edge time"))
    rows.append(("dlym XMP", 0.6, L_LAST_UM, 1, "twice the nmos width for equal edges"))
    rows.append(("inv XMN", 0.5, L_GATE_UM, 1,
                 f"every gate behind a chain at {L_GATE_UM} um: edges of 0.3 to 0.5 ns"))
    rows.append(("inv XMP", 1.0, L_GATE_UM, 1, "twice the nmos width for equal edges"))
    rows.append(("invf XMN", 0.5, 0.13, 1,
                 "the reset latches' clock stays fast: their clocks must not overlap"))
    # the chain starts at SH1, E1D's complement, so it inverts: an odd count
    stages = math.ceil(TIMEOUT_AFTER_SHUNT_NS / STAGE_NS)
    stages += 1 - stages % 2
    rows.append(("clkgen delay stages, time-out chain, the last lovis_dlym", stages, L_STAGE_UM, 1,
                 f"{stages} x {STAGE_NS} ns after SH1 falls: "
                 f"{TIMEOUT_AFTER_SHUNT_NS} ns target, inverting"))
    rows.append(("latch XMIN XMIP input switch", 0.5, 0.13, 1,
                 "overrides nothing: the feedback switch is open while it conducts"))
    return rows


if __name__ == "__main__":
    for device, width, length, fingers, reason in size():
        print(f"{device:48s} {width:6.2f} {length:5.2f} {fingers:3d}  {reason}")
