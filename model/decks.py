from dataclasses import dataclass

# model nodes of the core: name in the model, net in the deck
CORE_NODES = {
    "fbi": "fbi", "fb": "fb", "vout": "vout", "n1": "n1", "pg": "pg",
    "fb1": "xcore.fb1", "fb2": "xcore.fb2", "nm": "xcore.nm", "pgz": "xcore.pgz",
    "gb": "xcore.xs2_gb", "db": "xcore.xs2_db", "gu": "xcore.xs2_gu", "du": "xcore.xs2_du",
}
PASS_NODES = {"pg": "pgp", "n1": "n1p", "vout": "voutp"}
SENSE_OHMS = 1.0  # noiseless, for reading short-circuit noise currents
CAP_HZ = 1e6
STAGE1_INNER = ("fb1", "fb2", "nm")


@dataclass(frozen=True)
class Case:
    name: str
    load: float      # A
    lowpower: bool
    cload: float     # F
    noise: bool = False


def _common(header, netlist, vdd, case):
    mode = vdd if case.lowpower else 0.0
    return f"""\
.include {header}
.include {netlist}

* SUPPLY, REFERENCE AND MODE
vsupply vin 0 dc {vdd} ac 0
vreference reference 0 0.8
rreference reference vref 1k noisy=0
creference vref 0 10p
vmode mode 0 {mode}
rmode mode lpm 1k
xbias vin 0 lpm nb nc pb pc ffon zinlo_bias
"""


def operating(header, netlist, vdd, case, mim_sizes):
    """Closed loop at the case's load: operating point and the loop broken at the tap."""
    lines = [f"ZINLO model bench, operating point and tap break, {case.name}", _common(header, netlist, vdd, case)]
    lines.append(f"""\
* REGULATOR, TAP BREAK AND LOAD
xcore vin 0 vref fb fbi vout n1 pg ffon nb nc pb pc zinlo_core
xpass vin 0 pg n1 vout ffon zinlo_pass
vinject fbi fb dc 0 ac 0
iinject 0 fbi dc 0 ac 0
iload vout 0 dc {case.load}
cload vout 0 {case.cload}
""")
    lines.append("* MIM UNITS, driven alone")
    for k, (w, l) in enumerate(mim_sizes):
        lines.append(f"vmimtop{k} mimtop{k} 0 dc 0 ac 1\nvmimbottom{k} mimbottom{k} 0 dc 0\n"
                     f"xmim{k} mimtop{k} mimbottom{k} sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}")
    control = [".control", "set numdgt=12", "op"]
    for node, net in CORE_NODES.items():
        control += [f"let op_{node} = v({net})", f"print op_{node}"]
    for net in ("ffon", "vref", "pb"):
        control += [f"let op_{net} = v({net})", f"print op_{net}"]
    control += [
        "* voltage injection",
        "alter @vinject[acmag] = 1",
        "ac dec 40 1 10g",
        "let voltagegain = -v(fb)/v(fbi)",
        "set voltageplot = $curplot",
        "* current injection",
        "alter @vinject[acmag] = 0",
        "alter @iinject[acmag] = 1",
        "ac dec 40 1 10g",
        "let returned = i(vinject)",
        "let currentgain = returned/(1 - returned)",
        "let fromvoltage = {$voltageplot}.voltagegain",
        "wrdata tian.txt fromvoltage currentgain",
        "* MIM units",
        "alter @iinject[acmag] = 0",
        f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
    ]
    for k in range(len(mim_sizes)):
        control += [f"let mim{k}_f = imag(i(vmimbottom{k}))/(2*pi*{CAP_HZ:g})", f"print mim{k}_f"]
    control += ['echo "operating_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines + control)


def ports(header, netlist, vdd, case, held):
    """Core and pass block apart, every model node held at its operating point; each node driven in
    turn. The fold sources' bias pb is tied on last, through a resistor that was open until then,
    to read the fold sources' gm."""
    lines = [f"ZINLO model bench, port measurements, {case.name}", _common(header, netlist, vdd, case)]
    lines.append("* CORE, EVERY MODEL NODE HELD")
    lines.append("xcore vin 0 vref fb fbi vout n1 pg ffon nb nc pb pc zinlo_core")
    sensed = []
    for node, net in CORE_NODES.items():
        lines.append(f"vh_{node} {net} 0 dc {held[node]!r} ac 0")
        sensed.append(f"vh_{node}")
    lines.append(f"rtie_pb pb tie_pb 1e15\nvtie_pb tie_pb 0 dc {held['pb']!r} ac 0")
    lines.append("* PASS BLOCK, ITS PORTS HELD")
    lines.append("* ffon is held apart, so that the supply's column sees the pass device alone")
    lines.append("xpass vin 0 pgp n1p voutp ffonp zinlo_pass")
    lines.append(f"vffon_pass ffonp 0 dc {held['ffon']!r} ac 0")
    for node, net in PASS_NODES.items():
        lines.append(f"vp_{node} {net} 0 dc {held[node]!r} ac 0")
        sensed.append(f"vp_{node}")

    control = [".control", "set numdgt=12", "op"]
    drives = [f"vh_{node}" for node in CORE_NODES] + [f"vp_{node}" for node in PASS_NODES] + ["vsupply"]
    for drive in drives:
        control += [f"alter @{drive}[acmag] = 1", f"ac dec 1 10 {CAP_HZ:g}",
                    f"wrdata y_{drive}.txt " + " ".join(f"i({name})" for name in sensed),
                    f"alter @{drive}[acmag] = 0"]
    control += ["alter rtie_pb = 1e-3", "op", "alter @vtie_pb[acmag] = 1", f"ac dec 1 10 {CAP_HZ:g}",
                "wrdata y_vtie_pb.txt " + " ".join(f"i({name})" for name in sensed)]
    control += ['echo "ports_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines + control), drives, sensed


def noise(header, netlist, vdd, case, held):
    """Short-circuit noise currents into n1 and fb, stage 1's inner nodes free and the rest held."""
    lines = [f"ZINLO model bench, noise currents, {case.name}", _common(header, netlist, vdd, case)]
    lines.append("xcore vin 0 vref fb fbi vout n1 pg ffon nb nc pb pc zinlo_core")
    for node, net in CORE_NODES.items():
        if node in STAGE1_INNER:
            continue
        if node in ("n1", "fb"):
            lines.append(f"rsense_{node} {net} hold_{node} {SENSE_OHMS} noisy=0")
            net = f"hold_{node}"
        lines.append(f"vh_{node} {net} 0 dc {held[node]!r} ac 0")
    control = [".control", "op", "alter @vh_fbi[acmag] = 1"]
    for node in ("n1", "fb"):
        control += [f"noise v({node}, hold_{node}) vh_fbi dec 40 10 100k", "setplot previous",
                    f"wrdata noise_{node}.txt onoise_spectrum"]
    control += ['echo "noise_done = 1"', ".endc", ".end", ""]
    return "\n".join(lines + control)
