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


def test_judge_reads_a_late_edge_and_a_runt():
    case = code_step.Case("test", 200e6, 2, 0, 0, 12)
    switches = code_step.switch_times(case, 1.2e-9)
    rises = 1.0e-9 + PERIOD * np.arange(22)
    falls = rises + PERIOD / 2
    rises[8] += 60e-12                                      # one edge late between the steps
    time = np.arange(0, rises[-1] + PERIOD, 1e-12)
    result = code_step.judge(time, clock(time, rises, falls), VDD, case, switches)
    assert result.rise_outside == pytest.approx(60e-12, abs=2e-12)
    assert result.fall_outside == pytest.approx(0.0, abs=2e-12)
    assert result.narrowest == pytest.approx((PERIOD / 2 - 60e-12) / PERIOD, abs=1e-3)


def test_judge_ignores_a_start_up_edge():
    case = code_step.Case("test", 200e6, 3, 0, 0, 13)
    switches = code_step.switch_times(case, 1.2e-9)
    rises = 12.0e-9 + PERIOD * np.arange(10)
    rises = np.concatenate([[3.1e-9], rises])            # the combiner's first edge, off its place
    rises[3] += 20e-12                                      # one edge late between the steps
    falls = rises + PERIOD / 2
    time = np.arange(0, rises[-1] + PERIOD, 1e-12)
    result = code_step.judge(time, clock(time, rises, falls), VDD, case, switches)
    assert result.rise_outside == pytest.approx(20e-12, abs=2e-12)


def test_judge_fails_without_edges():
    case = code_step.Case("test", 200e6, 2, 0, 0, 12)
    switches = code_step.switch_times(case, 1.2e-9)
    time = np.arange(0, 30e-9, 1e-12)
    with pytest.raises(BenchError):
        code_step.judge(time, np.zeros_like(time), VDD, case, switches)


def test_schedule_phases_and_sources():
    case = code_step.Case("test", 200e6, 3, 0, 0, 12)
    switches = code_step.switch_times(case, 0.0)
    sixteenths = [int(round(t / PERIOD * 16)) % 16 for t in switches]
    assert sorted(set(sixteenths[0::2])) == list(range(0, 16, 2))
    assert sorted(sixteenths[1::2]) == list(range(1, 16, 2))
    sources = code_step.select_sources(case, switches, VDD)
    assert "vsel_cs12 cs12 0 pwl(0 0 " in sources          # the turning coarse select moves
    assert "vsel_cs11 cs11 0 pwl(0 1.2)" in sources         # a lower one stays on
    assert "vsel_fs17 fs17 0 pwl(0 1.2)" in sources         # fine 18 and up leave at a carry
    assert "vsel_fs18 fs18 0 pwl(0 1.2 " in sources
    assert "vsel_fs30 fs30 0 pwl(0 0)" in sources


def test_cases_cover_both_parities_and_inverts():
    names = [case.name for case in code_step.cases("slow")]
    top = code_step.BYPASS_TOP["slow"]
    assert len(names) == 4
    assert f"bypass_invert1_coarse{top - 1}" in names and f"bypass_invert0_coarse{top - 1}" in names
    assert "count2_invert1_coarse12" in names and "count3_invert0_coarse13" in names
