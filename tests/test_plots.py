import pytest
from PIL import Image

from datasheet.netlists import NetlistError, describe, read_cells
from datasheet.plots import FAST_STEP, LOWPOWER_STEP, Run, plot_load_step

HEADS = {True: "* {name}, extracted by Magic", False: "* {name}"}


def cells_file(path, blocks):
    lines = ["* The cells of bench ds_load_step"]
    for name, extracted in blocks.items():
        lines += [HEADS[extracted].format(name=name), f".subckt {name} vin vss", "X0 vin vss vss vss model", f".ends {name}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_all_extracted(tmp_path):
    path = cells_file(tmp_path / "cells.spice", {"zinlo_bias": True, "zinlo_core": True, "zinlo_pass": True})
    cells = read_cells(path)
    assert cells == {"zinlo_bias": True, "zinlo_core": True, "zinlo_pass": True}
    assert describe(cells) == "bias, core and pass extracted"


def test_core_alone_extracted(tmp_path):
    path = cells_file(tmp_path / "cells.spice", {"zinlo_bias": False, "zinlo_core": True, "zinlo_pass": False})
    assert describe(read_cells(path)) == "core extracted, bias and pass schematic"


def test_inner_subcircuits_ignored(tmp_path):
    path = cells_file(tmp_path / "cells.spice", {"zinlo_core": False})
    path.write_text(path.read_text() + ".subckt zinlo_stage1 vin vss\n.ends zinlo_stage1\n")
    assert read_cells(path) == {"zinlo_core": False}


def test_cell_without_header(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench ds_loop\n.subckt zinlo_core vin vss\n.ends zinlo_core\n")
    with pytest.raises(NetlistError, match=":2: cell zinlo_core has no line above it"):
        read_cells(path)


def test_no_block(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench ds_loop\n")
    with pytest.raises(NetlistError, match="none of zinlo_bias"):
        read_cells(path)


def test_no_netlist(tmp_path):
    with pytest.raises(NetlistError, match="left no netlist"):
        read_cells(tmp_path / "cells.spice")


@pytest.mark.parametrize("step", [FAST_STEP, LOWPOWER_STEP], ids=["fast", "lowpower"])
def test_load_step_plot(tmp_path, step):
    run = Run(tmp_path, "step.tt", "ds_step", "tt")
    run.path.mkdir(parents=True)
    cells_file(run.path / "cells.spice", {"zinlo_bias": True, "zinlo_core": True, "zinlo_pass": True})
    rise, fall = step["edges"]
    lines = [" time v(vout) i(vmeter)"]
    for index in range(801):
        time = (fall + step["span"]) * index / 800
        lines.append(f" {time*1e-6:.6e} {1.2 - 0.1*(rise <= time < rise + 0.5):.4f} {2e-3*(rise <= time < fall):.4e}")
    (run.path / step["waveform"]).write_text("\n".join(lines) + "\n")

    plot_load_step([run], tmp_path / "step.png", "0000000", **step)
    description = Image.open(tmp_path / "step.png").info["Description"]
    assert f"{run.path} (bias, core and pass extracted)" in description
    assert description.endswith("at commit 0000000")
