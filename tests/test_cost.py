import numpy as np
import pytest

from measure import cost
from tests import wavegen as w

COUNTS = """Transient iterations = 40000

Transient timepoints = 9000

Accepted timepoints = 7000

Rejected timepoints = 2000
"""

# two MOS in the inverter, three inverters and one loose MOS in the top, an unused cell with
# four MOS, and a capacitor
NETLIST = """* cells
.subckt inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inv
.subckt chain vdd vss a y
XI1 vdd vss a b inv
XI2 vdd vss b
+ c inv
.ends chain
.subckt unused vdd vss a
XM1 a a vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XM2 a a vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XM3 a a vss vss sg13_lv_nmos w=1u l=1u ng=1
XM4 a a vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends unused
.subckt top vdd vss a y
XC vdd vss a b chain
XI3 vdd vss b y inv
XMX y a vss vss sg13_lv_nmos
+ w=1u l=0.13u ng=1
XCAP y vss cap_cmim w=4u l=4u
.ends top
"""


def record(path, periods):
    t = w.time_grid(periods * w.PERIOD, step=5e-9)
    w.write(path, {"time": t, "v(clk)": w.clock(t)})


def files(tmp_path, counts=COUNTS, netlist=NETLIST, periods=40):
    (tmp_path / "cost.txt").write_text(counts)
    (tmp_path / "cells.spice").write_text(netlist)
    record(tmp_path / "dc.dat", periods)
    return tmp_path / "cost.txt", tmp_path / "dc.dat", tmp_path / "cells.spice"


def test_counts_a_cycle(tmp_path):
    result = cost.measure(*files(tmp_path), "top")
    # the record spans 40 periods less one 5 ns grid step
    span = (40 * w.PERIOD - 5e-9) / w.PERIOD
    assert result["cycles"] == pytest.approx(span, rel=1e-6)
    assert result["iterations_per_cycle"] == pytest.approx(40000 / span, rel=1e-6)
    assert result["points_per_cycle"] == pytest.approx(7000 / span, rel=1e-6)
    assert result["rejected_per_cycle"] == pytest.approx(2000 / span, rel=1e-6)


def test_mos_of_nested_cells_only(tmp_path):
    result = cost.measure(*files(tmp_path), "top")
    assert result["mos"] == 7
    assert result["psp_evals_per_cycle"] == pytest.approx(7 * result["iterations_per_cycle"])
    assert cost.mos_count(NETLIST, "chain") == 4
    assert cost.mos_count(NETLIST, "unused") == 4


def test_longer_record_halves_the_rate(tmp_path):
    short = cost.measure(*files(tmp_path, periods=40), "top")
    long = cost.measure(*files(tmp_path, periods=80), "top")
    assert long["iterations_per_cycle"] == pytest.approx(short["iterations_per_cycle"] / 2, rel=0.02)


def test_missing_count_fails(tmp_path):
    counts = COUNTS.replace("Rejected timepoints = 2000\n", "")
    with pytest.raises(ValueError, match="rejected"):
        cost.measure(*files(tmp_path, counts=counts), "top")


def test_garbled_count_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        cost.measure(*files(tmp_path, counts=COUNTS.replace("40000", "4O000")), "top")
    with pytest.raises(ValueError, match="unparsed"):
        cost.measure(*files(tmp_path, counts=COUNTS + "stray words\n"), "top")


def test_counts_that_do_not_add_up_fail(tmp_path):
    with pytest.raises(ValueError, match="add up"):
        cost.measure(*files(tmp_path, counts=COUNTS.replace("9000", "9500")), "top")
    with pytest.raises(ValueError, match="add up"):
        cost.measure(*files(tmp_path, counts=COUNTS.replace("9000", "8998")), "top")


def test_one_extra_timepoint_after_the_transient_fallback_passes(tmp_path):
    # as in a dc run at ss_cold: 153102 tried, 113472 accepted, 39631 rejected
    result = cost.measure(*files(tmp_path, counts=COUNTS.replace("9000", "9001")), "top")
    assert result["points_per_cycle"] == pytest.approx(7000 / result["cycles"], rel=1e-9)


def test_missing_top_or_files_fail(tmp_path):
    paths = files(tmp_path)
    with pytest.raises(ValueError, match="no subcircuit"):
        cost.measure(*paths, "lovis_mod")
    with pytest.raises(OSError):
        cost.measure(tmp_path / "absent.txt", paths[1], paths[2], "top")
    assert cost.main([str(tmp_path / "absent.txt"), str(paths[1]), str(paths[2])]) == 1


def test_record_without_clock_fails(tmp_path):
    paths = files(tmp_path)
    t = w.time_grid(20 * w.PERIOD)
    w.write(paths[1], {"time": t, "v(clk)": np.zeros_like(t)})
    with pytest.raises(ValueError, match="CLK"):
        cost.measure(*paths, "top")
