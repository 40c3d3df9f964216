import math

import numpy as np
import pytest

from measure import stab
from tests import wavegen as w

F = np.logspace(1, np.log10(3e9), 20 * 8 + 1)


def two_pole(f, a0, p1, p2, zero=None):
    s = 2j * np.pi * f
    t = a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    if zero is not None:
        # a zero at DC and a pole at `zero`: the loop of a CMFB that has no DC gain
        t = t * (s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * zero))
    return t


def crossover(a0, p1, p2):
    """|T| = 1 of the two-pole loop, solved in x = (f/p1)^2 with f >> p1 not assumed."""
    r = (p1 / p2) ** 2
    # (1 + x)(1 + r x) = a0^2
    b = 1 + r
    x = (-b + math.sqrt(b * b - 4 * r * (1 - a0 * a0))) / (2 * r)
    return p1 * math.sqrt(x)


def expected_pm(a0, p1, p2):
    fc = crossover(a0, p1, p2)
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_two_pole_margin_known_answer():
    fc, pm, peak = stab.margin(F, two_pole(F, 500, 20e3, 15e6))
    want_fc, want_pm = expected_pm(500, 20e3, 15e6)
    assert fc == pytest.approx(want_fc, rel=0.01)
    assert pm == pytest.approx(want_pm, abs=0.3)
    assert peak == pytest.approx(20 * math.log10(500), abs=0.01)


def test_factor_two_in_gain_is_seen():
    _, pm1, _ = stab.margin(F, two_pole(F, 500, 20e3, 15e6))
    _, pm2, _ = stab.margin(F, two_pole(F, 1000, 20e3, 15e6))
    assert pm2 == pytest.approx(expected_pm(1000, 20e3, 15e6)[1], abs=0.3)
    assert pm1 - pm2 > 5


def test_phase_past_minus_180_gives_negative_margin():
    # a delay turns the phase through -180 deg before the crossover: unwrapped, not folded back
    t = two_pole(F, 500, 20e3, 15e6) * np.exp(-2j * np.pi * F * 40e-9)
    fc, pm, _ = stab.margin(F, t)
    want_fc, want_pm = expected_pm(500, 20e3, 15e6)
    assert pm == pytest.approx(want_pm - 360 * want_fc * 40e-9, abs=0.5)
    assert pm < 0


def test_loop_with_no_dc_gain():
    # the CMFB's loop: rising from below 1 at low frequency, the margin at its falling crossing
    t = two_pole(F, 6.3, 20e3, 3e6, zero=100)
    fc, pm, peak = stab.margin(F, t)
    # the zero's phase lead is gone well above 100 Hz: the two-pole answer holds
    want_fc, want_pm = expected_pm(6.3, 20e3, 3e6)
    assert fc == pytest.approx(want_fc, rel=0.01)
    assert pm == pytest.approx(want_pm, abs=0.5)
    assert peak == pytest.approx(20 * math.log10(6.3), abs=0.05)


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError, match="no negative feedback"):
        stab.margin(F, -two_pole(F, 500, 20e3, 15e6))


def test_no_crossing_is_refused():
    with pytest.raises(ValueError, match="never falls through 1"):
        stab.margin(F, two_pole(F, 0.8, 20e3, 15e6))


def test_garbled_frequencies_are_refused():
    with pytest.raises(ValueError):
        stab.margin(F[::-1], two_pole(F, 500, 20e3, 15e6))
    bad = two_pole(F, 500, 20e3, 15e6)
    bad[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        stab.margin(F, bad)


def probe_records(f, a, zx, zy):
    """The two Tian runs at a break between an amplifier input (Zx to ground, gain -A onto
    the back side) and a back side of output impedance Zy."""
    # voltage run: v(x) - v(y) = 1, the loop current through Zx
    vx = 1 / (1 + a + zy / zx)
    vy = vx - 1
    # current run: 1 A into x, shared by Zx and the back side
    v = 1 / (1 / zx + (1 + a) / zy)
    iy = v * (1 + a) / zy
    return vx, vy, iy


def test_tian_gives_the_return_ratio():
    s = 2j * np.pi * F
    a = 800 / (1 + s / (2 * np.pi * 30e3)) / (1 + s / (2 * np.pi * 40e6))
    zx = 1 / (s * 0.3e-12)
    zy = 2e3 + 1 / (s * 4e-12)
    vx, vy, iy = probe_records(F, a, zx, zy)
    t = stab.loop_gain(vx, vy, iy)
    assert np.allclose(t, a * zx / (zx + zy), rtol=1e-9)


def test_tian_sign_of_the_current_matters():
    s = 2j * np.pi * F
    a = 800 / (1 + s / (2 * np.pi * 30e3))
    zx = 1 / (s * 0.3e-12)
    zy = 2e3 + 1 / (s * 4e-12)
    vx, vy, iy = probe_records(F, a, zx, zy)
    right = stab.loop_gain(vx, vy, iy)
    wrong = stab.loop_gain(vx, vy, 1 - iy)
    assert not np.allclose(right, wrong, rtol=0.1)


def write_loop(path, f, vx, vy, iy, vo=None):
    columns = {"frequency": f, "vx_re": vx.real, "vx_im": vx.imag, "vy_re": vy.real,
               "vy_im": vy.imag, "iy_re": iy.real, "iy_im": iy.imag}
    if vo is not None:
        columns.update({"vo_re": vo.real, "vo_im": vo.imag})
    w.write(path, columns)


def test_loop_figures_from_a_record(tmp_path):
    s = 2j * np.pi * F
    a = 500 / (1 + s / (2 * np.pi * 20e3)) / (1 + s / (2 * np.pi * 15e6))
    # an amplifier with an ideal input (Zx very large) on a back side of small impedance:
    # T is A itself, and so is the OTA's gain v(out)/v(x) that the record carries
    zx = 1 / (s * 1e-18)
    zy = 1 + 0 * s
    vx, vy, iy = probe_records(F, a, zx, zy)
    write_loop(tmp_path / "dm1.dat", F, vx, vy, iy, vo=a * vx)
    got = stab.loop_figures("dm1", tmp_path / "dm1.dat")
    want_fc, want_pm = expected_pm(500, 20e3, 15e6)
    assert got["pm_dm1_deg"] == pytest.approx(want_pm, abs=0.3)
    assert got["fc_dm1_mhz"] == pytest.approx(want_fc / 1e6, rel=0.01)
    assert got["gbw1_mhz"] == pytest.approx(want_fc / 1e6, rel=0.01)
    assert got["a0_1_db"] == pytest.approx(20 * math.log10(500), abs=0.01)


def test_differential_record_needs_the_output(tmp_path):
    s = 2j * np.pi * F
    vx, vy, iy = probe_records(F, two_pole(F, 500, 20e3, 15e6), 1 / (s * 1e-18), 1 + 0 * s)
    write_loop(tmp_path / "dm2.dat", F, vx, vy, iy)
    with pytest.raises(ValueError, match="no OTA output"):
        stab.loop_figures("dm2", tmp_path / "dm2.dat")


def test_missing_column_is_refused(tmp_path):
    w.write(tmp_path / "cm1.dat", {"frequency": F, "vx_re": F * 0 + 1, "vx_im": F * 0})
    with pytest.raises(ValueError, match="no vy"):
        stab.loop_figures("cm1", tmp_path / "cm1.dat")


def test_garbled_record_is_refused(tmp_path):
    (tmp_path / "cm2.dat").write_text("frequency vx_re vx_im\n10 1 0\n20 1\n")
    with pytest.raises(ValueError):
        stab.loop_figures("cm2", tmp_path / "cm2.dat")


NETLIST = """* cells
.subckt lovis_ota1 VDDA VSSA INP INN OUTP OUTN EN ENB CMC VBP VBN
XM1 OUTP INP VSSA VSSA sg13_lv_nmos w=1u l=1u
.ends lovis_ota1
.subckt lovis_ota2 VDDA VSSA INP INN OUTP OUTN EN ENB CMC VBP VBN
XM1 OUTP INP VSSA VSSA sg13_lv_nmos w=1u l=1u
.ends lovis_ota2
.subckt lovis_int1 VDDA VSSA VGP VGN OUTP OUTN EN1 EN1B VBP VBN
XCI VGN OUTP cap_cmim w=10u l=10u
XOTA VDDA VSSA VGP VGN OUTP OUTN EN1 EN1B
+ CMC VBP VBN lovis_ota1
.ends lovis_int1
.subckt lovis_int2 VDDA VSSA VGP VGN OUTP OUTN EN2 EN2B VBP VBN
XOTA VDDA VSSA VGP VGN OUTP OUTN EN2 EN2B CMC VBP VBN lovis_ota2
.ends lovis_int2
"""


def test_broken_netlist_moves_the_three_pins():
    out = stab.broken_netlist(NETLIST).splitlines()
    assert "XOTA VDDA VSSA VGP_BRK VGN_BRK OUTP OUTN EN1 EN1B CMC_BRK VBP VBN lovis_ota1" in out
    assert "XOTA VDDA VSSA VGP_BRK VGN_BRK OUTP OUTN EN2 EN2B CMC_BRK VBP VBN lovis_ota2" in out
    # nothing else moves
    assert "XCI VGN OUTP cap_cmim w=10u l=10u" in out
    assert out.count("XM1 OUTP INP VSSA VSSA sg13_lv_nmos w=1u l=1u") == 2


def test_broken_netlist_needs_one_ota_instance():
    with pytest.raises(ValueError, match="0 instances of lovis_ota2"):
        stab.broken_netlist(NETLIST.replace("lovis_ota2\n.ends lovis_int2", "other\n.ends lovis_int2"))
    twice = NETLIST.replace(".ends lovis_int2",
                            "XOTB VDDA VSSA VGP VGN OUTP OUTN EN2 EN2B CMC VBP VBN lovis_ota2\n.ends lovis_int2")
    with pytest.raises(ValueError, match="2 instances"):
        stab.broken_netlist(twice)


def test_broken_netlist_needs_the_cells():
    with pytest.raises(ValueError, match="no subcircuit lovis_int2"):
        stab.broken_netlist(NETLIST.split(".subckt lovis_int2")[0])
