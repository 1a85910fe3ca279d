"""The blocks bench: delay tables, coverage of the delay range and the model's lock figures."""

import numpy as np

from . import logic_bench, model, tables
from .model import ModelError, load_params
from .params import parameter_file
from .spice import PERIOD, BenchError, many_block_figures, print_figure

CCDC_POINTS = (1, 2, 3, 4, 5, 8, 16, 31, 32, 63)
TABLE_BENCHES = {"coarse_line": [f"r_{code}" for code in range(32)], "fine_line": [f"r_{code}" for code in range(32)],
                 "ccdc": [f"d_{count}" for count in CCDC_POINTS] + ["t0", "tr", "width"]}
LOCK_FIGURES = ("cold_lock_50_cycles", "cold_lock_400_cycles", "cold_lock_25_cycles", "relock_200_cycles")


def merged(*wanted):
    """One {bench: figure names} from several, with the names of a bench joined."""
    result = {}
    for benches in wanted:
        for bench, names in benches.items():
            result[bench] = sorted(set(result.get(bench, [])) | set(names))
    return result


MODEL_BENCHES = merged(TABLE_BENCHES, model.FIGURES, model.PD_FIGURES)
# The detector's distance from a rail after its retiming edge, from the same bbpd run as the model's figures
RAIL_FIGURES = {"bbpd": ["late_off_rail_pct"]}


def corner_tables(corner, figures=None):
    figures = figures or many_block_figures(corner, TABLE_BENCHES)
    coarse, fine, ccdc = figures["coarse_line"], figures["fine_line"], figures["ccdc"]
    table = tables.Tables.from_points([(count, ccdc[f"d_{count}"]) for count in CCDC_POINTS],
                                      r_coarse=np.array([coarse[f"r_{code}"] for code in range(32)]),
                                      r_fine=np.array([fine[f"r_{code}"] for code in range(32)]),
                                      d_fix=0.0)
    return table, ccdc


def recovery(ccdc):
    """A cell is idle once its done pulse has ended; a quarter ring period is kept as margin before the next trigger."""
    return ccdc["width"] + 0.25 * ccdc["tr"]


def coverage(table, ccdc):
    rest = recovery(ccdc)
    for name, frequency, mode in (("span_count_25_ns", 25e6, "count"), ("span_count_50_ns", 50e6, "count"),
                                  ("span_count_250_ns", 250e6, "count"), ("span_bypass_250_ns", 250e6, "bypass"),
                                  ("span_bypass_400_ns", 400e6, "bypass")):
        print_figure(name, tables.span(table, 1 / frequency, mode, rest) * 1e9)
    n_max = tables.count_limit(table, 1 / 50e6, rest)
    print_figure("coarse_range_per_count_step", tables.coarse_range_per_count_step(table, n_max))
    print_figure("fine_range_per_coarse_step", tables.fine_range_per_coarse_step(table))


def committed_check(corner, figures):
    """The loop bench takes its tables from the committed model parameters of the corner, so each figure it takes
    from there must equal this run's own block benches."""
    from .loop import committed_figures, stale_figures   # loop imports this module
    stale = stale_figures(committed_figures(corner), figures)
    for name in stale:
        print(f"committed model figure {name} differs from this run's block bench")
    print_figure("params_stale_figures", len(stale))


def drift_temperatures(corner):
    return [corner.temp + step for step in logic_bench.drifts(corner.temp)]


def committed_drift(corner):
    """Block figures at the drift temperatures from the committed model parameters of the corner.

    python3 -m narix.params writes them in one run with the corner's own figures, which row params_current holds
    equal to this run's benches. A missing or garbled file, or one without exactly the corner's drift
    temperatures, fails."""
    path = parameter_file(corner.name)
    try:
        params = load_params(path)
    except ModelError as error:
        raise BenchError(f"the model parameters in {path} cannot be used: {error}") from None
    drift = {temp: figures for temp, figures in params.source.items() if temp != params.temp}
    wanted = sorted(drift_temperatures(corner))
    if len(drift) != len(wanted) or any(abs(a - b) > 1e-9 for a, b in zip(sorted(drift), wanted)):
        raise BenchError(f"{path} holds drift tables at {sorted(drift)} C, not at {wanted} C")
    return drift


def corner_params(corner, figures, drift=None):
    return model.params_from_figures(figures, corner.temp, drift, corner.name)


def blocks(corner):
    """Coverage from the transistor line benches, the detector's rail figure, then the model's lock figures at the
    same corner, with the drift temperatures' tables from the committed parameters."""
    figures = many_block_figures(corner, merged(MODEL_BENCHES, RAIL_FIGURES))
    drift = committed_drift(corner)
    table, ccdc = corner_tables(corner, figures)
    coverage(table, ccdc)
    print_figure("bbpd_late_off_rail_pct", figures["bbpd"]["late_off_rail_pct"])
    committed_check(corner, figures)

    params = corner_params(corner, figures, drift)
    found, results = logic_bench.lock_figures(params, work=corner.folder / "lock")
    for line in logic_bench.misses(results):
        print(f"model case {line}")
    for name in LOCK_FIGURES:
        print_figure(name, found[name])


def model_skew(params, codes, temp=None):
    """Skew of the rising fb edge against fe at held codes, wrapped into half a period either side."""
    delay = model.loop_delay(params, codes, PERIOD, temp)
    return (delay + PERIOD / 2) % PERIOD - PERIOD / 2


def settle_model(corner, figures, anchor, anchor_skew, start, ratios, cycles):
    """The model tracking from the settling run's start codes, its fixed delay set so that it gives the core's
    skew anchor_skew at the codes anchor (the zero-skew codes, where the loop rests).

    Returns the skew of every rising fb edge, from the first fe edge after the clk_div edge at which tracking
    begins, as the settling run counts them.
    """
    params = corner_params(corner, figures)
    codes = model.Codes(anchor.count, anchor.invert, 0, anchor.coarse, anchor.fine)
    now = params.at().fixed[0, codes.invert, codes.invert]
    params = params.with_fixed_delay(now + anchor_skew - model_skew(params, codes), invert=codes.invert)
    run = logic_bench.settle(params, model.Codes(start.count, start.invert, 0, start.coarse, start.fine), 1 / PERIOD,
                             cycles, ratios[0], ratios[1], work=corner.folder / "model_settle")
    if not np.any(run.tracking):
        raise model.ModelError("the model's settling run never started tracking")
    return tracked_skews(run.edges, run.times[int(np.argmax(run.tracking))], PERIOD)


def tracked_skews(edges, t_from, period):
    """Skews of the rising fb edges whose fe edge comes after t_from.

    In the model a clk_div edge falls on an fe edge, while in the core it comes div4's latency later, so
    the fe edge at t_from itself belongs to the cycle before. Each fb edge is counted at the fe edge it is
    compared with, never at its own time, which lies before or after that fe edge with the sign of its skew.
    """
    edges = np.asarray(edges, dtype=float).reshape(-1, 2)
    fe = edges[:, 0] - edges[:, 1]
    return edges[fe > t_from + period / 2, 1]
