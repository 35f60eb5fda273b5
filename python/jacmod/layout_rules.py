"""Substrate tie distance (LU.b) and wide-line spacing of IHP SG13G2, measured on a GDS."""

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer and datatype, from the layer table of the SG13G2 layout rules
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# The disc around each tie is a polygon. The inner one has its corners on the
# circle, the outer one its edges tangent to it, so a part that is covered by
# the outer disc but not by the inner one lies within about 6 nm of the limit
# and is reported as undecided rather than passed.
DISC_CORNERS = 128


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
                 SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    SPACING_RULES += [SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                      SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    box: db.DBox
    text: str
    undecided: bool = False


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise LayoutError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"{path} has several top cells ({names}); name one with --top")
        cell = tops[0]

    # a cell that is referenced but not defined hides its shapes
    ghosts = [layout.cell(index).name for index in cell.called_cells() if layout.cell(index).is_ghost_cell()]
    if ghosts:
        raise LayoutError(f"{path}: cells referenced but not defined: {', '.join(sorted(ghosts))}")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: top cell {cell.name} is empty")
    return layout, cell


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise LayoutError(f"{value} um is not on the {layout.dbu} um database grid")
    return int(round(units))


class Flat:
    """Merged regions of one top cell, read through the hierarchy."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]

    def extent(self):
        margin = to_dbu(self.layout, 1.0)
        return db.Region(self.cell.bbox().enlarged(margin, margin))


def disc(radius, outer):
    """Polygon inside (or, if outer, around) a circle of radius dbu, on grid."""
    step = 2 * math.pi / DISC_CORNERS
    reach = radius / math.cos(step / 2) if outer else radius
    offset = 0.5 if outer else 0.0

    def snap(value):
        value = round(value, 6)
        magnitude = math.ceil(abs(value)) if outer else math.floor(abs(value))
        return int(math.copysign(magnitude, value))

    points = []
    for corner in range(DISC_CORNERS):
        angle = (corner + offset) * step
        points.append(db.Point(snap(reach * math.cos(angle)), snap(reach * math.sin(angle))))
    return db.Polygon(points)


def substrate_ties(flat):
    pwell = flat.extent() - flat["NWell"] - flat["PWell.block"] + flat["PWell"]
    pplus = (flat["Activ"] & flat["pSD"] & pwell).merged()
    contacted = flat["Cont"] & pplus & flat["Metal1"]
    return pplus.interacting(contacted), pwell


def nplus_outside_well(flat, pwell):
    nsd = flat.extent() - flat["pSD"] - flat["nSD.block"] + flat["nSD"]
    return (flat["Activ"] & nsd & pwell).merged()


def check_ties(flat):
    """Every part of N+ Activ in PWell within TIE_DISTANCE of a contacted substrate tie."""
    layout = flat.layout
    ties, pwell = substrate_ties(flat)
    nplus = nplus_outside_well(flat, pwell)
    radius = to_dbu(layout, TIE_DISTANCE)

    near = ties.minkowski_sum(disc(radius, outer=False)).merged() if not ties.is_empty() else db.Region()
    far = ties.minkowski_sum(disc(radius, outer=True)).merged() if not ties.is_empty() else db.Region()
    beyond = nplus - far
    unsure = (nplus - near) & far

    findings = []
    for polygon in beyond.each():
        area = polygon.area() * layout.dbu ** 2
        findings.append(Finding("LU.b", polygon.bbox().to_dtype(layout.dbu),
                                f"N+ area of {area:.3f} um^2 farther than {TIE_DISTANCE:g} um from a substrate tie"))
    for polygon in unsure.each():
        findings.append(Finding("LU.b", polygon.bbox().to_dtype(layout.dbu),
                                f"N+ area within a few nm of {TIE_DISTANCE:g} um from a substrate tie, undecided",
                                undecided=True))
    counts = {"N+ areas": nplus.count(), "substrate ties": ties.count()}
    return findings, counts


def projected_run(first, second):
    """Length of segment second projected onto the line of segment first and clipped to it."""
    (x1, y1), (x2, y2) = first
    dx, dy = x2 - x1, y2 - y1
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return ((point[0] - x1) * dx + (point[1] - y1) * dy) / length

    start, end = sorted(along(point) for point in second)
    return max(0.0, min(end, length) - max(start, 0.0))


class LineIndex:
    """Edges grouped by the line they lie on, to find the parts that another edge shares."""

    def __init__(self, edges):
        self.lines = defaultdict(list)
        for edge in edges.each():
            if edge.is_degenerate():
                continue
            key, start, end = self.place(edge)
            self.lines[key].append((min(start, end), max(start, end)))

    @staticmethod
    def place(edge):
        dx, dy = edge.dx(), edge.dy()
        divisor = math.gcd(dx, dy)
        dx, dy = dx // divisor, dy // divisor
        if dx < 0 or (dx == 0 and dy < 0):
            dx, dy = -dx, -dy
        offset = edge.p1.y * dx - edge.p1.x * dy
        return (dx, dy, offset), edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy

    def shared(self, edge):
        if edge.is_degenerate():
            return
        key, start, end = self.place(edge)

        def point(position):
            fraction = (position - start) / (end - start)
            return (edge.p1.x + fraction * edge.dx(), edge.p1.y + fraction * edge.dy())

        for low, high in self.lines.get(key, []):
            low, high = max(low, min(start, end)), min(high, max(start, end))
            if high > low:
                yield point(low), point(high)


def check_spacing(flat, rule):
    """Space beside every part of the layer wider than rule.width, over runs above rule.run."""
    layout = flat.layout
    metal = flat[rule.layer]
    width = to_dbu(layout, rule.width)
    if width % 2:
        raise LayoutError(f"{rule.name}: width {rule.width} um is an odd number of database units")
    space = to_dbu(layout, rule.space)
    run = to_dbu(layout, rule.run)

    # Opening by half the width keeps exactly the parts wider than the width.
    wide = metal.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return []
    wide_lines = LineIndex(wide.edges())

    # A two-layer check of the metal against its own wide part is shielded by
    # the coincident edges of the wide line itself and misses two facing wide
    # lines, so we check the metal against itself and keep the pairs that
    # have an edge on a wide part.
    findings = []
    for pair in metal.space_check(space).interacting(wide).each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            other_points = ((other.p1.x, other.p1.y), (other.p2.x, other.p2.y))
            overlap = 0.0
            for segment in wide_lines.shared(edge):
                overlap = max(overlap, projected_run(segment, other_points), projected_run(other_points, segment))
            if overlap > run:
                distance = pair.distance() * layout.dbu
                findings.append(Finding(rule.name, pair.bbox().to_dtype(layout.dbu),
                                        f"{rule.layer} space {distance:.3f} um beside a line wider than "
                                        f"{rule.width:g} um over a run of {overlap * layout.dbu:.3f} um, "
                                        f"needs {rule.space:g} um"))
                break
    return findings


def check(path, top=None):
    layout, cell = load(path, top)
    flat = Flat(layout, cell)
    if all(flat[name].is_empty() for name in LAYERS):
        raise LayoutError(f"{path}: no shapes on any SG13G2 layer that the rules read")

    findings, counts = check_ties(flat)
    results = {"LU.b": findings}
    for rule in SPACING_RULES:
        results[rule.name] = check_spacing(flat, rule)
    return cell.name, results, counts


def where(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the file has several")
    args = parser.parse_args(argv)

    try:
        top, results, counts = check(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        print("LAYOUT RULES NOT CHECKED")
        return 2

    print(f"{args.gds}, top cell {top}")
    for rule, findings in results.items():
        for finding in findings:
            label = "undecided" if finding.undecided else "violation"
            print(f"{rule} {label} at {where(finding.box)}: {finding.text}")

    print("rule      violations  undecided")
    for rule, findings in results.items():
        undecided = sum(finding.undecided for finding in findings)
        print(f"{rule:8s}  {len(findings) - undecided:10d}  {undecided:9d}")
    print(f"checked {counts['N+ areas']} N+ areas against {counts['substrate ties']} substrate ties")

    violations = sum(not finding.undecided for findings in results.values() for finding in findings)
    undecided = sum(finding.undecided for findings in results.values() for finding in findings)
    if violations:
        print(f"LAYOUT RULES FAIL ({violations} violations, {undecided} undecided)")
        return 1
    if undecided:
        print(f"LAYOUT RULES UNDECIDED ({undecided} places)")
        return 2
    print("LAYOUT RULES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
