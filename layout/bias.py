import sys

import klayout.db as db

from common import (BUILD, COLUMN_GAP, GROUP_GAP, MIM_GAP, RowDrawing, check_sizes, flatten, plan_rows, read_spice,
                    snap, write_row_devices)

SCRIPT = "layout/bias.py"
NETLISTS = ["ip/bias.spice"]

# DEVICE SIZES
# w and l in um and m as in the netlist; the last column is the fingers of one
# unit, or the units on each side of a MIM.
CORE_UNITS = [f"xcore_r{n}" for n in range(1, 11)]
NC_UNITS = [f"xnc_r{n}" for n in range(1, 7)]
PC_UNITS = [f"xpc_r{n}" for n in range(1, 7)]
DUMMIES = [f"xres_dummy{n}" for n in range(1, 5)]
SIZES = {
    "xcore_pdiode": ("pfet_01v8", 4, 2, 1, 1),
    "xcore_pmirror": ("pfet_01v8", 4, 2, 1, 1),
    "xcore_ndiode": ("nfet_01v8", 2, 4, 1, 1),
    "xcore_nratio": ("nfet_01v8", 2, 4, 4, 1),
    **{name: ("res_high_po_1p41", 1.41, 93.62, 1, 1) for name in CORE_UNITS + DUMMIES[:2]},
    **{name: ("res_high_po_1p41", 1.41, 94.27, 1, 1) for name in NC_UNITS + PC_UNITS + DUMMIES[2:]},
    "xstart_pullup": ("pfet_01v8", 0.42, 16, 1, 1),
    "xstart_pulldown": ("nfet_01v8", 2, 4, 2, 1),
    "xstart_kick": ("nfet_01v8", 1, 1, 1, 1),
    "xnb_copy": ("pfet_01v8", 4, 2, 8, 1),
    "xnb_cascode": ("nfet_01v8", 2, 1, 1, 1),
    "xnb_sink": ("nfet_01v8", 2, 4, 1, 1),
    "xnb_cascodelp": ("nfet_01v8", 2, 1, 7, 1),
    "xnb_sinklp": ("nfet_01v8", 2, 4, 7, 1),
    "xnb_switchlp": ("nfet_01v8_lvt", 1, 0.5, 1, 1),
    "xpb_copy": ("nfet_01v8", 2, 4, 8, 1),
    "xpb_cascode": ("pfet_01v8", 4, 1, 1, 1),
    "xpb_source": ("pfet_01v8", 4, 2, 1, 1),
    "xpb_cascodelp": ("pfet_01v8", 4, 1, 7, 1),
    "xpb_sourcelp": ("pfet_01v8", 4, 2, 7, 1),
    "xpb_switchlp": ("nfet_01v8_lvt", 1, 0.5, 1, 1),
    "xnc_copy": ("pfet_01v8", 4, 2, 8, 1),
    "xnc_replica": ("nfet_01v8", 2, 1, 1, 1),
    "xnc_replicalp": ("nfet_01v8", 2, 1, 7, 1),
    "xnc_switchlp": ("nfet_01v8_lvt", 2, 0.5, 1, 1),
    "xpc_copy": ("nfet_01v8", 2, 4, 8, 1),
    "xpc_replica": ("pfet_01v8", 4, 1, 1, 1),
    "xpc_replicalp": ("pfet_01v8", 4, 1, 7, 1),
    "xpc_switchlp": ("nfet_01v8_lvt", 1, 0.5, 1, 1),
    "xinv1_n": ("nfet_01v8", 0.42, 0.15, 1, 1),
    "xinv1_p": ("pfet_01v8", 1, 0.15, 1, 1),
    "xinv2_n": ("nfet_01v8", 0.42, 0.15, 1, 1),
    "xinv2_p": ("pfet_01v8", 1, 0.15, 1, 1),
    "xinv3_n": ("nfet_01v8", 2, 0.15, 1, 1),
    "xinv3_p": ("pfet_01v8", 6, 0.15, 1, 1),
    "xslow_n": ("nfet_01v8", 0.42, 0.15, 1, 1),
    "xslow_p": ("pfet_01v8", 1, 0.15, 1, 1),
    "xslow_source": ("pfet_01v8", 1, 4, 1, 1),
    "xslow_cap": ("cap_mim_m3_1", 10, 10, 1, 1),  # bottom plate on vss
}

PORTS = "vin vss lpm nb nc pb pc ffon".split()
TOP_PORTS = "nb nc pb pc ffon vin vss".split()

# PLACEMENT
# Rows are patterns as build_row reads them. The resistors stand in one row of
# series units with a dummy at each end of each resistor, and neighbouring
# units of one resistor are joined head to head on metal 1.
RESISTORS = [("n", [("D" + "C" * len(CORE_UNITS) + "D|" + "N" * len(NC_UNITS) + "D" + "P" * len(PC_UNITS) + "D",
                     {"C": CORE_UNITS, "N": NC_UNITS, "P": PC_UNITS, "D": DUMMIES})])]
# The pb and pc copies sit above and below the core's ratio units and diode, all
# of one size, and the unit diode takes the centre of the four ratio units. The
# lvt switches stand together, since a row's lvtn spans its lvt cells. A ring
# holds two rows at most, so that every diffusion lies within 15 um of a tap.
NFETS = [("n", [("dLLLLLLK|Ld", {"L": "xnb_sinklp", "K": "xnb_sink"}),
                ("dAABBAABBd", {"A": "xpb_copy", "B": "xpc_copy"})]),
         ("n", [("d|RR|D|RR|d", {"R": "xcore_nratio", "D": "xcore_ndiode"}),
                ("dBBAASSAABBd", {"A": "xpb_copy", "B": "xpc_copy", "S": "xstart_pulldown"})]),
         ("n", [("d|CCCCCCC|K|LLLLLLLR|d|1|2|3|4|T|B|A|S|I",
                 {"C": "xnb_cascodelp", "K": "xnb_cascode", "L": "xnc_replicalp", "R": "xnc_replica", "1": "xnb_switchlp",
                  "2": "xpb_switchlp", "3": "xpc_switchlp", "4": "xnc_switchlp", "T": "xstart_kick", "B": "xinv2_n",
                  "A": "xinv1_n", "S": "xslow_n", "I": "xinv3_n"})])]
PFETS = [("p", [("dXXYYXXYYP|MYYXXYYXXd", {"X": "xnb_copy", "Y": "xnc_copy", "P": "xcore_pdiode", "M": "xcore_pmirror"}),
                ("dLLLLLLK|Ld|U|Q", {"L": "xpb_sourcelp", "K": "xpb_source", "U": "xstart_pullup", "Q": "xslow_source"})]),
         ("p", [("d|CCCCCCC|K|LLLLLLLR|d|A|B|S|I",
                 {"C": "xpb_cascodelp", "K": "xpb_cascode", "L": "xpc_replicalp", "R": "xpc_replica", "A": "xinv1_p",
                  "B": "xinv2_p", "S": "xslow_p", "I": "xinv3_p"})])]
COLUMNS = [RESISTORS, NFETS + PFETS]
MIM_STACKS = [("xslow_cap", 1)]  # above the column of that index


# NETLIST
def series_nets(devices):
    """The inner nets of each resistor's string of units, which the heads join without a track."""
    inner = set()
    for units in (CORE_UNITS, NC_UNITS, PC_UNITS):
        for first, second in zip(units, units[1:]):
            shared = set(devices[first][1][:2]) & set(devices[second][1][:2])
            if len(shared) != 1:
                sys.exit(f"{SCRIPT}: {first} and {second} are not in series")
            inner |= shared
    return inner


# DRAWING
class Bias(RowDrawing):
    def __init__(self, devices):
        super().__init__("zinlo_bias", SCRIPT, devices, SIZES, PORTS)
        self.bridged = series_nets(devices)

    def draw_row(self, segments, x, y):
        below, above, right, top = super().draw_row(segments, x, y)
        for ends, sign in ((below, 1), (above, -1)):
            for net in self.bridged:
                found = sorted((x_end, y_end) for x_end, other, y_end in ends if other == net)
                if len(found) == 2:
                    (x_left, y_end), (x_right, _) = found
                    self.box("met1", x_left - 300, y_end, x_right + 300, y_end + sign * 1500)
        return below, above, right, top


def draw(devices):
    columns = plan_rows(devices, SIZES, COLUMNS, SCRIPT)
    bias = Bias(devices)
    where, ends = {}, {}
    for index, groups in enumerate(columns):
        for _, rows in groups:
            for segments in rows:
                for segment in segments:
                    for net in segment.nets():
                        where.setdefault(net, set()).add(index)
                    for net in segment.below() + segment.above():
                        ends[net] = ends.get(net, 0) + 1
    forced = {}
    for name, column in MIM_STACKS:
        for net in devices[name][1][:2]:
            forced.setdefault(column, set()).add(net)
    shared = {net for net, found in where.items() if len(found) > 1} | set(PORTS)
    mim_nets = {net for nets in forced.values() for net in nets}
    bias.lonely = bias.bridged | {net for net, count in ends.items() if count == 1 and net not in shared | mim_nets}

    # COLUMNS AND THEIR SPINES
    x, boxes = 0, []
    for index, groups in enumerate(columns):
        right, height = bias.draw_column(index, groups, x, 0)
        field_right = bias.field(index, shared | forced.get(index, set()), right, forced.get(index, set()))
        boxes.append((x, right, field_right, height))
        x = field_right + COLUMN_GAP

    # MIM AND ITS STRAPS
    used, keep_out = [], []
    for name, column in MIM_STACKS:
        left, right, _, height = boxes[column]
        width, stack_height = bias.mim_size(name)
        if left + width > right:
            sys.exit(f"{SCRIPT}: {name} is wider than column {column}")
        spines = {net: bias.spines[column, net][0] for net in devices[name][1][:2]}
        straps, _ = bias.mim_stack(name, left, height + GROUP_GAP, spines)
        for net, y, x_end, spine in straps:
            bias.strap(net, y, min(x_end, spine) - 200, max(x_end, spine) + 200, [column])
            used.append(y)
        keep_out.append(db.Box(snap(left), snap(height + GROUP_GAP + MIM_GAP), snap(left + width), snap(height + GROUP_GAP + stack_height)))

    # STRAPS BETWEEN FIELDS
    bias.join_fields(used, keep_out)

    # PINS
    # Each port's last spine runs up to the top edge, which faces the core, and
    # lpm's runs down to the bottom edge.
    top = max([box.top for box in keep_out] + [height for *_, height in boxes]) + 1000
    bottom = -1000
    for net in PORTS:
        column = max(column for column, other in bias.spines if other == net)
        spine = bias.spines[column, net]
        if net in TOP_PORTS:
            spine[2] = top - 200
            bias.label(net, "met3", spine[0], top - 500)
        else:
            spine[1] = bottom + 200
            bias.label(net, "met3", spine[0], bottom + 500)

    bias.check_spines(keep_out)

    bias.draw_tracks()
    bias.draw_spines()
    bias.write(BUILD / "zinlo_bias.gds")


def main():
    devices = flatten(read_spice(NETLISTS), "zinlo_bias")
    check_sizes(devices, SIZES, SCRIPT)
    if sys.argv[1:] == ["devices"]:
        write_row_devices("zinlo_bias", plan_rows(devices, SIZES, COLUMNS, SCRIPT), SIZES, [name for name, _ in MIM_STACKS])
        return
    draw(devices)


if __name__ == "__main__":
    main()
