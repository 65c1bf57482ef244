from pathlib import Path

import klayout.db as db

from frast import kit

DBU_UM = 0.001

# Narrowest neighbour line of each metal, from the kit's minimum widths.
NEIGHBOUR_UM = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout, layout.create_cell("case")


def box(cell, name, x0, y0, x1, y1):
    index = cell.layout().layer(*kit.layer(name))
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# LATCH-UP

def tie(cell, x0=0.0, y0=0.0, size=1.0):
    box(cell, "Activ.drawing", x0, y0, x0 + size, y0 + size)
    box(cell, "pSD.drawing", x0, y0, x0 + size, y0 + size)


def n_plus(cell, x0, y0, size=1.0):
    box(cell, "Activ.drawing", x0, y0, x0 + size, y0 + size)


def latchup_beside(folder, name, gaps):
    """One 1 um tie at the origin and a 1 um N+ square for each gap, in the order given, alternately
    to the right and to the left, so that the far edge of each square lies gap um from the tie."""
    layout, cell = new_layout()
    tie(cell)
    for index, gap in enumerate(gaps):
        if index % 2 == 0:
            n_plus(cell, gap, 0.0)
        else:
            n_plus(cell, -gap, 0.0)
    return write(layout, folder, name)


def latchup_diagonal(folder, name, dx, dy):
    """A 1 um N+ square whose far corner lies dx, dy from the near corner of a 1 um tie."""
    layout, cell = new_layout()
    tie(cell)
    n_plus(cell, dx, dy)
    return write(layout, folder, name)


def latchup_in_well(folder, name, gap):
    """An N+ square gap um from the tie inside NWell, and one of the same under PWell.block."""
    layout, cell = new_layout()
    tie(cell)
    n_plus(cell, gap, 0.0)
    box(cell, "NWell.drawing", gap - 1.0, -1.0, gap + 2.0, 2.0)
    n_plus(cell, -gap - 1.0, 0.0)
    box(cell, "PWell.block", -gap - 2.0, -1.0, -gap + 1.0, 2.0)
    return write(layout, folder, name)


def latchup_no_tie(folder, name):
    layout, cell = new_layout()
    n_plus(cell, 0.0, 0.0)
    return write(layout, folder, name)


# WIDE-LINE SPACING

def spacing(folder, name, layer, width, run, spaces):
    """A line of the given width and, for each space in the order given, a narrow neighbour over a
    parallel run of run um, alternately to the right and to the left of the line."""
    layout, cell = new_layout()
    drawn = f"{layer}.drawing"
    length = run + 2.0
    box(cell, drawn, 0.0, 0.0, width, length)
    neighbour = NEIGHBOUR_UM[layer]
    for index, space in enumerate(spaces):
        if index % 2 == 0:
            box(cell, drawn, width + space, 1.0, width + space + neighbour, 1.0 + run)
        else:
            box(cell, drawn, -space - neighbour, 1.0, -space, 1.0 + run)
    return write(layout, folder, name)


# INPUTS THAT MUST FAIL

def poly_only(folder, name):
    layout, cell = new_layout()
    box(cell, "GatPoly.drawing", 0.0, 0.0, 1.0, 1.0)
    return write(layout, folder, name)


def two_tops(folder, name):
    layout, cell = new_layout()
    box(cell, "Metal1.drawing", 0.0, 0.0, 1.0, 1.0)
    other = layout.create_cell("other")
    box(other, "Metal1.drawing", 0.0, 0.0, 1.0, 1.0)
    return write(layout, folder, name)


def not_gds(folder, name):
    path = Path(folder) / f"{name}.gds"
    path.write_text("This text file carries a .gds name but is not a layout.\n")
    return path


def cut_short(folder, name):
    """A GDS file cut after its first 60 bytes, so that the header reads but the library does not."""
    whole = spacing(folder, f"{name}_whole", "Metal1", 0.31, 1.1, [0.3])
    path = Path(folder) / f"{name}.gds"
    path.write_bytes(whole.read_bytes()[:60])
    return path
