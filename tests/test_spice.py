import subprocess
from pathlib import Path

import pytest

from narix import measure, spice
from narix.measure import MeasureError


def test_drawn_cells_replace_their_own_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt fine_line in out vdd vss\n.ends\n.SUBCKT nx_inv_1 a y vdd vss\n.ends\n")
    cells = spice.drawn_cells(netlist)
    assert cells == {"fine_line", "nx_inv_1"}
    body = ".include spice/fine_line.sp\n.include spice/coarse_line.sp\n.include benches/loop/fine_line.sp\nx1 a b fine_line"
    kept = spice.without_own_copies(body, cells).split("\n")
    assert kept == [".include spice/coarse_line.sp", ".include benches/loop/fine_line.sp", "x1 a b fine_line"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.drawn_cells(tmp_path / "none.spice")


# RUN ENDS
CASES = Path(__file__).parent / "cases"
NS = 1e-9


@pytest.mark.parametrize("word, value", [("127n", 127e-9), ("5.2e-07", 5.2e-7), ("20p", 20e-12), ("100ps", 100e-12),
                                         ("1.5meg", 1.5e6), ("2m", 2e-3), (".5u", 0.5e-6), ("3", 3.0)])
def test_spice_numbers(word, value):
    assert spice.spice_number(word) == pytest.approx(value, rel=1e-12)


def test_spice_number_garbled():
    with pytest.raises(MeasureError):
        spice.spice_number("{stop}")


def test_stop_of_each_kind_of_transient():
    card = ".tran 1p 5.2e-07 0 20p uic\n.control\nstop when v(ctl_locked) > 0.6\nrun\nwrdata /run/settling_waves.txt v(a)\n.endc\n"
    assert spice.deck_stop(card, "settling_waves.txt") == (pytest.approx(520 * NS), "v(ctl_locked) > 0.6")
    command = ".control\ntran 1p 127n 0 20p uic\nwrdata overrun_waves.txt v(a)\n.endc\n"
    assert spice.deck_stop(command, "overrun_waves.txt") == (pytest.approx(127 * NS), "")
    # the transient that ran last before the file was written counts, in either order
    two = ".control\ntran 1p 19n\nwrdata short.txt v(a)\ntran 1p 47n\nwrdata long.txt v(a)\n.endc\n"
    assert spice.deck_stop(two, "short.txt")[0] == pytest.approx(19 * NS)
    assert spice.deck_stop(two, "long.txt")[0] == pytest.approx(47 * NS)


@pytest.mark.parametrize("deck", [
    ".tran 1p {stop} 0 20p\n.control\nrun\nwrdata a_waves.txt v(a)\n.endc\n",   # stop left as an expression
    ".tran 1p 10n\n.control\nrun\nwrdata b_waves.txt v(a)\n.endc\n",           # writes another file
    ".control\nwrdata a_waves.txt v(a)\n.endc\n",                              # no transient
    ".tran 1p\n.control\nrun\nwrdata a_waves.txt v(a)\n.endc\n",               # no stop time
])
def test_deck_without_a_readable_stop_fails(deck):
    with pytest.raises(MeasureError):
        spice.deck_stop(deck, "a_waves.txt")


def supply_run(folder, log=None):
    """The supply fixture as run_ngspice leaves a run named supply: deck, log and waves."""
    (folder / "supply.sp").write_text((CASES / "supply_waves.cir").read_text())
    (folder / "supply.log").write_text((CASES / "supply_waves.log").read_text() if log is None else log)
    (folder / "supply_waves.txt").write_text((CASES / "supply_waves.txt").read_text())


def test_run_stop_from_deck_and_log():
    stop = spice.run_stop(CASES / "supply_waves.cir", CASES / "supply_waves.log", "supply_waves.txt")
    assert stop == measure.Stop(pytest.approx(8 * NS), "", 118)
    stop = spice.run_stop(CASES / "stop_when.cir", CASES / "stop_when.log", "stop_when_waves.txt")
    assert stop == measure.Stop(pytest.approx(8 * NS), "v(a) > 0.5", None)


def test_run_that_did_not_finish_fails(tmp_path):
    log = (CASES / "supply_waves.log").read_text()
    supply_run(tmp_path, log[:log.index("No. of Data Rows")])
    with pytest.raises(MeasureError, match="did not finish"):
        spice.read_waves(tmp_path, "supply", ["i(vin)"])
    (tmp_path / "supply.log").write_text(log + "1 : condition met: stop  when v(a) > 0.5\n")
    with pytest.raises(MeasureError, match="sets none"):
        spice.read_waves(tmp_path, "supply", ["i(vin)"])


def test_read_waves_whole_and_cut(tmp_path):
    supply_run(tmp_path)
    data = spice.read_waves(tmp_path, "supply", ["i(vin)"])
    assert measure.mean_power(data["time"], data["i(vin)"], 1.0) == pytest.approx(0.563125e-3, rel=1e-9)

    # cut inside the last value, at a row boundary, before the last newline
    text = (CASES / "supply_waves.txt").read_text()
    for cut in (text[:-9], "".join(text.splitlines(keepends=True)[:-1]), text[:-1]):
        (tmp_path / "supply_waves.txt").write_text(cut)
        with pytest.raises(MeasureError, match="cut"):
            spice.read_waves(tmp_path, "supply", ["i(vin)"])
    (tmp_path / "supply_waves.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        spice.read_waves(tmp_path, "supply", ["i(vin)"])
    (tmp_path / "supply.log").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        spice.read_waves(tmp_path, "supply", ["i(vin)"])


def test_output_cut_inside_its_last_line_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = spice.Corner("typ", 1.2, 25.0, "", tmp_path, tmp_path / "header.spice", netlist)
    done = subprocess.CompletedProcess([], 0, stdout="ring_width          =  6.08", stderr="")
    monkeypatch.setattr(spice.subprocess, "run", lambda *args, **kwargs: done)
    with pytest.raises(spice.BenchError, match="cut short"):
        spice.run_ngspice(corner, "ring", "")
    done.stdout += "0000e-10\n"
    assert spice.run_ngspice(corner, "ring", "").text == done.stdout


def test_a_run_of_the_chain_starts_ngspice_under_nice(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = spice.Corner("typ", 1.2, 25.0, "", tmp_path, tmp_path / "header.spice", netlist)
    commands = []

    def run(command, **kwargs):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, stdout="done = 1\n", stderr="")

    monkeypatch.setattr(spice.subprocess, "run", run)
    spice.run_ngspice(corner, "other", "")
    spice.run_ngspice(corner, "chain", "", nice=spice.CHAIN_NICE)
    assert commands == [["ngspice", "-b", "other.sp"], ["nice", "-n", "-5", "ngspice", "-b", "chain.sp"]]
