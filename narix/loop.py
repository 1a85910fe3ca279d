"""The loop bench: held-code runs, the fine sweep, the settling run and the transistor run."""

import dataclasses
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, sweep, tables
from .blocks import CCDC_POINTS, MODEL_BENCHES, corner_tables, recovery, merged
from .model import ModelError, figure, load_params
from .params import parameter_file
from .spice import (CHAIN_NICE, MAX_STEP, PERIOD, ROOT, BenchError, Report, many_block_figures, read_waves,
                    run_ngspice)

STEP_LSB = 16
SETTLE_WINDOW_LSB = 4
SETTLE_UPDATES = 24
TRANSISTOR_CYCLES = 10
TRANSISTOR_START = 7
LEAD_CYCLES = 8
HELD_CYCLES = 8
GUARD_COUNT = 2
PD_OFFSET_BOUND = 15e-12
# A stand-in further than this from the transistor cells at the same codes is broken, not worth trimming.
TRIM_LIMIT = 25e-12
ANCHOR_PROBES = ["v(xcore.fe)", "v(xcore.fb)"]
STAND_IN_CYCLES = 11
# A cell raises done on the (code + 1)-th edge of its counter clock: the code-th edge brings the count to all
# ones and the done flop takes the match on the next one (the cell's note, Edge count).
COUNTER_EDGES_AHEAD = 1
# Input bridge and d_cosim of the behavioural cells, 1 ps each, before done starts its ramp
BRIDGE_LAG = 2e-12

# Static runs toggle the select word's ready bit every reference period from here
READY_TOGGLE = 0.1e-9
# The bank loads a word two to three combiner edges after its ready toggle, so a sweep code is held for two
# reference periods and the second rising edge is the one measured.
SWEEP_HOLD = 2

# The zero-skew fine code is kept four codes from either end, so the sweep window fits with a code to spare.
FINE_WINDOW = (4, 27)
FINE_CENTRE = 15

STATIC_PROBES = ["v(xcore.fe)", "v(xcore.fb)", "v(clk_out)", "v(ctl_pd_late)", "i(vcore)"]
LEAF_PROBES = ["v(leaf)", "v(data_fe)"]
CELL_DELAY_PROBES = ["v(xcore.clk)", "v(xcore.clk_b)", "v(xcore.done_a)", "v(xcore.done_b)", "v(xcore.fine_out)"]
PROBES = STATIC_PROBES + ["v(ctl_locked)", "v(ctl_tracking)", "v(xcore.done_a)", "v(xcore.done_b)"]
CELL_PROBES = ["v(xcore.xcells.xcella.ck)", "v(xcore.xcells.xcellb.ck)", "v(xcore.xcells.xcella.ckm)",
               "v(xcore.xcells.xcellb.ckm)", "v(xcore.clk)", "v(xcore.clk_b)", "v(data_fe)"]


@dataclasses.dataclass
class Codes:
    count: int
    invert: int
    coarse: int
    fine: int

    def levels(self, vdd, skip=()):
        """Static code sources for a run without the controller.

        ready toggles every reference period from 0.1 ns, so the bank loads the word within its first few
        combiner edges whatever state its ready flops power up in, before the count reaches the cells.
        """
        bits = {f"count{bit}": self.count >> bit & 1 for bit in range(6)}
        bits |= {f"cs{bit}": int(bit < self.coarse) for bit in range(32)}
        bits |= {f"fs{bit}": int(bit < self.fine) for bit in range(31)}
        bits |= {"invert": self.invert, "bypass": 0, "run": 1}
        lines = [f"vcode_{node} ctl_{node} 0 {vdd * level:g}" for node, level in bits.items() if node not in skip]
        if "sel_ready" not in skip:
            lines.append(f"vcode_sel_ready ctl_sel_ready 0 pulse(0 {vdd:g} {READY_TOGGLE:g} 40p 40p "
                         f"{PERIOD - 40e-12:g} {2 * PERIOD:g})")
        return "\n".join(lines)

    def text(self):
        return f"count {self.count} invert {self.invert} coarse {self.coarse} fine {self.fine}"


# DECKS
def transient(corner, name, cycles, probes, step=MAX_STEP, stop_when=None):
    stop = cycles * PERIOD
    return "\n".join([
        # XSPICE sets trtol to 1, which cost 45% more time points here and gave more co-simulation
        # time reversals, not fewer; 7 is ngspice's own default.
        ".option method=trap xtrtol=7",
        f".tran 1p {stop:.4g} 0 {step} uic",
        # only the probes are kept, which holds a long run's memory to a few hundred megabytes
        f".save {' '.join(probes)}",
        ".control",
        "set num_threads=1",
        *([f"stop when {stop_when}"] if stop_when else []),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {corner.folder}/{name}_waves.txt {' '.join(probes)}",
        ".endc",
    ])


LOGIC_OUTPUTS = (["ctl_run"] + [f"ctl_count{bit}" for bit in range(5, -1, -1)] + ["ctl_invert", "ctl_bypass"]
                 + [f"ctl_cs{bit}" for bit in range(31, -1, -1)] + [f"ctl_fs{bit}" for bit in range(30, -1, -1)]
                 + ["ctl_locked", "ctl_tracking", "ctl_sel_ready"])
LOGIC_INPUTS = ["ctl_clk_div", "ctl_rst_n", "ctl_pd_late", "ctl_overrun", "ctl_boot"]


def harness(behavioural):
    cells = "benches/behav/ccdc_pair_behav.sp" if behavioural else "spice/ccdc.sp"
    return f".include {cells}\n.include benches/loop/harness.sp"


def compile_logic(corner, codes, ratios, top, extra=()):
    """The RTL controller, compiled here with the preset codes for d_cosim."""
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", str(corner.folder / top),
               f"-DPRESET_COUNT={codes.count}", f"-DPRESET_COARSE={codes.coarse}", f"-DPRESET_FINE={codes.fine}",
               f"-DPRESET_INVERT={codes.invert}", f"-DFINE_PER_COARSE={ratios[0]}", f"-DCOARSE_PER_COUNT={ratios[1]}",
               *map(str, extra), str(ROOT / "benches/cosim/narix_ctrl_cosim.v"),
               *map(str, sorted((ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()[:300]}")


def reset_source():
    """A reset pulse from 20 to 50 ps, then three boot pulses that load the preset codes before the first cycle.

    The reset starts high, because a reset that is low from time zero gives Icarus no edge.
    """
    return "\n".join(["vrst ctl_rst_n 0 pwl(0 {vdd} 20p {vdd} 25p 0 50p 0 55p {vdd})",
                      "vboot ctl_boot 0 pulse(0 {vdd} 100p 5p 5p 20p 50p 3)"])


def controller(corner, codes, ratios):
    """The controller alone in d_cosim, for runs with the transistor cells."""
    compile_logic(corner, codes, ratios, "narix_ctrl_cosim")
    digital_in = " ".join("d_" + name for name in LOGIC_INPUTS)
    digital_out = " ".join("d_" + name for name in LOGIC_OUTPUTS)
    return "\n".join([
        reset_source(),
        f"actrl_in [{' '.join(LOGIC_INPUTS)}] [{digital_in}] ctrl_adc",
        ".model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p",
        f"actrl [{digital_in}] [{digital_out}] ctrl_model",
        '.model ctrl_model d_cosim simulation="ivlng" sim_args=["narix_ctrl_cosim"] delay=1p',
        f"actrl_out [{digital_out}] [{' '.join(LOGIC_OUTPUTS)}] ctrl_dac",
        ".model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=40p t_fall=40p",
    ])


def behavioural_logic(corner, codes, ratios, cell, report):
    """Controller and behavioural cells in one d_cosim, since ngspice runs one co-simulation a process."""
    compile_logic(corner, codes, ratios, "narix_settle_cosim",
                  [f"-DCCDC_T0_PS={cell.t0 * 1e12:.2f}", f"-DCCDC_TR_PS={cell.tr * 1e12:.3f}",
                   f"-DCCDC_LAG_PS={BRIDGE_LAG * 1e12 + cell.edge * 1e12 / 2:.2f}",
                   ROOT / "benches/cosim/narix_settle_cosim.v", ROOT / "benches/behav/ccdc_behav.v"])
    report.line(f"behavioural cells: t0 {cell.t0 * 1e12:.1f} ps, tr {cell.tr * 1e12:.2f} ps, "
                f"done ramp {cell.edge * 1e12:.1f} ps")
    return "\n".join([reset_source(), ".global " + " ".join(LOGIC_INPUTS + LOGIC_OUTPUTS),
                      f".param done_ramp={cell.edge:.4e}"])


def waves(corner, name, probes):
    return read_waves(corner.folder, name, probes)


# FIGURES FROM WAVES
def edge_skews(data, vdd, t_from, t_to):
    """Skew of each rising fb edge against the rising fe edge, positive when fb is late, in the window."""
    time = data["time"]
    fe = measure.crossings(time, data["v(xcore.fe)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2, "rise")
    fe = fe[(fe >= t_from) & (fe <= t_to)]
    return fe, measure.skew(fe, fb, PERIOD)


def leaf_skews(data, vdd, fe_edges):
    """Skew of the rising tree leaf edge against the rising data_fe edge that goes with each fe edge, positive when
    the leaf is late. The lanes sample at the leaf, and their data arrive through data_fe."""
    time = data["time"]
    if "v(leaf)" not in data or "v(data_fe)" not in data:
        raise BenchError("the run has no tree leaf or data receiver wave")
    fe_edges = np.asarray(fe_edges, dtype=float)
    data_edges = measure.crossings(time, data["v(data_fe)"], vdd / 2, "rise")
    leaf = measure.crossings(time, data["v(leaf)"], vdd / 2, "rise")
    if not fe_edges.size or not data_edges.size or not leaf.size:
        raise BenchError("no fe, data_fe or leaf edge to pair")
    paired = data_edges[np.argmin(np.abs(data_edges[None, :] - fe_edges[:, None]), axis=1)]
    if np.any(np.abs(paired - fe_edges) > PERIOD / 4):
        raise BenchError("an fe edge has no data_fe edge within a quarter period")
    return measure.skew(paired, leaf, PERIOD)


def decisions(data, vdd, fe_edges):
    """The retimed PD output half a period after each sampling edge, once the falling-edge flop has taken it."""
    time = data["time"]
    return np.interp(fe_edges + 0.75 * PERIOD, time, data["v(ctl_pd_late)"]) > vdd / 2


def cell_delays(data, vdd, trigger, done, t_from):
    """Trigger to done of each activation that starts after t_from."""
    time = data["time"]
    starts = measure.crossings(time, data[trigger], vdd / 2, "rise")
    ends = measure.crossings(time, data[done], vdd / 2, "rise")
    delays = []
    for start in starts[starts >= t_from]:
        later = ends[ends > start]
        if later.size:
            delays.append(later[0] - start)
    return np.array(delays)


def code_trace(text):
    """The controller's own line for each update: time in ps, count, invert, coarse, fine, locked, tracking."""
    rows = re.findall(r"narix_codes (\d+) count (\d+) invert (\d+) coarse (\d+) fine (\d+) locked (\d+) tracking (\d+)", text)
    if not rows:
        raise BenchError("the controller printed no code trace")
    return np.array(rows, dtype=float)


def start_codes(zero):
    """The settling run starts STEP_LSB fine codes from the zero-skew code, on the side that needs no carry."""
    fine = zero.fine + STEP_LSB if zero.fine + STEP_LSB <= 31 else zero.fine - STEP_LSB
    return Codes(zero.count, zero.invert, zero.coarse, fine)


def rest_fine(trace, t_from):
    """Mean fine code of the updates from t_from (seconds) on; the last code when there are none."""
    inside = trace[:, 0] * 1e-12 >= t_from
    return float(np.mean(trace[inside, 4])) if np.any(inside) else float(trace[-1, 4])


def settled_cycle(skews, window):
    """Index of the first cycle after the last one outside the window (0 when none is outside)."""
    outside = np.flatnonzero(np.abs(skews) > window)
    return int(outside[-1]) + 1 if outside.size else 0


# LOCK POINT FROM THE TABLES
FIXED_BENCHES = {"rx_buffer": ["t_clk"], "edge_combiner": ["t_set"], "out_driver": ["t_drv", "t_rep"],
                 "select_bank": ["t_fine_rise", "t_coarse_rise"]}
PLAN_BENCHES = merged(MODEL_BENCHES, FIXED_BENCHES)


def fixed_delay(figures):
    """fe to fb less the cells and lines: receiver distribution, combiner, select bank settling delays, driver and
    replica, from their benches."""
    return (figures["rx_buffer"]["t_clk"] + figures["edge_combiner"]["t_set"]
            + figures["select_bank"]["t_fine_rise"] + figures["select_bank"]["t_coarse_rise"]
            + figures["out_driver"]["t_drv"] + figures["out_driver"]["t_rep"])


@dataclasses.dataclass
class Plan:
    table: tables.Tables
    ccdc: dict
    figures: dict
    lsb: float

    def lock(self, d_fix):
        """Codes at the lowest count from the guard up, without invert first, whose delay lands within half a fine
        step of the best lock's whole number of periods.

        Many count and coarse pairs reach about the same delay, so the code with the smallest error alone jumps
        to another count when a block moves by a few picoseconds, and the runs then start from untried codes.
        The lowest count that fits stays put.
        """
        best = tables.lock_codes(dataclasses.replace(self.table, d_fix=d_fix % PERIOD), PERIOD,
                                 guard_count=GUARD_COUNT, fine_window=FINE_WINDOW, recovery=recovery(self.ccdc))
        half_step = tables.largest_fine_step(self.table) / 2
        for count in range(GUARD_COUNT, best.count):
            for invert in (False, True):
                fit = self.nearest(d_fix, tables.Lock(count, invert, best.coarse, best.fine, best.k, 0.0))
                if abs(fit.error) <= half_step:
                    return fit
        return best

    def nearest(self, d_fix, lock, centred=False):
        """Codes of the lock's count, invert and period whose delay lands closest to lock with the fixed delay d_fix,
        the fine code inside FINE_WINDOW; of codes within half a fine step of the best, the one with the coarse code
        nearest the lock's is kept, or with centred the one with the fine code nearest FINE_CENTRE."""
        table = dataclasses.replace(self.table, d_fix=d_fix % PERIOD)
        candidates = [(coarse, fine) for coarse in range(32) for fine in range(FINE_WINDOW[0], FINE_WINDOW[1] + 1)]
        errors = np.array([tables.delay(table, lock.count, lock.invert, coarse, fine, PERIOD) - lock.k * PERIOD
                           for coarse, fine in candidates])
        close = np.flatnonzero(np.abs(errors) <= np.min(np.abs(errors)) + tables.largest_fine_step(table) / 2)
        if centred:
            best = min(close, key=lambda index: (abs(candidates[index][1] - FINE_CENTRE), abs(errors[index])))
        else:
            best = min(close, key=lambda index: (abs(candidates[index][0] - lock.coarse), abs(errors[index])))
        coarse, fine = candidates[best]
        return tables.Lock(lock.count, lock.invert, coarse, fine, lock.k, float(errors[best]))

    def ratios(self, count):
        return (tables.ratio_fine_per_coarse(self.table), tables.ratio_coarse_per_count(self.table, count))


def plan_from_figures(figures):
    table, ccdc = corner_tables(None, figures)
    table = dataclasses.replace(table, d_fix=fixed_delay(figures) % PERIOD)
    lsb = (table.r_fine[-1] - table.r_fine[0]) / 31
    return Plan(table, ccdc, figures, lsb)


def committed_figures(corner):
    """The block figures of the corner at its temperature from the committed model parameters (python3 -m
    narix.params writes them from the block benches). The blocks bench of the same run compares every one of
    them with its own benches (figure params_stale_figures). A missing file, a garbled one, one of another
    corner or one without a figure the plan needs fails."""
    path = parameter_file(corner.name)
    if not path.is_file():
        raise BenchError(f"{path} is missing; the loop bench at {corner.name} takes its tables from it "
                         f"(python3 -m narix.params writes it)")
    try:
        params = load_params(path)
        figures = params.source[params.temp]
        for bench, names in PLAN_BENCHES.items():
            for name in names:
                figure(figures, bench, name)
    except ModelError as error:
        raise BenchError(f"the model parameters in {path} cannot be used: {error}") from None
    if params.corner != corner.name or abs(params.temp - corner.temp) > 1e-9:
        raise BenchError(f"{path} holds {params.corner} at {params.temp:g} C, not {corner.name} at {corner.temp:g} C")
    return figures


def stale_figures(committed, fresh, wanted=None, tolerance=1e-14):
    """Names (bench.figure) of the figures the plan takes whose committed value differs from the fresh one by more
    than the tolerance: 0.01 ps, as every one is a time in seconds or a decision of 0 or 1. A figure missing on
    either side counts too."""
    wanted = PLAN_BENCHES if wanted is None else wanted
    if not any(wanted.values()):
        raise BenchError("no committed figure to compare")
    stale = []
    for bench, names in wanted.items():
        for name in names:
            old, new = committed.get(bench, {}).get(name), fresh.get(bench, {}).get(name)
            if old is None or new is None or not abs(float(old) - float(new)) <= tolerance:
                stale.append(f"{bench}.{name}")
    return stale


def plan(corner, report):
    table_plan = plan_from_figures(committed_figures(corner))
    report.line(f"fine LSB {table_plan.lsb * 1e12:.2f} ps; fixed delay from the block figures of "
                f"{parameter_file(corner.name).name} {table_plan.table.d_fix * 1e12:.1f} ps")
    return table_plan


def as_codes(lock):
    return Codes(lock.count, int(lock.invert), lock.coarse, lock.fine)


# HELD-CODE RUN
@dataclasses.dataclass
class Held:
    skew: float
    steady_cycle: int
    cell_delay: float
    fine_phase: float
    done_rise: float     # 20 to 80% rise time of that cell's done
    leaf_skew: float     # tree leaf against data_fe


def held_run(corner, codes, report, nice=0):
    """The whole core on transistors at static codes; the skew once the bank holds the count."""
    probes = STATIC_PROBES + CELL_DELAY_PROBES + LEAF_PROBES
    body = "\n".join([harness(False), codes.levels(corner.vdd), transient(corner, "held", HELD_CYCLES, probes)])
    run_ngspice(corner, "held", body, minutes=100, nice=nice)
    data = waves(corner, "held", probes)
    vdd = corner.vdd
    edges, skews = edge_skews(data, vdd, 0.0, data["time"][-1])
    if skews.size < 4:
        raise BenchError(f"the held-code run gave only {skews.size} fb edges")

    # The count reaches the cells at the bank's first strobe. The skew then repeats every clk_div period
    # (four reference cycles), so it is averaged over the last four edges, and the run fails if that mean
    # still moves.
    final = float(np.mean(skews[-4:]))
    if abs(final - float(np.mean(skews[-5:-1]))) > 3e-12:
        raise BenchError(f"the held-code skew still moves over its last edges: {np.round(skews[-5:] * 1e12, 1)} ps")
    steady = int(np.flatnonzero(np.abs(skews - final) > 15e-12)[-1]) + 1 if np.any(np.abs(skews - final) > 15e-12) else 0
    t_steady = edges[steady] - 3 * PERIOD
    # The rising output edge comes from cell A, or from cell B with invert set.
    trigger, done = ("v(xcore.clk_b)", "v(xcore.done_b)") if codes.invert else ("v(xcore.clk)", "v(xcore.done_a)")
    delays = cell_delays(data, vdd, trigger, done, t_steady)
    if not delays.size:
        raise BenchError("the held-code run shows no cell activation after the bank took the count")
    rises = measure.rise_times(data["time"], data[done], 0.2 * vdd, 0.8 * vdd, t_from=t_steady)
    if not rises.size:
        raise BenchError("the held-code run shows no whole done edge after the bank took the count")
    fine_out = measure.crossings(data["time"], data["v(xcore.fine_out)"], vdd / 2, "rise")
    phase = float(np.median(np.mod(fine_out[fine_out > t_steady], PERIOD)))
    leaf = leaf_skews(data, vdd, edges)
    leaf_final = float(np.mean(leaf[-4:]))
    for cycle, (edge, value, at_leaf) in enumerate(zip(edges, skews, leaf)):
        report.line(f"trace held cycle {cycle} at {edge * 1e9:.3f} ns skew {value * 1e12:+.1f} ps "
                    f"leaf {at_leaf * 1e12:+.1f} ps")
    report.line(f"held at {codes.text()}: skew {final * 1e12:+.1f} ps from fe edge {steady}, at the tree leaf "
                f"{leaf_final * 1e12:+.1f} ps, cell delay {np.mean(delays) * 1e12:.1f} ps, "
                f"done rise {np.mean(rises) * 1e12:.1f} ps (20 to 80%)")
    report.figure("held_skew_leaf_ps", leaf_final * 1e12)
    return Held(final, steady, float(np.mean(delays)), phase, float(np.mean(rises)), leaf_final)


# FINE SWEEP
def sweep_run(corner, zero, held, lsb, report):
    """Hold each fine code of the sweep window around the zero-skew code for two reference periods, up and down.

    Each code is switched, with a toggle of ready, a quarter period after the rising edge has left the fine line.
    The bank loads it at the third combiner edge after that, so the second rising edge passes the line wholly
    under the new code and its fb edge, and the PD decision on it, belong to it. The bank's fine outputs at
    that edge are checked against the code.
    """
    codes = sweep.sweep_codes(zero.fine)
    first = held.steady_cycle + 1
    switches = [(first + SWEEP_HOLD * slot) * PERIOD + held.fine_phase + PERIOD / 4 for slot in range(len(codes) - 1)]
    cycles = int(np.ceil((switches[-1] + (SWEEP_HOLD + 2) * PERIOD) / PERIOD))
    watched = list(range(max(min(codes) - 1, 0), min(max(codes) + 1, 31)))
    bank_probes = [f"v(xcore.qf{bit})" for bit in watched]
    probes = STATIC_PROBES + ["v(xcore.fine_out)"] + LEAF_PROBES + bank_probes
    # ready toggles every period until two periods before the first switch, and then with every switch
    toggles = list(np.arange(READY_TOGGLE, switches[0] - 2 * PERIOD, PERIOD)) + switches
    ready = sweep.pwl_points([corner.vdd * (index % 2) for index in range(len(toggles) + 1)], toggles)
    body = "\n".join([harness(False),
                      zero.levels(corner.vdd, skip=[f"fs{bit}" for bit in range(31)] + ["sel_ready"]),
                      sweep.select_sources(codes, switches, corner.vdd), f"vsweep_ready ctl_sel_ready 0 pwl({ready})",
                      transient(corner, "sweep", cycles, probes)])
    run_ngspice(corner, "sweep", body, minutes=140)
    data = waves(corner, "sweep", probes)
    time, vdd = data["time"], corner.vdd

    fe, skews = edge_skews(data, vdd, switches[0] - PERIOD, time[-1] - PERIOD)
    leaf = leaf_skews(data, vdd, fe)
    late = decisions(data, vdd, fe).astype(int)
    fine_out = measure.crossings(time, data["v(xcore.fine_out)"], vdd / 2, "rise")
    fb_times = fe + skews
    passed = np.array([fine_out[fine_out < t][-1] if np.any(fine_out < t) else np.nan for t in fb_times])
    if np.any(np.isnan(passed)):
        raise BenchError("an fb edge of the sweep has no fine line edge before it")
    nearest = np.min(np.abs(passed[:, None] - np.array(switches)[None, :]), axis=1)
    if np.any(nearest < 0.3e-9):
        raise BenchError("a fine select switched within 0.3 ns of a rising edge leaving the fine line")
    slots = sweep.slot_of(passed, switches)

    # last edge of each slot
    held_codes, held_skews, held_leaf, held_late = [], [], [], []
    for slot in range(len(codes)):
        mine = np.flatnonzero(slots == slot)
        if not mine.size:
            raise BenchError(f"no fb edge passed the fine line under sweep slot {slot} (code {codes[slot]})")
        loaded = watched[0] + sum(int(np.interp(passed[mine[-1]], time, data[probe]) > vdd / 2) for probe in bank_probes)
        if loaded != codes[slot]:
            raise BenchError(f"the bank held fine {loaded} at the last edge of sweep slot {slot}, not {codes[slot]}")
        held_codes.append(codes[slot])
        held_skews.append(skews[mine[-1]])
        held_leaf.append(leaf[mine[-1]])
        held_late.append(late[mine[-1]])
    at_leaf, up, down = sweep.both_passes(held_codes, held_leaf, held_late)
    at_replica, _, _ = sweep.both_passes(held_codes, held_skews, held_late)
    for code, value, leaf_value, decision in zip(held_codes, held_skews, held_leaf, held_late):
        report.line(f"trace sweep fine {code} skew {value * 1e12:+.1f} ps leaf {leaf_value * 1e12:+.1f} ps late {decision}")
    centre = sweep.band_centre(up, down)
    report.line(f"sweep flips: up {up}, down {down}")
    report.figure("static_phase_error_ps", at_leaf * 1e12)
    report.figure("static_phase_error_replica_ps", at_replica * 1e12)
    report.figure("sweep_flip_fine", centre)
    measure.write_trace(corner.folder / "sweep_trace.csv", ["fine", "skew_ps", "leaf_skew_ps", "late"],
                        [held_codes, np.array(held_skews) * 1e12, np.array(held_leaf) * 1e12, held_late])
    return centre


# SETTLING RUN
@dataclasses.dataclass
class Settling:
    skews: np.ndarray
    settled_at: int
    rest_fine: float
    window: float


def behavioural_cell(held, count, ccdc):
    """Behavioural cells that give the transistor cells' delay inside the core at the lock count, and their done
    edge: the combiner's delay depends on the slope of done, so the stand-in ramps as long as the flop's edge."""
    tr = float(np.polyfit(np.array(CCDC_POINTS, dtype=float), [ccdc[f"d_{n}"] for n in CCDC_POINTS], 1)[0])
    return BehaviouralCell(held.cell_delay - count * tr, tr, held.done_rise / 0.6)


@dataclasses.dataclass
class BehaviouralCell:
    t0: float
    tr: float
    edge: float          # 0 to 100% ramp of done; a linear ramp spends 60% of it from 20 to 80%


def steady_skew(skews, name, edges=4):
    """Mean skew of the last edges (four make one clk_div period), which must no longer move."""
    if len(skews) < edges + 1:
        raise BenchError(f"{name}: only {len(skews)} fb edges")
    final = float(np.mean(skews[-edges:]))
    if abs(final - float(np.mean(skews[-edges - 1:-1]))) > 3e-12:
        raise BenchError(f"{name}: the skew still moves over its last edges: {np.round(skews[-edges - 1:] * 1e12, 1)} ps")
    return final


# Single fb edges of a run with the behavioural cells scatter by up to about 10 ps, because the cells' done edges
# pass through d_cosim with time reversals of up to about 8 ps at each activation (held_stand_in.log). A stand-in
# edge within half this spread of the last edges' median counts as settled.
STAND_IN_SPREAD = 25e-12


def settled_mean(skews, name, edges=3, spread=STAND_IN_SPREAD):
    """Mean skew of the trailing edges that lie within spread / 2 of the median of the last `edges`; at least
    `edges` must, or the run has not settled. A drift of more than the spread over the run leaves too few."""
    skews = np.asarray(skews, dtype=float)
    if skews.size < edges or not np.all(np.isfinite(skews)):
        raise BenchError(f"{name}: only {skews.size} usable fb edges")
    outside = np.abs(skews - np.median(skews[-edges:])) > spread / 2
    settled = skews[int(np.flatnonzero(outside)[-1]) + 1:] if np.any(outside) else skews
    if settled.size < edges:
        raise BenchError(f"{name}: the skew has not settled over its last edges: {np.round(skews[-edges - 1:] * 1e12, 1)} ps")
    return float(np.mean(settled)), int(settled.size)


def zero_held(corner, zero, report):
    """The whole core on transistors held at the zero-skew codes; the model's fixed delay is anchored here."""
    body = "\n".join([harness(False), zero.levels(corner.vdd), transient(corner, "held_zero", HELD_CYCLES, ANCHOR_PROBES)])
    run_ngspice(corner, "held_zero", body, minutes=60, nice=CHAIN_NICE)
    data = waves(corner, "held_zero", ANCHOR_PROBES)
    _, skews = edge_skews(data, corner.vdd, 0.0, data["time"][-1])
    skew = steady_skew(skews, "held_zero")
    report.line(f"held at the zero-skew codes {zero.text()}: skew {skew * 1e12:+.1f} ps (transistors)")
    return skew


def stand_in_held(corner, zero, ratios, cell, report):
    """The settling run's deck at the zero-skew codes, before the controller's first tracking move, which comes
    about ten cycles in; the behavioural cells' skew at those codes.

    The stand-in's cells take the count a few cycles later than the transistor cells do, so this run is longer
    than the held-code run, and it keeps only the fb edges launched before the fine code first moves. A first
    move is one LSB, so the thermometer bits either side of the preset fine code show it.
    """
    bits = {f"v(ctl_fs{bit})": bit < zero.fine for bit in (zero.fine - 1, zero.fine) if 0 <= bit <= 30}
    probes = ANCHOR_PROBES + list(bits)
    logic = behavioural_logic(corner, zero, ratios, cell, Report())
    body = "\n".join([harness(True), logic, transient(corner, "held_stand_in", STAND_IN_CYCLES, probes)])
    run_ngspice(corner, "held_stand_in", body, minutes=60, nice=CHAIN_NICE)
    data = waves(corner, "held_stand_in", probes)
    time = data["time"]

    # An fb edge near fe was launched a period earlier and took its selects by fe at the latest.
    moved = np.zeros_like(time, dtype=bool)
    for bit, high in bits.items():
        moved |= (data[bit] > corner.vdd / 2) != high
    moved &= time > 1e-9
    t_move = time[np.argmax(moved)] if np.any(moved) else time[-1]
    # At slow the stand-in settles only about eight edges in, which leaves three before the first move; the mean
    # of the settled edges takes out their scatter.
    _, skews = edge_skews(data, corner.vdd, 0.0, t_move)
    skew, used = settled_mean(skews, "held_stand_in")
    report.line(f"held at the zero-skew codes {zero.text()}: skew {skew * 1e12:+.1f} ps (behavioural cells, mean of "
                f"the last {used} of {len(skews)} edges: {' '.join(f'{value * 1e12:+.1f}' for value in skews[-used:])} ps)")
    return skew


def trimmed(cell, core_skew, stand_in_skew, report):
    """Behavioural cells moved so that the settling run's deck gives the transistor core's skew at the zero-skew
    codes. A t0 fitted to trigger-to-done alone leaves out how the combiner answers a linear done ramp, which put
    the stand-in several ps off at every corner (doc/notes/model-agreement-typical.md)."""
    trim = core_skew - stand_in_skew
    if abs(trim) > TRIM_LIMIT:
        raise BenchError(f"the behavioural cells miss the transistor core by {-trim * 1e12:+.1f} ps at the same codes")
    report.figure("stand_in_trim_ps", trim * 1e12)
    return dataclasses.replace(cell, t0=cell.t0 + trim)


def settle(corner, zero, ratios, lsb, cell, report, behavioural=True, minutes=120):
    start = start_codes(zero)
    cycles = LEAD_CYCLES + 4 * SETTLE_UPDATES
    logic = behavioural_logic(corner, start, ratios, cell, report) if behavioural else controller(corner, start, ratios)
    # The run ends when lock is asserted, since every figure of the run is decided by then.
    body = "\n".join([harness(behavioural), logic,
                      transient(corner, "settling", cycles, PROBES, stop_when=f"v(ctl_locked) > {corner.vdd / 2:g}")])
    run = run_ngspice(corner, "settling", body, minutes=minutes, nice=CHAIN_NICE)
    trace = code_trace(run.text)
    data = waves(corner, "settling", PROBES)
    time, vdd = data["time"], corner.vdd

    tracking = measure.crossings(time, data["v(ctl_tracking)"], vdd / 2, "rise")
    if not tracking.size:
        raise BenchError("the controller never loaded the start codes in the settling run")
    t_from = tracking[0]
    edges, skews = edge_skews(data, vdd, t_from, time[-1])
    if len(skews) < 10:
        raise BenchError(f"the settling run tracked for only {len(skews)} cycles")
    window = SETTLE_WINDOW_LSB * lsb
    settled_at = settled_cycle(skews, window)
    locked = measure.crossings(time, data["v(ctl_locked)"], vdd / 2, "rise")

    for cycle, (edge, value) in enumerate(zip(edges, skews)):
        report.line(f"trace settling cycle {cycle} at {edge * 1e9:.3f} ns skew {value * 1e12:+.1f} ps")
    measure.write_trace(corner.folder / "settling_trace.csv", ["cycle", "skew_ps"], [np.arange(len(skews)), skews * 1e12])
    if settled_at == len(skews):
        raise BenchError("the settling run never came inside the window")
    # Lock detect asserts after eight updates inside its window, so the last eight cycles must be inside ours too.
    holds = settled_at <= len(skews) - 8 and locked.size > 0
    rest = rest_fine(trace, edges[settled_at] if settled_at < len(edges) else np.inf)
    report.line(f"settling run started at {start.text()}, {STEP_LSB} LSB from the zero-skew fine code "
                f"{zero.fine}; window {window * 1e12:.1f} ps")
    report.figure("settle_locked", int(holds))
    report.figure("settle_cycles", settled_at)
    report.figure("settle_skew_ps", float(np.mean(skews[settled_at:])) * 1e12)
    report.figure("settle_rest_fine", rest)
    if locked.size:
        report.figure("settle_locked_cycles", (locked[0] - t_from) / PERIOD)
    report.figure("settle_reversals", len(run.reversals))
    report.figure("settle_reversal_max_ps", max(run.reversals, default=0.0) * 1e12)
    return Settling(skews, settled_at, rest, window)


@dataclasses.dataclass
class Agreement:
    error: float          # percent, the larger of the two parts
    cycles: float         # settling-cycle difference, percent of the run's
    rms: float            # RMS skew difference, percent of the step
    model_settled: int
    run_settled: int
    length: int


def agreement(run, model_skews, step):
    """Settling agreement in percent: the larger of the settling-cycle difference (share of the run's) and the
    RMS difference of the skew traces (share of the step), both over the cycles the two traces have in common.

    The settling run stops when lock is asserted, so its trace is usually the shorter one. A settled cycle taken
    on the longer trace could count a late exit from the window that the other trace never had the cycles to show.
    """
    model_skews = np.asarray(model_skews, dtype=float)
    if model_skews.size < 10 or not np.all(np.isfinite(model_skews)):
        raise BenchError("the model gave no usable settling trace")
    length = min(model_skews.size, run.skews.size)
    model_part, run_part = model_skews[:length], np.asarray(run.skews[:length], dtype=float)
    model_settled = settled_cycle(model_part, run.window)
    run_settled = settled_cycle(run_part, run.window)
    if run_settled == length:
        raise BenchError("the settling run is outside the window at the end of the common cycles")
    cycles = 100 * abs(model_settled - run_settled) / max(run_settled, 1)
    rms = 100 * float(np.sqrt(np.mean((run_part - model_part) ** 2))) / step
    return Agreement(max(cycles, rms), cycles, rms, model_settled, run_settled, length)


# TRANSISTOR RUN
def counted(data, vdd, trigger, ring, sample, done, t_from, t_to):
    """Ring cycles that each activation of a cell counted: rising edges of the counter clock from its trigger up
    to and including the one that goes with the last edge of the done flop's clock before done rose. Both clocks
    are buffered from one ring node, so each sample edge is paired with the counter edge nearest to it."""
    time = data["time"]
    starts = measure.crossings(time, data[trigger], vdd / 2, "rise")
    ends = measure.crossings(time, data[done], vdd / 2, "rise")
    ticks = measure.crossings(time, data[ring], vdd / 2, "rise")
    samples = measure.crossings(time, data[sample], vdd / 2, "rise")
    counts = []
    for start in starts[(starts >= t_from) & (starts <= t_to)]:
        later = ends[ends > start]
        if not later.size:
            continue
        taken = samples[(samples > start) & (samples < later[0])]
        if not taken.size or not ticks.size:
            raise BenchError(f"no sample edge between the trigger at {start * 1e9:.3f} ns and its done")
        paired = ticks[np.argmin(np.abs(ticks - taken[-1]))]
        counts.append(int(np.count_nonzero((ticks > start) & (ticks <= paired))))
    return counts


def transistor_run(corner, codes, ratios, report):
    cycles = TRANSISTOR_START + TRANSISTOR_CYCLES + 1
    probes = PROBES + CELL_PROBES
    body = "\n".join([harness(False), controller(corner, codes, ratios), transient(corner, "transistors", cycles, probes)])
    run_ngspice(corner, "transistors", body, minutes=140)
    data = waves(corner, "transistors", probes)
    time, vdd = data["time"], corner.vdd

    # The logic holds the start codes from time zero, and the bank takes its first strobe in the sixth cycle.
    t_from = TRANSISTOR_START * PERIOD
    t_to = t_from + TRANSISTOR_CYCLES * PERIOD
    edges, skews = edge_skews(data, vdd, t_from, t_to)

    # count
    cell_a = counted(data, vdd, "v(xcore.clk)", "v(xcore.xcells.xcella.ck)", "v(xcore.xcells.xcella.ckm)",
                     "v(xcore.done_a)", t_from, t_to)
    cell_b = counted(data, vdd, "v(xcore.clk_b)", "v(xcore.xcells.xcellb.ck)", "v(xcore.xcells.xcellb.ckm)",
                     "v(xcore.done_b)", t_from, t_to)
    count_right = bool(cell_a) and bool(cell_b) and all(value == codes.count + COUNTER_EDGES_AHEAD
                                                         for value in cell_a + cell_b)

    # detector sign
    late = decisions(data, vdd, edges)
    judged = np.abs(skews) > PD_OFFSET_BOUND
    sign_right = bool(np.all(late[judged] == (skews[judged] < 0)))

    # output edges
    # Every reference edge in the window must have exactly one rising clk_out edge within half a period of it.
    out_rises = measure.crossings(time, data["v(clk_out)"], vdd / 2, "rise")
    lag = float(np.median(out_rises[np.searchsorted(out_rises, edges).clip(0, out_rises.size - 1)] - edges))
    one_each = all(np.count_nonzero(np.abs(out_rises - edge - lag) < PERIOD / 2) == 1 for edge in edges)
    narrowest = measure.min_pulse(time, data["v(clk_out)"], vdd / 2, t_from, t_to)
    edges_right = one_each and narrowest >= 0.3 * PERIOD

    for cycle, (edge, value, decision) in enumerate(zip(edges, skews, late)):
        report.line(f"trace transistors cycle {cycle} at {edge * 1e9:.3f} ns skew {value * 1e12:+.1f} ps late {int(decision)}")
    measure.write_trace(corner.folder / "transistor_trace.csv", ["cycle", "skew_ps", "late"],
                        [np.arange(len(skews)), skews * 1e12, late])
    report.line(f"counter clock edges to done: cell A {cell_a}, cell B {cell_b}, code {codes.count}; "
                f"started at {codes.text()}")
    report.line(f"{int(judged.sum())} of {len(late)} decisions lie beyond the detector bound of {PD_OFFSET_BOUND * 1e12:.0f} ps")
    report.figure("transistor_count_right", int(count_right))
    report.figure("transistor_sign_right", int(sign_right))
    report.figure("transistor_edges_right", int(edges_right))
    report.figure("transistor_lock_held", int(count_right and sign_right and edges_right))
    report.figure("transistor_skew_ps", float(np.mean(skews)) * 1e12)
    # The data receiver copy on the same pad is the data's reference point, so fe must match it.
    data_edges = measure.crossings(time, data["v(data_fe)"], vdd / 2, "rise")
    report.figure("data_receiver_skew_ps", float(np.mean(measure.skew(edges, data_edges, PERIOD))) * 1e12)
    report.figure("min_pulse_pct", narrowest / PERIOD * 100)
    report.figure("power_mw", measure.mean_power(time, data["i(vcore)"], vdd, t_from, t_to) * 1e3)


# LOOP BENCH
def zero_skew(corner, report):
    """Model lock codes, the held-code run there, and the zero-skew codes from the loop's own fixed delay."""
    table_plan = plan(corner, report)
    samples = sample_start(corner)
    model = table_plan.lock(table_plan.table.d_fix)
    report.line(f"model lock codes: count {model.count} invert {int(model.invert)} coarse {model.coarse} "
                f"fine {model.fine}, {model.k} periods, predicted error {model.error * 1e12:+.1f} ps")
    held = held_run(corner, as_codes(model), report, CHAIN_NICE)
    d_fix = table_plan.table.d_fix + held.skew - model.error
    zero = table_plan.nearest(d_fix, model)
    report.line(f"zero-skew codes: count {zero.count} invert {int(zero.invert)} coarse {zero.coarse} fine {zero.fine}, "
                f"predicted error {zero.error * 1e12:+.1f} ps")
    centred = table_plan.nearest(d_fix, model, centred=True)
    report.line(f"codes for the mismatch samples: count {centred.count} invert {int(centred.invert)} "
                f"coarse {centred.coarse} fine {centred.fine}, predicted error {centred.error * 1e12:+.1f} ps; "
                f"the samples hold {samples.text()} from {parameter_file(corner.name).name}")
    report.figure("held_skew_ps", held.skew * 1e12)
    report.figure("fixed_delay_ps", (d_fix % PERIOD) * 1e12)
    report.figure("model_fixed_delay_error_ps", (held.skew - model.error) * 1e12)
    report.figure("zero_skew_fine", zero.fine)
    return table_plan, held, d_fix, as_codes(model), as_codes(zero)


# MISMATCH SAMPLES
# A sample runs only the fine table, the held-code run and the sweep, because only the static phase error is judged
# on samples. It runs in its own process and folder and, like the nominal run, starts from the committed model
# parameters of its corner, never from a result of the nominal run. Those codes carry the model's fixed-delay error (tens of ps,
# doc/notes/loop-fixed-delay.md), and the sample's own held-code run takes it out through sample_zero().

def sample_start(corner):
    """The model's lock codes at its own fixed delay, centred, from the committed parameters of the corner, as
    plan() builds them."""
    table_plan = plan_from_figures(committed_figures(corner))
    lock = table_plan.lock(table_plan.table.d_fix)
    return as_codes(table_plan.nearest(table_plan.table.d_fix, lock, centred=True))


def sample_zero(r_fine, start, skew):
    """The fine code, at the start's count, invert and coarse, whose delay cancels the skew measured at start."""
    r_fine = np.asarray(r_fine, dtype=float)
    target = r_fine[start.fine] - skew
    window = np.arange(FINE_WINDOW[0], FINE_WINDOW[1] + 1)
    best = int(window[np.argmin(np.abs(r_fine[window] - target))])
    if abs(r_fine[best] - target) > float(np.max(np.diff(r_fine))) / 2:
        raise BenchError(f"a skew of {skew * 1e12:+.1f} ps at {start.text()} needs a fine code outside the window "
                         f"{FINE_WINDOW}; the committed model parameters no longer suit the core")
    return Codes(start.count, start.invert, start.coarse, best)


def sample(corner):
    """Fine table and held-code run at sample_start() side by side, then the sweep around the sample's own
    zero-skew fine code."""
    report = Report()
    start = sample_start(corner)
    report.line(f"start codes from {parameter_file(corner.name).name}: {start.text()}")
    with ThreadPoolExecutor(2) as pool:
        table = pool.submit(many_block_figures, corner, {"fine_line": [f"r_{code}" for code in range(32)]})
        held_job = pool.submit(held_run, corner, start, report)
        fine, held = table.result()["fine_line"], held_job.result()
    r_fine = np.array([fine[f"r_{code}"] for code in range(32)])
    lsb = (r_fine[-1] - r_fine[0]) / 31
    zero = sample_zero(r_fine, start, held.skew)
    report.line(f"fine LSB {lsb * 1e12:.2f} ps; zero-skew codes: {zero.text()}")
    report.figure("held_skew_ps", held.skew * 1e12)
    report.figure("zero_skew_fine", zero.fine)
    sweep_run(corner, zero, held, lsb, report)
    report.show()


def loop(corner, settle_model):
    """Held-code run; then the sweep, the transistor run and the two anchoring runs side by side, and the settling
    run once the anchoring runs have trimmed its cells; a mismatch sample runs sample() alone. settle_model gives
    the model's skew trace on the same step as the settling run."""
    if corner.sample:
        sample(corner)
        return
    start = Report()
    table_plan, held, _, _, zero = zero_skew(corner, start)
    start.show()

    ratios = table_plan.ratios(zero.count)
    fitted = behavioural_cell(held, zero.count, table_plan.ccdc)
    anchoring, settling, sweeping, transistors = Report(), Report(), Report(), Report()
    with ThreadPoolExecutor(4) as pool:
        sweep_job = pool.submit(sweep_run, corner, zero, held, table_plan.lsb, sweeping)
        transistor_job = pool.submit(transistor_run, corner, zero, ratios, transistors)
        core = pool.submit(zero_held, corner, zero, anchoring)
        stand_in = pool.submit(stand_in_held, corner, zero, ratios, fitted, anchoring)
        try:
            zero_skew_core = core.result()
            cell = trimmed(fitted, zero_skew_core, stand_in.result(), anchoring)
            anchoring.figure("zero_held_skew_ps", zero_skew_core * 1e12)
            settle_job = pool.submit(settle, corner, zero, ratios, table_plan.lsb, cell, settling)
        finally:
            anchoring.show()
        flip = sweep_job.result()
        sweeping.show()
        run = settle_job.result()
        settling.show()
        transistor_job.result()
        transistors.show()

    model = Report()
    step = STEP_LSB * table_plan.lsb
    model_skews = settle_model(corner, table_plan.figures, zero, zero_skew_core, start_codes(zero), ratios,
                               LEAD_CYCLES + len(run.skews) + 8)
    found = agreement(run, model_skews, step)
    measure.write_trace(corner.folder / "model_trace.csv", ["cycle", "skew_ps"],
                        [np.arange(len(model_skews)), np.asarray(model_skews) * 1e12])
    model.line(f"model anchored at {zero.text()}, skew {zero_skew_core * 1e12:+.1f} ps; over the {found.length} "
               f"cycles both traces have, the model settles at cycle {found.model_settled} and the settling run at "
               f"{found.run_settled}")
    model.figure("settle_error_pct", found.error)
    model.figure("settle_error_cycles_pct", found.cycles)
    model.figure("settle_error_rms_pct", found.rms)
    model.figure("settle_rest_from_flip_lsb", run.rest_fine - flip)
    model.show()


def full(corner):
    """The settling run with every cell on transistors, for the recorded run outside CI."""
    report = Report()
    table_plan, held, _, _, zero = zero_skew(corner, report)
    ratios = table_plan.ratios(zero.count)
    settle(corner, zero, ratios, table_plan.lsb, behavioural_cell(held, zero.count, table_plan.ccdc), report,
           behavioural=False, minutes=180)
    report.show()
