import numpy as np
import pytest

from measure import bitstream
from tests import wavegen as w

RELEASE = 2.0e-6


def bits_waveform(t, bits, delay=30e-9):
    """DOUT holding bits[k] through cycle k, which starts at the k-th CLK rise after RELEASE
    (w.clock rises at PERIOD / 2 past each multiple of PERIOD)."""
    rises = np.arange(RELEASE + w.PERIOD / 2, t[-1], w.PERIOD)
    dout = np.zeros_like(t)
    for k, start in enumerate(rises):
        if k >= len(bits):
            break
        dout[t >= start + delay] = w.VDDD if bits[k] > 0 else 0.0
    return dout


def supply_ramp(t, stop=200e-9):
    return np.clip(t / stop, 0.0, 1.0) * 1.2


def make_record(path, bits, vin=0.075, vref=0.3, idda=-10e-6, iddd=-5e-6, stop=None, rst=None, dout=None,
                supply=None, sources=None):
    stop = stop or RELEASE + (len(bits) + 1) * w.PERIOD
    t = w.time_grid(stop)
    columns = {
        "time": t,
        "v(clk)": w.clock(t),
        "v(dout)": bits_waveform(t, bits) if dout is None else dout(t),
        "v(rst)": w.step_at(t, RELEASE + 2e-9, w.VDDD, 0.0) if rst is None else rst(t),
        "i(vdda)": np.full_like(t, idda),
        "i(vddd)": np.full_like(t, iddd),
        "v(vdda_s)": np.full_like(t, 1.2) if supply is None else supply(t),
        "v(vddd_s)": np.full_like(t, 1.2) if supply is None else supply(t),
        "v(vinp_s)": np.full_like(t, 0.25 + vin / 2),
        "v(vinn_s)": np.full_like(t, 0.25 - vin / 2),
        "v(vrefp_s)": np.full_like(t, 0.25 + vref / 2),
        "v(vrefn_s)": np.full_like(t, 0.25 - vref / 2),
    }
    if sources is not None:
        for name in ("v(vinp_s)", "v(vinn_s)", "v(vrefp_s)", "v(vrefn_s)"):
            columns[name] = columns[name] * sources(t)
    w.write(path, columns)


def pattern(counted_mean, discarded=-1.0):
    """20 discarded bits at one level, then 300 bits with the given mean."""
    ones = int(round((counted_mean + 1) / 2 * 300))
    counted = np.array([1.0] * ones + [-1.0] * (300 - ones))
    np.random.default_rng(1).shuffle(counted)
    return np.concatenate((np.full(20, discarded), counted, [-1.0, -1.0]))


def test_mean_and_error_known(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.3))
    result = bitstream.measure(path)
    assert result["mean"] == pytest.approx(0.3, abs=1e-12)
    assert result["ideal"] == pytest.approx(0.25, abs=1e-9)
    assert result["mean_err"] == pytest.approx(0.05, abs=1e-9)


def test_sign_of_error(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.2))
    assert bitstream.measure(path)["mean_err"] == pytest.approx(-0.05, abs=1e-9)


def test_discarded_bits_are_left_out(tmp_path):
    # the discarded cycles hold +1: counting them would move the mean
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0, discarded=1.0))
    assert bitstream.measure(path)["mean"] == pytest.approx(0.0, abs=1e-12)


def test_bits_read_at_clock_fall_not_rise(tmp_path):
    # alternating bits: read at the rise, each bit would be the previous cycle's
    bits = np.array([(-1.0) ** k for k in range(322)])
    path = tmp_path / "dc.dat"
    make_record(path, bits)
    result = bitstream.measure(path)
    expected = float(np.mean(bits[20:320]))
    assert result["mean"] == pytest.approx(expected, abs=1e-12)
    counted = result["bits"][20:320]
    assert np.array_equal(counted, bits[20:320])


def test_power_from_both_supplies(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0), idda=-20e-6, iddd=-5e-6)
    assert bitstream.measure(path)["power_uw"] == pytest.approx(30.0, rel=1e-6)
    make_record(path, pattern(0.0), idda=-5e-6, iddd=-20e-6)
    assert bitstream.measure(path)["power_uw"] == pytest.approx(30.0, rel=1e-6)


def test_too_few_bits_fails(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0)[:200])
    with pytest.raises(ValueError, match="only"):
        bitstream.measure(path)


def test_reset_never_released_fails(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0), rst=lambda t: np.full_like(t, w.VDDD))
    with pytest.raises(ValueError, match="never released"):
        bitstream.measure(path)


def test_bit_between_rails_fails(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0), dout=lambda t: np.full_like(t, 0.6))
    with pytest.raises(ValueError, match="between the rails"):
        bitstream.measure(path)


def test_garbled_and_missing_input_fail(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0))
    text = path.read_text().split("\n")
    text[50] = "garbage here " + text[50]
    path.write_text("\n".join(text))
    with pytest.raises(ValueError):
        bitstream.measure(path)
    with pytest.raises(OSError):
        bitstream.measure(tmp_path / "absent.dat")
    assert bitstream.main([str(tmp_path / "absent.dat")]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0))
    lines = path.read_text().split("\n")
    header = lines[0].split()
    keep = [i for i, name in enumerate(header) if name != "i(vddd)"]
    out = [" ".join(line.split()[i] for i in keep) for line in lines if line.strip()]
    path.write_text("\n".join(out) + "\n")
    with pytest.raises(ValueError, match="no column"):
        bitstream.measure(path)


def test_reset_read_once_the_supply_is_up(tmp_path):
    # the benches ramp both supplies from 0 V, so RST starts at 0 V with them
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.5), supply=supply_ramp,
                rst=lambda t: np.where(t < RELEASE + 2e-9, supply_ramp(t), 0.0))
    result = bitstream.measure(path)
    assert result["mean"] == pytest.approx(0.5, abs=1e-9)
    assert result["t_release_us"] == pytest.approx((RELEASE + 2e-9) * 1e6, abs=0.01)


def test_reset_low_once_the_supply_is_up_fails(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0), supply=supply_ramp, rst=lambda t: np.zeros_like(t))
    with pytest.raises(ValueError, match="not asserted"):
        bitstream.measure(path)


def test_supply_down_at_the_end_fails(tmp_path):
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.0), supply=lambda t: np.zeros_like(t))
    with pytest.raises(ValueError, match="not up"):
        bitstream.measure(path)


def test_reset_rising_again_fails(tmp_path):
    # one cycle of reset in the middle of the counted bits, as a latch flipped by the solver gives
    path = tmp_path / "dc.dat"
    again = RELEASE + 100 * w.PERIOD + 20e-9
    make_record(path, pattern(0.0), rst=lambda t: np.where(
        (t < RELEASE + 2e-9) | ((t > again) & (t < again + w.PERIOD)), w.VDDD, 0.0))
    with pytest.raises(ValueError, match="asserted again"):
        bitstream.measure(path)


def test_dout_change_inside_the_window_passes(tmp_path):
    # bits_waveform changes DOUT 30 ns after each CLK rise, inside the 50 ns window
    path = tmp_path / "dc.dat"
    make_record(path, np.array([(-1.0) ** k for k in range(322)]))
    assert bitstream.measure(path)["mean"] == pytest.approx(0.0, abs=1e-12)


def dout_with_extra_change(when, width=40e-9):
    """Alternating bits, with DOUT inverted for width from when."""
    bits = np.array([(-1.0) ** k for k in range(322)])

    def dout(t):
        base = bits_waveform(t, bits)
        flip = (t >= when) & (t < when + width)
        return np.where(flip, w.VDDD - base, base)
    return dout


def test_dout_change_late_in_the_cycle_fails(tmp_path):
    # a flip 200 ns after a CLK rise and back before the CLK fall: the bits read at the falls
    # are unchanged, so only the window check can see it
    path = tmp_path / "dc.dat"
    rise = RELEASE + w.PERIOD / 2 + 150 * w.PERIOD
    make_record(path, pattern(0.0), dout=dout_with_extra_change(rise + 200e-9))
    with pytest.raises(ValueError, match="decision window"):
        bitstream.measure(path)


def test_dout_change_just_past_the_window_fails(tmp_path):
    # the window is 50 ns: a change 60 ns after the rise is refused, one at 30 ns is not
    path = tmp_path / "dc.dat"
    rise = RELEASE + w.PERIOD / 2 + 150 * w.PERIOD
    make_record(path, pattern(0.0), dout=dout_with_extra_change(rise + 60e-9))
    with pytest.raises(ValueError, match="decision window"):
        bitstream.measure(path)


def test_sources_ramping_from_zero(tmp_path):
    # the benches ramp inputs and references from 0 V with the supplies: the ideal is read over
    # the counted bits, not over the ramp
    path = tmp_path / "dc.dat"
    make_record(path, pattern(0.3), vin=-0.15, sources=lambda t: np.clip(t / 200e-9, 0.0, 1.0))
    result = bitstream.measure(path)
    assert result["ideal"] == pytest.approx(-0.5, abs=1e-9)
    assert result["mean_err"] == pytest.approx(0.8, abs=1e-9)


def test_reference_down_inside_the_counted_bits_fails(tmp_path):
    path = tmp_path / "dc.dat"
    drop = RELEASE + 100 * w.PERIOD
    make_record(path, pattern(0.0), sources=lambda t: np.where((t > drop) & (t < drop + w.PERIOD), 0.0, 1.0))
    with pytest.raises(ValueError, match="reference source is zero"):
        bitstream.measure(path)
