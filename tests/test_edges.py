import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import edges
from tests import wavegen as w

NS = 1e-9
PERIOD = w.PERIOD / NS
# CLK ramps start at 50 ns and each period after; RST falls 1 ns into cycle 3, the first P1
FIRST_CLK = 50.0
RELEASE_CYCLE = 3
BIAS_OK_RISE = 600.0
STOP = 4100.0
RAMP = 1.0

# edge starts, ns after the cycle's CLK ramp starts; every ramp 1 ns unless changed
TIMES = {
    ("clk", "rise"): 0.0, ("clk", "fall"): 250.0,
    ("p2", "fall"): 1.0, ("p2d", "fall"): 4.5, ("ckc", "rise"): 6.0, ("done", "rise"): 9.0,
    ("d", "change"): 10.0, ("db", "change"): 10.5,
    ("p1", "rise"): 14.0, ("en1", "rise"): 15.0, ("sh1", "fall"): 27.0, ("p1d", "rise"): 28.0,
    ("en2", "fall"): 30.0, ("sh2", "rise"): 38.0,
    ("ckc", "fall"): 250.0, ("done", "fall"): 252.0,
    ("p1", "fall"): 251.0, ("p1d", "fall"): 255.0, ("en1", "fall"): 257.0, ("sh1", "rise"): 266.8,
    ("p2", "rise"): 267.0, ("en2", "rise"): 267.0, ("p2d", "rise"): 270.0, ("sh2", "fall"): 280.0,
}
RESET_HIGH = ("p2", "p2d", "sh1", "sh2", "db")
RESET_LOW = ("p1", "p1d", "en1", "en2", "ckc", "done", "d")
# release cycle: no decision yet, OTA2 still off
NOT_IN_RELEASE = (
    ("ckc", "rise"), ("ckc", "fall"), ("done", "rise"), ("done", "fall"),
    ("d", "change"), ("db", "change"), ("en2", "fall"), ("sh2", "rise"),
)

# 10% crossings of 1 ns ramps: rising start - falling start - 0.8 ns
PAIR_VALUES = {
    "p2>p1": 12.2, "p2d>p1d": 22.7, "p2>p1d": 26.2, "p2d>p1": 8.7, "p2>en1": 13.2, "en2>sh2": 7.2,
    "p1>p2": 15.2, "p1d>p2d": 14.2, "p1d>p2": 11.2, "p1>p2d": 18.2, "en1>p2": 9.2, "en1>sh1": 9.0,
}
FIGURES = {
    "nonoverlap_ns": 7.2,
    "shunt_hold_ns": 12.0,
    "bottom_plate_ns": 3.5,
    "bottom_plate_max_ns": 4.0,
    "p1d_after_d_ns": 17.5,
    "p1d_delay_ns": 22.0,
    "decision_ns": 3.0,
    "rst_release_ns": 951.0,
    # 50 uA, plus 100 uA for 100 ns of each 500 ns cycle, at 1.2 V
    "power_uw": 84.0,
}
FIRST, LAST = 4, 7


def supply_changes(stop):
    # 500 uA outside the measured cycles, so a wrong window shows
    base = [(2040 * NS, -50e-6, RAMP * NS), (4060 * NS, -500e-6, RAMP * NS)]
    pulses = []
    for start in np.arange(FIRST_CLK, stop, PERIOD):
        pulses += [((start + 10) * NS, -100e-6, RAMP * NS), ((start + 110) * NS, 0.0, RAMP * NS)]
    return base, pulses


def corners_of(changes):
    return [when for start, _, ramp in changes for when in (start, start + ramp)]


def record(path, times=None, cycles=None, ramps=None, extra=None, release=True, bias_ok=True,
           stop=STOP, drop=(), order=None):
    timing = {**TIMES, **(times or {})}
    slopes = ramps or {}
    changes = {name: [] for name in RESET_HIGH + RESET_LOW + ("clk", "rst", "bias_ok")}

    # supply ramp, BIAS_OK, reset release
    for name in RESET_HIGH + ("rst",):
        changes[name].append((0.0, w.VDDD, 50.0))
    if bias_ok:
        changes["bias_ok"].append((BIAS_OK_RISE, w.VDDD, RAMP))
    if release:
        changes["rst"].append((FIRST_CLK + RELEASE_CYCLE * PERIOD + 1.0, 0.0, RAMP))

    # cycles, decisions alternating from 1
    bit = 0
    for cycle, start in enumerate(np.arange(FIRST_CLK, stop, PERIOD)):
        changes["clk"] += [(start, w.VDDD, RAMP), (start + timing[("clk", "fall")], 0.0, RAMP)]
        if cycle < RELEASE_CYCLE:
            continue
        if cycle > RELEASE_CYCLE:
            bit = 1 - bit
        this = {**timing, **(cycles or {}).get(cycle, {})}
        for (signal, edge), when in this.items():
            if signal == "clk" or when is None:
                continue
            if cycle == RELEASE_CYCLE and (signal, edge) in NOT_IN_RELEASE:
                continue
            if edge == "change":
                level = w.VDDD * (bit if signal == "d" else 1 - bit)
            else:
                level = w.VDDD if edge == "rise" else 0.0
            changes[signal].append((start + when, level, slopes.get((signal, edge), RAMP)))
    for signal, added in (extra or {}).items():
        changes[signal] += [(when, level, RAMP) for when, level in added]

    # grid through every corner
    base, pulses = supply_changes(stop)
    corners = [0.0, 50 * NS] + corners_of(base + pulses)
    for signal in changes:
        changes[signal] = sorted((start * NS, level, ramp * NS)
                                 for start, level, ramp in changes[signal])
        corners += corners_of(changes[signal])
    t = w.corner_grid(stop * NS, corners)

    columns = {"time": t, "v(vddd)": w.ramps(t, 0.0, [(0.0, w.VDDD, 50 * NS)])}
    for signal, added in changes.items():
        columns[f"v({signal})"] = w.ramps(t, 0.0, added)
    columns["i(vddd)"] = w.ramps(t, -500e-6, base) + w.ramps(t, 0.0, pulses)
    names = [n for n in (order or edges.COLUMNS) if n not in drop]
    w.write(path, {n: columns[n] for n in names})


def measured(tmp_path, **options):
    path = tmp_path / "clk.dat"
    record(path, **options)
    return edges.measure(path)


# known answers

def test_figures_known(tmp_path):
    result = measured(tmp_path)
    assert result["cycles"] == 4
    for name, value in FIGURES.items():
        assert result[name] == pytest.approx(value, abs=0.05), name


def test_each_pair_known(tmp_path):
    # a swapped edge or a 50% threshold moves a pair by 0.8 ns or more
    pairs = measured(tmp_path)["pairs"]
    assert list(pairs) == list(PAIR_VALUES)
    for name, value in PAIR_VALUES.items():
        assert pairs[name] == pytest.approx(value, abs=0.05), name


@pytest.mark.parametrize("cycle", [FIRST, LAST])
def test_six_ns_in_one_cycle(tmp_path, cycle):
    result = measured(tmp_path, cycles={cycle: {("sh2", "rise"): 30.0 + 6.8}})
    assert result["nonoverlap_ns"] == pytest.approx(6.0, abs=0.05)
    assert result["pairs"]["en2>sh2"] == pytest.approx(6.0, abs=0.05)


def test_least_in_first_pair(tmp_path):
    # a slow P2 fall crosses 10% after P2D does: p2>p1 is the least only at 10%
    result = measured(tmp_path, ramps={("p2", "fall"): 6.0}, times={("p1", "rise"): 12.3})
    assert result["pairs"]["p2>p1"] == pytest.approx(6.0, abs=0.05)
    assert result["pairs"]["p2d>p1"] == pytest.approx(7.0, abs=0.05)
    assert result["nonoverlap_ns"] == pytest.approx(6.0, abs=0.05)
    assert result["bottom_plate_ns"] == pytest.approx(1.0, abs=0.05)


def test_least_in_last_pair(tmp_path):
    result = measured(tmp_path, times={("sh1", "rise"): 257.0 + 6.8})
    assert result["pairs"]["en1>sh1"] == pytest.approx(6.0, abs=0.05)
    assert result["nonoverlap_ns"] == pytest.approx(6.0, abs=0.05)


def test_release_and_tail_cycles_left_out(tmp_path):
    # 1.2 ns in the release cycle, 0.2 ns in the partial cycle at the end
    result = measured(tmp_path, cycles={
        RELEASE_CYCLE: {("p1", "rise"): 3.0},
        8: {("sh2", "rise"): 31.0},
    })
    assert result["nonoverlap_ns"] == pytest.approx(7.2, abs=0.05)


def test_thresholds_with_unequal_edges(tmp_path):
    # 3 ns ramps on the second edge of each interval: 10% and 50% give different answers
    result = measured(
        tmp_path,
        ramps={("p2d", "fall"): 3.0, ("p1d", "rise"): 3.0, ("done", "rise"): 3.0,
               ("sh1", "fall"): 3.0},
        times={("p1d", "fall"): 256.0},
    )
    assert result["pairs"]["p2d>p1"] == pytest.approx(6.9, abs=0.05)
    assert result["nonoverlap_ns"] == pytest.approx(6.9, abs=0.05)
    assert result["bottom_plate_ns"] == pytest.approx(4.5, abs=0.05)
    assert result["shunt_hold_ns"] == pytest.approx(13.0, abs=0.05)
    assert result["p1d_delay_ns"] == pytest.approx(23.0, abs=0.05)
    assert result["decision_ns"] == pytest.approx(4.0, abs=0.05)
    assert result["p1d_after_d_ns"] == pytest.approx(18.5, abs=0.05)


@pytest.mark.parametrize("cycle", [FIRST, LAST])
@pytest.mark.parametrize("edge", [("sh1", "fall", 15.0 + 9.0), ("sh2", "fall", 267.0 + 9.0)])
def test_shunt_hold_least(tmp_path, cycle, edge):
    signal, direction, when = edge
    result = measured(tmp_path, cycles={cycle: {(signal, direction): when}})
    assert result["shunt_hold_ns"] == pytest.approx(9.0, abs=0.05)


@pytest.mark.parametrize("cycle", [FIRST, LAST])
@pytest.mark.parametrize("signal, top_fall", [("p2d", 1.0), ("p1d", 251.0)])
@pytest.mark.parametrize("delay, least, largest", [(2.5, 2.5, 4.0), (5.5, 3.5, 5.5)])
def test_bottom_plate_least_and_largest(tmp_path, cycle, signal, top_fall, delay, least, largest):
    # the P1 side is 4.0 ns elsewhere, the P2 side 3.5: one short or long delay on either side,
    # in any cycle, sets the least or the largest and leaves the other figure where it was
    result = measured(tmp_path, cycles={cycle: {(signal, "fall"): top_fall + delay}})
    assert result["bottom_plate_ns"] == pytest.approx(least, abs=0.05)
    assert result["bottom_plate_max_ns"] == pytest.approx(largest, abs=0.05)


@pytest.mark.parametrize("cycle", [FIRST, LAST])
def test_p1d_before_decision_is_negative(tmp_path, cycle):
    result = measured(tmp_path, cycles={cycle: {("d", "change"): 30.0, ("db", "change"): 30.5}})
    assert result["p1d_after_d_ns"] == pytest.approx(28.5 - 31.0, abs=0.05)


@pytest.mark.parametrize("later", ["d", "db"])
def test_p1d_after_the_later_of_d_and_db(tmp_path, later):
    other = "db" if later == "d" else "d"
    result = measured(tmp_path, cycles={5: {(later, "change"): 12.0, (other, "change"): 10.5}})
    assert result["p1d_after_d_ns"] == pytest.approx(28.5 - 12.5, abs=0.05)


@pytest.mark.parametrize("cycle", [FIRST, LAST])
def test_delays_largest(tmp_path, cycle):
    result = measured(tmp_path, cycles={cycle: {("p1d", "rise"): 31.0, ("done", "rise"): 13.0}})
    assert result["p1d_delay_ns"] == pytest.approx(25.0, abs=0.05)
    assert result["decision_ns"] == pytest.approx(7.0, abs=0.05)


def test_column_order_from_header(tmp_path):
    order = list(reversed(edges.COLUMNS))
    order.remove("time")
    result = measured(tmp_path, order=["time"] + order)
    for name, value in FIGURES.items():
        assert result[name] == pytest.approx(value, abs=0.05), name


# decision checks

def test_d_below_reset_level_in_first_cycle_passes(tmp_path):
    result = measured(tmp_path, extra={"d": [(1700.0, 0.1), (1720.0, 0.0)]})
    assert result["nonoverlap_ns"] == pytest.approx(7.2, abs=0.05)


def test_d_leaving_reset_level_in_first_cycle_fails(tmp_path):
    with pytest.raises(ValueError, match="reset level"):
        measured(tmp_path, extra={"d": [(1700.0, 0.15), (1720.0, 0.0)]})


@pytest.mark.parametrize("signal", ["d", "db"])
def test_second_change_in_a_cycle_fails(tmp_path, signal):
    # cycle 5 leaves D low and DB high; a pulse adds two changes
    level = w.VDDD if signal == "d" else 0.0
    rest = w.VDDD - level
    with pytest.raises(ValueError, match=f"{signal.upper()} changes 3 times"):
        measured(tmp_path, extra={signal: [(2700.0, level), (2720.0, rest)]})


# failures

@pytest.mark.parametrize("name", ["v(done)", "i(vddd)", "v(p2d)", "v(vddd)"])
def test_missing_column_fails(tmp_path, name):
    with pytest.raises(ValueError, match="no column"):
        measured(tmp_path, drop=(name,))


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "clk.dat"
    record(path)
    lines = path.read_text().split("\n")
    fields = lines[100].split()
    fields[5] = "1.2.3e-9"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="unparsed"):
        edges.measure(path)


def test_text_line_fails(tmp_path):
    path = tmp_path / "clk.dat"
    record(path)
    lines = path.read_text().split("\n")
    lines.insert(200, "timestep too small")
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        edges.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        edges.measure(tmp_path / "absent.dat")


def test_no_reset_release_fails(tmp_path):
    with pytest.raises(ValueError, match="never released"):
        measured(tmp_path, release=False)


def test_no_bias_ok_fails(tmp_path):
    with pytest.raises(ValueError, match="BIAS_OK"):
        measured(tmp_path, bias_ok=False)


def test_reset_again_fails(tmp_path):
    with pytest.raises(ValueError, match="asserted again"):
        measured(tmp_path, extra={"rst": [(3000.0, w.VDDD)]})


def test_short_record_fails(tmp_path):
    # the second cycle after the release is not whole
    with pytest.raises(ValueError, match="ends before"):
        measured(tmp_path, stop=2400.0)


def test_missing_rising_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="P1 rise after P2 fall"):
        measured(tmp_path, cycles={6: {("p1", "rise"): None, ("p1", "fall"): None}})


def test_missing_shunt_edge_fails(tmp_path):
    with pytest.raises(ValueError, match="SH2 rise after EN2 fall"):
        measured(tmp_path, cycles={5: {("sh2", "rise"): None, ("sh2", "fall"): None}})


def test_missing_decision_fails(tmp_path):
    with pytest.raises(ValueError, match="D change after CKC"):
        measured(tmp_path, cycles={6: {("d", "change"): None}})


# command line

def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "clk.dat"
    record(path)
    assert edges.main([str(path)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES)
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(FIGURES[name], abs=0.05), name


def test_main_failure_prints_no_figures(tmp_path, capsys):
    path = tmp_path / "clk.dat"
    record(path, release=False)
    assert edges.main([str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and err.startswith("edges: ")
    assert edges.main([str(tmp_path / "absent.dat")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1


def test_runs_as_module(tmp_path):
    record(tmp_path / "clk.dat")
    root = pathlib.Path(__file__).resolve().parent.parent
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    command = [sys.executable, "-m", "measure.edges"]
    run = subprocess.run(command + ["clk.dat"], cwd=root, env=env, capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[0].startswith("nonoverlap_ns = ")
    missing = subprocess.run(command + ["absent.dat"], cwd=root, env=env, capture_output=True,
                             text=True, timeout=60)
    assert missing.returncode != 0 and missing.stdout == ""
