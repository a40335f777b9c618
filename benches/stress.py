import os
import re
import sys
from pathlib import Path

import numpy as np

LISTING = "stress_listing.txt"
WAVEFORMS = "stress.raw"
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = [(first, second) for first in range(4) for second in range(first + 1, 4)]
GROUND = ("0", "gnd")
CLASSES = ("thin", "thick")

# ELEMENTS
# Only MOSFETs are judged. These letters are never transistors, and any other letter is an error.
PASSIVE = {
    "r": "resistors", "c": "capacitors", "l": "inductors", "k": "couplings",
    "v": "voltage sources", "i": "current sources", "b": "behavioural sources",
    "e": "VCVS", "f": "CCCS", "g": "VCCS", "h": "CCVS", "d": "diodes",
}


class StressError(Exception):
    pass


# OXIDE CLASS
def oxide(model):
    name = model.lower()
    if "g5v0d10v5" in name:
        return "thick"
    if "_01v8" in name:
        return "thin"
    return None


# FLATTENED NETLIST
def read_listing(path):
    """Devices of ngspice's expanded listing, as MOSFETs and counts of other elements."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no such listing {path}")
    cards = []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("\t"):
            continue
        match = re.match(r"\s*\d+ : (.*)$", line)
        if not match:
            raise StressError(f"{path}:{number}: unparsed listing line")
        card = match.group(1).strip()
        if card.startswith("+"):
            if not cards:
                raise StressError(f"{path}:{number}: continuation without a card")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + card[1:])
            continue
        if card.lower().startswith(".end") and not card.lower().startswith(".ends"):
            ended = True
        cards.append((number, card))
    if not ended:
        raise StressError(f"{path}: no .end, so the listing is cut short")

    devices = []
    others = {}
    for number, card in cards:
        letter = card[0].lower()
        if letter in "*.":
            continue
        if letter == "m":
            devices.append(read_mosfet(path, number, card))
        elif letter in PASSIVE:
            # elements at the top level are the testbench's own
            key = letter if "." in card.split()[0] else "bench"
            others[key] = others.get(key, 0) + 1
        else:
            raise StressError(f"{path}:{number}: element {card.split()[0]} is of a kind that is "
                              "neither a MOSFET nor a passive element")
    if not devices:
        raise StressError(f"{path}: no MOSFET in the listing")
    return devices, others


def read_mosfet(path, number, card):
    fields = card.split()
    if len(fields) < 6 or any("=" in field for field in fields[:6]):
        raise StressError(f"{path}:{number}: unparsed device line")
    name, model = fields[0].lower(), fields[5].lower()
    nodes = [node.lower() for node in fields[1:5]]

    # The kit wraps each transistor in a subcircuit whose device is named after it
    # (m.xdut.xm1.msky130_fd_pr__nfet_01v8), while its model is local (xdut.xm1:nshort_model).
    parts = name.split(".")
    leaf = parts[-1]
    if len(parts) > 2 and leaf.startswith("msky130_fd_pr__"):
        kit_name, instance = leaf[1:], ".".join(parts[1:-1])
    else:
        kit_name, instance = model.split(":")[-1], ".".join(parts[1:]) if len(parts) > 1 else name
        kit_name = re.sub(r"\.\d+$", "", kit_name)
    kind = oxide(kit_name)
    if kind is None:
        raise StressError(f"{path}:{number}: {instance} is a {kit_name}, which has no oxide class")
    return {"name": instance, "model": kit_name, "class": kind, "nodes": nodes}


# WAVEFORMS
def read_raw(path):
    """Node voltages of an ngspice rawfile, binary or ASCII, by lowercase node name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no such waveform file {path}")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: the header ends early")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if end < 0 or len(fields) < 3:
                    raise StressError(f"{path}: unreadable variable list")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "real" not in header.get("flags", "").lower():
        raise StressError(f"{path}: not real data")
    if not names or names[0] != "time":
        raise StressError(f"{path}: no time vector")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no point count")
    if points < 2:
        raise StressError(f"{path}: {points} points")

    width = len(names)
    if key == "binary":
        if len(data) - position < 8 * width * points:
            raise StressError(f"{path}: {points} points announced, fewer written")
        table = np.frombuffer(data, "<f8", width * points, position).reshape(points, width)
    else:
        words = data[position:].decode("ascii", "replace").split()
        if len(words) < (width + 1) * points:
            raise StressError(f"{path}: {points} points announced, fewer written")
        try:
            numbers = [float(word) for word in words[:(width + 1) * points]]
        except ValueError:
            raise StressError(f"{path}: a value is not a number")
        table = np.array(numbers).reshape(points, width + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")

    voltages = {}
    for column, name in enumerate(names[1:], 1):
        match = re.fullmatch(r"v\((.*)\)", name)
        voltages[match.group(1) if match else name] = table[:, column]
    return time, voltages


# WORST PAIR
def stress(devices, time, voltages):
    """Each device with its worst terminal pair, that pair's voltage and the time it peaks."""
    judged = []
    for device in devices:
        waves = []
        for node in device["nodes"]:
            if node in GROUND:
                waves.append(np.zeros_like(time))
            elif node in voltages:
                waves.append(voltages[node])
            else:
                raise StressError(f"node {node} of {device['name']} has no waveform")
        best = None
        for first, second in PAIRS:
            across = np.abs(waves[first] - waves[second])
            index = int(np.argmax(across))
            if best is None or across[index] > best[0]:
                best = (float(across[index]), first, second, float(time[index]))
        judged.append(dict(device, volts=best[0], pair=(TERMINALS[best[1]], TERMINALS[best[2]]),
                           time=best[3]))
    return judged


def worst(judged, kind):
    members = [device for device in judged if device["class"] == kind]
    if not members:
        return None, 0
    return max(members, key=lambda device: device["volts"]), len(members)


# REPORT
def report(folder):
    folder = Path(folder)
    devices, others = read_listing(folder / LISTING)
    time, voltages = read_raw(folder / WAVEFORMS)
    judged = stress(devices, time, voltages)

    lines = []
    for kind in CLASSES:
        device, count = worst(judged, kind)
        lines.append(f"{kind}_devices = {count}")
        if device is None:
            lines.append(f"no {kind} device, so {kind}_v is not printed")
            continue
        lines.append(f"{kind}_v = {device['volts']:.4f}")
        lines.append(f"{kind}_time_us = {device['time'] * 1e6:.4f}")
        lines.append(f"worst {kind} device: {device['name']} ({device['model']}), "
                     f"{device['pair'][0]} to {device['pair'][1]}, {device['volts']:.4f} V "
                     f"at {device['time'] * 1e6:.4f} us")
    counts = [f"{others[letter]} {PASSIVE[letter]}" for letter in sorted(others) if letter != "bench"]
    lines.append("not judged, not transistors: " + (", ".join(counts) or "none") + " in subcircuits "
                 "(the kit's res_high_po and cap_mim_m3_1 among them), "
                 f"and {others.get('bench', 0)} testbench elements")

    with open(folder / "stress_devices.csv", "w") as table:
        table.write("device,model,class,drain,gate,source,bulk,volts,pair,time_us\n")
        for device in sorted(judged, key=lambda device: -device["volts"]):
            table.write(",".join([device["name"], device["model"], device["class"], *device["nodes"],
                                  f"{device['volts']:.4f}", "-".join(device["pair"]),
                                  f"{device['time'] * 1e6:.4f}"]) + "\n")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("Error: no run folder (SIGNOFF_DIR or an argument)")
        return 2
    try:
        lines = report(folder)
    except StressError as error:
        print(f"Error: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
