import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop  # noqa: E402

FREQUENCY = np.logspace(0, 10, 2001)


def test_one_pole_crossing_and_margin():
    gain, pole = 1000.0, 1e3
    crossing, margin, count = loop.crossing(FREQUENCY, gain / (1 + 1j * FREQUENCY / pole))
    # |L| = 1 at f = pole*sqrt(gain^2 - 1), 999.9995 kHz; margin 180 - atan(999.9995) = 90.057 deg
    assert crossing == pytest.approx(999999.5, rel=2e-3)
    assert margin == pytest.approx(90.057, abs=0.1)
    assert count == 1


def test_two_pole_crossing_and_margin():
    gain, first, second = 1e4, 100.0, 1e6
    response = gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    crossing, margin, _ = loop.crossing(FREQUENCY, response)
    # f^2 solves (1 + f^2/100^2)(1 + f^2/1e12) = 1e8: 786.15 kHz, margin 180 - 89.993 - 38.173 deg
    assert crossing == pytest.approx(786151, rel=2e-3)
    assert margin == pytest.approx(51.835, abs=0.1)


def test_positive_feedback_is_refused():
    with pytest.raises(ValueError, match="positive"):
        loop.crossing(FREQUENCY, -1000 / (1 + 1j * FREQUENCY / 1e3))


def test_no_crossing_is_refused():
    with pytest.raises(ValueError, match="never crosses"):
        loop.crossing(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e3))


def _two_crossings(first_worse):
    # gain of 10 up to 1 kHz, under unity from 10 kHz to 1 MHz, above it again to 10 MHz
    magnitude = np.interp(np.log10(FREQUENCY), [0, 3, 4, 6, 6.5, 7, 10], [20, 20, -10, -10, 10, 10, -40])
    lags = (-150, -60) if first_worse else (-60, -150)
    phase = np.where(FREQUENCY < 1e5, lags[0], lags[1])
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_of_several_crossings_in_either_order(first_worse):
    crossing, margin, count = loop.crossing(FREQUENCY, _two_crossings(first_worse))
    assert count == 3
    assert margin == pytest.approx(30, abs=1)
    if first_worse:
        assert 1e3 < crossing < 1e4
    else:
        assert crossing > 1e6


def test_tian_reduces_to_the_voltage_ratio_at_an_ideal_break():
    assert loop.tian(np.array([50 - 20j]), np.array([1e12]))[0] == pytest.approx(50 - 20j, rel=1e-9)


def miller(gm1=100e-6, r1=10e6, gm2=1e-3, r2=100e3, cc=2e-12, cl=1e-12, fbi_farads=0.0, r_divider=1e12):
    """ZINLO's nodal equations reduced to a two-stage Miller amplifier: stage 1 into n1, M21 as the
    second stage onto vout, Cm1b as the Miller capacitor; every other node tied off."""
    parameters = loop.Loop(
        gm1=gm1, g_fb1=0, g_fb2=0, gmfb1=1e-3, gmfb2=1e-3, gds_cascode1=0, gds_cascode2=0,
        g_nm=1e-3, gm_mirror=1e-3, g_n1=1 / r1,
        gm2=0, stage2_pole=math.inf, gmff1=0, g_pg=1, rz=1,
        g_gb=1, gm_sense_down=0, g_db=1, gm_boost_down=0, g_gu=1, gm_sense_up=0, g_du=1, gm_boost_up=0,
        gm_pass=0, gds_pass=0, c_gs=0, c_gd=0, c_dg=0,
        gmff2=gm2, gds21=0, c_gs21=0, c_gd21=0, c_dg21=0, c_out_pass=0,
        beta=0.5, r_divider=r_divider, r_load=r2, c_load=cl,
        cm1a=0, cm1b=cc, cm2=0, cmp=0, cb=0, cu=0)
    if fbi_farads:
        parameters.c_rest[("fbi", "fbi")] = fbi_farads
    return parameters


def test_nodal_equations_give_a_miller_amplifier():
    p = miller()
    dc = loop.open_response(p, [0.0])[0]
    # stage 1 non-inverting, M21 inverting: -gm1*R1*gm2*R2 = -1e5
    assert dc.real == pytest.approx(-1e5, rel=1e-3)

    # dominant pole 1/(R1*Cc*(1 + gm2*R2) + R2*(Cc + CL)) = 494.97 rad/s, 78.78 Hz
    frequency = np.logspace(0, 4, 4001)
    magnitude = np.abs(loop.open_response(p, 2j * np.pi * frequency))
    corner = frequency[np.argmin(np.abs(magnitude - abs(dc) / math.sqrt(2)))]
    assert corner == pytest.approx(78.78, rel=0.01)

    # unity gain near gm1/(2 pi Cc) = 7.96 MHz
    frequency = np.logspace(6, 8, 4001)
    magnitude = np.abs(loop.open_response(p, 2j * np.pi * frequency))
    unity = frequency[np.argmin(np.abs(np.log(magnitude)))]
    assert unity == pytest.approx(7.96e6, rel=0.03)

    # right-half-plane zero at s = +gm2/Cc: the gain vanishes there and not at its mirror image
    zero = 1e-3 / 2e-12
    assert abs(loop.open_response(p, [zero])[0]) < 1e-6 * abs(dc)
    # at s = -gm2/Cc the two poles leave 1e5*2/(1.01e6*0.5) = 0.396
    assert abs(loop.open_response(p, [-zero])[0]) > 0.1


def test_tap_break_of_the_miller_amplifier():
    # The divider is the only load, 40 kOhm, and low in impedance beside the gate at fbi.
    p = miller(r2=math.inf, fbi_farads=1e-18, r_divider=10e3)
    crossing, margin, _ = loop.crossing(FREQUENCY, loop.tap_break(p, FREQUENCY))
    # beta*gm1/(2 pi Cc) = 3.98 MHz; margin 90 - atan(3.98/159) - atan(3.98/79.6) = 85.7 deg
    assert crossing == pytest.approx(3.98e6, rel=0.03)
    assert margin == pytest.approx(85.7, abs=1.0)


def test_closed_loop_gain_is_one_over_beta():
    p = miller(r2=math.inf, fbi_farads=1e-18, r_divider=10e3)
    # the loop inverts from fbi to fb, so a volt in series with fbi moves vout by -1/beta
    assert loop.closed_response(p, [1.0], "input")[0].real == pytest.approx(-2.0, rel=1e-3)
