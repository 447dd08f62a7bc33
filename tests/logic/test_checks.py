"""Known-answer tests of the logic bench's checks."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from checks import Tally, band_choice, parse_reset_log, total  # noqa: E402

W, FAIL_TOL = 64, 12
# Code c runs 1600 MHz x 0.93^c: code 6 at 1035.2 MHz, code 7 at 962.7 MHz
BANDS = [1600e6 * 0.93 ** c for c in range(16)]


def test_nearer_code_is_the_faster_one():
    # Counts at 1020 MHz: code 6 64.95 (0.95 off), code 7 60.40 (3.60 off)
    ok, must_fail = band_choice(BANDS, 1020e6, W, FAIL_TOL, slack=1.0)
    assert ok == {6} and must_fail is False


def test_nearer_code_is_the_slower_one():
    # Counts at 970 MHz: code 6 68.30 (4.30 off), code 7 63.52 (0.48 off)
    ok, must_fail = band_choice(BANDS, 970e6, W, FAIL_TOL, slack=1.0)
    assert ok == {7} and must_fail is False


def test_near_tie_accepts_both():
    # Counts at 1000 MHz: code 6 66.25 (2.25 off), code 7 61.61 (2.39 off)
    ok, _ = band_choice(BANDS, 1000e6, W, FAIL_TOL, slack=1.0)
    assert ok == {6, 7}


def test_slower_code_kept_only_when_nearer_by_more_than_the_lean():
    # Counts at 985 MHz: code 6 67.26 (3.26 off), code 7 62.55 (1.45 off): nearer by 1.81
    ok, must_fail = band_choice(BANDS, 985e6, W, FAIL_TOL, slack=1.0)
    assert ok == {7} and must_fail is False
    ok, must_fail = band_choice(BANDS, 985e6, W, FAIL_TOL, slack=1.0, slower_by=3)
    assert ok == {6} and must_fail is False
    # Counts at 964 MHz: code 6 68.73 (4.73 off), code 7 63.91 (0.09 off): nearer by 4.64
    ok, _ = band_choice(BANDS, 964e6, W, FAIL_TOL, slack=1.0, slower_by=3)
    assert ok == {7}


def test_target_above_every_band_fails_at_code_0():
    # Code 0 counts 40.96 at 2500 MHz: 23 off
    ok, must_fail = band_choice(BANDS, 2500e6, W, FAIL_TOL)
    assert 0 in ok and must_fail is True


def test_target_below_every_band_fails_at_code_15():
    # Code 15 runs 538.7 MHz: 86.2 counts at 400 MHz, 22 off
    ok, must_fail = band_choice(BANDS, 400e6, W, FAIL_TOL)
    assert ok == {15} and must_fail is True


def test_edge_of_tolerance_is_undecided():
    # Code 0 counts 51.2 at 2000 MHz: 12.8 off, within the 2-count slack of the tolerance
    _, must_fail = band_choice(BANDS, 2000e6, W, FAIL_TOL)
    assert must_fail is None


@pytest.mark.parametrize("bands", [BANDS[:15], BANDS[:5] + [math.nan] + BANDS[6:],
                                   list(reversed(BANDS)), BANDS[:3] + [-1.0] + BANDS[4:]])
def test_garbled_bands_refused(bands):
    with pytest.raises(ValueError):
        band_choice(bands, 1000e6, W, FAIL_TOL)


def test_garbled_target_refused():
    with pytest.raises(ValueError):
        band_choice(BANDS, 0.0, W, FAIL_TOL)


LOG = """reset test div_stopped, in reset: 0 unknown output bits
reset_unknowns_div_stopped = 0
reset_unknowns_div_running = 3
"""


def test_reset_log_read():
    assert parse_reset_log(LOG) == {"div_stopped": 0, "div_running": 3}


@pytest.mark.parametrize("text", [LOG.replace("reset_unknowns_div_running = 3", ""),
                                  LOG.replace("= 3", "= x"), LOG + "reset_unknowns_div_stopped = 0\n", ""])
def test_reset_log_garbled_refused(text):
    with pytest.raises(ValueError):
        parse_reset_log(text)


def rec(case, checks, failures, crashed=None):
    return {"case": case, "checks": checks, "failures": failures, "missed": [], "crashed": crashed}


def test_total_sums_cases():
    records = [{"plan": ["a", "b"]}, rec("a", 5, 0), rec("b", 7, 2)]
    assert total(records) == (12, 2)


@pytest.mark.parametrize("records", [
    [{"plan": ["a", "b"]}, rec("a", 5, 0)],
    [{"plan": ["a"]}, rec("a", 5, 0, crashed="KeyError")],
    [rec("a", 5, 0)],
    [{"plan": ["a"]}, {"plan": ["a"]}, rec("a", 5, 0)],
    [{"plan": ["a"]}, {"case": "a", "checks": 5}],
])
def test_total_refuses_missing_or_crashed(records):
    with pytest.raises(ValueError):
        total(records)


def test_tally_counts_failures():
    t = Tally("x", log=lambda m: None)
    t.check(True, "first")
    t.check(False, "second")
    t.check(1 == 2, "third")
    assert (t.checks, t.failures, t.missed) == (3, 2, ["second", "third"])
