"""Operating point of every OTA and bias-block device (the op bench, a design aid).

A command bench: it reads the MOS of lovis_ota1, lovis_ota2 and lovis_bias from the cells netlist
that signoff supplies, writes devices.inc (a print line of PSP's operating-point quantities for
each, by its flattened name, e.g. @n.xint1.xota.xminp.nsg13_lv_pmos[gm]), runs benches/op.sp at
the stab bench's operating point, and prints one table a block: ID, gm/ID, Vgs - Vth, Vds, Vdsat
(PSP's vdss), Vds - Vdsat and the region. PSP reports a PMOS's voltages and current with the
signs of an NMOS, so one rule serves both types.

Region: below 1 nA, 'off' or, above threshold, 'on, no current' (a closed switch); 'off' more
than 0.2 V under threshold; else weak, moderate or strong inversion by gm/ID against the EKV
inversion coefficient IC = 0.1 and 10 (gm/ID at 0.86 and 0.30 of 1/(n UT), n = 1.25 from the
kit's largest gm/ID in the sizing tables), and 'sat' where Vds > Vdsat, else 'triode'. Devices whose triode or off state is their purpose (switches,
logic, clamps) carry their role; any other conducting device in triode is marked
'OUT OF SATURATION'. The figures are the least Vds - Vdsat and the number out of saturation of
each block, over the devices meant to saturate.
"""

import os
import pathlib
import re
import sys

from measure import spice

DECK = spice.ROOT / "benches" / "op.sp"
# block, cell, flattened instance in the harness (benches/int_phase.inc)
BLOCKS = (("ota1", "lovis_ota1", "xint1.xota"), ("ota2", "lovis_ota2", "xint2.xota"),
          ("bias", "lovis_bias", "xbias"))
QUANTITIES = ("ids", "gm", "gds", "vgs", "vth", "vds", "vdss")
SLOPE_N = 1.25
WEAK, STRONG = 0.857, 0.303
OFF_CURRENT = 1e-9
OFF_OVERDRIVE = -0.2
BOLTZMANN_Q = 8.617333e-5

# devices whose triode or off state is their purpose, with their role (the cells' sections)
OTA_ROLES = {"XMSWP": "supply switch", "XMSWN": "ground switch", "XMZP": "Rz switch",
             "XMZN": "Rz switch"}
ROLES = {
    "lovis_ota1": OTA_ROLES,
    "lovis_ota2": OTA_ROLES,
    "lovis_bias": {
        "XMPI1": "PD inverter", "XMNI1": "PD inverter", "XMPI2": "PD inverter",
        "XMNI2": "PD inverter", "XMNF": "footer switch", "XMS2": "start-up pull-down",
        "XMS3": "start-up injector", "XMNPS": "PD clamp", "XMPPC": "PD clamp",
        "XMPPP": "PD clamp", "XMPPM": "PD clamp", "XMNPN": "PD clamp", "XMNPB": "PD clamp",
        "XMNPD": "PD clamp", "XMNPU": "PD clamp", "XMPD": "current detector",
        "XMNX1": "boost switch", "XMNX2": "boost switch", "XMNY1": "boost sink, idle",
        "XMNY2": "boost sink, idle", "XMPY3": "boost source, idle", "XMPX3": "boost switch",
        "XMPBA": "boost arm", "XMNBE": "boost end", "XMNBB": "boost bleed",
        "XMPT2": "headroom detector pull-up", "XMPA1": "BIAS_OK gate", "XMPA2": "BIAS_OK gate",
        "XMNA1": "BIAS_OK gate", "XMNA2": "BIAS_OK gate", "XMPO2": "BIAS_OK inverter",
        "XMNO2": "BIAS_OK inverter",
    },
}


def psp_name(instance, device, model):
    """The flattened name of the kit's PSP instance inside one of its MOS subcircuits."""
    return f"n.{instance}.{device}.n{model}".lower()


def device_list(lines):
    """[(block, cell, instance, (device, model, W, L, fingers))] of every MOS of the blocks;
    a role named for a device the cell does not hold is refused."""
    found = []
    for block, cell, instance in BLOCKS:
        devices = spice.mos_devices(lines, cell)
        names = {d[0].upper() for d in devices}
        stale = sorted(set(ROLES[cell]) - names)
        if stale:
            raise ValueError(f"{cell} holds no {', '.join(stale)}, which measure/op.py gives a role")
        found += [(block, cell, instance, d) for d in devices]
    return found


def print_lines(devices, path):
    """The .control block of devices.inc: one print of every quantity of each device."""
    lines = [".control"]
    for n, (_, _, instance, (device, model, *_)) in enumerate(devices):
        name = psp_name(instance, device, model)
        vectors = " ".join(f"@{name}[{q}]" for q in QUANTITIES)
        lines.append(f"print {vectors} {'>' if n == 0 else '>>'} {path}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_prints(path):
    """{psp name: {quantity: value}} from the print file."""
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(rf"\s*@(\S+)\[(\w+)\]\s*=\s*({spice.NUMBER})\s*", line)
            if not match:
                raise ValueError(f"{path}:{number}: unparsed line")
            found.setdefault(match.group(1).lower(), {})[match.group(2).lower()] = float(match.group(3))
    return found


def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + 273.15)


def region(q, temp_c):
    """The device's region from its PSP quantities (NMOS signs)."""
    ids, gm, vgs, vth, vds, vdss = (q[k] for k in ("ids", "gm", "vgs", "vth", "vds", "vdss"))
    if abs(ids) < OFF_CURRENT:
        # no current: a closed switch (above threshold, Vds near 0) or an open one
        return "on, no current" if vgs - vth > 0 else "off"
    if vgs - vth < OFF_OVERDRIVE:
        return "off"
    ratio = gm / abs(ids) * SLOPE_N * thermal_voltage(temp_c)
    if ratio >= WEAK:
        inversion = "weak"
    elif ratio > STRONG:
        inversion = "moderate"
    else:
        inversion = "strong"
    return f"{inversion} {'sat' if vds > vdss else 'triode'}"


def rows(devices, prints, temp_c):
    out = []
    for block, cell, instance, (device, model, w, length, fingers) in devices:
        name = psp_name(instance, device, model)
        q = prints.get(name)
        if q is None or any(k not in q for k in QUANTITIES):
            raise ValueError(f"the run printed no operating point of {name}")
        where = region(q, temp_c)
        role = ROLES[cell].get(device.upper(), "")
        meant = not role and where != "off"
        note = role
        if meant and not where.endswith("sat"):
            note = "OUT OF SATURATION"
        out.append({
            "block": block, "device": device.upper(), "type": model[-4:], "w": w, "l": length,
            "ng": fingers, "id_ua": abs(q["ids"]) * 1e6,
            "gm_id": q["gm"] / abs(q["ids"]) if abs(q["ids"]) >= OFF_CURRENT else None,
            "vov_mv": (q["vgs"] - q["vth"]) * 1e3, "vds_mv": q["vds"] * 1e3,
            "vdsat_mv": q["vdss"] * 1e3, "head_mv": (q["vds"] - q["vdss"]) * 1e3,
            "region": where, "meant": meant, "note": note,
        })
    return out


def table(rows_, title):
    head = (f"{'device':<7} {'type':<4} {'W/L um':>13} {'ID uA':>8} {'gm/ID':>6} {'Vov mV':>7} "
            f"{'Vds mV':>7} {'Vdsat mV':>8} {'Vds-Vdsat mV':>12}  {'region':<15} note")
    lines = [title, head]
    for r in rows_:
        size = f"{r['w']:g}/{r['l']:g}" + (f" x{r['ng']}" if r["ng"] > 1 else "")
        gm_id = f"{r['gm_id']:>6.1f}" if r["gm_id"] is not None else f"{'-':>6}"
        lines.append(f"{r['device']:<7} {r['type']:<4} {size:>13} {r['id_ua']:>8.3f} {gm_id} "
                     f"{r['vov_mv']:>7.0f} {r['vds_mv']:>7.0f} {r['vdsat_mv']:>8.0f} "
                     f"{r['head_mv']:>12.0f}  {r['region']:<15} {r['note']}")
    return "\n".join(lines)


def headline(rows_):
    """Per block: the least Vds - Vdsat and the count out of saturation, over the devices
    meant to saturate."""
    figures, worst = {}, {}
    for block in dict.fromkeys(r["block"] for r in rows_):
        meant = [r for r in rows_ if r["block"] == block and r["meant"]]
        if not meant:
            raise ValueError(f"{block}: no device is meant to saturate")
        least = min(meant, key=lambda r: r["head_mv"])
        figures[f"op_{block}_headroom_mv"] = least["head_mv"]
        figures[f"op_{block}_triode"] = sum(not r["region"].endswith("sat") for r in meant)
        worst[block] = least["device"]
    return figures, worst


def main():
    try:
        workdir, header, netlist = spice.environment()
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        lines = spice.logical_lines(pathlib.Path(netlist).read_text())
        devices = device_list(lines)
        prints = workdir / "op_devices.txt"
        if prints.exists():
            prints.unlink()
        (workdir / "devices.inc").write_text(print_lines(devices, prints.name))
        log = spice.run(spice.compose(DECK, header, netlist), workdir, "op")
        figures = spice.phase_operating_point(spice.echoed(log))
        found = rows(devices, read_prints(prints), temp_c)
        marks, worst = headline(found)
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    ut = thermal_voltage(temp_c)
    text = [f"Operating point at {corner}, {temp_c:g} C, VDDA {os.environ.get('SIGNOFF_VDD', '?')} V: "
            f"the stab bench's, both integrators in their integrating phases",
            f"region: weak at gm/ID >= {WEAK / (SLOPE_N * ut):.1f}, strong at <= "
            f"{STRONG / (SLOPE_N * ut):.1f} 1/V (IC 0.1 and 10, slope factor {SLOPE_N}); "
            f"under {OFF_CURRENT * 1e9:g} nA off or on with no current, off {-OFF_OVERDRIVE * 1e3:.0f} mV "
            "under threshold; "
            "Vov is Vgs - Vth; PMOS with NMOS signs; W is the total width, xN its fingers"]
    for block, cell, instance in BLOCKS:
        part = [r for r in found if r["block"] == block]
        text.append("")
        text.append(table(part, f"{block.upper()}: {cell} as {instance}; least headroom "
                                f"{worst[block]} {marks[f'op_{block}_headroom_mv']:.0f} mV, "
                                f"{marks[f'op_{block}_triode']} out of saturation"))
    report = "\n".join(text) + "\n"
    (workdir / "op_table.txt").write_text(report)
    print(report)
    figures.update(marks)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
