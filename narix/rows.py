"""Rows of a `signoff sim` run, each met or missed, with the pending reason of each miss."""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^(stretch )?row (\w+), (.*)$")


def read_rows(text):
    """(name, stretch, met, verdict) for every row line that signoff printed."""
    rows = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            stretch, name, verdict = match.groups()
            rows.append((name, bool(stretch), verdict.startswith("met"), verdict))
    return rows


def read_pending(text, config="narix"):
    """Pending reasons of the configuration's spec rows, keyed by row name."""
    reasons = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == config and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


def judge(rows, reasons):
    """Lines to print and whether the run stands: it fails when it ran no row, when a bench command itself
    failed, or when a missed row is not on the pending list."""
    if not rows:
        return ["no row was printed by the run"], False
    lines, good = [], True
    for name, stretch, met, verdict in rows:
        if met:
            lines.append(f"met      {name}")
        elif stretch:
            lines.append(f"stretch  {name}: {verdict}")
        elif "exited with" in verdict or "timed out" in verdict:
            lines.append(f"FAILED   {name}: {verdict}")
            good = False
        elif name in reasons:
            lines.append(f"missed   {name}: {verdict} [pending: {reasons[name]}]")
        else:
            lines.append(f"MISSED   {name}: {verdict} [not on the pending list]")
            good = False
    return lines, good


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m narix.rows SIM_LOG PENDING", file=sys.stderr)
        return 2
    try:
        log, pending = Path(argv[1]).read_text(), Path(argv[2]).read_text()
    except OSError as error:
        print(f"narix.rows: {error}", file=sys.stderr)
        return 1
    lines, good = judge(read_rows(log), read_pending(pending))
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
