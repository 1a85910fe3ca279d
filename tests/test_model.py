import json
import math

import numpy as np
import pytest

from narix import blocks, model
from narix.model import FALL, RISE, Codes, Loop, ModelError, loop_delay, params_from_figures
from narix.params import FOLDER

PS = 1e-12
NS = 1e-9


def figures(scale=1.0, offset=0.0, late_at_early=1, late_at_late=0, after_early=None, after_late=None):
    """Block figures with round numbers; every rising and falling path differs so a swap shows."""
    lines = lambda step, rise0, fall0: ({f"r_{code}": scale * (rise0 + step * code) for code in range(32)}
                                        | {f"f_{code}": scale * (fall0 + step * code) for code in range(32)})
    return {
        "ccdc": {f"d_{count}": scale * (1 * NS + 0.5 * NS * count) for count in model.CCDC_POINTS}
        | {"tr": scale * 0.5 * NS, "width": 0.2 * NS},
        "coarse_line": lines(100 * PS, 50 * PS, 60 * PS),
        "fine_line": lines(4 * PS, 20 * PS, 23 * PS),
        "rx_buffer": {"t_clk": 100 * PS, "t_clkb": 140 * PS, "t_clk_fall": 110 * PS},
        "edge_combiner": {"t_set": 200 * PS, "t_reset": 210 * PS, "t_set_inv": 220 * PS, "t_reset_inv": 230 * PS,
                          "t_bypass_rise": 300 * PS, "t_bypass_fall": 310 * PS, "t_bypass_inv_rise": 320 * PS,
                          "t_bypass_inv_fall": 330 * PS},
        "out_driver": {"t_drv": 100 * PS, "t_drv_fall": 105 * PS, "t_rep": 500 * PS, "t_rep_fall": 490 * PS},
        "select_bank": {"t_fine_rise": 600 * PS, "t_fine_fall": 610 * PS, "t_coarse_rise": 440 * PS,
                        "t_coarse_fall": 450 * PS},
        "bbpd": {"offset": offset, "late_at_early": late_at_early, "late_at_late": late_at_late,
                 "offset_after_early": offset if after_early is None else after_early,
                 "offset_after_late": offset if after_late is None else after_late},
    }


def run(params, frequency, codes, cycles=8, phase=0.0):
    loop = Loop(params, frequency, phase=phase, jitter=False)
    answers = [loop.clock(codes) for _ in range(cycles)]
    return loop, answers


# DELAY AND SKEW

def test_rising_path_adds_every_stage():
    params = params_from_figures(figures(), 25)
    expected = 100 * PS + 2 * NS + 200 * PS + 1040 * PS + 350 * PS + 40 * PS + 600 * PS
    assert loop_delay(params, Codes(2, 0, 0, 3, 5), 5 * NS) == pytest.approx(expected, abs=1e-15)


def test_invert_takes_the_falling_input_edge_and_cell_b():
    params = params_from_figures(figures(), 25)
    expected = 2.5 * NS + 140 * PS + 2 * NS + 220 * PS + 1040 * PS + 350 * PS + 40 * PS + 600 * PS
    assert loop_delay(params, Codes(2, 1, 0, 3, 5), 5 * NS) == pytest.approx(expected, abs=1e-15)


def test_falling_fb_edge_uses_the_falling_tables():
    delays = params_from_figures(figures(), 25).at()
    falling = model.edge_delay(delays, Codes(2, 0, 0, 3, 5), FALL)
    assert falling == pytest.approx(140 * PS + 2 * NS + 210 * PS + 1060 * PS + 360 * PS + 43 * PS + 595 * PS, abs=1e-15)


def test_bypass_leaves_out_the_cells():
    params = params_from_figures(figures(), 25)
    assert loop_delay(params, Codes(0, 0, 1, 0, 0), 2.5 * NS) == pytest.approx(
        100 * PS + 300 * PS + 1040 * PS + 70 * PS + 600 * PS, abs=1e-15)
    assert loop_delay(params, Codes(0, 1, 1, 0, 0), 2.5 * NS) == pytest.approx(
        1.25 * NS + 110 * PS + 320 * PS + 1040 * PS + 70 * PS + 600 * PS, abs=1e-15)


@pytest.mark.parametrize("error, late", [(-30 * PS, True), (30 * PS, False)])
def test_skew_and_pd_sign(error, late):
    params = params_from_figures(figures(), 25)
    codes = Codes(2, 0, 0, 3, 5)
    period = loop_delay(params, codes, 1.0) - error
    loop, answers = run(params, 1 / period, codes)
    skews = [skew for _, skew in loop.rising[4:]]
    assert skews == pytest.approx([error] * len(skews), abs=1e-15)
    assert [answer[0] for answer in answers[2:]] == [late] * (len(answers) - 2)


def test_pd_offset_moves_the_flip():
    codes = Codes(2, 0, 0, 3, 5)
    params = params_from_figures(figures(offset=40 * PS), 25)
    period = loop_delay(params, codes, 1.0) - 30 * PS
    assert run(params, 1 / period, codes)[1][-1][0] is True
    period = loop_delay(params, codes, 1.0) - 50 * PS
    params = params_from_figures(figures(offset=-40 * PS), 25)
    assert run(params, 1 / period, codes)[1][-1][0] is False


def test_pd_levels_follow_the_bbpd_bench():
    codes = Codes(2, 0, 0, 3, 5)
    period = loop_delay(params_from_figures(figures(), 25), codes, 1.0) - 30 * PS
    normal = params_from_figures(figures(offset=40 * PS), 25)
    inverted = params_from_figures(figures(offset=40 * PS, late_at_early=0, late_at_late=1), 25)
    stuck = params_from_figures(figures(offset=40 * PS, late_at_early=0, late_at_late=0), 25)
    assert run(normal, 1 / period, codes)[1][-1][0] is True
    assert run(inverted, 1 / period, codes)[1][-1][0] is False
    assert run(stuck, 1 / period, codes)[1][-1][0] is False
    broken = figures()
    broken["bbpd"]["late_at_late"] = 0.5
    with pytest.raises(ModelError, match="late_at_late"):
        params_from_figures(broken, 25)


def held_decisions(params, fines, cycles=6):
    """Last pd_late of each fine code held in turn; fine 5 is 30 ps early and each code adds 4 ps."""
    period = loop_delay(params, Codes(2, 0, 0, 3, 5), 1.0) + 30 * PS
    loop = Loop(params, 1 / period, jitter=False)
    return [[loop.clock(Codes(2, 0, 0, 3, fine))[0] for _ in range(cycles)][-1] for fine in fines]


@pytest.mark.parametrize("fines, expected", [
    ((5, 13, 15), [True, True, False]),      # -30 ps, then +2 ps inside the band, then +10 ps past +8 ps
    ((20, 12, 10), [False, False, True]),    # +30 ps, then -2 ps inside the band, then -10 ps past -6 ps
])
def test_pd_band_keeps_the_last_decision(fines, expected):
    params = params_from_figures(figures(offset=1 * PS, after_early=-6 * PS, after_late=8 * PS), 25)
    assert held_decisions(params, fines) == expected


def test_pd_band_follows_the_levels_of_an_inverted_detector():
    # decisions of pd_late low now come from early fb, so the flip after them is the upper one
    params = params_from_figures(figures(offset=1 * PS, late_at_early=0, late_at_late=1,
                                         after_early=8 * PS, after_late=-6 * PS), 25)
    assert held_decisions(params, (5, 13, 15)) == [False, False, True]
    assert held_decisions(params, (20, 12, 10)) == [True, True, False]


def test_phase_shifts_the_fixed_delay():
    params = params_from_figures(figures(), 25)
    loop, _ = run(params, 200e6, Codes(2, 0, 0, 3, 5), phase=0.25)
    reference, _ = run(params, 200e6, Codes(2, 0, 0, 3, 5))
    assert loop.rising[-1][0] - reference.rising[-1][0] == pytest.approx(1.25 * NS, abs=1e-15)


def test_with_fixed_delay_keeps_rise_and_fall_apart():
    params = params_from_figures(figures(), 25)
    moved = params.with_fixed_delay(1.5 * NS)
    assert moved.at().fixed[0, RISE, 0] == pytest.approx(1.5 * NS)
    assert (moved.at().fixed - params.at().fixed) == pytest.approx(np.full((2, 2, 2), 1.5 * NS - 1940 * PS))


# OVERRUN

@pytest.mark.parametrize("count, expected", [(7, False), (8, True)])
def test_overrun_starts_where_delay_and_recovery_pass_the_period(count, expected):
    # recovery 0.2 + 0.125 ns, so count 7 needs 4.825 ns and count 8 needs 5.325 ns of a 5 ns period
    params = params_from_figures(figures(), 25)
    _, answers = run(params, 200e6, Codes(count, 0, 0, 0, 0), cycles=6)
    assert [answer[1] for answer in answers[2:]] == [expected] * 4


def test_overrun_cell_misses_alternate_triggers():
    params = params_from_figures(figures(), 25)
    loop, _ = run(params, 200e6, Codes(8, 0, 0, 0, 0), cycles=8)
    launches = np.array([time for time, _ in loop.rising]) - loop_delay(params, Codes(8, 0, 0, 0, 0), 5 * NS)
    assert np.diff(launches) == pytest.approx(np.full(len(launches) - 1, 10 * NS), abs=1e-15)


# LATENCIES

def launches(loop, params, codes):
    delay = loop_delay(params, codes, loop.period)
    times = np.array([time for time, _ in loop.rising]) - delay
    return sorted(round(time / loop.period) for time in times if abs(time / loop.period - round(time / loop.period)) < 1e-6)


def test_count_reaches_the_cells_two_periods_after_the_edge():
    params = params_from_figures(figures(), 25)
    loop = Loop(params, 200e6, jitter=False)
    old, new = Codes(2, 0, 0, 3, 5), Codes(3, 0, 0, 3, 5)
    for codes in (old, old, new, new, new):
        loop.clock(codes)
    assert max(launches(loop, params, old)) == 9
    assert min(launches(loop, params, new)) == 10


@pytest.mark.parametrize("frequency, held, second, third, last_old, first_new", [
    # count 4, combiner edges 3 ns after each launch: 40.5 ns lies before the word reaches the bank at 41 ns
    (200e6, Codes(4, 0, 0, 3, 5), 45.5 * NS, 48 * NS, 8, 9),
    # bypass, combiner edges on the launches every 1.25 ns, word at the bank at 21 ns
    (400e6, Codes(0, 0, 1, 3, 5), 22.5 * NS, 23.75 * NS, 9, 10),
])
def test_selects_load_at_the_third_combiner_edge_after_the_word(frequency, held, second, third, last_old, first_new):
    params = params_from_figures(figures(), 25)
    loop = Loop(params, frequency, jitter=False)
    old, new = held, held._replace(coarse=4)
    for codes in (old, old, new, new, new):
        loop.clock(codes)
    assert loop.selects_at(second) == old
    assert loop.selects_at(third) == new
    assert max(launches(loop, params, old)) == last_old
    assert min(launches(loop, params, new)) == first_new


def test_preset_holds_until_the_first_load():
    # the first word reaches the bank at 1 ns and loads at the edge of the launch at 5 ns
    params = params_from_figures(figures(), 25)
    preset, first = Codes(4, 0, 0, 6, 5), Codes(4, 0, 0, 3, 5)
    loop = Loop(params, 200e6, jitter=False, preset=preset)
    for _ in range(3):
        loop.clock(first)
    assert loop.selects_at(5.5 * NS) == preset
    assert loop.selects_at(8 * NS) == first
    assert launches(loop, params, preset) == [0]
    assert min(launches(loop, params, first)) == 1


def test_first_word_after_a_wake_waits_for_its_own_load():
    # the word of the wake at 60 ns reaches the bank at 61 ns and loads at the edge of the launch at 65 ns
    params = params_from_figures(figures(), 25)
    old, new = Codes(4, 0, 0, 3, 5), Codes(4, 0, 0, 4, 5)
    loop = Loop(params, 200e6, jitter=False)
    for _ in range(3):
        loop.clock(old)
    loop.stop()
    for _ in range(3):
        loop.clock(new)
    assert loop.selects_at(65.5 * NS) == old
    assert loop.selects_at(68 * NS) == new
    assert max(launches(loop, params, old)) == 12
    assert min(launches(loop, params, new)) == 13


def coarse_in_force(count, times, cycles=8):
    """Coarse code at the bank at each time (ns), at 200 MHz with the coarse code one up at every clk_div edge."""
    loop = Loop(params_from_figures(figures(), 25), 200e6, jitter=False)
    for cycle in range(cycles):
        loop.clock(Codes(count, 0, 0, 3 + cycle, 5))
    return [loop.selects_at(time * NS).coarse for time in times]


def test_word_at_the_bank_takes_the_load_of_the_one_before():
    # Each cell takes one trigger in three at count 21. The word of 40 ns loads at 66.5 ns, when the
    # word of 60 ns is already at the bank, so that one is taken and the word of 40 ns never acts.
    assert coarse_in_force(21, (36.4, 36.5, 66.4, 66.5, 81.4, 81.5, 96.5)) == [3, 4, 4, 6, 6, 7, 7]


def test_two_toggles_between_two_edges_cancel():
    # At count 63 each cell takes one trigger in seven; the words of 20 and 40 ns reach the bank
    # before the edge at 42.5 ns and load nothing, and the word of 60 ns loads at 112.5 ns with the
    # word of 100 ns in its place.
    assert coarse_in_force(63, (42.5, 80, 112.4, 112.5)) == [3, 3, 3, 8]


@pytest.mark.parametrize("delay", [-0.2 * NS, None, math.nan, "1 ns"])
def test_garbled_word_delay_fails(delay):
    with pytest.raises(ModelError, match="word_delay"):
        Loop(params_from_figures(figures(), 25), 200e6, word_delay=delay)


def test_decision_belongs_to_the_fe_edge_before_the_next_clk_div_edge():
    # An edge launched 3 periods after the change reaches fb by the sample one period before the
    # next clk_div edge, and one launched 2 periods after it is the first with the new count.
    params = params_from_figures(figures(), 25)
    early, late = Codes(2, 0, 0, 3, 5), Codes(2, 0, 0, 6, 5)
    period = loop_delay(params, early, 1.0) + 30 * PS
    loop = Loop(params, 1 / period, jitter=False)
    answers = [loop.clock(codes)[0] for codes in (late, late, early, early)]
    assert answers == [False, False, True, True]


# DRIFT

def test_drift_interpolates_between_temperatures():
    params = params_from_figures(figures(), 25, drift={55: figures(scale=1.1)})
    codes = Codes(4, 0, 0, 10, 10)
    cold, middle, hot = (loop_delay(params, codes, 5 * NS, temp) for temp in (25, 40, 55))
    assert hot > middle > cold
    assert middle == pytest.approx((cold + hot) / 2)
    with pytest.raises(ModelError):
        params.at(56)


def test_committed_tables_slow_down_when_hot():
    paths = sorted(FOLDER.glob("model_*.json"))
    assert [path.stem for path in paths] == ["model_fast", "model_slow", "model_typ"]
    for path in paths:
        document = json.loads(path.read_text())
        assert list(document)[0] == "generated_by", path.name
        assert document["generated_by"].startswith("narix/params.py "), path.name
        assert document["generated_by"].endswith("generated, do not edit"), path.name
        params = model.load_params(path)
        codes = Codes(3, 0, 0, 8, 8)
        temps = [table.temp for table in params.tables]
        delays = [loop_delay(params, codes, 5 * NS, temp) for temp in temps]
        assert len(temps) >= 2, path.name
        assert delays == sorted(delays), path.name


# FIGURES

@pytest.mark.parametrize("bench, name, value", [
    ("ccdc", "d_16", None),
    ("coarse_line", "f_31", None),
    ("edge_combiner", "t_set_inv", "n/a"),
    ("out_driver", "t_drv_fall", math.nan),
    ("bbpd", "offset", None),
    ("bbpd", "late_at_early", None),
    ("bbpd", "offset_after_early", None),
    ("bbpd", "offset_after_late", "n/a"),
])
def test_missing_or_garbled_figure_fails(bench, name, value):
    broken = figures()
    if value is None:
        del broken[bench][name]
    else:
        broken[bench][name] = value
    with pytest.raises(ModelError, match=name):
        params_from_figures(broken, 25)


def test_falling_table_fails():
    broken = figures()
    broken["fine_line"]["r_7"] = 0.0
    with pytest.raises(ModelError):
        params_from_figures(broken, 25)


def test_params_round_trip_through_json(tmp_path):
    path = tmp_path / "model_test.json"
    saved = params_from_figures(figures(), 25, {55: figures(scale=1.1)}, "test").with_fixed_delay(1 * NS)
    model.save_params(path, saved, "tests")
    params = model.load_params(path)
    assert params.corner == "test"
    assert [table.temp for table in params.tables] == [25, 55]
    assert loop_delay(params, Codes(2, 0, 0, 3, 5), 5 * NS, 40) == pytest.approx(
        loop_delay(saved, Codes(2, 0, 0, 3, 5), 5 * NS, 40))
    document = json.loads(path.read_text())
    del document["figures"]["25"]["rx_buffer"]
    path.write_text(json.dumps(document))
    with pytest.raises(ModelError):
        model.load_params(path)


# JITTER

def test_ring_jitter_grows_with_the_square_root_of_the_count():
    params = params_from_figures(figures(), 25)
    spread = {}
    for count in (2, 8):
        loop = Loop(params, 50e6, seed=3)
        for _ in range(400):
            loop.clock(Codes(count, 0, 0, 0, 0))
        spread[count] = np.std([skew for _, skew in loop.rising[4:]])
    assert params.jitter_per_cycle == pytest.approx(3.6 * PS * math.sqrt(0.5 / 3))
    assert spread[8] / spread[2] == pytest.approx(2.0, rel=0.15)


# MODEL TRACE AGAINST THE SETTLING RUN

def test_tracked_skews_start_after_the_fe_edge_of_the_clk_div_edge():
    period = 5 * NS
    # fb edges near fe edges 8 to 11, with skews of both signs; tracking begins at the clk_div edge on fe edge 8
    edges = [(8 * period + 20 * PS, 20 * PS), (9 * period - 30 * PS, -30 * PS), (10 * period + 5 * PS, 5 * PS),
             (11 * period - 2 * PS, -2 * PS)]
    assert list(blocks.tracked_skews(edges, 8 * period, period) / PS) == pytest.approx([-30, 5, -2])
    # an edge at fe 8 that came early is left out too, though its own time lies before t_from
    edges[0] = (8 * period - 20 * PS, -20 * PS)
    assert list(blocks.tracked_skews(edges, 8 * period, period) / PS) == pytest.approx([-30, 5, -2])
    assert blocks.tracked_skews([], 8 * period, period).size == 0


def test_tracked_skews_of_the_loop_begin_with_the_next_fe_edge():
    params = params_from_figures(figures(), 25.0)
    codes = Codes(3, 0, 0, 4, 10)
    frequency = 200e6
    period = 1 / frequency
    # a fixed delay that puts fb 30 ps late, so each fb edge lands after its fe edge
    params = params.with_fixed_delay(params.at().fixed[0, 0, 0] + 30 * PS - loop_delay(params, codes, period) % period)
    loop, _ = run(params, frequency, codes, cycles=6)
    t_from = 2 * model.DIVIDE * period
    kept = blocks.tracked_skews(loop.rising, t_from, period)
    first = [time for time, skew in loop.rising if time - skew > t_from + period / 2][0]
    assert first - 30 * PS == pytest.approx(t_from + period)
    assert kept[0] == pytest.approx(30 * PS)
    assert kept.size == sum(1 for time, skew in loop.rising if time > t_from + period / 2)
