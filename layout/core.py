import math
import re
import sys
from pathlib import Path

import klayout.db as db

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
    **{f"xdiv/{name}": ("res_high_po", 1.41, 86, 1, 1) for name in
       "xru1 xru2 xru3 xru4 xrl1 xrl2 xrl3 xrl4 xrl5 xrl6 xrl7 xrl8 xrd1 xrd2".split()},
}

PORTS = "vin vss vref fb fbi vout n1 pg ffon nb nc pb pc".split()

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

# GEOMETRY
GRID = 5  # nm
SEGMENT_GAP = 400
TRACK_PITCH = 600
TRACK_WIDTH = 300
STUB_WIDTH = 260
SPINE_PITCH = 1000
SPINE_WIDTH = 400
STRAP_PITCH = 1000
STRAP_WIDTH = 400
RING_WIDTH = 290
RING_CLEARANCE = 1000
GROUP_GAP = 2000
COLUMN_GAP = 2000
MIM_GAP = 3000

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "met3_label": (70, 5), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "capm": (89, 44), "boundary": (235, 4),
}
ROW_FILLS = ["nsdm", "psdm", "lvtn", "rpm"]
RAIL = {"n": "vss", "p": "vin"}
BUILD = Path("build/layout")


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000)


def name_of(number):
    return f"{number:g}".replace(".", "p")


# NETLIST
def read_spice(paths):
    subcircuits, current = {}, None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() in "xrc":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["elements"].append((words[0].lower(), nodes[:-1], nodes[-1], values))
    return subcircuits


def flatten(subcircuits, name, prefix="", mapping=None):
    mapping = mapping or {port: port for port in subcircuits[name]["ports"]}
    devices = {}
    for element, nodes, model, values in subcircuits[name]["elements"]:
        nets = [mapping.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            child = dict(zip(subcircuits[model]["ports"], nets))
            devices.update(flatten(subcircuits, model, prefix + element + "/", child))
        else:
            devices[prefix + element] = (model.removeprefix("sky130_fd_pr__"), nets, values)
    return devices


def check_sizes(devices):
    """The table above against the netlists, so that a size changed in one place only stops the build."""
    problems = [f"{name} is in the netlists but not in SIZES" for name in devices if name not in SIZES]
    for name, (model, w, l, m, _) in SIZES.items():
        if name not in devices:
            problems.append(f"{name} is in SIZES but not in the netlists")
            continue
        drawn, _, values = devices[name]
        wanted = (drawn, float(values.get("w", 0)), float(values.get("l", 0)), float(values.get("m", 1)))
        if wanted != (model, w, l, m):
            problems.append(f"{name} is {wanted} in the netlists and {(model, w, l, m)} in SIZES")
    if problems:
        sys.exit("layout/core.py: " + "; ".join(problems))


# DEVICE CELLS
def device_cell(name):
    """The generated cell of one resistor unit or one MIM unit, with its generator and parameters."""
    model, w, l, m, split = SIZES[name]
    if model.startswith("res_high_po"):
        return f"res_w{name_of(w)}_l{name_of(l)}", f"sky130_fd_pr__res_high_po_{name_of(w)}", {"l": l, "guard": 0}
    if model.startswith("cap_mim"):
        side_w, side_l = w / split, l / split
        return f"mim_w{name_of(side_w)}_l{name_of(side_l)}", f"sky130_fd_pr__{model}", {"w": side_w, "l": side_l}
    return None


def fet_cell(model, width, length, fingers):
    name = f"{model}_w{name_of(width)}_l{name_of(length)}_nf{fingers}"
    return name, f"sky130_fd_pr__{model}", {"w": width, "l": length, "nf": fingers, "guard": 0, "botc": 0}


# ROWS
class Segment:
    def __init__(self, cell, sources, gates, resistor=False):
        self.cell, self.sources, self.gates, self.resistor = cell, sources, gates, resistor

    def below(self):
        """The nets of the ends that reach down: the S/D strips, or a resistor's lower head."""
        return self.sources[1:] if self.resistor else self.sources

    def above(self):
        return self.sources[:1] if self.resistor else self.gates

    def nets(self):
        return set(self.sources) | set(self.gates)


def finger_nets(devices, name):
    _, (drain, gate, source, *_), _ = devices[name]
    return drain, gate, source


def build_row(devices, pattern, legend, kind, counts):
    """Segments of a row from its pattern, each finger turned to share its left strip with its neighbour."""
    rail = RAIL[kind]
    queues = {letter: list(names) for letter, names in legend.items() if isinstance(names, list)}
    pieces = pattern.split("|")
    segments, above, below = [], set(), set()
    for piece in pieces:
        fingers = []
        for letter in piece:
            if letter in queues:
                fingers.append(queues[letter].pop(0))
            elif letter == "d":
                fingers.append(None)
            else:
                fingers.append(legend[letter])
        sized = [name for name in fingers if name]
        if not sized:
            neighbour = next(name for other in pieces for name in (legend.get(letter) for letter in other) if isinstance(name, str))
            sized = [neighbour]
        model, w, l, _, split = SIZES[sized[0]]
        if any(SIZES[name][0] != model or SIZES[name][1] / SIZES[name][4] != w / split or SIZES[name][2] != l for name in sized):
            sys.exit(f"layout/core.py: the fingers of '{piece}' in row '{pattern}' differ in size")
        if model.startswith("res"):
            for name in fingers:
                counts[name] = counts.get(name, 0) + 1
                top, bottom = devices[name][1][:2]
                if top in below or bottom in above:
                    top, bottom = bottom, top
                above.add(top)
                below.add(bottom)
                segments.append(Segment(device_cell(name), [top, bottom], [], resistor=True))
            continue
        for first in (0, 1):
            strips, gates, ok = [], [], True
            for name in fingers:
                if name is None:
                    left = strips[-1] if strips else rail
                    if left != rail:
                        ok = False
                        break
                    strips += [rail] if not strips else []
                    strips.append(rail)
                    gates.append(rail)
                    continue
                drain, gate, source = finger_nets(devices, name)
                if not strips:
                    strips = [source, drain] if first == 0 else [drain, source]
                elif strips[-1] == source:
                    strips.append(drain)
                elif strips[-1] == drain:
                    strips.append(source)
                else:
                    ok = False
                    break
                gates.append(gate)
            if ok:
                break
        else:
            sys.exit(f"layout/core.py: the fingers of '{piece}' in row '{pattern}' share no diffusion")
        for name in fingers:
            if name:
                counts[name] = counts.get(name, 0) + 1
        segments.append(Segment(fet_cell(model, w / split, l, len(fingers)), strips, gates))
    return segments


# DRAWING
class Core:
    def __init__(self, devices):
        self.devices = devices
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("zinlo_core")
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = {}
        self.tracks = []  # [column, net, y, x of each via]
        self.spines = {}  # (column, net): [x, y low, y high]
        self.lonely = set()  # nets with one end and nothing else, such as a strip shared by two fingers in series

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cell(self, spec):
        name = spec[0]
        if name not in self.cells:
            path = BUILD / "devices" / f"{name}.gds"
            if not path.exists():
                sys.exit(f"layout/core.py: {path} is missing; run make layout")
            source = db.Layout()
            source.read(str(path))
            boundary = source.find_layer(*LAYERS["boundary"])
            if boundary is not None:
                source.clear_layer(boundary)
            target = self.layout.create_cell(name)
            target.copy_tree(source.top_cell())
            self.cells[name] = target
        return self.cells[name]

    def shapes_of(self, cell, layer, move=db.Trans()):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [move * shape.box for shape in cell.shapes(index).each() if shape.is_box()]

    def place(self, cell, x, y, mirror=False):
        move = db.Trans(2 if mirror else 0, mirror, snap(x), snap(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), move))
        return move

    def draw_row(self, segments, x, y):
        """Segments from (x, y) rightwards, their bottoms on y. Returns the ends below and above as (x, net, y), its right and its top."""
        below, above, fills = [], [], {}
        for segment in segments:
            cell = self.cell(segment.cell)
            bbox = cell.bbox()
            move = self.place(cell, x - bbox.left, y - bbox.bottom)
            for layer in ROW_FILLS:
                for shape in self.shapes_of(cell, layer, move):
                    fills[layer] = fills.get(layer, db.Box()) + shape
            metal = self.shapes_of(cell, "met1", move)
            if segment.resistor:
                heads = sorted(metal, key=lambda shape: shape.center().y)
                below.append((heads[0].center().x, segment.sources[1], heads[0].bottom))
                above.append((heads[-1].center().x, segment.sources[0], heads[-1].top))
            else:
                diffusion = self.shapes_of(cell, "diff", move)[0]
                strips = sorted((shape for shape in metal if shape.bottom == diffusion.bottom), key=lambda shape: shape.left)
                pads = sorted((shape for shape in metal if shape.bottom > diffusion.top), key=lambda shape: shape.left)
                assert len(strips) == len(segment.sources) and len(pads) == len(segment.gates), segment.cell
                below += [(shape.center().x, net, shape.bottom) for shape, net in zip(strips, segment.sources)]
                above += [(shape.center().x, net, shape.top) for shape, net in zip(pads, segment.gates)]
            x += bbox.width() + SEGMENT_GAP
        for layer, region in fills.items():
            self.box(layer, region.left, region.bottom, region.right, region.top)
        top = max(y + self.cell(segment.cell).bbox().height() for segment in segments)
        return below, above, x - SEGMENT_GAP, top

    def channel(self, column, ends, nets, y_first, upwards):
        """A track for each net from y_first on, and a stub on metal 1 with a via from each end to its track."""
        ends = [end for end in ends if end[1] not in self.lonely]
        nets = [net for net in nets if net not in self.lonely]
        step = TRACK_PITCH if upwards else -TRACK_PITCH
        rows = {net: y_first + index * step for index, net in enumerate(nets)}
        for x, net, y_end in ends:
            y = rows[net]
            self.box("met1", x - STUB_WIDTH / 2, y_end, x + STUB_WIDTH / 2, y + (160 if upwards else -160))
            self.square("via1", x, y, 150)
        for net, y in rows.items():
            self.tracks.append([column, net, y, [x for x, other, _ in ends if other == net]])

    def draw_group(self, column, kind, rows, x, y):
        """One guard ring and its rows, from (x, y) upwards. Returns the ring's outer box."""
        rail = RAIL[kind]
        first_track = len(self.tracks)
        y_inner = y + RING_WIDTH + 300
        x_inner = x + RING_WIDTH + RING_CLEARANCE
        right = x_inner
        for number, segments in enumerate(rows):
            below_nets = [net for net in dict.fromkeys(net for segment in segments for net in segment.below()) if net not in self.lonely]
            if number == 0 and rail not in below_nets:
                below_nets.insert(0, rail)
            y_row = y_inner + len(below_nets) * TRACK_PITCH + 600
            below, above, row_right, row_top = self.draw_row(segments, x_inner, y_row)
            self.channel(column, below, below_nets, y_row - 600, False)
            above_nets = [net for net in dict.fromkeys(net for _, net, _ in sorted(above)) if net not in self.lonely]
            self.channel(column, above, above_nets, row_top + 600, True)
            y_inner = row_top + 600 + len(above_nets) * TRACK_PITCH
            right = max(right, row_right)
        ring = db.Box(snap(x), snap(y), snap(right + RING_CLEARANCE + RING_WIDTH), snap(y_inner + RING_WIDTH))
        self.ring(kind, ring)
        for track in self.tracks[first_track:]:
            if track[1] == rail:
                for side in (ring.left + RING_WIDTH / 2, ring.right - RING_WIDTH / 2):
                    self.square("mcon", side, track[2], 170)
                    self.square("met1", side, track[2], 320)
                    self.square("via1", side, track[2], 150)
                    track[3].append(side)
                break
        return ring

    def ring(self, kind, ring):
        inner = ring.enlarged(-RING_WIDTH, -RING_WIDTH)
        sides = [db.Box(ring.left, ring.bottom, ring.right, inner.bottom), db.Box(ring.left, inner.top, ring.right, ring.top),
                 db.Box(ring.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, ring.right, inner.top)]
        implant = "nsdm" if kind == "p" else "psdm"
        for side in sides:
            self.box("tap", side.left, side.bottom, side.right, side.top)
            self.box("li", side.left, side.bottom, side.right, side.top)
            grown = side.enlarged(125, 125)
            self.box(implant, grown.left, grown.bottom, grown.right, grown.top)
            horizontal = side.width() > side.height()
            length = side.width() if horizontal else side.height()
            count = max(int((length - 400) // 500), 0)
            for index in range(count):
                offset = (length - (count - 1) * 500) / 2 + index * 500
                if horizontal:
                    self.square("licon", side.left + offset, side.center().y, 170)
                else:
                    self.square("licon", side.center().x, side.bottom + offset, 170)
        if kind == "p":
            well = ring.enlarged(200, 200)
            self.box("nwell", well.left, well.bottom, well.right, well.top)

    def draw_column(self, column, groups, x, y):
        right = x
        for kind, rows in groups:
            ring = self.draw_group(column, kind, rows, x, y)
            y = ring.top + GROUP_GAP
            right = max(right, ring.right)
        return right, y - GROUP_GAP

    def field(self, column, nets, x, forced):
        """Spines on metal 3 right of a column, one for each net that leaves its track or is forced. Returns the field's right."""
        counts = {net: 0 for net in forced}
        for track in self.tracks:
            if track[0] == column:
                counts[track[1]] = counts.get(track[1], 0) + 1
        for net in sorted(counts, key=lambda net: (net not in PORTS, net)):
            if counts[net] > 1 or net in nets:
                x += SPINE_PITCH
                ys = [track[2] for track in self.tracks if track[0] == column and track[1] == net] or [None]
                self.spines[column, net] = [x, min(ys), max(ys)] if ys[0] is not None else [x, math.inf, -math.inf]
        return x + SPINE_PITCH

    def draw_tracks(self):
        for column, net, y, xs in self.tracks:
            spine = self.spines.get((column, net))
            if spine:
                xs = xs + [spine[0]]
                self.square("via2", spine[0], y, 200)
            if len(xs) < 2 and not spine:
                continue
            self.box("met2", min(xs) - 200, y - TRACK_WIDTH / 2, max(xs) + 200, y + TRACK_WIDTH / 2)

    def draw_spines(self):
        for (column, net), (x, low, high) in self.spines.items():
            middle, half = (low + high) / 2, max((high - low) / 2 + 200, 500)
            self.box("met3", x - SPINE_WIDTH / 2, middle - half, x + SPINE_WIDTH / 2, middle + half)

    def strap(self, net, y, x_from, x_to, columns):
        """A strap on metal 4 at y from x_from to x_to, with a via onto the spine of net in each of columns."""
        self.box("met4", x_from, y - STRAP_WIDTH / 2, x_to, y + STRAP_WIDTH / 2)
        for column in columns:
            spine = self.spines[column, net]
            spine[1], spine[2] = min(spine[1], y), max(spine[2], y)
            self.square("via3", spine[0], y, 200)

    def mim_stack(self, name, x, y, spines):
        """The units of one MIM in a grid from (x, y), above a gap for its two straps, which run to the spines {net: x}.
        Returns the straps as (net, y, x from, x to) and the top of the stack."""
        _, _, _, _, split = SIZES[name]
        top_net, bottom_net = self.devices[name][1][:2]
        cell = self.cell(device_cell(name))
        bbox = cell.bbox()
        pitch_x, pitch_y = bbox.width() + 1000, bbox.height() + 1000
        plates, strips, y_units = [], [], y + MIM_GAP
        for row in range(split):
            for col in range(split):
                # The left units are mirrored, so that each bridge between top plates crosses no bottom strip.
                mirror = split > 1 and col == 0
                move = self.place(cell, x + col * pitch_x - (-bbox.right if mirror else bbox.left), y_units + row * pitch_y - bbox.bottom, mirror)
                metal = sorted(self.shapes_of(cell, "met4", move), key=lambda shape: shape.width())
                strips.append(metal[0])
                plates.append(metal[-1])
        if split > 1:
            self.box("met3", x, y_units, x + (split - 1) * pitch_x + bbox.width(), y_units + (split - 1) * pitch_y + bbox.height())
            for row in range(split):
                for col in range(split - 1):
                    a, b = plates[row * split + col], plates[row * split + col + 1]
                    self.box("met4", a.right - 1000, a.center().y - 1000, b.left + 1000, a.center().y + 1000)
            for row in range(split - 1):
                for col in range(split):
                    a, b = plates[row * split + col], plates[(row + 1) * split + col]
                    self.box("met4", a.center().x - 1000, a.top - 1000, a.center().x + 1000, b.bottom + 1000)
        ends = []
        for net, shapes in ((top_net, plates[:split]), (bottom_net, strips[:split])):
            spine = spines[net]
            target = min(shapes, key=lambda shape: abs(shape.center().x - spine))
            ends.append((net, target.center().x, target.bottom, spine))

        # Each strap jogs up into its plate, so the jog of the lower strap must not meet the upper strap.
        def crosses(low, high):
            return min(high[1], high[3]) <= low[1] <= max(high[1], high[3])

        if crosses(ends[0], ends[1]):
            ends.reverse()
            if crosses(ends[0], ends[1]):
                sys.exit(f"layout/core.py: the straps of {name} cross; move its stack")
        straps = []
        for index, (net, x_end, y_end, spine) in enumerate(ends):
            y_strap = y + 1000 + index * STRAP_PITCH
            self.box("met4", x_end - STRAP_WIDTH / 2, y_strap, x_end + STRAP_WIDTH / 2, y_end + 100)
            straps.append((net, y_strap, x_end, spine))
        return straps, y_units + (split - 1) * pitch_y + bbox.height()

    def mim_size(self, name):
        split = SIZES[name][4]
        bbox = self.cell(device_cell(name)).bbox()
        return split * bbox.width() + (split - 1) * 1000, split * (bbox.height() + 1000) - 1000 + MIM_GAP


def main():
    netlists = ["ip/core.spice", "ip/stage1.spice", "ip/stage2.spice", "ip/divider.spice"]
    devices = flatten(read_spice(netlists), "zinlo_core")
    check_sizes(devices)
    if sys.argv[1:] == ["devices"]:
        write_device_list(devices)
        return
    draw(devices)


def row_segments(devices, groups, counts):
    return [(kind, [build_row(devices, pattern, legend, kind, counts) for pattern, legend in rows]) for kind, rows in groups]


def planned(devices):
    counts = {}
    columns = [row_segments(devices, groups, counts) for groups in COLUMNS]
    for name, (model, _, _, m, split) in SIZES.items():
        if model.startswith("cap"):
            continue
        wanted = m * split
        if counts.get(name, 0) != wanted:
            sys.exit(f"layout/core.py: the rows hold {counts.get(name, 0)} fingers of {name}, which needs {wanted}")
    return columns


def write_device_list(devices):
    specs = {}
    for groups in planned(devices):
        for _, rows in groups:
            for segments in rows:
                for segment in segments:
                    specs[segment.cell[0]] = segment.cell
    for name, _ in MIM_STACKS:
        spec = device_cell(name)
        specs[spec[0]] = spec
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = [" ".join([name, generator, *(f"{key} {value:g}" for key, value in parameters.items())])
             for name, generator, parameters in specs.values()]
    (BUILD / "devices.txt").write_text("\n".join(lines) + "\n")


def draw(devices):
    columns = planned(devices)
    core = Core(devices)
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
    y = 1000
    for net in sorted({net for _, net in core.spines}):
        found = sorted(column for column, other in core.spines if other == net)
        if len(found) < 2:
            continue
        x_from, x_to = core.spines[found[0], net][0] - 200, core.spines[found[-1], net][0] + 200
        while any(abs(y - other) < STRAP_PITCH for other in used) or any(
                box.overlaps(db.Box(snap(x_from), snap(y - 1000), snap(x_to), snap(y + 1000))) for box in keep_out):
            y += STRAP_PITCH
        core.strap(net, y, x_from, x_to, found)
        used.append(y)
        y += STRAP_PITCH

    # A spine under a MIM would short to its bottom plate.
    for (column, net), (x, low, high) in core.spines.items():
        spine = db.Box(snap(x - SPINE_WIDTH / 2), snap(low - 500), snap(x + SPINE_WIDTH / 2), snap(high + 500))
        if any(spine.overlaps(box.enlarged(500, 500)) for box in keep_out):
            sys.exit(f"layout/core.py: the spine of {net} right of column {column} runs under a MIM; move a MIM stack")

    core.draw_tracks()
    core.draw_spines()
    for net in PORTS:
        column = min(column for column, other in core.spines if other == net)
        spine = core.spines[column, net]
        core.top.shapes(core.layers["met3_label"]).insert(db.Text(net, db.Trans(db.Point(snap(spine[0]), snap((spine[1] + spine[2]) / 2)))))
    core.layout.write(str(BUILD / "zinlo_core.gds"))
    bbox = core.top.bbox()
    print(f"zinlo_core: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()
