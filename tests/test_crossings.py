import tomllib

import pytest

from narix import crossings
from narix.crossings import Row, Run

ROWS = [
    Row("ccdc_count_corners", "ccdc.miscounted_codes", None, 0),
    Row("span_row", "blocks.span_count_50_ns", 10.0, None, "ns"),
    Row("span_stretch", "blocks.span_count_25_ns", 20.0, None, "ns", True),
    Row("overrun_window", "overrun.overrun_missed_edges", None, 0),
    Row("overrun_false", "overrun.overrun_false_edges", None, 0),
]
LOG = """Circuit: * ccdc bench
t_clk               =  1.356114e-10 targ=  1.629175e-08 trig=  1.615614e-08
ring_3 = 1.367353e-09
Stack = 0 bytes.
miscounted_codes = 0
p_200 = 4.1e-4,0.000000e+00
"""
SIM = """ccdc slow_cold: t_clk=1.3561e-10, ring_3=1.3674e-09, miscounted_codes=0, p_200=0.00041
Not a sign-off. Schematic of nx_inv_2; runs in build/crossings/slow_cold/ccdc/spec
"""


def run(bench, **figures):
    return Run("slow_cold", bench, {name: list(values) for name, values in figures.items()})


# PARSING

def test_figures_are_read_from_a_log():
    assert crossings.log_figures(LOG) == {"t_clk": [1.356114e-10], "ring_3": [1.367353e-09],
                                          "miscounted_codes": [0.0], "p_200": [4.1e-4]}


def test_a_garbled_value_is_kept_as_text():
    found = crossings.log_figures("a = failed\nb = nan\nc = 1.5e-9\n")
    assert found == {"a": ["failed"], "b": ["nan"], "c": [1.5e-9]}


def test_a_run_takes_the_log_figures_and_the_names_signoff_could_not_read():
    said = SIM.replace("ring_3=1.3674e-09", "ring_3=none")
    found = crossings.read_run("slow_cold", "ccdc", said, [LOG])
    assert found.fault is None
    assert found.figures["ring_3"] == [1.367353e-09, "none"]


@pytest.mark.parametrize("said, returncode, fault", [
    ("ccdc slow_cold: ngspice: Error: singular matrix; see build/x/run.log\n", 1, "ngspice: Error"),
    ("ccdc slow_cold: no line 'name = number' was printed\n", 0, "no line"),
    ("SIGNOFF ERROR: there is no bench ccdc\n", 2, "printed no line"),
    (SIM, 1, "exited with 1"),
])
def test_a_crashed_run_is_a_fault(said, returncode, fault):
    found = crossings.read_run("slow_cold", "ccdc", said, [LOG], returncode)
    assert fault in found.fault
    assert crossings.judge(found, ROWS).verdict == "no value"


def test_a_run_with_no_figure_is_a_fault():
    found = crossings.read_run("slow_cold", "ccdc", "ccdc slow_cold: t_clk=1e-10\n", ["nothing here\n"])
    assert found.fault == "no figure was printed"


def test_a_long_summary_is_still_read_as_figures():
    said = "fine_line slow_cold: " + ", ".join(f"r_{code}=1e-10" for code in range(30)) + " and 42 more\n"
    assert crossings.read_run("slow_cold", "fine_line", said, ["r_0 = 1e-10\n"]).fault is None


# JUDGING

def test_a_known_figure_set_passes():
    line = crossings.judge(run("overrun", overrun_missed_edges=[0.0], overrun_false_edges=[0.0]), ROWS)
    assert line.verdict == "pass"
    assert [row.name for row in line.rows] == ["overrun_window", "overrun_false"]


def test_a_known_miss_names_its_row():
    line = crossings.judge(run("ccdc", miscounted_codes=[2.0]), ROWS)
    assert line.verdict == "miss"
    assert line.notes == ["missed ccdc_count_corners"]


@pytest.mark.parametrize("values", [[0.0, 1.0], [1.0, 0.0]])
def test_a_worse_value_in_either_order_misses_a_max(values):
    assert crossings.judge(run("ccdc", miscounted_codes=values), ROWS).verdict == "miss"


@pytest.mark.parametrize("values", [[12.0, 9.0], [9.0, 12.0]])
def test_a_worse_value_in_either_order_misses_a_min(values):
    found = run("blocks", span_count_50_ns=values, span_count_25_ns=[30.0])
    assert crossings.judge(found, ROWS).verdict == "miss"


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0)])
def test_a_miss_on_either_row_misses_the_line(first, second):
    found = run("overrun", overrun_missed_edges=[first], overrun_false_edges=[second])
    assert crossings.judge(found, ROWS).verdict == "miss"


def test_a_stretch_miss_is_noted_but_passes():
    line = crossings.judge(run("blocks", span_count_50_ns=[12.0], span_count_25_ns=[15.0]), ROWS)
    assert line.verdict == "pass"
    assert line.notes == ["missed span_stretch (stretch)"]


@pytest.mark.parametrize("figures", [{}, {"miscounted_codes": ["failed"]}, {"miscounted_codes": ["none"]},
                                     {"miscounted_codes": [0.0, "none"]}, {"miscounted_codes": []}])
def test_a_missing_or_garbled_figure_has_no_value(figures):
    line = crossings.judge(Run("slow_cold", "ccdc", figures), ROWS)
    assert line.verdict == "no value"
    assert line.notes == ["no value for miscounted_codes"]


def test_a_figure_that_blocks_reads_must_be_there():
    assert crossings.judge(run("rx_buffer", t_clk=[1e-10]), ROWS, ["t_clk", "t_clkb"]).verdict == "no value"
    assert crossings.judge(run("rx_buffer", t_clk=[1e-10], t_clkb=[1e-10]), ROWS, ["t_clk", "t_clkb"]).verdict == "no row"


def test_the_delay_range_needs_the_line_runs():
    found = crossings.delay_range("slow_cold", {"ccdc": run("ccdc", miscounted_codes=[0.0])})
    assert found.fault
    assert crossings.judge(found, ROWS).verdict == "no value"


# ROWS AND CONFIGURATION

def test_rows_with_corners_or_samples_are_left_out(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "a"\nfigure = "x.a"\nmin = 1\n\n'
        '[[spec]]\nname = "b"\nfigure = "x.b"\nmax = 2\ncorners = ["typ"]\nreason = "r"\n')
    (tmp_path / "main.toml").write_text(
        'include = "limits.toml"\n\n[[spec]]\nname = "c"\nfigure = "x.c"\nmax = 0\nsamples = 10\n\n'
        '[[spec]]\nname = "d"\nfigure = "y.d"\nmax = 3\nunit = "ps"\nstretch = true\n')
    assert crossings.load_rows("main.toml", tmp_path) == [Row("a", "x.a", 1, None), Row("d", "y.d", None, 3, "ps", True)]


def test_the_run_configuration_holds_the_cells_and_the_block_benches_alone():
    narix = ('include = "signoff/narix.limits.toml"\n[library]\ncells = ["nx_inv_1"]\nschematic = "b/{cell}.spice"\n'
             '[[cell]]\nname = "fine_line"\nlayout = "l.gds"\nschematic = ["a.sp", "b.sp"]\n'
             '[[bench]]\nname = "ccdc"\ndeck = "benches/ccdc.sp"\n'
             '[[bench]]\nname = "overrun"\ndeck = "benches/overrun.sp"\npost = "python3 -m x \\"y\\""\n'
             '[[bench]]\nname = "loop"\ncommand = "python3 -m narix.bench loop"\n'
             '[[spec]]\nname = "a"\nfigure = "ccdc.a"\nmax = 0\n')
    written = tomllib.loads(crossings.run_config(narix, "signoff/crossings.toml", ("ccdc", "overrun")))
    source = tomllib.loads(narix)
    assert written["include"] == "signoff/crossings.toml"
    assert written["library"] == source["library"] and written["cell"] == source["cell"]
    assert written["bench"] == source["bench"][:2]
    assert "spec" not in written


def test_every_block_bench_is_in_the_configuration():
    settings = tomllib.loads((crossings.ROOT / crossings.NARIX).read_text())
    names = [bench["name"] for bench in settings["bench"]]
    assert set(crossings.BLOCKS) <= set(names)
    corners = tomllib.loads((crossings.ROOT / crossings.CORNERS).read_text())["corner"]
    assert [corner["name"] for corner in corners] == ["slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs"]


def test_a_row_prints_its_bound():
    assert ROWS[0].text() == "ccdc_count_corners: miscounted_codes ≤ 0"
    assert ROWS[2].text() == "span_stretch: span_count_25_ns ≥ 20 ns (stretch)"
    assert Row("duty", "duty.duty_50_pct", 47.0, 53.0, "%").text() == "duty: duty_50_pct 47 to 53 %"


def test_the_tree_state_says_when_it_moved():
    assert crossings.tree_text(([], ""), ([], "")) == "clean"
    assert crossings.tree_text((["a.sp"], "x"), (["a.sp"], "x")) == "dirty: a.sp"
    assert "changed during the run" in crossings.tree_text((["a.sp"], "x"), (["a.sp", "b.sp"], "y"))
