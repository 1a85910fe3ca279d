"""Figures of the core benches that sample a port on clk_div or count runt pulses."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from narix.measure import MeasureError, crossings, read_wrdata
from narix.spice import run_stop

LOW, MID, HIGH = 0.25, 0.5, 0.75   # share of the swing


# OVERRUN WINDOW

def window_reads(t, clk_div, port, flags, vdd, guard):
    """Compare the overrun port, read at each rising clk_div edge, with the cells' flags.

    The port is loaded at the falling clk_div edge, so the value read at a rising edge
    covers the window between the two falling edges before it. The port must read 1
    when a flag is high inside that window at least `guard` from both ends, and 0 when
    no flag is high anywhere within `guard` of it. Reads near a flag that only touches
    an end are not judged. Returns (missed, false, windows expecting 1, windows expecting 0).
    """
    t = np.asarray(t, dtype=float)
    if not guard > 0:
        raise MeasureError(f"guard must be positive, not {guard!r}")
    if not flags:
        raise MeasureError("at least one flag is needed")
    level = MID * vdd
    rises = crossings(t, clk_div, level, "rise")
    falls = crossings(t, clk_div, level, "fall")
    flag_high = np.zeros(t.size, dtype=bool)
    for flag in flags:
        flag = np.asarray(flag, dtype=float)
        if flag.shape != t.shape:
            raise MeasureError("every flag must have one sample for each time")
        flag_high |= flag > level

    missed = false = expect_high = expect_low = 0
    for rise in rises:
        before = falls[falls < rise]
        if before.size < 2:
            continue
        start, stop = before[-2], before[-1]
        read = np.interp(rise, t, port) > level

        inside = (t >= start + guard) & (t <= stop - guard)
        near = (t >= start - guard) & (t <= stop + guard)
        if np.any(flag_high & inside):
            expect_high += 1
            missed += not read
        elif not np.any(flag_high & near):
            expect_low += 1
            false += read
    return missed, false, expect_high, expect_low


def overrun_figures(path, stop):
    columns = ["v(clk_div)", "v(overrun)", "v(overrun_a)", "v(overrun_b)"]
    waves = read_wrdata(path, columns, stop)
    t = waves["time"]
    clk_div = waves["v(clk_div)"]
    vdd = float(np.max(clk_div))
    if not vdd > 0.5:
        raise MeasureError(f"{path}: clk_div never rises (peak {vdd:.3g} V)")

    # reference period from clk_div, four to one
    rises = crossings(t, clk_div, MID * vdd, "rise")
    if rises.size < 3:
        raise MeasureError(f"{path}: {rises.size} rising clk_div edges, at least 3 needed")
    period = float(np.median(np.diff(rises))) / 4

    flags = [waves["v(overrun_a)"], waves["v(overrun_b)"]]
    missed, false, high, low = window_reads(t, clk_div, waves["v(overrun)"], flags, vdd, 0.15 * period)
    if high < 2 or low < 2:
        raise MeasureError(f"{path}: {high} windows with an overrun and {low} without, at least 2 of each needed")
    return {
        "overrun_missed_edges": missed,
        "overrun_false_edges": false,
        "overrun_windows_high": high,
        "overrun_windows_low": low,
    }


# RUNT PULSES

def full_edges(t, v, vdd):
    """Mid-level times of the edges that swing from below LOW to above HIGH or back,
    and the times of the excursions that crossed LOW or HIGH and turned back."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    events = []
    for share in (LOW, MID, HIGH):
        for edge in ("rise", "fall"):
            for time in crossings(t, v, share * vdd, edge):
                events.append((time, share, edge))
    events.sort()

    state = v[0] > MID * vdd
    edges, glitches = [], []
    leaving = False    # crossed the near threshold, not yet the far one
    mid_time = None
    for time, share, edge in events:
        outward = (edge == "rise") != state
        near, far = (LOW, HIGH) if not state else (HIGH, LOW)
        if share == near:
            if outward:
                leaving, mid_time = True, None
            elif leaving:
                glitches.append(time)
                leaving = False
        elif share == MID and outward and leaving:
            mid_time = time
        elif share == far and outward:
            edges.append(time if mid_time is None else mid_time)
            state = not state
            leaving, mid_time = False, None
    return np.array(edges), np.array(glitches)


def runt_pulses(t, v, vdd, width, t_from=0.0):
    """Pulses narrower than `width` between full edges, plus excursions that turned back,
    counting only those that end after t_from."""
    if not width > 0:
        raise MeasureError(f"width must be positive, not {width!r}")
    edges, glitches = full_edges(t, v, vdd)
    narrow = np.diff(edges) < width
    return int(np.sum(narrow & (edges[1:] > t_from))) + int(np.sum(glitches > t_from))


def median_period(t, v, vdd):
    edges, _ = full_edges(t, v, vdd)
    rises = edges[::2] if v[0] < MID * vdd else edges[1::2]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges, at least 3 needed for a period")
    return float(np.median(np.diff(rises)))


CLOCKS = ["v(clk_div)", "v(xcore.clk)", "v(xcore.clk_b)"]
COUNTER_CLOCKS = ["v(xcore.xcells.xcella.ck)", "v(xcore.xcells.xcellb.ck)"]


def standby_figures(path, stop):
    """Runt pulses over every park and wake: 30% of the reference period on the clocks
    at reference rate and below, and 30% of the ring period at each cell's counter clock.
    The first two reference periods hold the start from zero volts and are left out."""
    waves = read_wrdata(path, ["v(xcore.fe)"] + CLOCKS + COUNTER_CLOCKS, stop)
    t = waves["time"]
    fe = waves["v(xcore.fe)"]
    vdd = float(np.max(fe))
    if not vdd > 0.5:
        raise MeasureError(f"{path}: fe never rises (peak {vdd:.3g} V)")
    period = median_period(t, fe, vdd)

    figures = {}
    for name in CLOCKS:
        figures[name] = runt_pulses(t, waves[name], vdd, 0.3 * period, 2 * period)
    for name in COUNTER_CLOCKS:
        ring = median_period(t, waves[name], vdd)
        figures[name] = runt_pulses(t, waves[name], vdd, 0.3 * ring, 2 * period)

    result = {"wake_runt_pulses": sum(figures.values())}
    for name, count in figures.items():
        label = name[2:-1].replace("xcore.xcells.", "").replace("xcore.", "").replace(".", "_")
        result[f"wake_runts_{label}"] = count
    result["wake_reference_period_ns"] = period * 1e9
    return result


# COMMAND LINE

BENCHES = {"overrun": ("overrun_waves.txt", overrun_figures), "standby": ("standby_waves.txt", standby_figures)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m narix.core_bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder; default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    name, figures = BENCHES[args.bench]
    folder = Path(folder)
    try:
        stop = run_stop(folder / "run.sp", folder / "run.log", name)
        result = figures(folder / name, stop)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
