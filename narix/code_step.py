"""The code-step bench: carries between the coarse and fine line at eight input phases, on transistors."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, sweep
from .spice import MAX_STEP, BenchError, Corner, read_waves, run_ngspice

EDGE = 40e-12
FINE_MOVE = 12           # fine codes moved back at a carry, fine_per_coarse - 1 near typical
LEAD_PERIODS = 3
TAIL_PERIODS = 4
SWITCHES = 17

# Switches come 5/16 of a period apart and alternate up and down, so the 9 ups land at eight
# phases 1/8 period apart (the first twice) and the 8 downs at the eight phases between them.
SPACING = 5 / 16

# Highest coarse code a bypass lock at 400 MHz takes at each corner: the lock on that corner's block
# tables with the fine code free (12, 12 and 9), and three coarse steps more for a 30 C drift
BYPASS_TOP = {"typ": 15, "slow": 15, "fast": 12}
TRACK_COARSE = 12
PROBES = ["v(clk_out)", "v(clk)"]


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    frequency: float
    count: int
    invert: int
    bypass: int
    coarse: int          # lower coarse code of the carry

    @property
    def period(self):
        return 1 / self.frequency

    def codes(self, up):
        """(coarse, fine) on the lower side of the carry, or on the upper side with up."""
        return (self.coarse + 1, 30 - FINE_MOVE) if up else (self.coarse, 30)


def cases(corner_name):
    """Count 2 from an even coarse code and count 3 from an odd one, one invert setting each, and bypass from the
    top at both."""
    top = BYPASS_TOP[corner_name]
    found = [Case(f"count2_invert1_coarse{TRACK_COARSE}", 200e6, 2, 1, 0, TRACK_COARSE),
             Case(f"count3_invert0_coarse{TRACK_COARSE + 1}", 200e6, 3, 0, 0, TRACK_COARSE + 1)]
    for invert in (0, 1):
        found.append(Case(f"bypass_invert{invert}_coarse{top - 1}", 400e6, 0, invert, 1, top - 1))
    return found


# SCHEDULE
def switch_times(case, start):
    """Times of the switches; even ones carry up, odd ones down."""
    first = start + LEAD_PERIODS * case.period
    return [first + index * SPACING * case.period for index in range(SWITCHES)]


def select_sources(case, switches, vdd, edge=EDGE):
    """PWL sources for the coarse and fine selects, from the lower codes at time zero."""
    states = [case.codes(up=False)] + [case.codes(up=index % 2 == 0) for index in range(len(switches))]
    return "\n".join([sweep.thermometer_sources("vsel_cs", "cs", 32, [state[0] for state in states], switches, vdd, edge),
                      sweep.thermometer_sources("vsel_fs", "fs", 31, [state[1] for state in states], switches, vdd, edge)])


# FIGURES FROM EDGES
def phase(times, period):
    """Circular mean of the times modulo the period, in [0, period)."""
    angles = 2 * np.pi * np.asarray(times, dtype=float) / period
    return float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi) * period % period)


def outside(time, place_a, place_b, period):
    """How far a time lies outside the shorter arc between two places, all modulo the period."""
    span = (place_b - place_a + period / 2) % period - period / 2
    low = place_a if span >= 0 else place_b
    offset = (time - low) % period
    width = abs(span)
    if offset <= width:
        return 0.0
    return min(offset - width, period - offset)


def edge_outside(edges, period, before, after, t_from, t_to):
    """Largest distance of an edge in [t_from, t_to) outside the span of its places before and after the steps.

    The window must hold one edge a period; a missing or extra edge counts as half a period outside.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= t_from) & (edges < t_to)]
    expected = int(round((t_to - t_from) / period))
    if inside.size != expected:
        return period / 2
    return max((outside(edge, before, after, period) for edge in inside), default=0.0)


@dataclasses.dataclass
class Result:
    rise_outside: float
    fall_outside: float
    narrowest: float


def judge(time, out, vdd, case, switches):
    """The last edge of clk_out before the first switch and the last of the run give the two places of each
    polarity."""
    period = case.period
    results = {}
    for polarity in ("rise", "fall"):
        edges = measure.crossings(time, out, vdd / 2, polarity)
        # One edge each: at count 3 the edge before the last one ahead of the first switch is still the
        # combiner's start-up edge.
        before = edges[edges < switches[0]][-1:]
        after = edges[edges > switches[-1] + 2 * period][-1:]
        if before.size < 1 or after.size < 1:
            raise BenchError(f"{case.name}: clk_out has too few {polarity} edges before the steps or after them")
        t_from = before[-1] + period / 2
        t_to = after[0] - period / 2
        results[polarity] = edge_outside(edges, period, phase(before, period), phase(after, period), t_from, t_to)
    narrowest = measure.min_pulse(time, out, vdd / 2, switches[0] - period, time[-1])
    return Result(results["rise"], results["fall"], narrowest / period)


# RUNS
def deck(corner, case):
    start = 1.2e-9
    switches = switch_times(case, start)
    stop = switches[-1] + TAIL_PERIODS * case.period
    body = "\n".join([
        f".param fref={case.frequency:g} count={case.count} invert_level={case.invert} "
        f"bypass_level={case.bypass} tstart={start:g}",
        ".include benches/code_step/harness.sp",
        select_sources(case, switches, corner.vdd),
        ".option method=trap",
        f".tran 1p {stop:.5g} 0 {MAX_STEP} uic",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {corner.folder}/{case.name}_waves.txt {' '.join(PROBES)}",
        ".endc",
    ])
    return body, switches


def run_case(corner, case):
    body, switches = deck(corner, case)
    run_ngspice(corner, case.name, body, minutes=60)
    data = read_waves(corner.folder, case.name, PROBES)
    return judge(data["time"], data["v(clk_out)"], corner.vdd, case, switches)


def main(argv):
    try:
        corner = Corner.from_environment()
        chosen = cases(corner.name)
        if len(argv) > 1:
            chosen = [case for case in chosen if case.name in argv[1:]]
            if not chosen:
                raise BenchError(f"no case named {' '.join(argv[1:])}")
        # Every case at once: the bench starts late in a signoff run, when cores are free.
        with ThreadPoolExecutor(len(chosen)) as pool:
            futures = [pool.submit(run_case, corner, case) for case in chosen]
    except (BenchError, ValueError) as error:
        print(f"narix.code_step failed: {error}", file=sys.stderr)
        return 1

    # Every case is printed before a failed one stops the bench.
    results, failed = [], []
    for case, future in zip(chosen, futures):
        try:
            result = future.result()
        except (BenchError, measure.MeasureError, ValueError) as error:
            failed.append(f"{case.name}: {error}")
            continue
        results.append(result)
        print(f"case {case.name}: rise {result.rise_outside * 1e12:.1f} ps, fall {result.fall_outside * 1e12:.1f} ps "
              f"outside, narrowest pulse {result.narrowest * 100:.1f}%")
    if failed:
        print("narix.code_step failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    print(f"edge_outside_ps = {max(max(r.rise_outside, r.fall_outside) for r in results) * 1e12:.6g}")
    print(f"min_pulse_pct = {min(r.narrowest for r in results) * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
