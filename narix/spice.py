"""ngspice runs of the command benches, in the folder and corner that signoff gives them."""

import dataclasses
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 200e6
PERIOD = 1 / FREQUENCY
MAX_STEP = "20p"

# Block benches run side by side, three at a time, so a loop job stays near its share of the cores
# while signoff runs several jobs at once.
BENCH_PROCESSES = 3
# The loop bench's chain of held-code, anchoring and settling runs and the logic flow take a higher priority than
# every other run, so that the longest chains keep their cores while CI shares them. Without the right to raise its
# priority, nice warns and runs the command as it is.
CHAIN_NICE = -5

# When ngspice rejects a time step after Icarus has moved on, the d_cosim shim reports a time reversal and
# keeps the digital side where it was, so an event of the behavioural cells can land that much late.
REVERSAL_LIMIT = 20e-12


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                       os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_DIR"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set; run this script through signoff") from None

    @property
    def sample(self):
        """True in a mismatch sample's run, where SIGNOFF_SEED holds the sample number."""
        return bool(self.seed)


@dataclasses.dataclass
class Run:
    text: str
    reversals: list


def deck_body(path):
    """A block bench without its title line and .end, so it can follow our own header."""
    lines = Path(path).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def time_reversals(text):
    """Sizes in seconds of the co-simulation time reversals reported in an ngspice log."""
    return [float(start) - float(stop) for start, stop in re.findall(r"time reversal \((\S+)->(\S+)\)", text)]


def failure_lines(text):
    lines = [line for line in text.split("\n") if "time reversal (" not in line]
    return [line for line in lines
            if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                         r"Unable to open|no such vector|Too (few|many) parameters", line)]


def drawn_cells(netlist):
    """Subcircuits that signoff's netlist defines, which replace the project's own files of the same name."""
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))


def without_own_copies(body, cells):
    """The body with each `.include spice/NAME.sp` dropped whose NAME the netlist defines."""
    kept = [line for line in body.split("\n")
            if not (match := re.match(r"\s*\.include\s+spice/(\w+)\.sp\s*$", line, re.I)) or match.group(1) not in cells]
    return "\n".join(kept)


def run_ngspice(corner, name, body, minutes=45, temperature=None, nice=0):
    """One ngspice run in the corner's folder, at the given niceness; its log text, with every time reversal
    checked."""
    body = without_own_copies(body, drawn_cells(corner.netlist))
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    temp = "" if temperature is None else f".temp {temperature:g}\n"
    deck.write_text(f"* {name} at {corner.name}\n.include {corner.header}\n{temp}.include {corner.netlist}\n{body}\n.end\n")
    try:
        command = ["ngspice", "-b", deck.name]
        if nice:
            command = ["nice", "-n", str(nice)] + command
        done = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + ("\n" if done.stdout and not done.stdout.endswith("\n") else "") + done.stderr
    log.write_text(text)
    bad = failure_lines(text)
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {log}")
    if done.stdout and not done.stdout.endswith("\n"):
        raise BenchError(f"{name}: the ngspice output is cut short inside its last line; see {log}")
    reversals = time_reversals(text)
    if reversals and max(reversals) >= REVERSAL_LIMIT:
        raise BenchError(f"{name}: a co-simulation time reversal of {max(reversals) * 1e12:.1f} ps; see {log}")
    return Run(text, reversals)


# RUN ENDS
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(word):
    """A SPICE number such as 127n, 5.2e-07 or 1.5meg, in base units."""
    match = _NUMBER.fullmatch(word)
    if not match:
        raise measure.MeasureError(f"cannot read {word!r} as a number")
    return float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)


def deck_stop(text, waves):
    """Stop time of the transient whose vectors a deck writes to the file named waves, and the `stop when`
    condition that was set before it (empty when there is none)."""
    card = command = None
    condition = ""
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head in (".tran", "tran"):
            if len(words) < 3:
                raise measure.MeasureError(f"cannot read the stop time of {line.strip()!r}")
            stop = spice_number(words[2])
            if head == ".tran":
                card = stop
            else:
                command = stop
        elif head == "run":
            command = card
        elif head == "stop" and len(words) > 2 and words[1].lower() == "when":
            condition = " ".join(words[2:])
        elif head == "wrdata" and len(words) > 1 and Path(words[1]).name == waves:
            stop = command if command is not None else card
            if stop is None:
                raise measure.MeasureError(f"the deck runs no transient before it writes {waves}")
            return stop, condition
    raise measure.MeasureError(f"the deck writes no {waves}")


def run_stop(deck, log, waves):
    """Where the transient behind a wrdata file ended, from the run's deck and its log.

    A run that a `stop when` condition ended is judged on that condition. Any other run must have finished,
    so its log must report its data rows.
    """
    try:
        deck_text, log_text = Path(deck).read_text(), Path(log).read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"{error.filename}: cannot read ({error.strerror})") from None
    stop, condition = deck_stop(deck_text, waves)
    met = re.search(r"condition met: stop\s+when", log_text)
    if met and not condition:
        raise measure.MeasureError(f"{log}: a stop condition was met, but {deck} sets none before {waves}")
    if met:
        return measure.Stop(stop, condition)
    rows = [int(count) for count in re.findall(r"No\. of Data Rows : (\d+)", log_text)]
    if not rows:
        raise measure.MeasureError(f"{log}: reports no data rows, so the run did not finish")
    return measure.Stop(stop, rows=rows[0] if len(rows) == 1 else None)


def read_waves(folder, name, probes):
    """The vectors that run_ngspice's run `name` wrote to NAME_waves.txt, checked to reach the end of the run."""
    folder = Path(folder)
    stop = run_stop(folder / f"{name}.sp", folder / f"{name}.log", f"{name}_waves.txt")
    return measure.read_wrdata(folder / f"{name}_waves.txt", probes, stop)


def block_figures(corner, bench, names, temperature=None):
    run = run_ngspice(corner, bench if temperature is None else f"{bench}_{temperature:g}C",
                      deck_body(ROOT / "benches" / f"{bench}.sp"), minutes=100, temperature=temperature)
    figures = measure.parse_figures(run.text)
    measure.require(figures, names)
    return figures


# Block benches by their run time, longest first, so that the longest starts first and a pool's wall time stays
# near its CPU time over its processes. In the loop bench's pool at fast in the .ci/run of 34fb178: bbpd 21 minutes,
# fine line 7, ccdc 6, select bank 5, coarse line 4, then 3 or less each.
LONGEST_FIRST = ("bbpd", "fine_line", "ccdc", "select_bank", "coarse_line", "edge_combiner", "out_driver", "rx_buffer")


def block_figures_at(corner, wanted_at):
    """Block benches at several temperatures in one pool, at most BENCH_PROCESSES at a time, the longest first.

    wanted_at maps a temperature (None for the corner's own) to {bench: figure names}; returns
    {temperature: {bench: figures}}.
    """
    def rank(job):
        bench = job[1]
        return LONGEST_FIRST.index(bench) if bench in LONGEST_FIRST else len(LONGEST_FIRST)

    jobs = sorted(((temp, bench, names) for temp, wanted in wanted_at.items() for bench, names in wanted.items()),
                  key=rank)
    with ThreadPoolExecutor(BENCH_PROCESSES) as pool:
        futures = [(temp, bench, pool.submit(block_figures, corner, bench, names, temp)) for temp, bench, names in jobs]
        found = {temp: {} for temp in wanted_at}
        for temp, bench, future in futures:
            found[temp][bench] = future.result()
    return found


def many_block_figures(corner, wanted, temperature=None):
    """Block benches side by side at one temperature; {bench: figures}."""
    return block_figures_at(corner, {temperature: wanted})[temperature]


# FIGURES
def figure_line(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def print_figure(name, value):
    print(figure_line(name, value), flush=True)


class Report:
    """Lines of one run, printed together once the runs that go side by side have finished."""

    def __init__(self):
        self.lines = []

    def line(self, text):
        self.lines.append(text)

    def figure(self, name, value):
        self.lines.append(figure_line(name, value))

    def show(self):
        print("\n".join(self.lines), flush=True)
