"""Layout of ptk_core: bias, start-up, trim mirror and enable logic around one array of PMOS units."""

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
    "limiter": ("pmos", "0.15u", "150u"),
    "logic_p": ("pmos", "0.3u", "0.5u"),
    "pull_up": ("pmos", "0.3u", "1u"),
    "sense_p": ("pmos", "2u", "0.5u"),
    "logic_n": ("nmos", "0.3u", "0.5u"),
    "long_n": ("nmos", "0.15u", "4u"),
    "output": ("nmos", "1u", "0.5u"),
    "clamp": ("nmos", "0.3u", "1u"),
    "delay_cap": ("cmim", "12u", "12u"),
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
NET_ORDER = ["PB", "VDD", "S", "NG", "XP", "D", "IT", "D0", "D1", "D2", "D3", "D4"]
GROUPS = {"mp1": 8, "mp2": 32, "mpx": 4, "mpd": 2, "base": 14, "b1": 1, "b2": 2, "b3": 4, "b4": 8}
DRAIN = {"mp1": "PB", "mp2": "NG", "mpx": "XP", "mpd": "D", "base": "IT",
         "b0": "D0", "b1": "D1", "b2": "D2", "b3": "D3", "b4": "D4"}

# M3 buses over the array, bottom up
BUSES = ["PB", "S", "NG", "GA", "X", "IT", "D4", "D3", "D2", "D1", "D0", "GB", "D", "ENB", "XP"]
BUS_Y0, BUS_PITCH, BUS_WIDTH = 9.0, 0.8, 0.36

# beside the array: triode stack and the two capacitors
STACK_X0, STACK_Y = 212.0, 26.0
STACK_PITCH = {"stack_a": 3.45, "stack_b": 3.91}
CAP_X, CAP_Y = 240.6, 1.0
DELAY_X, DELAY_Y = 238.6, 12.8

# below the array: the kick's limiter, two rows on one gate, with its switch, MS and MPXG beside
LIMIT_X, LIMIT_Y = 58.9, (-1.9, -2.5)
START_Y = 1.0
START_X = {"switch": 210.4, "start": 212.5, "release": 221.0}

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
DIVIDER_SWITCH = (168.8, DIVIDER_Y + 0.7)
LAST_TIE = DIVIDER_Y + 2.6
SWITCH_Y = MIRROR_Y + 2.0
RING = (-1.7, -3.75, 251.1, LAST_TIE + 1.7)
NWELL_BOX = (-0.8, -2.85, 250.2, NWELL_TOP)

# enable logic beside the mirror: NMOS under the top tie, PMOS in a well of their own, the
# reset of D below that, and IOSC's series switch and clamp beside the trim switches
# device, x, left, gate and right net
# Devices in series stand one STACK_STEP apart, so that each drain lies on the next source and
# the two share their diffusion.
STACK_STEP = 0.94
LOGIC_N = [("switch", 220.0, "VSS", "EN", "ENB"), ("switch", 222.2, "VSS", "D", "DB"),
           ("switch", 224.4, "VSS", "ENB", "RDY"), ("switch", 226.0, "VSS", "DB", "RDY"),
           # re-arm of X
           ("switch", 229.6, "VSS", "ENB", "xr3"), ("switch", 229.6 + STACK_STEP, "xr3", "ENB", "xr2"),
           ("switch", 229.6 + 2 * STACK_STEP, "xr2", "ENB", "xr1"), ("switch", 229.6 + 3 * STACK_STEP, "xr1", "ENB", "X"),
           ("switch", 240.4 - STACK_STEP, "VSS", "EN", "xs"), ("long_n", 240.4, "xs", "NG", "XB")]
LOGIC_P = [("logic_p", 220.0, "VDD", "EN", "ENB"), ("logic_p", 222.2, "VDD", "D", "DB"),
           ("logic_p", 224.4, "VDD", "ENB", "rdy_p"), ("logic_p", 226.0, "rdy_p", "DB", "RDY"),
           ("sense_p", 228.6, "VDD", "X", "XB"), ("pull_up", 232.0, "VDD", "EN", "PB")]
LOGIC_NMOS_Y, LOGIC_PMOS_Y, RESET_Y = TOP_TIE - 1.3, LOWER_TIE + 7.9, LOWER_TIE + 5.4
RESET_X, RESET_XB_X = 218.845, 220.03
LOGIC_WELL = (217.3, RESET_Y + 1.1, 250.0, LOGIC_PMOS_Y + 2.7)
LOGIC_TIE_Y = RESET_Y + 1.7
LOGIC_VDD_X = 249.3
CLAMP_X, OUTPUT_X = (225.0, 227.4), 229.8

# M3 tracks over the logic, and where each bus rises to its track
TRACKS = {net: LOGIC_PMOS_Y + 3.0 + 0.7 * k for k, net in enumerate(["EN", "ENB", "X", "XB", "D", "DB", "RDY", "NG"])}
RISERS = {"X": 218.0, "D": 218.5, "ENB": 219.0, "NG": MIRROR_WIRES["NG"]}
EN_RISER = 219.5


def snap(value):
    return round(value / 0.005) * 0.005


def bus_y(net):
    return BUS_Y0 + BUS_PITCH * BUSES.index(net)


def gate_x(device):
    """Via place on a short gate's pad, off centre to keep clear of the drain's drop."""
    return (device["gate"][0] + device["gate"][1]) / 2 - 0.05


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

def draw_devices(path, devices=None, prefix="ptk_core_"):
    """Each kit device once, as a cell named with the prefix; the core's own devices by default."""
    root = os.environ["KLAYOUT_PATH"]
    sys.path += [os.path.join(root, "python"), os.path.join(root, "python/pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    output = db.Layout()
    output.dbu = layout.dbu
    for name, (pcell, width, length) in (devices or DEVICES).items():
        params = {"w": width, "l": length}
        if pcell != "cmim":
            params["ng"] = "1"
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = output.create_cell(prefix + name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            target = output.layer(info.layer, info.datatype)
            for shape in variant.each_shape(index):
                if not shape.is_text():
                    cell.shapes(target).insert(shape)
    output.write(path)


# assembly, with gdstk

class Core:
    def __init__(self, devices_path, name="ptk_core"):
        import gdstk
        self.gdstk = gdstk
        source = gdstk.read_gds(devices_path)
        self.devices = {cell.name[len(name) + 1:]: cell for cell in source.cells}
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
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

    def land(self, x, y, via=True):
        """Via1 on a narrow source or drain strip."""
        self.rect(M1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)
        if via:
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

    def drop(self, net, x, *points, via=True, level=None):
        """M2 from the net's bus, or from the level of its track, to each point, with via1 there."""
        level = bus_y(net) if level is None else level
        self.square(V2, x, level, 0.19)
        self.vertical(net, x, min(level, *points), max(level, *points))
        if via:
            for point in points:
                self.via1(x, point)
        self.taps.setdefault((net, level), []).append(x)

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
        self.capacitors()
        self.start_up()
        self.upper_row()
        self.mirror()
        self.divider()
        self.trim_switches()
        self.logic()
        self.wells_and_ties()
        for (net, level), taps in self.taps.items():
            self.rect(M3, min(taps) - 0.2, level - BUS_WIDTH / 2, max(taps) + 0.2, level + BUS_WIDTH / 2)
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
        """Triode stack in one row and one orientation."""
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
        self.implant(devices)

    def capacitors(self):
        """Start-up hold and delay capacitors in the corner right of the array, bottom plates to the ring."""
        # the larger PCell draws its top plate 0.33 um inside the MIM, so its strap reaches further in
        for name, x, y, middle, reach, net in (("cap", CAP_X, CAP_Y, CAP_Y + 4.0, 0.1, "X"),
                                                ("delay_cap", DELAY_X, DELAY_Y, bus_y("D"), 0.5, "D")):
            self.top.add(self.gdstk.Reference(self.devices[name], (x, y)))
            self.rect(TM1, x - 4.6, middle - 2.0, x + reach, middle + 2.0)
            self.rect(M5, x - 4.2, middle - 1.0, x - 1.6, middle + 1.0)
            self.square(TV1, x - 3.4, middle, 0.42)
            self.stacked(x - 2.2, middle)
            self.drop(net, x - 2.2, middle, via=False)
            ground = (RING[2] - 0.3, middle)
            self.stacked(*ground)
            self.via1(*ground)

    def start_up(self):
        """Kick limiter in two rows under the array, its switch, MS and MPXG at the right end."""
        rows = [self.place("limiter", LIMIT_X, y) for y in LIMIT_Y]
        upper, lower = rows

        # Both gates are on VSS, so the rows share one poly, contacted below the lower row and tied
        # to the ring at both ends.
        self.rect(POLY, upper["gate"][0], lower["top"] + 0.15, upper["gate"][1], upper["bottom"] - 0.15)
        pad = self.gate(lower, up=False, clear=True)
        for x in (lower["gate"][0] + 0.1, lower["gate"][1] - 0.4):
            self.rect(M1, x, RING[1] + 0.45, x + 0.3, pad)
        self.rect(M1, upper["source"] - 0.08, lower["middle"], upper["source"] + 0.08, upper["middle"])
        self.implant(rows)

        # switch and MS above the well tie, each reached from its limiter row by M2
        switch = self.place("logic_p", START_X["switch"], START_Y)
        start = self.place("start", START_X["start"], START_Y)
        for net, row, device in (("ms_s", upper, switch), ("ms_l", lower, start)):
            self.rect(M1, row["drain"] - 0.08, row["middle"] - 0.13, device["source"] + 0.18, row["middle"] + 0.13)
            self.via1(device["source"], row["middle"])
            self.land(device["source"], device["middle"])
            self.vertical(net, device["source"], row["middle"], device["middle"])
        self.rect(M1, switch["drain"] - 0.08, -0.9, switch["drain"] + 0.08, switch["middle"])
        self.drop("ENB", switch["gate"][0] + 0.2, self.gate(switch, clear=True))
        self.drop("X", START_X["start"] + 4.5, self.gate(start, clear=True))
        self.land(start["drain"], start["middle"])
        self.drop("NG", start["drain"], start["middle"])
        self.implant([switch, start])

        # MPXG between the PB copies and X
        # Its gate pad runs left past the source, because drops on the gate and on the source
        # would stand 0.39 um apart.
        release = self.place("logic_p", START_X["release"], START_Y)
        pad = self.gate(release, clear=True)
        self.rect(M1, release["source"] - 0.95, pad - 0.13, release["gate"][1], pad + 0.13)
        self.drop("GB", release["source"] - 0.8, pad)
        for net in ("source", "drain"):
            self.land(release[net], release["middle"])
        self.drop("XP", release["source"], release["middle"])
        self.drop("X", release["drain"], release["middle"])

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
                self.rect(M1, device["drain"] - 0.08, device["strip"][0], device["drain"] + 0.08, pad)

        # the bottom diode's switch to VSS, off in standby
        switch = self.place("logic_n", *DIVIDER_SWITCH)
        self.rect(M1, devices[-1]["drain"] - 0.08, switch["strip"][0], switch["source"] + 0.08, switch["strip"][1])
        self.rect(M1, switch["drain"] - 0.08, switch["middle"], switch["drain"] + 0.08, LAST_TIE)
        self.enable = (switch["gate"][0], self.gate(switch, up=False, clear=True))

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
            self.vertical(f"TRIM{bit}", trim, hold["pad"], pad + 0.6)
            self.via1(trim, hold["pad"])
            self.via1(trim, pad)
            self.label(M2, trim, pad + 0.6, f"TRIM{bit}")

        # IOSC leaves IT through a series switch and is clamped in standby by two NMOS in series
        foot, clamp = [self.place("clamp", x, SWITCH_Y) for x in CLAMP_X]
        output = self.place("output", OUTPUT_X, SWITCH_Y)
        self.rect(M1, foot["source"] - 0.08, LOWER_TIE, foot["source"] + 0.08, foot["middle"])
        for left, right in ((foot, clamp), (clamp, output)):
            self.rect(M1, left["drain"] - 0.08, left["strip"][0], right["source"] + 0.08, left["strip"][1])
        self.rect(M1, output["drain"] - 0.08, bar, output["drain"] + 0.08, output["strip"][1])
        pad = self.gate(foot, clear=True)
        self.gate(clamp, clear=True)
        self.rect(M1, foot["gate"][0] + 0.1, pad - 0.13, clamp["gate"][1] - 0.1, pad + 0.13)
        self.drop("ENB", gate_x(clamp), pad, level=TRACKS["ENB"])
        self.drop("EN", gate_x(output), self.gate(output, clear=True), level=TRACKS["EN"])
        self.label(M1, (clamp["drain"] + output["source"]) / 2, clamp["middle"], "IOSC")
        self.rect(M1, output["drain"] - 0.08, bar - 0.15, self.holds[-1]["drain"], bar + 0.15)
        self.drop("IT", HOLD_X0 - 0.8, bar)

    def logic(self):
        """Enable logic: every gate and output drops to its track, sources run straight to a tie."""
        supply = {"VSS": TOP_TIE, "VDD": LOGIC_TIE_Y}
        straps, terminals = {}, []
        for row, y, up in ((LOGIC_N, LOGIC_NMOS_Y, False), (LOGIC_P, LOGIC_PMOS_Y, True)):
            devices = []
            for name, x, left, gate, right in row:
                device = self.place(name, x, y)
                devices.append(device)
                terminals.append((gate, gate_x(device), self.gate(device, up=up, clear=True)))
                for net, strip in ((left, device["source"]), (right, device["drain"])):
                    if net in supply:
                        self.rect(M1, strip - 0.08, device["middle"], strip + 0.08, supply[net])
                    elif net in TRACKS or net in BUSES:
                        self.land(strip, device["middle"], via=False)
                        terminals.append((net, strip, device["middle"]))
                    else:
                        straps.setdefault(net, []).append((strip, device["middle"]))
            if up:
                self.implant(devices)
        # A strap on shared diffusion would be one bare strip, below the M1 minimum area, so every
        # strap is at least a land wide.
        for (x0, y), (x1, _) in straps.values():
            self.rect(M1, x0 - 0.18, y - 0.13, x1 + 0.18, y + 0.13)

        # reset of D, four NMOS on shared diffusion in a row of their own
        # The gates share one pad, dropped to XB between the EN drops above. D sits under the
        # column of D's inverter gates, so it joins their drop.
        chain = [self.place("switch", RESET_X + STACK_STEP * k, RESET_Y) for k in range(4)]
        first, last = chain[0], chain[-1]
        self.rect(M1, first["source"] - 0.08, LOWER_TIE, first["source"] + 0.08, first["middle"])
        for device in chain[:-1]:
            self.land(device["drain"], device["middle"], via=False)
        pads = [self.gate(device, clear=True) for device in chain]
        self.rect(M1, first["gate"][0] + 0.1, pads[0] - 0.13, last["gate"][1] - 0.1, pads[0] + 0.13)
        self.drop("XB", RESET_XB_X, pads[0], level=TRACKS["XB"])
        self.land(last["drain"], last["middle"], via=False)
        terminals.append(("D", last["drain"], last["middle"]))

        # an NMOS and a PMOS terminal of one net in one column share a drop
        columns = []
        for net, x, y in terminals:
            shared = [column for column in columns if column[0] == net and abs(column[1][0] - x) < 0.1]
            if shared:
                shared[0][1].append(x)
                shared[0][2].append(y)
            else:
                columns.append((net, [x], [y]))
        for net, xs, points in columns:
            self.drop(net, sum(xs) / len(xs), *points, level=TRACKS.get(net))
        self.label(M2, max(self.taps[("RDY", TRACKS["RDY"])]), TRACKS["RDY"], "RDY")

        # buses up to their tracks, EN across to the divider's switch
        for net, x in RISERS.items():
            self.drop(net, x, TRACKS[net], via=False)
            self.square(V2, x, TRACKS[net], 0.19)
            self.taps[(net, TRACKS[net])].append(x)
        x, pad = self.enable
        self.rect(M1, x, pad - 0.13, EN_RISER + 0.18, pad + 0.13)
        self.drop("EN", EN_RISER, pad, level=TRACKS["EN"])
        self.label(M2, EN_RISER, TOP_TIE + 0.6, "EN")

        # the logic's own well and tie, VDD from the array's upper tie
        self.rect(NWELL, *LOGIC_WELL)
        self.tie(LOGIC_WELL[0] + 0.5, LOGIC_TIE_Y - 0.3, LOGIC_WELL[2] - 0.4, LOGIC_TIE_Y + 0.3, False)
        self.vertical("VDD", LOGIC_VDD_X, ARRAY_TIE, LOGIC_TIE_Y)
        self.via1(LOGIC_VDD_X, ARRAY_TIE)
        self.via1(LOGIC_VDD_X, LOGIC_TIE_Y)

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
           (M3, 0x9632c8), (M4, 0x32a0a0), (M5, 0x808080), (TM1, 0x404040)]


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
