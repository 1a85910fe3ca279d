import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

COUNT_MAX = 63
COARSE_CODES = 32
FINE_CODES = 32
MODES = ("count", "bypass")

# Sums of table entries carry rounding near 1e-24 s, so gaps and errors are
# compared with this much slack to keep equal delays equal.
_SLACK = 1e-18


# DELAY TABLES

@dataclass(frozen=True, eq=False)
class Tables:
    """Delay tables of one corner, in seconds.

    d_count[N] is the CCDC delay at count N, and d_count[0] is zero because
    count 0 bypasses the CCDU. It can be given with 64 entries (the first
    zero) or with the 63 entries of counts 1 to 63. r_coarse and r_fine hold
    the line delays for codes 0 to 31, and d_fix the fixed delay of the rest
    of the loop. The period is optional, and functions given a period use
    theirs.
    """

    d_count: np.ndarray
    r_coarse: np.ndarray
    r_fine: np.ndarray
    d_fix: float
    period: float | None = None

    def __post_init__(self):
        for name, length in (("d_count", COUNT_MAX + 1), ("r_coarse", COARSE_CODES), ("r_fine", FINE_CODES)):
            try:
                values = np.array(getattr(self, name), dtype=float)
            except (TypeError, ValueError):
                raise ValueError(f"{name} is not numeric") from None
            if name == "d_count":
                if values.shape == (COUNT_MAX,):
                    values = np.concatenate([[0.0], values])
                elif values.shape == (COUNT_MAX + 1,) and values[0] != 0:
                    raise ValueError("d_count[0] must be zero (count 0 is the bypass)")
            if values.shape != (length,):
                raise ValueError(f"{name} must hold {length} values, not shape {values.shape}")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{name} is not finite")
            if values[0] < 0:
                raise ValueError(f"{name} starts below zero")
            if np.any(np.diff(values) < 0):
                raise ValueError(f"{name} decreases at index {int(np.argmax(np.diff(values) < 0)) + 1}")
            values.flags.writeable = False
            object.__setattr__(self, name, values)

        d_fix = float(self.d_fix)
        if not math.isfinite(d_fix) or d_fix < 0:
            raise ValueError(f"d_fix must be finite and not negative, not {d_fix!r}")
        object.__setattr__(self, "d_fix", d_fix)
        if self.period is not None:
            period = float(self.period)
            if not math.isfinite(period) or period <= 0:
                raise ValueError(f"period must be finite and positive, not {period!r}")
            object.__setattr__(self, "period", period)

    @classmethod
    def from_points(cls, points, r_coarse, r_fine, d_fix, period=None):
        """Build d_count by linear interpolation in N between measured (N, delay) points.

        The points must include N = 1 and N = 63, because extrapolating a ring
        delay past the measured counts is not trusted.
        """
        pairs = sorted(dict(points).items())
        counts = np.array([count for count, _ in pairs], dtype=float)
        delays = np.array([delay for _, delay in pairs], dtype=float)
        if counts.size < 2 or counts[0] != 1 or counts[-1] != COUNT_MAX:
            raise ValueError("measured counts must include 1 and 63")
        if np.any(counts != np.round(counts)):
            raise ValueError("measured counts must be integers")
        d_count = np.interp(np.arange(1, COUNT_MAX + 1), counts, delays)
        return cls(d_count, r_coarse, r_fine, d_fix, period)

    @classmethod
    def from_ring(cls, t0, tr, r_coarse, r_fine, d_fix, period=None):
        """Build d_count as t0 + N * tr from a ring period tr and an offset t0."""
        d_count = t0 + tr * np.arange(1, COUNT_MAX + 1)
        return cls(d_count, r_coarse, r_fine, d_fix, period)

    def count_delay(self, count):
        """CCDU delay at a count, zero for count 0 (bypass)."""
        return float(self.d_count[_check_code("count", count, COUNT_MAX)])


def _check_code(name, value, top):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise ValueError(f"{name} code {value!r} outside 0..{top}")
    return int(value)


def _period(tables, period):
    period = tables.period if period is None else float(period)
    if period is None:
        raise ValueError("no period given and the tables hold none")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period!r}")
    return period


def _count_delays(tables, counts):
    return tables.d_count[np.asarray(counts, dtype=int)]


def _round_half_up(value):
    return int(math.floor(value + 0.5))


# LOOP DELAY

def delay(tables, count, invert, coarse, fine, period=None):
    """Total loop delay of one code, in seconds."""
    period = _period(tables, period)
    coarse = _check_code("coarse", coarse, COARSE_CODES - 1)
    fine = _check_code("fine", fine, FINE_CODES - 1)
    half = period / 2 if invert else 0.0
    return tables.d_fix + half + tables.count_delay(count) + float(tables.r_coarse[coarse]) + float(tables.r_fine[fine])


def count_limit(tables, period=None, recovery=0.0):
    """Largest count N with d_count[N] + recovery <= period, or 0 when there is none."""
    period = _period(tables, period)
    fits = np.flatnonzero(tables.d_count[1:] + recovery <= period + _SLACK)
    return int(fits[-1]) + 1 if fits.size else 0


def largest_fine_step(tables):
    return float(np.max(np.diff(tables.r_fine)))


# COVERAGE

def span(tables, period=None, mode="count", recovery=0.0):
    """Contiguous delay span above the minimum delay of a mode, in seconds.

    Count mode uses counts 1 to count_limit(), bypass uses count 0 alone, and
    invert is left out in both. Every combination of count, coarse and fine
    is reachable. Walking up the sorted delays from the minimum, the span
    ends at the first gap wider than the largest fine LSB, because such a
    gap is one that neither a fine step nor an overlapping coarse or count
    setting fills. So the coarse range plus the fine range must cover every
    count step, and the fine range every coarse step, to within one fine LSB.
    """
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    if mode == "bypass":
        counts = np.array([0])
    else:
        n_max = count_limit(tables, period, recovery)
        if n_max < 1:
            raise ValueError("no count fits in the period with this recovery time")
        counts = np.arange(1, n_max + 1)

    reachable = (_count_delays(tables, counts)[:, None, None]
                 + tables.r_coarse[None, :, None]
                 + tables.r_fine[None, None, :])
    reachable = np.sort(reachable.ravel())

    limit = largest_fine_step(tables) * (1 + 1e-9) + _SLACK
    gaps = np.flatnonzero(np.diff(reachable) > limit)
    top = reachable[gaps[0]] if gaps.size else reachable[-1]
    return float(top - reachable[0])


def coarse_range_per_count_step(tables, n_max):
    """Coarse range over the largest count step between counts 1 and n_max."""
    if not 2 <= n_max <= COUNT_MAX:
        raise ValueError(f"n_max must be in 2..{COUNT_MAX}, not {n_max!r}")
    step = float(np.max(np.diff(tables.d_count[1:n_max + 1])))
    coarse_range = float(tables.r_coarse[-1] - tables.r_coarse[0])
    return coarse_range / step if step > 0 else math.inf


def fine_range_per_coarse_step(tables):
    """Fine range over the largest coarse step."""
    step = float(np.max(np.diff(tables.r_coarse)))
    fine_range = float(tables.r_fine[-1] - tables.r_fine[0])
    return fine_range / step if step > 0 else math.inf


# CARRY RATIOS

def ratio_fine_per_coarse(tables):
    """Fine LSB in one coarse step, rounded, from the mean fine LSB and mean coarse step."""
    fine_range = float(tables.r_fine[-1] - tables.r_fine[0])
    if fine_range <= 0:
        raise ValueError("fine line has no range")
    mean_lsb = fine_range / (FINE_CODES - 1)
    mean_coarse = float(tables.r_coarse[-1] - tables.r_coarse[0]) / (COARSE_CODES - 1)
    return _round_half_up(mean_coarse / mean_lsb)


def ratio_coarse_per_count(tables, count):
    """Coarse steps in the count step from count to count + 1, rounded."""
    if isinstance(count, bool) or int(count) != count or not 1 <= count < COUNT_MAX:
        raise ValueError(f"count must be in 1..{COUNT_MAX - 1}, not {count!r}")
    mean_coarse = float(tables.r_coarse[-1] - tables.r_coarse[0]) / (COARSE_CODES - 1)
    if mean_coarse <= 0:
        raise ValueError("coarse line has no range")
    step = float(tables.d_count[count + 1] - tables.d_count[count])
    return _round_half_up(step / mean_coarse)


# LOCK POINT

class Lock(NamedTuple):
    count: int
    invert: bool
    coarse: int
    fine: int
    k: int
    error: float  # delay minus k periods, seconds


def lock_codes(tables, period=None, guard_count=2, fine_window=(0, 15), use_invert=True,
               mode="count", guard_coarse=3, recovery=None):
    """Codes whose loop delay lands closest to k whole periods, k >= 1.

    Counts below guard_count are left out (coarse codes below guard_coarse in
    bypass), so the lock sits at least the guard above the floor of the range
    and tracking keeps room below it after a drift toward the floor (design
    review finding 7). Fine codes outside fine_window are left out. The
    default window (0, 15) keeps fine + 16 inside 0..31, so a start 16 fine
    LSB above the lock needs no carry. With recovery given, counts whose
    delay plus recovery exceeds the period are left out as well.

    The smallest k whose target k * period lies within the candidate delays
    (widened by half the largest fine LSB) is taken, then the code with the
    smallest error. Errors within 0.1 fs are ties, and ties go to no invert,
    then to the lowest count, coarse and fine codes.
    """
    period = _period(tables, period)
    if mode not in MODES:
        raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
    low, high = fine_window
    if not 0 <= low <= high <= FINE_CODES - 1:
        raise ValueError(f"fine window {fine_window!r} outside 0..{FINE_CODES - 1}")

    # candidate codes
    if mode == "bypass":
        counts = np.array([0])
        coarse = np.arange(guard_coarse, COARSE_CODES)
    else:
        counts = np.arange(max(guard_count, 1), COUNT_MAX + 1)
        if recovery is not None:
            counts = counts[counts <= count_limit(tables, period, recovery)]
        coarse = np.arange(COARSE_CODES)
    fine = np.arange(low, high + 1)
    inverts = np.array([False, True] if use_invert else [False])
    if counts.size == 0 or coarse.size == 0:
        raise ValueError("no code is left above the guard")

    total = (tables.d_fix
             + np.where(inverts, period / 2, 0.0)[:, None, None, None]
             + _count_delays(tables, counts)[None, :, None, None]
             + tables.r_coarse[coarse][None, None, :, None]
             + tables.r_fine[fine][None, None, None, :])

    # smallest reachable k
    reach = largest_fine_step(tables) / 2 + _SLACK
    k = max(1, math.ceil((total.min() - reach) / period))
    if k * period > total.max() + reach:
        raise ValueError("no whole number of periods lies within the delay range")

    error = total - k * period
    score = np.rint(np.abs(error) * 1e16)
    index = np.unravel_index(np.argmin(score), total.shape)
    return Lock(count=int(counts[index[1]]), invert=bool(inverts[index[0]]),
                coarse=int(coarse[index[2]]), fine=int(fine[index[3]]),
                k=k, error=float(error[index]))
