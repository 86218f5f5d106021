#!/usr/bin/env python3
# ------------------------------------------------------------------------
# layout_rules.py   substrate-tie distance and wide-metal spacing
# ------------------------------------------------------------------------
"""LU.b and wide-line spacing violations of a drawn GDS.

The rules are those of SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and
7.2, and the two counts are printed as 'name = value' lines. A layout that
can't be read, has no such top cell or is empty stops the script with an
error, never with a count of zero.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- kit layers
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ---------------------------------------------------------------- rule values
TIE_DISTANCE_UM = 20.0
DISK_SIDES      = 128

# layer        wider than (um)  run above (um)  space (um)
WIDE_SPACING = [
    ("Metal1",    0.30,  1.0,  0.22),
    ("Metal1",    10.0,  10.0, 0.60),
    ("Metal2",    0.39,  1.0,  0.24),
    ("Metal2",    10.0,  10.0, 0.60),
    ("Metal3",    0.39,  1.0,  0.24),
    ("Metal3",    10.0,  10.0, 0.60),
    ("Metal4",    0.39,  1.0,  0.24),
    ("Metal4",    10.0,  10.0, 0.60),
    ("Metal5",    0.39,  1.0,  0.24),
    ("Metal5",    10.0,  10.0, 0.60),
    ("TopMetal2", 5.0,   50.0, 5.0),
]


class RuleError(Exception):
    pass


# ---------------------------------------------------------------- input
class Drawing:
    """The merged, flattened shapes of one top cell, layer by layer."""

    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} is not a readable layout: {error}") from None
        if not self.layout.has_cell(top):
            raise RuleError(f"{path} holds no cell {top}")
        self.cell = self.layout.cell(top)
        if self.cell.bbox().empty():
            raise RuleError(f"cell {top} in {path} is empty")
        self.regions = {name: self.read(*pair) for name, pair in LAYERS.items()}
        if all(region.is_empty() for region in self.regions.values()):
            raise RuleError(f"cell {top} in {path} holds none of the kit layers that are checked")

    def read(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def __getitem__(self, name):
        return self.regions[name]

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def microns(self, point):
        return point.x * self.layout.dbu, point.y * self.layout.dbu


def check_netlist(path, top):
    """The netlist that the figures stand for must define the top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no netlist {path}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
    if top.lower() not in (name.lower() for name in names):
        raise RuleError(f"netlist {path} defines no subcircuit {top}")


# ---------------------------------------------------------------- LU.b
def disk(radius):
    """A polygon inside a circle of the radius, so that reach is never overstated."""
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                int(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def reach(ties, radius):
    if ties.is_empty():
        return db.Region()
    return (ties + ties.minkowski_sum(disk(radius))).merged()


def lub_violations(drawing):
    """The N+ areas outside NWell that have a part beyond reach of a substrate tie."""
    activ = drawing["Activ"]
    wells = drawing["NWell"] + drawing["PWell.block"]
    nplus = (activ - drawing["pSD"] - drawing["nSD.block"] - wells).merged()
    taps = (activ & drawing["pSD"]) - wells
    ties = taps.overlapping(drawing["Cont"] & drawing["Metal1"])
    radius = drawing.dbu(TIE_DISTANCE_UM)

    # An isolated p-well (nBuLay under a hole in an NWell ring) is PWell too, so
    # its N+ is held to LU.b. The ring cuts it off from the substrate, so only a
    # tie inside the same well counts, and its ties serve nothing outside.
    isolated = ((drawing["NWell"].holes() - drawing["NWell"]) & drawing["nBuLay"]).merged()

    beyond = (nplus - isolated) - reach(ties - isolated, radius)
    for well in isolated.each():
        well = db.Region(well)
        beyond += (nplus & well) - (reach(ties & well, radius) & well)

    return list(nplus.interacting(beyond).each()), beyond


# ---------------------------------------------------------------- wide-line spacing
def wide_spacing_violations(drawing):
    """Gaps beside wide lines, one per merged marker, and the layers they are on."""
    markers = {}
    for layer, width, run, space in WIDE_SPACING:
        metal = drawing[layer]
        if metal.is_empty():
            continue
        lines = metal - drawing["IND"] if layer == "TopMetal2" else metal
        half = drawing.dbu(width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is off, because where both lines are wide the neighbour's own
        # wide part lies on its edge and shields the pair, which hides the gap.
        # The kit's deck keeps shielding on and passes such pairs.
        pairs = metal.separation_check(wide, drawing.dbu(space), False, db.Metrics.Projection, None,
                                       drawing.dbu(run) + 1, None, False)
        markers.setdefault(layer, db.Region()).insert(pairs.polygons())

    return {layer: list(region.merged().each()) for layer, region in markers.items()}


# ---------------------------------------------------------------- report
def check(path, top):
    drawing = Drawing(path, top)
    nplus_areas, beyond = lub_violations(drawing)
    gaps = wide_spacing_violations(drawing)

    for area in nplus_areas:
        x, y = drawing.microns(area.bbox().center())
        part = db.Region(area) & beyond
        fx, fy = drawing.microns(part.bbox().center())
        print(f"LU.b: N+ area centred on ({x:.2f}, {y:.2f}) um lies partly beyond "
              f"{TIE_DISTANCE_UM:g} um of a substrate tie, near ({fx:.2f}, {fy:.2f}) um")
    for layer, polygons in gaps.items():
        for polygon in polygons:
            x, y = drawing.microns(polygon.bbox().center())
            print(f"wide-line space: {layer} gap at ({x:.2f}, {y:.2f}) um is too narrow")

    return {"lub_violations": len(nplus_areas),
            "wide_spacing_violations": sum(len(polygons) for polygons in gaps.values())}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "gds" / "forvel_core.gds")
    parser.add_argument("top", nargs="?", default="forvel_core")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that must define the top cell (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(arguments)
    try:
        if args.netlist:
            check_netlist(args.netlist, args.top)
        figures = check(args.gds, args.top)
    except RuleError as error:
        print(f"layout_rules.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
