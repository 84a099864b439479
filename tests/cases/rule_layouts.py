"""Small layouts for the rule script."""

import random
from pathlib import Path

import gdstk

# Kit layers, written here on their own so that a swapped layer in the script shows
ACTIV = (1, 0)
NSD = (7, 0)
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

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal2": TOPMETAL2}


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def write(path, shapes, cell="niara_core", reverse=False):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    top.add(*(reversed(shapes) if reverse else shapes))
    library.write_gds(str(path))
    return Path(path)


def write_two_tops(path, shapes):
    """The shapes in two unrelated cells, so that the file has two top cells."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("niara_core", "niara_core_copy"):
        library.new_cell(name).add(*[shape.copy() for shape in shapes])
    library.write_gds(str(path))
    return Path(path)


def shifted(shapes, dx, dy):
    return [shape.copy().translate(dx, dy) for shape in shapes]


# Latch-up layouts

def tie(x0, y0, x1, y1):
    return [box(ACTIV, x0, y0, x1, y1), box(PSD, x0, y0, x1, y1)]


def strip_from_tie(far):
    """A 2 um tie and an N+ strip from 3 um beside it out to far from its edge."""
    return tie(0, 0, 2, 2) + [box(ACTIV, 5, 0, 2 + far, 2)]


def butted_strip(length):
    """One active line with a tie at either end and N+ of the given length between them."""
    return [box(ACTIV, 0, 0, length + 4, 2), box(PSD, 0, 0, 2, 2), box(PSD, length + 2, 0, length + 4, 2)]


def two_strips(near, far):
    """Two ties with N+ strips out to near and to far, 100 um apart so that neither tie serves the other strip."""
    return strip_from_tie(near) + shifted(strip_from_tie(far), 0, 100)


def covered_strip(far, layer):
    """A strip from a tie out to far, its far part under a layer that takes it out of the check."""
    return strip_from_tie(far) + [box(layer, 10, -1, far + 3, 3)]


def corner_square(x0, y0, x1, y1):
    """A 2 um tie at the origin and an N+ square beyond its corner, farthest at the corner (x1, y1)."""
    return tie(0, 0, 2, 2) + [box(ACTIV, x0, y0, x1, y1)]


def strip_between_unlike_ties():
    """An N+ strip between a tie at its end and a tie above it farther along, and a second N+ beside a long tie.

    The first strip is farthest at (23.107, 0), 21.107 um from both ties and at no corner of either shape.
    The second N+ is 20 um from the middle of the long tie's edge, and farther from any tie corner than the first.
    """
    shapes = tie(0, 0, 2, 2) + tie(44, 3, 46, 5) + [box(ACTIV, 2, 0, 60, 2)]
    return shapes + tie(0, 200, 100, 202) + [box(ACTIV, 40, 205, 60, 222)]


def scattered(seed):
    """N+ boxes and tie boxes at random over about 100 um, with the corners of each box for sampling."""
    generator = random.Random(seed)
    nplus, ties = [], []
    for _ in range(generator.randint(1, 6)):
        x, y = generator.uniform(0, 80), generator.uniform(0, 80)
        nplus.append(tuple(round(value, 3) for value in (x, y, x + generator.uniform(0.5, 20),
                                                          y + generator.uniform(0.5, 20))))
    for _ in range(generator.randint(1, 5)):
        x, y = generator.uniform(-10, 90), generator.uniform(-10, 90)
        width, height = generator.uniform(0.5, 30), generator.uniform(0.5, 5)
        if generator.random() < 0.5:
            width, height = height, width
        ties.append(tuple(round(value, 3) for value in (x, y, x + width, y + height)))
    shapes = [box(ACTIV, *corners) for corners in nplus] + [shape for corners in ties for shape in tie(*corners)]
    return shapes, nplus, ties


def lone_nplus():
    """N+ under nSD drawing, which blocks nothing, and no tie anywhere."""
    return [box(ACTIV, 10, 10, 14, 12), box(NSD, 10, 10, 14, 12)]


# Spacing layouts

def line_pair(layer, width, gap, run, length=None):
    """Two lines of a width one above the other, the gap apart, sharing run of their length."""
    length = length if length is not None else run + 2
    lower = box(layer, 0, 0, length, width)
    upper = box(layer, length - run, width + gap, 2 * length - run, 2 * width + gap)
    return [lower, upper]


def pair_middle(width, gap, run, length=None):
    length = length if length is not None else run + 2
    return (length - run / 2, width + gap / 2)


def wide_and_narrow(layer, width, narrow, gap, run):
    """A wide line under a narrow one, the gap apart over the whole run."""
    return [box(layer, 0, 0, run, width), box(layer, 0, width + gap, run, width + gap + narrow)]


def shielded_pair(width, gap, length, shield, shield_length):
    """Two wide lines with a narrow line of shield width centred in the gap over part of their length."""
    lower = box(METAL1, 0, 0, length, width)
    upper = box(METAL1, 0, width + gap, length, 2 * width + gap)
    start = (length - shield_length) / 2
    bottom = width + (gap - shield) / 2
    middle = box(METAL1, start, bottom, start + shield_length, bottom + shield)
    return [lower, upper, middle]


def u_shape(layer, arm, slot, length):
    """One line bent back on itself: two arms of width arm, slot apart, joined at one end."""
    return [box(layer, 0, 0, length, arm), box(layer, 0, arm + slot, length, 2 * arm + slot),
            box(layer, length - arm, 0, length, 2 * arm + slot)]


def diagonal_pair(width, offset, length):
    """Two 45 degree lines of a width whose facing sides are offset apart along x."""
    lines = []
    for shift in (0.0, width * 2 ** 0.5 + offset):
        points = [(shift, 0), (shift + length, length), (shift + length + width * 2 ** 0.5, length),
                  (shift + width * 2 ** 0.5, 0)]
        lines.append(gdstk.Polygon(points, layer=METAL1[0], datatype=METAL1[1]))
    return lines


def contact_row(layer, x, y, count, pitch=0.45, size=0.26):
    return [box(layer, x + k * pitch, y, x + k * pitch + size, y + size) for k in range(count)]


def contacts_beside_rail(gap, count=40):
    """A 1 um Metal1 rail with a row of small contact squares the gap below it."""
    return [box(METAL1, 0, 0, count * 0.45 + 1, 1)] + contact_row(METAL1, 0.5, -gap - 0.26, count)


# Whole blocks

def clean_block():
    """N+ beside a tie, a wide Metal1 pair at its limit and a TopMetal2 pair at its limit."""
    return (strip_from_tie(15) + line_pair(METAL1, 0.5, 0.22, 5)
            + [box(TOPMETAL2, 0, 40, 70, 46), box(TOPMETAL2, 0, 51, 70, 57)])


def cell_devices(x, y):
    """One column of a row: an NMOS beside its tie, a PMOS in NWell with its N tap, and their contacts."""
    shapes = [box(ACTIV, x + 1, y + 1, x + 9, y + 5)]
    for column in range(5):
        shapes += [box(METAL1, x + 1.2 + column * 1.85, y + 1.2 + row * 0.45,
                       x + 1.46 + column * 1.85, y + 1.46 + row * 0.45) for row in range(8)]
    shapes += tie(x + 1, y + 6, x + 9, y + 6.6) + contact_row(METAL1, x + 1.2, y + 6.17, 16)

    # Put the PMOS and its N tap in a well
    shapes.append(box(NWELL, x, y + 12, x + 12.5, y + 23))
    shapes += [box(ACTIV, x + 1, y + 14, x + 9, y + 18), box(PSD, x + 1, y + 14, x + 9, y + 18)]
    for column in range(5):
        shapes += [box(METAL1, x + 1.2 + column * 1.85, y + 14.2 + row * 0.45,
                       x + 1.46 + column * 1.85, y + 14.46 + row * 0.45) for row in range(8)]
    shapes += [box(ACTIV, x + 1, y + 19.5, x + 9, y + 20.1)] + contact_row(METAL1, x + 1.2, y + 19.67, 16)

    # Route a wide line beside a narrow one and a Metal2 line beside a strap
    shapes += [box(METAL1, x + 1, y + 8, x + 7, y + 8.4), box(METAL1, x + 1, y + 8.65, x + 7, y + 8.85)]
    shapes += [box(METAL2, x + 10, y + 0.5, x + 10.2, y + 24.5), box(METAL2, x + 10.6, y + 0.5, x + 12.2, y + 24.5)]
    return shapes


def crowded_block(columns=40, rows=12, pitch=(12.5, 25.0), faults=False):
    """Rows of devices with many small Metal1 contacts and the power grid over them, columns by rows of cells.

    In the clean block the worst tie distance is 5 um, from an NMOS corner to its own tie; the closest spacings
    are 0.25 um on Metal1, 0.4 um on Metal2, 0.5 um on Metal3 to Metal5 and 6 um on TopMetal2.
    With faults, one N+ area reaches 27.459 um from the nearest tie corner and one Metal1 pair is 0.2 um apart.
    """
    width, height = columns * pitch[0], rows * pitch[1]
    shapes = []
    for column in range(columns):
        for row in range(rows):
            shapes += cell_devices(column * pitch[0], row * pitch[1])

    # Lay the power grid: rails, straps and two TopMetal2 lines
    for row in range(rows):
        y = row * pitch[1]
        shapes += [box(METAL1, 0, y + 6.65, width, y + 7.65), box(METAL3, 0, y + 10, width, y + 10.5),
                   box(METAL3, 0, y + 11, width, y + 11.5)]
    for column in range(0, columns, 8):
        x = column * pitch[0]
        shapes += [box(METAL4, x + 1, 0, x + 3, height), box(METAL4, x + 3.5, 0, x + 5.5, height)]
    for row in range(0, rows, 4):
        y = row * pitch[1]
        shapes += [box(METAL5, 0, y + 2, width, y + 5), box(METAL5, 0, y + 5.5, width, y + 8.5)]
    shapes += [box(TOPMETAL2, 0, 20, width, 30), box(TOPMETAL2, 0, 36, width, 46)]

    if faults:
        tie_end = width - pitch[0] + 9
        shapes += [box(ACTIV, tie_end + 25, 1, tie_end + 27, 5)]
        shapes += shifted(line_pair(METAL1, 0.5, 0.2, 5), width + 40, 50)
    return shapes
