"""Latch-up rule LU.b read strictly: every part of N+ Activ in the p-well within 20 um of a substrate tie."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from taffeta.measure import MeasureError

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LIMIT_UM = 20.0
RESOLUTION_UM = 0.05
CAP_UM = 200.0
CIRCLE_VERTICES = 64
BOXES_SHOWN = 5


@dataclass
class Result:
    cell: str
    largest_um: float
    capped: bool
    beyond: list

    @property
    def passes(self):
        return not self.beyond


# layout

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    return layout


def flat_layer(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def cell_regions(layout, name):
    """N+ Activ in the p-well and the substrate ties of a cell, flattened and merged, in database units."""
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"no cell {name}")

    activ, psd, nsd_block, nwell, pwell_block = (
        flat_layer(layout, cell, layer) for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK))
    pwell = kdb.Region(cell.bbox()) - pwell_block - nwell

    nplus = (activ - psd - nsd_block) & pwell
    ties = activ & psd & pwell
    return nplus, ties


# distance

def disc(radius):
    """A polygon of CIRCLE_VERTICES corners inscribed in the circle of radius (database units), centred on 0."""
    # Round each corner towards the centre, so that no corner reaches past the radius.
    points = []
    for index in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * index / CIRCLE_VERTICES
        points.append(kdb.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return kdb.Polygon(points)


def grown(ties, radius):
    region = ties.minkowski_sum(disc(radius))
    region.merge()
    return region


def beyond(nplus, ties, radius):
    """The parts of nplus farther than radius (database units) from every tie."""
    # Clip the ties to the reach of the parts first; the sum's time grows with the ties' edges.
    reach = nplus.extents().sized(radius)
    parts = nplus - grown(ties & reach, radius)
    parts.merge()
    return parts


def survey(nplus, ties, dbu, limit_um=LIMIT_UM, cap_um=CAP_UM, resolution_um=RESOLUTION_UM):
    """The parts beyond limit_um, the largest distance of nplus from the ties and whether it passed the cap.

    The distance is found to resolution_um from above, as the grown ties never reach past their radius.
    """
    limit = round(limit_um / dbu)
    cap = round(cap_um / dbu)
    resolution = max(1, round(resolution_um / dbu))
    beyond_limit = beyond(nplus, ties, limit)

    # Each step keeps only the parts beyond the lower radius, as a larger radius covers a subset of them.
    if beyond_limit.is_empty():
        low, high, remaining = 0, limit, nplus
    else:
        low, high, remaining = limit, None, beyond_limit
        while high is None:
            radius = min(2 * low, cap)
            parts = beyond(remaining, ties, radius)
            if parts.is_empty():
                high = radius
            elif radius == cap:
                return beyond_limit, cap_um, True
            else:
                low, remaining = radius, parts

    while high - low > resolution:
        middle = (low + high) // 2
        parts = beyond(remaining, ties, middle)
        if parts.is_empty():
            high = middle
        else:
            low, remaining = middle, parts
    return beyond_limit, high * dbu, False


def part_boxes(parts, dbu):
    boxes = [polygon.bbox() for polygon in parts.each()]
    boxes.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))
    return [(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu) for box in boxes]


def check_cell(layout, name, limit_um=LIMIT_UM):
    nplus, ties = cell_regions(layout, name)
    if nplus.is_empty():
        raise MeasureError(f"{name} has no N+ Activ in the p-well")
    if ties.is_empty():
        raise MeasureError(f"{name} has N+ Activ but no substrate tie")

    parts, largest_um, capped = survey(nplus, ties, layout.dbu, limit_um)
    return Result(name, largest_um, capped, part_boxes(parts, layout.dbu))


def check_file(path, name, limit_um=LIMIT_UM):
    layout = read_layout(path)
    try:
        return check_cell(layout, name, limit_um)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# report

def format_result(result, limit_um=LIMIT_UM):
    figure = f"more than {result.largest_um:g}" if result.capped else f"{result.largest_um:.2f}"
    lines = [f"{result.cell}: largest N+ Activ distance to a substrate tie {figure} um "
             f"(limit {limit_um:g} um), {len(result.beyond)} parts beyond"]
    for left, bottom, right, top in result.beyond[:BOXES_SHOWN]:
        lines.append(f"  beyond at ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f}) um")
    if len(result.beyond) > BOXES_SHOWN:
        lines.append(f"  and {len(result.beyond) - BOXES_SHOWN} more")
    return "\n".join(lines)


def main(argv):
    if not argv or len(argv) % 2:
        print("usage: python3 -m taffeta.latchup GDS CELL [GDS CELL ...]", file=sys.stderr)
        return 2

    status = 0
    for path, name in zip(argv[::2], argv[1::2]):
        try:
            result = check_file(path, name)
        except MeasureError as error:
            print(f"latchup: {error}", file=sys.stderr)
            status = 1
            continue
        print(format_result(result))
        if not result.passes:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
