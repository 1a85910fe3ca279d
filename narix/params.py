"""Model parameters of each corner, written to narix/params/model_<corner>.json from the block benches."""

import argparse
import concurrent.futures
import subprocess
import tempfile
from pathlib import Path

from . import measure, model

ROOT = Path(__file__).resolve().parent.parent
# The folder holds data only. An __init__.py in it would make it a package that hides this module.
FOLDER = Path(__file__).resolve().parent / "params"
CORNERS = {"typ": 25.0, "slow": 125.0, "fast": -40.0}
DRIFT_TEMPS = {"typ": (55.0, -5.0), "slow": (95.0,), "fast": (-10.0,)}
GENERATOR = ("narix/params.py (python3 -m narix.params) from signoff sim runs of the block benches "
             "(schematic, extracted fine line)")


def parameter_file(corner):
    return FOLDER / f"model_{corner}.json"


# BLOCK BENCH RUNS

def run_folder(runs, bench, corner, temp):
    return runs / f"{bench}_{corner}_{'-' if temp is None else f'{temp:g}'}"


def simulate(runs, bench, corner, temp):
    folder = run_folder(runs, bench, corner, temp)
    command = ["signoff", "sim", "signoff/narix.toml", bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    if temp is not None:
        command[-2:-2] = ["--at", f"temp={temp:g}"]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)


def read_figures(runs, bench, corner, temp):
    folder = run_folder(runs, bench, corner, temp) / "spec" / bench
    logs = sorted(folder.glob(f"{corner}/run.log" if temp is None else f"{corner}_temp_{temp:g}*/run.log"))
    if len(logs) != 1:
        raise SystemExit(f"expected one run.log of {bench} at {corner} {temp}, found {len(logs)} under {folder}")
    figures = measure.parse_figures(logs[0].read_text())
    measure.require(figures, (model.FIGURES | model.PD_FIGURES)[bench])
    return figures


# PARAMETER FILES

def main():
    parser = argparse.ArgumentParser(prog="python3 -m narix.params")
    parser.add_argument("--runs", type=Path,
                        help="read runs already made, as DIR/<bench>_<corner>_<temp or ->, instead of simulating")
    args = parser.parse_args()
    runs = args.runs or Path(tempfile.mkdtemp(prefix="narix_params_"))
    if args.runs is None:
        wanted = [(bench, corner, None) for corner in CORNERS for bench in model.FIGURES | model.PD_FIGURES]
        wanted += [(bench, corner, other) for corner in CORNERS for other in DRIFT_TEMPS[corner]
                   for bench in model.FIGURES]
        # four simulations at a time; a failed one raises here
        with concurrent.futures.ThreadPoolExecutor(4) as pool:
            for done in [pool.submit(simulate, runs, *item) for item in wanted]:
                done.result()
    for corner, temp in CORNERS.items():
        nominal = {bench: read_figures(runs, bench, corner, None) for bench in model.FIGURES | model.PD_FIGURES}
        drift = {other: {bench: read_figures(runs, bench, corner, other) for bench in model.FIGURES}
                 for other in DRIFT_TEMPS[corner]}
        params = model.params_from_figures(nominal, temp, drift, corner)
        model.save_params(parameter_file(corner), params, GENERATOR)
        print(f"{parameter_file(corner).relative_to(ROOT)}: {len(params.tables)} temperatures")


if __name__ == "__main__":
    main()
