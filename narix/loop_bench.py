"""Command script behind the benches `blocks` and `loop`."""

import dataclasses
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, tables

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 200e6
STEP_LSB = 16
SETTLE_WINDOW_LSB = 4
MAX_STEP = "20p"
SETTLE_UPDATES = 19
TRANSISTOR_CYCLES = 10
LEAD_CYCLES = 8
# The block benches of the tables run side by side. Three keeps a loop run inside its 30 minutes
# while signoff runs up to one loop job a core.
BENCH_PROCESSES = 3

BLOCK_FILES = ["rx_front", "rx_buffer", "code_bank", "ccdc", "edge_combiner", "coarse_line", "fine_line",
               "out_driver", "tree_replica", "bbpd", "div4", "narix_core"]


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


# NGSPICE
def deck_body(path):
    """A block bench without its title line and .end, so it can follow our own header."""
    lines = Path(path).read_text().split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def run_ngspice(corner, name, body, minutes=25):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    deck.write_text(f"* {name} at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    # When ngspice rejects a time step after Icarus has moved on, the shim reports a time reversal and
    # keeps the digital side where it was, so an event of the behavioural cells can land that much late. Below
    # 20 ps, half the settling window, it is counted and printed, not failed.
    reversals = [float(start) - float(stop) for start, stop in re.findall(r"time reversal \((\S+)->(\S+)\)", text)]
    if reversals:
        print(f"{name}: {len(reversals)} co-simulation time reversals, largest {max(reversals) * 1e12:.2f} ps")
    lines = [line for line in text.split("\n") if not (re.search(r"time reversal \(", line) and max(reversals) < 20e-12)]
    bad = [line for line in lines
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                        r"Unable to open|no such vector|Too (few|many) parameters", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({(bad or ['exit code %d' % done.returncode])[0].strip()}); see {log}")
    return text


def block_figures(corner, bench, names):
    text = run_ngspice(corner, bench, deck_body(ROOT / "benches" / f"{bench}.sp"))
    figures = measure.parse_figures(text)
    measure.require(figures, names)
    return figures


def many_block_figures(corner, wanted):
    """Block benches side by side, at most BENCH_PROCESSES at a time; {bench: figures}."""
    with ThreadPoolExecutor(BENCH_PROCESSES) as pool:
        futures = {bench: pool.submit(block_figures, corner, bench, names) for bench, names in wanted.items()}
        return {bench: future.result() for bench, future in futures.items()}


# DELAY TABLES
CCDC_POINTS = (1, 2, 3, 4, 5, 8, 16, 31, 32, 63)
TABLE_BENCHES = {"coarse_line": [f"r_{code}" for code in range(32)], "fine_line": [f"r_{code}" for code in range(32)],
                 "ccdc": [f"d_{count}" for count in CCDC_POINTS] + ["t0", "tr", "width"]}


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


def figure_line(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def print_figure(name, value):
    print(figure_line(name, value))


def blocks(corner):
    table, ccdc = corner_tables(corner)
    rest = recovery(ccdc)
    for name, frequency, mode in (("span_count_25_ns", 25e6, "count"), ("span_count_50_ns", 50e6, "count"),
                                  ("span_count_250_ns", 250e6, "count"), ("span_bypass_250_ns", 250e6, "bypass"),
                                  ("span_bypass_400_ns", 400e6, "bypass")):
        print_figure(name, tables.span(table, 1 / frequency, mode, rest) * 1e9)
    n_max = tables.count_limit(table, 1 / 50e6, rest)
    print_figure("coarse_range_per_count_step", tables.coarse_range_per_count_step(table, n_max))
    print_figure("fine_range_per_coarse_step", tables.fine_range_per_coarse_step(table))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "loop", "full"):
        print("usage: python3 -m narix.loop_bench blocks|loop|full", file=sys.stderr)
        return 2
    try:
        corner = Corner.from_environment()
        if argv[1] == "blocks":
            blocks(corner)
        else:
            from . import loop_runs
            (loop_runs.loop if argv[1] == "loop" else loop_runs.full)(corner)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop_bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
