"""Parsing of the flow bench on short reports typed in the formats of the detailed router and OpenSTA."""

import pytest

from narix.flow import (FlowError, clock_insertion, figures, power_groups, route_violations, untimed_models,
                        worst, worst_slacks)

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 412.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net:_0412_ net:_0413_
	bbox = ( 101.2, 40.11 ) - ( 101.4, 40.3 ) on Layer Metal2
violation type: Metal2.b
	srcs: net:_1107_
	bbox = ( 55.5, 12.6 ) - ( 55.7, 12.8 ) on Layer Metal2
"""

SLACKS = """\
worst slack max -0.4170
worst slack min 0.0825
"""

LATENCY = """\
Clock clk_div
rise -> rise
    min     max
 0.2500  0.6000 source latency
 0.6600         network latency seq/state[0]/CLK
         1.1230 network latency seq/fine[3]/CLK
---------------
 0.9100  1.7230 latency
         0.1130 skew

fall -> fall
    min     max
 0.2500  0.6000 source latency
 0.6400         network latency seq/state[0]/CLK
         1.0710 network latency seq/fine[3]/CLK
---------------
 0.8900  1.6710 latency
         0.0810 skew


Clock pclk
rise -> rise
    min     max
 0.0000  0.0000 source latency
 0.6100         network latency regs/ctrl[0]/CLK
         0.7420 network latency regs/ctrl[0]/CLK
---------------
 0.6100  0.7420 latency
         0.1320 skew

"""

POWER = """\
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
--------------------------------------------------------------------------------
Sequential           2.10000000e-04 1.00000000e-05 1.00000000e-06 2.21000000e-04  48.0%
Combinational        6.00000000e-05 8.00000000e-05 2.00000000e-06 1.42000000e-04  30.8%
Clock                4.00000000e-05 5.70000000e-05 0.00000000e+00 9.70000000e-05  21.1%
Macro                0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
Pad                  0.00000000e+00 0.00000000e+00 0.00000000e+00 0.00000000e+00   0.0%
--------------------------------------------------------------------------------
Total                3.10000000e-04 1.47000000e-04 3.00000000e-06 4.60000000e-04 100.0%
                              67.4%          32.0%           0.7%
"""


# DETAILED ROUTING

def test_route_violations_last_count():
    assert route_violations(ROUTE_LOG, DRC_REPORT) == 2


def test_route_violations_clean():
    log = ROUTE_LOG.replace("= 2.", "= 0.")
    assert route_violations(log, "") == 0


def test_route_violations_report_disagrees():
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG, "")


def test_route_violations_no_count():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# SLACK

def test_worst_slacks_sign_and_kind():
    assert worst_slacks(SLACKS) == (-0.417, 0.0825)


def test_worst_slacks_missing_kind():
    with pytest.raises(FlowError):
        worst_slacks("worst slack max -0.4170\n")


def test_worst_slacks_garbled():
    with pytest.raises(FlowError):
        worst_slacks("worst slack max INF\nworst slack min 0.1\n")


def test_worst_picks_the_lower_in_both_orders():
    assert worst([-0.25, 0.5]) == -0.25
    assert worst([0.5, -0.25]) == -0.25
    assert worst([0.125, 0.0625]) == 0.0625
    assert worst([0.0625, 0.125]) == 0.0625


def test_worst_of_nothing():
    with pytest.raises(FlowError):
        worst([])


# CLOCK TREE

def test_insertion_is_network_latency_less_source_of_the_later_edge():
    assert clock_insertion(LATENCY, "clk_div") == pytest.approx(0.523)
    assert clock_insertion(LATENCY, "pclk") == pytest.approx(0.742)


def test_insertion_later_edge_in_either_order():
    swapped = LATENCY.replace("rise -> rise", "swap").replace("fall -> fall", "rise -> rise").replace("swap", "fall -> fall")
    lower_rise = LATENCY.replace("         1.1230 network latency", "         1.0000 network latency")
    assert clock_insertion(swapped, "clk_div") == pytest.approx(0.523)
    assert clock_insertion(lower_rise, "clk_div") == pytest.approx(0.471)


def test_insertion_missing_clock():
    with pytest.raises(FlowError):
        clock_insertion(LATENCY, "ref")


def test_insertion_garbled():
    with pytest.raises(FlowError):
        clock_insertion(LATENCY.replace("         1.1230 network latency", "         n/a network latency"), "clk_div")


# POWER

def test_power_in_milliwatts():
    groups = power_groups(POWER)
    assert groups["total"] == pytest.approx(0.46)
    assert groups["clock"] == pytest.approx(0.097)
    assert groups["sequential"] == pytest.approx(0.221)


def test_power_missing_group():
    with pytest.raises(FlowError):
        power_groups(POWER.replace("Clock  ", "Clocks "))


def test_power_groups_disagree_with_total():
    with pytest.raises(FlowError):
        power_groups(POWER.replace("4.60000000e-04 100.0%", "9.20000000e-04 100.0%"))


def test_power_missing_report():
    with pytest.raises(FlowError):
        power_groups("")


# FIGURES

def test_figures_last_value_counts():
    assert figures("cells = 5120\nflops = 301\ncells = 5333\n", ("cells", "flops")) == {"cells": 5333.0, "flops": 301.0}


def test_figures_missing_or_garbled():
    with pytest.raises(FlowError):
        figures("flops = 301\n", ("cells",))
    with pytest.raises(FlowError):
        figures("cells = many\n", ("cells",))


# CELL MODELS

MODEL = """\
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	not (int_fwire_r, delayed_RESET_B);
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	buf (Q, int_fwire_IQ);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
"""


def test_untimed_models_connect_the_inputs():
    text = untimed_models(MODEL)
    assert "specify" not in text and "delayed_" not in text
    assert "ihp_dff_r (int_fwire_IQ, notifier, CLK, D, int_fwire_r, xcr_0);" in text
    assert "not (int_fwire_r, RESET_B);" in text


def test_untimed_models_garbled():
    with pytest.raises(FlowError):
        untimed_models("")
    with pytest.raises(FlowError):
        untimed_models(MODEL.replace("\tendspecify\n", ""))
