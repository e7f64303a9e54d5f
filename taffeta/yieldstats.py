"""DNL and INL over the model bench's mismatch samples, against the limits and the unit's spread."""

import argparse
import math
import re
import statistics
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from taffeta.blocks import check_sweep, read_blocks
from taffeta.measure import MeasureError, linearity, read_named
from taffeta.model import WEIGHTS, elements_on, transfer

FIGURES = {"dnl": "dnl_lsb", "inl": "inl_lsb"}

# a command bench's figures go to its log, not to run.log
LOG = "command.log"

# the codes where B0..B3 hand over to the next unary element
CARRIES = [16 * major for major in range(1, 16)]

# draws of the unit-spread prediction, with a fixed seed
PREDICTION_DRAWS = 20000
PREDICTION_SEED = 1


def read_figure(log, figure):
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    found = re.findall(rf"^{re.escape(figure)} = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log}: {figure} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{log}: {figure} is not a number: {found[0]}") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{log}: {figure} is not a worst magnitude: {found[0]}")
    return value


def kept(corner, samples, left_out):
    return [sample for sample in range(1, samples + 1) if (corner, sample) not in left_out]


def corner_values(runs, corner, samples, left_out=()):
    """DNL and INL of samples 1 to `samples` at one corner but those left out; every one of them must
    be there, and samples past the last are left to a longer summary."""
    runs = Path(runs)
    folders = {int(path.name.rsplit("_", 1)[1]) for path in runs.glob(f"{corner}_sample_*")
               if path.name.rsplit("_", 1)[1].isdigit()}
    missing = sorted(set(range(1, samples + 1)) - folders)
    if missing:
        shown = " ".join(str(sample) for sample in missing[:10])
        raise MeasureError(f"{runs}: {len(missing)} of {samples} samples at {corner} are missing ({shown})")
    return {name: [read_figure(runs / f"{corner}_sample_{sample}" / LOG, figure)
                   for sample in kept(corner, samples, left_out)]
            for name, figure in FIGURES.items()}


def check_sweeps(folder):
    """Both block sweeps of a sample must give each element line one current at each hold level."""
    for table, side in (("blocks_ff.txt", "p"), ("blocks_00.txt", "n")):
        path = Path(folder) / table
        check_sweep(path, read_named(path), side)


def carry_dnl(converter):
    """DNL at the 15 major carries of one converter's transfer."""
    dnl = linearity(range(256), transfer(converter))[0]
    return [dnl[code] for code in CARRIES]


def carry_sigma(runs, corner, samples, left_out=()):
    """Sigma of the carries' DNL over the samples' block simulations, each carry about its own mean,
    pooled over the 15 carries."""
    table = []
    for sample in kept(corner, samples, left_out):
        folder = Path(runs) / f"{corner}_sample_{sample}"
        check_sweeps(folder)
        table.append(carry_dnl(read_blocks(folder)))
    table = np.array(table)
    if table.shape[0] < 2:
        raise MeasureError("a spread needs two or more samples")
    return float(np.sqrt(np.var(table, axis=0, ddof=1).mean()))


def statistics_of(values):
    """Mean, sigma, mean + 3 sigma and the worst of two or more values."""
    if len(values) < 2:
        raise MeasureError("a spread needs two or more samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "three_sigma": mean + 3 * sigma, "worst": max(values)}


def read_limits(path):
    """The upper limits of the dnl and inl rows of the locked limits."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for name in FIGURES:
        if name not in rows or "max" not in rows[name]:
            raise MeasureError(f"{path}: no upper limit for the row {name}")
        limits[name] = float(rows[name]["max"])
    return limits


# prediction from the unit's spread

def predicted(unit_sigma, draws=PREDICTION_DRAWS, seed=PREDICTION_SEED):
    """Worst DNL and INL of converters whose 255 units each draw a current of 1 +- unit_sigma and
    sum ideally. A major carry swaps the 15 units of B0..B3 for the 16 of one unary element, so
    its DNL has a sigma of sqrt(31) unit_sigma; the worst code is the largest of such draws."""
    if not unit_sigma > 0:
        raise MeasureError("the unit's spread must be above zero")
    units = 1 + unit_sigma * np.random.default_rng(seed).standard_normal((sum(WEIGHTS), draws))
    edges = np.cumsum([0] + WEIGHTS)
    elements = np.array([units[start:stop].sum(axis=0) for start, stop in zip(edges[:-1], edges[1:])])
    states = np.array([elements_on(code) for code in range(256)], dtype=float)
    volts = states @ elements
    lsb = (volts[-1] - volts[0]) / 255
    inl = (volts - volts[0]) / lsb - np.arange(256)[:, None]
    dnl = np.diff(volts, axis=0) / lsb - 1
    return ({"dnl": statistics_of(np.abs(dnl).max(axis=0).tolist()),
             "inl": statistics_of(np.abs(inl).max(axis=0).tolist())},
            math.sqrt(15 + 16) * unit_sigma)


# table and histogram

def table(results, limits, prediction, unit_sigma, carries, left_out=()):
    lines = ["| corner | samples | figure | mean | sigma | mean + 3 sigma | worst sample | limit |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, (count, figures) in results.items():
        for name in FIGURES:
            row = figures[name]
            lines.append(f"| {corner} | {count} | {name.upper()} | {row['mean']:.4f} | {row['sigma']:.4f} | "
                         f"{row['three_sigma']:.4f} | {row['worst']:.4f} | {limits[name]:g} |")
    figures, predicted_carry = prediction
    for name in FIGURES:
        row = figures[name]
        lines.append(f"| units alone, {100 * unit_sigma:g} % | {PREDICTION_DRAWS} | {name.upper()} | "
                     f"{row['mean']:.4f} | {row['sigma']:.4f} | {row['three_sigma']:.4f} | {row['worst']:.4f} | "
                     f"{limits[name]:g} |")
    lines.append("")
    lines.append(f"sigma of a major carry's DNL, sqrt(31) x {100 * unit_sigma:g} %: {predicted_carry:.4f} LSB")
    for corner, sigma in carries.items():
        lines.append(f"sigma of a major carry's DNL at {corner}, model: {sigma:.4f} LSB")
    for corner, sample in left_out:
        lines.append(f"left out: {corner} sample {sample}")
    return "\n".join(lines)


def histogram(results, samples, limits, output, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.1))
    for axis, name in zip(axes, FIGURES):
        top = max(max(values[name]) for values in samples.values())
        bins = np.linspace(0, top * 1.05, 31)
        for corner, values in samples.items():
            three_sigma = results[corner][1][name]["three_sigma"]
            patches = axis.hist(values[name], bins=bins, histtype="step", label=corner)[2]
            axis.axvline(three_sigma, color=patches[0].get_edgecolor(), linestyle="--", linewidth=0.8)
        axis.set_xlabel(f"worst |{name.upper()}| of 256 codes (LSB)")
        axis.set_title(f"limit {limits[name]:g} LSB, dashed: mean + 3 sigma", fontsize=8)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=8)
    figure.suptitle(textwrap.fill(label, 80), fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def parse_left_out(text, corners, samples):
    left_out = []
    for word in filter(None, text.split(",")):
        corner, _, sample = word.partition(":")
        if corner not in corners or not sample.isdigit() or not 1 <= int(sample) <= samples:
            raise MeasureError(f"not a sample of this summary: {word}")
        left_out.append((corner, int(sample)))
    return left_out


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m taffeta.yieldstats")
    parser.add_argument("runs", help="the model bench's run folder, holding CORNER_sample_N")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--unit-sigma-pct", type=float, required=True)
    parser.add_argument("--carries", action="store_true",
                        help="also check each sample's block sweeps and take the carries' DNL from them")
    parser.add_argument("--leave-out", default="", help="CORNER:SAMPLE,... whose runs are known unsound")
    parser.add_argument("--plot")
    parser.add_argument("--label", default="")
    args = parser.parse_args(argv)

    try:
        limits = read_limits(args.limits)
        corners = [corner for corner in args.corners.split(",") if corner]
        left_out = parse_left_out(args.leave_out, corners, args.samples)
        if not corners or args.samples < 2:
            raise MeasureError("give one or more corners and two or more samples")
        samples = {corner: corner_values(args.runs, corner, args.samples, left_out) for corner in corners}
        results = {corner: (len(values["dnl"]), {name: statistics_of(values[name]) for name in FIGURES})
                   for corner, values in samples.items()}
        carries = ({corner: carry_sigma(args.runs, corner, args.samples, left_out) for corner in corners}
                   if args.carries else {})
        prediction = predicted(args.unit_sigma_pct / 100)
    except MeasureError as error:
        print(f"yieldstats: {error}", file=sys.stderr)
        return 1

    print(table(results, limits, prediction, args.unit_sigma_pct / 100, carries, left_out))
    if args.plot:
        histogram(results, samples, limits, args.plot, args.label)

    over = [f"{name.upper()} at {corner}" for corner, (_, figures) in results.items() for name in FIGURES
            if figures[name]["three_sigma"] > limits[name]]
    if over:
        print(f"yieldstats: mean + 3 sigma over the limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
