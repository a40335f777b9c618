import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
import straps  # noqa: E402

CASES = Path(__file__).parent / "cases"
WIDTH = {"met1": 0.2, "met2": 0.2}  # 0.1 ohm a square on each, so 0.25 ohm per um along a strip


def kit():
    return straps.read_tech_lef((CASES / "tech_lef_values.lef").read_text())


def strip(fingers, cuts, length=10000, run=10000):
    return {"fingers": fingers, "mcon": cuts, "via1": cuts, "via2": cuts, "length": length, "run": run}


def strap(length=1.0, width=10.0):
    return ("met3", length, width, 0.0)


def test_reads_cut_and_sheet_values():
    values = kit()
    assert values["mcon"]["ohm"] == 20.0
    assert values["via1"]["ohm"] == 10.0
    assert values["met3"]["ohm"] == 0.05
    assert values["via2"]["ma"] == 0.5


def test_one_strip_is_its_cuts_in_parallel_and_its_strap():
    # 10 cuts of 20, 10 and 10 ohm: 2 + 1 + 1 ohm; a 1 x 10 um strap at 0.05 ohm: 0.005 ohm
    report, _ = straps.budget(kit(), {"vin": [strip(2, 10)]}, {"vin": strap()}, {}, WIDTH, 40)
    assert report["vin"]["strips"] == pytest.approx(4.0)
    assert report["vin"]["strap"] == pytest.approx(0.005)


def test_strips_share_the_current_by_their_fingers():
    # two equal strips in parallel halve the resistance of one
    report, _ = straps.budget(kit(), {"vin": [strip(1, 10), strip(1, 10)]}, {"vin": strap()}, {}, WIDTH, 40)
    assert report["vin"]["strips"] == pytest.approx(2.0)


def test_current_along_the_strip_beyond_its_via2_run():
    # 4 of 10 um without via2: 0.25 ohm/um * 6**2 / (3 * 10) = 0.3 ohm on top of the cuts
    report, _ = straps.budget(kit(), {"vin": [strip(2, 10, run=4000)]}, {"vin": strap()}, {}, WIDTH, 40)
    assert report["vin"]["strips"] == pytest.approx(4.3)


def test_busiest_cut_is_found_in_either_order():
    # the strip of three fingers takes 30 of 40 mA through 10 cuts: 3 mA a cut
    small, large = strip(1, 10), strip(3, 10)
    for group in ([small, large], [large, small]):
        _, peaks = straps.budget(kit(), {"vout": group}, {"vout": strap()}, {"vout": 40}, WIDTH, 40)
        assert peaks["vout"]["mcon"] == pytest.approx(3.0)
        assert peaks["vout"]["via3"] == pytest.approx(1.0)
        assert peaks["vout"]["met3"] == pytest.approx(4.0)


def test_via3_field_adds_its_cuts_in_parallel():
    report, _ = straps.budget(kit(), {"vout": [strip(2, 10)]}, {"vout": strap()}, {"vout": 80}, WIDTH, 40)
    assert report["vout"]["via3"] == pytest.approx(0.1)


def test_a_layer_missing_from_the_tech_lef_fails():
    text = (CASES / "tech_lef_values.lef").read_text().replace("RESISTANCE 8.0 ;", "")
    with pytest.raises(straps.StrapError, match="via3"):
        straps.read_tech_lef(text)


def test_a_missing_tech_lef_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(straps.StrapError, match="missing"):
        straps.kit_values()


def test_a_net_without_strips_fails():
    with pytest.raises(straps.StrapError, match="no strips"):
        straps.budget(kit(), {"vin": []}, {"vin": strap()}, {}, WIDTH, 40)
