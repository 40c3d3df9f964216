import numpy as np
import pytest

from measure import wake
from tests import wavegen as w

T = w.PERIOD
# first window: PD falls at 1.1 us, BIAS_OK at 2.1 us, reset released at the CLK rise of 3.25 us
PD1, OK1, RST1 = 1.1e-6, 2.1e-6, 3.25e-6 + 2e-9
SPLIT = 20e-6
PD2, OK2, RST2 = 21.1e-6, 22.1e-6, 23.25e-6 + 2e-9
STOP = 36e-6


# a steady-state common-mode pattern a cycle, 14 mV from least to largest, mean zero, repeating
# every eight cycles as a 0.25 FS input's bits do
PATTERN = np.array([-7.0, -3.0, 2.0, 7.0, 4.0, 0.0, -2.0, -1.0]) * 1e-3


def cycle_pattern(t, pattern):
    """pattern[k mod 8] through the k-th clock cycle (a cycle starts at a CLK rise)."""
    index = np.floor((t - T / 2) / T).astype(int) % len(pattern)
    return pattern[index]


def release_drift(t, size, span):
    """A common mode size off its final value at each reset release, reaching it linearly in span."""
    drift = np.zeros_like(t)
    for release in (RST1, RST2):
        left = np.clip(1 - (t - release) / span, 0.0, 1.0)
        drift = np.where((t >= release - 2e-9) & (t < release + span), size * left, drift)
    return drift


def record(path, cm1_bad_until=RST1 + 1.1 * T, vbp_settle=2.6e-6, flip_bits=3, cm1_drift=0.0, cm2_static=0.0,
           vbp_settle2=None, cm1_static2=0.0, cm2_static2=0.0, cm1_steady=0.0, cm2_steady=0.0, stop=STOP):
    t = w.time_grid(stop, step=2e-9)
    clk = w.clock(t)
    pd = np.where((t < PD1) | ((t >= 17e-6) & (t < PD2)), w.VDDD, 0.0)
    rst = np.where((t < RST1) | ((t >= 17e-6) & (t < RST2)), w.VDDD, 0.0)
    ok = np.where(((t >= OK1) & (t < 17e-6)) | (t >= OK2), w.VDDD, 0.0)
    # VBP: 50 mV off until vbp_settle, then exactly settled
    vbp = np.where(t < vbp_settle, 0.55, 0.6)
    second = vbp_settle if vbp_settle2 is None else vbp_settle2
    vbp = np.where((t > 17e-6) & (t < second + 20e-6), 0.55, vbp)
    p1 = np.where(clk > 0, w.VDDD, 0.0)
    p2 = w.VDDD - p1
    cm1 = np.where(t < cm1_bad_until, 0.02, 0.0) + cm1_drift * t / STOP
    cm1 = cm1 + np.where(t > SPLIT, cm1_static2, 0.0)
    cm2 = np.full_like(t, cm2_static) + np.where(t > SPLIT, cm2_static2, 0.0)
    cm1 = cm1 + cm1_steady
    cm2 = cm2 + cm2_steady
    # DOUT: a fixed pattern after each release, with some bits flipped in the second
    bits = (np.arange(40) * 7 % 5) > 1
    dout = np.zeros_like(t)
    for release, flip in ((RST1, 0), (RST2, flip_bits)):
        pattern = bits.copy()
        pattern[5:5 + flip] = ~pattern[5:5 + flip]
        rises = np.arange(release - 2e-9, release + 40 * T, T)
        for k, start in enumerate(rises[:40]):
            dout[(t >= start + 30e-9) & (t < start + T + 30e-9)] = w.VDDD if pattern[k] else 0.0
    columns = {
        "time": t, "v(clk)": clk, "v(pd)": pd, "v(rst)": rst, "v(dout)": dout,
        "v(vcm)": np.full_like(t, 0.25), "v(xdut.bias_ok)": ok, "v(xdut.vbp)": vbp,
        "v(xdut.p1)": p1, "v(xdut.p2)": p2,
        "v(xdut.o1p)": 0.25 + cm1 + 0.05, "v(xdut.o1n)": 0.25 + cm1 - 0.05,
        "v(xdut.o2p)": 0.25 + cm2 + 0.03, "v(xdut.o2n)": 0.25 + cm2 - 0.03,
    }
    w.write(path, columns)


def test_wake_counts_from_pd_not_reset(tmp_path):
    record(tmp_path / "w.dat")
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    # the second P1 after release ends at the CLK fall 1.5 periods after the release
    expected = (RST1 - 2e-9 + 1.5 * T - PD1) * 1e6
    assert result["t_wake_us"] == pytest.approx(expected, abs=0.01)
    assert result["t_rst_us"] == pytest.approx((RST1 - PD1) * 1e6, abs=0.01)
    assert result["t_bias_ok_us"] == pytest.approx((OK1 - PD1) * 1e6, abs=0.01)
    assert result["cm1_err1_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["cm1_err2_mv"] == pytest.approx(0.0, abs=0.1)


def test_slow_bias_sets_wake(tmp_path):
    # VBP settles after the integrators: the bias sets the time
    record(tmp_path / "w.dat", vbp_settle=5.0e-6)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    first_rise_after = 5.25e-6
    assert result["t_wake_us"] == pytest.approx((first_rise_after - PD1) * 1e6, abs=0.01)


def test_slower_second_wake_up_sets_the_figure(tmp_path):
    # the bias settles late only after the second release: that wake-up is the figure
    record(tmp_path / "w.dat", vbp_settle2=5.0e-6)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    first = (RST1 - 2e-9 + 1.5 * T - PD1) * 1e6
    second = (25.25e-6 - PD2) * 1e6
    assert result["t_wake1_us"] == pytest.approx(first, abs=0.01)
    assert result["t_wake2_us"] == pytest.approx(second, abs=0.01)
    assert result["t_wake_us"] == pytest.approx(second, abs=0.01)


def test_slower_first_wake_up_sets_the_figure(tmp_path):
    # the same delay after the first release only
    record(tmp_path / "w.dat", vbp_settle=5.0e-6, vbp_settle2=2.6e-6)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    first = (5.25e-6 - PD1) * 1e6
    # no common-mode error after the second release: the first P1 after it ends the wake-up
    second = (RST2 - 2e-9 + T - PD2) * 1e6
    assert result["t_wake1_us"] == pytest.approx(first, abs=0.01)
    assert result["t_wake2_us"] == pytest.approx(second, abs=0.01)
    assert result["t_wake_us"] == pytest.approx(first, abs=0.01)


def test_repeat_bits_counted(tmp_path):
    record(tmp_path / "w.dat", flip_bits=3)
    assert wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)["repeat_diff_bits"] == 3
    record(tmp_path / "w.dat", flip_bits=0)
    assert wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)["repeat_diff_bits"] == 0


def test_never_settling_fails(tmp_path):
    # the common mode drifts by 0.2 V over the record: it never settles
    record(tmp_path / "w.dat", cm1_drift=0.2)
    with pytest.raises(ValueError, match="never settles"):
        wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)


def test_static_common_mode_error_is_not_settling(tmp_path):
    # OTA2's output common mode sits 15 mV off VCM from its first phase: settled, and reported
    record(tmp_path / "w.dat", cm2_static=-0.015)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    expected = (RST1 - 2e-9 + 1.5 * T - PD1) * 1e6
    assert result["t_wake_us"] == pytest.approx(expected, abs=0.01)
    assert result["cm2_final_mv"] == pytest.approx(-15.0, abs=0.1)
    assert result["cm1_final_mv"] == pytest.approx(0.0, abs=0.1)


def test_worst_common_mode_error_counts_from_the_wake_up(tmp_path):
    # OTA1 is 20 mV off before it has settled: that is wake-up, not a static error
    record(tmp_path / "w.dat")
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    assert result["cm1_worst_mv"] == pytest.approx(0.0, abs=0.1)
    assert result["cm_worst_mv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("cm1, cm2, worst", [(-0.012, 0.030, 30.0), (0.030, -0.012, 30.0)])
def test_worst_common_mode_error_takes_the_larger_ota(tmp_path, cm1, cm2, worst):
    # OTA1's error only in the second wake-up, OTA2's in both; both orders of the two sizes
    record(tmp_path / "w.dat", cm1_bad_until=0.0, cm2_static=cm2, cm1_static2=cm1)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    assert result["cm1_worst_mv"] == pytest.approx(cm1 * 1e3, abs=0.1)
    assert result["cm2_worst_mv"] == pytest.approx(cm2 * 1e3, abs=0.1)
    assert result["cm_worst_mv"] == pytest.approx(worst, abs=0.1)


def test_worst_common_mode_error_keeps_its_sign(tmp_path):
    # -25 mV in the second wake-up outweighs +10 mV in the first
    record(tmp_path / "w.dat", cm1_bad_until=0.0, cm2_static=0.010, cm2_static2=-0.035)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    assert result["cm2_worst_mv"] == pytest.approx(-25.0, abs=0.1)
    assert result["cm_worst_mv"] == pytest.approx(25.0, abs=0.1)


# the first P2 after the release ends at the CLK rise a period after it: the earliest wake-up
AT_ONCE = (RST1 - 2e-9 + T - PD1) * 1e6


@pytest.mark.parametrize("ota", [1, 2])
def test_steady_common_mode_pattern_is_settled(tmp_path, ota):
    # either OTA's output CM follows a fixed 14 mV pattern around a constant 40 mV below VCM from
    # its first phase on, in both wake-ups: both integrators are settled at once
    steady = -0.040 + cycle_pattern(w.time_grid(STOP, step=2e-9), PATTERN)
    record(tmp_path / "w.dat", cm1_bad_until=0.0, **{f"cm{ota}_steady": steady})
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    assert result["t_wake1_us"] == pytest.approx(AT_ONCE, abs=0.01)
    assert result["t_wake2_us"] == pytest.approx(AT_ONCE, abs=0.01)
    assert result["t_wake_us"] == pytest.approx(AT_ONCE, abs=0.01)
    assert result[f"cm{ota}_final_mv"] == pytest.approx(-40.0, abs=0.1)


# The same pattern drifting 10 mV onto its mean over 8 us from each release. Phase end j of a
# window comes t_j = 248 ns (P1) or 498 ns (P2) + j T after the release, and the mean of the eight
# from j is off its final value by 10 mV x (1 - (t_j + 3.5 T)/8 us) while all eight still drift:
# 2.50 mV (P1) and 2.19 mV (P2) from j = 8; from j = 9 the last of them has stopped and the means
# are 1.92 and 1.64 mV, inside 2 mV, so each integrator settles at its phase end j = 9.
@pytest.mark.parametrize("ota, ends_at", [(1, RST1 - 2e-9 + T / 2 + 9 * T),
                                          (2, RST1 - 2e-9 + T + 9 * T)])
def test_drifting_common_mode_pattern_is_not_settled(tmp_path, ota, ends_at):
    t = w.time_grid(STOP, step=2e-9)
    steady = -0.040 + cycle_pattern(t, PATTERN) + release_drift(t, 0.010, 8e-6)
    record(tmp_path / "w.dat", cm1_bad_until=0.0, **{f"cm{ota}_steady": steady})
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    assert result["t_wake1_us"] == pytest.approx((ends_at - PD1) * 1e6, abs=0.01)
    assert result["t_wake2_us"] == pytest.approx((ends_at - PD1) * 1e6, abs=0.01)
    assert result["t_wake_us"] > AT_ONCE + 3


def test_one_late_phase_end_outside_the_pattern_sets_the_time(tmp_path):
    # the pattern holds, but one P1 end four cycles after the release lies 20 mV above its band
    t = w.time_grid(STOP, step=2e-9)
    late = RST1 - 2e-9 + 4 * T
    kick = np.where((t >= late) & (t < late + T), 0.020, 0.0)
    record(tmp_path / "w.dat", cm1_bad_until=0.0, cm1_steady=-0.040 + cycle_pattern(t, PATTERN) + kick)
    result = wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)
    # the next P1 end, 4.5 periods after the release, is the first inside the band for good
    assert result["t_wake1_us"] == pytest.approx((late + 1.5 * T - PD1) * 1e6, abs=0.01)
    assert result["t_wake2_us"] == pytest.approx(AT_ONCE, abs=0.01)


def test_too_few_phase_ends_for_the_final_band_fail(tmp_path):
    # the record stops about seven cycles after the second release
    record(tmp_path / "w.dat", stop=27e-6)
    with pytest.raises(ValueError, match="final band"):
        wake.measure(tmp_path / "w.dat", w.VDDD, SPLIT)


def test_missing_input_fails(tmp_path):
    with pytest.raises(OSError):
        wake.measure(tmp_path / "none.dat", w.VDDD, SPLIT)
