"""Layout of ptk_core: bias, start-up and trim mirror around one array of PMOS units."""

import os
import sys

# kit devices, each drawn once by its PCell
DEVICES = {
    "unit": ("pmos", "2u", "10u"),
    "stack_a": ("pmos", "0.15u", "2.05u"),
    "stack_b": ("pmos", "0.15u", "2.51u"),
    "start": ("pmos", "0.15u", "5u"),
    "hold": ("pmos", "0.15u", "2u"),
    "diode_b": ("pmos", "0.2u", "230u"),
    "mirror": ("nmos", "1.4u", "216u"),
    "divider": ("pmos", "1u", "13u"),
    "switch": ("nmos", "0.15u", "0.5u"),
    "cap": ("cmim", "10u", "10u"),
}

# GDS layers
ACTIV, POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5 = 1, 5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67
TV1, TM1, PSD, NWELL = 125, 126, 14, 31
TEXT, PIN = 25, 2

# unit array: 9 by 17 units inside a ring of dummies, well ties below and above
ROWS, COLUMNS = 9, 17
PITCH_X, PITCH_Y = 11.0, 2.8
TRACK_X0, TRACK_PITCH = 0.9, 0.5
ARRAY_TIE = (ROWS + 2) * PITCH_Y + 0.5
NET_ORDER = ["PB", "VDD", "S", "NG", "X", "IOSC", "D0", "D1", "D2", "D3", "D4"]
GROUPS = {"mp1": 8, "mp2": 32, "mpx": 2, "base": 14, "b1": 1, "b2": 2, "b3": 4, "b4": 8}
DRAIN = {"mp1": "PB", "mp2": "NG", "mpx": "X", "base": "IOSC",
         "b0": "D0", "b1": "D1", "b2": "D2", "b3": "D3", "b4": "D4"}

# M3 buses over the array, bottom up
BUSES = ["PB", "S", "NG", "GA", "X", "IOSC", "D4", "D3", "D2", "D1", "D0", "GB"]
BUS_Y0, BUS_PITCH, BUS_WIDTH = 9.0, 0.8, 0.36

# beside the array: triode stack, start-up device and its capacitor
STACK_X0, STACK_Y = 212.0, 26.0
STACK_PITCH = {"stack_a": 3.45, "stack_b": 3.91}
START_X = 238.5
CAP_X, CAP_Y = 240.6, 1.0

# above the array: the long PMOS diode and the holds, then the NMOS rows between substrate ties
UPPER_Y = ARRAY_TIE + 0.7
NWELL_TOP = UPPER_Y + 1.0
HOLD_X0, HOLD_PITCH = 233.0, 3.2
LOWER_TIE = NWELL_TOP + 0.8
MIRROR_Y, MIRROR_PITCH = LOWER_TIE + 1.0, 2.4
MIRROR_WIRES = {"PB": 214.8, "NG": 215.4, "GB": 216.0}
TOP_TIE = MIRROR_Y + 7 * MIRROR_PITCH
DIVIDER_X0, DIVIDER_PITCH, DIVIDER_Y = 100.0, 18.0, TOP_TIE + 1.3
DIVIDER_VDD_X, DIVIDER_GA_X = 96.0, 152.0
LAST_TIE = DIVIDER_Y + 2.6
SWITCH_Y = MIRROR_Y + 2.0
RING = (-1.7, -2.4, 251.1, LAST_TIE + 1.7)
NWELL_BOX = (-0.8, -1.5, 250.2, NWELL_TOP)


def snap(value):
    return round(value / 0.005) * 0.005


def bus_y(net):
    return BUS_Y0 + BUS_PITCH * BUSES.index(net)


def unit_plan():
    """Group of every inner unit of the array, common-centroid by point symmetry."""
    centre = ((ROWS - 1) // 2, (COLUMNS - 1) // 2)
    pairs = [((row, column), (ROWS - 1 - row, COLUMNS - 1 - column))
             for row in range(ROWS) for column in range(COLUMNS)
             if (row, column) < (ROWS - 1 - row, COLUMNS - 1 - column)]

    # Each group takes pairs at even steps through the lower half in raster order, so
    # that it spreads over rows and columns. The spare pair goes to the corners.
    slots = sorted(((k + 0.5) / count, count, group) for group, count in GROUPS.items() for k in range(count))
    groups = ["dummy"] * (len(pairs) - len(slots)) + [slot[2] for slot in slots]
    plan = {centre: "b0"}
    for (first, second), group in zip(pairs, groups):
        plan[first] = plan[second] = group
    return plan


# devices, under KLayout's Python with the kit's PCell library

def draw_devices(path):
    root = os.environ["KLAYOUT_PATH"]
    sys.path += [os.path.join(root, "python"), os.path.join(root, "python/pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    output = db.Layout()
    output.dbu = layout.dbu
    for name, (pcell, width, length) in DEVICES.items():
        params = {"w": width, "l": length}
        if pcell != "cmim":
            params["ng"] = "1"
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = output.create_cell("ptk_core_" + name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            target = output.layer(info.layer, info.datatype)
            for shape in variant.each_shape(index):
                if not shape.is_text():
                    cell.shapes(target).insert(shape)
    output.write(path)


# assembly, with gdstk

class Core:
    def __init__(self, devices_path):
        import gdstk
        self.gdstk = gdstk
        source = gdstk.read_gds(devices_path)
        self.devices = {cell.name[len("ptk_core_"):]: cell for cell in source.cells}
        self.library = gdstk.Library("ptk_core", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("ptk_core")
        for cell in self.devices.values():
            self.library.add(cell)
        self.wires = []
        self.taps = {}

    # shapes

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        self.top.add(self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                          (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, net):
        self.top.add(self.gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=TEXT))
        self.rect(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=PIN)

    def contacts(self, x0, x1, y, pitch=0.5):
        count = max(1, int((x1 - x0 - 0.16) / pitch) + 1)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for k in range(count):
            self.square(CONT, start + k * pitch, y, 0.16)

    def via1(self, x, y):
        self.square(V1, x, y, 0.19)

    def land(self, x, y):
        """Via1 on a narrow source or drain strip."""
        self.rect(M1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)
        self.via1(x, y)

    def stacked(self, x, y):
        """Via2 to Via4 with their pads, from M2 up to M5."""
        for layer in (V2, V3, V4):
            self.square(layer, x, y, 0.19)
        for layer in (M2, M3, M4):
            self.square(layer, x, y, 0.42)

    def tie(self, x0, y0, x1, y1, substrate):
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(M1, x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)
        if substrate:
            self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        if x1 - x0 >= y1 - y0:
            self.contacts(x0 + 0.3, x1 - 0.3, (y0 + y1) / 2)
        else:
            count = max(1, int((y1 - y0 - 0.76) / 0.5) + 1)
            for k in range(count):
                self.square(CONT, (x0 + x1) / 2, (y0 + y1) / 2 + (k - (count - 1) / 2) * 0.5, 0.16)

    # wiring: vertical M2, horizontal M3 buses

    def vertical(self, net, x, y0, y1):
        y0, y1 = min(y0, y1) - 0.15, max(y0, y1) + 0.15
        y1 = max(y1, y0 + 0.8)
        self.rect(M2, x - 0.11, y0, x + 0.11, y1)
        self.wires.append((net, x, y0, y1))

    def drop(self, net, x, *points, via=True):
        """M2 from the net's bus to each point, with via1 there."""
        self.square(V2, x, bus_y(net), 0.19)
        self.vertical(net, x, min(bus_y(net), *points), max(bus_y(net), *points))
        if via:
            for point in points:
                self.via1(x, point)
        self.taps.setdefault(net, []).append(x)

    def check(self):
        """M2 wires of different nets must not touch."""
        for i, first in enumerate(self.wires):
            for second in self.wires[i + 1:]:
                if first[0] != second[0] and abs(first[1] - second[1]) < 0.45 \
                        and first[2] < second[3] and second[2] < first[3]:
                    raise SystemExit(f"M2 of {first[0]} and {second[0]} touch at x = {first[1]:.2f}")

    # devices

    def place(self, name, x, y):
        """A MOS device, source on the left; returns its terminals in core coordinates."""
        cell = self.devices[name]
        self.top.add(self.gdstk.Reference(cell, (snap(x), snap(y))))
        boxes = {}
        for polygon in cell.polygons:
            if not polygon.datatype:
                (bx0, by0), (bx1, by1) = polygon.bounding_box()
                boxes.setdefault(polygon.layer, []).append((bx0, by0, bx1, by1))
        poly = max(boxes[POLY], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        strips = sorted(b for b in boxes[M1] if b[3] - b[1] > 0.2)
        device = {
            "gate": (x + poly[0], x + poly[2]),
            "bottom": y + poly[1] + 0.18, "top": y + poly[3] - 0.18,
            "source": x + (strips[0][0] + strips[0][2]) / 2, "drain": x + (strips[-1][0] + strips[-1][2]) / 2,
            "strip": (y + min(b[1] for b in strips), y + max(b[3] for b in strips)),
        }
        device["middle"] = (device["strip"][0] + device["strip"][1]) / 2
        if PSD in boxes:
            box = boxes[PSD][0]
            device["implant"] = (x + box[0], y + box[1], x + box[2], y + box[3])
        return device

    def gate(self, device, up=True, clear=False):
        """Poly tab with contacts beyond the channel; returns the height of its M1 pad.

        With clear the pad sits high enough to pass over the source and drain strips.
        """
        x0, x1 = device["gate"]
        sign = 1 if up else -1
        edge = device["top"] if up else device["bottom"]
        strip = device["strip"][1] if up else device["strip"][0]
        reach = max(0.14, sign * (strip - edge) + 0.25) if clear else 0.14
        centre = edge + sign * (reach + 0.08)
        self.rect(POLY, x0, edge, x1, centre + sign * 0.15)
        if x1 - x0 < 1.0:
            self.square(CONT, (x0 + x1) / 2, centre, 0.16)
            pad = (x0, x1)
        else:
            self.contacts(x0 + 0.3, x1 - 0.3, centre, pitch=2.0)
            inset = 0.1 if clear else 0.25
            pad = (x0 + inset, x1 - inset)
        self.rect(M1, pad[0], centre - 0.13, pad[1], centre + 0.13)
        return centre

    def implant(self, devices):
        """One pSD over a row of PMOS devices, whose own implants stand too close."""
        boxes = [device["implant"] for device in devices]
        self.rect(PSD, min(b[0] for b in boxes), min(b[1] for b in boxes),
                  max(b[2] for b in boxes), max(b[3] for b in boxes))

    # blocks

    def build(self):
        self.array()
        self.stack()
        self.capacitor()
        self.upper_row()
        self.mirror()
        self.divider()
        self.trim_switches()
        self.wells_and_ties()
        for net in BUSES:
            taps = self.taps[net]
            self.rect(M3, min(taps) - 0.2, bus_y(net) - BUS_WIDTH / 2, max(taps) + 0.2, bus_y(net) + BUS_WIDTH / 2)
        self.check()

    def array(self):
        plan = unit_plan()
        total_rows, total_columns = ROWS + 2, COLUMNS + 2
        nets = {}
        for row in range(total_rows):
            for column in range(total_columns):
                group = plan.get((row - 1, column - 1), "dummy")
                if group == "dummy":
                    nets[row, column] = ("VDD", "VDD", "VDD")
                else:
                    nets[row, column] = ("PB", "S" if group == "mp2" else "VDD", DRAIN[group])

        for column in range(total_columns):
            x = column * PITCH_X
            present = {net for row in range(total_rows) for net in nets[row, column]}
            tracks = {net: x + TRACK_X0 + TRACK_PITCH * k
                      for k, net in enumerate(n for n in NET_ORDER if n in present)}
            heights = {}
            for row in range(total_rows):
                y = row * PITCH_Y
                device = self.place("unit", x, y)
                pad = self.gate(device)
                gate, source, drain = nets[row, column]
                source_strap, drain_strap = y + 0.36, y + 1.64
                self.rect(M1, device["source"] - 0.08, source_strap - 0.11, tracks[source] + 0.16, source_strap + 0.11)
                self.rect(M1, tracks[drain] - 0.16, drain_strap - 0.11, device["drain"] + 0.08, drain_strap + 0.11)
                for net, height in ((gate, pad), (source, source_strap), (drain, drain_strap)):
                    self.via1(tracks[net], height)
                    heights.setdefault(net, []).append(height)

            # VDD runs between the two well ties, every other net reaches its bus
            for net, track in tracks.items():
                if net == "VDD":
                    self.vertical(net, track, -0.9, ARRAY_TIE)
                    self.via1(track, -0.9)
                    self.via1(track, ARRAY_TIE)
                else:
                    self.drop(net, track, *heights[net], via=False)

        self.rect(PSD, -0.3, -0.3, (total_columns - 1) * PITCH_X + 10.98, (total_rows - 1) * PITCH_Y + 2.4)

    def stack(self):
        """Triode stack in one row and one orientation, the start-up device beside it."""
        names = ["stack_a"] * 3 + ["stack_b"] * 4
        devices, x = [], STACK_X0
        for name in names:
            devices.append(self.place(name, x, STACK_Y))
            x += STACK_PITCH[name]
        pad = [self.gate(device, clear=True) for device in devices][0]
        for left, right in zip(devices, devices[1:]):
            self.rect(M1, left["drain"] - 0.08, left["strip"][0], right["source"] + 0.08, left["strip"][1])
        for segment in (devices[:3], devices[3:]):
            self.rect(M1, segment[0]["gate"][0] + 0.1, pad - 0.13, segment[-1]["gate"][1] - 0.1, pad + 0.13)
        self.rect(M1, devices[0]["source"] - 0.08, devices[0]["middle"], devices[0]["source"] + 0.08, ARRAY_TIE)
        self.drop("GA", STACK_X0 + 1.5, pad)
        self.drop("GB", devices[3]["gate"][0] + 1.2, pad)
        self.land(devices[-1]["drain"], devices[-1]["middle"])
        self.drop("S", devices[-1]["drain"], devices[-1]["middle"])

        start = self.place("start", START_X, STACK_Y)
        pad = self.gate(start, clear=True)
        self.rect(M1, start["source"] - 0.08, start["middle"], start["source"] + 0.08, ARRAY_TIE)
        self.drop("X", START_X + 2.9, pad)
        self.land(start["drain"], start["middle"])
        self.drop("NG", start["drain"], start["middle"])
        self.implant(devices + [start])

    def capacitor(self):
        """Start-up hold capacitor in the corner below the stack, bottom plate to the ring."""
        self.top.add(self.gdstk.Reference(self.devices["cap"], (CAP_X, CAP_Y)))
        middle = CAP_Y + 4.0
        self.rect(TM1, CAP_X - 4.6, middle - 2.0, CAP_X + 0.1, middle + 2.0)
        self.rect(M5, CAP_X - 4.2, middle - 1.0, CAP_X - 1.6, middle + 1.0)
        self.square(TV1, CAP_X - 3.4, middle, 0.42)
        self.stacked(CAP_X - 2.2, middle)
        self.drop("X", CAP_X - 2.2, middle, via=False)
        ground = (RING[2] - 0.3, middle)
        self.stacked(*ground)
        self.via1(*ground)

    def upper_row(self):
        """The long PMOS diode and the trim holds, on the array's upper well tie."""
        diode = self.place("diode_b", 0.0, UPPER_Y)
        pad = self.gate(diode, clear=True)
        self.rect(M1, diode["gate"][0] + 0.1, pad - 0.13, diode["drain"] + 0.08, pad + 0.13)
        self.rect(M1, diode["drain"] - 0.08, diode["strip"][0], diode["drain"] + 0.08, pad)
        self.rect(M1, diode["source"] - 0.08, ARRAY_TIE, diode["source"] + 0.08, diode["strip"][1])
        self.diode_gate = pad

        self.holds = []
        for bit in range(5):
            hold = self.place("hold", HOLD_X0 + HOLD_PITCH * bit, UPPER_Y)
            hold["pad"] = self.gate(hold, clear=True)
            self.rect(M1, hold["source"] - 0.08, ARRAY_TIE, hold["source"] + 0.08, hold["strip"][1])
            self.land(hold["drain"], hold["middle"])
            self.holds.append(hold)
        self.implant(self.holds)

    def mirror(self):
        """NMOS mirror halves ABBA about MNB between dummies, and the long NMOS diode."""
        order = ["dummy", "PB", "NG", "GB", "NG", "PB", "dummy"]
        straps = {net: [] for net in MIRROR_WIRES}
        pads = []
        for k, drain in enumerate(order):
            device = self.place("mirror", 0.0, MIRROR_Y + MIRROR_PITCH * k)
            pad = self.gate(device, up=k > 0, clear=True)
            if drain == "dummy":
                tie = LOWER_TIE if k == 0 else TOP_TIE
                self.rect(M1, 1.0, pad, 3.0, tie)
                self.rect(M1, device["drain"] - 0.08, device["middle"], device["drain"] + 0.08, tie)
                continue
            pads.append(pad)
            middle = device["middle"]
            self.rect(M1, MIRROR_WIRES[drain] - 0.16, middle - 0.11, device["drain"] + 0.08, middle + 0.11)
            straps[drain].append(middle)
        self.rect(M1, 0.07, LOWER_TIE, 0.23, TOP_TIE)
        self.drop("PB", MIRROR_WIRES["PB"], *straps["PB"])
        self.drop("NG", MIRROR_WIRES["NG"], *(straps["NG"] + pads))
        self.drop("GB", MIRROR_WIRES["GB"], self.diode_gate, *straps["GB"])


    def divider(self):
        """GA from four equal PMOS diodes in a row, each in a well of its own tied to its source."""
        link = DIVIDER_Y - 0.35
        devices = [self.place("divider", DIVIDER_X0 + DIVIDER_PITCH * k, DIVIDER_Y) for k in range(4)]
        for k, device in enumerate(devices):
            pad = self.gate(device, clear=True)
            self.rect(M1, device["gate"][0] + 0.1, pad - 0.13, device["drain"] + 0.08, pad + 0.13)
            implant = device["implant"]
            tie = (implant[0] - 0.9, DIVIDER_Y, implant[0] - 0.3, DIVIDER_Y + 1.0)
            self.tie(*tie, False)
            self.rect(M1, tie[0] + 0.15, link - 0.13, tie[2] - 0.15, tie[3] - 0.15)
            self.rect(M1, tie[0] + 0.15, link - 0.13, device["source"] + 0.08, link + 0.13)
            self.rect(M1, device["source"] - 0.08, link - 0.13, device["source"] + 0.08, device["strip"][1])
            self.rect(NWELL, tie[0] - 0.4, DIVIDER_Y - 0.4, implant[2] + 0.3, DIVIDER_Y + 1.4)
            if k < 3:
                following = devices[k + 1]["implant"][0] - 0.9
                self.rect(M1, device["drain"] - 0.08, link - 0.13, device["drain"] + 0.08, pad)
                self.rect(M1, device["drain"] - 0.08, link - 0.13, following + 0.3, link + 0.13)
            else:
                self.rect(M1, device["drain"] - 0.08, device["strip"][0], device["drain"] + 0.08, LAST_TIE)

        # VDD from the array's upper well tie, GA down to its bus
        self.vertical("VDD", DIVIDER_VDD_X, ARRAY_TIE, link)
        self.via1(DIVIDER_VDD_X, ARRAY_TIE)
        self.via1(DIVIDER_VDD_X, link)
        self.rect(M1, DIVIDER_VDD_X - 0.18, link - 0.13, DIVIDER_X0, link + 0.13)
        self.drop("GA", DIVIDER_GA_X, link)

    def trim_switches(self):
        """NMOS switch of each branch above its PMOS hold, with the trim pins."""
        bar = SWITCH_Y - 0.65
        for bit, hold in enumerate(self.holds):
            switch = self.place("switch", hold["drain"] - 1.09, SWITCH_Y)
            pad = self.gate(switch, clear=True)
            trim = hold["gate"][0] + 1.0
            self.rect(M1, trim - 0.16, pad - 0.13, switch["gate"][1], pad + 0.13)
            self.rect(M1, switch["source"] - 0.08, bar, switch["source"] + 0.08, switch["strip"][1])
            self.land(switch["drain"], switch["middle"])
            self.drop(f"D{bit}", hold["drain"], hold["middle"], switch["middle"])
            self.vertical(f"TRIM{bit}", trim, hold["pad"], TOP_TIE - 1.2)
            self.via1(trim, hold["pad"])
            self.via1(trim, pad)
            self.label(M2, trim, TOP_TIE - 1.2, f"TRIM{bit}")
        self.rect(M1, HOLD_X0 - 1.0, bar - 0.15, self.holds[-1]["drain"], bar + 0.15)
        self.drop("IOSC", HOLD_X0 - 0.8, bar)
        self.label(M2, HOLD_X0 - 0.8, bar - 1.0, "IOSC")

    def wells_and_ties(self):
        self.rect(NWELL, *NWELL_BOX)
        right = NWELL_BOX[2] - 0.3
        self.tie(-0.5, -1.2, right, -0.6, False)
        self.tie(-0.5, ARRAY_TIE - 0.3, right, ARRAY_TIE + 0.3, False)
        self.label(M1, 100.0, ARRAY_TIE, "VDD")

        x0, y0, x1, y1 = RING
        self.tie(x0, y0, x1, y0 + 0.6, True)
        self.tie(x0, y1 - 0.6, x1, y1, True)
        self.tie(x0, y0 + 0.6, x0 + 0.6, y1 - 0.6, True)
        self.tie(x1 - 0.6, y0 + 0.6, x1, y1 - 0.6, True)
        self.rect(M1, x0 + 0.15, y0 + 0.15, x0 + 0.45, y1 - 0.15)
        self.rect(M1, x1 - 0.45, y0 + 0.15, x1 - 0.15, y1 - 0.15)
        for tie in (LOWER_TIE, TOP_TIE, LAST_TIE):
            self.tie(x0 + 0.6, tie - 0.3, x1 - 0.6, tie + 0.3, True)
            self.rect(M1, x0 + 0.15, tie - 0.15, x1 - 0.15, tie + 0.15)
        self.label(M1, x0 + 0.3, (y0 + y1) / 2, "VSS")


def assemble(devices_path, path):
    core = Core(devices_path)
    core.build()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    core.library.write_gds(path)


# picture colours, bottom layer first
PICTURE = [(NWELL, 0xd8e8d0), (ACTIV, 0x3a9a3a), (POLY, 0xc83232), (M1, 0x3264c8), (M2, 0xc89632),
           (M3, 0x9632c8), (M5, 0x808080), (TM1, 0x404040)]


def picture(gds, png):
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    for layer, colour in PICTURE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0 if layer in (NWELL, ACTIV) else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    width = 1600
    view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, box, False)


if __name__ == "__main__":
    step, *paths = sys.argv[1:]
    {"devices": draw_devices, "assemble": assemble, "picture": picture}[step](*paths)
