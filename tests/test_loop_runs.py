import numpy as np
import pytest

from narix import loop_runs, measure
from narix.loop_bench import BenchError

PERIOD = loop_runs.PERIOD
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
    _, skews = loop_runs.edge_skews(late, VDD, 2e-9, 18 * PERIOD)
    assert np.allclose(skews, 23e-12, atol=0.2e-12)
    _, skews = loop_runs.edge_skews(early, VDD, 2e-9, 18 * PERIOD)
    assert np.allclose(skews, -23e-12, atol=0.2e-12)


def test_counted_finds_ring_cycles_per_activation():
    time = np.arange(0, 20e-9, 1e-12)
    trigger = square(time, 1e-9, period=10e-9)
    ring = square(time, 1.3e-9, period=0.5e-9)
    sample = square(time, 1.7e-9, period=0.5e-9)
    done_times = [3.35e-9, 13.35e-9]
    done = sum(np.where((time >= at) & (time < at + 0.3e-9), VDD, 0.0) for at in done_times)
    data = {"time": time, "trig": trigger, "ring": ring, "sample": sample, "done": done}
    # ring edges at 1.3, 1.8, 2.3 and 2.8 ns come before the sample edge at 3.2 ns that raised done at 3.35 ns,
    # and the ring edge at 3.3 ns, before done crosses, is not counted
    assert loop_runs.counted(data, VDD, "trig", "ring", "sample", "done", 0, 20e-9) == [4, 4]
    assert loop_runs.counted(data, VDD, "trig", "ring", "sample", "done", 5e-9, 20e-9) == [4]
    with pytest.raises(BenchError):
        loop_runs.counted(data | {"sample": np.zeros_like(time)}, VDD, "trig", "ring", "sample", "done", 0, 20e-9)


def test_decisions_read_the_retimed_level():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    late = np.where(time > 1.5 * PERIOD, VDD, 0.0)
    data = {"time": time, "v(ctl_pd_late)": late}
    edges = np.array([0.2e-9, PERIOD + 0.2e-9, 2 * PERIOD + 0.2e-9])
    assert list(loop_runs.decisions(data, VDD, edges)) == [False, True, True]


def test_code_trace_parses_and_refuses_an_empty_log():
    text = ("noise\nnarix_codes 90026 count 3 invert 1 coarse 12 fine 7 locked 0 tracking 1\n"
            "narix_codes 110026 count 3 invert 1 coarse 12 fine 8 locked 1 tracking 1\n")
    trace = loop_runs.code_trace(text)
    assert trace.shape == (2, 7)
    assert list(trace[-1][1:5]) == [3, 1, 12, 8]
    with pytest.raises(BenchError):
        loop_runs.code_trace("narix_codes garbled count x\n")


def test_start_codes_keep_sixteen_lsb_inside_the_line():
    low = loop_runs.start_codes(loop_runs.tables.Lock(2, False, 5, 3, 1, 0.0))
    high = loop_runs.start_codes(loop_runs.tables.Lock(2, True, 5, 27, 1, 0.0))
    assert (low.fine, high.fine) == (19, 11)
    assert (low.invert, high.invert) == (0, 1)


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent_waves.txt", ["v(xcore.fe)"])
