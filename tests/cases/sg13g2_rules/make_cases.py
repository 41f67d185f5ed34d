import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))


def ptap(drawing, x, y):
    """A 1 um square p-tap with its lower left corner at (x, y)."""
    drawing.box(ACTIV, x, y, x + 1, y + 1)
    drawing.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    drawing.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def pair(drawing, layer, width, space, run, x=0, neighbour=0.2):
    """A line 4 um longer than run with a narrow line over its middle at the given space."""
    drawing.box(layer, x, 0, x + run + 4, width)
    drawing.box(layer, x + 2, width + space, x + 2 + run, width + space + neighbour)


# latch-up: the far edge of the N+ Activ lies reach um right of the p-tap
def latchup(reach):
    drawing = Drawing()
    ptap(drawing, 0, 0)
    drawing.box(ACTIV, 16, 0, 1 + reach, 1)
    return drawing


# an N+ Activ in an isolated p-well, with a substrate tap 15 um away outside
# the ring and, if asked, a tap of its own inside
def isolated(own_tap):
    drawing = Drawing()
    drawing.box(NBULAY, 0, 0, 30, 30)
    for box in ((0, 0, 30, 5), (0, 25, 30, 30), (0, 5, 5, 25), (25, 5, 30, 25)):
        drawing.box(NWELL, *box)
    drawing.box(ACTIV, 10, 10, 12, 12)
    ptap(drawing, -6, 10)
    if own_tap:
        ptap(drawing, 14, 10)
    return drawing


def spaced(layer, width, space, run, neighbour=0.2):
    drawing = Drawing()
    pair(drawing, layer, width, space, run, neighbour=neighbour)
    return drawing


def inductor():
    drawing = spaced(TOPMETAL2, 5.01, 4.99, 50.01, neighbour=2)
    drawing.box(IND, -1, -1, 55, 3)
    return drawing


# two M1.e violations, 0.205 and 0.215 um, drawn from left to right in
# either order
def two(larger_first):
    drawing = Drawing()
    spaces = [0.205, 0.215] if larger_first else [0.215, 0.205]
    for x, space in zip((0, 10), spaces):
        pair(drawing, METAL1, 0.31, space, 2, x=x)
    return drawing


# the M1.e pair of m1_width_0_31 arrayed twice, and the p-tap and N+ Activ of
# lu_20_01 in cells of their own
def hierarchy():
    drawing = Drawing()
    layout = drawing.layout
    cells = {name: layout.create_cell(name) for name in ("pair", "tap", "device")}
    for name, layer, boxes in (
        ("pair", METAL1, [(0, 0, 6, 0.31), (2, 0.525, 4, 0.725)]),
        ("tap", ACTIV, [(0, 0, 1, 1)]),
        ("tap", PSD, [(-0.2, -0.2, 1.2, 1.2)]),
        ("device", ACTIV, [(0, 0, 5.01, 1)]),
    ):
        for box in boxes:
            cells[name].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    step = db.DVector(10, 0)
    drawing.top.insert(db.DCellInstArray(cells["pair"].cell_index(), db.DTrans(), step, db.DVector(0, 0), 2, 1))
    drawing.top.insert(db.DCellInstArray(cells["tap"].cell_index(), db.DTrans(db.DVector(0, 20))))
    drawing.top.insert(db.DCellInstArray(cells["device"].cell_index(), db.DTrans(db.DVector(16, 20))))
    return drawing


# the N+ Activ of lu_20_01 between two p-taps, the second one 20.5 um right of
# it, drawn in either order and, if asked, mirrored so that the nearer tap is
# on the right
def two_taps(reach, near_first, mirrored=False):
    drawing = Drawing()
    places = [0, 1 + reach + 20.5]
    for x in places if near_first else places[::-1]:
        ptap(drawing, x, 0)
    drawing.box(ACTIV, 16, 0, 1 + reach, 1)
    if mirrored:
        drawing.top.transform(db.DTrans(db.DTrans.M90))
    return drawing


# two LU.b violations, 20.5 and 20.01 um, 100 um apart, the larger drawn
# first or last
def two_latchup(larger_first):
    drawing = Drawing()
    reaches = [20.5, 20.01] if larger_first else [20.01, 20.5]
    for y, reach in zip((0, 100), reaches):
        ptap(drawing, 0, y)
        drawing.box(ACTIV, 16, y, 1 + reach, y + 1)
    return drawing


# layouts that hold none of the layers measured
def sky130_only():
    drawing = Drawing()
    for layer, box in (
        ((64, 20), (0, 0, 5, 5)),
        ((65, 20), (1, 1, 4, 2)),
        ((65, 44), (1, 3, 4, 4)),
        ((66, 20), (2, 0.5, 2.15, 2.5)),
        ((67, 20), (1, 1, 4, 4)),
        ((68, 20), (0, 0, 0.5, 5)),
        ((69, 20), (0, 0, 5, 0.5)),
    ):
        drawing.box(layer, *box)
    return drawing


def labels_only():
    drawing = Drawing()
    drawing.top.shapes(drawing.layout.layer(*METAL1)).insert(db.DText("vdd", db.DTrans(db.DVector(1, 1))))
    return drawing


# a p-tap and an N+ Activ in NWell, so no N+ Activ over p-well
def taps_only():
    drawing = Drawing()
    ptap(drawing, 0, 0)
    drawing.box(NWELL, 5, 0, 10, 5)
    drawing.box(ACTIV, 6, 1, 9, 4)
    return drawing


def several_tops():
    drawing = spaced(METAL1, 0.31, 0.22, 2)
    drawing.layout.create_cell("other")
    return drawing


CASES = {
    "lu_19_99": lambda: latchup(19.99),
    "lu_20_01": lambda: latchup(20.01),
    "lu_isolated": lambda: isolated(False),
    "lu_isolated_tap": lambda: isolated(True),
    "m1_width_0_30": lambda: spaced(METAL1, 0.30, 0.215, 2),
    "m1_width_0_31": lambda: spaced(METAL1, 0.31, 0.215, 2),
    "m1_space_0_220": lambda: spaced(METAL1, 0.31, 0.220, 2),
    "m1_run_1_00": lambda: spaced(METAL1, 0.31, 0.215, 1.00),
    "m1_run_1_01": lambda: spaced(METAL1, 0.31, 0.215, 1.01),
    "m1_wide_0_595": lambda: spaced(METAL1, 10.01, 0.595, 12),
    "m1_wide_0_600": lambda: spaced(METAL1, 10.01, 0.600, 12),
    "m1_wide_width_10_00": lambda: spaced(METAL1, 10.00, 0.595, 12),
    "m1_wide_run_10_00": lambda: spaced(METAL1, 10.01, 0.595, 10.00),
    "m1_wide_run_10_01": lambda: spaced(METAL1, 10.01, 0.595, 10.01),
    "m2_width_0_39": lambda: spaced(METAL2, 0.39, 0.235, 2),
    "m2_width_0_395": lambda: spaced(METAL2, 0.395, 0.235, 2),
    "m2_space_0_240": lambda: spaced(METAL2, 0.395, 0.240, 2),
    "m2_run_1_00": lambda: spaced(METAL2, 0.395, 0.235, 1.00),
    "m2_run_1_01": lambda: spaced(METAL2, 0.395, 0.235, 1.01),
    "m2_wide_0_595": lambda: spaced(METAL2, 10.01, 0.595, 12),
    "m2_wide_0_600": lambda: spaced(METAL2, 10.01, 0.600, 12),
    "m2_wide_width_10_00": lambda: spaced(METAL2, 10.00, 0.595, 12),
    "m2_wide_run_10_00": lambda: spaced(METAL2, 10.01, 0.595, 10.00),
    "m2_wide_run_10_01": lambda: spaced(METAL2, 10.01, 0.595, 10.01),
    "m3_width_0_395": lambda: spaced(METAL3, 0.395, 0.235, 2),
    "m4_space_0_240": lambda: spaced(METAL4, 0.395, 0.240, 2),
    "m4_width_0_395": lambda: spaced(METAL4, 0.395, 0.235, 2),
    "m5_wide_0_595": lambda: spaced(METAL5, 10.01, 0.595, 12),
    "m5_width_0_39": lambda: spaced(METAL5, 0.39, 0.235, 2),
    "tm2_space_4_99": lambda: spaced(TOPMETAL2, 5.01, 4.99, 50.01, neighbour=2),
    "tm2_space_5_00": lambda: spaced(TOPMETAL2, 5.01, 5.00, 50.01, neighbour=2),
    "tm2_width_5_00": lambda: spaced(TOPMETAL2, 5.00, 4.99, 50.01, neighbour=2),
    "tm2_run_50_00": lambda: spaced(TOPMETAL2, 5.01, 4.99, 50.00, neighbour=2),
    "tm2_inductor": inductor,
    "two_larger_first": lambda: two(True),
    "two_smaller_first": lambda: two(False),
    "hierarchy": hierarchy,
    "lu_two_taps_near_first": lambda: two_taps(20.01, True),
    "lu_two_taps_far_first": lambda: two_taps(20.01, False),
    "lu_two_taps_mirrored_near_first": lambda: two_taps(20.01, True, mirrored=True),
    "lu_two_taps_mirrored_far_first": lambda: two_taps(20.01, False, mirrored=True),
    "lu_two_taps_clean": lambda: two_taps(19.99, True),
    "lu_two_taps_clean_mirrored": lambda: two_taps(19.99, True, mirrored=True),
    "lu_two_larger_first": lambda: two_latchup(True),
    "lu_two_smaller_first": lambda: two_latchup(False),
    "several_tops": several_tops,
    "empty_top": Drawing,
    "sky130_only": sky130_only,
    "labels_only": labels_only,
    "taps_only": taps_only,
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        make().write(folder / f"{name}.gds")
    db.Layout().write(str(folder / "no_top.gds"))
    (folder / "garbled.gds").write_text("this is a text file, not a layout\n")
    whole = (folder / "m1_width_0_31.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 make_cases.py FOLDER")
    write(sys.argv[1])
