"""The held-code fine sweep: its code schedule and the flip of the detector's decisions."""

import numpy as np

from .spice import BenchError

# In the .ci/run of commit bdbb1cb (three corners, five samples at typical) the detector's flips lay from one code
# below to two codes above the zero-skew code, as in the run of commit 34fb178. The sampler remembers one decision,
# so a window from two codes below to three above leaves each pass at least one code on each side of its flip.
SWEEP_BELOW = 2
SWEEP_ABOVE = 3
EDGE = 40e-12


def sweep_codes(centre, below=SWEEP_BELOW, above=SWEEP_ABOVE):
    """Fine codes of the sweep: up from centre - below to centre + above, then down again."""
    if not below <= centre <= 31 - above:
        raise BenchError(f"fine code {centre} leaves no sweep window of {below} codes below and {above} above")
    up = list(range(centre - below, centre + above + 1))
    return up + up[::-1]


def thermometer_sources(source, node, width, codes, switch_times, vdd, edge=EDGE):
    """PWL sources for a thermometer select bus: codes[0] from time zero, codes[j] from switch_times[j - 1]."""
    if len(switch_times) != len(codes) - 1:
        raise BenchError("one switch time is needed between each pair of codes")
    lines = []
    for bit in range(width):
        levels = [vdd * (bit < code) for code in codes]
        lines.append(f"{source}{bit} {node}{bit} 0 pwl({pwl_points(levels, switch_times, edge)})")
    return "\n".join(lines)


def pwl_points(levels, switch_times, edge=EDGE):
    """The points of a PWL source at levels[0] from time zero and levels[j] from switch_times[j - 1]."""
    points = [(0.0, levels[0])]
    for when, before, after in zip(switch_times, levels, levels[1:]):
        if after != before:
            points += [(when, before), (when + edge, after)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def select_sources(codes, switch_times, vdd, edge=EDGE):
    """PWL sources for the 31 fine selects of the core."""
    return thermometer_sources("vsweep_fs", "ctl_fs", 31, codes, switch_times, vdd, edge)


def slot_of(times, switch_times):
    """Schedule slot (0 before the first switch) of each time."""
    return np.searchsorted(np.asarray(switch_times), np.asarray(times), side="right")


def find_flips(codes, skews, late):
    """Pairs of neighbouring codes of one pass whose detector decisions differ.

    Returns (figure, flips): figure is the larger skew magnitude of the two codes of any flip, which bounds
    where a settled bang-bang loop dithers, and flips lists (code_before, code_after) in pass order.
    """
    codes = list(codes)
    skews = np.asarray(skews, dtype=float)
    late = np.asarray(late)
    if not (len(codes) == skews.size == late.size) or skews.size < 2:
        raise BenchError("a sweep pass needs a code, a skew and a decision for each of at least two holds")
    if not np.all(np.isfinite(skews)):
        raise BenchError("a sweep skew is not finite")
    if not np.all(np.isin(late, [0, 1])):
        raise BenchError("a sweep decision is neither 0 nor 1")
    flips, figure = [], 0.0
    for index in range(len(codes) - 1):
        if late[index] != late[index + 1]:
            flips.append((codes[index], codes[index + 1]))
            figure = max(figure, abs(skews[index]), abs(skews[index + 1]))
    if not flips:
        raise BenchError(f"no detector flip between fine codes {codes[0]} and {codes[-1]}")
    return figure, flips


def both_passes(codes, skews, late):
    """Flips of the up and the down pass of one sweep, split at its middle.

    Returns (figure, up_flips, down_flips), the figure being the larger of the two passes' figures.
    """
    half = len(codes) // 2
    if len(codes) != 2 * half or len(skews) != len(codes) or len(late) != len(codes):
        raise BenchError("a sweep needs two passes of equal length, with a skew and a decision for each hold")
    up = find_flips(codes[:half], skews[:half], late[:half])
    down = find_flips(codes[half:], skews[half:], late[half:])
    return max(up[0], down[0]), up[1], down[1]


def band_centre(up_flips, down_flips):
    """Middle of the detector's band in fine codes: the mean of the first flip's midpoint of each pass.

    A detector with hysteresis flips at a higher code going up than coming down, and a settled loop dithers
    across the band between the two.
    """
    if not up_flips or not down_flips:
        raise BenchError("a band centre needs a flip in each direction")
    return (sum(up_flips[0]) + sum(down_flips[0])) / 4
