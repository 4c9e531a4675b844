"""Latch-up tie distance (LU.b) and wide-line spacing (M1.e/f, Mn.e/f, TM2.bR) of a GDS cell."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from measure.waveform import MeasureError, Parser, report, resolve, run

# GDS layer and datatype, as in the kit's layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

DISK_POINTS = 128


@dataclass
class Rule:
    name: str
    layer: tuple
    width: float
    run: float
    space: float
    exclude: tuple = None


RULES = [
    Rule("M1.e", METAL1, 0.3, 1.0, 0.22),
    Rule("M1.f", METAL1, 10.0, 10.0, 0.6),
    *(rule for number, layer in enumerate((METAL2, METAL3, METAL4, METAL5), 2) for rule in (
        Rule(f"M{number}.e", layer, 0.39, 1.0, 0.24),
        Rule(f"M{number}.f", layer, 10.0, 10.0, 0.6))),
    Rule("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, exclude=IND),
]


def locate(argument):
    path = Path(argument)
    return path if path.exists() else resolve(path)


def load(argument, name):
    path = locate(argument)
    if not path.is_file():
        raise MeasureError(f"cannot read {path}: {'not a file' if path.exists() else 'no such file'}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise MeasureError(f"{path} has no cell {name!r}")
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise MeasureError(f"{path} holds no cell")
        if len(tops) > 1:
            raise MeasureError(f"{path} has {len(tops)} top cells, so --cell must name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise MeasureError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


class Shapes:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.dbu = layout.dbu

    def __call__(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.dbu)

    def point(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f}) um"


def disk(radius):
    # The vertices lie on the circle, so the polygon is inscribed and distances come out a little long
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * step / DISK_POINTS)),
                                  round(radius * math.sin(2 * math.pi * step / DISK_POINTS)))
                        for step in range(DISK_POINTS)])


def grown(region, radius):
    # Strips along the edges and disks on the corners make the same sum as Region.minkowski_sum,
    # which is more than 20 times slower on large guard rings
    edges = region.edges()
    covered = region + edges.extended(0, 0, radius, 0, False)
    shape = disk(radius)
    for edge in edges.each():
        covered.insert(shape.moved(edge.p1.x, edge.p1.y))
    return covered


def first_cover(covers, low, high):
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high


def tie_distance(shapes):
    # Wells and implants as the kit's LU.b derives them
    activ = shapes(ACTIV)
    outside_well = shapes(NWELL) + shapes(PWELL_BLOCK)
    psd = shapes(PSD)
    nplus = activ - psd - shapes(NSD_BLOCK) - outside_well
    ptap = (activ & psd) - outside_well
    ties = ptap.overlapping(shapes(CONT) & shapes(METAL1))
    if nplus.is_empty():
        return 0.0, []
    if ties.is_empty():
        raise MeasureError(f"cell {shapes.cell.name} has N+ active outside N-well but no contacted substrate tie")

    def left_over(radius):
        return nplus - grown(ties, radius)

    # Sizing with square corners covers the disk of the same radius and stays inside the disk of
    # twice that radius. It is cheap, so it brackets the search with disks, whose cost grows fast.
    box = nplus.bbox() + ties.bbox()
    diagonal = math.ceil(math.hypot(box.width(), box.height()))
    square = first_cover(lambda radius: (nplus - ties.sized(radius)).is_empty(), 0, diagonal + 2)
    high = first_cover(lambda radius: left_over(radius).is_empty(), square - 1, 2 * square + 2)
    worst = left_over(high - 1)
    notes = [f"worst N+ point near {shapes.point(worst.bbox())}, {len(ties)} ties"]
    return high * shapes.dbu, notes


def markers(shapes, rule):
    metal = shapes(rule.layer)
    candidates = metal - shapes(rule.exclude) if rule.exclude else metal
    half = shapes.units(rule.width / 2)
    wide = candidates.sized(-half).sized(half)

    # The edges of a wide line coincide with its own metal, which shields a wide neighbour in the
    # kit's shielded check, so two wide lines are missed. We check unshielded, because any feature
    # in between is flagged against the wide line in its own right.
    pairs = metal.separation_check(wide, shapes.units(rule.space), False, kdb.Region.Euclidian, None,
                                   shapes.units(rule.run + 0.001), None, False)

    # Each pair of wide lines is found from both sides, so count merged markers
    return pairs.polygons().merged()


def spacing(shapes):
    count, notes = 0, []
    for rule in RULES:
        found = markers(shapes, rule)
        if found.is_empty():
            continue
        count += len(found)
        notes.append(f"{rule.name} {len(found)} violations, first near {shapes.point(next(iter(found.each())).bbox())}")
    return count, notes


def subcircuit_ports(path, name):
    path = locate(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None

    # Join continuation lines, then find the cell's own .subckt line
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise MeasureError(f"{path} has no .subckt {name}")


def unlabelled_ports(layout, cell, ports):
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            labels.add(shape.text.string.lower())
    return [port for port in ports if port.lower() not in labels]


def main(argv):
    parser = Parser(prog="python3 -m measure.kit_rules", description=__doc__)
    parser.add_argument("gds", help="layout, relative to the working directory or to $SIGNOFF_DIR")
    parser.add_argument("--cell", help="cell to check, by default the single top cell")
    parser.add_argument("--netlist", help="netlist whose .subckt of the cell must have every port labelled in the GDS")
    args = parser.parse_args(argv)

    shapes = Shapes(*load(args.gds, args.cell))
    if args.netlist is not None:
        ports = subcircuit_ports(args.netlist, shapes.cell.name)
        missing = unlabelled_ports(shapes.layout, shapes.cell, ports)
        if missing:
            raise MeasureError(f"ports of {shapes.cell.name} with no label in the GDS: {' '.join(missing)}")
        print(f"note: all {len(ports)} ports of {shapes.cell.name} in {args.netlist} are labelled in the GDS")
    distance, distance_notes = tie_distance(shapes)
    violations, spacing_notes = spacing(shapes)
    for note in distance_notes + spacing_notes:
        print(f"note: {note}")
    report({"tie_distance_um": distance, "spacing_violations": violations})


if __name__ == "__main__":
    run(main)
