from pathlib import Path

import numpy as np
import pytest

from narix.core_bench import full_edges, main, overrun_figures, runt_pulses, standby_figures, window_reads
from narix.measure import MeasureError

NS = 1e-9
STEP = 5e-12
VDD = 1.2


def levels(t, corners):
    """0/VDD wave through (time, level) corners, 50 ps edges."""
    times, values = [0.0], [corners[0][1]]
    for time, level in corners[1:]:
        times += [time - 25e-12, time + 25e-12]
        values += [values[-1], level]
    return np.interp(t, times, values) * VDD


def clock(t, period, delay=0.0):
    edges = np.arange(delay, t[-1], period / 2)
    return levels(t, [(0.0, 0)] + [(edge, (index + 1) % 2) for index, edge in enumerate(edges)])


def write_waves(path, t, columns):
    """The waves as wrdata writes them, with the deck and log of a run that stops at the last time."""
    with open(path, "w") as out:
        out.write(" time " + " ".join(columns) + "\n")
        for row in zip(t, *columns.values()):
            out.write("".join(f"{value: .10e} " for value in row) + "\n")
    folder = Path(path).parent
    (folder / "run.sp").write_text(f"* run\n.control\ntran 1p {t[-1]:.10e} 0 5p\nwrdata {Path(path).name} v(a)\n.endc\n")
    (folder / "run.log").write_text(f"No. of Data Rows : {len(t)}\n")
    return t[-1]


# OVERRUN WINDOW

@pytest.fixture
def windows():
    """clk_div at 16 ns (falls at 8, 24, 40 ...), flag a high from 30 to 34 and 38 to 42 ns."""
    t = np.arange(0, 120 * NS, STEP)
    clk_div = clock(t, 16 * NS)
    flag_a = levels(t, [(0, 0), (30 * NS, 1), (34 * NS, 0), (38 * NS, 1), (42 * NS, 0)])
    flag_b = np.zeros_like(t)
    return t, clk_div, flag_a, flag_b


def test_window_right_port(windows):
    t, clk_div, flag_a, flag_b = windows
    # windows 24-40 and 40-56 hold the flags; their reads are at 48 and 64 ns
    port = levels(t, [(0, 0), (40 * NS, 1), (72 * NS, 0)])
    missed, false, high, low = window_reads(t, clk_div, port, [flag_a, flag_b], VDD, 0.6 * NS)
    assert (missed, false) == (0, 0)
    assert high == 2
    assert low == 4   # windows 8-24, 56-72, 72-88 and 88-104, read at 32, 80, 96 and 112 ns


def test_window_port_that_follows_the_flag(windows):
    t, clk_div, flag_a, flag_b = windows
    # a port that is the flag itself reads 1 at 32 ns, a window early, and 0 at 48 and 64 ns
    missed, false, high, _ = window_reads(t, clk_div, flag_a, [flag_a, flag_b], VDD, 0.6 * NS)
    assert missed == high == 2
    assert false == 1


def test_window_inverted_port(windows):
    t, clk_div, flag_a, flag_b = windows
    port = VDD - levels(t, [(0, 0), (40 * NS, 1), (72 * NS, 0)])
    missed, false, high, low = window_reads(t, clk_div, port, [flag_a, flag_b], VDD, 0.6 * NS)
    assert (missed, false) == (high, low) == (2, 4)


def test_window_flag_b_counts(windows):
    t, clk_div, flag_a, _ = windows
    port = levels(t, [(0, 0), (40 * NS, 1), (72 * NS, 0)])
    missed, _, high, _ = window_reads(t, clk_div, port, [np.zeros_like(t), flag_a], VDD, 0.6 * NS)
    assert (missed, high) == (0, 2)


def test_window_edge_touching_flag_is_not_judged():
    t = np.arange(0, 90 * NS, STEP)
    clk_div = clock(t, 16 * NS)
    # high from 23.8 ns to 24.3 ns, across the fall at 24 ns: neither window must report it
    flag = levels(t, [(0, 0), (23.8 * NS, 1), (24.3 * NS, 0)])
    missed, false, high, low = window_reads(t, clk_div, np.zeros_like(t), [flag], VDD, 0.6 * NS)
    assert (missed, false, high) == (0, 0, 0)
    assert low == 2   # 40-56 and 56-72 only


def test_window_bad_input(windows):
    t, clk_div, flag_a, _ = windows
    with pytest.raises(MeasureError):
        window_reads(t, clk_div, flag_a, [], VDD, 0.6 * NS)
    with pytest.raises(MeasureError):
        window_reads(t, clk_div, flag_a, [flag_a[:-1]], VDD, 0.6 * NS)
    with pytest.raises(MeasureError):
        window_reads(t, clk_div, flag_a, [flag_a], VDD, 0.0)


def test_overrun_figures_from_file(tmp_path, windows):
    t, clk_div, flag_a, flag_b = windows
    port = levels(t, [(0, 0), (40 * NS, 1), (72 * NS, 0)])
    path = tmp_path / "overrun_waves.txt"
    stop = write_waves(path, t, {"v(clk_div)": clk_div, "v(overrun)": port, "v(overrun_a)": flag_a,
                                 "v(overrun_b)": flag_b})
    assert overrun_figures(path, stop) == {"overrun_missed_edges": 0, "overrun_false_edges": 0,
                                     "overrun_windows_high": 2, "overrun_windows_low": 4}


def test_overrun_figures_need_both_cases(tmp_path, windows):
    t, clk_div, _, flag_b = windows
    path = tmp_path / "overrun_waves.txt"
    stop = write_waves(path, t, {"v(clk_div)": clk_div, "v(overrun)": flag_b, "v(overrun_a)": flag_b,
                                 "v(overrun_b)": flag_b})
    with pytest.raises(MeasureError, match="0 windows with an overrun"):
        overrun_figures(path, stop)


def test_overrun_missing_or_garbled(tmp_path, capsys):
    assert main(["overrun", str(tmp_path)]) == 1
    path = tmp_path / "overrun_waves.txt"
    path.write_text(" time v(clk_div) v(overrun)\n 0 0 0\n 1e-9 nan 0\n")
    assert main(["overrun", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def overrun_run(folder, windows):
    t, clk_div, flag_a, flag_b = windows
    port = levels(t, [(0, 0), (40 * NS, 1), (72 * NS, 0)])
    write_waves(folder / "overrun_waves.txt", t, {"v(clk_div)": clk_div, "v(overrun)": port, "v(overrun_a)": flag_a,
                                                  "v(overrun_b)": flag_b})
    return (folder / "overrun_waves.txt").read_text()


def test_overrun_run_reads_whole(tmp_path, windows, capsys):
    overrun_run(tmp_path, windows)
    assert main(["overrun", str(tmp_path)]) == 0
    assert "overrun_windows_low = 4" in capsys.readouterr().out


@pytest.mark.parametrize("cut", ["row", "mantissa", "exponent", "newline"])
def test_overrun_run_cut_short_fails(tmp_path, windows, capsys, cut):
    text = overrun_run(tmp_path, windows)
    rows = text.splitlines(keepends=True)
    if cut == "row":
        # 90 ns of the 120 still hold two windows of each kind, so only the end of the run tells
        text = "".join(rows[:18001])
    elif cut == "mantissa":
        text = text[:-10]
    elif cut == "exponent":
        text = text[:-6]
    else:
        text = text[:-1]
    (tmp_path / "overrun_waves.txt").write_text(text)
    assert main(["overrun", str(tmp_path)]) == 1
    assert "cut" in capsys.readouterr().err
    if cut == "row":
        # read as a run that stopped there, the same rows give figures
        assert overrun_figures(tmp_path / "overrun_waves.txt", 90 * NS - STEP)["overrun_windows_low"] == 2


def test_overrun_run_needs_its_deck_and_log(tmp_path, windows, capsys):
    overrun_run(tmp_path, windows)
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    assert main(["overrun", str(tmp_path)]) == 1
    assert "did not finish" in capsys.readouterr().err
    (tmp_path / "run.sp").unlink()
    assert main(["overrun", str(tmp_path)]) == 1
    assert "run.sp" in capsys.readouterr().err


# RUNT PULSES

def test_runts_by_width():
    t = np.arange(0, 40 * NS, STEP)
    # 2.5 ns pulses with one 1.0 ns high pulse and one 2.0 ns low pulse
    corners = [(0, 0), (1 * NS, 1), (3.5 * NS, 0), (6 * NS, 1), (8.5 * NS, 0),
               (11 * NS, 1), (12 * NS, 0), (14 * NS, 1), (16.5 * NS, 0), (21 * NS, 1), (23.5 * NS, 0)]
    wave = levels(t, corners)
    assert runt_pulses(t, wave, VDD, 1.5 * NS) == 1
    assert runt_pulses(t, wave, VDD, 2.2 * NS) == 2
    assert runt_pulses(t, wave, VDD, 0.75 * NS) == 0
    assert runt_pulses(t, wave, VDD, 1.5 * NS, t_from=12.5 * NS) == 0


def test_runts_partial_swing():
    t = np.arange(0, 20 * NS, STEP)
    wave = levels(t, [(0, 0), (2 * NS, 1), (6 * NS, 0)])
    # a low-side bump to 0.6 of the swing and a high-side dip to 0.4, both turning back
    bump = 0.6 * VDD * np.clip(1 - np.abs(t - 10 * NS) / (0.3 * NS), 0, None)
    dip = 0.6 * VDD * np.clip(1 - np.abs(t - 4 * NS) / (0.3 * NS), 0, None)
    wave = wave + bump - dip
    edges, glitches = full_edges(t, wave, VDD)
    assert np.allclose(glitches, [4.15 * NS, 10.15 * NS], atol=0.05 * NS)
    assert np.allclose(edges, [2 * NS, 6 * NS], atol=5e-12)
    assert runt_pulses(t, wave, VDD, 0.1 * NS) == 2
    assert runt_pulses(t, wave, VDD, 0.1 * NS, t_from=8 * NS) == 1


def test_small_ripple_is_no_runt():
    t = np.arange(0, 20 * NS, STEP)
    wave = clock(t, 5 * NS, delay=1 * NS) + 0.2 * VDD * np.sin(t / NS * 40) * (t > 0)
    assert runt_pulses(t, np.clip(wave, 0, VDD), VDD, 1.5 * NS) == 0


def write_standby(path, t, fe, clk_div, clk, clk_b, ck_a, ck_b):
    write_waves(path, t, {"v(xcore.fe)": fe, "v(clk_div)": clk_div, "v(xcore.clk)": clk,
                          "v(xcore.clk_b)": clk_b, "v(xcore.xcells.xcella.ck)": ck_a,
                          "v(xcore.xcells.xcellb.ck)": ck_b})


def test_standby_figures(tmp_path):
    t = np.arange(0, 60 * NS, STEP)
    fe = clock(t, 5 * NS, delay=0.5 * NS)
    clk = fe.copy()
    clk_b = VDD - fe
    # clk_div with one 1 ns low pulse (20% of the reference period) at 45 ns
    clk_div = levels(t, [(0, 0), (0.5 * NS, 1), (10.5 * NS, 0), (20.5 * NS, 1), (30.5 * NS, 0),
                         (40.5 * NS, 1), (45 * NS, 0), (46 * NS, 1), (50.5 * NS, 0)])
    # counter clock a: a 0.5 ns ring that stops after one 0.1 ns high pulse (20% of its period)
    ring_edges = [(0.1 * NS + 0.25 * NS * index, (index + 1) % 2) for index in range(120)]
    ck_a = levels(t, [(0, 0)] + ring_edges + [(30.1 * NS, 1), (30.2 * NS, 0)])
    ring = levels(t, [(0, 0)] + ring_edges)
    path = tmp_path / "standby_waves.txt"
    write_standby(path, t, fe, clk_div, clk, clk_b, ck_a, ring)
    figures = standby_figures(path, t[-1])
    assert figures["wake_runts_clk_div"] == 1
    assert figures["wake_runts_xcella_ck"] == 1
    assert figures["wake_runts_xcellb_ck"] == 0
    assert figures["wake_runts_clk"] == figures["wake_runts_clk_b"] == 0
    assert figures["wake_runt_pulses"] == 2
    assert figures["wake_reference_period_ns"] == pytest.approx(5.0, rel=1e-3)


def test_standby_missing_column(tmp_path, capsys):
    t = np.arange(0, 20 * NS, STEP)
    fe = clock(t, 5 * NS)
    write_waves(tmp_path / "standby_waves.txt", t, {"v(xcore.fe)": fe, "v(xcore.clk)": fe})
    assert main(["standby", str(tmp_path)]) == 1
    assert "no column" in capsys.readouterr().err
