import math
import re
from pathlib import Path

import numpy as np

from .loop import Loop, closed_response

DC_HZ = 1e-3


def kit_mismatch(header_text: str, names) -> dict:
    """Mismatch coefficients (sigma times root area, um units) named in the kit files that the header includes."""
    found = {}
    for path in re.findall(r"^\s*\.include\s+(\S+)", header_text, flags=re.M | re.I):
        if not Path(path).exists():
            continue
        text = Path(path).read_text(errors="replace")
        for name in names:
            match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
            if match and name not in found:
                found[name] = float(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("kit mismatch coefficients not found: " + ", ".join(missing))
    return found


def gate_area(transistors, gate: str, channel: set) -> float:
    """Gate area in um2 of the devices on one gate net with a channel end on one of the given nets."""
    area = 0.0
    for device in transistors:
        drain, gate_net, source = device.nodes[:3]
        if gate_net == gate and (drain in channel or source in channel):
            area += device.params["w"] * device.params["l"] * device.params.get("mult", 1)
    if area <= 0:
        raise ValueError(f"no device on gate {gate} with a channel end on {sorted(channel)}")
    return area


def offset_sigma(pair_coefficient, pair_area, fold_coefficient, fold_area, fold_gm,
                 mirror_coefficient, mirror_area, mirror_gm, gm1):
    """Input offset sigma in volts: each matched pair's threshold mismatch, referred to the input
    by its gm over the input pair's."""
    pair = pair_coefficient / math.sqrt(pair_area)
    fold = fold_coefficient / math.sqrt(fold_area) * fold_gm / gm1
    mirror = mirror_coefficient / math.sqrt(mirror_area) * mirror_gm / gm1
    return math.sqrt(2 * pair ** 2 + 2 * fold ** 2 + 2 * mirror ** 2)


def divider_units(resistors, top: str, tap: str, bottom: str):
    """Units in series from top to the tap and from the tap to bottom, tracing the resistor chain."""
    links = {}
    for resistor in resistors:
        a, b = resistor.nodes[:2]
        if a != b:
            links.setdefault(a, []).append((b, resistor))
            links.setdefault(b, []).append((a, resistor))
    used = set()

    def walk(start, end):
        count, node = 0, start
        while node != end:
            onward = [(n, r) for n, r in links.get(node, []) if id(r) not in used]
            if len(onward) != 1:
                raise ValueError(f"the divider does not run as one chain at {node}")
            node, resistor = onward[0]
            used.add(id(resistor))
            count += 1
            if count > len(resistors):
                raise ValueError("the divider chain loops")
        return count

    return walk(top, tap), walk(tap, bottom)


def resistor_size(resistor):
    """Width and length in um; the extracted netlist names the width in the model (res_high_po_1p41)."""
    width = resistor.params.get("w")
    if width is None:
        match = re.search(r"_(\d+)p(\d+)$", resistor.model)
        if not match:
            raise ValueError(f"no width for {resistor.name}")
        width = float(f"{match.group(1)}.{match.group(2)}")
    return width, resistor.params["l"]


def ratio_sigma(beta, unit_sigma, top_units, bottom_units):
    """Relative sigma of the divider ratio from independent unit errors."""
    return (1 - beta) * unit_sigma * math.sqrt(1 / top_units + 1 / bottom_units)


def output_resistance(p: Loop) -> float:
    """Closed-loop output resistance at DC."""
    return closed_response(p, [DC_HZ], "vout")[0].real


def line_gain(p: Loop) -> float:
    """Closed-loop change of vout per volt on vin at DC."""
    return closed_response(p, [DC_HZ], "supply")[0].real


def load_regulation(loads, resistances) -> float:
    """Output change from the first load to the last, integrating the output resistance over the load
    (trapezoid); a rising load current lowers the output."""
    order = np.argsort(loads)
    loads = np.asarray(loads, dtype=float)[order]
    resistances = np.asarray(resistances, dtype=float)[order]
    return -float(np.trapezoid(resistances, loads))
