"""Lock-transient plot from the traces a loop bench run leaves in its folder."""

import argparse
from pathlib import Path

from narix.measure import read_trace

COLUMNS = ["cycle", "skew_ps"]


def lock_transient(run, output, full=None, title="Narix loop at 200 MHz, typical"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    settling = read_trace(Path(run) / "settling_trace.csv", COLUMNS)
    model = read_trace(Path(run) / "model_trace.csv", COLUMNS)
    transistors = read_trace(Path(run) / "transistor_trace.csv", COLUMNS)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [3, 1]}, sharey=True)

    axes[0].plot(settling["cycle"], settling["skew_ps"], ".-", label="settling run (behavioural cells)")
    axes[0].plot(model["cycle"], model["skew_ps"], "--", color="C2", label="model, same step")
    if full:
        whole = read_trace(full, COLUMNS)
        axes[0].plot(whole["cycle"], whole["skew_ps"], ".-", label="settling run (all transistors)")
    axes[0].set_xlabel("reference cycles after the start codes")
    axes[0].set_ylabel("fb - fe skew (ps)")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3)

    axes[1].plot(transistors["cycle"], transistors["skew_ps"], "o-", color="C3", label="transistor run")
    axes[1].set_xlabel("reference cycles")
    axes[1].legend(fontsize=8)
    axes[1].grid(alpha=0.3)

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a loop bench run (settling, model and transistor traces)")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--full", help="trace of the whole-transistor settling run")
    arguments = parser.parse_args()
    lock_transient(arguments.run, arguments.output, arguments.full)


if __name__ == "__main__":
    main()
