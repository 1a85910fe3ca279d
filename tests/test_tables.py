import math

import numpy as np
import pytest

from narix.tables import (
    Lock,
    Tables,
    coarse_range_per_count_step,
    delay,
    fine_range_per_coarse_step,
    lock_codes,
    count_limit,
    ratio_coarse_per_count,
    ratio_fine_per_coarse,
    span,
)

PS = 1e-12
NS = 1e-9
CODES = np.arange(32)


def linear(coarse_step, fine_step, tr=1 * NS, d_fix=0.4 * NS, period=10 * NS):
    return Tables.from_ring(0.0, tr, coarse_step * CODES, fine_step * CODES, d_fix, period)


# TABLES

def test_from_points_interpolates_in_count():
    tables = Tables.from_points({1: 1 * NS, 63: 63 * NS, 11: 11 * NS}, 30 * PS * CODES, PS * CODES, 0.0, 10 * NS)
    assert tables.count_delay(0) == 0.0
    assert tables.count_delay(5) == pytest.approx(5 * NS)
    assert tables.count_delay(40) == pytest.approx(40 * NS)


def test_count_table_is_indexed_by_count():
    short = Tables(NS * np.arange(1, 64), 30 * PS * CODES, PS * CODES, 0.0)
    full = Tables(NS * np.arange(64), 30 * PS * CODES, PS * CODES, 0.0)
    assert short.d_count[7] == full.d_count[7] == 7 * NS
    assert delay(full, 7, False, 0, 0, 10 * NS) == pytest.approx(7 * NS)
    with pytest.raises(ValueError):
        delay(full, 7, False, 0, 0)
    with pytest.raises(ValueError):
        Tables(NS * np.arange(1, 65), 30 * PS * CODES, PS * CODES, 0.0)


def test_from_points_needs_both_ends():
    with pytest.raises(ValueError):
        Tables.from_points({1: 1 * NS, 32: 32 * NS}, 30 * PS * CODES, PS * CODES, 0.0, 10 * NS)


@pytest.mark.parametrize("change", [
    {"r_coarse": 30 * PS * np.arange(31)},
    {"r_fine": PS * CODES[::-1]},
    {"d_count": np.where(np.arange(63) == 5, np.nan, NS * np.arange(1, 64))},
    {"d_fix": math.inf},
    {"period": 0.0},
])
def test_invalid_tables_raise(change):
    fields = {"d_count": NS * np.arange(1, 64), "r_coarse": 30 * PS * CODES, "r_fine": PS * CODES,
              "d_fix": 0.0, "period": 10 * NS}
    fields.update(change)
    with pytest.raises(ValueError):
        Tables(**fields)


def test_delay_adds_every_stage():
    tables = linear(30 * PS, 2 * PS)
    assert delay(tables, 3, False, 2, 5) == pytest.approx(0.4 * NS + 3 * NS + 60 * PS + 10 * PS)
    assert delay(tables, 0, True, 0, 0) == pytest.approx(0.4 * NS + 5 * NS)
    with pytest.raises(ValueError):
        delay(tables, 64, False, 0, 0)


# SPAN

def test_span_stops_where_fine_range_misses_coarse_step():
    # 33 ps coarse step against a 31 ps fine range leaves a 2 ps hole above fine 31
    assert span(linear(33 * PS, 1 * PS), recovery=0.5 * NS) == pytest.approx(31 * PS)


def test_span_gap_of_one_fine_lsb_is_contiguous():
    # coarse 32 ps, fine range 31 ps: the hole is exactly one fine LSB
    tables = linear(32 * PS, 1 * PS)
    n_max = count_limit(tables, recovery=0.5 * NS)
    assert n_max == 9
    assert span(tables, recovery=0.5 * NS) == pytest.approx(8 * NS + 31 * 32 * PS + 31 * PS)


def test_span_stops_where_coarse_misses_count_step():
    # 30 ps coarse and 1 ps fine reach 961 ps above each count, 39 ps short of the next
    assert span(linear(30 * PS, 1 * PS), recovery=0.5 * NS) == pytest.approx(961 * PS)


def test_span_bypass_uses_count_zero():
    assert span(linear(32 * PS, 1 * PS), mode="bypass") == pytest.approx(31 * 32 * PS + 31 * PS)
    with pytest.raises(ValueError):
        span(linear(32 * PS, 1 * PS), mode="ccdu")


def test_range_ratios():
    tables = linear(110 * PS, 6 * PS, tr=500 * PS)
    assert coarse_range_per_count_step(tables, 20) == pytest.approx(31 * 110 / 500)
    assert fine_range_per_coarse_step(tables) == pytest.approx(31 * 6 / 110)


def test_carry_ratios_match_register_defaults():
    # typical plan values: 110 ps coarse step, 180 ps fine range, 500 ps ring period
    tables = linear(110 * PS, 180 / 31 * PS, tr=500 * PS)
    assert ratio_fine_per_coarse(tables) == 19
    assert ratio_coarse_per_count(tables, 3) == 5


# LOCK CODES
# Hand-made tables: count N gives N ns, coarse step 31 ps, fine LSB 3 ps and
# d_fix 0.4 ns, so a target of d_fix + N ns + X ps needs 31 * coarse + 3 * fine = X.

def test_lock_at_first_period():
    # 10.301 ns = 0.4 + 9 ns + 901 ps, and 901 = 31 * 28 + 3 * 11
    tables = linear(31 * PS, 3 * PS, period=10.301 * NS)
    lock = lock_codes(tables, fine_window=(0, 31))
    assert lock[:5] == (9, False, 28, 11, 1)
    assert abs(lock.error) < 1e-3 * PS


def test_lock_respects_fine_window():
    # with fine in 16..31, 31 * 27 + 3 * 21 = 900 is the nearest to 901
    tables = linear(31 * PS, 3 * PS, period=10.301 * NS)
    lock = lock_codes(tables, fine_window=(16, 31), use_invert=False)
    assert lock[:5] == (9, False, 27, 21, 1)
    assert lock.error == pytest.approx(-1 * PS)


def test_lock_respects_guard():
    # 2.301 ns period: without the guard, count 1 meets k = 1 exactly (901 ps again)
    tables = linear(31 * PS, 3 * PS, period=2.301 * NS)
    assert lock_codes(tables, guard_count=1, fine_window=(0, 31))[:5] == (1, False, 28, 11, 1)

    # with count >= 2 the first reachable target is 4.602 ns, 202 = 31 * 4 + 3 * 26
    lock = lock_codes(tables, guard_count=2, fine_window=(0, 31))
    assert lock == Lock(4, False, 4, 26, 2, pytest.approx(0.0, abs=1e-3 * PS))

    # fine 26 is outside 0..15, and inverted count 3 needs 51.5 ps = 31 + 3 * 7 - 0.5
    lock = lock_codes(tables, guard_count=2, fine_window=(0, 15))
    assert lock[:5] == (3, True, 1, 7, 2)
    assert lock.error == pytest.approx(0.5 * PS)


def test_lock_in_bypass_keeps_coarse_guard():
    # 0.5 ns period needs 100 ps of line: 31 * 1 + 3 * 23 exactly, or 31 * 3 + 3 * 2 above the guard
    tables = linear(31 * PS, 3 * PS, period=0.5 * NS)
    assert lock_codes(tables, mode="bypass", guard_coarse=0, fine_window=(0, 31))[:5] == (0, False, 1, 23, 1)
    lock = lock_codes(tables, mode="bypass", fine_window=(0, 31))
    assert lock[:5] == (0, False, 3, 2, 1)
    assert lock.error == pytest.approx(-1 * PS)


def test_lock_out_of_range_raises():
    tables = linear(31 * PS, 3 * PS, period=200 * NS)
    with pytest.raises(ValueError):
        lock_codes(tables)
