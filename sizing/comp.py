"""Sizes of the comparator (lovis_comp)."""

import csv
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"

# pair mismatch of the kit's lv devices, mV um (delvto_mm in the kit's mismatch library)
AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2}

# StrongARM targets
SIGMA_PAIR_MV = 2.0      # input pair, of the 5 mV comparator budget
SIGMA_LATCH_N_MV = 5.5   # nmos latch pair, divided by the pair's gain before it counts
SIGMA_LATCH_P_MV = 4.3   # pmos cross pair, likewise
L_PAIR_UM = 0.4
L_LATCH_N_UM = 0.5
L_LATCH_P_UM = 0.26
VSG_PAIR = 0.85          # 0.25 V inputs, tail near VDDD at ss_cold


def table(corner):
    path = TABLES / f"gmid_{corner}.csv"
    with open(path) as handle:
        return list(csv.DictReader(handle))


def lookup(rows, device, length, vgs, key):
    same = [r for r in rows if r["device"] == device and abs(float(r["L_um"]) - length) < 1e-9]
    if not same:
        raise ValueError(f"no {device} at L = {length} um in the gm/ID table")
    best = min(same, key=lambda r: abs(float(r["vgs"]) - vgs))
    return float(best[key])


def half_up(value, step=0.5):
    return max(step, math.floor(value / step + 0.5) * step)


def pair_area(device, sigma_mv):
    """WL of each device so that the pair difference has the given sigma."""
    return 2 * (AVT_MV_UM[device] / sigma_mv) ** 2


def size():
    slow = table("ss_cold")
    rows = []

    area = pair_area("pmos", SIGMA_PAIR_MV)
    w_pair = half_up(area / L_PAIR_UM)
    sigma = math.sqrt(2) * AVT_MV_UM["pmos"] / math.sqrt(w_pair * L_PAIR_UM)
    rows.append(("comp XM1 XM2 input pair", w_pair, L_PAIR_UM, 2,
                 f"WL {w_pair * L_PAIR_UM:.2f} um2: sigma(dVt) {sigma:.1f} mV for the pair"))

    area = pair_area("nmos", SIGMA_LATCH_N_MV)
    w_latch = half_up(area / L_LATCH_N_UM)
    rows.append(("comp XM5 XM6 nmos latch", w_latch, L_LATCH_N_UM, 1,
                 f"WL {w_latch * L_LATCH_N_UM:.2f} um2: sigma(dVt) {SIGMA_LATCH_N_MV} mV before the pair's gain"))

    area = pair_area("pmos", SIGMA_LATCH_P_MV)
    w_cross = half_up(area / L_LATCH_P_UM)
    rows.append(("comp XM3 XM4 pmos cross pair", w_cross, L_LATCH_P_UM, 1,
                 f"WL {w_cross * L_LATCH_P_UM:.2f} um2: sigma(dVt) {SIGMA_LATCH_P_MV} mV before the pair's gain"))

    # the tail carries both input devices' current with 0.3 V across it at ss_cold
    # (table at |Vds| 0.3 V; L 0.5 um stands in for the pair's 0.4 um)
    i_pair = lookup(slow, "pmos", 0.5, VSG_PAIR, "id_per_um") * w_pair
    i_tail = lookup(slow, "pmos", 0.13, 0.9, "id_per_um")
    w_tail = half_up(2 * i_pair / i_tail)
    rows.append(("comp XMT tail switch", w_tail, 0.13, 2,
                 f"{2 * i_pair * 1e6:.0f} uA of the pair at 0.3 V drop, ss_cold"))

    rows.append(("comp XMR1-4 reset switches", 0.3, 0.13, 1,
                 "shortest and narrow: least channel charge at the opening edge; straight to "
                 "ground, so O1 and O2 reach the latch gates with fast edges"))
    rows.append(("comp XMTN tail gate pull-down", 0.5, 0.3, 1,
                 "0.3 um: the tail's edge about 0.15 ns, within three times the nand's 0.4 ns"))
    rows.append(("comp XMCPA XMCPB nand pull-ups", 1.0, 0.5, 1,
                 "0.5 um like the clock generator's gates: edges near 0.4 ns, which ngspice "
                 "follows at reltol 1e-3"))
    rows.append(("comp XMQ* XMB* set-reset latch", 1.5, 0.13, 1,
                 "pmos of the nor latch; O1 and O2 see equal loads"))
    rows.append(("comp XMDP XMEP output buffers", 2.0, 0.13, 2,
                 "50 fF of dac switch gates in about 0.2 ns (delay table, 4x inverter at 100 fF)"))

    rows.append(("comp XMVN1 XMVN2 completion nor pull-downs", 0.3, 0.5, 1,
                 "slow fall of DN: D settles before DONE rises"))
    return rows


if __name__ == "__main__":
    for device, width, length, fingers, reason in size():
        print(f"{device:48s} {width:6.2f} {length:5.2f} {fingers:3d}  {reason}")
