"""The loop bench's runs: the settling run on behavioural cells and the transistor run."""

import dataclasses
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, tables
from .loop_bench import (CCDC_POINTS, FREQUENCY, LEAD_CYCLES, MAX_STEP, ROOT, SETTLE_UPDATES, SETTLE_WINDOW_LSB,
                         STEP_LSB, TABLE_BENCHES, TRANSISTOR_CYCLES, BenchError, corner_tables, many_block_figures,
                         figure_line, recovery, run_ngspice)

PERIOD = 1 / FREQUENCY


GUARD_COUNT = 2
STATIC_PROBES = ["v(xcore.fe)", "v(xcore.fb)", "v(clk_out)", "v(ctl_pd_late)", "i(vcore)"]
PROBES = STATIC_PROBES + ["v(ctl_locked)", "v(ctl_tracking)", "v(xcore.done_a)", "v(xcore.done_b)"]


@dataclasses.dataclass
class Codes:
    count: int
    invert: int
    coarse: int
    fine: int

    def levels(self, vdd):
        """Static code sources for a run without the controller."""
        bits = {f"count{bit}": self.count >> bit & 1 for bit in range(6)}
        bits |= {f"cs{bit}": int(bit < self.coarse) for bit in range(32)}
        bits |= {f"fs{bit}": int(bit < self.fine) for bit in range(31)}
        bits |= {"invert": self.invert, "bypass": 0, "run": 1}
        return "\n".join(f"vcode_{node} ctl_{node} 0 {vdd * level:g}" for node, level in bits.items())


class Report:
    """Lines of one run, printed together once the runs that go side by side have finished."""

    def __init__(self):
        self.lines = []

    def line(self, text):
        self.lines.append(text)

    def figure(self, name, value):
        self.lines.append(figure_line(name, value))

    def show(self):
        print("\n".join(self.lines))


# DECKS
def transient(corner, name, cycles, probes, step=MAX_STEP):
    stop = cycles * PERIOD
    return "\n".join([
        # XSPICE sets trtol to 1, which cost 45% more time points here and gave more co-simulation
        # time reversals, not fewer; 7 is ngspice's own default.
        ".option method=trap xtrtol=7",
        f".tran 1p {stop:.4g} 0 {step} uic",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {corner.folder}/{name}_waves.txt {' '.join(probes)}",
        ".endc",
    ])


LOGIC_OUTPUTS = (["ctl_run"] + [f"ctl_count{bit}" for bit in range(5, -1, -1)] + ["ctl_invert", "ctl_bypass"]
                 + [f"ctl_cs{bit}" for bit in range(31, -1, -1)] + [f"ctl_fs{bit}" for bit in range(30, -1, -1)]
                 + ["ctl_locked", "ctl_tracking"])
LOGIC_INPUTS = ["ctl_clk_div", "ctl_rst_n", "ctl_pd_late", "ctl_overrun", "ctl_boot"]


def harness(behavioural):
    cells = "benches/behav/ccdc_pair_behav.sp" if behavioural else "spice/ccdc.sp"
    return f".include {cells}\n.include benches/loop/harness.sp"


def compile_logic(corner, codes, ratios, top, extra=()):
    """The RTL controller, compiled here with the preset codes for d_cosim."""
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(corner.folder / top),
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


def behavioural_logic(corner, codes, ratios, ccdc, report):
    """Controller and behavioural cells in one d_cosim, since ngspice runs one co-simulation a process."""
    counts = np.array(CCDC_POINTS, dtype=float)
    tr, t0 = np.polyfit(counts, [ccdc[f"d_{count}"] for count in CCDC_POINTS], 1)
    compile_logic(corner, codes, ratios, "narix_settle_cosim",
                  [f"-DCCDC_T0_PS={t0 * 1e12:.2f}", f"-DCCDC_TR_PS={tr * 1e12:.3f}",
                   ROOT / "benches/cosim/narix_settle_cosim.v", ROOT / "benches/behav/ccdc_behav.v"])
    report.line(f"behavioural cells fitted: t0 {t0 * 1e12:.1f} ps, tr {tr * 1e12:.2f} ps")
    return "\n".join([reset_source(), ".global " + " ".join(LOGIC_INPUTS + LOGIC_OUTPUTS)])


def waves(corner, name, probes):
    return measure.read_wrdata(corner.folder / f"{name}_waves.txt", probes)


# FIGURES FROM WAVES
def edge_skews(data, vdd, t_from, t_to):
    """Skew of each rising fb edge against the rising fe edge, positive when fb is late, in the window."""
    time = data["time"]
    fe = measure.crossings(time, data["v(xcore.fe)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2, "rise")
    fe = fe[(fe >= t_from) & (fe <= t_to)]
    return fe, measure.skew(fe, fb, PERIOD)


def start_codes(lock):
    """The settling run starts STEP_LSB fine codes away from the lock, on the side that needs no carry."""
    fine = lock.fine + STEP_LSB if lock.fine + STEP_LSB <= 31 else lock.fine - STEP_LSB
    return Codes(lock.count, int(lock.invert), lock.coarse, fine)


def code_trace(text):
    """The controller's own line for each update: time, count, invert, coarse, fine, locked, tracking."""
    rows = re.findall(r"narix_codes (\d+) count (\d+) invert (\d+) coarse (\d+) fine (\d+) locked (\d+) tracking (\d+)", text)
    if not rows:
        raise BenchError("the controller printed no code trace")
    return np.array(rows, dtype=float)


def settle(corner, lock, ratios, lsb, ccdc, report, behavioural=True, minutes=25):
    start = start_codes(lock)
    cycles = LEAD_CYCLES + 4 * SETTLE_UPDATES
    logic = behavioural_logic(corner, start, ratios, ccdc, report) if behavioural else controller(corner, start, ratios)
    body = "\n".join([harness(behavioural), logic, transient(corner, "settling", cycles, PROBES)])
    code_trace(run_ngspice(corner, "settling", body, minutes=minutes))
    data = waves(corner, "settling", PROBES)
    time, vdd = data["time"], corner.vdd

    tracking = measure.crossings(time, data["v(ctl_tracking)"], vdd / 2, "rise")
    if not tracking.size:
        raise BenchError("the controller never loaded the start codes in the settling run")
    t_from = tracking[0]
    edges, skews = edge_skews(data, vdd, t_from, time[-1])
    if len(skews) < 10:
        raise BenchError(f"the settling run tracked for only {len(skews)} cycles")
    outside = np.flatnonzero(np.abs(skews) > SETTLE_WINDOW_LSB * lsb)
    settled_at = int(outside[-1]) + 1 if outside.size else 0
    rises = measure.crossings(time, data["v(ctl_locked)"], vdd / 2, "rise")
    falls = measure.crossings(time, data["v(ctl_locked)"], vdd / 2, "fall")
    locked_from = rises[-1] if rises.size and (not falls.size or falls[-1] < rises[-1]) else None

    for cycle, (edge, value) in enumerate(zip(edges, skews)):
        report.line(f"trace settling cycle {cycle} at {edge * 1e9:.3f} ns skew {value * 1e12:+.1f} ps")
    np.savetxt(corner.folder / "settling_trace.csv", np.column_stack([np.arange(len(skews)), skews * 1e12]),
               delimiter=",", header="cycle,skew_ps", comments="")
    if outside.size == len(skews):
        raise BenchError("the settling run never came inside the window")
    # The last eight cycles must be inside the window and locked, so a run that only grazes it does not count.
    holds = settled_at <= len(skews) - 8 and locked_from is not None
    report.line(f"settling run started at fine {start.fine}, {STEP_LSB} LSB from the model's lock codes; "
          f"window {SETTLE_WINDOW_LSB * lsb * 1e12:.1f} ps")
    report.figure("settle_locked", int(holds))
    report.figure("settle_cycles", settled_at)
    # Tracking can start a cycle or two before the bank's first strobe, so the step is read at the fifth cycle.
    report.figure("settle_step_lsb", (skews[4] - np.mean(skews[settled_at:])) / lsb)
    report.figure("settle_skew_ps", float(np.mean(skews[settled_at:])) * 1e12)
    if locked_from is not None:
        report.figure("settle_locked_cycles", (locked_from - t_from) / PERIOD)


# TRANSISTOR RUN
PD_OFFSET_BOUND = 15e-12
TRANSISTOR_START = 7
CELL_PROBES = ["v(xcore.xcells.xcella.ck)", "v(xcore.xcells.xcellb.ck)", "v(xcore.xcells.xcella.ckd)",
               "v(xcore.xcells.xcellb.ckd)", "v(xcore.clk)", "v(xcore.clk_b)", "v(data_fe)"]


def counted(data, vdd, trigger, ring, sample, done, t_from, t_to):
    """Ring cycles that each activation of a cell counted: counter clock edges from its trigger to the edge of
    the done flop's clock that raised done. The next counter edge often comes before done crosses mid-rail."""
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
        if not taken.size:
            raise BenchError(f"no sample edge between the trigger at {start * 1e9:.3f} ns and its done")
        counts.append(int(np.count_nonzero((ticks > start) & (ticks <= taken[-1]))))
    return counts


def decisions(data, vdd, fe_edges):
    """The retimed PD output half a period after each sampling edge, once the falling-edge flop has taken it."""
    time = data["time"]
    return np.interp(fe_edges + 0.75 * PERIOD, time, data["v(ctl_pd_late)"]) > vdd / 2


def transistor_run(corner, codes, ratios, report):
    cycles = TRANSISTOR_START + TRANSISTOR_CYCLES + 1
    probes = PROBES + CELL_PROBES
    body = "\n".join([harness(False), controller(corner, codes, ratios), transient(corner, "transistors", cycles, probes)])
    run_ngspice(corner, "transistors", body, minutes=25)
    data = waves(corner, "transistors", probes)
    time, vdd = data["time"], corner.vdd

    # The logic holds the lock codes from time zero, and the bank takes its first strobe in the sixth cycle.
    t_from = TRANSISTOR_START * PERIOD
    t_to = t_from + TRANSISTOR_CYCLES * PERIOD
    edges, skews = edge_skews(data, vdd, t_from, t_to)

    # count
    cell_a = counted(data, vdd, "v(xcore.clk)", "v(xcore.xcells.xcella.ck)", "v(xcore.xcells.xcella.ckd)", "v(xcore.done_a)",
                     t_from, t_to)
    cell_b = counted(data, vdd, "v(xcore.clk_b)", "v(xcore.xcells.xcellb.ck)", "v(xcore.xcells.xcellb.ckd)", "v(xcore.done_b)",
                     t_from, t_to)
    # At every code and corner run so far a cell gives done after code + 1 rising edges of its counter clock,
    # so that is the right count here.
    count_right = bool(cell_a) and bool(cell_b) and all(value == codes.count + 1 for value in cell_a + cell_b)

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
    np.savetxt(corner.folder / "transistor_trace.csv", np.column_stack([np.arange(len(skews)), skews * 1e12, late]),
               delimiter=",", header="cycle,skew_ps,late", comments="")
    report.line(f"counter clock edges to done: cell A {cell_a}, cell B {cell_b}, code {codes.count}; started at coarse {codes.coarse} fine {codes.fine}")
    report.line(f"{int(judged.sum())} of {len(late)} decisions lie beyond the detector bound of {PD_OFFSET_BOUND * 1e12:.0f} ps")
    report.figure("transistor_count_right", int(count_right))
    report.figure("transistor_sign_right", int(sign_right))
    report.figure("transistor_edges_right", int(edges_right))
    report.figure("transistor_lock_held", int(count_right and sign_right and edges_right))
    report.figure("static_phase_error_ps", abs(float(np.mean(skews))) * 1e12)
    # The data receiver copy on the same pad is the data's reference point, so fe must match it.
    data_edges = measure.crossings(time, data["v(data_fe)"], vdd / 2, "rise")
    report.figure("data_receiver_skew_ps", float(np.mean(measure.skew(edges, data_edges, PERIOD))) * 1e12)
    report.figure("min_pulse_pct", narrowest / PERIOD * 100)
    report.figure("power_mw", measure.mean_power(time, data["i(vcore)"], vdd, t_from, t_to) * 1e3)


# LOOP BENCH
FIXED_BENCHES = {"rx_buffer": ["t_clk"], "edge_combiner": ["t_set"], "out_driver": ["t_drv", "t_rep"]}


def fixed_delay(figures):
    """fe to fb less the cells and lines: receiver distribution, combiner, driver and replica, from their benches."""
    return (figures["rx_buffer"]["t_clk"] + figures["edge_combiner"]["t_set"] + figures["out_driver"]["t_drv"]
            + figures["out_driver"]["t_rep"])


def model_lock(table, ccdc, report):
    lock = tables.lock_codes(table, PERIOD, guard_count=GUARD_COUNT, fine_window=(0, 31), recovery=recovery(ccdc))
    report.line(f"model lock codes: count {lock.count} invert {int(lock.invert)} coarse {lock.coarse} "
                f"fine {lock.fine}, {lock.k} periods, predicted error {lock.error * 1e12:+.1f} ps")
    return lock


def lock_point(corner, report):
    figures = many_block_figures(corner, TABLE_BENCHES | FIXED_BENCHES)
    table, ccdc = corner_tables(corner, figures)
    table = dataclasses.replace(table, d_fix=fixed_delay(figures) % PERIOD)
    lock = model_lock(table, ccdc, report)
    ratios = (tables.ratio_fine_per_coarse(table), tables.ratio_coarse_per_count(table, lock.count))
    report.line(f"carry ratios: {ratios[0]} fine a coarse step, {ratios[1]} coarse a count step")
    lsb = (table.r_fine[-1] - table.r_fine[0]) / 31
    return lock, ratios, lsb, ccdc


def loop(corner):
    """The settling run and the transistor run go side by side, both from the model's lock codes."""
    start = Report()
    lock, ratios, lsb, ccdc = lock_point(corner, start)
    start.show()
    codes = Codes(lock.count, int(lock.invert), lock.coarse, lock.fine)
    settling, transistors = Report(), Report()
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(settle, corner, lock, ratios, lsb, ccdc, settling),
                pool.submit(transistor_run, corner, codes, ratios, transistors)]
        for run in runs:
            run.result()
    settling.show()
    transistors.show()


def full(corner):
    """The settling run with every cell on transistors, for the recorded run outside CI."""
    report = Report()
    lock, ratios, lsb, ccdc = lock_point(corner, report)
    settle(corner, lock, ratios, lsb, ccdc, report, behavioural=False, minutes=180)
    report.show()
