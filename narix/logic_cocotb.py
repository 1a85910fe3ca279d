"""cocotb side of the logic bench: narix_ctrl in Icarus with the phase-domain model as its core."""

import json
import math
import os
import random
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from . import model
from .model import Codes, Loop

SNAPSHOT_EDGES = 16        # clk_div edges within which an event must show in STATUS
PCLK_PS = 7_300           # APB clock, unrelated to every reference period used
APB_WAIT = 4_000          # pclk cycles a transfer may wait for pready
SEARCH_STATES = (1, 2, 3, 4)

# REGISTERS
CTRL, STATUS, CODES, FORCE, TRACK = 0x00, 0x04, 0x08, 0x0C, 0x10
STANDBY, BYPASS, AUTO_RELOCK, OVERRIDE, LOAD_TRACK, RESTART = (1 << bit for bit in range(6))
LOCKED, LOST_LOCK, CAL_FAIL, OVERRUN, ASLEEP, CLOCK_ALIVE = (1 << bit for bit in range(4, 10))


class BenchFault(RuntimeError):
    """The bench could not go on: an unknown output, a broken thermometer code or a stuck handshake."""


def level(handle):
    value = handle.value
    try:
        return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
    except ValueError:
        raise BenchFault(f"{handle._name} is unknown ({value})") from None


def thermometer(handle, width):
    word = level(handle)
    code = bin(word).count("1")
    if word != (1 << code) - 1 or code > width:
        raise BenchFault(f"{handle._name} is no thermometer code ({word:#x})")
    return code


def turning_cell(handle, width):
    # The edge turns in the lowest coarse cell with its select low, also while a move of
    # several cells is half way out and the word is no thermometer code.
    word = level(handle)
    code = next(cell for cell in range(width + 1) if not word >> cell & 1)
    if code >= width:
        raise BenchFault(f"{handle._name} turns in no cell ({word:#x})")
    return code


def field_codes(word):
    return Codes(word & 0x3F, word >> 24 & 1, 0, word >> 8 & 0x1F, word >> 16 & 0x1F)


def force_word(codes):
    return codes.count | codes.coarse << 8 | codes.fine << 16 | codes.invert << 24


# THE CORE AROUND THE RTL

class Core:
    """Drives clk_div, answers it from the model and watches the controller's outputs."""

    def __init__(self, dut, seed=1):
        self.dut = dut
        self.random = random.Random(seed)
        self.loop = None
        self.clock_present = True
        self.edges = 0
        self.time_ps = 0
        self.trace = []             # (edge, codes, locked, state) of every clk_div edge
        self.count_moves_locked = []
        self.overruns = 0
        self.ready = None
        self.ready_running = False
        self.ready_edges = 0
        self.ready_misses = 0
        self.answer = (False, False)
        self.state_handle = self.find_state()
        self.after_edge = None       # called with the core after each clk_div edge

    def find_state(self):
        for path in (("seq", "state"), ("state",)):
            handle = self.dut
            try:
                for name in path:
                    handle = getattr(handle, name)
                return handle
            except AttributeError:
                continue
        return None

    def state(self):
        return level(self.state_handle) if self.state_handle is not None else -1

    def use(self, loop):
        self.loop = loop
        self.answer = (False, False)
        self.half_ps = max(1, round(model.DIVIDE * loop.period * 1e12 / 2))

    def codes(self):
        dut = self.dut
        return Codes(level(dut.count), level(dut.invert), level(dut.bypass), turning_cell(dut.coarse_sel, 32),
                     thermometer(dut.fine_sel, 31))

    def watch_ready(self):
        # sel_ready starts toggling two edges after rst_n rises, behind the reset synchroniser, so
        # the watch starts at its first toggle and every edge after it must toggle again.
        ready = level(self.dut.sel_ready)
        if level(self.dut.rst_n) == 0:
            self.ready_running = False
        elif self.ready_running:
            self.ready_edges += 1
            self.ready_misses += ready == self.ready
        else:
            self.ready_running = self.ready is not None and ready != self.ready
        self.ready = ready

    def running(self):
        # run is unknown only before the first reset, when the core has not started either
        try:
            return self.clock_present and level(self.dut.run) == 1
        except BenchFault:
            return False

    async def run(self):
        dut = self.dut
        dut.clk_div.value = 0
        parked = False
        while True:
            if self.loop is None or not self.running():
                if not parked and self.loop is not None:
                    self.loop.stop()
                    self.answer = (False, False)
                parked = True
                await Timer(self.half_ps if self.loop else 1000, "ps")
                continue
            parked = False

            dut.pd_late.value, dut.overrun.value = int(self.answer[0]), int(self.answer[1])
            await Timer(self.half_ps, "ps")
            dut.clk_div.value = 1
            await Timer(1, "ps")
            codes = self.codes()
            locked = level(dut.locked)
            self.watch_ready()
            before = self.trace[-1] if self.trace else None
            self.edges += 1
            entry = (self.edges, codes, locked, self.state())
            if before and before[2] and locked and before[1].count != codes.count:
                self.count_moves_locked.append(entry)
            self.trace.append(entry)
            self.answer = self.loop.clock(codes)
            self.overruns += self.answer[1]
            if self.after_edge:
                self.after_edge(self)
            await Timer(self.half_ps - 1, "ps")
            dut.clk_div.value = 0

    async def edges_until(self, test, limit):
        """Wait up to limit clk_div periods for an edge whose trace entry passes test; that entry or None."""
        seen = len(self.trace)
        for _ in range(limit):
            await Timer(2 * self.half_ps, "ps")
            for entry in self.trace[seen:]:
                if test(entry):
                    return entry
            seen = len(self.trace)
        return None

    async def wait_edges(self, count):
        await Timer(2 * self.half_ps * count, "ps")


# APB

class Apb:
    def __init__(self, dut, seed=1):
        self.dut = dut
        self.random = random.Random(seed)
        self.pclk_ps = PCLK_PS
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def transfer(self, address, data=None):
        dut = self.dut
        await RisingEdge(dut.pclk)
        # A random wait of whole and part pclk periods moves each transfer against clk_div.
        await Timer(self.random.randrange(0, 3 * self.pclk_ps), "ps")
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = 0 if data is None else data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(APB_WAIT):
            await RisingEdge(dut.pclk)
            if level(dut.pready):
                break
        else:
            dut.psel.value = 0
            dut.penable.value = 0
            raise BenchFault(f"APB {'write' if data is not None else 'read'} at {address:#x} never completed")
        word = level(dut.prdata) if data is None else None
        dut.psel.value = 0
        dut.penable.value = 0
        return word

    async def write(self, address, data):
        await self.transfer(address, data)

    async def read(self, address):
        return await self.transfer(address)


# BENCH

class Bench:
    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.core = Core(dut, seed)
        self.apb = Apb(dut, seed + 1)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        dut.pd_late.value = 0
        dut.overrun.value = 0
        dut.clk_div.value = 0
        dut.pclk.value = 0
        cocotb.start_soon(self.pclk())
        cocotb.start_soon(self.core.run())

    async def pclk(self):
        # The period is read every cycle, so a case can change it.
        await Timer(1 + self.core.random.randrange(PCLK_PS), "ps")
        while True:
            period = self.apb.pclk_ps
            self.dut.pclk.value = 1
            await Timer(period // 2, "ps")
            self.dut.pclk.value = 0
            await Timer(period - period // 2, "ps")

    @staticmethod
    def now():
        return get_sim_time("ps")

    def cycles_since(self, start_ps):
        """Whole reference cycles since start_ps, a started cycle counting as one."""
        return math.ceil((self.now() - start_ps) * 1e-12 / self.core.loop.period - 1e-6)

    async def reset(self, loop, ctrl=0):
        """Both resets with the model in place, CTRL written, then rst_n released; returns the release time."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.presetn.value = 0
        self.core.clock_present = True
        self.core.use(loop)
        self.core.after_edge = None
        await Timer(8 * self.core.half_ps + 2 * self.apb.pclk_ps, "ps")
        self.core.trace.clear()
        dut.presetn.value = 1
        await Timer(2 * self.apb.pclk_ps, "ps")
        if ctrl:
            await self.apb.write(CTRL, ctrl)
        dut.rst_n.value = 1
        return self.now()

    async def until_locked(self, start_ps, bound_cycles):
        """Reference cycles from start_ps to locked, or None past bound_cycles."""
        edge = await self.core.edges_until(lambda entry: entry[2] == 1, math.ceil(bound_cycles / model.DIVIDE) + 1)
        if edge is None:
            return None
        cycles = self.cycles_since(start_ps)
        return cycles if cycles <= bound_cycles else None

    def skew_ps(self, edges=16):
        """Mean fb minus fe skew of the latest rising fb edges."""
        recent = [skew for _, skew in self.core.loop.rising[-edges:]]
        return 1e12 * sum(recent) / len(recent) if recent else math.nan

    def lock_window_ps(self, loop):
        delays = loop.delays
        return 4e12 * max(float(max(delays.fine[0][1:] - delays.fine[0][:-1])), 1e-12)

    async def status(self):
        return await self.apb.read(STATUS)

    # CASES

    async def cold(self, params, frequency, phase, start_invert=0, bypass=False, bound=4096, seed=1, ctrl=0,
                   loop=None):
        """Reset, search and lock; the result holds the reference cycles to locked or the bound."""
        loop = loop or Loop(params, frequency, phase=phase, seed=seed)
        ctrl |= BYPASS if bypass else 0
        start = await self.reset(loop, ctrl)
        overruns = self.core.overruns
        if start_invert:
            guard = Codes(0 if bypass else 2, 1, 0, 3 if bypass else 0, 0)
            await self.apb.write(FORCE, force_word(guard))
            await self.apb.write(CTRL, ctrl | OVERRIDE)
            await self.core.edges_until(lambda entry: entry[1].invert == 1, 64)
            await self.core.wait_edges(4)
            self.core.trace.clear()
            await self.apb.write(CTRL, ctrl | RESTART)
            start = self.now()
        cycles = await self.until_locked(start, bound)
        result = {"cycles": bound if cycles is None else cycles, "locked": cycles is not None}
        await self.core.wait_edges(8)
        result["skew_ps"] = self.skew_ps()
        result["window_ps"] = self.lock_window_ps(loop)
        result["codes"] = list(self.core.trace[-1][1]) if self.core.trace else None
        result["right"] = result["locked"] and abs(result["skew_ps"]) <= result["window_ps"]
        result["status"] = await self.status()
        result["states"] = sorted({entry[3] for entry in self.core.trace})
        result["overruns"] = self.core.overruns - overruns
        if result["codes"]:
            result["count_overruns"] = bool(result["codes"][0] and loop.delays.d_count[result["codes"][0]]
                                            + loop.delays.recovery > loop.period)
        return result

    async def relock(self, params, frequency, phase, drift, bound=4096, seed=1):
        """Lock, standby, drift while parked, wake; cycles from the wake write to locked."""
        base = params.temp
        loop = Loop(params, frequency, phase=phase, seed=seed)
        first = await self.cold(params, frequency, phase, loop=loop)
        result = {"first": first["cycles"], "cycles": bound, "locked": False}
        if not first["locked"]:
            result["why"] = "no first lock"
            return result

        await self.apb.write(CTRL, STANDBY)
        parked = await self.core.edges_until(lambda entry: False, 8)
        edges = self.core.edges
        await Timer(40 * self.core.half_ps, "ps")
        result["stopped"] = self.core.edges == edges and not self.core.running()
        result["asleep"] = bool(await self.status() & ASLEEP)
        loop.set_temperature(base + drift)
        self.core.trace.clear()

        await self.apb.write(CTRL, 0)
        start = self.now()
        cycles = await self.until_locked(start, bound)
        result["cycles"] = bound if cycles is None else cycles
        result["locked"] = cycles is not None
        await self.core.wait_edges(8)
        result["skew_ps"] = self.skew_ps()
        result["right"] = result["locked"] and abs(result["skew_ps"]) <= self.lock_window_ps(loop)
        result["searched"] = any(entry[3] in SEARCH_STATES for entry in self.core.trace)
        result["count_moved"] = len({entry[1].count for entry in self.core.trace}) > 1
        return result

    async def cal_fail(self, params, frequency, bound=4096, seed=1):
        """Bypass set far below its range: the search tops out with the PD late and must park."""
        loop = Loop(params, frequency, seed=seed)
        await self.reset(loop, BYPASS)
        parked = await self.core.edges_until(lambda entry: entry[3] == 6, math.ceil(bound / model.DIVIDE))
        await Timer(40 * self.core.half_ps, "ps")
        status = await self.status()
        return {"parked": parked is not None, "cal_fail": bool(status & CAL_FAIL), "run": level(self.dut.run),
                "locked": bool(status & LOCKED), "state": status & 0xF,
                "pass": parked is not None and bool(status & CAL_FAIL) and level(self.dut.run) == 0
                and not status & LOCKED and status & 0xF == 6}

    async def invert_retry(self, params, frequency, phase, bound=4096, seed=1):
        # The phase is chosen from noiseless guard reads, and the phases at which both settings read
        # alike span only about 25 ps, so ring jitter would decide whether the retry is needed at all.
        loop = Loop(params, frequency, phase=phase, seed=seed, jitter=False)
        result = await self.cold(params, frequency, phase, bound=bound, seed=seed, loop=loop)
        raised = [entry for entry in self.core.trace if entry[3] == 1 and entry[1].coarse == 2]
        result["raised"] = bool(raised)
        result["pass"] = bool(raised) and result["right"] and not result["status"] & CAL_FAIL and result["cycles"] <= 512
        return result

    async def loss_of_lock(self, params, frequency, phase, step, bound=4096, seed=1):
        """Lock, then step the input phase; locked must drop and lost_lock stay set until cleared."""
        loop = Loop(params, frequency, phase=phase, seed=seed)
        first = await self.cold(params, frequency, phase, loop=loop)
        if not first["locked"]:
            return {"pass": False, "why": "no first lock"}
        loop.phase += step
        dropped = await self.core.edges_until(lambda entry: entry[2] == 0, 256)
        # The flag reaches STATUS with the next status snapshot, a toggle handshake of a few clk_div edges.
        shown = None
        for edge in range(1, SNAPSHOT_EDGES + 1):
            await self.core.wait_edges(1)
            if await self.status() & LOST_LOCK:
                shown = edge
                break
        relocked = await self.core.edges_until(lambda entry: entry[2] == 1, math.ceil(bound / model.DIVIDE))
        sticky = shown is not None and bool(await self.status() & LOST_LOCK)
        await self.apb.write(STATUS, LOST_LOCK)
        cleared = not await self.status() & LOST_LOCK
        return {"dropped": dropped is not None, "shown_after_edges": shown, "sticky": sticky,
                "relocked": relocked is not None, "cleared": cleared,
                "pass": dropped is not None and sticky and relocked is not None and cleared}

    async def ramp(self, params, frequency, phase, step, edges, ctrl=0, bypass=False, temps=None, seed=1):
        """Lock, then move the input phase by step a clk_div edge (or the temperature along temps)."""
        loop = Loop(params, frequency, phase=phase, seed=seed)
        first = await self.cold(params, frequency, phase, bypass=bypass, ctrl=ctrl, loop=loop)
        result = {"first": first}
        if not first["locked"]:
            result.update({"pass": False, "why": "no first lock"})
            return result
        self.core.trace.clear()
        moved = [0]

        def move(core):
            moved[0] += 1
            if moved[0] <= edges:
                if temps:
                    core.loop.set_temperature(temps[0] + (temps[1] - temps[0]) * moved[0] / edges)
                else:
                    core.loop.phase += step

        self.core.after_edge = move
        await self.core.wait_edges(edges + 256)
        self.core.after_edge = None
        trace = self.core.trace
        drop = next((index for index, entry in enumerate(trace) if entry[2] == 0), None)
        result["dropped"] = drop is not None
        result["searched"] = drop is not None and any(entry[3] in SEARCH_STATES for entry in trace[drop:])
        result["relocked"] = drop is not None and any(entry[2] for entry in trace[drop:])
        result["end_codes"] = [list(entry[1]) for entry in trace[drop - 2:drop + 2]] if drop else []
        result["lowest"] = min((entry[1].coarse, entry[1].fine) for entry in trace)
        result["wrapped"] = any(abs(after[1].coarse - before[1].coarse) > 1 and after[3] == 5 and before[3] == 5
                                for before, after in zip(trace, trace[1:]))
        result["counts"] = sorted({entry[1].count for entry in trace})
        result["locked_end"] = trace[-1][2] == 1 if trace else False
        result["status"] = await self.status()
        result["skew_ps"] = self.skew_ps()
        result["right"] = result["locked_end"] and abs(result["skew_ps"]) <= self.lock_window_ps(loop)
        return result

    async def override(self, params, frequency, writes=12, seed=1):
        """FORCE, override and every register read back, at random pclk phases."""
        rng = random.Random(seed)
        loop = Loop(params, frequency, seed=seed)
        await self.reset(loop)
        misses = []
        for index in range(writes):
            codes = Codes(rng.randrange(1, 64), rng.randrange(2), 0, rng.randrange(32), rng.randrange(32))
            ratios = rng.randrange(64) | rng.randrange(64) << 8
            await self.apb.write(FORCE, force_word(codes))
            await self.apb.write(CTRL, OVERRIDE)
            await self.apb.write(TRACK, ratios)
            await self.core.wait_edges(8)
            driven = self.core.codes()
            force = await self.apb.read(FORCE)
            snapshot = await self.apb.read(CODES)
            track = await self.apb.read(TRACK)
            status = await self.status()
            ctrl = await self.apb.read(CTRL)
            checks = {"outputs": driven == codes, "force": force == force_word(codes),
                      "codes": field_codes(snapshot)._replace(bypass=0) == codes and snapshot & ~0x011F1F3F == 0,
                      "track": track == ratios, "state": status & 0xF == 8, "ctrl": ctrl == OVERRIDE}
            misses += [f"{index}:{name}" for name, good in checks.items() if not good]
        await self.apb.write(CTRL, RESTART)
        return {"writes": writes, "misses": misses, "pass": not misses}

    async def slow_pclk(self, params, frequency, phase, pclk_ps, edges=2000, seed=1):
        """Lock with pclk at pclk_ps, then hold it; locked and clock_alive must never drop."""
        self.apb.pclk_ps = pclk_ps
        try:
            loop = Loop(params, frequency, phase=phase, seed=seed)
            first = await self.cold(params, frequency, phase, loop=loop)
            if not first["locked"]:
                return {"pass": False, "why": "no first lock", "pclk_ps": pclk_ps}
            drops = {"locked": 0, "clock_alive": 0}

            def watch(core):
                drops["locked"] += level(core.dut.locked) == 0
                drops["clock_alive"] += level(core.dut.clock_alive) == 0

            self.core.after_edge = watch
            await self.core.wait_edges(edges)
            self.core.after_edge = None
            status = await self.status()
        finally:
            self.apb.pclk_ps = PCLK_PS
        result = {"pclk_ps": pclk_ps, "edges": edges, "edges_unlocked": drops["locked"],
                  "edges_without_clock_alive": drops["clock_alive"], "status": status,
                  "clock_alive": bool(status & CLOCK_ALIVE), "lost_lock": bool(status & LOST_LOCK),
                  "locked": bool(status & LOCKED)}
        result["pass"] = (not drops["locked"] and not drops["clock_alive"] and result["clock_alive"]
                          and result["locked"] and not result["lost_lock"])
        return result

    async def no_clock(self, params, frequency, phase, gap_cycles=400, bound=4096, seed=1):
        """Lock, stop the input clock, bring it back; locked must drop at once and return after blanking."""
        loop = Loop(params, frequency, phase=phase, seed=seed)
        first = await self.cold(params, frequency, phase, loop=loop)
        if not first["locked"]:
            return {"pass": False, "why": "no first lock"}
        self.core.clock_present = False
        await Timer(round(gap_cycles * loop.period * 1e12), "ps")
        locked_low = level(self.dut.locked) == 0
        status = await self.status()
        self.core.trace.clear()
        self.core.clock_present = True
        start = self.now()
        cycles = await self.until_locked(start, bound)
        states = {entry[3] for entry in self.core.trace}
        result = {"locked_low": locked_low, "clock_alive": bool(status & CLOCK_ALIVE),
                  "lost_lock": bool(status & LOST_LOCK), "blanked": 7 in states,
                  "searched": bool(states & set(SEARCH_STATES)), "cycles": bound if cycles is None else cycles}
        result["pass"] = (locked_low and not result["clock_alive"] and result["lost_lock"] and result["blanked"]
                          and not result["searched"] and cycles is not None)
        return result


# ENTRY

def plain(value):
    """JSON form of a NumPy scalar. Anything else unknown is an error: written as text, a False would read true."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"no JSON form for {value!r}")


@cocotb.test()
async def narix_cases(dut):
    job = json.loads(Path(os.environ["NARIX_JOB"]).read_text())
    params = {name: model.load_params(path) for name, path in job["params"].items()}
    bench = Bench(dut, params, job.get("seed", 1))
    await bench.start()
    results = []
    for case in job["cases"]:
        arguments = {key: value for key, value in case.items() if key not in ("kind", "name", "params")}
        try:
            result = await getattr(bench, case["kind"])(params[case["params"]], **arguments)
        except (BenchFault, model.ModelError) as error:
            result = {"error": str(error), "pass": False}
        result["name"] = case["name"]
        result["count_moves_locked"] = len(bench.core.count_moves_locked)
        result["ready_edges"] = bench.core.ready_edges
        result["ready_misses"] = bench.core.ready_misses
        results.append(result)
        with open(os.environ["NARIX_RESULT"], "w") as handle:
            json.dump(results, handle, indent=1, default=plain)


@cocotb.test()
async def narix_settle(dut):
    """Tracking from preset codes through the d_cosim wrapper, booted as in the transistor settling run."""
    job = json.loads(Path(os.environ["NARIX_JOB"]).read_text())
    params = model.load_params(job["params"]["corner"])
    codes = Codes(*job["codes"])
    # The transistor settling run it is set beside is a noiseless transient, so the rings here have no jitter.
    loop = Loop(params, job["frequency"], preset=codes, jitter=False)
    core = Core(dut)
    result = {}
    try:
        dut.rst_n.value = 0
        dut.boot_clock.value = 0
        dut.clk_div.value = 0
        dut.pd_late.value = 0
        dut.overrun.value = 0
        await Timer(100, "ps")
        dut.rst_n.value = 1
        for _ in range(3):
            await Timer(50, "ps")
            dut.boot_clock.value = 1
            await Timer(50, "ps")
            dut.boot_clock.value = 0
        tracking = []
        core.use(loop)
        core.after_edge = lambda core: tracking.append(level(dut.tracking))
        cocotb.start_soon(core.run())
        updates = math.ceil(job["cycles"] / model.DIVIDE)
        await Timer(2 * core.half_ps * updates + core.half_ps, "ps")
        result["edges"] = [list(edge) for edge in loop.rising]
        result["codes"] = [list(entry[1]) for entry in core.trace[:updates]]
        result["locked"] = [entry[2] for entry in core.trace[:updates]]
        result["tracking"] = tracking[:updates]
    except BenchFault as error:
        result["error"] = str(error)
    with open(os.environ["NARIX_RESULT"], "w") as handle:
        json.dump(result, handle, default=plain)
