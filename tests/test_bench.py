import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, errors, fit, loop, spice  # noqa: E402
from test_loop import miller  # noqa: E402

NAMES = ["op_vout", "op_pg", "pass_gm", "operating_done"]


def test_figures_read_from_a_cut_run():
    values = spice.figures((CASES / "operating_figures.log").read_text(), NAMES)
    assert values["op_vout"] == pytest.approx(1.199996553148)
    assert values["pass_gm"] == pytest.approx(0.09428234509906)


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="op_vout"):
        spice.figures((CASES / "operating_missing.log").read_text(), NAMES)


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.figures((CASES / "operating_garbled.log").read_text(), NAMES)


def test_loop_data_read_from_a_cut_run():
    frequency, values = spice.complex_table(CASES / "tian_rows.txt", 2)
    assert frequency[0] == 1.0
    assert values[0, 0] == pytest.approx(3.965493445180e5 - 1.049223282125e6j)


@pytest.mark.parametrize("name", ["tian_truncated.txt", "tian_nan.txt", "no_such_file.txt"])
def test_broken_loop_data_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.complex_table(CASES / name, 2)


@pytest.mark.parametrize("pairs, worst", [
    ([(1.05, 1.0), (0.8, 1.0), (2.0, 2.0), (0.3, 0.3)], 20.0),
    ([(0.3, 0.3), (2.0, 2.0), (0.8, 1.0), (1.05, 1.0)], 20.0),
    ([(2.0, 1.0), (1.0, 2.0)], 100.0),
    ([(1.0, 2.0), (2.0, 1.0)], 100.0),
])
def test_ugf_error_is_the_worst_against_the_transistor(pairs, worst):
    assert bench.ugf_error(pairs) == pytest.approx(worst)


def test_ugf_error_needs_a_crossing():
    with pytest.raises(ValueError):
        bench.ugf_error([])


def _measured(p, hz):
    """Admittances that a port measurement would give for the core of p."""
    values = loop.matrix(p, 2j * math.pi * hz, core_only=True)
    table = {(row, column): values[i, j] for i, row in enumerate(loop.NODES) for j, column in enumerate(loop.NODES)}
    for row in loop.NODES:
        table[(row, "vin")] = 0j
    return table


def test_fit_recovers_the_parameters_it_was_given():
    p = miller(r2=math.inf, fbi_farads=50e-15, r_divider=53e3)
    p.gm2, p.stage2_pole, p.gmff1, p.rz, p.g_pg = 117e-6, 5.8e8, 32e-6, 740.0, 1.5e-6
    p.gm_sense_down, p.g_db, p.gm_boost_down, p.g_gb = 6.7e-6, 8.1e-6, 122e-6, 0.6e-6
    p.gm_sense_up, p.g_du, p.gm_boost_up, p.g_gu = 2.3e-6, 1.8e-6, 29e-6, 1e-6
    p.gds_cascode1, p.gds_cascode2, p.g_fb1, p.g_fb2 = 0.31e-6, 0.32e-6, 1.8e-6, 1.9e-6
    p.cm1a, p.cm2, p.cmp, p.cb, p.cu = 1.9e-12, 2.76e-12, 2.18e-12, 0.48e-12, 0.48e-12
    p.beta = 2 / 3
    couplings = {tuple(sorted(pair)): getattr(p, name) for name, pair in fit.NAMED_PAIRS.items()}
    cap_hz = 1e6
    # gm 90 mS and gds 7.5 mS of the pass device, 0.5 mS of M21
    passive_low = {("vout", "pg"): 0.09 + 0j, ("vout", "vout"): 0.008 + 0j, ("vout", "n1"): 0.0008 + 0j,
                   ("vout", "vin"): -0.0975 + 0j}
    passive = {("pg", "vout"): -2j * math.pi * cap_hz * 40e-15, ("pg", "pg"): 2j * math.pi * cap_hz * 1.2e-12,
               ("vout", "pg"): 0.09 - 2j * math.pi * cap_hz * 0.36e-12, ("n1", "vout"): 0j, ("n1", "n1"): 0j,
               ("vout", "n1"): 0.0008 + 0j, ("vout", "vout"): 0.008 + 2j * math.pi * cap_hz * 0.4e-12}
    fitted = fit.loop(_measured(p, fit.LOW_HZ), _measured(p, cap_hz), cap_hz, passive_low, passive,
                      couplings, math.inf, 100e-12)
    for name in ("gm1", "gmfb1", "gmfb2", "gds_cascode1", "g_fb1", "g_nm", "gm_mirror", "g_n1", "gm2",
                 "gmff1", "rz", "g_pg", "gm_boost_down", "gm_sense_down", "gm_boost_up", "beta", "r_divider"):
        assert getattr(fitted, name) == pytest.approx(getattr(p, name), rel=1e-6), name
    assert fitted.stage2_pole == pytest.approx(p.stage2_pole, rel=1e-3)
    assert fitted.c_gd == pytest.approx(40e-15)
    assert fitted.c_gs == pytest.approx(1.16e-12)
    assert fitted.gm_pass == pytest.approx(0.09)
    assert fitted.gds_pass == pytest.approx(0.0075)
    assert fitted.gds21 == pytest.approx(0.0005)
    assert fitted.c_rest[("fbi", "fbi")] == pytest.approx(50e-15)
    assert max(abs(v) for k, v in fitted.g_rest.items()) < 1e-12


def test_load_regulation_integrates_the_output_resistance():
    # 2 mOhm up to 10 mA, 4 mOhm at 20 mA: -(10m*2m + 10m*3m) = -50 uV, in either order
    assert errors.load_regulation([0, 10e-3, 20e-3], [2e-3, 2e-3, 4e-3]) == pytest.approx(-50e-6)
    assert errors.load_regulation([20e-3, 10e-3, 0], [4e-3, 2e-3, 2e-3]) == pytest.approx(-50e-6)


def test_divider_ratio_sigma():
    # 4 over 8 units of 1% each: (1/3)*1%*sqrt(1/4 + 1/8) = 0.2041%
    assert errors.ratio_sigma(2 / 3, 0.01, 4, 8) == pytest.approx(0.002041, rel=1e-3)


def test_offset_sigma_refers_each_pair_by_its_gm():
    # pair 10 mV/sqrt(20), fold 10 mV/sqrt(48) times 2, mirror none
    sigma = errors.offset_sigma(0.01, 20, 0.01, 48, 2.0, 0.01, 48, 0.0, 1.0)
    assert sigma == pytest.approx(math.sqrt(2 * 0.01 ** 2 / 20 + 2 * (0.02 ** 2) / 48), rel=1e-9)


def test_bench_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_model_curve_written_for_the_datasheet(tmp_path):
    from datasheet.waveforms import read_columns

    frequency = np.logspace(0, 9, 91)
    gain = -1e4 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 1e7)
    bench.write_curve(tmp_path / "model_loop.txt", frequency, gain)
    data = read_columns(tmp_path / "model_loop.txt", ["frequency", "gain_db", "phase_deg"])
    at_pole = np.argmin(abs(data["frequency"] - 1e3))
    assert data["gain_db"][0] == pytest.approx(80, abs=0.01)
    assert data["gain_db"][at_pole] == pytest.approx(80 - 3.01, abs=0.01)
    # a negative loop starts at 180 degrees and loses 45 at the first pole
    assert data["phase_deg"][0] - data["phase_deg"][at_pole] == pytest.approx(45, abs=0.1)
    assert data["phase_deg"][-1] < data["phase_deg"][0] - 170
