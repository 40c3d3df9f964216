"""benches/dc_sources.inc is generated: it must be what benches/dc_sources.py writes now."""
import importlib.util
import pathlib
import re

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def generator():
    spec = importlib.util.spec_from_file_location("dc_sources", BENCHES / "dc_sources.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_include_matches_its_generator():
    assert (BENCHES / "dc_sources.inc").read_text() == generator().text()


def corners(text, name):
    block = re.search(rf"^{name} .*?\+ \)", text, re.S | re.M).group(0)
    return [float(t[:-1]) for t in re.findall(r"(\d+n)\s", block)]


def test_supply_ramp_reaches_the_full_level_in_200_ns():
    text = generator().text()
    times = corners(text, "VDDA")
    assert times[0] == 0 and times[-1] == 200
    assert all(b - a == 2 for a, b in zip(times, times[1:]))
    assert "{vdd*200/200}" in text and "{vddd*200/200}" in text


def test_step_hold_spans_the_reset_release_at_every_corner():
    times = corners(generator().text(), "VSTEP")
    # RST was released 4.25, 5.75 and 7.25 us into the dc run at ff_hot, tt and ss_cold
    assert times[0] <= 4000 and times[-1] >= 8000
    assert all(b - a == 4 for a, b in zip(times, times[1:]))


def test_whole_modulator_decks_include_it():
    # dc.sp takes its sources from the harness, and order.sp from its own copy of it, each of
    # which includes this file
    assert ".include benches/dc_sources.inc" in (BENCHES / "mod_harness.inc").read_text()
    assert ".include benches/mod_harness.inc" in (BENCHES / "dc.sp").read_text()
    assert ".include benches/dc_sources.inc" in (BENCHES / "order.sp").read_text()
