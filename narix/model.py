"""Phase-domain model of the Narix core, the plant that answers the controller each clk_div cycle."""

import bisect
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

COUNT_MAX = 63
CODES = 32
CCDC_POINTS = (1, 2, 3, 4, 5, 8, 16, 31, 32, 63)
DIVIDE = 4                # reference cycles in one clk_div cycle
BANK_LATENCY = 2          # reference cycles from a clk_div edge to count, invert and bypass at the cells
LOAD_EDGE = 3             # the combiner edge after a select word's arrival that loads it into the bank

# From the clk_div edge at the core's port to the select word and its ready bit at the bank: the logic's clock
# tree, clock-to-output and routes, about 0.6 ns at fast, 0.85 ns at typical and 1.2 ns at slow.
WORD_DELAY = 1.0e-9

# Ring jitter budget of the plan (3.6 ps rms over 3 ns of counting). This is a budget figure, not a
# simulated one, and it stands until the ring phase-noise estimate exists.
BUDGET_JITTER = 3.6e-12
BUDGET_JITTER_SPAN = 3e-9

MODES = ("count", "bypass")
RISE, FALL = 0, 1         # index of an input edge (cell A, cell B) or of an fb edge polarity

LINE_FIGURES = [f"r_{code}" for code in range(CODES)] + [f"f_{code}" for code in range(CODES)]
FIGURES = {
    "ccdc": [f"d_{count}" for count in CCDC_POINTS] + ["tr", "width"],
    "coarse_line": LINE_FIGURES,
    "fine_line": LINE_FIGURES,
    "rx_buffer": ["t_clk", "t_clkb", "t_clk_fall"],
    "edge_combiner": ["t_set", "t_reset", "t_set_inv", "t_reset_inv",
                      "t_bypass_rise", "t_bypass_fall", "t_bypass_inv_rise", "t_bypass_inv_fall"],
    "out_driver": ["t_drv", "t_drv_fall", "t_rep", "t_rep_fall"],
    "select_bank": ["t_fine_rise", "t_fine_fall", "t_coarse_rise", "t_coarse_fall"],
}
PD_FIGURES = {"bbpd": ["offset", "offset_after_early", "offset_after_late", "late_at_early", "late_at_late"]}


class ModelError(ValueError):
    pass


class Codes(NamedTuple):
    count: int
    invert: int
    bypass: int
    coarse: int
    fine: int


# FIGURES

def figure(figures, bench, name):
    """One block-bench figure as a finite float; a missing or garbled one raises ModelError."""
    try:
        value = figures[bench][name]
    except (KeyError, TypeError):
        raise ModelError(f"figure {bench}.{name} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"figure {bench}.{name} is not a number: {value!r}")
    return float(value)


def level(figures, bench, name):
    """A logic level printed by a bench as 0 or 1."""
    value = figure(figures, bench, name)
    if value not in (0.0, 1.0):
        raise ModelError(f"figure {bench}.{name} is not a logic level: {value!r}")
    return bool(value)


def rising(values, name):
    values = np.asarray(values, dtype=float)
    if np.any(np.diff(values) < 0):
        raise ModelError(f"{name} falls at code {int(np.argmax(np.diff(values) < 0)) + 1}")
    return values


# DELAYS AT ONE TEMPERATURE

@dataclass(frozen=True, eq=False)
class Delays:
    """Delays of one corner at one temperature, in seconds.

    fixed[mode, edge, invert] is the delay of the fb edge launched by an input edge (fe rising for
    cell A, fe falling for cell B) outside the cells and lines. coarse[polarity] and fine[polarity]
    are the line delays of a rising or falling fb edge.
    """

    temp: float
    d_count: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    fixed: np.ndarray
    tr: float
    width: float

    @classmethod
    def from_figures(cls, figures, temp):
        get = lambda bench, name: figure(figures, bench, name)
        points = [get("ccdc", f"d_{count}") for count in CCDC_POINTS]
        d_count = np.concatenate([[0.0], np.interp(np.arange(1, COUNT_MAX + 1), CCDC_POINTS, rising(points, "ccdc"))])
        lines = {}
        for bench in ("coarse_line", "fine_line"):
            lines[bench] = np.array([rising([get(bench, f"{side}_{code}") for code in range(CODES)], f"{bench} {side}")
                                     for side in ("r", "f")])

        # fe to the cells or the combiner
        to_cell = {RISE: get("rx_buffer", "t_clk"), FALL: get("rx_buffer", "t_clkb")}
        to_bypass = {RISE: get("rx_buffer", "t_clk"), FALL: get("rx_buffer", "t_clk_fall")}

        # combiner edge, by output polarity
        combine = {(0, RISE): get("edge_combiner", "t_set"), (0, FALL): get("edge_combiner", "t_reset"),
                   (1, FALL): get("edge_combiner", "t_reset_inv"), (1, RISE): get("edge_combiner", "t_set_inv")}
        bypass = {(0, RISE): get("edge_combiner", "t_bypass_rise"), (0, FALL): get("edge_combiner", "t_bypass_fall"),
                  (1, RISE): get("edge_combiner", "t_bypass_inv_rise"),
                  (1, FALL): get("edge_combiner", "t_bypass_inv_fall")}

        # settling delays ahead of each line, then the driver and replica
        out = {RISE: get("select_bank", "t_fine_rise") + get("select_bank", "t_coarse_rise")
               + get("out_driver", "t_drv") + get("out_driver", "t_rep"),
               FALL: get("select_bank", "t_fine_fall") + get("select_bank", "t_coarse_fall")
               + get("out_driver", "t_drv_fall") + get("out_driver", "t_rep_fall")}

        fixed = np.zeros((2, 2, 2))
        for edge in (RISE, FALL):
            for invert in (0, 1):
                polarity = edge ^ invert
                fixed[0, edge, invert] = to_cell[edge] + combine[invert, polarity] + out[polarity]
                fixed[1, edge, invert] = to_bypass[edge] + bypass[invert, polarity] + out[polarity]
        return cls(float(temp), d_count, lines["coarse_line"], lines["fine_line"], fixed,
                   get("ccdc", "tr"), get("ccdc", "width"))

    @property
    def recovery(self):
        """Done width plus a quarter ring period, the time a cell needs before its next trigger."""
        return self.width + 0.25 * self.tr


def blend(low, high, weight):
    mix = lambda a, b: (1 - weight) * a + weight * b
    return Delays(mix(low.temp, high.temp), mix(low.d_count, high.d_count), mix(low.coarse, high.coarse),
                  mix(low.fine, high.fine), mix(low.fixed, high.fixed), mix(low.tr, high.tr),
                  mix(low.width, high.width))


# PARAMETERS OF ONE CORNER

@dataclass(frozen=True, eq=False)
class Params:
    corner: str
    temp: float
    tables: tuple             # Delays sorted by temperature
    pd_offset: float          # fb minus fe skew at which the PD flips from reset; pd_late below it
    pd_after: tuple           # the same after a decision of pd_late low, and after one of pd_late high
    jitter_per_cycle: float   # ring jitter of one counted cycle, rms
    fixed_shift: float = 0.0  # added to every fixed delay
    source: dict = None       # block figures by temperature, kept for save_params
    pd_levels: tuple = (True, False)  # pd_late with the skew below the offset, and above it

    def at(self, temp=None):
        """Delays at a temperature, interpolated linearly between the simulated ones."""
        temp = self.temp if temp is None else float(temp)
        temps = [table.temp for table in self.tables]
        if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
            raise ModelError(f"{self.corner}: {temp} C lies outside the tables ({temps[0]} to {temps[-1]} C)")
        if len(temps) == 1:
            delays = self.tables[0]
        else:
            upper = min(max(bisect.bisect_left(temps, temp), 1), len(temps) - 1)
            low, high = self.tables[upper - 1], self.tables[upper]
            delays = blend(low, high, (temp - low.temp) / (high.temp - low.temp))
        return replace(delays, fixed=delays.fixed + self.fixed_shift)

    def with_fixed_delay(self, value, invert=0, mode="count", temp=None):
        """Parameters whose rising fb edge, at this invert and mode, has the given fixed delay.

        Every other fixed delay moves by the same amount, so the differences between the rising and
        falling paths stay those of the block benches.
        """
        now = self.at(temp).fixed[MODES.index(mode), int(invert), int(invert)]
        return replace(self, fixed_shift=self.fixed_shift + float(value) - now)


def params_from_figures(figures, temp, drift=None, corner=""):
    """Model parameters of a corner from its block-bench figures.

    figures holds {bench: {figure: value}} at the corner temperature and drift the same at other
    temperatures, as {temp: figures}. The detector's flips are read from the corner's own figures.
    """
    tables = [Delays.from_figures(figures, temp)]
    for other, other_figures in (drift or {}).items():
        tables.append(Delays.from_figures(other_figures, float(other)))
    tables.sort(key=lambda table: table.temp)
    if len({table.temp for table in tables}) != len(tables):
        raise ModelError("two tables share a temperature")
    offset = figure(figures, "bbpd", "offset")
    after = (figure(figures, "bbpd", "offset_after_early"), figure(figures, "bbpd", "offset_after_late"))
    levels = tuple(level(figures, "bbpd", name) for name in ("late_at_early", "late_at_late"))
    nominal = next(table for table in tables if table.temp == float(temp))
    jitter = BUDGET_JITTER * math.sqrt(nominal.tr / BUDGET_JITTER_SPAN)
    source = {float(temp): figures} | {float(other): values for other, values in (drift or {}).items()}
    return Params(corner, float(temp), tuple(tables), offset, after, jitter, source=source, pd_levels=levels)


# DELAY OF ONE EDGE

def polarity(edge, invert):
    """fb edge polarity of an input edge: the combiner rises on cell A unless invert is set."""
    return edge ^ int(invert)


def edge_delay(delays, codes, edge, coarse=None, fine=None):
    """Delay from an fe edge to the fb edge it launches, without jitter."""
    mode = int(bool(codes.bypass))
    side = polarity(edge, codes.invert)
    coarse = codes.coarse if coarse is None else coarse
    fine = codes.fine if fine is None else fine
    cell = 0.0 if mode else delays.d_count[codes.count]
    return delays.fixed[mode, edge, codes.invert] + cell + delays.coarse[side, coarse] + delays.fine[side, fine]


def loop_delay(params, codes, period, temp=None):
    """From an fe rising edge to the rising fb edge of the same input cycle, as the PD sees it."""
    delays = params.at(temp)
    edge = FALL if codes.invert else RISE
    return edge * period / 2 + edge_delay(delays, codes, edge)


def check_delay(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(f"{name} is no delay: {value!r}")
    return float(value)


def check_codes(codes):
    codes = Codes(*(int(value) for value in codes))
    if not (0 <= codes.count <= COUNT_MAX and 0 <= codes.coarse < CODES and 0 <= codes.fine < CODES
            and codes.invert in (0, 1) and codes.bypass in (0, 1)):
        raise ModelError(f"codes out of range: {codes}")
    return codes


# THE LOOP

class Trigger(NamedTuple):
    launch: float      # fe edge time
    edge: int
    codes: Codes       # count, invert and bypass taken at the cell
    cell: float        # cell delay with jitter
    select: float      # combiner edge, when the edge meets the line selects


class Loop:
    """The core seen from the controller: codes in at a clk_div edge, pd_late and overrun out at the next.

    Time runs in seconds from the first clk_div edge, and fe rises at every whole period. The input
    phase shifts every fixed delay by that share of a period.

    Count, invert and bypass reach the cells BANK_LATENCY periods after their clk_div edge. The coarse
    and fine codes reach the select bank word_delay after it, and the bank loads them at the third
    combiner edge after that, the first edge to meet them.
    """

    def __init__(self, params, frequency, phase=0.0, temp=None, seed=1, jitter=True, preset=None,
                 word_delay=WORD_DELAY):
        self.params = params
        self.period = 1.0 / float(frequency)
        self.phase = float(phase)
        self.delays = params.at(temp)
        self.word_delay = check_delay(word_delay, "word_delay")
        self.rng = np.random.default_rng(seed)
        self.jitter = jitter
        self.edge_time = 0.0         # time of the clk_div edge being answered
        self.times = []              # clk_div edges with their codes
        self.history = []
        self.words = []              # (arrival at the bank, codes) of words whose toggle is in the flops
        self.edges = []              # combiner edges, sorted, that may still count towards a load
        self.loads = []              # times at which the bank loaded a word
        self.loaded = []             # the words loaded
        if preset is not None:
            # codes held in the bank before the first clk_div edge, as in a run started from preset codes
            preset = check_codes(preset)
            self.times.append(-math.inf)
            self.history.append(preset)
            self.loads.append(-math.inf)
            self.loaded.append(preset)
        self.next_launch = 0         # index of the next fe half period
        self.busy = [-math.inf, -math.inf]
        self.pending = []            # triggers whose selects are not known yet
        self.fb = []                 # (time, polarity) of fb edges, in arrival order once sorted
        self.missed = []             # trigger times that met a busy cell
        self.rising = []             # (time, skew) of every rising fb edge
        self.cycles = 0              # clk_div edges answered
        self.late = None             # the PD's last decision, none before its first fe edge

    # codes in force

    def codes_at(self, time):
        index = bisect.bisect_right(self.times, time + 1e-15) - 1
        return self.history[index] if index >= 0 else None

    def selects_at(self, time):
        """The word in the bank at a combiner edge; the edge that loads a word meets it."""
        index = bisect.bisect_right(self.loads, time + 1e-15) - 1
        return self.loaded[index] if index >= 0 else None

    # drift and parking

    def set_temperature(self, temp):
        self.delays = self.params.at(temp)

    def stop(self):
        """Input clock gone or core parked: every edge in flight is lost and the cells reset."""
        self.pending.clear()
        self.fb.clear()
        self.missed.clear()
        self.busy = [-math.inf, -math.inf]
        self.times, self.history = self.times[-1:], self.history[-1:]

        # The edges that would load a waiting word are lost, so the bank keeps the word it holds and the
        # next word after the wake waits for its own three edges.
        self.words.clear()
        self.edges.clear()
        self.loaded = self.loaded[-1:]
        self.loads = [-math.inf] * len(self.loaded)

    # one clk_div cycle

    def clock(self, codes):
        """Codes driven from this clk_div edge; returns (pd_late, overrun) for the next edge."""
        codes = check_codes(codes)
        now = self.edge_time
        self.times.append(now)
        self.history.append(codes)
        if self.loaded:
            self.words.append((now + self.word_delay, codes))
        else:
            # The latches and the ready flops start in no defined state. We take the first word as held
            # from the start, its toggle as taken, and let the second word make the first load.
            self.loads.append(-math.inf)
            self.loaded.append(codes)
        horizon = now + DIVIDE * self.period

        # launch every fe edge up to the next clk_div edge
        while True:
            launch = self.next_launch * self.period / 2
            if launch >= horizon - 1e-15:
                break
            self.launch(launch, self.next_launch % 2)
            self.next_launch += 1

        # Every combiner edge before the horizon comes from an fe edge before it, so the loads up to the
        # horizon are known, and with them the word that each edge before it meets.
        self.load(horizon)

        # resolve the edges whose selects are now known
        waiting = []
        for trigger in self.pending:
            if trigger.select < horizon - 1e-15:
                self.arrive(trigger)
            else:
                waiting.append(trigger)
        self.pending = waiting
        self.fb.sort()

        # PD on every fe edge up to the one a period before the next clk_div edge, which the logic reads
        for edge in range(DIVIDE):
            late = self.detect(now + edge * self.period)

        # overrun since this clk_div edge, held for the next one
        overrun = any(now < time <= horizon for time in self.missed)
        self.missed = [time for time in self.missed if time > now]

        # Codes older than eight clk_div cycles are never looked up again.
        while len(self.times) > 1 and self.times[1] < now - 8 * DIVIDE * self.period:
            del self.times[0], self.history[0]
        while len(self.loads) > 1 and self.loads[1] < now - 8 * DIVIDE * self.period:
            del self.loads[0], self.loaded[0]

        self.edge_time = horizon
        self.cycles += 1
        return late, overrun

    def load(self, horizon):
        """Follow the ready flops through every combiner edge before the horizon.

        The first flop takes a toggle at the first edge after its word reaches the bank, and the latches
        open at the third, where they take the word then at the bank. While every word arrives after
        the load of the one before, as at four reference periods a clk_div cycle unless the cells
        overrun deeply, each word loads at its own third edge. Under deep overrun the next word can
        arrive first and is taken in its place, and two toggles between the same two edges cancel, so
        neither word loads.
        """
        while self.words:
            first = bisect.bisect_right(self.edges, self.words[0][0])
            third = first + LOAD_EDGE - 1
            if third >= bisect.bisect_left(self.edges, horizon - 1e-15):
                break
            toggles = sum(1 for time, _ in self.words if bisect.bisect_right(self.edges, time) == first)
            if toggles % 2:
                when = self.edges[third]
                self.loads.append(when)
                self.loaded.append([codes for time, codes in self.words if time <= when][-1])
            del self.words[:toggles]

        # edges no later than the next arrival never count
        after = self.words[0][0] if self.words else horizon - 1e-15
        del self.edges[:bisect.bisect_right(self.edges, after)]

    def detect(self, fe):
        """pd_late of the fe edge at this time.

        The sampler flips at a skew that depends on its last decision (the bbpd bench's offset_after_*
        figures), and at the bench's offset before its first one. fb high at the sample is a skew below
        the flip, and the levels are those the bbpd bench read.
        """
        if self.late is None:
            flip = self.params.pd_offset
        else:
            flip = self.params.pd_after[int(self.late)]
        sample = fe + flip
        level = [rise for time, rise in self.fb if time <= sample]
        early, late_side = self.params.pd_levels
        self.late = early if (level and level[-1]) else late_side
        if level:
            self.fb = self.fb[len(level) - 1:]
        return self.late

    def launch(self, launch, edge):
        codes = self.codes_at(launch - BANK_LATENCY * self.period)
        if codes is None:
            return
        cell = 0.0
        if not codes.bypass:
            if launch < self.busy[edge] - 1e-15:
                self.missed.append(launch)
                return
            cell = self.delays.d_count[codes.count]
            if self.jitter:
                cell += self.params.jitter_per_cycle * math.sqrt(codes.count) * self.rng.standard_normal()
            self.busy[edge] = launch + cell + self.delays.recovery
        self.pending.append(Trigger(launch, edge, codes, cell, launch + cell))
        bisect.insort(self.edges, launch + cell)

    def arrive(self, trigger):
        selects = self.selects_at(trigger.select)
        codes = trigger.codes
        side = polarity(trigger.edge, codes.invert)
        mode = int(bool(codes.bypass))
        time = (trigger.launch + trigger.cell + self.delays.fixed[mode, trigger.edge, codes.invert]
                + self.delays.coarse[side, selects.coarse] + self.delays.fine[side, selects.fine]
                + self.phase * self.period)
        self.fb.append((time, side == RISE))
        if side == RISE:
            self.rising.append((time, time - self.period * round(time / self.period)))


# PARAMETER FILES

def save_params(path, params, generator):
    """Write the figures behind a corner's parameters, with the script that made them."""
    document = {"generated_by": f"{generator}; generated, do not edit", "corner": params.corner,
                "temp": params.temp, "fixed_shift": params.fixed_shift,
                "figures": {f"{temp:g}": figures for temp, figures in params.source.items()}}
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def load_params(path):
    try:
        document = json.loads(Path(path).read_text())
        temp = float(document["temp"])
        tables = {float(key): values for key, values in document["figures"].items()}
        figures = tables.pop(temp)
        params = params_from_figures(figures, temp, tables, document["corner"])
        return replace(params, fixed_shift=float(document.get("fixed_shift", 0.0)))
    except ModelError:
        raise
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error!r}") from None
