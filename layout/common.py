import re
import sys
from pathlib import Path

import klayout.db as db

GRID = 5  # nm
BUILD = Path("build/layout")
DEVICES = BUILD / "devices"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "capm": (89, 44), "boundary": (235, 4),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
    "met4_label": (71, 5), "met5_label": (72, 5), "met3_pin": (70, 16), "met4_pin": (71, 16),
}

# CUTS
# size, spacing, and the enclosure by the metal below and above, in nm, from the
# kit's rules (the larger of each pair of enclosures, on every side)
CUTS = {
    "mcon": ("li", "met1", 170, 190, 0, 60),
    "via1": ("met1", "met2", 150, 170, 85, 85),
    "via2": ("met2", "met3", 200, 200, 85, 65),
    "via3": ("met3", "met4", 200, 200, 90, 65),
    "via4": ("met4", "met5", 800, 800, 190, 310),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_BETWEEN = {(CUTS[cut][0], CUTS[cut][1]): cut for cut in CUTS}


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000)


def name_of(number):
    return f"{number:g}".replace(".", "p")


def fail(script, message):
    sys.exit(f"{script}: {message}")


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


def drawn_width(model, values):
    """w of a device, from the model's name for a resistor of fixed width."""
    found = re.fullmatch(r"res_high_po_(\d+)p(\d+)", model)
    if found:
        return float(f"{found[1]}.{found[2]}")
    return float(values.get("w", 0))


def check_sizes(devices, sizes, script):
    """A block's table of sizes against its netlists, so that a size changed in one place only stops the build."""
    problems = [f"{name} is in the netlists but not in SIZES" for name in devices if name not in sizes]
    for name, (model, w, l, m, _) in sizes.items():
        if name not in devices:
            problems.append(f"{name} is in SIZES but not in the netlists")
            continue
        drawn, _, values = devices[name]
        wanted = (drawn, drawn_width(drawn, values), float(values.get("l", 0)), float(values.get("m", 1)))
        if wanted != (model, w, l, m):
            problems.append(f"{name} is {wanted} in the netlists and {(model, w, l, m)} in SIZES")
    if problems:
        fail(script, "; ".join(problems))


# DEVICE CELLS
# A cell spec is (cell name, Magic generator, parameters). Magic draws each
# listed spec once (layout/devices.tcl), and the scripts place the GDS.
def fet_cell(model, width, length, fingers, guard=0):
    name = f"{model}_w{name_of(width)}_l{name_of(length)}_nf{fingers}" + ("_g" if guard else "")
    return name, f"sky130_fd_pr__{model}", {"w": width, "l": length, "nf": fingers, "guard": guard, "botc": 0}


def res_cell(width, length):
    return f"res_w{name_of(width)}_l{name_of(length)}", f"sky130_fd_pr__res_high_po_{name_of(width)}", {"l": length, "guard": 0}


def mim_cell(width, length):
    return f"mim_w{name_of(width)}_l{name_of(length)}", "sky130_fd_pr__cap_mim_m3_1", {"w": width, "l": length}


def write_device_list(block, specs):
    """build/layout/BLOCK.devices: one line a spec, read by layout/devices.tcl."""
    BUILD.mkdir(parents=True, exist_ok=True)
    unique = {spec[0]: spec for spec in specs}
    lines = [" ".join([name, generator, *(f"{key} {value:g}" for key, value in parameters.items())])
             for name, generator, parameters in unique.values()]
    (BUILD / f"{block}.devices").write_text("\n".join(lines) + "\n")


# DRAWING
class Drawing:
    def __init__(self, name, script):
        self.script = script
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = {}

    def fail(self, message):
        fail(self.script, message)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cell(self, spec):
        """The Magic-drawn cell of a spec, read once into this layout."""
        name = spec[0]
        if name not in self.cells:
            path = DEVICES / f"{name}.gds"
            if not path.exists():
                self.fail(f"{path} is missing; run make layout")
            source = db.Layout()
            source.read(str(path))
            boundary = source.find_layer(*LAYERS["boundary"])
            if boundary is not None:
                source.clear_layer(boundary)
            target = self.layout.create_cell(name)
            target.copy_tree(source.top_cell())
            self.cells[name] = target
        return self.cells[name]

    def block(self, path):
        """A drawn block from its GDS, as a cell of this layout."""
        source = db.Layout()
        source.read(str(path))
        target = self.layout.create_cell(source.top_cell().name)
        target.copy_tree(source.top_cell())
        return target

    def shapes_of(self, cell, layer, move=db.Trans()):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [move * shape.box for shape in cell.shapes(index).each() if shape.is_box()]

    def place(self, cell, x, y, mirror=False, rotation=0):
        move = db.Trans(rotation + (2 if mirror else 0), mirror, snap(x), snap(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), move))
        return move

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, which is the lower metal's overlap with the upper one.
        Both metals are drawn to enclose them. Returns the number of cuts."""
        lower, upper, size, space, enclose_low, enclose_up = CUTS[cut]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        margin = max(enclose_low, enclose_up)
        nx = int((x2 - x1 - 2 * margin + space) // (size + space))
        ny = int((y2 - y1 - 2 * margin + space) // (size + space))
        if nx < 1 or ny < 1:
            self.fail(f"no {cut} cut fits in {(x2 - x1) / 1000:g} x {(y2 - y1) / 1000:g} um")
        span_x, span_y = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        left, bottom = snap(x1 + (x2 - x1 - span_x) / 2), snap(y1 + (y2 - y1 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(cut, x, y, x + size, y + size)
        self.box(lower, left - enclose_low, bottom - enclose_low, left + span_x + enclose_low, bottom + span_y + enclose_low)
        self.box(upper, left - enclose_up, bottom - enclose_up, left + span_x + enclose_up, bottom + span_y + enclose_up)
        return nx * ny

    def cut_line(self, cut, x1, y1, x2, y2):
        """One line of cuts along the longer side of the box, centred across it, with the larger
        enclosure at both ends. The caller draws both metals, each at least the cut and the kit's
        side enclosure wide, which lets a line of cuts sit on a strip at the finger pitch.
        Returns the number of cuts."""
        _, _, size, space, enclose_low, enclose_up = CUTS[cut]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        along_x = x2 - x1 >= y2 - y1
        length = x2 - x1 if along_x else y2 - y1
        count = int((length - 2 * max(enclose_low, enclose_up) + space) // (size + space))
        if count < 1:
            self.fail(f"no {cut} cut fits along {length / 1000:g} um")
        span = count * size + (count - 1) * space
        start = snap((x1 if along_x else y1) + (length - span) / 2)
        across = snap(((y1 + y2) if along_x else (x1 + x2)) / 2 - size / 2)
        for index in range(count):
            position = start + index * (size + space)
            if along_x:
                self.box(cut, position, across, position + size, across + size)
            else:
                self.box(cut, across, position, across + size, position + size)
        return count

    def via_stack(self, bottom, top, x1, y1, x2, y2):
        """Cuts from metal bottom up to metal top over the box. Returns the cuts of each level."""
        first, last = STACK.index(bottom), STACK.index(top)
        counts = {}
        for level in range(first, last):
            cut = CUT_BETWEEN[STACK[level], STACK[level + 1]]
            counts[cut] = self.cuts(cut, x1, y1, x2, y2)
        return counts

    def label(self, net, layer, x, y):
        self.top.shapes(self.layers[f"{layer}_label"]).insert(db.Text(net, db.Trans(db.Point(snap(x), snap(y)))))

    def ring(self, kind, ring, width):
        """A tap ring of the given outer box and width: n-tap in an n-well for kind "p", p-tap for "n"."""
        inner = ring.enlarged(-width, -width)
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

    def write(self, path):
        self.layout.write(str(path))
        bbox = self.top.bbox()
        print(f"{self.top.name}: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")


# ROWS
# A block drawn in rows: each device finger is a Magic cell placed in a row,
# every strip and gate pad reaches a track on metal 2 above or below its row
# through a stub on metal 1, tracks meet spines on metal 3 right of their
# column, and straps on metal 4 join the spines of the columns.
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

ROW_FILLS = ["nsdm", "psdm", "lvtn", "rpm"]
RAIL = {"n": "vss", "p": "vin"}


def unit_cell(size):
    """The generated cell of one resistor unit or one MIM unit, from its size (model, w, l, m, split)."""
    model, w, l, m, split = size
    if model.startswith("res_high_po"):
        return res_cell(w, l)
    if model.startswith("cap_mim"):
        return mim_cell(w / split, l / split)
    return None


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


def build_row(devices, sizes, pattern, legend, kind, counts, script):
    """Segments of a row from its pattern, each finger turned to share its left strip with its neighbour.

    A row is a pattern of fingers, one letter each, read left to right: d is a dummy and | breaks the
    diffusion. A letter that names a list takes its next device at each use. A dummy alone in its
    diffusion takes the size of the row's first device. sizes maps a device to (model, w, l, m, split)."""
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
        model, w, l, _, split = sizes[sized[0]]
        if any(sizes[name][0] != model or sizes[name][1] / sizes[name][4] != w / split or sizes[name][2] != l for name in sized):
            fail(script, f"the fingers of '{piece}' in row '{pattern}' differ in size")
        if model.startswith("res"):
            for name in fingers:
                counts[name] = counts.get(name, 0) + 1
                top, bottom = devices[name][1][:2]
                if top in below or bottom in above:
                    top, bottom = bottom, top
                above.add(top)
                below.add(bottom)
                segments.append(Segment(unit_cell(sizes[name]), [top, bottom], [], resistor=True))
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
            fail(script, f"the fingers of '{piece}' in row '{pattern}' share no diffusion")
        for name in fingers:
            if name:
                counts[name] = counts.get(name, 0) + 1
        segments.append(Segment(fet_cell(model, w / split, l, len(fingers)), strips, gates))
    return segments


class RowDrawing(Drawing):
    """A Drawing of rows in guard rings, stacked in columns, with their tracks, spines, straps and MIM stacks."""

    def __init__(self, name, script, devices, sizes, ports):
        super().__init__(name, script)
        self.devices = devices
        self.sizes = sizes
        self.ports = ports
        self.tracks = []  # [column, net, y, x of each via]
        self.spines = {}  # (column, net): [x, y low, y high]
        self.lonely = set()  # nets that take no track, such as a strip shared by two fingers in series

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
        self.ring(kind, ring, RING_WIDTH)
        for track in self.tracks[first_track:]:
            if track[1] == rail:
                for side in (ring.left + RING_WIDTH / 2, ring.right - RING_WIDTH / 2):
                    self.square("mcon", side, track[2], 170)
                    self.square("met1", side, track[2], 320)
                    self.square("via1", side, track[2], 150)
                    track[3].append(side)
                break
        return ring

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
        for net in sorted(counts, key=lambda net: (net not in self.ports, net)):
            if counts[net] > 1 or net in nets:
                x += SPINE_PITCH
                ys = [track[2] for track in self.tracks if track[0] == column and track[1] == net] or [None]
                self.spines[column, net] = [x, min(ys), max(ys)] if ys[0] is not None else [x, float("inf"), -float("inf")]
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

    def join_fields(self, used, keep_out):
        """A strap on metal 4 for each net whose spines stand in more than one field, at the lowest
        height clear of the straps in used and of the MIMs in keep_out."""
        y = 1000
        for net in sorted({net for _, net in self.spines}):
            found = sorted(column for column, other in self.spines if other == net)
            if len(found) < 2:
                continue
            x_from, x_to = self.spines[found[0], net][0] - 200, self.spines[found[-1], net][0] + 200
            while any(abs(y - other) < STRAP_PITCH for other in used) or any(
                    box.overlaps(db.Box(snap(x_from), snap(y - 1000), snap(x_to), snap(y + 1000))) for box in keep_out):
                y += STRAP_PITCH
            self.strap(net, y, x_from, x_to, found)
            used.append(y)
            y += STRAP_PITCH

    def check_spines(self, keep_out):
        """A spine under a MIM would short to its bottom plate."""
        for (column, net), (x, low, high) in self.spines.items():
            spine = db.Box(snap(x - SPINE_WIDTH / 2), snap(low - 500), snap(x + SPINE_WIDTH / 2), snap(high + 500))
            if any(spine.overlaps(box.enlarged(500, 500)) for box in keep_out):
                self.fail(f"the spine of {net} right of column {column} runs under a MIM; move a MIM stack")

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
        split = self.sizes[name][4]
        top_net, bottom_net = self.devices[name][1][:2]
        cell = self.cell(unit_cell(self.sizes[name]))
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
                self.fail(f"the straps of {name} cross; move its stack")
        straps = []
        for index, (net, x_end, y_end, spine) in enumerate(ends):
            y_strap = y + 1000 + index * STRAP_PITCH
            self.box("met4", x_end - STRAP_WIDTH / 2, y_strap, x_end + STRAP_WIDTH / 2, y_end + 100)
            straps.append((net, y_strap, x_end, spine))
        return straps, y_units + (split - 1) * pitch_y + bbox.height()

    def mim_size(self, name):
        split = self.sizes[name][4]
        bbox = self.cell(unit_cell(self.sizes[name])).bbox()
        return split * bbox.width() + (split - 1) * 1000, split * (bbox.height() + 1000) - 1000 + MIM_GAP


# ROW PLANS
def plan_rows(devices, sizes, columns, script):
    """The segments of every row of every column, once each device's fingers are all placed."""
    counts = {}
    planned = [[(kind, [build_row(devices, sizes, pattern, legend, kind, counts, script) for pattern, legend in rows])
                for kind, rows in groups] for groups in columns]
    for name, (model, _, _, m, split) in sizes.items():
        if model.startswith("cap"):
            continue
        wanted = m * split
        if counts.get(name, 0) != wanted:
            fail(script, f"the rows hold {counts.get(name, 0)} fingers of {name}, which needs {wanted}")
    return planned


def write_row_devices(block, planned, sizes, mims):
    """The device list of a block drawn in rows, with the units of its MIMs."""
    specs = [segment.cell for groups in planned for _, rows in groups for segments in rows for segment in segments]
    specs += [unit_cell(sizes[name]) for name in mims]
    write_device_list(block, specs)
