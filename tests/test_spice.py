import pytest

from measure import spice

NETLIST = """* cells
.subckt lovis_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.5u ng=2
.ends lovis_inv
.subckt top VDD VSS A Y
XI VDD VSS A B lovis_inv
XC B VSS cap_cmim w=2u l=2u
XI2 VDD VSS B Y lovis_inv
.ends top
.subckt lovis_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends lovis_inv
"""


def test_continuations_are_joined():
    lines = spice.logical_lines(NETLIST)
    assert "XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=2" in lines
    with pytest.raises(ValueError):
        spice.logical_lines("+ w=1u\n")


def test_subcircuits_keep_every_definition():
    subs = spice.subcircuits(spice.logical_lines(NETLIST))
    assert [d[0] for d in subs["lovis_inv"]] == [["VDD", "VSS", "A", "Y"]] * 2
    assert subs["top"][0][0] == ["VDD", "VSS", "A", "Y"]
    with pytest.raises(ValueError, match="no .ends"):
        spice.subcircuits([".subckt a x"])
    with pytest.raises(ValueError, match="outside"):
        spice.subcircuits([".ends"])


def test_mos_devices_with_sizes():
    devices = spice.mos_devices(spice.logical_lines(NETLIST), "lovis_inv")
    assert devices == [("XMP", "sg13_lv_pmos", pytest.approx(1.0), pytest.approx(0.5), 1),
                       ("XMN", "sg13_lv_nmos", pytest.approx(0.5), pytest.approx(0.5), 2)]
    with pytest.raises(ValueError, match="holds no MOS"):
        spice.mos_devices(spice.logical_lines(NETLIST), "top")


def test_break_pins_refuses_two_instances():
    with pytest.raises(ValueError, match="2 instances"):
        spice.break_pins(spice.logical_lines(NETLIST), "top", "lovis_inv", ["A"])


def test_break_pins_one_instance():
    text = NETLIST.replace("XI2 VDD VSS B Y lovis_inv\n", "")
    lines, moved = spice.break_pins(spice.logical_lines(text), "top", "lovis_inv", ["A", "Y"])
    assert "XI VDD VSS A_BRK B_BRK lovis_inv" in lines
    assert moved == {"A": ("A", "A_BRK"), "Y": ("B", "B_BRK")}
    with pytest.raises(ValueError, match="no pin Q"):
        spice.break_pins(spice.logical_lines(text), "top", "lovis_inv", ["Q"])
    with pytest.raises(ValueError, match="already broken"):
        spice.break_pins(lines, "top", "lovis_inv", ["A"])


def test_si_values():
    assert spice.si_value("0.13u") == pytest.approx(0.13e-6)
    assert spice.si_value("2meg") == pytest.approx(2e6)
    assert spice.si_value("5") == 5
    with pytest.raises(ValueError):
        spice.si_value("1x")


def test_echoed_figures():
    log = "tr_o1p              =  2.563654e-01\nop_ocm1_v = 0.25\nnoise = \nDoing analysis\n"
    assert spice.echoed(log) == {"tr_o1p": pytest.approx(0.2563654), "op_ocm1_v": 0.25}
    with pytest.raises(ValueError, match="twice"):
        spice.echoed("a = 1\na = 2\n")
    with pytest.raises(ValueError, match="printed no b"):
        spice.need({"a": 1.0}, ["a", "b"])


def test_check_log_refuses_failed_runs():
    spice.check_log("Note: Dynamic gmin stepping completed\n", 0, "x.log")
    with pytest.raises(RuntimeError, match="exited with 1"):
        spice.check_log("", 1, "x.log")
    with pytest.raises(RuntimeError, match="Error"):
        spice.check_log("Error: no such vector xint1.cmc\n", 0, "x.log")
    with pytest.raises(RuntimeError, match="Timestep too small"):
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 5.41e-07\n", 0, "x.log")
    with pytest.raises(RuntimeError, match="transient fallback"):
        spice.check_log("Note: Transient op started\nNote: Transient op finished successfully\n",
                        0, "x.log")


def test_compose_puts_the_deck_behind_header_and_netlist(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("title line\n.include benches/int_phase.inc\n.include devices.inc\nV1 a 0 1\n.end\n")
    header = tmp_path / "h.spice"
    header.write_text(".lib models tt\n.temp 27\n")
    text = spice.compose(deck, header, "/run/cells.spice").splitlines()
    assert text[:4] == ["title line", ".lib models tt", ".temp 27", ".include /run/cells.spice"]
    assert f".include {spice.ROOT / 'benches/int_phase.inc'}" in text
    assert ".include devices.inc" in text


def phase_values(**change):
    values = {}
    for k in ("1", "2"):
        values.update({f"tr_ocm{k}_v": 0.24, f"pr_ocm{k}_v": 0.2405, f"op_ocm{k}_v": 0.2401,
                       f"tr_cmc{k}_v": 0.70, f"op_cmc{k}_v": 0.699, f"tr_vg{k}_v": 0.245,
                       f"op_outp{k}_v": 0.2401})
    values.update(change)
    return values


def test_phase_operating_point_accepts_a_held_cm():
    out = spice.phase_operating_point(phase_values())
    assert out["op_outp1_v"] == 0.2401 and out["tr_cmc2_v"] == 0.70


def test_phase_operating_point_refuses_a_cm_not_held():
    with pytest.raises(ValueError, match="OTA2's output CM at the operating point"):
        spice.phase_operating_point(phase_values(op_ocm2_v=0.2450))


def test_phase_operating_point_refuses_a_phase_that_does_not_repeat():
    with pytest.raises(ValueError, match="does not yet repeat"):
        spice.phase_operating_point(phase_values(pr_ocm1_v=0.236))


def test_phase_operating_point_refuses_a_missing_level():
    values = phase_values()
    del values["tr_vg2_v"]
    with pytest.raises(ValueError, match="tr_vg2_v"):
        spice.phase_operating_point(values)
