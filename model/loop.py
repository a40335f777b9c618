from dataclasses import dataclass, field

import numpy as np

NODES = ("fbi", "fb", "fb1", "fb2", "nm", "n1", "pg", "pgz", "vout", "gb", "db", "gu", "du")


@dataclass
class Loop:
    # STAGE 1
    gm1: float                  # pair, half of it into each fold node
    g_fb1: float                # fold source and pair drain at fb1
    g_fb2: float
    gmfb1: float                # output-side cascode, fb1 to n1
    gmfb2: float                # mirror-side cascode, fb2 to nm
    gds_cascode1: float
    gds_cascode2: float
    g_nm: float                 # mirror input
    gm_mirror: float            # mirror output, nm to n1
    g_n1: float                 # the rest of stage 1's output conductance

    # STAGE 2
    gm2: float                  # n1 to pg, through the pull-up mirror
    stage2_pole: float          # rad/s, the pull-up mirror's gate node
    gmff1: float                # pg pull-down from nm
    g_pg: float
    rz: float                   # Cmp's series resistor, pg to pgz

    # BOOSTERS
    g_gb: float                 # pull-down sense gate, triode chain to its replica
    gm_sense_down: float
    g_db: float
    gm_boost_down: float
    g_gu: float
    gm_sense_up: float
    g_du: float
    gm_boost_up: float

    # PASS DEVICE AND M21
    gm_pass: float
    gds_pass: float
    c_gs: float                 # pg to ground, with the gate route
    c_gd: float                 # pg to vout, as the gate sees it
    c_dg: float                 # pg to vout, as the drain sees it
    gmff2: float                # M21, both parts, n1 to vout
    gds21: float
    c_gs21: float
    c_gd21: float
    c_dg21: float
    c_out_pass: float

    # DIVIDER AND LOAD
    beta: float
    r_divider: float            # seen from the tap
    r_load: float
    c_load: float

    # COMPENSATION, from the extracted netlist
    cm1a: float                 # fb1 to vout
    cm1b: float                 # n1 to vout
    cm2: float                  # fb2 to pg
    cmp: float                  # pgz to vout
    cb: float                   # pull-down sense gate to vout
    cu: float                   # pull-up sense gate to vout

    # what the named terms leave out, from the port admittances: device and wiring
    # capacitance, and the cascode bias net that the fold nodes stir ({(row, column): value})
    g_rest: dict = field(default_factory=dict)
    c_rest: dict = field(default_factory=dict)
    g_supply: dict = field(default_factory=dict)   # current leaving each node per volt on vin

    @property
    def r_top(self):
        return self.r_divider / self.beta

    @property
    def r_bottom(self):
        return self.r_divider / (1 - self.beta)


def kcl(p: Loop, s: complex, core_only: bool = False) -> dict:
    """Currents leaving each node as {node: {node: admittance}}, one equation a node."""
    g2 = p.gm2 / (1 + s / p.stage2_pole)
    equations = {
        "fbi": {},
        "fb": {"fb": 1 / p.r_top + 1 / p.r_bottom, "vout": -1 / p.r_top},
        "fb1": {"fbi": -p.gm1 / 2, "fb1": p.g_fb1 + p.gmfb1 + p.gds_cascode1 + s * p.cm1a,
                "n1": -p.gds_cascode1, "vout": -s * p.cm1a},
        "fb2": {"fbi": p.gm1 / 2, "fb2": p.g_fb2 + p.gmfb2 + p.gds_cascode2 + s * p.cm2,
                "nm": -p.gds_cascode2, "pg": -s * p.cm2},
        "nm": {"fb2": -p.gmfb2 - p.gds_cascode2, "nm": p.g_nm + p.gds_cascode2},
        "n1": {"fb1": -p.gmfb1 - p.gds_cascode1, "nm": p.gm_mirror,
               "n1": p.g_n1 + p.gds_cascode1 + s * p.cm1b, "vout": -s * p.cm1b},
        "pg": {"n1": -g2, "nm": p.gmff1, "pg": p.g_pg + 1 / p.rz + s * p.cm2, "pgz": -1 / p.rz,
               "fb2": -s * p.cm2, "db": p.gm_boost_down, "du": p.gm_boost_up},
        "pgz": {"pg": -1 / p.rz, "pgz": 1 / p.rz + s * p.cmp, "vout": -s * p.cmp},
        "vout": {"fb": -1 / p.r_top, "fb1": -s * p.cm1a, "n1": -s * p.cm1b, "pgz": -s * p.cmp,
                 "gb": -s * p.cb, "gu": -s * p.cu,
                 "vout": 1 / p.r_top + s * (p.cm1a + p.cm1b + p.cmp + p.cb + p.cu)},
        "gb": {"gb": p.g_gb + s * p.cb, "vout": -s * p.cb},
        "db": {"gb": p.gm_sense_down, "db": p.g_db},
        "gu": {"gu": p.g_gu + s * p.cu, "vout": -s * p.cu},
        "du": {"gu": p.gm_sense_up, "du": p.g_du},
    }
    for (row, column), siemens in p.g_rest.items():
        _add(equations, row, column, siemens)
    for (row, column), farads in p.c_rest.items():
        _add(equations, row, column, s * farads)
    if core_only:
        return equations

    # PASS BLOCK
    _add(equations, "pg", "pg", s * (p.c_gs + p.c_gd))
    _add(equations, "pg", "vout", -s * p.c_gd)
    _add(equations, "n1", "n1", s * (p.c_gs21 + p.c_gd21))
    _add(equations, "n1", "vout", -s * p.c_gd21)
    _add(equations, "vout", "pg", p.gm_pass - s * p.c_dg)
    _add(equations, "vout", "n1", p.gmff2 - s * p.c_dg21)
    _add(equations, "vout", "vout", p.gds_pass + p.gds21 + s * p.c_out_pass)

    # LOAD
    _add(equations, "vout", "vout", 1 / p.r_load + s * p.c_load)
    return equations


def _add(equations, row, column, value):
    equations[row][column] = equations[row].get(column, 0) + value


def matrix(p: Loop, s: complex, core_only: bool = False) -> np.ndarray:
    index = {node: k for k, node in enumerate(NODES)}
    y = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for row, terms in kcl(p, s, core_only).items():
        for column, value in terms.items():
            y[index[row], index[column]] += value
    return y


def _tapped(p: Loop, s: complex):
    """The nodal matrix with a voltage source from fbi to fb in its last row and column; its
    current leaves fbi and enters fb."""
    index = {node: k for k, node in enumerate(NODES)}
    branch = len(NODES)
    system = np.zeros((branch + 1, branch + 1), dtype=complex)
    system[:branch, :branch] = matrix(p, s)
    system[index["fbi"], branch] += 1
    system[index["fb"], branch] -= 1
    system[branch, index["fbi"]] = 1
    system[branch, index["fb"]] = -1
    return system, index, branch


def tap_break(p: Loop, frequency) -> np.ndarray:
    """Loop gain broken between fb and fbi by double injection, as the transistor bench does."""
    gains = []
    for f in np.atleast_1d(frequency):
        system, index, branch = _tapped(p, 2j * np.pi * f)

        drive = np.zeros(branch + 1, dtype=complex)
        drive[branch] = 1
        solution = np.linalg.solve(system, drive)
        voltage_gain = -solution[index["fb"]] / solution[index["fbi"]]

        drive = np.zeros(branch + 1, dtype=complex)
        drive[index["fbi"]] = 1
        solution = np.linalg.solve(system, drive)
        returned = solution[branch]
        current_gain = returned / (1 - returned)
        gains.append((voltage_gain, current_gain))
    gains = np.array(gains)
    return tian(gains[:, 0], gains[:, 1])


def tian(voltage_gain, current_gain):
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def closed_response(p: Loop, frequency, source: str) -> np.ndarray:
    """vout per unit source with the tap closed: "input" is a voltage in series with fbi,
    "supply" a volt on vin, and a node's name a current into that node."""
    response = []
    for f in np.atleast_1d(frequency):
        system, index, branch = _tapped(p, 2j * np.pi * f)
        drive = np.zeros(branch + 1, dtype=complex)
        if source == "input":
            drive[branch] = 1
        elif source == "supply":
            for node, siemens in p.g_supply.items():
                drive[index[node]] -= siemens
        else:
            drive[index[source]] = 1
        response.append(np.linalg.solve(system, drive)[index["vout"]])
    return np.array(response)


def crossing(frequency, gain):
    """Unity-gain crossing with the least phase margin: (frequency, margin in degrees, count).

    The phase is unwrapped from the lowest frequency, where a negative loop has no lead."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or len(frequency) != len(gain) or len(frequency) < 2:
        raise ValueError("frequency and gain must be equal vectors of two points or more")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise ValueError("frequency must rise and stay positive")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise ValueError("gain holds a zero or a value that is not finite")
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 45:
        raise ValueError("the loop gain leads at the lowest frequency, so its feedback is positive")
    logf = np.log(frequency)
    worst = None
    count = 0
    for k in range(len(frequency) - 1):
        if (decibels[k] > 0) != (decibels[k + 1] > 0):
            share = decibels[k] / (decibels[k] - decibels[k + 1])
            margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
            where = np.exp(logf[k] + share * (logf[k + 1] - logf[k]))
            count += 1
            if worst is None or margin < worst[1]:
                worst = (where, margin)
    if worst is None:
        raise ValueError("the loop gain never crosses unity")
    return worst[0], worst[1], count


def open_response(p: Loop, s_values, node: str = "vout") -> np.ndarray:
    """Node voltage per volt on fbi with the tap open (fb left to the divider), at complex frequencies s."""
    index = {name: k for k, name in enumerate(NODES)}
    size = len(NODES) + 1
    branch = len(NODES)
    response = []
    for s in np.atleast_1d(s_values):
        system = np.zeros((size, size), dtype=complex)
        system[:branch, :branch] = matrix(p, s)
        system[index["fbi"], branch] += 1
        system[branch, index["fbi"]] = 1
        drive = np.zeros(size, dtype=complex)
        drive[branch] = 1
        response.append(np.linalg.solve(system, drive)[index[node]])
    return np.array(response)
