"""usage: python3 layout/rules.py FILE.gds [TOPCELL]"""
import sys

import gdstk
import numpy

# Layer numbers as $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp gives them (names Activ.drawing,
# nSD.block and so on). The sg13g2.map beside it lists only the metals, and agrees for Metal1 to TopMetal2.
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# LU.b as the kit's layout rules (libs.doc/doc/SG13G2_os_layout_rules.pdf, 7.2.2 and the derived layers of 4.2)
# define it. PWell is all that is not NWell or PWell:block, or is drawn PWell. N+Activ is Activ outside pSD and
# nSD:block, or under drawn nSD, since the kit's nmos cells draw no nSD. A substrate tie is Activ under pSD in
# PWell, contacted or not, as the kit's deck has it. Every point of N+Activ in PWell must lie within 20 um of a
# tie. The kit's deck flags only N+Activ shapes that no grown tie touches, and this script flags the far part of
# any shape, as the rule's text says.
LATCHUP = 20.0

# Wide line spacing from the kit's tables 5.16, 5.17 and 5.25, as (rule, layer, width, run, space). A line is
# wider than the limit where the layer still stands after shrinking and growing it by half the limit, as the
# kit's deck finds it. The parallel run is the overlap of the projections of two facing edges, one on the wide
# part and one on any shape of the layer, the same shape too. TM2.bR is a recommended rule in the kit and is
# not checked for wide TopMetal2 in IND.
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# Work on a 0.1 nm grid, since gdstk's default of 1 nm rounds away the margin below that tells "wider than"
# from "as wide as".
PRECISION = 1e-4
MARGIN = 1e-3


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def grow(polygons, distance, join="miter"):
    # Merge inside the offset, since an offset of gdstk's merged polygons opens the slits that join their holes.
    # A round join takes 360 points a circle, whose chords fall short of 20 um by under 1 nm.
    return gdstk.offset(polygons, distance, join=join, tolerance=360 if join == "round" else 2,
                        precision=PRECISION, use_union=True)


def plural(number, word):
    return f"{number} {word}" + ("" if number == 1 else "s")


def where(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


def latchup(layers, name):
    activ = layers.get(ACTIV, [])
    if not activ:
        return None, f"LU.b cannot run, {name} has no Activ {ACTIV[0]}/{ACTIV[1]}"

    # wells, areas and ties
    wells = gdstk.boolean(layers.get(NWELL, []) + layers.get(PWELL_BLOCK, []), layers.get(PWELL, []), "not",
                          precision=PRECISION)
    pactiv = gdstk.boolean(activ, layers.get(PSD, []), "and", precision=PRECISION)
    nactiv = gdstk.boolean(gdstk.boolean(activ, layers.get(PSD, []) + layers.get(NSD_BLOCK, []), "not",
                                         precision=PRECISION),
                           gdstk.boolean(activ, layers.get(NSD, []), "and", precision=PRECISION), "or",
                           precision=PRECISION)
    areas = gdstk.boolean(nactiv, wells, "not", precision=PRECISION)
    ties = gdstk.boolean(pactiv, wells, "not", precision=PRECISION)
    if not areas:
        return None, f"LU.b cannot run, {name} has no N+Activ outside NWell"

    # parts farther than the limit
    reach = grow(ties, LATCHUP, "round") if ties else []
    far = [piece for piece in gdstk.boolean(areas, reach, "not", precision=PRECISION) if piece.area() > 1e-6]
    lines = [f"LU.b: N+Activ {where(piece)} lies farther than {LATCHUP:g} um from any substrate tie"
             for piece in far]
    return (len(areas), lines), None


def edges(polygons):
    points = [polygon.points for polygon in polygons]
    if not points:
        return numpy.zeros((0, 2)), numpy.zeros((0, 2))
    counts = numpy.array([len(outline) for outline in points])
    firsts = numpy.cumsum(counts) - counts
    starts = numpy.concatenate(points)
    following = numpy.arange(len(starts)) + 1
    following[firsts + counts - 1] = firsts
    ends = starts[following]

    # Turn clockwise outlines round, so that the outside lies right of every edge.
    cross = starts[:, 0] * ends[:, 1] - starts[:, 1] * ends[:, 0]
    clockwise = numpy.repeat(numpy.add.reduceat(cross, firsts) < 0, counts)
    starts, ends = numpy.where(clockwise[:, None], ends, starts), numpy.where(clockwise[:, None], starts, ends)

    # Drop the edge pairs that gdstk draws to join a hole to its outline, since they are no boundary.
    forward = numpy.hstack([starts, ends]).round(6)
    backward = {tuple(row) for row in numpy.hstack([ends, starts]).round(6).tolist()}
    keep = numpy.array([tuple(row) not in backward for row in forward.tolist()], bool)
    keep &= numpy.hypot(*(ends - starts).T) > 1e-9
    return starts[keep], ends[keep]


def direction(starts, ends):
    # in tenths of a degree, so that edges off by a rounding step still fall together
    return numpy.round(numpy.degrees(numpy.arctan2(*(ends - starts).T[::-1])) * 10).astype(int) % 3600


def spacing(rule, metal, outline, wide, width, run, space):
    # pair facing edges closer than the limit
    starts, ends = edges(wide)
    others, other_ends = outline
    length = numpy.hypot(*(ends - starts).T)
    along = (ends - starts) / length[:, None]
    normal = numpy.stack([along[:, 1], -along[:, 0]], axis=1)
    headings, other_headings = direction(starts, ends), (direction(others, other_ends) + 1800) % 3600
    rows, columns = [numpy.zeros(0, int)], [numpy.zeros(0, int)]
    for heading in numpy.unique(headings):
        mine = numpy.nonzero(headings == heading)[0]
        theirs = numpy.nonzero(other_headings == heading)[0]
        height = others[theirs] @ normal[mine[0]]
        order = numpy.argsort(height)
        theirs, height = theirs[order], height[order]
        base = numpy.sum(starts[mine] * normal[mine], axis=1)
        low = numpy.searchsorted(height, base + MARGIN, "right")
        count = numpy.searchsorted(height, base + space - MARGIN, "left") - low
        rows.append(numpy.repeat(mine, count))
        columns.append(theirs[numpy.repeat(low - (numpy.cumsum(count) - count), count) + numpy.arange(count.sum())])
    rows, columns = numpy.concatenate(rows), numpy.concatenate(columns)
    distance = numpy.sum((others[columns] - starts[rows]) * normal[rows], axis=1)
    first = numpy.sum((others[columns] - starts[rows]) * along[rows], axis=1)
    second = numpy.sum((other_ends[columns] - starts[rows]) * along[rows], axis=1)
    low = numpy.maximum(numpy.minimum(first, second), 0)
    high = numpy.minimum(numpy.maximum(first, second), length[rows])

    # Keep the parts of each gap that no shape fills, so that a shape between two lines hides the farther one.
    # Only the layer's merged shapes hide, since in the kit's deck the wide part's own edges hide the space
    # between two wide lines, which it then passes.
    boxes = numpy.array([numpy.ravel(polygon.bounding_box()) for polygon in metal])
    found = {}
    for row, gap, begin, finish in zip(rows, distance, low, high):
        if finish - begin <= run + MARGIN:
            continue
        begin, finish = starts[row] + along[row] * begin, starts[row] + along[row] * finish
        space_box = gdstk.Polygon([begin, finish, finish + normal[row] * gap, begin + normal[row] * gap])
        (x0, y0), (x1, y1) = space_box.bounding_box()
        near = (boxes[:, 0] < x1) & (boxes[:, 2] > x0) & (boxes[:, 1] < y1) & (boxes[:, 3] > y0)
        for piece in gdstk.boolean(space_box, [metal[n] for n in numpy.nonzero(near)[0]], "not",
                                   precision=PRECISION):
            extent = piece.points @ along[row]
            if extent.max() - extent.min() > run + MARGIN:
                found.setdefault(where(piece), (gap, extent.max() - extent.min()))
    return [f"{rule}: space {measured:.3f} um over a run of {overlap:.3f} um at {place}, "
            f"needs {space:g} um beside lines wider than {width:g} um"
            for place, (measured, overlap) in found.items()]


def wide_lines(layers, name):
    results = []
    merged = {}
    for rule, layer, width, run, space in WIDE:
        drawn = layers.get(METALS[layer], [])
        if not drawn:
            results.append((rule, layer, 0, None))
            continue
        if layer not in merged:
            metal = merge(drawn)
            merged[layer] = metal, edges(metal)
        metal, outline = merged[layer]
        source = gdstk.boolean(metal, layers.get(IND, []), "not", precision=PRECISION) if rule == "TM2.bR" else metal
        wide = grow(grow(source, -(width / 2 + MARGIN)), width / 2 + MARGIN)
        results.append((rule, layer, len(metal), spacing(rule, metal, outline, wide, width, run, space)))
    if all(lines is None for *_, lines in results):
        return None, f"wide line spacing cannot run, {name} has none of " + ", ".join(METALS)
    return results, None


def main(arguments):
    if len(arguments) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        library = gdstk.read_gds(path)
    except OSError as error:
        print(f"rules.py: cannot read {path}: {error}", file=sys.stderr)
        return 2
    cells = {cell.name: cell for cell in library.cells}
    if len(arguments) == 2:
        top = cells.get(arguments[1])
        if top is None:
            print(f"rules.py: {path} has no cell {arguments[1]}", file=sys.stderr)
            return 2
    else:
        tops = library.top_level()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            print(f"rules.py: {path} needs a top cell named, its top cells are {names}", file=sys.stderr)
            return 2
        top = tops[0]

    # flat shapes by layer
    layers = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)

    latch, latch_error = latchup(layers, top.name)
    wide, wide_error = wide_lines(layers, top.name)
    summary = []
    violations = 0
    if latch:
        checked, lines = latch
        for line in lines:
            print(line)
        summary.append(f"LU.b: {plural(checked, 'N+Activ shape')} checked, {plural(len(lines), 'violation')}")
        violations += len(lines)
    for rule, layer, checked, lines in wide or []:
        if lines is None:
            summary.append(f"{rule}: no {layer} shapes, not checked")
            continue
        for line in lines:
            print(line)
        summary.append(f"{rule}: {plural(checked, layer + ' shape')} checked, {plural(len(lines), 'violation')}")
        violations += len(lines)
    print(*summary, sep="\n")
    for error in (latch_error, wide_error):
        if error:
            print(f"rules.py: {error}", file=sys.stderr)
    if latch_error or wide_error:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
