"""The code-step bench: carries between the coarse and fine line and fine steps, the select word from kit flops."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, sweep
from .spice import MAX_STEP, BenchError, Corner, read_waves, run_ngspice

EDGE = 40e-12
FINE_MOVE = 12           # fine codes moved back at a carry, fine_per_coarse - 1 near typical

# Highest coarse code a bypass lock at 400 MHz takes at each corner: the lock on that corner's block
# tables with the fine code free (12, 12 and 9), and three coarse steps more for a 30 C drift
BYPASS_TOP = {"typ": 15, "slow": 15, "fast": 12}
TRACK_COARSE = 12
# The code bank's outputs, which must hold the case's count, invert and bypass at the end of a run
BANK_PROBES = [f"v(q{bit})" for bit in range(6)] + ["v(qinv)", "v(qbyp)"]

# Moves of the word, (coarse, fine) steps: a carry each way, and at the collision also fine steps of 4 and 8
CARRY_STEPS = ((1, -FINE_MOVE), (-1, FINE_MOVE))
WORD_STEPS = CARRY_STEPS + ((0, -4), (0, -8))


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    frequency: float
    count: int
    invert: int
    bypass: int
    coarse: int          # lower coarse code of the carry
    steps: tuple = CARRY_STEPS

    @property
    def period(self):
        return 1 / self.frequency


# Each corner's collision: count and frequency put the latch gate's closing between the fine bits' and the
# coarse bits' arrival, with the lines near a lock there (doc/notes/select-word-collision.md).
WORD_CASES = {
    "typ": Case("word_typ", 135.8e6, 7, 0, 0, 5, WORD_STEPS),
    "slow": Case("word_slow", 92.15e6, 7, 0, 0, 6, WORD_STEPS),
    "fast": Case("word_fast", 168.8e6, 8, 0, 0, 8, WORD_STEPS),
}


def cases(corner_name):
    """Count 2 from an even coarse code and count 3 from an odd one, one invert setting each, bypass from the top
    at both, and the corner's collision."""
    top = BYPASS_TOP[corner_name]
    found = [Case(f"count2_invert1_coarse{TRACK_COARSE}", 200e6, 2, 1, 0, TRACK_COARSE),
             Case(f"count3_invert0_coarse{TRACK_COARSE + 1}", 200e6, 3, 0, 0, TRACK_COARSE + 1)]
    for invert in (0, 1):
        found.append(Case(f"bypass_invert{invert}_coarse{top - 1}", 400e6, 0, invert, 1, top - 1))
    return found + [WORD_CASES[corner_name]]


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


# SELECT WORD FROM THE LOGIC'S FLOPS
# The controller's select word leaves kit flops clocked by the logic's clk_div tree, about a nanosecond after a
# clk_div edge, and the bits do not move together. div4 makes clk_div from the receiver as in the core, a chain
# of kit clock buffers stands in for the routed logic's tree, and one sg13g2_dfrbpq_1 a moving bit takes the
# next word at each rising clk_div edge and drives its select route. The coarse flops hang on a weaker leaf
# driver, so the coarse bits move after the fine ones (the skew at each corner is in
# doc/notes/select-word-collision.md). Bits that never move stay at their level, as a flop whose input never
# changes. A toggle flop on the fine leaf gives the ready bit, so ready leads the slowest bit by the whole skew.
# Each word is held one clk_div period, four reference periods.
LEAD_PERIODS = 4         # the first clk_div edge takes the start word, the second the first move
HOLD_PERIODS = 4         # one clk_div period
TAIL_PERIODS = 1
# The logic's clk_div tree: its input pin (as in the loop harness), three more buffers and the leaf drivers
# with the routes between them. The coarse flops' leaf driver is the weaker one.
TREE = """xlclk lclk_1 clk_div vbench 0 sg13g2_buf_4      $ the logic's clk_div pin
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
READY = """xready sel_ready leaf_f ready_next vbench vbench 0 sg13g2_dfrbpq_1
xready_next ready_next sel_ready vbench 0 sg13g2_inv_1
cw_ready_next ready_next 0 0.6f"""
PROBES = ["v(clk_out)", "v(clk)", "v(clk_div)", "v(leaf_f)", "v(leaf_c)", "v(sel_ready)"] + BANK_PROBES


def case_words(case):
    """(coarse, fine) of each clk_div period of a case: the start word at the case's coarse code and fine 30, then
    its steps."""
    found = [(case.coarse, 30)]
    for coarse_step, fine_step in case.steps:
        coarse, fine = found[-1]
        found.append((coarse + coarse_step, fine + fine_step))
    if any(not 0 <= coarse <= 31 or not 0 <= fine <= 31 for coarse, fine in found):
        raise BenchError(f"{case.name}: a word leaves the codes of the lines: {found}")
    return found


def word_input_times(case, start):
    """Times at which the flops' inputs take each next word. div4 leaves reset at the first rising receiver edge
    and rises at every fourth one from the third, so these times, at the fifth and every fourth after it, lie
    mid-way between rising clk_div edges."""
    first = start + LEAD_PERIODS * case.period
    return [first + index * HOLD_PERIODS * case.period for index in range(len(case.steps))]


def word_sources(case, times, vdd, edge=EDGE):
    """The flops and static levels of the 63 selects and the ready flop, with the routes of narix_core."""
    words = case_words(case)
    lines = [".include spice/div4.sp", "xdiv clk park clk_div clk_div_b vdd 0 div4", "cw_clk_div clk_div 0 2.8f",
             "cw_clk_div_b clk_div_b 0 14.4f", TREE, READY]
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


def taking_edges(time, clk_div, vdd, case):
    """The rising clk_div edges that take each move, and the one that ends the last move's window."""
    steps = len(case.steps)
    taking = measure.crossings(time, clk_div, vdd / 2, "rise")
    taking = taking[taking > time[0] + (LEAD_PERIODS + 1) * case.period][:steps + 1]
    if taking.size < steps + 1:
        raise BenchError(f"{case.name}: only {taking.size} clk_div edges after the start word, {steps + 1} needed")
    return taking


def judge_words(time, out, clk_div, vdd, case):
    """Edges outside the span of their old and new places at each move of the word: [(rise, fall), ...].

    Move j's window runs from the clk_div edge that takes the word to the next one. The old place is the last
    edge of the window before, the new place the last of its own, and every edge of the window must lie in the
    span between them; a missing or extra edge counts as half a period outside (edge_outside).
    """
    period = case.period
    taking = taking_edges(time, clk_div, vdd, case)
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


def narrowest(time, out, clk_div, vdd, case):
    """Narrowest clk_out pulse from the first move on, as a share of the period."""
    taking = taking_edges(time, clk_div, vdd, case)
    return measure.min_pulse(time, out, vdd / 2, taking[0], time[-1]) / case.period


def check_bank(data, vdd, case):
    """The code bank's outputs at the end of the run must be the case's count, invert and bypass, or the run
    measured other codes than it names."""
    wanted = [case.count >> bit & 1 for bit in range(6)] + [case.invert, case.bypass]
    held = [int(data[probe][-1] > vdd / 2) for probe in BANK_PROBES]
    if held != wanted:
        raise BenchError(f"{case.name}: the code bank holds {held} (q0 to q5, qinv, qbyp), not {wanted}")


# RUNS
def deck(corner, case):
    """A code-step run: the harness at the case's frequency and codes, the select word from the flops."""
    start = 1.2e-9
    stop = start + (LEAD_PERIODS + 2 + HOLD_PERIODS * len(case.steps) + TAIL_PERIODS) * case.period
    return "\n".join([
        f".param fref={case.frequency:g} count={case.count} invert_level={case.invert} "
        f"bypass_level={case.bypass} tstart={start:g}",
        ".include benches/code_step/harness.sp",
        word_sources(case, word_input_times(case, start), corner.vdd),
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


@dataclasses.dataclass
class Result:
    moves: list          # (rise, fall) outside at each move
    narrowest: float     # share of the period


def run_case(corner, case):
    run_ngspice(corner, case.name, deck(corner, case), minutes=90)
    data = read_waves(corner.folder, case.name, PROBES)
    check_bank(data, corner.vdd, case)
    time, out, clk_div = data["time"], data["v(clk_out)"], data["v(clk_div)"]
    return Result(judge_words(time, out, clk_div, corner.vdd, case), narrowest(time, out, clk_div, corner.vdd, case))


def worst(results):
    """Largest distance outside over every move of the cases, rise or fall."""
    if not results:
        raise BenchError("no case to judge")
    return max(max(max(move) for move in result.moves) for result in results)


def main(argv):
    try:
        corner = Corner.from_environment()
        chosen = cases(corner.name)
        if len(argv) > 1:
            chosen = [case for case in chosen if case.name in argv[1:]]
            if not chosen:
                raise BenchError(f"no case named {' '.join(argv[1:])}")
        # Every case at once: the bench starts first in a signoff run.
        with ThreadPoolExecutor(len(chosen)) as pool:
            futures = [pool.submit(run_case, corner, case) for case in chosen]
    except (BenchError, ValueError) as error:
        print(f"narix.code_step failed: {error}", file=sys.stderr)
        return 1

    # Every case is printed before a failed one stops the bench.
    results, failed = {}, []
    for case, future in zip(chosen, futures):
        try:
            result = future.result()
        except (BenchError, measure.MeasureError, ValueError, KeyError) as error:
            failed.append(f"{case.name}: {error}")
            continue
        results[case] = result
        words = case_words(case)
        for index, (rise, fall) in enumerate(result.moves):
            print(f"case {case.name} move {index} from coarse {words[index][0]} fine {words[index][1]} to coarse "
                  f"{words[index + 1][0]} fine {words[index + 1][1]}: rise {rise * 1e12:.1f} ps, "
                  f"fall {fall * 1e12:.1f} ps outside")
        print(f"case {case.name}: narrowest pulse {result.narrowest * 100:.1f}%")
    if failed:
        print("narix.code_step failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    collision = [result for case, result in results.items() if case.steps == WORD_STEPS]
    carries = [result for case, result in results.items() if case.steps != WORD_STEPS]
    if carries:
        print(f"edge_outside_ps = {worst(carries) * 1e12:.6g}")
    if collision:
        print(f"word_outside_ps = {worst(collision) * 1e12:.6g}")
    print(f"min_pulse_pct = {min(result.narrowest for result in results.values()) * 100:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
