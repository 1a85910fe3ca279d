"""The clk_pattern deck's own measurement, run by ngspice on clock sources with a known period pattern."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "clk_pattern.sp"
PERIOD = 5e-9


def source_deck(deviations_ps, stop_ns=121.0):
    """The deck's analysis and measurement on ideal pulses: clk_out periods step through deviations_ps."""
    text = DECK.read_text()
    control = text[text.index(".option method=trap"):]
    points, time, cycle = ["0 0"], 0.3e-9, 0
    while time < stop_ns * 1e-9:
        points += [f"{time:.6e} 0", f"{time + 50e-12:.6e} 1.2", f"{time + 2.5e-9:.6e} 1.2", f"{time + 2.55e-9:.6e} 0"]
        time += PERIOD + deviations_ps[cycle % len(deviations_ps)] * 1e-12
        cycle += 1
    return "\n".join([
        "clock sources with a known period pattern",
        "vddc vddc 0 1.2",
        f"vout clk_out 0 pwl({' '.join(points)})",
        "vdiv ctl_clk_div 0 pulse(0 1.2 1n 50p 50p 10n 20n)",
        ".subckt sources vdd",
        "vfe fe 0 pulse(0 1.2 0.5n 50p 50p 2.45n 5n)",
        "vfb fb 0 pulse(0 1.2 0.52n 50p 50p 2.45n 5n)",
        "vclk clk 0 pulse(0 1.2 0.6n 50p 50p 2.45n 5n)",
        "vclkb clk_b 0 pulse(0 1.2 3.1n 50p 50p 2.45n 5n)",
        "vdonea done_a 0 pulse(0 1.2 2.6n 50p 50p 1n 5n)",
        "vdoneb done_b 0 pulse(0 1.2 5.3n 50p 50p 1n 5n)",
        ".ends",
        "xcore vddc sources",
        control,
    ])


def figures(tmp_path, deviations_ps, stop_ns=121.0):
    (tmp_path / "pattern.sp").write_text(source_deck(deviations_ps, stop_ns))
    done = subprocess.run(["ngspice", "-b", "pattern.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(period_pattern_pp_ps|dj_pp_ps) = (\S+)$", text, re.M)}


def test_known_pattern(tmp_path):
    found = figures(tmp_path, [5, 6, -5, -6])
    assert found["period_pattern_pp_ps"] == pytest.approx(12, abs=0.3)
    assert found["dj_pp_ps"] == pytest.approx(12, abs=0.3)


@pytest.mark.parametrize("deviations", [[8, -2, 1, -7], [-7, 1, -2, 8]])
def test_unequal_pattern_both_orders(tmp_path, deviations):
    found = figures(tmp_path, deviations)
    assert found["period_pattern_pp_ps"] == pytest.approx(15, abs=0.3)


def test_pattern_apart_from_period_spread(tmp_path):
    # Eight-cycle sequence whose halves cancel in the four-cycle mean, so only dj_pp_ps sees it.
    found = figures(tmp_path, [4, 0, -4, 0, -4, 0, 4, 0])
    assert found["period_pattern_pp_ps"] == pytest.approx(0, abs=0.3)
    assert found["dj_pp_ps"] == pytest.approx(8, abs=0.3)


def test_missing_edges_give_no_figures(tmp_path):
    assert figures(tmp_path, [5, 6, -5, -6], stop_ns=70.0) == {}
