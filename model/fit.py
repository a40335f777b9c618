import math

import numpy as np

from .loop import NODES, Loop, matrix

# nets of the extracted core by model node
CORE_NETS = {"fbi": "fbi", "fb": "fb", "vout": "vout", "n1": "n1", "pg": "pg", "fb1": "fb1", "fb2": "fb2",
             "nm": "nm", "pgz": "pgz", "gb": "xs2_gb", "db": "xs2_db", "gu": "xs2_gu", "du": "xs2_du"}
NAMED_PAIRS = {"cm1a": ("fb1", "vout"), "cm1b": ("n1", "vout"), "cm2": ("fb2", "pg"),
               "cmp": ("pgz", "vout"), "cb": ("gb", "vout"), "cu": ("gu", "vout")}


LOW_HZ = 10.0


class FitError(ValueError):
    pass


def model_couplings(net_pairs: dict) -> dict:
    """Netlist capacitance between pairs of model nodes, keyed by sorted model-node pairs."""
    by_net = {net: node for node, net in CORE_NETS.items()}
    couplings = {}
    for (a, b), farads in net_pairs.items():
        if a in by_net and b in by_net:
            couplings[tuple(sorted((by_net[a], by_net[b])))] = farads
    return couplings


def loop(low: dict, high: dict, cap_hz: float, passive_low: dict, passive: dict,
         couplings: dict, load_resistance: float, cload: float) -> Loop:
    """Parameters of the loop from port admittances of the core (low and high frequency, keyed
    (row, column) as currents leaving row per volt on column), the pass block's port admittances
    (low and cap_hz) and the netlist's couplings between model nodes. Column "vin" holds the
    currents per volt on the supply."""
    omega = 2 * math.pi * cap_hz

    def g(row, column):
        return low[(row, column)].real

    def c(table, row, column):
        return table[(row, column)].imag / omega

    gds_cascode1 = -g("fb1", "n1")
    gmfb1 = -g("n1", "fb1") - gds_cascode1
    gds_cascode2 = -g("fb2", "nm")
    gmfb2 = -g("nm", "fb2") - gds_cascode2
    gm2 = -g("pg", "n1")
    rz = -1 / g("pg", "pgz")
    r_divider = 1 / g("fb", "fb")
    beta = -g("fb", "vout") * r_divider

    # stage 2's lag from its mirror's gate node, gm2/(1 + s/pole)
    ratio = gm2 / -high[("pg", "n1")]
    stage2_pole = omega / ratio.imag if ratio.imag > 0 else math.inf

    named = {name: couplings.get(tuple(sorted(pair)), 0.0) for name, pair in NAMED_PAIRS.items()}
    # The pass device alone has its source on vin, so the supply's column gives -(gm + gds) of it,
    # and M21 takes the rest of the output's conductance.
    gm_pass = passive_low[("vout", "pg")].real
    gds_pass = -passive_low[("vout", "vin")].real - gm_pass
    gds21 = passive_low[("vout", "vout")].real - gds_pass
    c_gd = -c(passive, "pg", "vout")
    c_gd21 = -c(passive, "n1", "vout")

    parameters = Loop(
        gm1=g("fb2", "fbi") - g("fb1", "fbi"),
        g_fb1=g("fb1", "fb1") - gmfb1 - gds_cascode1,
        g_fb2=g("fb2", "fb2") - gmfb2 - gds_cascode2,
        gmfb1=gmfb1, gmfb2=gmfb2, gds_cascode1=gds_cascode1, gds_cascode2=gds_cascode2,
        g_nm=g("nm", "nm") - gds_cascode2,
        gm_mirror=g("n1", "nm"),
        g_n1=g("n1", "n1") - gds_cascode1,
        gm2=gm2, stage2_pole=stage2_pole,
        gmff1=g("pg", "nm"),
        g_pg=g("pg", "pg") - 1 / rz,
        rz=rz,
        g_gb=g("gb", "gb"), gm_sense_down=g("db", "gb"), g_db=g("db", "db"), gm_boost_down=g("pg", "db"),
        g_gu=g("gu", "gu"), gm_sense_up=g("du", "gu"), g_du=g("du", "du"), gm_boost_up=g("pg", "du"),
        gm_pass=gm_pass, gds_pass=gds_pass,
        c_gs=c(passive, "pg", "pg") - c_gd, c_gd=c_gd, c_dg=-c(passive, "vout", "pg"),
        gmff2=passive_low[("vout", "n1")].real, gds21=gds21,
        c_gs21=c(passive, "n1", "n1") - c_gd21, c_gd21=c_gd21, c_dg21=-c(passive, "vout", "n1"),
        c_out_pass=c(passive, "vout", "vout"),
        beta=beta, r_divider=r_divider,
        r_load=load_resistance, c_load=cload,
        **named)
    _check(parameters)
    _rest(parameters, low, high, cap_hz)
    for node in NODES:
        parameters.g_supply[node] = low[(node, "vin")].real + passive_low.get((node, "vin"), 0).real
    return parameters


def _check(p: Loop):
    positive = ["gds_pass", "gds21", "gm1", "gmfb1", "gmfb2", "g_nm", "gm_mirror", "gm2", "gmff1", "rz", "gm_sense_down",
                "g_db", "gm_boost_down", "gm_sense_up", "g_du", "gm_boost_up", "gm_pass", "gmff2",
                "r_divider", "cm1a", "cm1b", "cm2", "cmp", "cb", "cu"]
    wrong = [name for name in positive if not getattr(p, name) > 0]
    if not 0 < p.beta < 1:
        wrong.append("beta")
    if wrong:
        raise FitError("fitted parameters out of range: " + ", ".join(
            f"{name} = {getattr(p, name):.4g}" for name in wrong))


def _rest(p: Loop, low: dict, high: dict, cap_hz: float):
    """Conductance at the low frequency and capacitance at cap_hz that the measured core shows
    beyond the named terms."""
    omega = 2 * math.pi * cap_hz
    named_low = matrix(p, 2j * math.pi * LOW_HZ, core_only=True)
    named_high = matrix(p, 1j * omega, core_only=True)
    for i, row in enumerate(NODES):
        for j, column in enumerate(NODES):
            conductance = low[(row, column)].real - named_low[i, j].real
            capacitance = (high[(row, column)].imag - named_high[i, j].imag) / omega
            if conductance:
                p.g_rest[(row, column)] = conductance
            if capacitance:
                p.c_rest[(row, column)] = capacitance
