"""Layout of ptk_osc: the current-starved ring, its reference diodes and the buffer."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ptk_core  # noqa: E402
from ptk_core import CONT, M1, M3, M4, M5, NWELL, POLY, PSD, TM1, TV1, V2, V3, V4, Core, snap  # noqa: E402

# timing capacitor side, resized with the schematic from the extracted ring node
CAP_SIDE = "8.665u"

# kit devices, each drawn once by its PCell
DEVICES = {
    "unit_n": ("nmos", "2u", "10u"),
    "unit_p": ("pmos", "2u", "10u"),
    "switch_n": ("nmos", "1u", "1u"),
    "switch_p": ("pmos", "1u", "0.5u"),
    "cap": ("cmim", CAP_SIDE, CAP_SIDE),
    "hold": ("pmos", "0.15u", "1u"),
    "sense": ("nmos", "0.15u", "30u"),
    "restore_p": ("pmos", "0.3u", "2u"),
    "restore_n": ("nmos", "0.3u", "4u"),
    "gate_p": ("pmos", "0.3u", "0.5u"),
    "gate_n": ("nmos", "0.3u", "0.5u"),
    "drive_p": ("pmos", "0.6u", "0.5u"),
    "drive_n": ("nmos", "0.3u", "0.5u"),
}
PREFIX = "ptk_osc_"


def draw_devices(path):
    ptk_core.draw_devices(path, DEVICES, PREFIX)


# outline, the guard ring's implant edge at the origin
WIDTH, HEIGHT = 179.0, 19.6
RING = (0.1, 0.7)

# unit arrays on a column grid, NMOS rows at the bottom and PMOS rows in the well above the switches
X0, PITCH = 1.5, 11.0
ROW_A, ROW_B, ROW_N, ROW_P, ROW_P1, ROW_P2 = 1.3, 4.1, 7.0, 10.0, 11.9, 14.7
WELL = (1.1, 9.5, WIDTH - 1.1, 18.4)
WELL_TIE = 17.8

# M2 track of each net inside a column, below the switches and above them
N_TRACK = {"VSS": 0.9, "IOSC": 1.4, "VBP": 1.9, "nd": 3.15}
P_TRACK = {"VBP": 9.4, "VDD": 9.9, "pu": 3.65}

# stage column: switches, input contact, output drop and the capacitor's top plate stack
SWITCH_X = 3.0
IN_X, OUT_X = 4.05, 4.53
IN_Y, OUT_Y, ND_Y, PU_Y = 9.0, 7.5, 7.5, 10.5

# The capacitors sit at the column pitch, so the side can grow to about 9.4 um (TopMetal1 spacing).
SIDE = float(CAP_SIDE[:-1])
CAP_X, CAP_Y = (PITCH - SIDE) / 2, 2.6
ISLAND_Y, VIA_TV1_X, GROUND_X = CAP_Y + SIDE + 1.33, 5.9, 7.0

# M3: straps, the VBP bus, the ring's tracks and RDY
VSS_STRAP, VDD_STRAP = (1.5, 2.7), (16.8, 18.0)
VBP_BUS, RDY_TRACK = 4.8, 12.1
RING_TRACKS = (7.55, 8.5, 9.45)
TOP_PAD, BOTTOM_PAD = HEIGHT - 0.65, 0.55

# Rows, left to right from their first column. A stack is (left net, right net, units), joined drain
# to source by Metal1, and STARVING is one unit for each stage and the buffer.
STARVING = "starving"
NMOS_ROWS = [(ROW_A, 1, ["dummy", ("VSS", "VBP", 4), ("VSS", "IOSC", 3), ("VBP", "VSS", 4), "dummy"]),
             (ROW_B, 0, ["dummy", ("VSS", "IOSC", 3), STARVING, ("VSS", "IOSC", 3), "dummy"])]
PMOS_ROWS = [(ROW_P1, 0, ["dummy", ("VDD", "VBP", 3), STARVING, ("VBP", "VDD", 3), "dummy"]),
             (ROW_P2, 6, ["dummy", ("VDD", "VBP", 3), "dummy"])]

# Stages folded into the starving columns, so every ring node spans one or two columns; the buffer
# sits beside the last stage. Track of each node on RING_TRACKS.
FIRST_STARVING = 4
ORDER = [4, 3, 5, 2, 6, 1, 7, "buffer"]
NODE_TRACK = {"n3": 0, "n5": 0, "OSC": 0, "n4": 1, "n1": 1, "n2": 2, "n6": 2}
VBP_RISER = 2

# buffer: the long input NMOS runs right from the buffer column, raised off the IOSC gate poly of
# the row below, and the back end beyond it; the hold beside the last stage
BACK_X = X0 + 14 * PITCH + 3.0
SENSE_Y = ROW_N + 0.5
HOLD_X = X0 + 10 * PITCH + 7.0
FIRST_Y, SECOND_Y, BUFFER_RAIL = 8.3, 9.1, 10.95
IOSC_X, RDY_X = X0 + 14 * PITCH + N_TRACK["IOSC"], X0 + 15 * PITCH + 3.0


def column_x(column):
    return X0 + PITCH * column


def node(stage):
    return "OSC" if stage == 7 else f"n{stage}"


class Osc(Core):
    def __init__(self, devices_path):
        super().__init__(devices_path, "ptk_osc")
        self.points = {}
        self.bus = []

    def tap(self, net, x, y, via=True):
        """A point of a net's vertical M2 at x, with via1 there or, with via=False, via2.

        A stage's own node is named like nd:4, so each stage's wire stays apart in the M2 check.
        """
        self.points.setdefault((net, x), []).append((y, via))

    def to_bus(self, x):
        self.tap("VBP", x, VBP_BUS, via=False)
        self.bus.append(x)

    def tracks(self):
        for (net, x), points in self.points.items():
            heights = [y for y, _ in points]
            self.vertical(net.split(":")[0], x, min(heights), max(heights))
            for y, via in points:
                if via:
                    self.via1(x, y)
                else:
                    self.square(V2, x, y, 0.19)

    def build(self):
        self.arrays()
        self.stages()
        self.buffer()
        self.capacitors()
        self.supplies()
        self.tracks()
        self.check()

    # unit arrays

    def arrays(self):
        lines = []
        for rows, rail, gate_net, prefix in ((NMOS_ROWS, "VSS", "IOSC", "nd"), (PMOS_ROWS, "VDD", "VBP", "pu")):
            offsets = N_TRACK if rows is NMOS_ROWS else P_TRACK
            for y, first, plan in rows:
                column, line = first, []
                for item in plan:
                    if item == "dummy":
                        self.unit(rows, column, y, rail, rail, rail)
                        column += 1
                    elif item == STARVING:
                        for stage in ORDER:
                            line.append(self.unit(rows, column, y, gate_net, rail, f"{prefix}:{stage}"))
                            column += 1
                    else:
                        left, right, count = item
                        for k in range(count):
                            drain = right if k == count - 1 else None
                            line.append(self.unit(rows, column, y, gate_net, left if k == 0 else None, drain))
                            if drain is None:
                                x = column_x(column)
                                self.rect(M1, x + 10.45, y, x + 11.23, y + 2.0)
                            column += 1

                # Gates joined along the row by their poly tabs: a Metal1 line would pass too close
                # to the source and drain strips.
                pad = line[0][2]
                for left, right in zip(line, line[1:]):
                    self.rect(POLY, left[1] + 0.25, y + 2.1, right[0] - 0.25, pad + 0.15)
                lines.append((gate_net, pad, {column_x(unit[3]) + offsets[gate_net] for unit in line}))

        # every track of a gate net takes the gate line of each row it meets, and a riser joins the
        # PMOS gates to the VBP bus
        riser = column_x(VBP_RISER) + P_TRACK["VBP"]
        self.tap("VBP", riser, ROW_P1 + 2.22)
        self.to_bus(riser)
        for net, pad, tracks in lines:
            for track in tracks:
                if (net, track) in self.points:
                    self.tap(net, track, pad)
        self.rect(PSD, X0 - 0.3, ROW_P - 0.3, column_x(15) + 10.98, ROW_P1 + 2.3)
        self.rect(PSD, column_x(6) - 0.3, ROW_P1 + 2.3, column_x(10) + 10.98, ROW_P2 + 2.3)

    def unit(self, rows, column, y, gate, source, drain):
        """One 2/10 unit, nets None joined to a neighbour by Metal1; returns its gate pad and column."""
        x = column_x(column)
        offsets = N_TRACK if rows is NMOS_ROWS else P_TRACK
        device = self.place("unit_n" if rows is NMOS_ROWS else "unit_p", x, y)
        pad = self.gate(device)
        for net, height, left in ((source, y + 0.36, True), (drain, y + 1.64, False)):
            if net is None:
                continue
            track = x + offsets[net.split(":")[0]]
            if left:
                self.rect(M1, device["source"] - 0.08, height - 0.11, track + 0.16, height + 0.11)
            else:
                self.rect(M1, track - 0.16, height - 0.11, device["drain"] + 0.08, height + 0.11)
            self.tap(net, track, height)
            if net == "VBP" and rows is NMOS_ROWS:
                self.to_bus(track)
        if gate in ("VSS", "VDD"):
            self.tap(gate, x + offsets[gate], pad)
        return (device["gate"][0] + 0.25, device["gate"][1] - 0.25, pad, column)

    # ring stages

    def stages(self):
        self.ring = {}
        for position, stage in enumerate(ORDER):
            x = column_x(FIRST_STARVING + position)
            previous = node(7 if stage in (1, "buffer") else stage - 1)
            if stage == "buffer":
                lower = self.place("sense", x + SWITCH_X, SENSE_Y)
                self.land(x + N_TRACK["nd"], SENSE_Y + 0.15, via=False)
                self.tap("nd:buffer", x + N_TRACK["nd"], SENSE_Y + 0.15)
                link = SENSE_Y + 0.405
            else:
                lower = self.place("switch_n", x + SWITCH_X, ROW_N)
                self.land(x + N_TRACK["nd"], ND_Y, via=False)
                self.tap(f"nd:{stage}", x + N_TRACK["nd"], ND_Y)
                link = ROW_N + 1.18
            upper = self.place("switch_p", x + SWITCH_X + 0.5, ROW_P)
            self.land(x + P_TRACK["pu"], PU_Y, via=False)
            self.tap(f"pu:{stage}", x + P_TRACK["pu"], PU_Y)

            # one poly from the NMOS gate up to the PMOS gate, contacted between the rows
            self.rect(POLY, upper["gate"][0], link, upper["gate"][1], ROW_P - 0.18)
            self.square(CONT, x + IN_X, IN_Y, 0.16)
            self.rect(M1, x + IN_X - 0.13, IN_Y - 0.18, x + IN_X + 0.13, IN_Y + 0.18)
            self.ring_tap(previous, x + IN_X, IN_Y)
            if stage == "buffer":
                self.sense = lower
                continue

            # drains joined, output to its track and up to the capacitor
            self.rect(M1, x + OUT_X - 0.08, ROW_N + 1.0, x + OUT_X + 0.08, ROW_P)
            self.land(x + OUT_X, OUT_Y, via=False)
            self.ring_tap(node(stage), x + OUT_X, OUT_Y)
            self.tap(node(stage), x + OUT_X, ISLAND_Y, via=False)

    def ring_tap(self, net, x, y):
        self.tap(net, x, y)
        self.tap(net, x, RING_TRACKS[NODE_TRACK[net]], via=False)
        self.ring.setdefault(net, []).append(x)

    # buffer

    def buffer(self):
        x = column_x(FIRST_STARVING + ORDER.index("buffer"))

        # first node: the input pair's drains and the restoring gates
        sense_drain = self.sense["drain"]
        self.rect(M1, x + OUT_X - 0.08, FIRST_Y - 0.13, x + OUT_X + 0.08, ROW_P + 0.5)
        self.rect(M1, x + OUT_X - 0.08, FIRST_Y - 0.13, BACK_X + 2.97, FIRST_Y + 0.13)
        self.rect(M1, sense_drain - 0.08, SENSE_Y + 0.15, sense_drain + 0.08, FIRST_Y)

        # NAND with RDY, then the driver, each NMOS under its PMOS on one poly
        b = BACK_X
        lower = [self.place(name, b + dx, ROW_N) for name, dx in (("gate_n", 0.0), ("restore_n", 1.5), ("drive_n", 6.6))]
        upper = [self.place(name, b + dx, ROW_P) for name, dx in (("gate_p", 0.0), ("restore_p", 1.5), ("drive_p", 6.6))]
        for top, bottom, y, net in zip(upper, lower, (SECOND_Y, FIRST_Y, SECOND_Y), ("RDY", "first", "second")):
            self.rect(POLY, top["gate"][0], bottom["top"] + 0.18, top["gate"][1], ROW_P - 0.18)
            centre = top["gate"][0] + 0.25 if net != "first" else (top["gate"][0] + top["gate"][1]) / 2
            self.square(CONT, centre, y, 0.16)
            self.rect(M1, centre - 0.13, y - 0.18, centre + 0.13, y + 0.18)
            if net == "RDY":
                self.tap("RDY", centre, y)
                self.tap("RDY", centre, RDY_TRACK, via=False)
        gate_n, restore_n, drive_n = lower
        gate_p, restore_p, drive_p = upper

        # series NMOS node, second node, output
        self.rect(M1, gate_n["drain"] - 0.08, ROW_N, restore_n["source"] + 0.08, ROW_N + 0.3)
        self.rect(M1, gate_p["drain"] - 0.08, ROW_P, restore_p["source"] + 0.08, ROW_P + 0.3)
        self.rect(M1, restore_p["source"] - 0.08, SECOND_Y - 0.13, restore_p["source"] + 0.08, ROW_P + 0.3)
        self.rect(M1, restore_p["source"] - 0.08, SECOND_Y - 0.13, drive_p["gate"][0] + 0.38, SECOND_Y + 0.13)
        self.rect(M1, restore_n["drain"] - 0.08, ROW_N + 0.15, restore_n["drain"] + 0.08, SECOND_Y)
        self.rect(M1, drive_n["drain"] - 0.08, ROW_N + 0.15, drive_n["drain"] + 0.08, ROW_P + 0.3)
        self.land(drive_n["drain"], ROW_N + 0.15, via=False)
        self.tap("OUT", drive_n["drain"], ROW_N + 0.15)
        self.tap("OUT", drive_n["drain"], BOTTOM_PAD, via=False)
        self.square(M3, drive_n["drain"], BOTTOM_PAD, 0.8)
        self.label(M3, drive_n["drain"], BOTTOM_PAD, "OUT")

        # supplies: NMOS sources down to the VSS strap, PMOS sources on a rail of their own
        for device in (gate_n, drive_n):
            self.land(device["source"], ROW_N + 0.15, via=False)
            self.tap("VSS", device["source"], ROW_N + 0.15)
        self.rect(M1, gate_p["source"] - 0.08, BUFFER_RAIL - 0.13, drive_p["source"] + 0.08, BUFFER_RAIL + 0.13)
        for strip in (gate_p["source"], restore_p["drain"], drive_p["source"]):
            self.rect(M1, strip - 0.08, ROW_P + 0.15, strip + 0.08, BUFFER_RAIL)
        self.tap("VDD", b + 5.0, BUFFER_RAIL)

        # hold on OSC, gate on RDY
        hold = self.place("hold", HOLD_X, ROW_P)
        pad = self.gate(hold, clear=True)
        centre = (hold["gate"][0] + hold["gate"][1]) / 2
        self.tap("RDY", centre, pad)
        self.tap("RDY", centre, RDY_TRACK, via=False)
        self.land(hold["source"], hold["middle"], via=False)
        self.tap("VDD", hold["source"], hold["middle"])
        self.land(hold["drain"], hold["middle"], via=False)
        self.ring_tap("OSC", hold["drain"], hold["middle"])

        # RDY and IOSC up to their pads
        self.rect(M3, centre - 0.2, RDY_TRACK - 0.13, RDY_X + 0.2, RDY_TRACK + 0.13)
        self.tap("RDY", RDY_X, RDY_TRACK, via=False)
        for net, x in (("RDY", RDY_X), ("IOSC", IOSC_X)):
            self.tap(net, x, TOP_PAD, via=False)
            self.square(M3, x, TOP_PAD, 0.8)
            self.label(M3, x, TOP_PAD, net)

    # timing capacitors over the arrays, bottom plates on the VSS strap

    def capacitors(self):
        for position in range(7):
            x = column_x(FIRST_STARVING + position)
            self.top.add(self.gdstk.Reference(self.devices["cap"], (snap(x + CAP_X), CAP_Y)))
            self.rect(TM1, x + VIA_TV1_X - 1.0, CAP_Y + SIDE - 0.9, x + VIA_TV1_X + 1.0, ISLAND_Y + 1.05)
            self.rect(M5, x + OUT_X - 0.45, ISLAND_Y - 0.4, x + VIA_TV1_X + 0.6, ISLAND_Y + 0.4)
            self.square(TV1, x + VIA_TV1_X, ISLAND_Y, 0.42)
            self.stacked(x + OUT_X, ISLAND_Y)
            ground = (x + GROUND_X, VSS_STRAP[1] - 0.3)
            self.square(V3, *ground, 0.19)
            self.square(V4, *ground, 0.19)
            self.square(M4, *ground, 0.42)

    # wells, ties, straps and the M3 wires

    def supplies(self):
        self.rect(NWELL, *WELL)
        self.tie(1.4, WELL_TIE - 0.3, WIDTH - 1.4, WELL_TIE + 0.3, False)
        outer, inner = RING
        self.tie(outer, outer, WIDTH - outer, inner, True)
        self.tie(outer, HEIGHT - inner, WIDTH - outer, HEIGHT - outer, True)
        self.tie(outer, inner, inner, HEIGHT - inner, True)
        self.tie(WIDTH - inner, inner, WIDTH - outer, HEIGHT - inner, True)
        self.rect(M1, outer + 0.15, outer + 0.15, inner - 0.15, HEIGHT - outer - 0.15)
        self.rect(M1, WIDTH - inner + 0.15, outer + 0.15, WIDTH - outer - 0.15, HEIGHT - outer - 0.15)

        for (net, x) in list(self.points):
            if net == "VSS":
                self.tap(net, x, sum(RING) / 2)
                self.tap(net, x, sum(VSS_STRAP) / 2, via=False)
            elif net == "VDD":
                self.tap(net, x, WELL_TIE)
                self.tap(net, x, sum(VDD_STRAP) / 2, via=False)
        for net, strap in (("VSS", VSS_STRAP), ("VDD", VDD_STRAP)):
            self.rect(M3, 0, strap[0], WIDTH, strap[1])
            self.label(M3, 2.0, sum(strap) / 2, net)

        self.rect(M3, min(self.bus) - 0.2, VBP_BUS - 0.18, max(self.bus) + 0.2, VBP_BUS + 0.18)
        # n3 spans one column where the other nodes span two, so its track runs on by a column and
        # every node carries about the same M3
        self.ring["n3"].append(min(self.ring["n3"]) - PITCH)
        for net, taps in self.ring.items():
            y = RING_TRACKS[NODE_TRACK[net]]
            self.rect(M3, min(taps) - 0.2, y - 0.13, max(taps) + 0.2, y + 0.13)


def assemble(devices_path, path):
    osc = Osc(devices_path)
    osc.build()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    osc.library.write_gds(path)


if __name__ == "__main__":
    step, *paths = sys.argv[1:]
    {"devices": draw_devices, "assemble": assemble}[step](*paths)
