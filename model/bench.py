import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import decks, errors, fit, loop, netlist, spice

CASES = (
    decks.Case("fast_100ua", 100e-6, False, 100e-12),
    decks.Case("fast_2ma", 2e-3, False, 100e-12),
    decks.Case("fast_20ma", 20e-3, False, 100e-12),
    decks.Case("lowpower_2ma", 2e-3, True, 100e-12),
    decks.Case("fast_10ma", 10e-3, False, 0.0, noise=True),
)
COMPARED = ("fast_100ua", "fast_2ma", "fast_20ma", "lowpower_2ma")
LINE_SPAN = (1.6, 1.95)   # supply range for line regulation, V
NOISE_BAND = (10.0, 100e3)
BOLTZMANN = 1.380649e-23


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def read_devices(text, count):
    names = [f"op_{node}" for node in decks.CORE_NODES] + ["op_ffon", "op_vref", "op_pb"]
    names += [f"mim{k}_f" for k in range(count)] + ["operating_done"]
    return spice.figures(text, names)


def admittances(folder: Path, drives, sensed):
    """Core and pass-block port admittances, {(row, column): complex per frequency}, by model node."""
    core_rows = list(decks.CORE_NODES)
    pass_rows = list(decks.PASS_NODES)
    core, passive = {}, {}
    frequency = None
    for drive in drives + ["vtie_pb"]:
        column = "vin" if drive == "vsupply" else ("pb" if drive == "vtie_pb" else drive.split("_", 1)[1])
        frequency, values = spice.complex_table(folder / f"y_{drive}.txt", len(sensed), rows=6)
        for k, name in enumerate(sensed):
            row = name.split("_", 1)[1]
            # held sources read the current into the net, so leaving the net is minus
            if name.startswith("vh_") and (drive.startswith("vh_") or column in ("vin", "pb")):
                core[(row, column)] = -values[:, k]
            if name.startswith("vp_") and (drive.startswith("vp_") or column == "vin"):
                passive[(row, column)] = -values[:, k]
    for row in core_rows:
        for column in core_rows + ["vin", "pb"]:
            if (row, column) not in core:
                raise spice.SimulationError(f"no admittance from {column} to {row}")
    for row in pass_rows:
        for column in pass_rows + ["vin"]:
            if (row, column) not in passive:
                raise spice.SimulationError(f"no pass-block admittance from {column} to {row}")
    return frequency, core, passive


def at(table: dict, index: int) -> dict:
    return {key: values[index] for key, values in table.items()}


def run_case(case, folder: Path, env, circuits, mim_sizes, say):
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])

    deck = folder / "operating.sp"
    deck.write_text(decks.operating(header, cells, vdd, case, mim_sizes))
    operating = read_devices(spice.run(deck, folder / "operating.log"), len(mim_sizes))
    frequency, tian = spice.complex_table(folder / "tian.txt", 2)
    transistor_gain = loop.tian(tian[:, 0], tian[:, 1])

    held = {node: operating[f"op_{node}"] for node in decks.CORE_NODES}
    held["pb"] = operating["op_pb"]
    held["ffon"] = operating["op_ffon"]
    source, drives, sensed = decks.ports(header, cells, vdd, case, held)
    deck = folder / "ports.sp"
    deck.write_text(source)
    spice.figures(spice.run(deck, folder / "ports.log"), ["ports_done"])
    port_frequency, core, passive = admittances(folder, drives, sensed)
    if not (math.isclose(port_frequency[0], fit.LOW_HZ) and math.isclose(port_frequency[-1], decks.CAP_HZ)):
        raise spice.SimulationError("port measurements at unexpected frequencies")

    mim = {size: operating[f"mim{k}_f"] for k, size in enumerate(mim_sizes)}
    pairs = netlist.coupling_by_pair(circuits["zinlo_core"], lambda w, l: mim[(w, l)])
    parameters = fit.loop(at(core, 0), at(core, -1), decks.CAP_HZ, at(passive, 0), at(passive, -1),
                          fit.model_couplings(pairs), math.inf, case.cload)
    model_gain = loop.tap_break(parameters, frequency)
    write_parameters(folder / "parameters.txt", parameters)

    result = {"parameters": parameters, "core": core, "operating": operating}
    if case.name in COMPARED:
        write_curve(folder / "model_loop.txt", frequency, model_gain)
        transistor = loop.crossing(frequency, transistor_gain)
        model = loop.crossing(frequency, model_gain)
        result["ugf"] = (model[0], transistor[0])
        say(f"ugf_{case.name}_model_mhz", model[0] / 1e6)
        say(f"ugf_{case.name}_transistor_mhz", transistor[0] / 1e6)
        say(f"pm_{case.name}_model_deg", model[1])
        say(f"pm_{case.name}_transistor_deg", transistor[1])
        # the same model without the couplings between nodes that no named term covers
        named = dataclasses.replace(parameters,
                                    g_rest={k: v for k, v in parameters.g_rest.items() if k[0] == k[1]},
                                    c_rest={k: v for k, v in parameters.c_rest.items() if k[0] == k[1]})
        say(f"ugf_{case.name}_named_mhz", loop.crossing(frequency, loop.tap_break(named, frequency))[0] / 1e6)
    if case.noise:
        deck = folder / "noise.sp"
        deck.write_text(decks.noise(header, cells, vdd, case, held))
        spice.figures(spice.run(deck, folder / "noise.log"), ["noise_done"])
        result["noise"] = {node: spice.real_table(folder / f"noise_{node}.txt") for node in ("n1", "fb")}
    return result


def write_parameters(path: Path, p: loop.Loop):
    lines = ["# fitted loop parameters, SI units (generated by python3 -m model.bench)"]
    for name, value in vars(p).items():
        if isinstance(value, dict):
            for key, entry in sorted(value.items(), key=lambda item: -abs(item[1])):
                lines.append(f"{name}[{','.join(key) if isinstance(key, tuple) else key}] = {entry:.6g}")
        else:
            lines.append(f"{name} = {value:.6g}")
    path.write_text("\n".join(lines) + "\n")


def write_curve(path: Path, frequency, gain):
    """The model's loop gain at the tap, in the column format of ngspice's wrdata, for the datasheet's plot."""
    decibels = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    rows = ["frequency gain_db phase_deg"]
    rows += [f"{f:.9e} {d:.9e} {a:.9e}" for f, d, a in zip(frequency, decibels, phase)]
    path.write_text("\n".join(rows) + "\n")


def ugf_error(pairs) -> float:
    """Worst |model - transistor| / transistor in percent over (model, transistor) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no crossing to compare")
    return max(abs(model - transistor) / transistor * 100 for model, transistor in pairs)


def noise_figures(p: loop.Loop, densities: dict):
    """Output noise density and its integral over the band, from the short-circuit noise currents
    into n1 and fb (their sense resistor turns them into volts) carried to vout by the closed loop."""
    frequency = densities["n1"][0]
    if not np.allclose(densities["fb"][0], frequency):
        raise spice.SimulationError("noise spectra on different frequencies")
    total = np.zeros_like(frequency)
    for node in ("n1", "fb"):
        current = densities[node][1] / decks.SENSE_OHMS
        total += (current * np.abs(loop.closed_response(p, frequency, node))) ** 2
    band = (frequency >= NOISE_BAND[0] * 0.999) & (frequency <= NOISE_BAND[1] * 1.001)
    vrms = math.sqrt(np.trapezoid(total[band], frequency[band]))
    logf = np.log(frequency)
    density_1k = math.exp(np.interp(math.log(1e3), logf, 0.5 * np.log(total)))
    return vrms, density_1k, total


def main() -> int:
    env = environment()
    work = Path(env["SIGNOFF_DIR"])
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    circuits = netlist.read(Path(env["SIGNOFF_NETLIST"]).read_text())
    for name in ("zinlo_core", "zinlo_pass", "zinlo_bias"):
        if name not in circuits:
            raise RuntimeError(f"{name} is not in {env['SIGNOFF_NETLIST']}")
    core_circuit = circuits["zinlo_core"]
    mim_sizes = sorted({(m.params["w"], m.params["l"]) for m in core_circuit.mims()})
    if not mim_sizes:
        raise RuntimeError("no MIM capacitor in the extracted core")

    def say(name, value):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)

    # LOOP AT EACH LOAD
    results = {}
    for case in CASES:
        results[case.name] = run_case(case, work / case.name, env, circuits, mim_sizes, say)
    say("ugf_error_pct", ugf_error(results[name]["ugf"] for name in COMPARED))

    # STATIC ERRORS
    fast = [case for case in CASES if not case.lowpower]
    loads = [case.load for case in fast]
    resistances = [errors.output_resistance(results[case.name]["parameters"]) for case in fast]
    loads, resistances = [0.0] + loads, [resistances[int(np.argmin(loads))]] + resistances
    vout = results["fast_10ma"]["operating"]["op_vout"]
    regulation = errors.load_regulation(loads, resistances)
    say("load_regulation_pct", abs(regulation) / vout * 100)
    line = errors.line_gain(results["fast_10ma"]["parameters"]) * (LINE_SPAN[1] - LINE_SPAN[0])
    say("line_regulation_pct", abs(line) / vout * 100)

    kit = errors.kit_mismatch(header_text, [
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_sky130_fd_pr__res_high_po"])
    transistors = core_circuit.transistors()
    p10 = results["fast_10ma"]["parameters"]
    core10 = results["fast_10ma"]["core"]
    fold_gm = (core10[("fb1", "pb")][0].real + core10[("fb2", "pb")][0].real) / 2
    pair_area = min(errors.gate_area(transistors, "vref", {"fb1"}), errors.gate_area(transistors, "fbi", {"fb2"}))
    fold_area = min(errors.gate_area(transistors, "pb", {"fb1"}), errors.gate_area(transistors, "pb", {"fb2"}))
    mirror_area = min(errors.gate_area(transistors, "nm", {"xs1_nmb"}), errors.gate_area(transistors, "nm", {"xs1_n1b"}))
    offset = errors.offset_sigma(kit["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"], pair_area,
                                 kit["sw_mm_vth0_sky130_fd_pr__pfet_01v8"], fold_area, fold_gm,
                                 kit["sw_mm_vth0_sky130_fd_pr__nfet_01v8"], mirror_area, p10.gm_mirror, p10.gm1)
    say("offset_sigma_mv", offset * 1e3)

    resistors = core_circuit.resistors()
    top_units, bottom_units = errors.divider_units(resistors, "vout", "fb", "vss")
    chain = [r for r in resistors if r.nodes[0] != r.nodes[1] and "fb" in r.nodes[:2]]
    width, length = errors.resistor_size(chain[0])
    unit_sigma = kit["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(width * length)
    divider = errors.ratio_sigma(p10.beta, unit_sigma, top_units, bottom_units)
    say("divider_sigma_pct", divider * 100)
    mismatch = math.hypot(offset / p10.beta / vout, divider)
    say("error_pct", (abs(regulation) + abs(line)) / vout * 100)
    say("error_mismatch_3sigma_pct", 3 * mismatch * 100)

    # NOISE AT 10 MA
    vrms, density, _ = noise_figures(p10, results["fast_10ma"]["noise"])
    say("noise_vrms_uv", vrms * 1e6)
    say("noise_density_1khz_nv", density * 1e9)
    thermal = math.sqrt(4 * BOLTZMANN * (float(env["SIGNOFF_TEMP"]) + 273.15) * p10.r_divider) / p10.beta
    say("divider_thermal_density_nv", thermal * 1e9)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        sys.exit(1)
