import numpy as np
import pytest

from narix import sweep
from narix.spice import BenchError

LSB = 8.7e-12


def decide(skews, threshold):
    """A bang-bang detector that asks for more delay while fb is earlier than its threshold."""
    return (np.asarray(skews) < threshold).astype(int)


def test_codes_run_up_and_back_down():
    codes = sweep.sweep_codes(11)
    assert codes[:6] == list(range(9, 15))
    assert codes[6:] == list(range(14, 8, -1))
    assert sweep.sweep_codes(2)[0] == 0 and max(sweep.sweep_codes(28)) == 31
    with pytest.raises(BenchError):
        sweep.sweep_codes(1)
    with pytest.raises(BenchError):
        sweep.sweep_codes(29)


def test_flip_with_a_late_threshold():
    # codes at -26 ... +43 ps, threshold +20 ps: the flip lies between +17.4 and +26.1 ps
    codes = list(range(7, 16))
    skews = (np.arange(9) - 3) * LSB
    figure, flips = sweep.find_flips(codes, skews, decide(skews, 20e-12))
    assert flips == [(12, 13)]
    assert figure == pytest.approx(2 * LSB if abs(skews[5]) > abs(skews[6]) else 3 * LSB)


def test_flip_with_an_early_threshold_takes_the_farther_code():
    codes = list(range(7, 16))
    skews = (np.arange(9) - 5) * LSB + 3e-12
    figure, flips = sweep.find_flips(codes, skews, decide(skews, -28e-12))
    assert flips == [(8, 9)]
    assert figure == pytest.approx(abs(skews[1]))
    assert figure > 30e-12


def test_flip_read_downward_and_every_flip_counts():
    codes = list(range(15, 6, -1))
    skews = (4 - np.arange(9)) * LSB
    late = decide(skews, 0.5e-12)
    late[1] = 1
    figure, flips = sweep.find_flips(codes, skews, late)
    assert flips == [(15, 14), (14, 13), (12, 11)]
    assert figure == pytest.approx(4 * LSB)


def test_no_flip_or_garbled_input_fails():
    codes = list(range(7, 16))
    skews = (np.arange(9) - 4) * LSB
    with pytest.raises(BenchError):
        sweep.find_flips(codes, skews, np.ones(9, dtype=int))
    with pytest.raises(BenchError):
        sweep.find_flips(codes, skews[:5], decide(skews, 0))
    with pytest.raises(BenchError):
        sweep.find_flips(codes, np.r_[skews[:8], np.nan], decide(skews, 0))
    with pytest.raises(BenchError):
        sweep.find_flips(codes, skews, np.full(9, 2))


def test_select_sources_step_the_thermometer():
    text = sweep.select_sources([3, 4, 3], [10e-9, 15e-9], 1.2)
    lines = text.splitlines()
    assert len(lines) == 31
    assert lines[2] == "vsweep_fs2 ctl_fs2 0 pwl(0 1.2)"
    assert lines[3] == "vsweep_fs3 ctl_fs3 0 pwl(0 0 1e-08 0 1.004e-08 1.2 1.5e-08 1.2 1.504e-08 0)"
    assert lines[4] == "vsweep_fs4 ctl_fs4 0 pwl(0 0)"
    with pytest.raises(BenchError):
        sweep.select_sources([3, 4], [1e-9, 2e-9], 1.2)


def test_slots_count_switches_passed():
    assert list(sweep.slot_of([0.5, 1.0, 1.5, 3.5], [1.0, 2.0, 3.0])) == [0, 1, 1, 3]


def test_band_centre_lies_between_the_flips_of_both_passes():
    from narix.sweep import band_centre
    # up flips between 4 and 5, down between 3 and 2: the band's middle is 3.5
    assert band_centre([(4, 5)], [(3, 2)]) == pytest.approx(3.5)
    # no hysteresis: both passes flip between 9 and 10
    assert band_centre([(9, 10)], [(10, 9)]) == pytest.approx(9.5)
    with pytest.raises(BenchError):
        band_centre([], [(3, 2)])


def test_both_passes_take_the_worse_pass_in_either_order():
    codes = sweep.sweep_codes(11)
    up_skews = (np.arange(6) - 2) * LSB
    down_skews = up_skews[::-1]
    late = np.r_[decide(up_skews, 2e-12), decide(down_skews, -10e-12)]
    figure, up, down = sweep.both_passes(codes, np.r_[up_skews, down_skews], late)
    # up flips between 0 and +8.7 ps, down between -8.7 and -17.4 ps
    assert up == [(11, 12)] and down == [(10, 9)]
    assert figure == pytest.approx(2 * LSB)
    late = np.r_[decide(up_skews, -10e-12), decide(down_skews, 2e-12)]
    figure, up, down = sweep.both_passes(codes, np.r_[up_skews, down_skews], late)
    assert up == [(9, 10)] and down == [(12, 11)]
    assert figure == pytest.approx(2 * LSB)


def test_both_passes_judge_the_skews_they_are_given():
    # the leaf sits 12 ps later than the replica, so the same flips give a different figure
    codes = sweep.sweep_codes(11)
    skews = np.r_[(np.arange(6) - 2) * LSB, (3 - np.arange(6)) * LSB]
    late = decide(skews, 2e-12)
    at_replica = sweep.both_passes(codes, skews, late)
    at_leaf = sweep.both_passes(codes, skews + 12e-12, late)
    assert at_replica[1:] == at_leaf[1:]
    assert at_replica[0] == pytest.approx(LSB)
    assert at_leaf[0] == pytest.approx(LSB + 12e-12)


def test_both_passes_refuse_uneven_input():
    codes = sweep.sweep_codes(11)
    skews = np.r_[(np.arange(6) - 2) * LSB, (3 - np.arange(6)) * LSB]
    with pytest.raises(BenchError):
        sweep.both_passes(codes[:-1], skews[:-1], decide(skews[:-1], 0))
    with pytest.raises(BenchError):
        sweep.both_passes(codes, skews[:-2], decide(skews, 0))
    with pytest.raises(BenchError):
        sweep.both_passes(codes, skews, np.ones(12, dtype=int))
