import sys

import klayout.db as db

from common import (BUILD, COLUMN_GAP, GROUP_GAP, MIM_GAP, STRAP_PITCH, RowDrawing, check_sizes, flatten, plan_rows, read_spice,
                    snap, write_row_devices)

# DEVICE SIZES
# w and l in um and m as in the netlists; the last column is the fingers of
# one unit for a transistor, or the units on each side of a MIM.
SIZES = {
    "xs1/xmin1": ("nfet_01v8_lvt", 10, 2, 1, 2),
    "xs1/xmin2": ("nfet_01v8_lvt", 10, 2, 1, 2),
    "xs1/xmtail": ("nfet_01v8", 2, 4, 4, 1),
    "xs1/xmfs1": ("pfet_01v8", 4, 2, 6, 1),
    "xs1/xmfs2": ("pfet_01v8", 4, 2, 6, 1),
    "xs1/xmcout": ("pfet_01v8", 4, 1, 6, 1),
    "xs1/xmcmir": ("pfet_01v8", 4, 1, 6, 1),
    "xs1/xmncm": ("nfet_01v8", 2, 1, 6, 1),
    "xs1/xmnco": ("nfet_01v8", 2, 1, 6, 1),
    "xs1/xmnbm": ("nfet_01v8", 2, 4, 6, 1),
    "xs1/xmnbo": ("nfet_01v8", 2, 4, 6, 1),
    "xs2/xmi": ("nfet_01v8", 4, 0.5, 3, 1),
    "xs2/xmpd": ("pfet_01v8", 8, 1, 1, 2),
    "xs2/xmpo": ("pfet_01v8", 8, 1, 1, 2),
    "xs2/xmff1": ("nfet_01v8", 2, 4, 2, 1),
    "xs2/xmff1c": ("nfet_01v8", 2, 1, 2, 1),
    "xs2/xinvn": ("nfet_01v8", 0.42, 0.15, 1, 1),
    "xs2/xinvp": ("pfet_01v8", 1, 0.15, 1, 1),
    "xs2/xmbs": ("nfet_01v8", 0.5, 4, 1, 1),
    "xs2/xmbslp": ("nfet_01v8", 0.5, 4, 7, 1),
    "xs2/xswbs": ("nfet_01v8", 1, 0.15, 1, 1),
    "xs2/xmbr": ("pfet_01v8", 10, 0.5, 1, 2),
    **{f"xs2/xmr{n}": ("nfet_01v8_lvt", 0.42, 10, 1, 1) for n in range(1, 5)},
    "xs2/xswgb": ("nfet_01v8_lvt", 0.42, 0.5, 1, 1),
    "xs2/xcb": ("cap_mim_m3_1", 15, 15, 1, 1),  # bottom plate on vout
    "xs2/xmpb": ("pfet_01v8", 6.5, 0.5, 1, 2),
    "xs2/xmnd": ("nfet_01v8", 0.42, 0.3, 1, 1),
    "xs2/xmboost": ("nfet_01v8", 0.42, 0.3, 2, 1),
    "xs2/xmboostf": ("nfet_01v8", 0.42, 0.3, 14, 1),
    "xs2/xswboost": ("nfet_01v8", 4, 0.15, 1, 1),
    "xs2/xmus": ("pfet_01v8", 0.5, 2, 1, 1),
    "xs2/xmuslp": ("pfet_01v8", 0.5, 2, 7, 1),
    "xs2/xswus": ("pfet_01v8", 1, 0.15, 1, 1),
    "xs2/xmur": ("nfet_01v8", 4, 0.5, 1, 1),
    **{f"xs2/xmq{n}": ("nfet_01v8_lvt", 0.42, 10, 1, 1) for n in range(1, 7)},
    "xs2/xswgu": ("nfet_01v8_lvt", 0.42, 0.5, 1, 1),
    "xs2/xcu": ("cap_mim_m3_1", 15, 15, 1, 1),  # bottom plate on vout
    "xs2/xmnu": ("nfet_01v8", 0.75, 0.5, 1, 1),
    "xs2/xmpud": ("pfet_01v8", 2, 0.5, 1, 1),
    "xs2/xmpu": ("pfet_01v8", 2, 0.5, 1, 1),
    "xs2/xmpuf": ("pfet_01v8", 2, 0.5, 15, 1),
    "xs2/xswpu": ("pfet_01v8", 8, 0.15, 1, 1),
    "xcm1a": ("cap_mim_m3_1", 30, 30, 1, 1),  # bottom plate on vout
    "xcm1b": ("cap_mim_m3_1", 42, 42, 1, 2),  # bottom plate on vout
    "xcm2": ("cap_mim_m3_1", 36, 36, 1, 2),  # bottom plate on pg, which takes its substrate load better than fb2
    "xcmp": ("cap_mim_m3_1", 32, 32, 1, 2),  # bottom plate on vout
    "xrzp": ("res_high_po", 1.41, 3, 1, 1),
    **{f"xdiv/{name}": ("res_high_po", 1.41, 90, 1, 1) for name in
       "xru1 xru2 xru3 xru4 xrl1 xrl2 xrl3 xrl4 xrl5 xrl6 xrl7 xrl8 xrd1 xrd2".split()},
}

PORTS = "vin vss vref fb fbi vout n1 pg ffon nb nc pb pc".split()
SCRIPT = "layout/core.py"

# PLACEMENT
# A row is a pattern of fingers, one letter each, read left to right: d is a
# dummy and | breaks the diffusion. A letter that names a list takes its next
# device at each use. A dummy alone in its diffusion takes the size of the
# row's first device. Rows of a group stack upwards inside one guard ring.
DIVIDER = [("n", [("drurrurrurrurd", {"r": [f"xdiv/xrl{n}" for n in range(1, 9)], "u": [f"xdiv/xru{n}" for n in range(1, 5)],
                                        "d": ["xdiv/xrd1", "xdiv/xrd2"]})])]
STAGE1 = [
    ("n", [("d|ABBAAB|d", {"A": "xs1/xmnbm", "B": "xs1/xmnbo"}),
           ("d|BAABBA|d", {"A": "xs1/xmnbm", "B": "xs1/xmnbo"}),
           ("d|A|BB|AA|BB|AA|BB|A|d", {"A": "xs1/xmncm", "B": "xs1/xmnco"}),
           ("dTTTTd", {"T": "xs1/xmtail"})]),
    ("n", [("d|AB|d", {"A": "xs1/xmin1", "B": "xs1/xmin2"}),
           ("d|BA|d", {"A": "xs1/xmin1", "B": "xs1/xmin2"})]),
    ("p", [("dA|BB|AA|BB|AA|BB|Ad", {"A": "xs1/xmfs1", "B": "xs1/xmfs2"}),
           ("d|A|BB|AA|BB|AA|BB|A|d", {"A": "xs1/xmcout", "B": "xs1/xmcmir"})]),
]
# Each booster keeps its own rings, the pull-down one above stage 2 and the pull-up one in a column of its own.
STAGE2 = [
    ("n", [("dIII|FF|CC|V", {"I": "xs2/xmi", "F": "xs2/xmff1", "C": "xs2/xmff1c", "V": "xs2/xinvn"}),
           ("Z", {"Z": "xrzp"})]),
    ("p", [("d|ABBA|d|V", {"A": "xs2/xmpd", "B": "xs2/xmpo", "V": "xs2/xinvp"})]),
    ("p", [("dRR|PPd", {"R": "xs2/xmbr", "P": "xs2/xmpb"})]),
    ("n", [("dBFFFFFFF|N|FFFFFFFBd|W", {"B": "xs2/xmboost", "F": "xs2/xmboostf", "N": "xs2/xmnd", "W": "xs2/xswboost"}),
           ("dSLLLLLLL|W", {"S": "xs2/xmbs", "L": "xs2/xmbslp", "W": "xs2/xswbs"}),
           ("1234|G", {"1": "xs2/xmr1", "2": "xs2/xmr2", "3": "xs2/xmr3", "4": "xs2/xmr4", "G": "xs2/xswgb"})]),
]
PULL_UP = [
    ("p", [("dBFFFFFFF|N|FFFFFFFF|W", {"B": "xs2/xmpu", "F": "xs2/xmpuf", "N": "xs2/xmpud", "W": "xs2/xswpu"}),
           ("dSLLLLLLL|W", {"S": "xs2/xmus", "L": "xs2/xmuslp", "W": "xs2/xswus"})]),
    ("n", [("dU|N", {"U": "xs2/xmur", "N": "xs2/xmnu"}),
           ("123|G", {**{str(n): f"xs2/xmq{n}" for n in range(1, 4)}, "G": "xs2/xswgu"}),
           ("456", {str(n): f"xs2/xmq{n}" for n in range(4, 7)})]),
]
COLUMNS = [DIVIDER, STAGE1, STAGE2, PULL_UP]
# MIM stacks above a column, by its index, or in the column of MIMs on the right, bottom to top
MIM_STACKS = [("xcm1a", 0), ("xcm1b", 1), ("xcm2", 2), ("xs2/xcb", 3), ("xs2/xcu", 3), ("xcmp", 3)]


def main():
    netlists = ["ip/core.spice", "ip/stage1.spice", "ip/stage2.spice", "ip/divider.spice"]
    devices = flatten(read_spice(netlists), "zinlo_core")
    check_sizes(devices, SIZES, SCRIPT)
    if sys.argv[1:] == ["devices"]:
        write_row_devices("zinlo_core", plan_rows(devices, SIZES, COLUMNS, SCRIPT), SIZES, [name for name, _ in MIM_STACKS])
        return
    draw(devices)


def draw(devices):
    columns = plan_rows(devices, SIZES, COLUMNS, SCRIPT)
    core = RowDrawing("zinlo_core", SCRIPT, devices, SIZES, PORTS)
    where = {}
    for index, groups in enumerate(columns):
        for _, rows in groups:
            for segments in rows:
                for segment in segments:
                    for net in segment.nets():
                        where.setdefault(net, set()).add(index)

    # A MIM takes each net from the field right of its column, or else from the one left of it.
    last = len(columns) - 1
    fields = {}
    for name, place in MIM_STACKS:
        column = last if place == "right" else place
        for net in devices[name][1][:2]:
            side = column - 1 if place != "right" and column not in where.get(net, ()) and column - 1 in where.get(net, ()) else column
            fields[name, net] = side
    forced = {}
    for (name, net), column in fields.items():
        forced.setdefault(column, set()).add(net)
    shared = {net for net, found in where.items() if len(found) > 1} | set(PORTS)
    ends = {}
    for groups in columns:
        for _, rows in groups:
            for segments in rows:
                for segment in segments:
                    for net in segment.below() + segment.above():
                        ends[net] = ends.get(net, 0) + 1
    core.lonely = {net for net, count in ends.items() if count == 1 and net not in shared | {net for _, net in fields}}

    # COLUMNS AND THEIR SPINES
    x, boxes = 0, []
    for index, groups in enumerate(columns):
        right, height = core.draw_column(index, groups, x, 0)
        field_right = core.field(index, shared | forced.get(index, set()), right, forced.get(index, set()))
        boxes.append((x, field_right, height))
        x = field_right + COLUMN_GAP

    # MIM STACKS AND STRAPS
    # A stack above a column may reach over the column's field where no spine runs.
    used, keep_out, heights = [], [], {}
    right_x = x + COLUMN_GAP
    for name, place in MIM_STACKS:
        if place == "right":
            x_stack, y_stack = right_x, heights.get("right", 0)
        else:
            left, right, height = boxes[place]
            x_stack, y_stack = left, heights.get(place, height + GROUP_GAP)
            width, _ = core.mim_size(name)
            if x_stack + width > right:
                sys.exit(f"layout/core.py: {name} is wider than column {place} and its field")
        spines = {net: core.spines[fields[name, net], net][0] for net in devices[name][1][:2]}
        straps, stack_top = core.mim_stack(name, x_stack, y_stack, spines)
        heights[place] = stack_top + 1000
        for net, y, x_end, spine in straps:
            core.strap(net, y, min(x_end, spine) - 200, max(x_end, spine) + 200, [fields[name, net]])
            used.append(y)
        width, height = core.mim_size(name)
        keep_out.append(db.Box(snap(x_stack), snap(y_stack + MIM_GAP), snap(x_stack + width), snap(y_stack + height)))
    heights = sorted(used)
    if any(b - a < STRAP_PITCH for a, b in zip(heights, heights[1:])):
        sys.exit(f"layout/core.py: two MIM straps share a height; move a MIM stack {heights}")

    # STRAPS BETWEEN FIELDS
    core.join_fields(used, keep_out)

    core.check_spines(keep_out)

    core.draw_tracks()
    core.draw_spines()
    for net in PORTS:
        column = min(column for column, other in core.spines if other == net)
        spine = core.spines[column, net]
        core.top.shapes(core.layers["met3_label"]).insert(db.Text(net, db.Trans(db.Point(snap(spine[0]), snap((spine[1] + spine[2]) / 2)))))
    core.write(BUILD / "zinlo_core.gds")


if __name__ == "__main__":
    main()
