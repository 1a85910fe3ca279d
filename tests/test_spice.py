import pytest

from narix import spice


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
