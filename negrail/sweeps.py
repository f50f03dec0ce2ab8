# ----------------------------------------------------------------------
# sweeps.py  model sweeps of load, temperature and mismatch
# ----------------------------------------------------------------------
import argparse
import dataclasses
import json
import pathlib
import sys

import numpy as np

from negrail import model

LOADS_UA = tuple(range(0, 21, 2))
TABLE_LOADS_UA = (0, 10, 20)
MISMATCH_LOAD = 10e-6
DRAWS = 1000
DRAW_SEED = 1


# ----------------------------------------------------------------------
# Model bench runs
# ----------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Run:
    folder: pathlib.Path
    corner: str
    temp: float
    seed: str
    iload: float
    blocks: model.Blocks
    figures: dict
    vout_model: float
    vout_rail: float


def read_runs(folders):
    """Every model bench run under the folders, from the record that each leaves."""
    found = []
    for folder in folders:
        paths = sorted(pathlib.Path(folder).rglob("model.json"))
        if not paths:
            raise model.ModelError(f"{folder} holds no model bench run")
        for path in paths:
            try:
                record = json.loads(path.read_text())
                figures = record["figures"]
                found.append(Run(path.parent, record["corner"], float(record["temp"]), str(record["seed"]),
                                 float(record["iload"]), model.Blocks.from_figures(**figures), figures,
                                 float(record["vout_model"]), float(record["vout_rail"])))
            except (ValueError, KeyError, TypeError) as error:
                raise model.ModelError(f"{path} is not a model bench record: {error}") from None
    return found


def nominal(runs):
    """One run without mismatch for each corner and temperature, coldest first."""
    chosen = {}
    for run in runs:
        if not run.seed:
            chosen.setdefault((run.corner, run.temp), run)
    return sorted(chosen.values(), key=lambda run: (run.temp, run.corner))


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------
def load_sweep(run):
    return {load: model.predict(run.blocks, load * 1e-6) for load in LOADS_UA}


def draw_mismatch(blocks, divider_sigma, offset_sigma, draws=DRAWS, seed=DRAW_SEED):
    """Model mean outputs with the divider's MID and the comparator's offset drawn from their sigmas."""
    generator = np.random.default_rng(seed)
    means = []
    for divider_shift, offset_shift in generator.normal(0.0, [divider_sigma, offset_sigma], size=(draws, 2)):
        drawn = dataclasses.replace(blocks, mid_reference=blocks.mid_reference + divider_shift,
                                    offset=blocks.offset + offset_shift)
        means.append(model.predict(drawn, MISMATCH_LOAD).vout_mean)
    return np.array(means)


def sigma(values):
    if len(values) < 2:
        raise model.ModelError(f"{len(values)} samples give no sigma")
    return float(np.std(values, ddof=1))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def report(runs, draws=DRAWS):
    lines = []
    corners = nominal(runs)
    if not corners:
        raise model.ModelError("no run without mismatch")

    lines += ["## Mean output and ripple against load", "",
              "| Load (uA) | " + " | ".join(f"{run.corner}, {run.temp:g} C" for run in corners) + " |",
              "|---|" + "---|" * len(corners)]
    sweeps = [load_sweep(run) for run in corners]
    for load in LOADS_UA:
        cells = [f"{points[load].vout_mean:.4f} V, {points[load].ripple * 1e3:.1f} mV" for points in sweeps]
        lines.append(f"| {load} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["## Mean output against temperature", "",
              "| Corner | Temperature (C) | " + " | ".join(f"{load} uA" for load in TABLE_LOADS_UA) + " | Run |",
              "|---|---|" + "---|" * len(TABLE_LOADS_UA) + "---|"]
    for run, points in zip(corners, sweeps):
        cells = [f"{points[load].vout_mean:.4f} V" for load in TABLE_LOADS_UA]
        lines.append(f"| {run.corner} | {run.temp:g} | " + " | ".join(cells) + f" | {run.folder} |")
    lines.append("")

    sampled = [run for run in runs if run.seed]
    if sampled:
        lines += mismatch_report(corners, sampled, draws)
    else:
        lines += ["## Mismatch", "", "No model bench run with a mismatch seed was given.", ""]
    return "\n".join(lines)


def mismatch_report(corners, sampled, draws):
    corner = sampled[0].corner
    if any(run.corner != corner for run in sampled):
        raise model.ModelError("mismatch runs at more than one corner")
    base = next((run for run in corners if run.corner == corner), None)
    if base is None:
        raise model.ModelError(f"no run without mismatch at {corner}")
    sampled = sorted(sampled, key=lambda run: int(run.seed))

    divider_sigma = sigma([run.figures["divider"]["mid_mv"] * 1e-3 for run in sampled])
    offset_sigma = sigma([run.figures["comparator"]["offset_mv"] * 1e-3 for run in sampled])
    drawn = draw_mismatch(base.blocks, divider_sigma, offset_sigma, draws)
    spread = np.hypot(divider_sigma, offset_sigma) / base.blocks.ratio

    lines = ["## Mean output under mismatch", "",
             f"Block sigmas over {len(sampled)} seeds at {corner}: divider MID {divider_sigma * 1e3:.2f} mV, "
             f"comparator offset {offset_sigma * 1e3:.2f} mV, so {spread * 1e3:.1f} mV at VOUT.", "",
             "| Seed | Model (V) | Transistors (V) | Load (uA) | Run |", "|---|---|---|---|---|"]
    for run in sampled:
        lines.append(f"| {run.seed} | {run.vout_model:.4f} | {run.vout_rail:.4f} | {run.iload * 1e6:g} | {run.folder} |")
    models = [run.vout_model for run in sampled]
    rails = [run.vout_rail for run in sampled]
    lines += ["", "| Set | Lowest (V) | Highest (V) | Sigma (mV) |", "|---|---|---|---|",
              f"| model, {len(sampled)} seeds | {min(models):.4f} | {max(models):.4f} | {sigma(models) * 1e3:.2f} |",
              f"| transistors, {len(sampled)} seeds | {min(rails):.4f} | {max(rails):.4f} | {sigma(rails) * 1e3:.2f} |",
              f"| model, {draws} draws at {MISMATCH_LOAD * 1e6:g} uA | {drawn.min():.4f} | {drawn.max():.4f} "
              f"| {sigma(drawn) * 1e3:.2f} |", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sweeps from model bench runs")
    parser.add_argument("folders", nargs="+", help="folders holding model bench runs")
    parser.add_argument("--out", help="markdown file to write as well")
    arguments = parser.parse_args(argv)
    try:
        text = report(read_runs(arguments.folders))
    except (model.ModelError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    print(text)
    if arguments.out:
        pathlib.Path(arguments.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
