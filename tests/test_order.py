import numpy as np
import pytest

from measure import order
from tests import wavegen as w

NS = 1e-9
PERIOD = w.PERIOD / NS
FIRST_CLK = 50.0
RELEASE_CYCLE = 3
STOP = FIRST_CLK + 9 * PERIOD
RAMP = 1.0

# edge starts, ns after the cycle's CLK ramp starts; every ramp 1 ns
TIMES = {
    ("p2", "fall"): 1.0, ("ckc", "rise"): 3.0, ("d", "change"): 8.0, ("db", "change"): 8.5,
    ("p1", "rise"): 14.0, ("p1d", "rise"): 20.0,
    ("ckc", "fall"): 250.0, ("p1", "fall"): 251.0, ("p1d", "fall"): 255.0, ("p2", "rise"): 267.0,
}
# D after each cycle's decision; the release cycle has none. Cycles 4 to 7 are measured
# (the release cycle and the partial last one are left out): D changes in 4, 6 and 7
BITS = {3: 0, 4: 1, 5: 1, 6: 0, 7: 1, 8: 1}
# 50% crossings of 1 ns ramps: P2 falls at 1.5, CKC rises at 3.5, D and DB change at 8.5 and
# 9.0, P1D rises at 20.5
KNOWN = {"ckc_after_p2_ns": 2.0, "d_after_p2_ns": 7.0, "p1d_after_d_ns": 11.5,
         "cycles": 4, "d_changes": 3}
FIRST, LAST = 4, 7


def record(path, cycles=None, bits=None, stop=STOP, drop=(), garble=False):
    values = {**BITS, **(bits or {})}
    changes = {name: [] for name in ("clk", "rst", "p1", "p2", "ckc", "d", "db", "p1d")}
    changes["p2"].append((0.0, w.VDDD, 50.0))
    changes["db"].append((0.0, w.VDDD, 50.0))
    changes["rst"].append((0.0, w.VDDD, 50.0))
    changes["rst"].append((FIRST_CLK + RELEASE_CYCLE * PERIOD + 1.0, 0.0, RAMP))
    bit = 0
    for cycle, start in enumerate(np.arange(FIRST_CLK, stop, PERIOD)):
        changes["clk"] += [(start, w.VDDD, RAMP), (start + 250.0, 0.0, RAMP)]
        if cycle < RELEASE_CYCLE:
            continue
        this = {**TIMES, **(cycles or {}).get(cycle, {})}
        new = values.get(cycle, bit)
        for (signal, edge), when in this.items():
            if when is None:
                continue
            if signal == "ckc" and cycle == RELEASE_CYCLE and (cycles or {}).get(cycle) is None:
                continue
            if edge == "change":
                if new == bit:
                    continue
                level = w.VDDD * (new if signal == "d" else 1 - new)
            else:
                level = w.VDDD if edge == "rise" else 0.0
            changes[signal].append((start + when, level, RAMP))
        bit = new

    corners = [0.0, 50 * NS]
    for signal in changes:
        changes[signal] = sorted((s * NS, level, r * NS) for s, level, r in changes[signal])
        corners += [when for s, _, r in changes[signal] for when in (s, s + r)]
    t = w.corner_grid(stop * NS, corners)
    columns = {"time": t, "v(vddd)": w.ramps(t, 0.0, [(0.0, w.VDDD, 50 * NS)]),
               "v(clk)": w.ramps(t, 0.0, changes["clk"]), "v(rst)": w.ramps(t, 0.0, changes["rst"])}
    for signal in ("p1", "p2", "ckc", "d", "db", "p1d"):
        columns[f"v(xdut.{signal})"] = w.ramps(t, 0.0, changes[signal])
    w.write(path, {n: columns[n] for n in order.COLUMNS if n not in drop})
    if garble:
        lines = path.read_text().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")


def measured(tmp_path, **options):
    path = tmp_path / "order.dat"
    record(path, **options)
    return order.measure(path)


# known answers

def test_figures_known(tmp_path):
    result = measured(tmp_path)
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, abs=0.02), name


@pytest.mark.parametrize("cycle", [FIRST, LAST])
def test_comparator_before_p2_falls(tmp_path, cycle):
    # CKC half a nanosecond before P2's fall, in the first or the last measured cycle
    result = measured(tmp_path, cycles={cycle: {("ckc", "rise"): 0.5}})
    assert result["ckc_after_p2_ns"] == pytest.approx(-0.5, abs=0.02)
    assert result["p1d_after_d_ns"] == pytest.approx(11.5, abs=0.02)


def test_decision_before_p2_falls(tmp_path):
    # P2 falls late in cycle 6: D changed 1 ns before it
    result = measured(tmp_path, cycles={6: {("p2", "fall"): 9.0}})
    assert result["d_after_p2_ns"] == pytest.approx(-1.0, abs=0.02)
    assert result["ckc_after_p2_ns"] == pytest.approx(-6.0, abs=0.02)


@pytest.mark.parametrize("cycle", [FIRST, LAST])
def test_dac1_before_d_valid(tmp_path, cycle):
    # P1D rises between D's and DB's change: before D is valid
    result = measured(tmp_path, cycles={cycle: {("p1d", "rise"): 8.3}})
    assert result["p1d_after_d_ns"] == pytest.approx(-0.2, abs=0.02)


def test_early_dac1_without_a_new_decision_counts_not(tmp_path):
    # D holds in cycle 5, so an early P1D there acts on a valid D
    result = measured(tmp_path, cycles={5: {("p1d", "rise"): 2.0}})
    assert result["p1d_after_d_ns"] == pytest.approx(11.5, abs=0.02)
    assert result["ckc_after_p2_ns"] == pytest.approx(2.0, abs=0.02)


def test_release_and_tail_cycles_left_out(tmp_path):
    result = measured(tmp_path, cycles={RELEASE_CYCLE: {("ckc", "rise"): 0.5},
                                        8: {("ckc", "rise"): 0.5}})
    assert result["ckc_after_p2_ns"] == pytest.approx(2.0, abs=0.02)
    assert result["cycles"] == 4


# missing or garbled input, and records that break the order's premises

def test_missing_column_fails(tmp_path):
    with pytest.raises(ValueError, match="xdut.db"):
        measured(tmp_path, drop=("v(xdut.db)",))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        measured(tmp_path, garble=True)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        order.measure(tmp_path / "none.dat")


def test_no_decision_change_fails(tmp_path):
    with pytest.raises(ValueError, match="never changes"):
        measured(tmp_path, bits={4: 0, 5: 0, 6: 0, 7: 0, 8: 0})


def test_d_without_db_fails(tmp_path):
    with pytest.raises(ValueError, match="together"):
        measured(tmp_path, cycles={6: {("db", "change"): None}})


def test_missing_comparator_clock_fails(tmp_path):
    with pytest.raises(ValueError, match="CKC"):
        measured(tmp_path, cycles={5: {("ckc", "rise"): None, ("ckc", "fall"): None}})


def test_too_few_cycles_fails(tmp_path):
    with pytest.raises(ValueError, match="at least 3"):
        measured(tmp_path, stop=FIRST_CLK + 6 * PERIOD)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "order.dat"
    record(path)
    assert order.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "p1d_after_d_ns = 11.5" in out
    assert order.main([str(tmp_path / "none.dat")]) == 1
