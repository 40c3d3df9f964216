import pathlib

import pytest

from measure import op, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def q(ids=5e-6, gm_id=14.0, vov=0.1, vds=0.3, vdss=0.2, vth=0.35):
    return {"ids": ids, "gm": gm_id * ids, "gds": 1e-7, "vgs": vth + vov, "vth": vth,
            "vds": vds, "vdss": vdss}


def test_inversion_by_gm_id_at_27_c():
    # 1/(n UT) = 30.9 1/V: weak from 26.5, strong up to 9.4
    assert op.region(q(gm_id=28), 27) == "weak sat"
    assert op.region(q(gm_id=14), 27) == "moderate sat"
    assert op.region(q(gm_id=7), 27) == "strong sat"


def test_inversion_follows_temperature():
    # the same gm/ID is weak inversion when hot and moderate when cold
    assert op.region(q(gm_id=28), 105).startswith("weak")
    assert op.region(q(gm_id=28), -40).startswith("moderate")


def test_saturation_by_vdsat():
    assert op.region(q(vds=0.21, vdss=0.2), 27).endswith(" sat")
    assert op.region(q(vds=0.19, vdss=0.2), 27).endswith(" triode")


def test_off_and_closed_switches():
    assert op.region(q(ids=1e-10, vov=0.5, vds=0.0), 27) == "on, no current"
    assert op.region(q(ids=1e-10, vov=-0.1), 27) == "off"
    # leakage above 1 nA, far under threshold
    assert op.region(q(ids=3e-9, vov=-0.3), 27) == "off"


def real_cells():
    text = "\n".join((ROOT / "cells" / f"{c}.sp").read_text()
                     for c in ("lovis_ota1", "lovis_ota2", "lovis_bias"))
    return spice.logical_lines(text)


def test_every_device_of_the_cells_and_every_role_is_found():
    devices = op.device_list(real_cells())
    per_block = {}
    for block, cell, instance, dev in devices:
        per_block[block] = per_block.get(block, 0) + 1
    bias_mos = sum(1 for line in (ROOT / "cells" / "lovis_bias.sp").read_text().splitlines()
                   if line.split() and line.split()[0].startswith("X")
                   and "sg13_lv_" in line)
    assert per_block == {"ota1": 15, "ota2": 15, "bias": bias_mos}


def test_a_role_for_a_device_that_is_gone_is_refused():
    lines = [line for line in real_cells() if not line.startswith("XMSWN")]
    with pytest.raises(ValueError, match="XMSWN"):
        op.device_list(lines)


def test_print_lines_name_the_psp_instances():
    devices = [("ota1", "lovis_ota1", "xint1.xota", ("XMINP", "sg13_lv_pmos", 32, 1, 4)),
               ("bias", "lovis_bias", "xbias", ("XMN1", "sg13_lv_nmos", 4, 1, 2))]
    text = op.print_lines(devices, "op_devices.txt").splitlines()
    assert text[0] == ".control" and text[-1] == ".endc"
    assert text[1].startswith("print @n.xint1.xota.xminp.nsg13_lv_pmos[ids] ")
    assert text[1].endswith("@n.xint1.xota.xminp.nsg13_lv_pmos[vdss] > op_devices.txt")
    assert text[2].endswith(">> op_devices.txt")


def test_read_prints(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("@n.xbias.xmn1.nsg13_lv_nmos[ids] = 1.5620000000e-06\n"
                    "@n.xbias.xmn1.nsg13_lv_nmos[gm] = 3.5e-05\n\n")
    assert op.read_prints(path) == {"n.xbias.xmn1.nsg13_lv_nmos": {"ids": 1.562e-6, "gm": 3.5e-5}}
    path.write_text("@n.xbias.xmn1.nsg13_lv_nmos[ids] = \n")
    with pytest.raises(ValueError, match="unparsed"):
        op.read_prints(path)


DEVICES = [("ota1", "lovis_ota1", "xint1.xota", ("XMSWN", "sg13_lv_nmos", 4, 0.13, 1)),
           ("ota1", "lovis_ota1", "xint1.xota", ("XMOP", "sg13_lv_nmos", 3.8, 2, 2)),
           ("ota1", "lovis_ota1", "xint1.xota", ("XMTAIL", "sg13_lv_pmos", 12, 1, 2))]


def prints_for(vds_op):
    return {"n.xint1.xota.xmswn.nsg13_lv_nmos": q(ids=34e-6, gm_id=1.1, vov=0.75, vds=0.005, vdss=0.5),
            "n.xint1.xota.xmop.nsg13_lv_nmos": q(ids=12e-6, gm_id=9.4, vov=0.19, vds=vds_op, vdss=0.2),
            "n.xint1.xota.xmtail.nsg13_lv_pmos": q(ids=11e-6, gm_id=11.7, vov=0.13, vds=0.48, vdss=0.165)}


def test_rows_flag_an_analog_device_out_of_saturation():
    found = op.rows(DEVICES, prints_for(0.13), 105)
    by = {r["device"]: r for r in found}
    assert by["XMSWN"]["note"] == "ground switch" and not by["XMSWN"]["meant"]
    assert by["XMOP"]["note"] == "OUT OF SATURATION"
    assert by["XMOP"]["head_mv"] == pytest.approx(-70)
    assert by["XMTAIL"]["note"] == ""
    figures, worst = op.headline(found)
    assert figures == {"op_ota1_headroom_mv": pytest.approx(-70), "op_ota1_triode": 1}
    assert worst == {"ota1": "XMOP"}


def test_rows_least_headroom_in_saturation():
    figures, worst = op.headline(op.rows(DEVICES, prints_for(0.236), 27))
    assert figures["op_ota1_headroom_mv"] == pytest.approx(36)
    assert figures["op_ota1_triode"] == 0 and worst["ota1"] == "XMOP"


def test_rows_refuse_a_device_not_printed():
    prints = prints_for(0.236)
    del prints["n.xint1.xota.xmop.nsg13_lv_nmos"]["vdss"]
    with pytest.raises(ValueError, match="xmop"):
        op.rows(DEVICES, prints, 27)


def test_table_lines_carry_no_figure():
    text = op.table(op.rows(DEVICES, prints_for(0.13), 27), "OTA1")
    assert " = " not in text
    assert "OUT OF SATURATION" in text
