"""sky130A layers, the 5 nm grid and the boxes that every layout script draws with."""
import gdstk

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
         "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
         "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
         "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
G = 0.005


def s(v):
    return round(v / G) * G


class Drawing:
    """Boxes on the grid into one cell."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((s(x0), s(x1)))
        y0, y1 = sorted((s(y0), s(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def sq(self, layer, x, y, a):
        self.rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def write(cell, path, root):
    """The cell alone into a GDS file, with its size printed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path.relative_to(root)}: {cell.name} {x1 - x0:.2f} x {y1 - y0:.2f} um")
