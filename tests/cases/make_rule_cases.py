"""Writes the GDS files that tests/test_rules.py reads: python3 tests/cases/make_rule_cases.py FOLDER"""

import sys
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of the kit's layer table, typed here so that a swapped layer in
# layout/rules.py shows up
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


class Metal:
    def __init__(self, name, width, space, narrow, close, far, run):
        self.name = name
        self.width = width        # bound of a wide line
        self.space = space        # space needed beside it
        self.narrow = narrow      # a legal narrow line
        self.close = close        # legal space, under the wide-line space
        self.far = far            # just over the wide-line space
        self.run = run            # bound of the parallel run
        self.wide = round(4 / 3 * width, 2)  # wide, and under twice the bound
        self.margin = 10.0 if run > 10 else 2.0


# answers, also read by tests/test_rules.py
METALS = [Metal("Metal1", 0.3, 0.22, 0.16, 0.20, 0.24, 1.0)]
METALS += [Metal(f"Metal{n}", 0.39, 0.24, 0.20, 0.22, 0.26, 1.0) for n in range(2, 6)]
METALS.append(Metal("TopMetal2", 5.0, 5.0, 2.0, 4.5, 5.5, 50.0))
BIG_WIDTH, BIG_CLOSE, BIG_FAR, BIG_RUN = 12.0, 0.5, 0.7, 15.0


def line_pair(layer, width, gap, run, neighbour, margin):
    """A line along x and a neighbour above it, whose run is centred on the line."""
    length = run + 2 * margin
    return [(layer, (0, 0, length, width)),
            (layer, (margin, width + gap, margin + run, width + gap + neighbour))]


def metal_cases(metal):
    name = metal.name
    short, long = metal.run - 0.1, metal.run + 0.1

    def pair(width, gap, run, margin=metal.margin):
        return line_pair(name, width, gap, run, metal.narrow, margin)

    cases = {
        "wide_close": pair(metal.wide, metal.close, 1.5 * metal.run),
        "wide_at_space": pair(metal.wide, metal.space, 1.5 * metal.run),
        "wide_far": pair(metal.wide, metal.far, 1.5 * metal.run),
        "narrow_under": pair(metal.width - 0.01, metal.close, 1.5 * metal.run),
        "narrow_at": pair(metal.width, metal.close, 1.5 * metal.run),
        "run_under": pair(metal.wide, metal.close, short),
        "run_over": pair(metal.wide, metal.close, long),
    }
    if name == "Metal1":
        # wide for Metal1 but narrow for Metal2 to 5
        cases["between_widths"] = pair(0.35, metal.close, 1.5)
    elif name != "TopMetal2":
        # too close for Metal2 to 5 but legal on Metal1
        cases["between_spaces"] = pair(metal.wide, 0.23, 1.5)
    if name != "TopMetal2":
        cases["big_close"] = pair(BIG_WIDTH, BIG_CLOSE, BIG_RUN, 2.0)
        cases["big_far"] = pair(BIG_WIDTH, BIG_FAR, BIG_RUN, 2.0)
        cases["big_narrow"] = pair(9.9, BIG_CLOSE, BIG_RUN, 2.0)
        cases["big_run_under"] = pair(BIG_WIDTH, BIG_CLOSE, 9.9, 2.0)
        cases["big_run_over"] = pair(BIG_WIDTH, BIG_CLOSE, 10.1, 2.0)
    return {f"{name}_{kind}": boxes for kind, boxes in cases.items()}


def metal1_shapes():
    cases = {}

    # both lines wide, which is one fault and not two
    cases["Metal1_two_wide"] = line_pair("Metal1", 0.4, 0.2, 1.5, 0.4, 2.0)

    # a U whose arms are wide and 0.2 apart
    cases["Metal1_notch"] = [("Metal1", (0, 0, 1.0, 0.4)), ("Metal1", (0, 0.4, 0.4, 2.5)),
                             ("Metal1", (0.6, 0.4, 1.0, 2.5))]

    # a wide head on a narrow line, with a neighbour below the whole line
    for kind, head in (("short", 0.8), ("long", 1.2)):
        cases[f"Metal1_head_{kind}"] = [("Metal1", (0, 0, head, 0.4)),
                                        ("Metal1", (head, 0, 4.0, 0.16)),
                                        ("Metal1", (0, -0.36, 4.0, -0.2))]

    # the Metal1 fault drawn on TopMetal1, which has no wide-line rule
    cases["TopMetal1_wide_close"] = line_pair("TopMetal1", 7.0, 4.5, 75.0, 2.0, 10.0)
    return cases


def tie(x, y, size=1.0):
    box = (x, y, x + size, y + size)
    return [("Activ", box), ("pSD", box)]


def nplus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1))]


def tie_cases():
    cases = {}
    for distance in (19, 21):
        # farthest N+ edge at x = 0, tie to the right
        cases[f"tie_{distance}"] = nplus(0, 0, 1, 1) + tie(distance, 0)

        # along a 3-4-5 diagonal from the farthest N+ corner, at the origin
        scale = distance / 5
        cases[f"tie_diagonal_{distance}"] = nplus(0, 0, 1, 1) + tie(3 * scale, 4 * scale)

        # a strip between two ties, farthest at its middle
        length = 2 * distance - 1
        cases[f"tie_strip_{distance}"] = (tie(-1.5, 0) + nplus(0, 0, length, 1)
                                          + tie(length + 0.5, 0))

    # P+ inside NWell is a PMOS, not a tie
    cases["tie_pmos_near"] = (nplus(0, 0, 1, 1) + tie(5, 0) + [("NWell", (4, -1, 7, 2))]
                              + tie(21, 0))

    # N+ inside NWell, under nSD block or under PWell block is not in the substrate
    cases["tie_nwell_exempt"] = nplus(0, 0, 1, 1) + [("NWell", (-1, -1, 2, 2))] + tie(30, 0)
    cases["tie_nsd_block"] = nplus(0, 0, 1, 1) + [("nSD.block", (-1, -1, 2, 2))] + tie(30, 0)
    cases["tie_pwell_block"] = nplus(0, 0, 1, 1) + [("PWell.block", (-1, -1, 2, 2))] + tie(30, 0)

    cases["tie_none"] = nplus(0, 0, 1, 1)
    return cases


def write(path, boxes, tops=("case",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for top in tops:
        cell = layout.create_cell(top)
        for layer, (x0, y0, x1, y1) in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
    options = db.SaveLayoutOptions()
    options.gds2_libname = "make_rule_cases"
    layout.write(str(path), options)


def main(folder):
    folder = Path(folder)
    cases = {}
    for metal in METALS:
        cases.update(metal_cases(metal))
    cases.update(metal1_shapes())
    cases.update(tie_cases())
    for name, boxes in cases.items():
        write(folder / f"{name}.gds", boxes)

    # broken inputs
    write(folder / "two_tops.gds", tie(0, 0), tops=("first", "second"))
    whole = (folder / "Metal1_wide_close.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    (folder / "text.gds").write_text("not a GDS stream, written by tests/cases/make_rule_cases.py\n")
    return cases


if __name__ == "__main__":
    main(*sys.argv[1:])
