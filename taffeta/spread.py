"""Spread of one figure over the mismatch samples of a bench run."""

import re
import statistics
import sys
from pathlib import Path

from taffeta.measure import MeasureError


def sample_values(folder, figure):
    """The figure printed by each sample's run, in sample order."""
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise MeasureError(f"no sample runs in {folder}")
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)$", re.MULTILINE)
    values = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise MeasureError(f"{log}: {figure} printed {len(found)} times")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise MeasureError(f"{log}: {figure} is not a number: {found[0]}") from None
    return values


def spread(values):
    """Mean, standard deviation and their ratio of two or more values."""
    if len(values) < 2:
        raise MeasureError("a spread needs two or more samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, sigma / abs(mean)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m taffeta.spread RUN_FOLDER FIGURE", file=sys.stderr)
        return 2
    try:
        values = sample_values(*argv)
        mean, sigma, ratio = spread(values)
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(values)}")
    print(f"mean = {mean:.6g}")
    print(f"sigma = {sigma:.6g}")
    print(f"sigma_over_mean_pct = {100 * ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
