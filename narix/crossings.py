"""Each block's own bench once at the crossings of the corner ranges, judged by the rows of narix.toml."""

import hashlib
import io
import json
import math
import re
import resource
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout
from pathlib import Path
from typing import NamedTuple

from . import blocks, measure

ROOT = Path(__file__).resolve().parent.parent
NARIX = "signoff/narix.toml"
CORNERS = "signoff/crossings.toml"
WORK = Path("build/crossings")
CONFIG = WORK / "run.toml"
REPORT = Path("runs/crossings.md")
PROCESSES = 3

# Longest first at typical (ccdc 290 s, div4 190 s, coarse_line 150 s, the rest a minute or less)
BLOCKS = ("ccdc", "div4", "coarse_line", "fine_line", "select_bank", "bbpd", "edge_combiner", "out_driver",
          "rx_buffer", "ccdc_overrun", "code_bank", "overrun")
RANGE = "delay range"

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(,-?0\.0*e\+00)?")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
WORD = re.compile(r"[A-Za-z_][\w.]*=\S+")


class Row(NamedTuple):
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def short(self):
        return self.figure.split(".", 1)[1]

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            bound = f"{self.low:g} to {self.high:g}{unit}"
        elif self.low is not None:
            bound = f"≥ {self.low:g}{unit}"
        else:
            bound = f"≤ {self.high:g}{unit}"
        return f"{self.name}: {self.short} {bound}" + " (stretch)" * self.stretch


class Run(NamedTuple):
    crossing: str
    bench: str
    figures: dict
    fault: str | None = None


class Line(NamedTuple):
    crossing: str
    block: str
    bench: str
    figures: dict
    rows: list
    verdict: str
    notes: list


# ROWS

def load_rows(path, root=ROOT):
    """Rows of a configuration and its includes that hold at every corner without mismatch."""
    settings = tomllib.loads((root / path).read_text())
    included = settings.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += load_rows(name, root)
    for spec in settings.get("spec", []):
        if "corners" not in spec and "samples" not in spec:
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("stretch", False)))
    return rows


# FIGURES

def value(text):
    """A printed value as a float, or its text when it is no finite number."""
    match = NUMBER.fullmatch(text)
    if not match or not math.isfinite(float(match[1])):
        return text
    return float(match[1])


def log_figures(text):
    """Every 'name = value' line, as {name: [values]} in the order printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and not line.rstrip().endswith("bytes."):
            found.setdefault(match[1].lower(), []).append(value(match[2]))
    return found


def summary(bench, text):
    """signoff sim's line for one run: the names it read as no number, and its fault or None."""
    for line in text.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            said = line.split(": ", 1)[1]
            words = re.sub(r" and \d+ more$", "", said).split(", ")
            if all(WORD.fullmatch(word) for word in words):
                return [word.split("=", 1)[0].lower() for word in words if word.endswith("=none")], None
            return [], said
    return [], "signoff sim printed no line for the bench"


def read_run(crossing, bench, text, logs, returncode=0):
    """Figures of one signoff sim run from its ngspice and post logs, with what signoff said of it."""
    unread, fault = summary(bench, text)
    figures = {}
    for log in logs:
        for name, values in log_figures(log).items():
            figures.setdefault(name, []).extend(values)
    for name in unread:
        figures.setdefault(name, []).append("none")
    if fault is None and returncode != 0:
        fault = f"signoff sim exited with {returncode}"
    if fault is None and not figures:
        fault = "no figure was printed"
    return Run(crossing, bench, figures, fault)


def is_number(values):
    return bool(values) and all(isinstance(item, float) for item in values)


# JUDGING

def judge(run, rows, needed=(), block=None):
    """A run's figures against the rows that read them; every value printed under a name is judged."""
    held = [row for row in rows if row.bench == run.bench]
    line = Line(run.crossing, block or run.bench, run.bench, run.figures, held, "", [])
    if run.fault:
        return line._replace(verdict="no value", notes=[run.fault])
    wanted = list(dict.fromkeys([*needed, *(row.short for row in held)]))
    missing = [name for name in wanted if not is_number(run.figures.get(name))]
    missed = [row for row in held if is_number(run.figures.get(row.short))
              and not all(row.holds(item) for item in run.figures[row.short])]
    notes = [f"missed {row.name}" + " (stretch)" * row.stretch for row in missed]
    notes += [f"no value for {name}" for name in missing]
    if any(not row.stretch for row in missed):
        verdict = "miss"
    elif missing:
        verdict = "no value"
    elif any(not row.stretch for row in held):
        verdict = "pass"
    else:
        verdict = "no row"
    return line._replace(verdict=verdict, notes=notes)


def delay_range(crossing, runs):
    """The blocks bench's delay range figures, from the crossing's ccdc and line runs."""
    figures = {}
    for bench, names in blocks.TABLE_BENCHES.items():
        run = runs.get(bench)
        if run is None or run.fault:
            return Run(crossing, "blocks", {}, f"{bench} gave no figures")
        last = {name: values[-1] for name, values in run.figures.items()}
        try:
            figures[bench] = measure.require(last, names)
        except measure.MeasureError as error:
            return Run(crossing, "blocks", {}, f"{bench}: {error}")
    printed = io.StringIO()
    try:
        table, ccdc = blocks.corner_tables(None, figures)
        with redirect_stdout(printed):
            blocks.coverage(table, ccdc)
    except (ValueError, RuntimeError) as error:
        return Run(crossing, "blocks", {}, f"the delay tables: {error}")
    return Run(crossing, "blocks", log_figures(printed.getvalue()))


def judge_crossing(crossing, runs, rows):
    """One line per block bench of a crossing, and one for the delay range that the line tables give."""
    lines = [judge(runs[bench], rows, blocks.MODEL_BENCHES.get(bench, ())) for bench in BLOCKS if bench in runs]
    # The model's lock rows need the drift tables and Icarus, so only the delay range rows are judged here.
    range_rows = [row for row in rows if row.bench == "blocks" and row.short not in blocks.LOCK_FIGURES]
    line = judge(delay_range(crossing, runs), range_rows, block=RANGE)
    return lines + [line._replace(bench=" + ".join(blocks.TABLE_BENCHES))]


# RUNS

def toml_value(item):
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {toml_value(part)}" for key, part in item.items()) + "}"
    if isinstance(item, list):
        return "[" + ", ".join(toml_value(part) for part in item) + "]"
    return json.dumps(item)


def run_config(narix, corners, benches):
    """The crossings' corners with the cells and the named benches of narix.toml, as one configuration.

    Corners cannot be added to narix.toml, whose locked include holds its three, and res and cap can
    only be set by a corner, so the crossings get a configuration of their own.
    """
    settings = tomllib.loads(narix)
    lines = ['name = "crossings"', f"include = {toml_value(corners)}"]
    for table in ("vars", "library", "spice"):
        if table in settings:
            lines += ["", f"[{table}]"] + [f"{key} = {toml_value(item)}" for key, item in settings[table].items()]
    entries = [("cell", cell) for cell in settings.get("cell", [])]
    entries += [("bench", bench) for bench in settings.get("bench", []) if bench["name"] in benches]
    for kind, entry in entries:
        lines += ["", f"[[{kind}]]"] + [f"{key} = {toml_value(item)}" for key, item in entry.items()]
    return "\n".join(lines) + "\n"


def run_bench(crossing, bench):
    out = WORK / crossing / bench
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / WORK / crossing / f"{bench}.txt").write_text(" ".join(command) + "\n" + text)
    logs = [path.read_text(errors="replace") for path in sorted((ROOT / out).glob(f"spec/{bench}/*/*.log"))]
    return read_run(crossing, bench, text, logs, done.returncode)


def git(*words):
    return subprocess.run(["git", "--no-optional-locks", *words], cwd=ROOT, capture_output=True, text=True).stdout


def tree_state():
    """The paths that differ from HEAD, and the text of the differences, to tell whether they moved."""
    lines = git("status", "--porcelain").splitlines()
    changed = [line[3:] for line in lines]
    digest = hashlib.sha1(git("diff", "HEAD").encode())
    for line in lines:
        if line.startswith("??") and (ROOT / line[3:]).is_file():
            digest.update(line.encode() + (ROOT / line[3:]).read_bytes())
    return changed, digest.hexdigest()


def tree_text(start, end):
    if not start[0] and not end[0]:
        return "clean"
    text = f"dirty: {', '.join(start[0])}"
    if end[1] != start[1]:
        text += f"; the tree changed during the run, and at its end these differed from HEAD: {', '.join(end[0])}"
    return text


# REPORT

def show(values):
    return ", ".join(f"{item:.4g}" if isinstance(item, float) else str(item) for item in values)


def brief(figures):
    """Figures for the table, with a numbered series of more than three given as its ends."""
    series = {}
    for name, values in figures.items():
        match = re.fullmatch(r"(.+_)(\d+)", name)
        series.setdefault(match[1] if match else name, []).append((name, values))
    words = []
    for members in series.values():
        if len(members) > 3:
            words.append(f"{members[0][0]}..{members[-1][0]} ({len(members)} values)")
        else:
            words += [f"{name} = {show(values)}" for name, values in members]
    return ", ".join(words)


def limits(line):
    held = [row.text() for row in line.rows]
    if line.bench in blocks.MODEL_BENCHES:
        held.append("read by blocks")
    return "; ".join(held) or "none"


def table(lines):
    text = ["| Crossing | Block | Bench | Figures | Limit (row) | Result |", "|---|---|---|---|---|---|"]
    for line in lines:
        result = line.verdict + (f" ({'; '.join(line.notes)})" if line.notes else "")
        cells = [line.crossing, line.block, line.bench, brief(line.figures), limits(line), result]
        text.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return "\n".join(text)


def report(corners, lines, runs, head, state, cpu, skipped, extracted):
    text = ["# Block benches at the corner crossings", "",
            f"Made by `make crossings` at commit {head} (tree {state}). Each block bench ran once at each crossing "
            f"through `signoff sim` on {CONFIG}, which holds the corners of {CORNERS} and the cells and block "
            f"benches of {NARIX}. The netlists are the schematics"
            + (f", except {', '.join(extracted)}, which is the extracted layout." if extracted else "."),
            "", f"Not run: {', '.join(skipped)}.", "",
            "| Crossing | Process | Supply (V) | Temperature (C) | Res | Cap | HBT |", "|---|---|---|---|---|---|---|"]
    text += [f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c['res']} | {c['cap']} | {c['hbt']} |"
             for c in corners]
    text += ["", "## Results", "",
             f"Limits are the rows of {NARIX} and its include that hold at every corner without mismatch. "
             "A bench marked 'read by blocks' feeds the blocks bench, which fails without those figures. "
             "'no row' means that no such row reads the bench's figures. The delay range line is computed "
             "from the ccdc and line figures as the blocks bench does. The model's lock rows were not computed.",
             "", table(lines), "", f"CPU time of the runs: {cpu / 60:.1f} min.", "", "## Printed figures", ""]
    for run in runs:
        said = run.fault or ", ".join(f"{name} = {show(values)}" for name, values in run.figures.items())
        text += [f"{run.crossing} {run.bench}:", "```", textwrap.fill(said, 110), "```", ""]
    return "\n".join(text)


def main():
    narix = (ROOT / NARIX).read_text()
    corners = tomllib.loads((ROOT / CORNERS).read_text())["corner"]
    names = [bench["name"] for bench in tomllib.loads(narix)["bench"]]
    if absent := [bench for bench in BLOCKS if bench not in names]:
        print(f"narix.crossings: {NARIX} has no bench {', '.join(absent)}", file=sys.stderr)
        return 1
    for corner in corners:
        (ROOT / WORK / corner["name"]).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(run_config(narix, CORNERS, BLOCKS))
    checked = subprocess.run(["signoff", "validate", str(CONFIG)], cwd=ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"narix.crossings: {CONFIG} is not valid: {checked.stdout}{checked.stderr}", file=sys.stderr)
        return 1

    head, start = git("rev-parse", "HEAD").strip(), tree_state()
    jobs = [(corner["name"], bench) for bench in BLOCKS for corner in corners]
    with ThreadPoolExecutor(PROCESSES) as pool:
        runs = list(pool.map(lambda job: run_bench(*job), jobs))
    state = tree_text(start, tree_state())
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    by_crossing = {corner["name"]: {} for corner in corners}
    for run in runs:
        by_crossing[run.crossing][run.bench] = run
    rows = load_rows(NARIX)
    lines = [line for name, found in by_crossing.items() for line in judge_crossing(name, found, rows)]
    skipped = [name for name in names if name not in BLOCKS]
    extracted = [cell["name"] for cell in tomllib.loads(narix).get("cell", []) if "layout" in cell]
    ordered = sorted(runs, key=lambda run: (list(by_crossing).index(run.crossing), BLOCKS.index(run.bench)))
    (ROOT / REPORT).parent.mkdir(exist_ok=True)
    (ROOT / REPORT).write_text(report(corners, lines, ordered, head, state, usage.ru_utime + usage.ru_stime,
                                      skipped, extracted) + "\n")
    print(table(lines))
    print(f"written to {REPORT}")
    return 0 if all(line.verdict in ("pass", "no row") for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
