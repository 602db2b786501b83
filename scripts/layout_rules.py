import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layer numbers from the layer table of the kit's layout rules (Rev. 0.4, chapter 2)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b of chapter 7.2.2, in um
LU_B = 20.0

# Vertices of the disc the ties are grown by. Its polygon is inscribed, so a point can only look
# farther from a tie than it is, by at most 0.4 nm at 20 um.
DISC_VERTICES = 512

GDS_MAGIC = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

PLACES_SHOWN = 20


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    space: float
    width: float
    run: float
    exclude: str = ""


# Chapters 5.16, 5.17 and 5.25, the same figures as the kit's sg13g2_tech_default.json
WIDE_RULES = [
    WideRule("M1.e", "Metal1", 0.22, 0.30, 1.0),
    WideRule("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[WideRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[WideRule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in range(2, 6)],
    # TM2.bR is not checked within IND regions (its note 1)
    WideRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exclude="IND"),
]

RULES = ["LU.b"] + [rule.name for rule in WIDE_RULES]


class LayoutError(Exception):
    pass


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    passed: bool | None
    figure: str
    places: list


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        start = stream.read(4)
    if not (start == GDS_MAGIC or start[:2] == GZIP_MAGIC):
        raise LayoutError(f"{path}: not a GDS file (it does not start with a GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: KLayout cannot read it as GDS: {error}") from None

    cell = layout.cell(top)
    if cell is None:
        tops = ", ".join(sorted(other.name for other in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell {top} (top cells: {tops})")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {top} holds no shapes")
    return layout, cell


class Shapes:
    """Merged and flattened shapes of one cell, by layer name."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.cache = {}

    def __call__(self, name):
        if name not in self.cache:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.cell.begin_shapes_rec(index))
                region.merge()
            self.cache[name] = region
        return self.cache[name]

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, units):
        return units * self.dbu

    def point(self, box):
        centre = box.center()
        return f"({self.microns(centre.x):.3f}, {self.microns(centre.y):.3f})"


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
              for k in range(DISC_VERTICES)]
    return db.Polygon(points)


def lu_b(shapes):
    activ = shapes("Activ")
    if activ.is_empty():
        raise RuleError("no Activ in the cell, nothing to measure")

    # Chapter 4.2: PWell is NOT (NWell OR PWell:block) OR PWell:drawing, nSD is NOT (pSD OR nSD:block)
    # OR nSD:drawing. N+Activ is Activ AND nSD, gates included, and a substrate tie is
    # (Activ AND pSD) in PWell. We also ask the tie to hold a Cont, which the kit's deck does not.
    extent = db.Region(activ.bbox().enlarged(1, 1))
    pwell = (extent - shapes("NWell") - shapes("PWell.block")) + shapes("PWell")
    nsd = (extent - shapes("pSD") - shapes("nSD.block")) + shapes("nSD")
    nplus = (activ & nsd & pwell).merged()
    ties = (activ & shapes("pSD") & pwell).merged().overlapping(shapes("Cont"))

    limit = LU_B
    if nplus.is_empty():
        return Result("LU.b", True, "no N+ Activ in PWell", [])
    if ties.is_empty():
        area = nplus.area() * shapes.dbu ** 2
        return Result("LU.b", False, f"no substrate tie with a Cont, {area:.2f} um2 of N+ Activ in PWell",
                      [f"at {shapes.point(polygon.bbox())} N+ Activ" for polygon in nplus.each()])

    def beyond(radius):
        return nplus - ties.minkowski_sum(disc(radius))

    # The worst distance is the least radius whose grown ties cover all N+ Activ, found to 1 dbu
    low, high = 0, shapes.units(limit)
    span = nplus.bbox() + ties.bbox()
    farthest = 2 * math.hypot(span.width(), span.height()) + high
    while not beyond(high).is_empty():
        low, high = high, 2 * high
        if high > farthest:
            raise RuleError("N+ Activ not covered by ties grown beyond the cell's size")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle

    worst = shapes.microns(high)
    places = []
    for polygon in beyond(shapes.units(limit)).merged().each():
        box = polygon.bbox()
        places.append(f"at {shapes.point(box)} N+ Activ beyond {limit:.2f} um, "
                      f"{shapes.microns(box.width()):.3f} x {shapes.microns(box.height()):.3f} um")
    figure = f"worst distance {worst:.3f} um from N+ Activ to a substrate tie, limit {limit:.2f} um"
    return Result("LU.b", not places, figure, places)


def wide_spacing(shapes, rule):
    metal = shapes(rule.layer)
    limits = (f"limit {rule.space:.2f} um beside lines wider than {rule.width:.2f} um "
              f"over runs above {rule.run:.2f} um")
    if metal.is_empty():
        return Result(rule.name, True, f"no {rule.layer}, {limits}", [])

    # Wide parts are what survives shrinking and regrowing by half the width, so a line of
    # exactly the width drops out as the rule wants
    half = shapes.units(rule.width / 2)
    source = metal - shapes(rule.exclude) if rule.exclude else metal
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule.name, True, f"0 violations, no wide {rule.layer}, {limits}", [])

    # Space is checked on the whole layer, where shielding is right, and kept where one side lies
    # on a wide part. Checking metal against its own wide parts, as the kit's deck does, lets their
    # coincident edges shield the space between two wide lines, which then always pass.
    pairs = metal.space_check(shapes.units(rule.space), False, db.Metrics.Projection)
    sides = pairs.edges() & wide.edges()

    # The run is the length of a wide edge that faces too close metal, joined over jogs of the
    # neighbour, so one neighbour in several pieces counts as one run
    runs = sides.merged().with_length(shapes.units(rule.run) + 1, None, False)

    if runs.is_empty():
        return Result(rule.name, True, f"0 violations, {limits}", [])

    band = runs.extended(0, 0, shapes.units(rule.space), shapes.units(rule.space), False)
    found = []
    for pair in pairs.each():
        along = db.Edges([pair.first, pair.second]) & runs
        if along.is_empty():
            continue
        run = max(edge.length() for edge in runs.each()
                  if any(edge.contains(part.p1) and edge.contains(part.p2) for part in along.each()))
        found.append((db.Region(pair.polygon(0)) & band, pair.distance(), run))

    # Places are the gaps beside long runs, merged so that two wide lines facing each other
    # make one
    gaps = db.Region()
    for gap, _, _ in found:
        gaps += gap
    places = []
    for place in gaps.merged().each():
        inside = [(space, run) for gap, space, run in found if place.inside(gap.bbox().center())]
        space = min(space for space, _ in inside)
        run = max(run for _, run in inside)
        places.append((space, f"at {shapes.point(place.bbox())} space {shapes.microns(space):.3f} um "
                              f"run {shapes.microns(run):.3f} um"))
    places.sort()

    figure = f"{len(places)} violation" + ("" if len(places) == 1 else "s")
    if places:
        figure += f", least space {shapes.microns(places[0][0]):.3f} um"
    return Result(rule.name, not places, f"{figure}, {limits}", [text for _, text in places])


def check(shapes, names):
    results = []
    for name in names:
        try:
            if name == "LU.b":
                results.append(lu_b(shapes))
            else:
                rule = next(rule for rule in WIDE_RULES if rule.name == name)
                results.append(wide_spacing(shapes, rule))
        except RuleError as error:
            results.append(Result(name, None, str(error), []))
    return results


def report(results):
    for result in results:
        status = {True: "PASS", False: "FAIL", None: "ERROR"}[result.passed]
        print(f"{result.rule:<7} {status:<5} {result.figure}")
        for place in result.places[:PLACES_SHOWN]:
            print(f"{'':14}{place}")
        if len(result.places) > PLACES_SHOWN:
            print(f"{'':14}and {len(result.places) - PLACES_SHOWN} more")


def main():
    parser = argparse.ArgumentParser(
        epilog="Exits 1 on a violation and 2 when the layout cannot be measured.")
    parser.add_argument("gds")
    parser.add_argument("top", help="top cell, flattened")
    parser.add_argument("--rule", action="append", choices=RULES,
                        help="check only this rule, may be given more than once")
    arguments = parser.parse_args()

    layout, cell = load(arguments.gds, arguments.top)
    results = check(Shapes(layout, cell), arguments.rule or RULES)
    report(results)
    if any(result.passed is None for result in results):
        return 2
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(2)
