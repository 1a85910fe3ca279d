import json

import numpy as np
import pytest

from narix import loop, measure, model
from narix.params import FOLDER
from narix.spice import BenchError, Corner, Report

PERIOD = loop.PERIOD
VDD = 1.2


def square(time, delay, period=PERIOD, high=0.5, edge=40e-12):
    """A clock with linear edges, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high * period) / edge, 0, 1)
    return VDD * (rise - fall)


def test_edge_skews_sign_and_size():
    time = np.arange(0, 20 * PERIOD, 1e-12)
    late = {"time": time, "v(xcore.fe)": square(time, 1e-9), "v(xcore.fb)": square(time, 1e-9 + 23e-12)}
    early = {"time": time, "v(xcore.fe)": square(time, 1e-9), "v(xcore.fb)": square(time, 1e-9 - 23e-12)}
    _, skews = loop.edge_skews(late, VDD, 2e-9, 18 * PERIOD)
    assert np.allclose(skews, 23e-12, atol=0.2e-12)
    _, skews = loop.edge_skews(early, VDD, 2e-9, 18 * PERIOD)
    assert np.allclose(skews, -23e-12, atol=0.2e-12)


def leaf_data(time, fe_at, data_at, leaf_at):
    return {"time": time, "v(xcore.fe)": square(time, fe_at), "v(data_fe)": square(time, data_at),
            "v(leaf)": square(time, leaf_at)}


def test_leaf_skews_take_the_leaf_against_data_fe():
    # data_fe 12 ps before fe; the leaf 17 ps after data_fe, so 5 ps after fe
    time = np.arange(0, 12 * PERIOD, 1e-12)
    data = leaf_data(time, 1e-9, 1e-9 - 12e-12, 1e-9 + 5e-12)
    fe, _ = loop.edge_skews(data | {"v(xcore.fb)": square(time, 1e-9)}, VDD, 2e-9, 11 * PERIOD)
    assert np.allclose(loop.leaf_skews(data, VDD, fe), 17e-12, atol=0.2e-12)
    early = leaf_data(time, 1e-9, 1e-9 + 12e-12, 1e-9 - 29e-12)
    assert np.allclose(loop.leaf_skews(early, VDD, fe), -41e-12, atol=0.2e-12)
    # leaf and data_fe swapped give the opposite sign
    swapped = data | {"v(leaf)": data["v(data_fe)"], "v(data_fe)": data["v(leaf)"]}
    assert np.allclose(loop.leaf_skews(swapped, VDD, fe), -17e-12, atol=0.2e-12)


def test_leaf_skews_fail_without_their_waves():
    time = np.arange(0, 6 * PERIOD, 1e-12)
    data = leaf_data(time, 1e-9, 1e-9, 1e-9)
    fe = 1e-9 + PERIOD * np.arange(1, 5)
    with pytest.raises(BenchError):
        loop.leaf_skews({key: value for key, value in data.items() if key != "v(leaf)"}, VDD, fe)
    with pytest.raises(BenchError):
        loop.leaf_skews(data | {"v(data_fe)": np.zeros_like(time)}, VDD, fe)
    # a data_fe edge half a period from fe belongs to no fe edge
    with pytest.raises(BenchError):
        loop.leaf_skews(leaf_data(time, 1e-9, 1e-9 + PERIOD / 2, 1e-9), VDD, fe)


def test_counted_finds_ring_cycles_per_activation():
    time = np.arange(0, 20e-9, 1e-12)
    trigger = square(time, 1e-9, period=10e-9)
    ring = square(time, 1.3e-9, period=0.5e-9)
    done_times = [3.35e-9, 13.35e-9]
    done = sum(np.where((time >= at) & (time < at + 0.3e-9), VDD, 0.0) for at in done_times)
    # the done flop's clock is a second buffer of the same ring node, a few ps after or before the counter clock
    for lag in (8e-12, -8e-12):
        sample = square(time, 1.3e-9 + lag, period=0.5e-9)
        data = {"time": time, "trig": trigger, "ring": ring, "sample": sample, "done": done}
        # counter edges at 1.3, 1.8, 2.3, 2.8 and 3.3 ns, the last paired with the sample edge that raised done
        assert loop.counted(data, VDD, "trig", "ring", "sample", "done", 0, 20e-9) == [5, 5]
        assert loop.counted(data, VDD, "trig", "ring", "sample", "done", 5e-9, 20e-9) == [5]
    # a done one ring cycle later counts one more
    late = sum(np.where((time >= at) & (time < at + 0.3e-9), VDD, 0.0) for at in (3.85e-9, 13.35e-9))
    data = {"time": time, "trig": trigger, "ring": ring, "sample": square(time, 1.308e-9, period=0.5e-9),
            "done": late}
    assert loop.counted(data, VDD, "trig", "ring", "sample", "done", 0, 20e-9) == [6, 5]
    with pytest.raises(BenchError):
        loop.counted(data | {"sample": np.zeros_like(time)}, VDD, "trig", "ring", "sample", "done", 0, 20e-9)


def test_decisions_read_the_retimed_level():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    late = np.where(time > 1.5 * PERIOD, VDD, 0.0)
    data = {"time": time, "v(ctl_pd_late)": late}
    edges = np.array([0.2e-9, PERIOD + 0.2e-9, 2 * PERIOD + 0.2e-9])
    assert list(loop.decisions(data, VDD, edges)) == [False, True, True]


def test_code_trace_parses_and_refuses_an_empty_log():
    text = ("noise\nnarix_codes 90026 count 3 invert 1 coarse 12 fine 7 locked 0 tracking 1\n"
            "narix_codes 110026 count 3 invert 1 coarse 12 fine 8 locked 1 tracking 1\n")
    trace = loop.code_trace(text)
    assert trace.shape == (2, 7)
    assert list(trace[-1][1:5]) == [3, 1, 12, 8]
    with pytest.raises(BenchError):
        loop.code_trace("narix_codes garbled count x\n")


def test_rest_fine_averages_the_updates_after_settling():
    # times in ps: updates at 90, 110, 130 and 150 ns
    text = "".join(f"narix_codes {at} count 3 invert 0 coarse 10 fine {fine} locked 0 tracking 1\n"
                   for at, fine in [(90000, 20), (110000, 9), (130000, 5), (150000, 6)])
    trace = loop.code_trace(text)
    assert loop.rest_fine(trace, 120e-9) == pytest.approx(5.5)
    assert loop.rest_fine(trace, 100e-9) == pytest.approx(20 / 3)
    assert loop.rest_fine(trace, 200e-9) == 6.0


def test_start_codes_keep_sixteen_lsb_inside_the_line():
    low = loop.start_codes(loop.Codes(2, 0, 5, 3))
    high = loop.start_codes(loop.Codes(2, 1, 5, 27))
    edge = loop.start_codes(loop.Codes(2, 0, 5, 15))
    assert (low.fine, high.fine, edge.fine) == (19, 11, 31)
    assert (low.invert, high.invert) == (0, 1)


def test_settled_cycle_is_after_the_last_cycle_outside():
    skews = np.array([80, 40, -20, 5, 30, 3, -2, 1]) * 1e-12
    assert loop.settled_cycle(skews, 10e-12) == 5
    assert loop.settled_cycle(skews[5:], 10e-12) == 0
    assert loop.settled_cycle(skews[:5], 1e-12) == 5


def settling(skews, window=35e-12):
    skews = np.asarray(skews, dtype=float)
    return loop.Settling(skews=skews, settled_at=loop.settled_cycle(skews, window), rest_fine=16, window=window)


def test_agreement_takes_the_larger_of_cycles_and_rms():
    skews = np.r_[np.linspace(160, 0, 16), np.zeros(16)] * 1e-12
    run = settling(skews)
    same = loop.agreement(run, run.skews, 160e-12)
    assert same.error == pytest.approx(0.0)
    # a model that rests 16 ps late over the last half: RMS 7.1% of a 160 ps step, same settling cycle
    late = loop.agreement(run, run.skews + np.r_[np.zeros(16), np.full(16, 16e-12)], 160e-12)
    assert late.rms == pytest.approx(100 * 16 * np.sqrt(0.5) / 160, rel=1e-6)
    assert late.cycles == 0 and late.error == late.rms
    # a model that settles in half the cycles: about 50%
    fast = loop.agreement(run, np.r_[np.linspace(160, 0, 8), np.zeros(24)] * 1e-12, 160e-12)
    assert fast.error > 40
    with pytest.raises(BenchError):
        loop.agreement(run, [np.nan] * 20, 160e-12)
    with pytest.raises(BenchError):
        loop.agreement(run, run.skews[:9], 160e-12)


def test_agreement_cycle_part_both_ways():
    # run inside the 35 ps window from cycle 20; model from 24 or from 16: 20% of the run's 20 either way
    run = settling(np.r_[np.full(20, 100.0), np.zeros(20)] * 1e-12)
    slower = loop.agreement(run, np.r_[np.full(24, 100.0), np.zeros(16)] * 1e-12, 1e-9)
    sooner = loop.agreement(run, np.r_[np.full(16, 100.0), np.zeros(24)] * 1e-12, 1e-9)
    assert (slower.model_settled, slower.run_settled) == (24, 20)
    assert (sooner.model_settled, sooner.run_settled) == (16, 20)
    assert slower.cycles == pytest.approx(20.0) and sooner.cycles == pytest.approx(20.0)


def test_agreement_counts_only_the_common_cycles():
    # The run stops at cycle 40, as the settling run stops at lock. The model follows it exactly and then leaves
    # the window at cycle 50, which the run never had the cycles to show.
    run_skews = np.r_[np.full(20, 100.0), np.zeros(20)] * 1e-12
    model_skews = np.r_[run_skews, np.zeros(10), [-50e-12], np.zeros(9)]
    longer = loop.agreement(settling(run_skews), model_skews, 1e-9)
    assert (longer.length, longer.model_settled, longer.run_settled, longer.error) == (40, 20, 20, 0.0)
    # the other order: a run longer than the model, with a late exit of its own past the model's end
    shorter = loop.agreement(settling(model_skews[:55]), run_skews, 1e-9)
    assert (shorter.length, shorter.model_settled, shorter.run_settled, shorter.error) == (40, 20, 20, 0.0)


def test_agreement_fails_when_the_run_is_outside_at_the_end_of_the_common_cycles():
    run = settling(np.r_[np.full(20, 100.0), np.zeros(20)] * 1e-12)
    with pytest.raises(BenchError):
        loop.agreement(run, np.full(15, 100e-12), 1e-9)


def test_steady_skew_takes_the_last_clk_div_period():
    skews = np.r_[80.0, 40.0, 10.0, 10.4, 9.8, 10.2, 9.6] * 1e-12
    assert loop.steady_skew(skews, "held") == pytest.approx(np.mean([10.4, 9.8, 10.2, 9.6]) * 1e-12)
    with pytest.raises(BenchError):
        loop.steady_skew(np.r_[80.0, 40.0, 30.0, 10.0, 9.0, 9.0, 9.0] * 1e-12, "held")
    with pytest.raises(BenchError):
        loop.steady_skew(np.full(4, 1e-12), "held")
    # three edges
    slow = np.r_[2381.0, 2381.0, -15.7, 7.2, 3.6, 3.6, 3.6] * 1e-12
    assert loop.steady_skew(slow, "held_stand_in", edges=3) == pytest.approx(3.6e-12)
    with pytest.raises(BenchError):
        loop.steady_skew(slow, "held_stand_in")


def test_settled_mean_averages_the_scattered_edges_after_start_up():
    # the stand-in at typical (loop bench, acfbd79 with the tables committed): start-up, then five scattered edges
    typical = np.r_[152.4, 2421.4, 2419.5, 2419.5, -1700.5, -1698.6, -9.2, -7.7, -6.1, -4.8, 2.0] * 1e-12
    skew, used = loop.settled_mean(typical, "held_stand_in")
    assert used == 5 and skew == pytest.approx(np.mean([-9.2, -7.7, -6.1, -4.8, 2.0]) * 1e-12)
    # the stand-in at slow: -15.7 lies 19 ps from the last edges and is left out
    slow = np.r_[2381.0, 2381.0, -15.7, 7.2, 3.6, 3.6, 3.6] * 1e-12
    skew, used = loop.settled_mean(slow, "held_stand_in")
    assert used == 4 and skew == pytest.approx(4.5e-12)
    # a drift of 20 ps an edge never settles, nor do too few edges
    with pytest.raises(BenchError, match="not settled"):
        loop.settled_mean(np.arange(8) * 20e-12, "held_stand_in")
    with pytest.raises(BenchError, match="not settled"):
        loop.settled_mean(np.r_[900.0, 500.0, 1.0, 2.0] * 1e-12, "held_stand_in")
    with pytest.raises(BenchError):
        loop.settled_mean(np.r_[1.0, 2.0] * 1e-12, "held_stand_in")
    with pytest.raises(BenchError):
        loop.settled_mean(np.r_[1.0, np.nan, 2.0, 3.0] * 1e-12, "held_stand_in")


def test_trim_moves_the_stand_in_onto_the_core():
    cell = loop.BehaviouralCell(t0=900e-12, tr=450e-12, edge=70e-12)
    # stand-in 3.8 ps late against the core: its cells start 3.8 ps sooner
    assert loop.trimmed(cell, -1.4e-12, 2.4e-12, Report()).t0 == pytest.approx(896.2e-12)
    # stand-in 5.3 ps early: 5.3 ps later
    assert loop.trimmed(cell, -2.2e-12, -7.5e-12, Report()).t0 == pytest.approx(905.3e-12)
    for core, stand_in in ((0.0, 30e-12), (30e-12, 0.0)):
        with pytest.raises(BenchError):
            loop.trimmed(cell, core, stand_in, Report())


def test_cell_delays_pair_each_trigger_with_its_done():
    time = np.arange(0, 20e-9, 1e-12)
    trigger = square(time, 1e-9, period=5e-9)
    done = square(time, 3.2e-9, period=5e-9, high=0.1)
    data = {"time": time, "trig": trigger, "done": done}
    delays = loop.cell_delays(data, VDD, "trig", "done", 0.0)
    assert np.allclose(delays, 2.2e-9, atol=2e-12)
    assert loop.cell_delays(data, VDD, "done", "trig", 0.0)[0] == pytest.approx(2.8e-9, abs=2e-12)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent_waves.txt", ["v(xcore.fe)"])


def test_nearest_codes_keep_count_and_move_the_fine_code():
    codes = np.arange(32)
    table = loop.tables.Tables.from_ring(1.06e-9, 0.493e-9, 110e-12 * codes, 9e-12 * codes, 0.936e-9)
    plan = loop.Plan(table, {"width": 0.44e-9, "tr": 0.493e-9}, {}, 9e-12)
    lock = plan.lock(0.936e-9)
    later = plan.nearest(0.936e-9 + 36e-12, lock)
    earlier = plan.nearest(0.936e-9 - 36e-12, lock)
    assert (later.count, later.invert, later.coarse) == (lock.count, lock.invert, lock.coarse)
    assert (earlier.count, earlier.invert, earlier.coarse) == (lock.count, lock.invert, lock.coarse)
    # 36 ps of extra fixed delay takes four fine LSB off, and 36 ps less adds four
    assert later.fine == lock.fine - 4
    assert earlier.fine == lock.fine + 4


def test_sample_zero_moves_fine_against_the_skew():
    r_fine = 8.7e-12 * np.arange(32)
    start = loop.Codes(3, 0, 9, 16)
    late = loop.sample_zero(r_fine, start, 65e-12)
    early = loop.sample_zero(r_fine, start, -30e-12)
    assert (late.count, late.invert, late.coarse, late.fine) == (3, 0, 9, 9)
    assert early.fine == 19
    assert loop.sample_zero(r_fine, start, 0.0).fine == 16


def test_sample_zero_fails_outside_the_window():
    r_fine = 8.7e-12 * np.arange(32)
    with pytest.raises(BenchError):
        loop.sample_zero(r_fine, loop.Codes(3, 0, 9, 16), 120e-12)
    with pytest.raises(BenchError):
        loop.sample_zero(r_fine, loop.Codes(3, 0, 9, 16), -120e-12)


def test_nearest_centred_keeps_the_error_and_moves_fine_to_the_middle():
    from narix import tables
    table = tables.Tables.from_ring(1.0e-9, 0.5e-9, 110e-12 * np.arange(32), 8.7e-12 * np.arange(32), 0.0)
    plan = loop.Plan(table, {}, {}, 8.7e-12)
    lock = tables.Lock(3, False, 10, 4, 1, 0.0)
    d_fix = PERIOD - tables.delay(table, 3, False, 10, 4, PERIOD)
    kept = plan.nearest(d_fix, lock)
    centred = plan.nearest(d_fix, lock, centred=True)
    assert (kept.coarse, kept.fine) == (10, 4)
    assert abs(centred.fine - loop.FINE_CENTRE) <= 7 and centred.coarse == 9
    assert abs(centred.error) <= abs(kept.error) + 8.7e-12 / 2


# SAMPLE START CODES

def block_figures(t_rep=400e-12):
    """Round block figures whose fixed delay is 570 ps plus t_rep (970 ps by default)."""
    ps, ns = 1e-12, 1e-9
    line = lambda step: {f"{side}_{code}": step * code for side in ("r", "f") for code in range(32)}
    return {
        "ccdc": {f"d_{count}": 1 * ns + 0.5 * ns * count for count in loop.CCDC_POINTS}
        | {"t0": 1 * ns, "tr": 0.5 * ns, "width": 0.2 * ns},
        "coarse_line": line(100 * ps),
        "fine_line": line(10 * ps),
        "rx_buffer": {"t_clk": 100 * ps, "t_clkb": 110 * ps, "t_clk_fall": 105 * ps},
        "edge_combiner": {"t_set": 200 * ps, "t_reset": 210 * ps, "t_set_inv": 220 * ps, "t_reset_inv": 230 * ps,
                          "t_bypass_rise": 300 * ps, "t_bypass_fall": 310 * ps, "t_bypass_inv_rise": 320 * ps,
                          "t_bypass_inv_fall": 330 * ps},
        "out_driver": {"t_drv": 100 * ps, "t_drv_fall": 105 * ps, "t_rep": t_rep, "t_rep_fall": t_rep},
        "select_bank": {"t_fine_rise": 100 * ps, "t_fine_fall": 110 * ps, "t_coarse_rise": 70 * ps,
                        "t_coarse_fall": 80 * ps},
        "bbpd": {"offset": 0.0, "offset_after_early": 0.0, "offset_after_late": 0.0, "late_at_early": 1,
                 "late_at_late": 0},
    }


def typical(tmp_path):
    return Corner("typ", VDD, 25.0, "3", tmp_path, tmp_path / "header.sp", tmp_path / "netlist.sp")


def committed(tmp_path, monkeypatch, figures=None, corner="typ", temp=25.0):
    path = tmp_path / f"model_{corner}.json"
    if figures is not None:
        model.save_params(path, model.params_from_figures(figures, temp, None, corner), "tests")
    monkeypatch.setattr(loop, "parameter_file", lambda name: path)
    return path


def test_sample_start_is_the_centred_model_lock_from_the_committed_file(tmp_path, monkeypatch):
    # A fixed delay of 970 ps leaves 2.03 ns for the lines at count 2 (2 ns), one period in all. The lock takes the
    # lowest coarse code (18, fine 23), and centring moves it to coarse 19, fine 13.
    committed(tmp_path, monkeypatch, block_figures())
    start = loop.sample_start(typical(tmp_path))
    assert (start.count, start.invert, start.coarse, start.fine) == (2, 0, 19, 13)

    # 40 ps more in the replica: 1.99 ns for the lines, coarse 18 and fine 19 are nearest the centre
    committed(tmp_path, monkeypatch, block_figures(t_rep=440e-12))
    start = loop.sample_start(typical(tmp_path))
    assert (start.count, start.invert, start.coarse, start.fine) == (2, 0, 18, 19)


def test_sample_start_from_every_committed_corner():
    for name, temp in (("typ", 25.0), ("slow", 125.0), ("fast", -40.0)):
        corner = Corner(name, VDD, temp, "1", FOLDER, FOLDER / "header.sp", FOLDER / "netlist.sp")
        start = loop.sample_start(corner)
        assert loop.FINE_WINDOW[0] <= start.fine <= loop.FINE_WINDOW[1], name
        assert start.count >= loop.GUARD_COUNT, name


def test_sample_start_fails_without_the_file(tmp_path, monkeypatch):
    committed(tmp_path, monkeypatch)
    with pytest.raises(BenchError, match="missing"):
        loop.sample_start(typical(tmp_path))


def test_sample_start_fails_on_a_garbled_file(tmp_path, monkeypatch):
    path = committed(tmp_path, monkeypatch)
    path.write_text('{"generated_by": "tests", "corner": "typ", "temp": 25.0, "figures": {"25": ')
    with pytest.raises(BenchError, match="cannot be used"):
        loop.sample_start(typical(tmp_path))

    # a figure the plan needs, but the model does not
    path = committed(tmp_path, monkeypatch, block_figures())
    document = json.loads(path.read_text())
    del document["figures"]["25"]["ccdc"]["t0"]
    path.write_text(json.dumps(document))
    with pytest.raises(BenchError, match="ccdc.t0"):
        loop.sample_start(typical(tmp_path))

    document["figures"]["25"]["select_bank"]["t_coarse_rise"] = "n/a"
    path.write_text(json.dumps(document))
    with pytest.raises(BenchError, match="t_coarse_rise"):
        loop.sample_start(typical(tmp_path))


def test_sample_start_fails_on_another_corner_or_temperature(tmp_path, monkeypatch):
    committed(tmp_path, monkeypatch, block_figures(), corner="slow", temp=125.0)
    with pytest.raises(BenchError, match="not typ at 25 C"):
        loop.sample_start(typical(tmp_path))
    committed(tmp_path, monkeypatch, block_figures(), temp=55.0)
    with pytest.raises(BenchError, match="not typ at 25 C"):
        loop.sample_start(typical(tmp_path))



def test_plan_takes_the_committed_figures(tmp_path, monkeypatch):
    committed(tmp_path, monkeypatch, block_figures())
    found = loop.plan(typical(tmp_path), loop.Report())
    assert found.lsb == pytest.approx(10e-12)
    assert found.table.d_fix == pytest.approx(970e-12)
    committed(tmp_path, monkeypatch).unlink()
    with pytest.raises(BenchError, match="missing"):
        loop.plan(typical(tmp_path), loop.Report())


def test_stale_figures_name_each_figure_off_by_more_than_a_hundredth_of_a_ps():
    fresh = block_figures()
    assert loop.stale_figures(block_figures(), fresh) == []
    moved = block_figures()
    moved["fine_line"]["r_5"] += 0.02e-12
    moved["out_driver"]["t_rep"] -= 0.005e-12
    moved["bbpd"]["late_at_early"] = 0
    expected = ["fine_line.r_5", "bbpd.late_at_early"]
    assert sorted(loop.stale_figures(moved, fresh)) == sorted(expected)
    assert sorted(loop.stale_figures(fresh, moved)) == sorted(expected)
    del moved["ccdc"]["t0"]
    assert "ccdc.t0" in loop.stale_figures(moved, fresh) and "ccdc.t0" in loop.stale_figures(fresh, moved)
    moved["edge_combiner"]["t_set"] = float("nan")
    assert "edge_combiner.t_set" in loop.stale_figures(moved, fresh)
    with pytest.raises(BenchError, match="no committed figure"):
        loop.stale_figures(fresh, fresh, wanted={})
    with pytest.raises(BenchError, match="no committed figure"):
        loop.stale_figures(fresh, fresh, wanted={"ccdc": []})


def test_blocks_bench_prints_the_count_of_stale_committed_figures(tmp_path, monkeypatch, capsys):
    from narix import blocks
    committed(tmp_path, monkeypatch, block_figures())
    blocks.committed_check(typical(tmp_path), block_figures())
    assert "params_stale_figures = 0" in capsys.readouterr().out
    moved = block_figures()
    moved["ccdc"]["d_2"] *= 1.01
    blocks.committed_check(typical(tmp_path), moved)
    out = capsys.readouterr().out
    assert "ccdc.d_2" in out and "params_stale_figures = 1" in out
    committed(tmp_path, monkeypatch).unlink()
    with pytest.raises(BenchError, match="missing"):
        blocks.committed_check(typical(tmp_path), moved)


def test_blocks_bench_takes_the_drift_tables_from_the_committed_file(tmp_path, monkeypatch):
    from narix import blocks
    path = tmp_path / "model_typ.json"
    monkeypatch.setattr(blocks, "parameter_file", lambda name: path)
    with pytest.raises(BenchError, match="cannot be used"):
        blocks.committed_drift(typical(tmp_path))
    warm, cold = block_figures(), block_figures()
    warm["ccdc"]["tr"], cold["ccdc"]["tr"] = 0.52e-9, 0.48e-9
    model.save_params(path, model.params_from_figures(block_figures(), 25.0, {55.0: warm, -5.0: cold}, "typ"), "tests")
    drift = blocks.committed_drift(typical(tmp_path))
    assert sorted(drift) == [-5.0, 55.0]
    assert drift[55.0]["ccdc"]["tr"] == 0.52e-9 and drift[-5.0]["ccdc"]["tr"] == 0.48e-9
    model.save_params(path, model.params_from_figures(block_figures(), 25.0, {55.0: warm}, "typ"), "tests")
    with pytest.raises(BenchError, match="drift tables"):
        blocks.committed_drift(typical(tmp_path))
    path.write_text("{not json")
    with pytest.raises(BenchError, match="cannot be used"):
        blocks.committed_drift(typical(tmp_path))


def test_lock_stays_at_the_lowest_count_that_fits():
    from narix import tables
    codes = np.arange(32)
    table = tables.Tables.from_ring(1.06e-9, 0.493e-9, 110e-12 * codes, 9e-12 * codes, 0.0)
    plan = loop.Plan(table, {"width": 0.44e-9, "tr": 0.493e-9}, {}, 9e-12)
    d_fix = PERIOD - tables.delay(table, loop.GUARD_COUNT, False, 20, 8, PERIOD)
    locks = [plan.lock(d_fix + shift) for shift in (-4e-12, -2e-12, 0.0, 2e-12, 4e-12)]
    assert {(lock.count, lock.invert) for lock in locks} == {(loop.GUARD_COUNT, False)}
    assert all(abs(lock.error) <= tables.largest_fine_step(table) / 2 for lock in locks)


def test_lock_moves_up_to_the_first_count_that_reaches():
    from narix import tables
    codes = np.arange(32)
    # lines shorter than a count step, so that counts 2 and 3 cannot reach the period either way
    table = tables.Tables.from_ring(1.06e-9, 0.493e-9, 10e-12 * codes, 5e-12 * codes, 0.0)
    plan = loop.Plan(table, {"width": 0.44e-9, "tr": 0.493e-9}, {}, 9e-12)
    d_fix = PERIOD - tables.delay(table, 4, False, 15, 8, PERIOD)
    lock = plan.lock(d_fix)
    assert (lock.count, lock.invert) == (4, False)
    assert abs(lock.error) <= tables.largest_fine_step(table) / 2
