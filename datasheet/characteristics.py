import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

from datasheet.netlists import NetlistError, describe, read_cells

# The specification judges these rows on the extracted core. values.csv marks
# every figure "configured", so it cannot tell.
EXTRACTED = {"undershoot", "overshoot", "pm_fast", "pm_lp", "undershoot_150"}
MODEL = {"model_ugf"}  # the Python model against the transistor loop on the extracted blocks
HEADER = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    pass


def read_values(path):
    """Map each row of values.csv to its list of (where, value, unit)."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no values file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}:1: header is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER) or not all(field.strip() for field in fields):
            raise ResultsError(f"{path}:{number}: expected {len(HEADER)} fields, got {fields}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise ResultsError(f"{path}:{number}: value {text!r} is not a number") from None
        values.setdefault(row, []).append((where, value, unit))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec["notes"]
        report["verdict"], report["name"], report["version"], report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: not a report with a spec check ({error})") from None
    return report, items, notes


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no limits file")
    try:
        rows = tomllib.loads(path.read_text())["spec"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise ResultsError(f"{path}: no [[spec]] rows ({error})") from None
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ResultsError(f"{path}: row {row.get('name')} has no limit")
    return rows


def margin(value, row):
    """Distance inside the row's nearer limit, negative when outside, -inf for nan."""
    if math.isnan(value):
        return -math.inf
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def worst(points, row):
    """The (where, value) of least margin; the first one wins a tie."""
    if not points:
        raise ResultsError(f"row {row['name']}: no values")
    where, value, _ = min(points, key=lambda point: margin(point[1], row))
    return where, value


def typical(points):
    values = [value for where, value, _ in points if where.split()[0] == "tt"]
    if not values:
        return "not run"
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def number(value):
    return "nan" if math.isnan(value) else f"{value:.4g}"


def limit(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)


def status(row, items, notes):
    name = row["name"]
    if row.get("stretch"):
        for note in notes:
            found = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if found:
                return f"{found.group(1)} (stretch)"
        raise ResultsError(f"stretch row {name}: the report has no note on it")
    if name not in items:
        raise ResultsError(f"row {name}: not in the report")
    item = items[name]
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        return f"open, {item['pending']}"
    return f"missed, {item['text']}"


def stale_inputs(report, root):
    changed = []
    for name, digest in report["inputs"].items():
        if name.startswith("build/"):
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def run_netlists(run):
    """Words for the netlists that the run's simulations read, from every cells.spice under spec."""
    files = sorted(Path(run).glob("spec/*/*/cells.spice"))
    if not files:
        raise ResultsError(f"{run}: no simulation of the run left a cells.spice")
    try:
        counts = Counter(describe(read_cells(path)) for path in files)
    except NetlistError as error:
        raise ResultsError(str(error)) from None
    if len(counts) == 1:
        return f"Every simulation of the run has {next(iter(counts))} (from its cells.spice)."
    return " ".join(f"{count} of the run's {len(files)} simulations have {words} (from their cells.spice)."
                    for words, count in counts.most_common())


def table(run, limits, root="."):
    run = Path(run)
    report, items, notes = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    rows = read_rows(limits)
    changed = stale_inputs(report, root)
    if changed:
        raise ResultsError(f"{run}: the run used other versions of {', '.join(changed)}")
    netlists = run_netlists(run)

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
    not_run = ", ".join(report.get("not_run") or []) or "none"
    lines = [
        f"Generated by `make datasheet` from the run in `{run}` of `signoff run signoff/{report['name']}.toml` "
        f"(signoff {report['version']}, verdict {report['verdict']}, checks not run: {not_run}), "
        f"with the netlists and benches of commit {revision}. Do not edit.",
        "",
        "# Electrical characteristics",
        "",
        f"{netlists} The column \"judged on\" gives the netlist that the specification names "
        "for the row. Typical is the value at tt, or its range over the supplies and samples that the row runs there.",
        "",
        "| row | characteristic | least | typical (tt) | worst | worst at | limit | unit | judged on | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        name = row["name"]
        about = re.sub(r"\s*\((extracted|schematic)\)$", "", row.get("about", name))
        judged = "model, extracted" if name in MODEL else "extracted" if name in EXTRACTED else "schematic"
        points = values.get(name, [])
        if points:
            where, value = worst(points, row)
            least = number(min(point[1] for point in points))
            cells = [least, typical(points), number(value), where]
        else:
            cells = ["not measured", "not measured", "not measured", ""]
        lines.append(f"| {name} | {about} | " + " | ".join(cells)
                     + f" | {limit(row)} | {row.get('unit', '')} | {judged} | {status(row, items, notes)} |")
    return "\n".join(lines) + "\n"


def main(run, out, limits="signoff/zinlo.limits.toml"):
    Path(out).write_text(table(run, limits))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: python3 -m datasheet.characteristics RUN_FOLDER OUTPUT [LIMITS]")
    try:
        main(*sys.argv[1:])
    except ResultsError as error:
        sys.exit(f"datasheet characteristics: {error}")
