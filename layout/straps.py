import os
from pathlib import Path

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef"
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
             "mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3"}
CUTS = ("mcon", "via1", "via2")


class StrapError(ValueError):
    pass


def read_tech_lef(text, source="tech LEF"):
    """Ohms per square or per cut and the DC current limit (mA per um or per cut) of each layer we count."""
    values, layer = {}, None
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            layer = values.setdefault(words[1], {})
        elif words[:1] == ["END"]:
            layer = None
        elif layer is not None and words[:2] == ["RESISTANCE", "RPERSQ"]:
            layer["ohm"] = float(words[2].rstrip(";"))
        elif layer is not None and words[:1] == ["RESISTANCE"]:
            layer["ohm"] = float(words[1].rstrip(";"))
        elif layer is not None and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            layer["ma"] = float(words[2].rstrip(";"))
    kit = {}
    for name, lef in LEF_NAMES.items():
        if "ohm" not in values.get(lef, {}) or (name != "li" and "ma" not in values[lef]):
            raise StrapError(f"{source} gives no resistance or current limit for {lef}")
        kit[name] = values[lef]
    return kit


def kit_values():
    """The kit's tech LEF at its high corner, from PDK_ROOT."""
    path = Path(os.environ.get("PDK_ROOT", "")) / TECH_LEF
    if not path.is_file():
        raise StrapError(f"{path} is missing, so the strap budget can't be counted")
    return read_tech_lef(path.read_text(), str(path))


def budget(kit, strips, straps, via3, strip_width_um, current_ma):
    """Ohms from pin to device of each net and the busiest current per cut or per um at current_ma.

    strips: {net: [{"fingers", "mcon", "via1", "via2", "length", "run"}]}, lengths in nm. Each strip
    takes its fingers' share of the current; met1 and met2 together carry it along the strip from its
    via2 run out to the whole length. straps: {net: (layer, length um, width um, extra squares)}.
    via3: {net: cuts} for a net that climbs to met4 through one field of via3."""
    along = 1 / sum(width / kit[layer]["ohm"] for layer, width in strip_width_um.items())
    width = sum(strip_width_um.values())
    report, peaks = {}, {}
    for net, group in strips.items():
        total = sum(strip["fingers"] for strip in group)
        if not group or total <= 0:
            raise StrapError(f"{net} has no strips to count")
        ohms, worst = 0.0, {}
        for strip in group:
            share = strip["fingers"] / total
            length, run = strip["length"] / 1000, strip["run"] / 1000
            spread = along * (length - run) ** 2 / (3 * length)
            ohms += share ** 2 * (sum(kit[cut]["ohm"] / strip[cut] for cut in CUTS) + spread)
            for cut in CUTS:
                worst[cut] = max(worst.get(cut, 0), current_ma * share / strip[cut])
            worst["strip"] = max(worst.get("strip", 0), current_ma * share * (1 - run / length) / width)
        report[net] = {"strips": ohms}
        peaks[net] = worst
        layer, length, strap_width, extra = straps[net]
        report[net]["strap"] = kit[layer]["ohm"] * (length / strap_width + extra)
        peaks[net][layer] = current_ma / strap_width
        if net in via3:
            report[net]["via3"] = kit["via3"]["ohm"] / via3[net]
            peaks[net]["via3"] = current_ma / via3[net]
    return report, peaks
