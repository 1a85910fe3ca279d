import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from narix.measure import (
    MeasureError,
    count_edges,
    crossings,
    duty,
    mean_power,
    min_pulse,
    parse_figures,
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
    data = read_wrdata(CASES / "pulse_wrdata.txt", ["v(a)", "i(vin)"])
    assert set(data) == {"time", "v(a)", "i(vin)"}
    assert len(data["time"]) == 148
    assert data["time"][-1] == pytest.approx(10 * NS)
    assert data["v(a)"].max() == pytest.approx(1.0)
    assert crossings(data["time"], data["v(a)"], 0.5, "rise")[0] == pytest.approx(1.005 * NS)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_fixture_matches_ngspice(tmp_path):
    shutil.copy(CASES / "pulse_wrdata.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "pulse_wrdata.cir"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    fresh = read_wrdata(tmp_path / "pulse_wrdata.txt")
    kept = read_wrdata(CASES / "pulse_wrdata.txt")
    assert list(fresh) == list(kept) == ["time", "v(a)", "i(vin)"]
    for name in kept:
        np.testing.assert_allclose(fresh[name], kept[name], rtol=1e-6, atol=1e-15)


@pytest.mark.parametrize("text", [
    " time v(a)\n 0.0 0.0\n 1e-9 1.0x\n",     # garbled number
    " time v(a)\n 0.0 0.0\n 1e-9\n",           # ragged row
    " time v(a)\n 0.0 0.0\n 0.0 1.0\n",        # time does not increase
    " time v(a)\n 0.0 0.0\n",                  # one row
    " time v(a) time i(vin)\n 0 0 0 0\n 1 1 1 1\n",  # written without wr_singlescale
])
def test_read_wrdata_bad_file(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        read_wrdata(CASES / "pulse_wrdata.txt", ["v(b)"])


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
    data = read_wrdata(CASES / "pulse_wrdata.txt", ["i(vin)"])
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


def test_rise_times_of_ramps_with_two_slopes():
    t = np.linspace(0, 10e-9, 100001)
    # a 100 ps ramp at 1 ns and a 300 ps ramp at 6 ns, both from 0 to 1.2 V
    v = 1.2 * (np.clip((t - 1e-9) / 100e-12, 0, 1) - np.clip((t - 3e-9) / 100e-12, 0, 1)
               + np.clip((t - 6e-9) / 300e-12, 0, 1))
    assert rise_times(t, v, 0.24, 0.96) == pytest.approx([60e-12, 180e-12], abs=0.5e-12)
    assert rise_times(t, v, 0.24, 0.96, t_from=5e-9) == pytest.approx([180e-12], abs=0.5e-12)
    with pytest.raises(MeasureError):
        rise_times(t, v, 0.96, 0.24)
