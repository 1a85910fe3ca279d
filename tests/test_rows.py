from narix import rows

LOG = """blocks typ: span_count_50_ns=21.44
row cover_count_50, met on the schematic: 21.44 ns (at least 10) at typ
row static_phase_error_corners, missed on the schematic: 52 ps (at most 40) at typ
stretch row cover_count_25, met on the schematic: 34.2574 ns (at least 20) at typ
row cold_lock_50, not measured: 1 of 1 runs gave no value: at typ, no line 'cold_lock_50_cycles = number' was printed
"""
PENDING = """# header
narix:spec:static_phase_error_corners  three attempts recorded
narix:spec:cold_lock_50                the model is not built
start_search   not built
"""


def test_rows_and_pending_are_read():
    found = rows.read_rows(LOG)
    assert [(name, stretch, met) for name, stretch, met, _ in found] == [
        ("cover_count_50", False, True), ("static_phase_error_corners", False, False),
        ("cover_count_25", True, True), ("cold_lock_50", False, False)]
    assert rows.read_pending(PENDING) == {"static_phase_error_corners": "three attempts recorded",
                                          "cold_lock_50": "the model is not built"}


def test_pending_misses_pass_and_others_fail():
    lines, good = rows.judge(rows.read_rows(LOG), rows.read_pending(PENDING))
    assert good
    assert lines[1].startswith("missed   static_phase_error_corners")
    lines, good = rows.judge(rows.read_rows(LOG), rows.read_pending(PENDING.replace("cold_lock_50", "cold_lock_400")))
    assert not good
    assert any(line.startswith("MISSED   cold_lock_50") for line in lines)


def test_a_failed_command_or_an_empty_log_fails():
    crashed = "row lock_typical, not measured: at typ, the command of bench loop exited with 1: boom\n"
    assert not rows.judge(rows.read_rows(crashed), {"lock_typical": "pending"})[1]
    assert not rows.judge(rows.read_rows("garbled\n"), {})[1]
