import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from narix.measure import (
    MeasureError,
    Stop,
    count_edges,
    crossings,
    duty,
    mean_power,
    min_pulse,
    parse_figures,
    read_trace,
    write_trace,
    read_wrdata,
    require,
    rise_times,
    skew,
    worst,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


def square(frequency, duty_percent, cycles=10, edge=20 * PS, step=1 * PS, delay=1 * NS):
    """Trapezoidal 0/1 V wave whose 0.5 V crossings sit at the ideal edge times."""
    period = 1 / frequency
    high = period * duty_percent / 100
    corners_t, corners_v = [0.0], [0.0]
    for cycle in range(cycles):
        rise = delay + cycle * period
        fall = rise + high
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    stop = delay + cycles * period
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners_t, corners_v)


# WRDATA

def test_read_wrdata_fixture():
    # pulse_wrdata.txt is the output of `ngspice -b pulse_wrdata.cir` run in tests/cases
    data = read_wrdata(CASES / "pulse_wrdata.txt", ["v(a)", "i(vin)"], 10 * NS)
    assert set(data) == {"time", "v(a)", "i(vin)"}
    assert len(data["time"]) == 148
    assert data["time"][-1] == pytest.approx(10 * NS)
    assert data["v(a)"].max() == pytest.approx(1.0)
    assert crossings(data["time"], data["v(a)"], 0.5, "rise")[0] == pytest.approx(1.005 * NS)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_fixture_matches_ngspice(tmp_path):
    shutil.copy(CASES / "pulse_wrdata.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "pulse_wrdata.cir"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    fresh = read_wrdata(tmp_path / "pulse_wrdata.txt", stop=10 * NS)
    kept = read_wrdata(CASES / "pulse_wrdata.txt", stop=10 * NS)
    assert list(fresh) == list(kept) == ["time", "v(a)", "i(vin)"]
    for name in kept:
        np.testing.assert_allclose(fresh[name], kept[name], rtol=1e-6, atol=1e-15)


@pytest.mark.parametrize("text", [
    " time v(a)\n 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00x\n",     # garbled number
    " time v(a)\n 0.0e+00 0.0e+00\n 1.0e-09\n",              # ragged row
    " time v(a)\n 0.0e+00 0.0e+00\n 0.0e+00 1.0e+00\n",      # time does not increase
    " time v(a)\n 1.0e-09 0.0e+00\n",                        # one row
    " time v(a)\n 0.0e+00 0.0e+00\n\n 1.0e-09 1.0e+00\n",    # blank row
    " time v(a)\n 0.0e+00 0.0e+00\n 1.0e-09 nan\n",          # not finite
    " time v(a)\n 0.0e+00 0.0e+00\n 1.0e-09 1.00e+00\n",     # digits differ from the first value
    " time v(a)\n 0 0\n 1e-9 1\n",                          # not as wrdata prints
    " time v(a) time i(vin)\n 0.0e+00 0.0e+00 0.0e+00 0.0e+00\n 1.0e-09 1.0e+00 1.0e-09 1.0e+00\n",  # no wr_singlescale
])
def test_read_wrdata_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"], 1 * NS)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"], 10 * NS)
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        read_wrdata(CASES / "pulse_wrdata.txt", ["v(b)"], 10 * NS)
    with pytest.raises(MeasureError, match="no stop time"):
        read_wrdata(CASES / "pulse_wrdata.txt", ["v(a)"])


# CUT FILES
# supply_waves.txt and supply_waves.log come from `ngspice -b supply_waves.cir` in tests/cases. The run
# stops at 8 ns with the source delivering 1 mA, and its log reports 118 data rows.
SUPPLY = Stop(8 * NS, rows=118)


def supply_text():
    return (CASES / "supply_waves.txt").read_text()


def supply_power(path, stop=SUPPLY):
    data = read_wrdata(path, ["i(vin)"], stop)
    return mean_power(data["time"], data["i(vin)"], 1.0)


def test_whole_supply_file_reads_exactly():
    data = read_wrdata(CASES / "supply_waves.txt", None, SUPPLY)
    assert list(data) == ["time", "v(a)", "i(vin)"]
    assert len(data["time"]) == 118
    assert data["time"][-1] == 8 * NS
    assert data["i(vin)"][-1] == -1e-3
    assert data["v(a)"][-1] == 1.0
    # high from 1.005 to 3.515 ns and from 6.005 ns to the end, 4.505 ns of 8
    assert supply_power(CASES / "supply_waves.txt") == pytest.approx(0.563125e-3, rel=1e-9)
    assert supply_power(CASES / "supply_waves.txt", 8 * NS) == pytest.approx(0.563125e-3, rel=1e-9)


@pytest.mark.parametrize("keep", [
    "-1.00000",           # inside the mantissa
    "-1.0000000000",      # before the exponent
    "-1.0000000000e",     # inside the exponent
    "-1.0000000000e-0",
    "-1.0000000000e-03",  # whole value, no newline
    "-1.0000000000e-03 ",
])
def test_value_cut_in_the_last_row_fails(tmp_path, keep):
    text = supply_text()
    assert text.endswith("-1.0000000000e-03 \n")
    path = tmp_path / "supply_waves.txt"
    path.write_text(text[:text.rindex("-1.0000000000e-03")] + keep)
    with pytest.raises(MeasureError, match="cut"):
        supply_power(path)


@pytest.mark.parametrize("rows", [1, 2, 60])
def test_file_cut_at_a_row_boundary_fails(tmp_path, rows):
    lines = supply_text().splitlines(keepends=True)
    path = tmp_path / "supply_waves.txt"
    path.write_text("".join(lines[:-rows]))
    with pytest.raises(MeasureError, match="cut short"):
        supply_power(path)
    # without the row count of the log, the stop time still tells
    with pytest.raises(MeasureError, match="not at the stop time"):
        supply_power(path, 8 * NS)


def test_value_cut_inside_a_row_fails(tmp_path):
    text = supply_text().replace("1.0000000000e+00 -1.0000000000e-03", "1.0000000000e+00 -1.0000", 1)
    path = tmp_path / "supply_waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="not a value as wrdata writes it"):
        supply_power(path)


def test_run_that_stopped_on_its_condition(tmp_path):
    # stop_when_waves.txt comes from `ngspice -b stop_when.cir`, which stops once v(a) passes 0.5 V
    stop = Stop(8 * NS, "v(a) > 0.5")
    data = read_wrdata(CASES / "stop_when_waves.txt", ["v(a)"], stop)
    assert data["time"][-1] == pytest.approx(1.055 * NS, abs=1e-18)
    assert data["v(a)"][-1] == pytest.approx(0.55)
    lines = (CASES / "stop_when_waves.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "stop_when_waves.txt"
    path.write_text("".join(lines[:-1]))
    with pytest.raises(MeasureError, match="before its stop condition"):
        read_wrdata(path, ["v(a)"], stop)
    with pytest.raises(MeasureError, match="not at the stop time"):
        read_wrdata(CASES / "stop_when_waves.txt", ["v(a)"], 8 * NS)
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(CASES / "stop_when_waves.txt", ["v(a)"], Stop(8 * NS, "v(b) > 0.5"))


# EDGES AND SKEW

def test_rise_and_fall_are_told_apart():
    t, v = square(200e6, 40)
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rises, 1 * NS + 5 * NS * np.arange(10), atol=0.01 * PS)
    np.testing.assert_allclose(falls - rises, 2 * NS, atol=0.01 * PS)
    assert count_edges(t, v, 0.5, "rise", 0.0, 12 * NS) == 3
    assert count_edges(t, v, 0.5, "fall", 0.0, 12 * NS) == 2
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "rising")


def test_skew_sign_follows_edge_order():
    ref = 5 * NS * np.arange(8)
    late = ref + 37 * PS
    np.testing.assert_allclose(skew(ref, late, 5 * NS), 37 * PS)
    np.testing.assert_allclose(skew(late, ref, 5 * NS), -37 * PS)


def test_skew_wraps_near_half_period():
    ref = 4.0 * np.arange(5)
    assert skew(ref, ref + 2.0, 4.0) == pytest.approx(np.full(5, 2.0))
    assert skew(ref, ref + 2.1, 4.0)[1:] == pytest.approx(np.full(4, -1.9))
    assert skew(ref, ref + 1.9, 4.0) == pytest.approx(np.full(5, 1.9))
    with pytest.raises(MeasureError):
        skew([], ref, 4.0)


# PULSES

def test_duty_of_forty_percent_wave():
    t, v = square(200e6, 40)
    assert duty(t, v, 0.5, 0.0, t[-1]) == pytest.approx(40.0, abs=0.01)


def test_duty_of_quarter_wave_is_not_half():
    t, v = square(200e6, 25)
    assert duty(t, v, 0.5) == pytest.approx(25.0, abs=0.01)
    with pytest.raises(MeasureError):
        duty(t, v, 0.5, 0.0, 5 * NS)


def test_min_pulse_finds_narrow_low():
    t, v = square(200e6, 80)
    assert min_pulse(t, v, 0.5, 0.0, t[-1]) == pytest.approx(1 * NS, abs=0.01 * PS)


# POWER

def test_delivering_source_gives_positive_power():
    # 1 V across 1k for 2.01 ns of every 5 ns: the source current is -1 mA while high
    data = read_wrdata(CASES / "pulse_wrdata.txt", ["i(vin)"], 10 * NS)
    assert mean_power(data["time"], data["i(vin)"], 1.0, 0.0, 5 * NS) == pytest.approx(0.402e-3, rel=1e-3)


def test_absorbing_source_gives_negative_power():
    t = np.linspace(0.0, 10 * NS, 11)
    assert mean_power(t, np.full(11, 2e-3), 1.2) == pytest.approx(-2.4e-3)
    assert mean_power(t, np.full(11, -2e-3), 1.2) == pytest.approx(2.4e-3)


# LIMITS AND FIGURES

def test_worst_ignores_order():
    values = [0.9, 1.15, 1.02]
    assert worst(values, low=0.8, high=1.2) == 1.15
    assert worst(values[::-1], low=0.8, high=1.2) == 1.15
    assert worst([31 * PS, 12 * PS], high=40 * PS) == worst([12 * PS, 31 * PS], high=40 * PS) == 31 * PS


def test_figures_from_meas_output():
    text = (
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "trise               =   1.00500e-09\n"
        "tpw                 =  2.010000e-09 targ=  3.015000e-09 trig=  1.005000e-09\n"
        "skew_out = 1.2.3e-11\n"
    )
    figures = parse_figures(text)
    assert require(figures, ["trise", "tpw"]) == {"trise": 1.005e-9, "tpw": 2.01e-9}
    with pytest.raises(MeasureError, match="skew_out"):
        require(figures, ["trise", "skew_out"])
    with pytest.raises(MeasureError, match="tnever"):
        require(figures, "tnever")


def supply_log():
    return (CASES / "supply_waves.log").read_text()


def test_figures_of_a_whole_log_read_exactly():
    # meas, print and echo lines as ngspice wrote them
    figures = parse_figures(supply_log())
    assert require(figures, ["width", "width_ns", "current", "width_s"]) == {
        "width": 2.51e-9, "width_ns": 2.51, "current": -1e-3, "width_s": 2.51e-9}


@pytest.mark.parametrize("line, keep", [
    ("width               =  2.510000e-09", "2.51"),        # meas, inside the mantissa
    ("width               =  2.510000e-09", "2.510000"),    # meas, before the exponent
    ("width               =  2.510000e-09", "2.510000e-0"),
    ("width_ns = 2.5100000000e+00", "2.5100000000"),       # print, before the exponent
    ("width_s = 2.51E-09", "2.51"),                        # echo, before the exponent
    ("width_s = 2.51E-09", "2.51E-09"),                    # whole value, no newline
])
def test_log_cut_inside_a_value_fails(line, keep):
    text = supply_log()
    start = text.index(line)
    cut = text[:start + line.index("=")] + line[line.index("="):line.rindex(" ") + 1] + keep
    with pytest.raises(MeasureError, match="cut short"):
        parse_figures(cut)


def test_log_cut_at_a_line_boundary_misses_the_later_figures():
    text = supply_log()
    figures = parse_figures(text[:text.index("width_s =")])
    assert require(figures, "width") == {"width": 2.51e-9}
    with pytest.raises(MeasureError, match="width_s"):
        require(figures, "width_s")


@pytest.mark.parametrize("value", ["6.080000", "6.08e-1", "6.0800000000e", "6.08E", "6.0", "6.", "nan", "--1.0e-10"])
def test_values_not_printed_by_ngspice_are_garbled(value):
    # a cut value in the middle of a log, where a later line ends it
    figures = parse_figures(f"ring_width = {value}\nafter = 1.0e-09\n")
    with pytest.raises(MeasureError, match="ring_width"):
        require(figures, "ring_width")
    assert require(figures, "after") == {"after": 1e-9}


@pytest.mark.parametrize("value, number", [
    ("6.080000e-10", 6.08e-10), ("-1.374600000e+01", -13.746), ("6.08E-10", 6.08e-10), ("0.00041546", 0.00041546),
    ("12", 12.0), ("-3", -3.0), ("1.2E+06", 1.2e6),
])
def test_values_in_each_printed_form(value, number):
    assert require(parse_figures(f"x = {value}\n"), "x") == {"x": number}


# CSV TRACES

def trace_text():
    rows = np.column_stack([np.arange(4), [131.2, -40.5, 12.25, 0.5]])
    lines = ["cycle,skew_ps"] + [",".join(f"{value:.18e}" for value in row) for row in rows] + ["# rows 4"]
    return "\n".join(lines) + "\n"


def test_trace_reads_exactly(tmp_path):
    path = tmp_path / "settling_trace.csv"
    path.write_text(trace_text())
    data = read_trace(path, ["cycle", "skew_ps"])
    assert list(data["cycle"]) == [0, 1, 2, 3]
    assert list(data["skew_ps"]) == [131.2, -40.5, 12.25, 0.5]


@pytest.mark.parametrize("cut", [-1, -5, -30])
def test_trace_cut_inside_its_last_value_fails(tmp_path, cut):
    path = tmp_path / "settling_trace.csv"
    path.write_text(trace_text()[:cut])
    with pytest.raises(MeasureError, match="cut"):
        read_trace(path, ["cycle", "skew_ps"])


def test_trace_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_trace(tmp_path / "absent.csv", ["cycle", "skew_ps"])
    path = tmp_path / "settling_trace.csv"
    path.write_text(trace_text().replace("1.225", "1.2x5"))
    with pytest.raises(MeasureError, match="row 4"):
        read_trace(path, ["cycle", "skew_ps"])
    path.write_text(trace_text())
    with pytest.raises(MeasureError, match="late"):
        read_trace(path, ["cycle", "late"])


@pytest.mark.parametrize("rows", [1, 2, 3])
def test_trace_cut_at_a_row_boundary_fails(tmp_path, rows):
    path = tmp_path / "settling_trace.csv"
    path.write_text("".join(trace_text().splitlines(keepends=True)[:-rows]))
    with pytest.raises(MeasureError, match="cut short"):
        read_trace(path, ["cycle", "skew_ps"])


def test_trace_with_a_row_lost_before_its_count_fails(tmp_path):
    path = tmp_path / "settling_trace.csv"
    lines = trace_text().splitlines(keepends=True)
    path.write_text("".join(lines[:2] + lines[3:]))
    with pytest.raises(MeasureError, match="3 data rows"):
        read_trace(path, ["cycle", "skew_ps"])


def test_written_trace_reads_back_exactly(tmp_path):
    path = tmp_path / "transistor_trace.csv"
    write_trace(path, ["cycle", "skew_ps", "late"], [np.arange(3), [-7.5, 0.125, 31.0], [1, 0, 1]])
    data = read_trace(path, ["late", "skew_ps"])
    assert list(data["skew_ps"]) == [-7.5, 0.125, 31.0]
    assert list(data["late"]) == [1, 0, 1]
    assert path.read_text().endswith("\n# rows 3\n")


def test_rise_times_of_ramps_with_two_slopes():
    t = np.linspace(0, 10e-9, 100001)
    # a 100 ps ramp at 1 ns and a 300 ps ramp at 6 ns, both from 0 to 1.2 V
    v = 1.2 * (np.clip((t - 1e-9) / 100e-12, 0, 1) - np.clip((t - 3e-9) / 100e-12, 0, 1)
               + np.clip((t - 6e-9) / 300e-12, 0, 1))
    assert rise_times(t, v, 0.24, 0.96) == pytest.approx([60e-12, 180e-12], abs=0.5e-12)
    assert rise_times(t, v, 0.24, 0.96, t_from=5e-9) == pytest.approx([180e-12], abs=0.5e-12)
    with pytest.raises(MeasureError):
        rise_times(t, v, 0.96, 0.24)
