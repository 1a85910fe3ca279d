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
# The code bank's outputs, which must hold the case's count, invert and bypass at the end of a run
BANK_PROBES = [f"v(q{bit})" for bit in range(6)] + ["v(qinv)", "v(qbyp)"]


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


# SELECT WORD FROM THE LOGIC'S FLOPS
# The controller's select word leaves kit flops clocked by the logic's clk_div tree, about a nanosecond after a
# clk_div edge, and the bits do not move together. These cases drive the bank as the logic does: div4 makes
# clk_div from the receiver as in the core, a chain of kit clock buffers stands in for the routed logic's tree,
# and one sg13g2_dfrbpq_1 a moving bit takes the next word at each rising clk_div edge and drives its select
# route. The coarse flops hang on a weaker leaf driver, so the coarse bits move after the fine ones (the skew
# at each corner is in doc/notes/select-word-collision.md). Bits that never move stay at their level, as a flop
# whose input never changes. Each word is held one clk_div period, four reference periods.
WORD_LEAD_PERIODS = 8        # div4 leaves reset and the first clk_div edge loads the start word
WORD_HOLD_PERIODS = 4        # one clk_div period
WORD_TAIL_PERIODS = 3
WORD_STEPS = ((1, -FINE_MOVE), (-1, FINE_MOVE), (0, -4), (0, 4), (0, -8), (0, 8))
# The logic's clk_div tree: its input pin (as in the loop harness), three more buffers and the leaf drivers
# with the routes between them. The coarse flops' leaf driver is the weaker one.
WORD_TREE = """xlclk lclk_1 clk_div vbench 0 sg13g2_buf_4      $ the logic's clk_div pin
cw_lclk_1 lclk_1 0 60f
xlclk_2 lclk_2 lclk_1 vbench 0 sg13g2_buf_4
cw_lclk_2 lclk_2 0 60f
xlclk_3 lclk_3 lclk_2 vbench 0 sg13g2_buf_4
cw_lclk_3 lclk_3 0 60f
xlclk_4 lclk_4 lclk_3 vbench 0 sg13g2_buf_8
cw_lclk_4 lclk_4 0 80f
xlclk_f leaf_f lclk_4 vbench 0 sg13g2_buf_8     $ fine flops' leaf
cw_leaf_f leaf_f 0 40f
xlclk_c leaf_c lclk_4 vbench 0 sg13g2_buf_4     $ coarse flops' leaf, weaker: the word's bit skew
cw_leaf_c leaf_c 0 40f"""
WORD_PROBES = ["v(clk_out)", "v(clk)", "v(clk_div)", "v(leaf_f)", "v(leaf_c)", "v(xselect.pulse_n)",
               "v(ccdu_out)"] + BANK_PROBES


def case_words(case):
    """(coarse, fine) of each clk_div period of a select-word case: the start word at the case's coarse code and
    fine 30, then a carry up and down, and fine steps of 4 and 8 LSB down and up."""
    found = [(case.coarse, 30)]
    for coarse_step, fine_step in WORD_STEPS:
        coarse, fine = found[-1]
        found.append((coarse + coarse_step, fine + fine_step))
    return found


# Each corner's collision: count and frequency put the latch gate's closing between the fine bits' and the
# coarse bits' arrival, with the lines near a lock there (doc/notes/select-word-collision.md).
WORD_CASES = {
    "typ": Case("word_typ", 135.8e6, 7, 0, 0, 5),
    "slow": Case("word_slow", 92.15e6, 7, 0, 0, 6),
    "fast": Case("word_fast", 168.8e6, 8, 0, 0, 8),
}


def word_input_times(case, start):
    """Times at which the flops' inputs take each next word. div4 leaves reset at the first rising receiver edge
    and rises at every fourth one from the third, so these times, at the ninth and every fourth after it, lie
    mid-way between rising clk_div edges."""
    first = start + WORD_LEAD_PERIODS * case.period
    return [first + index * WORD_HOLD_PERIODS * case.period for index in range(len(WORD_STEPS))]


def word_sources(case, times, vdd, edge=EDGE):
    """The flops and static levels of the 63 selects, with the routes of narix_core on every select net."""
    words = case_words(case)
    lines = [".include spice/div4.sp", "xdiv clk park clk_div clk_div_b vdd 0 div4", "cw_clk_div clk_div 0 2.8f",
             "cw_clk_div_b clk_div_b 0 14.4f", WORD_TREE]
    for node, width, index, leaf, wire in (("cs", 32, 0, "leaf_c", lambda bit: "22.0f"),
                                           ("fs", 31, 1, "leaf_f", lambda bit: "13.6f" if bit % 2 == 0 else "18.6f")):
        for bit in range(width):
            levels = [vdd * (bit < word[index]) for word in words]
            if len(set(levels)) == 1:
                lines.append(f"vword_{node}{bit} {node}{bit} 0 {levels[0]:g}")
            else:
                lines.append(f"vnext_{node}{bit} next_{node}{bit} 0 pwl({sweep.pwl_points(levels, times, edge)})")
                lines.append(f"xflop_{node}{bit} {node}{bit} {leaf} next_{node}{bit} vbench vbench 0 sg13g2_dfrbpq_1")
            lines.append(f"cw_{node}{bit} {node}{bit} 0 {wire(bit)}")
    return "\n".join(lines)


def judge_words(time, out, clk_div, vdd, case):
    """Edges outside the span of their old and new places at each move of the word: [(rise, fall), ...].

    Move j's window runs from the clk_div edge that takes the word to the next one. The old place is the last
    edge of the window before, the new place the last of its own, and every edge of the window must lie in the
    span between them; a missing or extra edge counts as half a period outside (edge_outside).
    """
    period = case.period
    steps = len(WORD_STEPS)
    taking = measure.crossings(time, clk_div, vdd / 2, "rise")
    taking = taking[taking > time[0] + (WORD_LEAD_PERIODS + 1) * period][:steps + 1]
    if taking.size < steps + 1:
        raise BenchError(f"{case.name}: only {taking.size} clk_div edges after the start word, {steps + 1} needed")
    found = []
    for polarity in ("rise", "fall"):
        edges = measure.crossings(time, out, vdd / 2, polarity)
        last = edges[edges < taking[0]][-1:]
        if last.size < 1:
            raise BenchError(f"{case.name}: clk_out has no {polarity} edge before the first move of the word")
        before = float(last[0])
        moves = []
        for t_from, t_to in zip(taking[:-1], taking[1:]):
            inside = edges[(edges >= t_from) & (edges < t_to)]
            if inside.size < 1:
                moves.append(period / 2)
                continue
            after = float(inside[-1])
            moves.append(edge_outside(edges, period, phase([before], period), phase([after], period), t_from, t_to))
            before = after
        found.append(moves)
    return list(zip(*found))


def word_probes(case):
    return WORD_PROBES + [f"v(cs{case.coarse})", "v(fs18)", "v(fs29)"]


def word_deck(corner, case, stop=None):
    start = 1.2e-9
    if stop is None:
        stop = start + (WORD_LEAD_PERIODS + 2 + WORD_HOLD_PERIODS * len(WORD_STEPS) + WORD_TAIL_PERIODS) * case.period
    return harness_deck(corner, case, start, stop, word_sources(case, word_input_times(case, start), corner.vdd),
                        word_probes(case))


def run_word_case(corner, case):
    run_ngspice(corner, case.name, word_deck(corner, case), minutes=90)
    data = read_waves(corner.folder, case.name, word_probes(case))
    check_bank(data, corner.vdd, case)
    return judge_words(data["time"], data["v(clk_out)"], data["v(clk_div)"], corner.vdd, case)


def check_bank(data, vdd, case):
    """The code bank's outputs at the end of the run must be the case's count, invert and bypass, or the run
    measured other codes than it names."""
    wanted = [case.count >> bit & 1 for bit in range(6)] + [case.invert, case.bypass]
    held = [int(data[probe][-1] > vdd / 2) for probe in BANK_PROBES]
    if held != wanted:
        raise BenchError(f"{case.name}: the code bank holds {held} (q0 to q5, qinv, qbyp), not {wanted}")


# RUNS
def harness_deck(corner, case, start, stop, sources, probes):
    """A code-step run: the harness at the case's frequency and codes, the select sources, and the probes."""
    return "\n".join([
        f".param fref={case.frequency:g} count={case.count} invert_level={case.invert} "
        f"bypass_level={case.bypass} tstart={start:g}",
        ".include benches/code_step/harness.sp",
        sources,
        ".option method=trap",
        f".tran 1p {stop:.5g} 0 {MAX_STEP} uic",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {corner.folder}/{case.name}_waves.txt {' '.join(probes)}",
        ".endc",
    ])


def deck(corner, case):
    start = 1.2e-9
    switches = switch_times(case, start)
    stop = switches[-1] + TAIL_PERIODS * case.period
    return harness_deck(corner, case, start, stop, select_sources(case, switches, corner.vdd), PROBES + BANK_PROBES), \
        switches


def run_case(corner, case):
    body, switches = deck(corner, case)
    run_ngspice(corner, case.name, body, minutes=60)
    data = read_waves(corner.folder, case.name, PROBES + BANK_PROBES)
    check_bank(data, corner.vdd, case)
    return judge(data["time"], data["v(clk_out)"], corner.vdd, case, switches)


def word_main(corner):
    """The corner's select-word case: every move with its edges outside, then the worst carry and fine step."""
    case = WORD_CASES[corner.name]
    moves = run_word_case(corner, case)
    words = case_words(case)
    for index, (rise, fall) in enumerate(moves):
        print(f"move {index} from coarse {words[index][0]} fine {words[index][1]} to coarse {words[index + 1][0]} "
              f"fine {words[index + 1][1]}: rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps outside")
    carry, step = worst_moves(moves)
    print(f"word_carry_outside_ps = {carry * 1e12:.6g}")
    print(f"word_step_outside_ps = {step * 1e12:.6g}")


def worst_moves(moves):
    """The largest distance outside over the carries and over the fine steps of WORD_STEPS, rise or fall."""
    if len(moves) != len(WORD_STEPS):
        raise BenchError(f"{len(moves)} moves judged, {len(WORD_STEPS)} made")
    carries = [max(move) for move, (coarse_step, _) in zip(moves, WORD_STEPS) if coarse_step]
    steps = [max(move) for move, (coarse_step, _) in zip(moves, WORD_STEPS) if not coarse_step]
    return max(carries), max(steps)


def main(argv):
    if argv[1:] == ["--word"]:
        try:
            word_main(Corner.from_environment())
        except (BenchError, measure.MeasureError, ValueError, KeyError) as error:
            print(f"narix.code_step failed: {error!r}", file=sys.stderr)
            return 1
        return 0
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
