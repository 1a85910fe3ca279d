import numpy as np
import pytest

from narix import code_step
from narix.spice import BenchError

PERIOD = 5e-9
VDD = 1.2


def test_phase_wraps_round_the_period():
    assert code_step.phase([1e-9, 6e-9, 11e-9], PERIOD) == pytest.approx(1e-9)
    assert code_step.phase([4.99e-9, 10.01e-9], PERIOD) == pytest.approx(0.0, abs=1e-15) or \
        code_step.phase([4.99e-9, 10.01e-9], PERIOD) == pytest.approx(PERIOD)


def test_outside_either_order_and_across_zero():
    assert code_step.outside(1.005e-9, 1.0e-9, 1.01e-9, PERIOD) == 0.0
    assert code_step.outside(1.03e-9, 1.0e-9, 1.01e-9, PERIOD) == pytest.approx(20e-12)
    assert code_step.outside(1.03e-9, 1.01e-9, 1.0e-9, PERIOD) == pytest.approx(20e-12)
    assert code_step.outside(0.97e-9, 1.01e-9, 1.0e-9, PERIOD) == pytest.approx(30e-12)
    # a span across the period boundary
    assert code_step.outside(5.002e-9, 4.995e-9, 0.005e-9, PERIOD) == 0.0
    assert code_step.outside(0.025e-9, 4.995e-9, 0.005e-9, PERIOD) == pytest.approx(20e-12)


def test_edge_outside_finds_the_worst_edge_and_counts_edges():
    edges = 1e-9 + PERIOD * np.arange(10)
    edges[4] -= 440e-12
    edges[6] += 12e-12
    worst = code_step.edge_outside(edges, PERIOD, 1e-9, 1.009e-9, 0.5e-9 + PERIOD, 0.5e-9 + 9 * PERIOD)
    assert worst == pytest.approx(440e-12)
    assert code_step.edge_outside(np.delete(edges, 5), PERIOD, 1e-9, 1.009e-9, 0.5e-9 + PERIOD,
                                  0.5e-9 + 9 * PERIOD) == PERIOD / 2
    assert code_step.edge_outside(np.sort(np.append(edges, 23e-9)), PERIOD, 1e-9, 1.009e-9, 0.5e-9 + PERIOD,
                                  0.5e-9 + 9 * PERIOD) == PERIOD / 2


def clock(time, rises, falls):
    return np.where(np.any([(time >= r) & (time < f) for r, f in zip(rises, falls)], axis=0), VDD, 0.0)


def test_cases_cover_both_parities_inverts_and_the_collision():
    chosen = code_step.cases("slow")
    names = [case.name for case in chosen]
    top = code_step.BYPASS_TOP["slow"]
    assert len(names) == 5
    assert f"bypass_invert1_coarse{top - 1}" in names and f"bypass_invert0_coarse{top - 1}" in names
    assert "count2_invert1_coarse12" in names and "count3_invert0_coarse13" in names
    assert chosen[-1] == code_step.WORD_CASES["slow"] and chosen[-1].steps == code_step.WORD_STEPS
    assert all(case.steps == code_step.CARRY_STEPS for case in chosen[:-1])


# SELECT WORD FROM FLOPS
WORD_PERIOD = 7e-9


def word_clocks(shift=None, drop=None):
    """clk_div rising every fourth period from the third after 1.2 ns, and clk_out rising at 0.3 ns of every period
    with its falls half a period later; shift moves one rising edge alone, drop removes one pulse."""
    case = code_step.Case("test", 1 / WORD_PERIOD, 6, 0, 0, 9, code_step.WORD_STEPS)
    time = np.arange(0, 1.2e-9 + 40 * WORD_PERIOD, 2e-12)
    div_rises = 1.2e-9 + 0.4e-9 + WORD_PERIOD * np.arange(2, 40, 4)
    clk_div = clock(time, div_rises, div_rises + 2 * WORD_PERIOD)
    rises = 0.3e-9 + WORD_PERIOD * np.arange(40)
    falls = rises + WORD_PERIOD / 2
    if shift:
        rises[shift[0]] += shift[1]
    if drop is not None:
        rises, falls = np.delete(rises, drop), np.delete(falls, drop)
    out = clock(time, rises, falls)
    return case, time, out, clk_div


def test_word_judge_reads_one_late_edge_in_its_own_move():
    # clk_div edges take the moves at periods 6, 10, 14 and 18 and end the last at 22; period 12 lies in the second
    case, time, out, clk_div = word_clocks(shift=(12, 110e-12))
    moves = code_step.judge_words(time, out, clk_div, VDD, case)
    assert len(moves) == len(code_step.WORD_STEPS)
    assert moves[1][0] == pytest.approx(110e-12, abs=3e-12)
    assert moves[1][1] == pytest.approx(0.0, abs=3e-12)
    assert max(max(move) for i, move in enumerate(moves) if i != 1) == pytest.approx(0.0, abs=3e-12)


def test_word_judge_early_edge_and_clean_run():
    case, time, out, clk_div = word_clocks(shift=(19, -60e-12))
    moves = code_step.judge_words(time, out, clk_div, VDD, case)
    assert moves[3][0] == pytest.approx(60e-12, abs=3e-12)
    assert max(max(move) for move in moves[:3]) == pytest.approx(0.0, abs=3e-12)
    case, time, out, clk_div = word_clocks()
    assert max(max(move) for move in code_step.judge_words(time, out, clk_div, VDD, case)) == pytest.approx(0.0, abs=3e-12)


def test_word_judge_counts_a_missing_edge():
    case, time, out, clk_div = word_clocks(drop=16)
    moves = code_step.judge_words(time, out, clk_div, VDD, case)
    assert moves[2][0] == pytest.approx(WORD_PERIOD / 2)


def test_narrowest_pulse_from_the_first_move():
    case, time, out, clk_div = word_clocks()
    assert code_step.narrowest(time, out, clk_div, VDD, case) == pytest.approx(0.5, abs=1e-3)
    case, time, out, clk_div = word_clocks(shift=(12, 1.4e-9))
    assert code_step.narrowest(time, out, clk_div, VDD, case) == pytest.approx(0.3, abs=1e-3)
    case, time, out, clk_div = word_clocks(shift=(3, 1.4e-9))        # before the first move
    assert code_step.narrowest(time, out, clk_div, VDD, case) == pytest.approx(0.5, abs=1e-3)


def test_word_judge_fails_with_too_few_clk_div_edges():
    case, time, out, clk_div = word_clocks()
    clk_div[time > 20 * WORD_PERIOD] = 0.0
    with pytest.raises(BenchError):
        code_step.judge_words(time, out, clk_div, VDD, case)


def test_word_inputs_move_between_clk_div_edges():
    case = code_step.Case("test", 1 / WORD_PERIOD, 6, 0, 0, 9, code_step.WORD_STEPS)
    times = code_step.word_input_times(case, 1.2e-9)
    # rising clk_div edges follow the receiver edges 2, 6, 10, ... after the start
    for when in times:
        position = round((when - 1.2e-9) / WORD_PERIOD, 6)
        assert position % 4 == 0 and position >= 4
    assert len(times) == len(code_step.WORD_STEPS)


def test_word_sources_flop_only_the_moving_bits():
    case = code_step.Case("test", 1 / WORD_PERIOD, 6, 0, 0, 9, code_step.WORD_STEPS)
    assert code_step.case_words(case) == [(9, 30), (10, 18), (9, 30), (9, 26), (9, 18)]
    text = code_step.word_sources(case, code_step.word_input_times(case, 1.2e-9), VDD)
    flops = [line.split()[0] for line in text.split("\n") if line.endswith("sg13g2_dfrbpq_1")]
    assert sorted(flops) == sorted(["xready", "xflop_cs9"] + [f"xflop_fs{bit}" for bit in range(18, 30)])
    assert "xflop_cs9 cs9 leaf_c next_cs9 vbench vbench 0 sg13g2_dfrbpq_1" in text
    assert "xflop_fs18 fs18 leaf_f next_fs18 vbench vbench 0 sg13g2_dfrbpq_1" in text
    assert "xready sel_ready leaf_f ready_next vbench vbench 0 sg13g2_dfrbpq_1" in text
    assert "vword_cs8 cs8 0 1.2" in text and "vword_cs10 cs10 0 0" in text
    assert "vword_fs17 fs17 0 1.2" in text and "vword_fs30 fs30 0 0" in text
    assert text.count("cw_cs") == 32 and text.count("cw_fs") == 31


def test_carry_case_words_and_a_word_off_the_lines():
    case = code_step.Case("test", 200e6, 2, 1, 0, 12)
    assert code_step.case_words(case) == [(12, 30), (13, 18), (12, 30)]
    with pytest.raises(BenchError):
        code_step.case_words(code_step.Case("test", 200e6, 2, 1, 0, 31))


def test_worst_over_every_move_in_either_order_and_polarity():
    first = code_step.Result([(5e-12, 90e-12), (110e-12, 2e-12)], 0.5)
    second = code_step.Result([(0.0, 7e-12), (3e-12, 0.0)], 0.4)
    assert code_step.worst([first, second]) == pytest.approx(110e-12)
    assert code_step.worst([second, first]) == pytest.approx(110e-12)
    flipped = code_step.Result([(90e-12, 5e-12), (2e-12, 120e-12)], 0.5)
    assert code_step.worst([second, flipped]) == pytest.approx(120e-12)
    with pytest.raises(BenchError):
        code_step.worst([])


def test_check_bank_reads_the_codes_at_the_end():
    case = code_step.Case("test", 200e6, 3, 1, 0, 12)
    data = {probe: np.array([0.0, 0.0]) for probe in code_step.BANK_PROBES}
    for probe in ("v(q0)", "v(q1)", "v(qinv)"):
        data[probe] = np.array([0.0, VDD])
    code_step.check_bank(data, VDD, case)
    with pytest.raises(BenchError):                              # bypass asked, not held
        code_step.check_bank(data, VDD, code_step.Case("test", 200e6, 3, 1, 1, 12))
    data["v(q1)"] = np.array([VDD, 0.0])                         # a bit lost before the end
    with pytest.raises(BenchError):
        code_step.check_bank(data, VDD, case)
