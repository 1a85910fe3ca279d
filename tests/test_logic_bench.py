import pytest

from narix import logic_bench, model
from narix.model import Codes, params_from_figures
from test_model import PS, figures


def test_worst_takes_the_largest_in_either_order():
    results = [{"cycles": 120, "right": True}, {"cycles": 300, "right": True}]
    assert logic_bench.worst(results) == 300
    assert logic_bench.worst(results[::-1]) == 300


def test_a_case_that_did_not_lock_right_counts_as_the_bound():
    assert logic_bench.worst([{"cycles": 120, "right": True}, {"cycles": 200, "right": False}]) == logic_bench.BOUND
    assert logic_bench.worst([{"error": "unknown output", "right": False}]) == logic_bench.BOUND
    # a flag that came back as text is not a right lock
    assert logic_bench.worst([{"cycles": 200, "right": "False"}, {"cycles": 120, "right": True}]) == logic_bench.BOUND


def test_results_keep_numpy_flags_as_json_booleans():
    import json
    import numpy as np
    from narix.logic_cocotb import plain
    text = json.dumps({"right": np.bool_(False), "skew": np.float64(2.5)}, default=plain)
    assert json.loads(text) == {"right": False, "skew": 2.5}
    with pytest.raises(TypeError):
        json.dumps({"right": object()}, default=plain)


def test_alike_phase_reads_alike_at_the_guard():
    params = logic_bench.alike_params(params_from_figures(figures(), 25, {}, "typ"))
    phase = logic_bench.alike_phase(params, 200e6, steps=400)
    first, second = logic_bench.guard_reads(params, 200e6, phase, Codes(2, 0, 0, 0, 0))
    assert first == second


def test_alike_phase_fails_without_a_rise_fall_difference():
    figures_equal = figures()
    figures_equal["rx_buffer"] = {"t_clk": 100 * PS, "t_clkb": 100 * PS, "t_clk_fall": 100 * PS}
    figures_equal["edge_combiner"] = {name: 200 * PS for name in figures_equal["edge_combiner"]}
    figures_equal["out_driver"] = {"t_drv": 100 * PS, "t_drv_fall": 100 * PS, "t_rep": 500 * PS, "t_rep_fall": 500 * PS}
    figures_equal["select_bank"] = {"t_fine_rise": 600 * PS, "t_fine_fall": 600 * PS, "t_coarse_rise": 440 * PS,
                                    "t_coarse_fall": 440 * PS}
    for line in ("coarse_line", "fine_line"):
        for code in range(32):
            figures_equal[line][f"f_{code}"] = figures_equal[line][f"r_{code}"]
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.alike_phase(params_from_figures(figures_equal, 25), 200e6, steps=400)


def test_near_guard_phase_puts_the_lock_just_above_the_guard():
    params = params_from_figures(figures(), 25)
    phase = logic_bench.near_guard_phase(params, 400e6, margin=40 * PS)
    delay = model.loop_delay(params, Codes(0, 0, 1, 3, 0), 2.5e-9) + phase * 2.5e-9
    assert (-delay) % 2.5e-9 == pytest.approx(40 * PS, abs=1e-15)


def test_misses_name_each_case_that_did_not_lock_right():
    lines = logic_bench.misses([{"name": "slow", "locked": False, "cycles": 4096},
                                {"name": "wrong", "locked": True, "right": False, "skew_ps": 80.0},
                                {"name": "broken", "error": "run is unknown"},
                                {"name": "good", "locked": True, "right": True}])
    assert lines == ["slow: not locked within 4096 reference cycles", "wrong: locked wrong (skew 80.0 ps)",
                     "broken: run is unknown"]


def test_cold_bypass_status_takes_a_sticky_flag_from_any_case():
    clean = {"name": "clean", "cycles": 200, "right": True, "status": logic_bench.LOCKED | 0x205}
    flagged = {"name": "flagged", "cycles": 220, "right": True,
               "status": logic_bench.LOCKED | logic_bench.OVERRUN | 0x205}
    good, reason = logic_bench.judge("cold_bypass_status", [clean, dict(clean, name="second")])
    assert good and "worst 200 cycles" in reason
    for results in ([clean, flagged], [flagged, clean]):
        good, reason = logic_bench.judge("cold_bypass_status", results)
        assert not good and "flagged" in reason and "clean" not in reason.split(":")[-1]
    failed = dict(clean, status=logic_bench.LOCKED | logic_bench.CAL_FAIL)
    assert not logic_bench.judge("cold_bypass_status", [clean, failed])[0]


def test_cold_bypass_status_needs_locked_in_status_and_a_status_at_all():
    clean = {"name": "clean", "cycles": 200, "right": True, "status": logic_bench.LOCKED}
    assert not logic_bench.judge("cold_bypass_status", [clean, dict(clean, status=0x205)])[0]
    assert not logic_bench.judge("cold_bypass_status", [clean, {"name": "lost", "cycles": 4096, "right": False}])[0]


def test_drifts_inward_at_the_ends_and_both_ways_at_room():
    assert logic_bench.drifts(25.0) == (30.0, -30.0)
    assert logic_bench.drifts(125.0) == (-30.0,)
    assert logic_bench.drifts(-40.0) == (30.0,)


def test_ready_verdict_needs_edges_and_no_held_ready():
    assert logic_bench.ready_verdict({"ready_edges": 2000, "ready_misses": 0}, 80)[0]
    good, reason = logic_bench.ready_verdict({"ready_edges": 2000, "ready_misses": 3}, 80)
    assert not good and reason.startswith("3 of 2000")
    assert not logic_bench.ready_verdict({"error": "run is unknown"}, 80)[0]
