import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import stress  # noqa: E402

CASES = Path(__file__).parent / "cases"
LISTING = (CASES / "stress_listing.txt").read_text()
WAVES = (CASES / "stress_waves.raw").read_text()
DEVICE_C = [line for line in LISTING.splitlines() if "xc.msky130" in line][0]
DEVICE_E = [line for line in LISTING.splitlines() if "xe.msky130" in line][0]


def folder(tmp_path, listing=LISTING, waves=WAVES):
    (tmp_path / stress.LISTING).write_text(listing)
    if isinstance(waves, bytes):
        (tmp_path / stress.WAVEFORMS).write_bytes(waves)
    else:
        (tmp_path / stress.WAVEFORMS).write_text(waves)
    return tmp_path


def figures(lines):
    values = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def judged(tmp_path, **inputs):
    path = folder(tmp_path, **inputs)
    devices, _ = stress.read_listing(path / stress.LISTING)
    time, voltages = stress.read_raw(path / stress.WAVEFORMS)
    return {device["name"]: device for device in stress.stress(devices, time, voltages)}


def binary(text):
    # the same waveforms as an ngspice binary rawfile
    header, values = text.split("Values:\n")
    rows = [[float(word) for word in line.split()[1:]] for line in values.splitlines() if line.strip()]
    data = b"".join(struct.pack("<%dd" % len(row), *row) for row in rows)
    return (header + "Binary:\n").encode() + data


# KNOWN ANSWER
def test_known_answer(tmp_path):
    lines = stress.report(folder(tmp_path))
    assert figures(lines) == {
        "thin_devices": 3, "thin_v": pytest.approx(1.8, abs=1e-4), "thin_time_us": pytest.approx(1.0),
        "thick_devices": 2, "thick_v": pytest.approx(4.0, abs=1e-4), "thick_time_us": pytest.approx(3.0)}
    assert ("worst thin device: xdut.xs1.xc (sky130_fd_pr__nfet_01v8_lvt), drain to gate, "
            "1.8000 V at 1.0000 us") in lines
    assert ("worst thick device: xdut.xe (sky130_fd_pr__nfet_g5v0d10v5), gate to bulk, "
            "4.0000 V at 3.0000 us") in lines
    assert ("not judged, not transistors: 2 capacitors, 1 resistors in "
            "subcircuits (the kit's res_high_po and cap_mim_m3_1 among them), and 3 testbench "
            "elements") in lines


def test_each_device(tmp_path):
    devices = judged(tmp_path)
    expected = {
        "xdut.xa": ("thin", "sky130_fd_pr__nfet_01v8", 1.2, ("drain", "source"), 2e-6),
        "xdut.xb": ("thin", "sky130_fd_pr__pfet_01v8", 1.7, ("drain", "source"), 2e-6),
        "xdut.xs1.xc": ("thin", "sky130_fd_pr__nfet_01v8_lvt", 1.8, ("drain", "gate"), 1e-6),
        "xdut.xd": ("thick", "sky130_fd_pr__pfet_g5v0d10v5", 3.1, ("drain", "source"), 2e-6),
        "xdut.xe": ("thick", "sky130_fd_pr__nfet_g5v0d10v5", 4.0, ("gate", "bulk"), 3e-6)}
    assert set(devices) == set(expected)
    for name, (kind, model, volts, pair, time) in expected.items():
        device = devices[name]
        assert (device["class"], device["model"], device["pair"]) == (kind, model, pair)
        assert device["volts"] == pytest.approx(volts, abs=1e-9)
        assert device["time"] == pytest.approx(time)
    assert devices["xdut.xe"]["nodes"] == ["xdut.e_d", "xdut.e_g", "xdut.e_s", "0"]


def test_binary_rawfile(tmp_path):
    assert figures(stress.report(folder(tmp_path, waves=binary(WAVES)))) == \
        figures(stress.report(folder(tmp_path)))


@pytest.mark.parametrize("model, kind", [
    ("sky130_fd_pr__nfet_01v8", "thin"), ("sky130_fd_pr__pfet_01v8_hvt", "thin"),
    ("sky130_fd_pr__nfet_01v8_lvt", "thin"), ("sky130_fd_pr__pfet_g5v0d10v5", "thick"),
    ("sky130_fd_pr__nfet_g5v0d10v5", "thick"), ("sky130_fd_pr__nfet_g5v0d16v0", None),
    ("sky130_fd_pr__nfet_05v0_nvt", None), ("nshort_model", None)])
def test_oxide_class(model, kind):
    assert stress.oxide(model) == kind


# EITHER ORDER
def test_device_order(tmp_path):
    # the worst devices listed first instead of last
    reordered = LISTING.replace(DEVICE_C + "\n", "").replace(DEVICE_E + "\n", "")
    reordered = reordered.replace("  7930 : vref", DEVICE_E + "\n" + DEVICE_C + "\n  7930 : vref")
    assert reordered.index(DEVICE_C) < reordered.index("xa.msky130")
    lines = stress.report(folder(tmp_path, listing=reordered))
    assert figures(lines)["thin_v"] == pytest.approx(1.8, abs=1e-4)
    assert figures(lines)["thick_v"] == pytest.approx(4.0, abs=1e-4)
    assert any(line.startswith("worst thin device: xdut.xs1.xc ") for line in lines)


def test_worst_device_changes_with_values(tmp_path):
    # b_d at 2 us falls to 1.3 V, so xb reads 2.0 V and passes xc
    waves = WAVES.replace(" 2	2e-6 3.3 0.8 0 1.2 0.9 1.6 ", " 2	2e-6 3.3 0.8 0 1.2 0.9 1.3 ")
    lines = stress.report(folder(tmp_path, waves=waves))
    assert figures(lines)["thin_v"] == pytest.approx(2.0, abs=1e-4)
    assert figures(lines)["thin_time_us"] == pytest.approx(2.0)
    assert any(line.startswith("worst thin device: xdut.xb (sky130_fd_pr__pfet_01v8), drain to source")
               for line in lines)


def test_time_order(tmp_path):
    # xe's gate peaks at 1 us instead of 3 us
    waves = WAVES.replace("3.0 1.2 0.9 -1e-4\n 3", "3.0 1.2 0.9 -1e-4\n 3")
    waves = waves.replace("2.0 1.2 0.9 -1e-4", "2.0 4.6 0.9 -1e-4")
    device = judged(tmp_path, waves=waves)["xdut.xe"]
    assert device["volts"] == pytest.approx(4.6)
    assert device["pair"] == ("gate", "bulk")
    assert device["time"] == pytest.approx(1e-6)


def test_pair_order(tmp_path):
    # xc's source falls to -1.9 V at 2 us, so a later pair (source to bulk) is worst
    waves = WAVES.replace("0.5 0.25 0.2 1.5", "0.5 -1.9 0.2 1.5")
    device = judged(tmp_path, waves=waves)["xdut.xs1.xc"]
    assert device["volts"] == pytest.approx(2.7)
    assert device["pair"] == ("gate", "source")
    assert device["time"] == pytest.approx(2e-6)


def test_terminal_order(tmp_path):
    # xa's drain node given as its bulk moves the worst pair, not its value
    listing = LISTING.replace("xdut.a_d xdut.a_g 0 0", "0 xdut.a_g 0 xdut.a_d")
    device = judged(tmp_path, listing=listing)["xdut.xa"]
    assert device["pair"] == ("drain", "bulk")
    assert device["volts"] == pytest.approx(1.2)


def test_no_thick_device(tmp_path):
    listing = LISTING.replace(DEVICE_E + "\n", "").replace(
        [line for line in LISTING.splitlines() if "xd.msky130" in line][0] + "\n", "")
    lines = stress.report(folder(tmp_path, listing=listing))
    values = figures(lines)
    assert values["thick_devices"] == 0
    assert "thick_v" not in values


# BAD INPUT
def test_missing_listing(tmp_path):
    folder(tmp_path)
    (tmp_path / stress.LISTING).unlink()
    with pytest.raises(stress.StressError, match="no such listing"):
        stress.report(tmp_path)


def test_missing_waveforms(tmp_path):
    folder(tmp_path)
    (tmp_path / stress.WAVEFORMS).unlink()
    with pytest.raises(stress.StressError, match="no such waveform file"):
        stress.report(tmp_path)


def test_short_device_line(tmp_path):
    listing = LISTING.replace("xdut.d_d xdut.d_g vin vin xdut.xd:phv_model", "xdut.d_d xdut.d_g vin")
    with pytest.raises(stress.StressError, match="unparsed device line"):
        stress.report(folder(tmp_path, listing=listing))


def test_unparsed_listing_line(tmp_path):
    listing = LISTING.replace("  7930 : vref", "  7930 vref")
    with pytest.raises(stress.StressError, match=":4: unparsed listing line"):
        stress.report(folder(tmp_path, listing=listing))


def test_cut_listing(tmp_path):
    listing = LISTING.replace(" 21163 : .end\n", "")
    with pytest.raises(stress.StressError, match="no .end"):
        stress.report(folder(tmp_path, listing=listing))


def test_model_without_class(tmp_path):
    listing = LISTING.replace("msky130_fd_pr__nfet_01v8 xdut.a_d", "msky130_fd_pr__nfet_03v3_nvt xdut.a_d")
    with pytest.raises(stress.StressError, match="xdut.xa is a sky130_fd_pr__nfet_03v3_nvt, which has no oxide"):
        stress.report(folder(tmp_path, listing=listing))


def test_other_transistor(tmp_path):
    listing = LISTING.replace("  7930 : vref", "    40 : q.xdut.q1 c b e nokit_npn\n  7930 : vref")
    with pytest.raises(stress.StressError, match="neither a MOSFET nor a passive"):
        stress.report(folder(tmp_path, listing=listing))


def test_node_without_waveform(tmp_path):
    waves = WAVES.replace("v(xdut.e_s)", "v(xdut.e_x)")
    with pytest.raises(stress.StressError, match="node xdut.e_s of xdut.xe has no waveform"):
        stress.report(folder(tmp_path, waves=waves))


def test_cut_waveforms(tmp_path):
    waves = WAVES[:WAVES.rindex(" 3\t")]
    with pytest.raises(stress.StressError, match="4 points announced, fewer written"):
        stress.report(folder(tmp_path, waves=waves))
    with pytest.raises(stress.StressError, match="4 points announced, fewer written"):
        stress.report(folder(tmp_path, waves=binary(WAVES)[:-8]))


def test_not_a_number(tmp_path):
    waves = WAVES.replace("3.5 4.0 0.2", "3.5 4,0 0.2")
    with pytest.raises(stress.StressError, match="not a number"):
        stress.report(folder(tmp_path, waves=waves))


def test_nan(tmp_path):
    waves = WAVES.replace("3.5 4.0 0.2", "3.5 nan 0.2")
    with pytest.raises(stress.StressError, match="not finite"):
        stress.report(folder(tmp_path, waves=waves))


def test_exit_status(tmp_path, monkeypatch, capsys):
    folder(tmp_path, waves=WAVES.replace("No. Points: 4", "No. Points: 5"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main() == 1
    assert capsys.readouterr().out.startswith("Error: ")
    folder(tmp_path)
    assert stress.main() == 0
    assert "thin_v = 1.8000" in capsys.readouterr().out
