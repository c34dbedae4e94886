# ------------------------------------------------------------------
# test_decap.py             rail decoupling layout and its bench
# ------------------------------------------------------------------
import cmath
import math
import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from tests.benchrun import run_deck
from sailet import gds, kit
from sailet.cell import run_magic
from sailet.magic import Rect
from sailet.scpa.decap import GATE_FF_PER_UM2, LATCHUP_REACH, TM2_RUN, TM2_SPACE, TM2_WIDE, Decoupling, holds, subtract

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "decap_tt.txt"
SMALL = Decoupling(name="scpa_decap_small", fingers=40, damper_fingers=20, rows=2)

# four rows with the damping branch of 74 fingers that the cell had before
# it was doubled; the sizes of the limit cases below were found on it
FOUR_ROWS = Decoupling(damper_fingers=74, resistor_l=1.22, rows=4)


def placed(script):
    """Fingers of each generated MOS length and the (w, l) of each cap_cmim in a Magic script."""
    fingers, mims = Counter(), Counter()
    for line in script.splitlines():
        words = line.split()
        if words[:1] != ["magic::gencell"]:
            continue
        values = dict(zip(words[3::2], words[4::2]))
        if words[1] == "sg13g2::sg13_lv_nmos":
            fingers[float(values["l"])] += int(values["nf"])
        elif words[1] == "sg13g2::cap_cmim":
            mims[float(values["w"]), float(values["l"])] += 1
    return fingers, mims


def netlist_counts(netlist):
    fingers, mims = Counter(), Counter()
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        values = dict(field.split("=") for field in line.split() if "=" in field)
        if " sg13_lv_nmos " in line:
            fingers[float(values["l"].rstrip("u"))] += int(values["m"])
        elif " cap_cmim " in line:
            mims[float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))] += int(values["m"])
    return fingers, mims


# ------------------------- layout description ---------------------
@pytest.mark.parametrize("cell", [Decoupling(), SMALL, Decoupling(rows=9)], ids=["default", "small", "nine_rows"])
def test_drawn_fingers_and_caps_equal_the_netlist(cell):
    drawn = placed(cell.draw().finish("/dev/null"))
    listed = netlist_counts(cell.netlist())
    assert drawn == listed
    assert drawn[0] == {cell.finger_l: cell.fingers, cell.damper_finger_l: cell.damper_fingers}
    assert cell.drawn_fingers() == (cell.fingers, cell.damper_fingers)


def test_rows_set_the_aspect():
    square, tall = Decoupling(rows=5), Decoupling(rows=10)
    square.plan()
    tall.plan()
    assert tall.height > 1.8 * square.height and tall.width < 0.6 * square.width
    assert 0.8 < square.height / square.width < 1.25


@pytest.mark.parametrize("fingers, damper_fingers, split", [(394, 197, (4, 3)), (197, 394, (2, 5))])
def test_split_gives_the_shorter_rows_whichever_group_is_longer(fingers, damper_fingers, split):
    cell = Decoupling(fingers=fingers, damper_fingers=damper_fingers, finger_w=30.0, damper_finger_l=2.0, rows=7)
    assert cell.split() == split
    lengths = {low: max(cell.row_length(fingers, low, cell.finger_l),
                        cell.row_length(damper_fingers, 7 - low, cell.damper_finger_l))
               for low in range(1, 7)}
    assert lengths[split[0]] == min(lengths.values())


def test_every_mim_reaches_each_net_through_its_own_small_link():
    cell = Decoupling()
    rail, _ = cell.combs()
    straps = cell.vss_straps()
    links = cell.links()
    assert len(links) == len(cell.mims())
    for (x, y, w, l), (pad, plate) in zip(cell.mims(), links):
        mim = Rect(x, y, x + w, y + l)
        assert holds(mim, pad) and holds(mim, plate)
        assert any(holds(finger, pad) for finger in rail[1:])
        assert any(holds(strap, plate) for strap in straps)


def test_damping_channel_matches_the_hand_figure_of_the_two_um_fingers():
    """197 fingers of 30 by 2 um came to about 0.1 ohm with 4 kohm a square."""
    assert Decoupling(finger_w=30.0, damper_finger_l=2.0, damper_fingers=197).channel_ohm == \
        pytest.approx(0.113, abs=0.001)


def test_holes_are_cut_from_a_sheet():
    sheet = Rect(0, 0, 10, 10)
    pieces = subtract(sheet, [Rect(2, 2, 4, 8), Rect(6, -1, 8, 5), Rect(-1, 9, 11, 12)])
    area = sum((piece.x1 - piece.x0) * (piece.y1 - piece.y0) for piece in pieces)
    assert area == pytest.approx(100 - 12 - 10 - 10)
    for piece in pieces:
        for hole in (Rect(2, 2, 4, 8), Rect(6, -1, 8, 5)):
            assert piece.x1 <= hole.x0 or piece.x0 >= hole.x1 or piece.y1 <= hole.y0 or piece.y0 >= hole.y1


def test_every_generated_device_is_within_the_kit_finger_limit():
    cell = Decoupling()
    rows, _ = cell.plan()
    assert all(1 <= count <= kit.MOS_FINGER_MAX for row in rows for _, count in row.devices)
    assert all(kit.CMIM_SIDE_MIN <= side <= kit.CMIM_SIDE_MAX for _, _, w, l in cell.mims() for side in (w, l))


@pytest.mark.parametrize("change, words", [
    (dict(finger_l=1.005), "outside 0.13 to 1.0"),
    (dict(damper_finger_l=4.005), "outside 0.13 to 4.0"),
    (dict(finger_w=40.005), "outside 0.15 to 40.0"),
    (dict(finger_w=37.935), "N+ diffusion 20.0025 um from a substrate tap, over 20 um (LU.b)"),
    (dict(finger_w=0.145), "outside 0.15 to 40.0"),
    (dict(finger_w=30.001), "grid"),
    (dict(resistor_w=0.495), "under 0.5"),
    (dict(resistor_l=0.495), "under 0.5"),
    (dict(resistor_w=0.99, resistor_parts=2), "parts of 0.495 um are under 0.5"),
    (dict(resistor_w=160.22), "do not fit"),
    (dict(rows=1), "need one each"),
    (dict(fingers=2, damper_fingers=1, rows=4), "more than the fingers fill"),
    (dict(fingers=30, damper_fingers=1, rows=2, resistor_w=1.0, resistor_parts=1, finger_w=25.0), "too narrow"),
    (dict(finger_w=7.92), "no room for cap_cmim"),
    (dict(finger_w=17.62), "no room for its rail link"),
    (dict(fingers=2.5), "whole number"),
    (dict(resistor_parts=0), "whole number"),
])
def test_a_size_just_past_each_limit_is_refused(change, words, tmp_path):
    cell = replace(FOUR_ROWS, **change)
    with pytest.raises(kit.KitError, match=re.escape(words)):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change", [
    dict(finger_l=1.0, damper_finger_l=4.0, finger_w=37.93),
    dict(resistor_w=1.0, resistor_parts=2),
    dict(resistor_w=160.21),
    dict(fingers=31, damper_fingers=1, rows=2, resistor_w=1.0, resistor_parts=1, finger_w=25.0),
    dict(finger_w=7.925),
    dict(finger_w=17.625),
])
def test_a_size_at_each_limit_is_drawn(change):
    cell = replace(FOUR_ROWS, **change)
    assert "magic::gencell sg13g2::cap_cmim" in cell.draw().finish("/dev/null")


@pytest.mark.parametrize("change, words", [
    (dict(resistor_w=231.1), "do not fit"),
    (dict(resistor_w=231.09), None),
    (dict(finger_w=10.375), "no room for its rail link"),
    (dict(finger_w=10.38), None),
])
def test_the_drawn_cell_keeps_its_own_limits(change, words, tmp_path):
    cell = replace(Decoupling(), **change)
    if words is None:
        assert "magic::gencell sg13g2::cap_cmim" in cell.draw().finish("/dev/null")
        return
    with pytest.raises(kit.KitError, match=re.escape(words)):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", [Decoupling(), SMALL, Decoupling(rows=9)], ids=["default", "small", "nine_rows"])
def test_every_row_lies_within_reach_of_a_tap(cell):
    rows, _ = cell.plan()
    assert max(cell.latchup_reach(row) for row in rows) <= LATCHUP_REACH


def test_reach_of_the_bottom_row_matches_a_hand_figure():
    """The ring's tap ends 1.07 um below the first diffusion and a stripe starts 1.0 um above it."""
    cell = Decoupling()
    rows, _ = cell.plan()
    assert cell.latchup_reach(rows[0]) == pytest.approx((1.07 + cell.finger_w + 1.0) / 2)
    assert cell.latchup_reach(rows[2]) == pytest.approx((1.0 + cell.finger_w + 1.0) / 2)


def test_the_damper_row_above_the_rsil_has_its_own_stripe():
    cell = Decoupling()
    _, boundaries = cell.plan()
    rsil = next(boundary for boundary in boundaries if boundary.kind == "rsil")
    (low0, low1), (high0, high1) = cell.stripes(rsil)
    assert low0 - rsil.low == pytest.approx(0.6) and rsil.high - high1 == pytest.approx(0.6)
    assert high0 - (rsil.low + cell.rsil_body) == pytest.approx(0.84)


def test_combs_keep_the_wide_space_beside_long_fingers():
    """TM2.bR: fingers over 5 um wide that run side by side for more than 50 um are 5 um apart."""
    cell = Decoupling()
    rail, vss = cell.combs()
    for finger in rail[1:]:
        for strap in vss[1:]:
            run = min(finger.y1, strap.y1) - max(finger.y0, strap.y0)
            gap = max(strap.x0 - finger.x1, finger.x0 - strap.x1)
            assert run > TM2_RUN and gap >= TM2_WIDE - 1e-9
        assert vss[0].y0 - finger.y1 >= TM2_SPACE - 1e-9
    assert all(strap.y0 - rail[0].y1 >= TM2_SPACE - 1e-9 for strap in vss[1:])


@pytest.mark.parametrize("finger, space", [(50.0, TM2_SPACE), (50.005, TM2_WIDE), (10.0, TM2_SPACE)])
def test_a_finger_wider_than_the_run_ends_at_the_wide_space(finger, space):
    assert Decoupling.end_space(finger) == space


def test_small_cell_reaches_the_gds(tmp_path, magic):
    paths = SMALL.write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    layout = gds.read(paths["gds"])
    top = layout.top_cell()
    mims = [box.bbox().to_dtype(layout.dbu) for box in gds.layer_region(layout, top, (36, 0)).each()]
    assert sorted((round(box.width(), 3), round(box.height(), 3)) for box in mims) == \
        sorted((w, l) for _, _, w, l in SMALL.mims())
    poly = gds.layer_region(layout, top, (5, 0)).count()
    assert poly == SMALL.fingers + SMALL.damper_fingers + 2 * SMALL.resistor_parts

    # LU.b read from the drawing: no N+ diffusion is left once the taps
    # grow by the reach, and some is left a half micron short of it
    activ, psd = gds.layer_region(layout, top, (1, 0)), gds.layer_region(layout, top, (14, 0))
    taps, diffusion = activ & psd, activ - psd
    reach = max(SMALL.latchup_reach(row) for row in SMALL.plan()[0])
    assert (diffusion - taps.sized(round(reach / layout.dbu) + 1, 2)).is_empty()
    assert not (diffusion - taps.sized(round((reach - 0.5) / layout.dbu), 2)).is_empty()


# --------------------------- bench figures ------------------------
def figures_of(path):
    text = path.read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def test_capacitance_matches_a_hand_calculation_at_10_mhz():
    """At 10 MHz the damping branch's resistor is negligible, so every gate and every MIM counts."""
    cell = Decoupling()
    hand_pf = (cell.gate_area() * GATE_FF_PER_UM2 + cell.mim_area() * kit.CMIM_AREA_FF) / 1000
    assert 490 < hand_pf < 520
    assert figures_of(FIXTURE)["cap_low_pf"] == pytest.approx(hand_pf, rel=0.05)


def test_fixture_figures_meet_the_rows():
    figures = figures_of(FIXTURE)
    assert figures["cap_pf"] >= 100 and 0 < figures["esr_ohm"] <= 0.2


IDEAL = """\
.subckt scpa_decap rail vss
Rmain rail main {rm}
Cmain main vss {cm}
Rdamp rail damp {rd}
Cdamp damp vss {cd}
.ends scpa_decap
"""


def impedance(frequency, rm, cm, rd, cd):
    omega = 2 * math.pi * frequency
    return 1 / (1 / (rm + 1 / (1j * omega * cm)) + 1 / (rd + 1 / (1j * omega * cd)))


@pytest.mark.parametrize("values", [
    dict(rm=0.05, cm=150e-12, rd=2.2, cd=150e-12),
    dict(rm=0.3, cm=40e-12, rd=0.5, cd=200e-12),
], ids=["plan", "lossy"])
def test_bench_reads_the_impedance_of_a_known_cell(tmp_path, ngspice, values):
    cells = tmp_path / "ideal_decap.spice"
    cells.write_text(IDEAL)
    figures, log = run_deck(tmp_path, "decap.sp", values, str(cells))
    for frequency, esr, cap in ((2.4e9, "esr_ohm", "cap_pf"), (10e6, "esr_low_ohm", "cap_low_pf")):
        z = impedance(frequency, **values)
        assert figures[esr] == pytest.approx(z.real, rel=1e-3), log
        assert figures[cap] == pytest.approx(-1e12 / (2 * math.pi * frequency * z.imag), rel=1e-3), log


def test_bench_gives_no_figure_without_the_cell(tmp_path, ngspice):
    cells = tmp_path / "ideal_decap.spice"
    cells.write_text(IDEAL.replace("scpa_decap", "other_cell"))
    figures, log = run_deck(tmp_path, "decap.sp", dict(rm=0.05, cm=150e-12, rd=2.2, cd=150e-12), str(cells))
    assert not figures and re.search(r"error", log, re.I), log


def test_open_cell_reads_as_negative_capacitance(tmp_path, ngspice):
    """An open cell leaves the bias inductor, which the capacitance row refuses."""
    cells = tmp_path / "ideal_decap.spice"
    cells.write_text(IDEAL)
    figures, log = run_deck(tmp_path, "decap.sp", dict(rm=1e12, cm=1e-18, rd=1e12, cd=1e-18), str(cells))
    assert figures["cap_pf"] < 0 and figures["cap_low_pf"] < 0, log
    assert not cmath.isnan(figures["esr_ohm"])
