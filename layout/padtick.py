"""The padtick macro: the drawn core above the drawn oscillator, joined by straight wires inside a
VDD and VSS ring, with every port on Metal4 at the macro's edge, and its LEF abstract."""

import sys

import gdstk

# GDS layers
M1, V1, M2, V2, M3, V3, M4 = 8, 19, 10, 29, 30, 49, 50
TEXT, PIN = 25, 2
LEF_LAYERS = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", 67: "Metal5", 126: "TopMetal1"}

# the two rings, VSS inside VDD, 1 um wide on Metal3 across and Metal4 up the sides; the leaves
# start OUTER in from the macro's edge
RING_WIDTH, RING_SPACE = 1.0, 0.6
OUTER = 2 * (RING_WIDTH + RING_SPACE)

# the oscillator's top edge to the core's bottom edge, room for the two jogs on Metal3
GAP = 2.4
WIRE = 0.4

# the core's supply taps, in its own coordinates: VDD on the array's upper well tie at both ends
# (the right one on the M2 that feeds the logic's well), VSS on the guard ring's left side and on
# the two Metal4 pads that ground the core's MIM capacitors on the right
CORE_VDD = [(-0.1, 31.3, "left"), (249.3, 31.3, "right")]
CORE_VSS_LEFT = (-1.4, 10.0)
CORE_VSS_RIGHT = [(250.8, 5.0), (250.8, 18.6)]

# ports at the top edge, from the core's labels
TOP_PINS = ["EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]

# RDY's label sits on its M2 drop too close to another net's M2 for a pad, so its stack starts on
# the M3 track that the drop ends on
START = {"RDY": M3}


def snap(value):
    return round(value / 0.005) * 0.005


def labels(cell):
    found = {}
    for label in cell.labels:
        if label.texttype == TEXT:
            found[label.text] = (label.origin, label.layer)
    return found


class Macro:
    def __init__(self, core_path, osc_path):
        core_library = gdstk.read_gds(core_path)
        osc_library = gdstk.read_gds(osc_path)
        self.core = core_library.top_level()[0]
        self.osc = osc_library.top_level()[0]
        self.library = gdstk.Library("padtick", unit=1e-6, precision=1e-9)
        for cell in core_library.cells + osc_library.cells:
            self.library.add(cell)
        self.top = self.library.new_cell("padtick")
        self.pins = {}
        self.straps = []

        # oscillator at the bottom, core above it, left edges aligned
        (ox0, oy0), (ox1, oy1) = self.osc.bounding_box()
        (cx0, cy0), (cx1, cy1) = self.core.bounding_box()
        self.osc_at = (snap(OUTER - ox0), snap(OUTER - oy0))
        self.core_at = (snap(OUTER - cx0), snap(OUTER + (oy1 - oy0) + GAP - cy0))
        self.top.add(gdstk.Reference(self.osc, self.osc_at))
        self.top.add(gdstk.Reference(self.core, self.core_at))
        self.leaves = (OUTER, OUTER, OUTER + max(ox1 - ox0, cx1 - cx0), self.core_at[1] + cy1)
        self.gap = (OUTER + oy1 - oy0, OUTER + oy1 - oy0 + GAP)
        self.size = (snap(self.leaves[2] + OUTER), snap(self.leaves[3] + OUTER))

    def point(self, leaf, net):
        cell, at = (self.core, self.core_at) if leaf == "core" else (self.osc, self.osc_at)
        found = labels(cell)
        if net not in found:
            raise SystemExit(f"{cell.name} has no label {net}")
        (x, y), layer = found[net]
        return x + at[0], y + at[1], layer

    # shapes

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        """Vias from metal lower up to metal upper at one point, with pads between."""
        stack = [(M1, V1), (M2, V2), (M3, V3), (M4, None)]
        metals = [metal for metal, _ in stack]
        for metal, cut in stack[metals.index(lower):metals.index(upper)]:
            self.square(cut, x, y, 0.19)
            self.square(metal if metal != M1 else M1, x, y, 0.42 if metal != M1 else 0.3)
        self.square(upper, x, y, 0.42)

    def vias(self, layer, x0, y0, x1, y1):
        """An array of one via layer over an overlap."""
        columns = max(1, int((x1 - x0 - 0.3) / 0.5) + 1)
        rows = max(1, int((y1 - y0 - 0.3) / 0.5) + 1)
        for i in range(columns):
            for j in range(rows):
                self.square(layer, (x0 + x1) / 2 + (i - (columns - 1) / 2) * 0.5,
                            (y0 + y1) / 2 + (j - (rows - 1) / 2) * 0.5, 0.19)

    def wire(self, layer, x0, y0, x1, y1, width=WIRE):
        """A straight wire from point to point, horizontal or vertical."""
        half = width / 2
        self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    # rings

    def rings(self):
        width, height = self.size
        self.ring_boxes = {}
        for net, offset in (("VDD", 0.0), ("VSS", RING_WIDTH + RING_SPACE)):
            x0, y0, x1, y1 = offset, offset, width - offset, height - offset
            sides = [(M3, x0, y0, x1, y0 + RING_WIDTH), (M3, x0, y1 - RING_WIDTH, x1, y1),
                     (M4, x0, y0, x0 + RING_WIDTH, y1), (M4, x1 - RING_WIDTH, y0, x1, y1)]
            for layer, *box in sides:
                self.rect(layer, *box)
            for x in (x0, x1 - RING_WIDTH):
                for y in (y0, y1 - RING_WIDTH):
                    self.vias(V3, x, y, x + RING_WIDTH, y + RING_WIDTH)
            self.ring_boxes[net] = (x0, y0, x1, y1)
            self.pins[net] = sides
        self.label(M4, RING_WIDTH / 2, height / 2, "VDD")
        self.label(M4, RING_WIDTH * 1.5 + RING_SPACE, height / 2, "VSS")

    def to_ring(self, net, layer, x, y, side):
        """A strap on layer from a point across a ring's side, with Via3 there when it is Metal3."""
        x0, _, x1, _ = self.ring_boxes[net]
        near, far = (x0 + RING_WIDTH, x0) if side == "left" else (x1 - RING_WIDTH, x1)
        self.rect(layer, x, y - 0.3, far, y + 0.3)
        self.straps.append((layer, min(x, far), y - 0.3, max(x, far), y + 0.3))
        if layer == M3:
            self.vias(V3, min(near, far), y - 0.3, max(near, far), y + 0.3)

    def supplies(self):
        cx, cy = self.core_at
        for x, y, side in CORE_VDD:
            self.via(cx + x, cy + y, M1 if side == "left" else M2, M3)
            self.to_ring("VDD", M3, cx + x, cy + y, side)
        x, y = CORE_VSS_LEFT
        self.via(cx + x, cy + y, M1, M4)
        self.to_ring("VSS", M4, cx + x, cy + y, "left")
        for x, y in CORE_VSS_RIGHT:
            self.to_ring("VSS", M4, cx + x, cy + y, "right")

        # the oscillator's supply straps run its whole width on Metal3, so they only need
        # lengthening to their rings
        ox, _ = self.osc_at
        (left, _), (right, _) = self.osc.bounding_box()
        for net in ("VDD", "VSS"):
            _, y, _ = self.point("osc", net)
            self.to_ring(net, M3, ox + left, y, "left")
            self.to_ring(net, M3, ox + right, y, "right")

    # signals

    def joins(self):
        """IOSC and RDY from the core's labels down Metal4, across the gap on Metal3 and down
        Metal4 again onto the oscillator's pads."""
        levels = {"IOSC": self.gap[0] + 0.7, "RDY": self.gap[1] - 0.7}
        for net, level in levels.items():
            x0, y0, layer = self.point("core", net)
            x1, y1, _ = self.point("osc", net)
            self.via(x0, y0, START.get(net, layer), M4)
            self.wire(M4, x0, y0, x0, level)
            self.via(x0, level, M3, M4)
            self.wire(M3, x0, level, x1, level)
            self.via(x1, level, M3, M4)
            self.wire(M4, x1, level, x1, y1)
            self.via(x1, y1, M3, M4)

    def ports(self):
        """EN and TRIM up to the top edge, OUT down to the bottom edge, each on Metal4."""
        width, height = self.size
        for net in TOP_PINS:
            x, y, layer = self.point("core", net)
            self.via(x, y, layer, M4)
            self.wire(M4, x, y, x, height - WIRE / 2)
            self.edge_pin(net, x, height - OUTER, height)
        x, y, layer = self.point("osc", "OUT")
        self.via(x, y, layer, M4)
        self.wire(M4, x, y, x, WIRE / 2)
        self.edge_pin("OUT", x, 0.0, OUTER)

    def edge_pin(self, net, x, y0, y1):
        self.pins[net] = [(M4, x - WIRE / 2, y0, x + WIRE / 2, y1)]
        self.label(M4, x, (y0 + y1) / 2, net)

    def label(self, layer, x, y, net):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=TEXT))
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=PIN)

    def build(self):
        self.rings()
        self.supplies()
        self.joins()
        self.ports()

    # abstract

    def lef(self):
        width, height = self.size
        lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
                 "MACRO padtick", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN padtick 0 0 ;",
                 f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
        directions = {"EN": "INPUT", "OUT": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
        uses = {"VDD": "POWER", "VSS": "GROUND"}
        for net, shapes in self.pins.items():
            lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INPUT')} ;",
                      f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT"]
            for layer, x0, y0, x1, y1 in shapes:
                lines += [f"      LAYER {LEF_LAYERS[layer]} ;",
                          f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
            lines += ["    END", f"  END {net}"]

        # everything inside the VSS ring, and the straps that reach the rings, on their layers
        margin = OUTER - RING_SPACE / 2
        x0, y0, x1, y1 = margin, margin, width - margin, height - margin
        lines.append("  OBS")
        for layer in LEF_LAYERS:
            lines += [f"    LAYER {LEF_LAYERS[layer]} ;", f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
            for strap_layer, *box in self.straps:
                if strap_layer == layer:
                    lines.append("      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*box))
        lines += ["  END", "END padtick", "", "END LIBRARY", ""]
        return "\n".join(lines)


def assemble(core_path, osc_path, gds_path, lef_path):
    macro = Macro(core_path, osc_path)
    macro.build()
    macro.library.write_gds(gds_path)
    with open(lef_path, "w") as lef:
        lef.write(macro.lef())
    print(f"padtick: {macro.size[0]:.2f} x {macro.size[1]:.2f} um, {macro.size[0] * macro.size[1]:.0f} um2")


if __name__ == "__main__":
    step, *paths = sys.argv[1:]
    {"assemble": assemble}[step](*paths)
