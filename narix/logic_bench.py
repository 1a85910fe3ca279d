"""Closed-loop runs of narix_ctrl in Icarus around the phase-domain model, and the self-checking logic bench."""

import json
import math
import sys
import tempfile
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import model
from .model import Codes
from .params import parameter_file

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow", "fast")
PHASES = 16
BOUND = 4096                      # reference cycles after which a case counts as never locked
COLD_LIMIT = 512
RELOCK_LIMIT = 256
# 30 C of drift, both ways at typical and inward at the extremes
DRIFT = 30.0


def drifts(temp):
    """30 C both ways near room temperature, inward from the ends of the range."""
    if temp <= -10.0:
        return (DRIFT,)
    if temp >= 85.0:
        return (-DRIFT,)
    return (DRIFT, -DRIFT)
AUTO_RELOCK = 1 << 2                     # CTRL
LOCKED, LOST_LOCK, CAL_FAIL, OVERRUN = 1 << 4, 1 << 5, 1 << 6, 1 << 7   # STATUS


class LogicBenchError(RuntimeError):
    pass


# ICARUS RUN

def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise LogicBenchError("no RTL under rtl/")
    return files


def run_cases(params, cases, work=None, seed=1):
    """Run cases in one Icarus run; params maps a name to Params; returns one result a case."""
    if work is None:
        with tempfile.TemporaryDirectory(prefix="narix_logic_") as folder:
            return run_cases(params, cases, folder, seed)

    from cocotb_tools.runner import get_runner

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    files = {}
    for name, values in params.items():
        files[name] = str(work / f"params_{name}.json")
        model.save_params(files[name], values, "narix.logic_bench")
    job, result = work / "job.json", work / "result.json"
    job.write_text(json.dumps({"params": files, "cases": cases, "seed": seed}, indent=1))
    result.unlink(missing_ok=True)

    runner = get_runner("icarus")
    log = work / "icarus.log"
    try:
        runner.build(sources=sources(), hdl_toplevel="narix_ctrl", build_dir=work / "build", timescale=("1ps", "1ps"),
                     always=True, log_file=work / "build.log")
        runner.test(test_module="narix.logic_cocotb", hdl_toplevel="narix_ctrl", build_dir=work / "build",
                    test_dir=work, testcase="narix_cases", results_xml=str(work / "results.xml"), log_file=log,
                    extra_env={"NARIX_JOB": str(job), "NARIX_RESULT": str(result), "PYTHONPATH": str(ROOT)})
    except Exception as error:
        raise LogicBenchError(f"Icarus run failed ({error}); see {work}") from None
    if not result.exists():
        raise LogicBenchError(f"the cocotb run wrote no results; see {log}")
    results = json.loads(result.read_text())
    if len(results) != len(cases):
        raise LogicBenchError(f"{len(results)} of {len(cases)} cases finished; see {log}")
    return results


def corner_params(corner):
    return model.load_params(parameter_file(corner))


def as_params(values):
    """Params as given, from a parameter file, or from the committed file of a corner name."""
    if isinstance(values, model.Params):
        return values
    if isinstance(values, Path) or str(values).endswith(".json"):
        return model.load_params(values)
    return corner_params(values)


# LOCK TIMES

def cold_cases(name, frequency, phases=PHASES, bound=BOUND, params="corner"):
    bypass = frequency > 250e6
    return [{"kind": "cold", "name": f"{name}_p{phase}_i{invert}", "params": params, "frequency": frequency,
             "phase": phase / phases, "start_invert": invert, "bypass": bypass, "bound": bound, "seed": 1 + phase}
            for phase in range(phases) for invert in (0, 1)]


def worst(results):
    """Largest cycle count; a case that never locked or locked wrong reports the bound."""
    values = [result["cycles"] if result.get("right") is True else max(result.get("cycles", BOUND), BOUND)
              for result in results]
    return max(values)


def misses(results):
    """One line for every case that did not lock right, for the bench log."""
    lines = []
    for result in results:
        if "error" in result:
            lines.append(f"{result['name']}: {result['error']}")
        elif not result.get("locked"):
            lines.append(f"{result['name']}: not locked within {result.get('cycles', BOUND)} reference cycles")
        elif not result.get("right"):
            why = "searched on wake" if result.get("searched") else f"skew {result.get('skew_ps', math.nan):.1f} ps"
            lines.append(f"{result['name']}: locked wrong ({why})")
    return lines


def cold_lock_cycles(params, frequency, phases=PHASES, bound=BOUND, work=None):
    """Reference cycles from reset release to locked, the worst over the input phases and both start inverts.

    Above 250 MHz the search runs in bypass. A case that does not lock, or locks away from the
    fe edge, counts as the bound.
    """
    results = run_cases({"corner": as_params(params)}, cold_cases("cold", frequency, phases, bound), work)
    return worst(results), results


def relock_cases(temp, frequency, phases, bound, params="corner"):
    return [{"kind": "relock", "name": f"relock_{drift:+g}C_p{phase}", "params": params, "frequency": frequency,
             "phase": phase / phases, "drift": drift, "bound": bound, "seed": 1 + phase}
            for drift in drifts(temp) for phase in range(phases)]


def relock_cycles(params, frequency=200e6, drifts=None, phases=PHASES, bound=BOUND, work=None):
    """Reference cycles from the write that clears standby to locked, after a drift while parked.

    The worst over the input phases and the drifts of the corner (30 C both ways at typical, inward
    at the extremes). A wake that searches, or does not lock right, counts as the bound.
    """
    params = as_params(params)
    cases = relock_cases(params.temp, frequency, phases, bound)
    if drifts is not None:
        cases = [case for case in cases if case["drift"] in drifts]
    results = run_cases({"corner": params}, cases, work)
    for result in results:
        if result.get("searched"):
            result["right"] = False
    return worst(results), results


def lock_figures(params, phases=PHASES, bound=BOUND, work=None):
    """The model's lock figures of a corner in one Icarus run, as the blocks bench prints them."""
    params = as_params(params)
    groups = {"cold_lock_50_cycles": cold_cases("cold50", 50e6, phases, bound),
              "cold_lock_400_cycles": cold_cases("cold400", 400e6, phases, bound),
              "cold_lock_25_cycles": cold_cases("cold25", 25e6, phases, bound),
              "relock_200_cycles": relock_cases(params.temp, 200e6, phases, bound)}
    results = run_cases({"corner": params}, [case for group in groups.values() for case in group], work)
    by_name = {result["name"]: result for result in results}
    figures = {}
    for name, group in groups.items():
        found = [by_name[case["name"]] for case in group]
        if name.startswith("relock"):
            for result in found:
                if result.get("searched"):
                    result["right"] = False
        figures[name] = worst(found)
    return figures, results


# SETTLING

class Settling(NamedTuple):
    edges: np.ndarray      # time and skew (fb minus fe) of every rising fb edge, seconds
    times: np.ndarray      # time of every clk_div update
    codes: list            # Codes driven from each update
    tracking: np.ndarray   # tracking output of the wrapper after each update
    locked: np.ndarray



def settle(params, codes, frequency, cycles, fine_per_coarse, coarse_per_count, work=None):
    """Track from preset codes for a number of reference cycles.

    The controller runs through the d_cosim wrapper of the loop bench, so it boots and loads the
    preset exactly as in the transistor settling run. Time runs from the first clk_div edge, and
    fe rises at every whole period.
    """
    if work is None:
        with tempfile.TemporaryDirectory(prefix="narix_settle_") as folder:
            return settle(params, codes, frequency, cycles, fine_per_coarse, coarse_per_count, folder)

    from cocotb_tools.runner import get_runner

    params = as_params(params)
    codes = model.check_codes(codes)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    files = {"corner": str(work / "params_corner.json")}
    model.save_params(files["corner"], params, "narix.logic_bench")
    job, result = work / "job.json", work / "result.json"
    job.write_text(json.dumps({"params": files, "frequency": frequency, "cycles": int(cycles),
                               "codes": list(codes)}, indent=1))
    result.unlink(missing_ok=True)
    defines = {"PRESET_COUNT": codes.count, "PRESET_COARSE": codes.coarse, "PRESET_FINE": codes.fine,
               "PRESET_INVERT": codes.invert, "FINE_PER_COARSE": int(fine_per_coarse),
               "COARSE_PER_COUNT": int(coarse_per_count), "BYPASS_MODE": codes.bypass}
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "benches" / "cosim" / "narix_ctrl_cosim.v", *sources()],
                     hdl_toplevel="narix_ctrl_cosim", build_dir=work / "build", defines=defines,
                     timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
        runner.test(test_module="narix.logic_cocotb", hdl_toplevel="narix_ctrl_cosim", build_dir=work / "build",
                    test_dir=work, testcase="narix_settle", results_xml=str(work / "results.xml"),
                    log_file=work / "icarus.log",
                    extra_env={"NARIX_JOB": str(job), "NARIX_RESULT": str(result), "PYTHONPATH": str(ROOT)})
    except Exception as error:
        raise LogicBenchError(f"settling run failed ({error}); see {work}") from None
    if not result.exists():
        raise LogicBenchError(f"the settling run wrote no results; see {work}")
    data = json.loads(result.read_text())
    if "error" in data:
        raise LogicBenchError(f"settling run: {data['error']}")
    period = 1 / frequency
    codes = [Codes(*entry) for entry in data["codes"]]
    return Settling(np.array(data["edges"]), model.DIVIDE * period * np.arange(len(codes)), codes,
                    np.array(data["tracking"], dtype=bool), np.array(data["locked"], dtype=bool))


# LOGIC BENCH CASES

def alike_params(params, skew=50e-12):
    """The corner's parameters with the falling input edge slower by skew in the receiver."""
    figures = {temp: {bench: dict(values) for bench, values in source.items()} for temp, source in params.source.items()}
    for source in figures.values():
        source["rx_buffer"]["t_clkb"] += skew
        source["rx_buffer"]["t_clk_fall"] += skew
    nominal = figures.pop(params.temp)
    return model.params_from_figures(nominal, params.temp, figures, params.corner)


def guard_reads(params, frequency, phase, guard, before=Codes(0, 0, 1, 0, 0), edges_before=8):
    """pd_late read with invert 0 and then with invert 1, as the controller reads them at the guard.

    The detector holds its last decision inside its band, so the loop first runs the codes that
    the controller holds in reset (bypass, every code 0) and then the guard: four edges with
    invert 0, the read, then two edges with invert 1 and the second read.
    """
    loop = model.Loop(params, frequency, phase=phase, jitter=False)
    for _ in range(edges_before):
        loop.clock(before)
    reads = []
    for invert, edges in ((0, 4), (1, 2)):
        answers = [loop.clock(guard._replace(invert=invert))[0] for _ in range(edges)]
        reads.append(answers[-1])
    return reads


def alike_phase(params, frequency, guard=Codes(2, 0, 0, 0, 0), steps=1000):
    """Middle of the widest run of input phases at which both invert settings read alike at the guard."""
    alike = [len(set(guard_reads(params, frequency, step / steps, guard))) == 1 for step in range(steps)]
    best, start = (0, 0), None
    for step, same in enumerate(alike + [False]):
        if same and start is None:
            start = step
        if not same and start is not None:
            best = max(best, (step - start, start))
            start = None
    if best[0] == 0:
        raise LogicBenchError("no input phase makes both invert settings read alike at the guard")
    return (best[1] + best[0] / 2) / steps


def near_guard_phase(params, frequency, margin=40e-12):
    """Input phase whose bypass lock with invert 0 lies margin above the bypass guard."""
    period = 1 / frequency
    base = model.loop_delay(params, Codes(0, 0, 1, 3, 0), period)
    return ((-base - margin) / period) % 1.0


def logic_cases():
    typ, slow, fast = corner_params("typ"), corner_params("slow"), corner_params("fast")
    params = {"typ": typ, "slow": slow, "fast": fast, "alike": alike_params(typ)}
    groups = {
        "cold_lock_50": cold_cases("cold50", 50e6, params="typ"),
        "cold_lock_400": cold_cases("cold400", 400e6, params="typ"),
        "cold_bypass_status": [case for case in cold_cases("status400", 400e6, phases=4, params="slow")
                               if case["start_invert"] == 0],
        "wake_after_drift": [case for case in relock_cases(25.0, 200e6, 4, BOUND, "typ")],
        "cal_fail": [{"kind": "cal_fail", "name": "cal_fail_25_bypass", "params": "typ", "frequency": 25e6}],
        "invert_retry": [{"kind": "invert_retry", "name": "invert_retry", "params": "alike", "frequency": 200e6,
                          "phase": alike_phase(params["alike"], 200e6)}],
        "loss_of_lock": [{"kind": "loss_of_lock", "name": "loss_of_lock", "params": "typ", "frequency": 200e6,
                          "phase": 0.1, "step": -0.45}],
        "bypass_end_blocked": [{"kind": "ramp", "name": "bypass_end", "params": "typ", "frequency": 400e6,
                                "phase": 0.5, "step": 5e-12 * 400e6, "edges": 560, "bypass": True}],
        "overrun_alternates": [dict(case, name=case["name"].replace("cold", "overrun"))
                               for case in cold_cases("cold", 200e6, params="typ") if case["start_invert"] == 0],
        "override_readback": [{"kind": "override", "name": "override", "params": "typ", "frequency": 200e6}],
        "no_input_clock": [{"kind": "no_clock", "name": "no_clock", "params": "typ", "frequency": 200e6,
                            "phase": 0.3}],
        # pclk at clk_div/2 (25 MHz against a 200 MHz input), where a sampled heartbeat aliases
        "lock_with_pclk_25": [{"kind": "slow_pclk", "name": "pclk_25", "params": "typ", "frequency": 200e6,
                               "phase": 0.3, "pclk_ps": 40_000}],
        "bypass_top_251_fast": cold_cases("top251", 251e6, params="fast"),
        "warm_drift_bypass": [{"kind": "ramp", "name": "warm_bypass", "params": "fast", "frequency": 400e6,
                               "phase": near_guard_phase(fast, 400e6), "step": 0.0, "edges": 240, "bypass": True,
                               "ctrl": AUTO_RELOCK, "temps": [fast.temp, fast.temp + 30.0]}],
        "count_drift_coarse_end": [{"kind": "ramp", "name": "count_drift", "params": "typ", "frequency": 200e6,
                                    "phase": 0.2, "step": 5e-12 * 200e6, "edges": 300, "ctrl": AUTO_RELOCK}],
    }
    return params, groups


def judge(group, results):
    """Pass or miss of a required case, with a short reason."""
    locks = lambda: all(result.get("right") for result in results)
    cycles = lambda: max(result.get("cycles", BOUND) for result in results)
    first = results[0]
    if group in ("cold_lock_50", "cold_lock_400", "bypass_top_251_fast"):
        bad = [result["name"] for result in results if not result.get("right") or result["status"] & CAL_FAIL]
        limit = COLD_LIMIT
        return not bad and cycles() <= limit, f"worst {cycles():.0f} cycles, limit {limit}" + (
            f", not locked right: {' '.join(bad)}" if bad else "")
    if group == "cold_bypass_status":
        # CTRL.bypass is written before rst_n rises, so the guard and the search run in bypass
        # from the first edge and nothing may leave a sticky flag behind.
        bad = [result["name"] for result in results
               if not (result.get("right") and result.get("status", 0) & LOCKED)
               or result.get("status", 0) & (OVERRUN | CAL_FAIL)]
        statuses = " ".join(f"{result.get('status', 0):#x}" for result in results)
        return not bad, f"worst {cycles():.0f} cycles, status {statuses}" + (
            f", locked with a sticky flag or not right: {' '.join(bad)}" if bad else "")
    if group == "wake_after_drift":
        bad = [result["name"] for result in results
               if not (result.get("right") and result.get("stopped") and result.get("asleep")
                       and not result.get("searched") and result["cycles"] <= RELOCK_LIMIT)]
        return not bad, f"worst {cycles():.0f} cycles, limit {RELOCK_LIMIT}" + (f", missed: {' '.join(bad)}" if bad else "")
    if group == "overrun_alternates":
        met = [result for result in results if result.get("overruns")]
        flagged = all(result["status"] & OVERRUN for result in met)
        clean = not any(result.get("count_overruns") for result in results)
        good = bool(met) and flagged and clean and locks() and cycles() <= COLD_LIMIT
        return good, (f"{len(met)} of {len(results)} phases met overrun, sticky bit {'set' if flagged else 'missing'}, "
                      f"lock counts {'clear of' if clean else 'in'} overrun, worst {cycles():.0f} cycles")
    if group == "invert_retry":
        return bool(first.get("pass")), (f"guard raised {first.get('raised')}, locked right {first.get('right')}, "
                                         f"{first.get('cycles', BOUND):.0f} cycles, status {first.get('status', 0):#x}")
    if group == "bypass_end_blocked":
        good = (first.get("dropped") and first.get("lowest") == [0, 0] and not first.get("wrapped")
                and first.get("counts") == [0] and first.get("status", 0) & LOST_LOCK and not first.get("searched"))
        return bool(good), (f"dropped {first.get('dropped')}, lowest {first.get('lowest')}, "
                            f"wrapped {first.get('wrapped')}, status {first.get('status', 0):#x}")
    if group == "warm_drift_bypass":
        start = first.get("first", {}).get("codes") or [None] * 5
        good = first.get("right") and not first.get("status", 0) & CAL_FAIL and start[3] is not None and start[3] <= 5
        return bool(good), (f"first lock coarse {start[3]}, dropped {first.get('dropped')}, "
                            f"locked right at the end {first.get('right')}")
    if group == "count_drift_coarse_end":
        good = (first.get("dropped") and first.get("searched") and first.get("right")
                and first.get("status", 0) & LOST_LOCK and first.get("count_moves_locked") == 0)
        return bool(good), (f"dropped {first.get('dropped')}, searched {first.get('searched')}, "
                            f"relocked right {first.get('right')}, counts {first.get('counts')}")
    return bool(first.get("pass")), ", ".join(f"{key} {value}" for key, value in first.items()
                                              if key not in ("name", "pass", "count_moves_locked", "ready_edges",
                                                             "ready_misses"))


def ready_verdict(result, runs):
    """sel_ready toggled at every clk_div edge out of reset, counted over all runs up to result."""
    edges, missed = result.get("ready_edges", 0), result.get("ready_misses", 0)
    return edges > 0 and missed == 0, f"{missed} of {edges} clk_div edges without a sel_ready toggle over {runs} runs"


def logic_bench(work=None):
    params, groups = logic_cases()
    cases = [case for group in groups.values() for case in group]
    results = run_cases(params, cases, work)
    by_name = {result["name"]: result for result in results}
    verdicts = {}
    for group, members in groups.items():
        found = [by_name[case["name"]] for case in members]
        errors = [f"{result['name']}: {result['error']}" for result in found if "error" in result]
        verdicts[group] = (False, "; ".join(errors)) if errors else judge(group, found)
    moves = results[-1]["count_moves_locked"]
    verdicts["count_held_while_locked"] = (moves == 0, f"{moves} count changes with locked high over {len(cases)} runs")
    verdicts["sel_ready_every_edge"] = ready_verdict(results[-1], len(cases))
    return verdicts


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else None
    try:
        verdicts = logic_bench(work)
    except (LogicBenchError, model.ModelError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for group, (good, reason) in verdicts.items():
        print(f"case {group}: {'pass' if good else 'MISS'} ({reason})")
    print(f"required_cases = {len(verdicts)}")
    print(f"failed_required = {sum(not good for good, _ in verdicts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
