import re
from collections import defaultdict
from dataclasses import dataclass, field

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


def number(text: str) -> float:
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def transistors(self, model_part="fet"):
        return [e for e in self.elements if e.name[0] in "xm" and model_part in e.model]

    def capacitors(self):
        """Explicit C lines: (net a, net b, farads)."""
        return [(e.nodes[0], e.nodes[1], e.params["value"]) for e in self.elements if e.name[0] == "c"]

    def mims(self):
        return [e for e in self.elements if "cap_mim" in e.model]

    def resistors(self, model_part="res_high_po"):
        return [e for e in self.elements if model_part in e.model]


def read(text: str) -> dict:
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    circuits = {}
    current = None
    for line in lines:
        words = line.lower().replace("=", " = ").split()
        words = _join_params(words)
        if words[0] == ".subckt":
            current = Subcircuit(words[1], [w for w in words[2:] if "=" not in w])
            circuits[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current.elements.append(_element(words))
    return circuits


def _join_params(words):
    joined = []
    k = 0
    while k < len(words):
        if k + 2 < len(words) and words[k + 1] == "=":
            joined.append(words[k] + "=" + words[k + 2])
            k += 3
        else:
            joined.append(words[k])
            k += 1
    return joined


def _element(words) -> Element:
    name = words[0]
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                params[key] = number(value)
            except ValueError:
                params[key] = value
        else:
            positional.append(word)
    if name[0] == "c":
        params["value"] = number(positional[2])
        return Element(name, positional[:2], "c", params)
    if name[0] == "r":
        params["value"] = number(positional[2])
        return Element(name, positional[:2], "r", params)
    if name[0] in "xm":
        return Element(name, positional[:-1], positional[-1], params)
    return Element(name, positional, "", params)


def coupling_by_pair(subcircuit: Subcircuit, mim_farads) -> dict:
    """Capacitance between each pair of nets: MIM units (valued by mim_farads(w, l)) and wiring C lines."""
    pairs = defaultdict(float)
    for a, b, farads in subcircuit.capacitors():
        if a != b:
            pairs[tuple(sorted((a, b)))] += farads
    for mim in subcircuit.mims():
        a, b = mim.nodes[:2]
        if a != b:
            pairs[tuple(sorted((a, b)))] += mim_farads(mim.params["w"], mim.params["l"])
    return dict(pairs)
