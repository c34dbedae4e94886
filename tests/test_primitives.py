# ------------------------------------------------------------------
# test_primitives.py        primitive views and refused sizes
# ------------------------------------------------------------------
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from sailet import gds, kit
from sailet.cell import run_magic
from sailet.primitives.catalogue import PRIMITIVES
from sailet import pcells
from sailet.fixups import extblock
from sailet.primitives import cmim, rppd
from sailet.primitives.cmim import CmimArray
from sailet.primitives.mos import MosMirror, MosPair
from sailet.primitives.npn import BuriedRingCell, NpnPair
from sailet.primitives.ring import SubstrateRing
from sailet.primitives.rppd import RppdString

BY_NAME = {cell.name: cell for cell in PRIMITIVES}
PORTS = {
    "nmos_mirror_small": "in out1 vss",
    "nmos_mirror_large": "in out1 out2 out3 out4 vss",
    "pmos_mirror_small": "in out1 vdd",
    "pmos_mirror_large": "in out1 out2 vdd",
    "nmos_pair_small": "d1 d2 g1 g2 s vss",
    "nmos_pair_large": "d1 d2 g1 g2 s vss",
    "pmos_pair_small": "d1 d2 g1 g2 s vdd",
    "pmos_pair_large": "d1 d2 g1 g2 s vdd",
    "substrate_ring_small": "sub",
    "substrate_ring_large": "sub",
    "npn_pair_small": "c1 b1 e1 c2 b2 e2 sub iso",
    "npn_pair_large": "c1 b1 e1 c2 b2 e2 sub iso",
    "buried_ring_small": "iso",
    "buried_ring_large": "iso",
    "rppd_string_small": "t0 t1 t2 t3 t4 sub",
    "rppd_string_large": "t0 t1 t2 t3 t4 t5 t6 t7 t8 sub",
    "cmim_array_small": "a_top a_bot b_top b_bot sub",
    "cmim_array_large": "a_top a_bot b_top b_bot sub",
}


def devices(netlist):
    return {line.split()[0]: line.split() for line in netlist.splitlines() if line.startswith("X")}


def width(words):
    return float(next(word for word in words if word.startswith("w="))[2:-1])


def fingers(words):
    return int(next(word for word in words if word.startswith("ng="))[3:])


# ------------------------- both sizes -----------------------------
def test_catalogue_holds_two_sizes_of_each():
    assert sorted(BY_NAME) == sorted(PORTS)


@pytest.mark.parametrize("name", sorted(PORTS))
def test_writes_netlist_and_script(name, tmp_path):
    cell = BY_NAME[name]
    paths = cell.write(tmp_path)
    netlist = paths["netlist"].read_text()
    assert f".subckt {name} {PORTS[name]}\n" in netlist
    script = paths["script"].read_text()
    placed = re.findall(r"magic::gencell sg13g2::(\S+) (\S+)", script)
    labels = re.findall(r"^label (\S+) c", script, re.M)
    assert labels == PORTS[name].split()
    if isinstance(cell, (SubstrateRing, BuriedRingCell)):
        assert devices(netlist) == {} and placed == []
        return
    if isinstance(cell, RppdString):
        assert [device for device, _ in placed] == ["rppd"] * (cell.segments + 2)
        rows = devices(netlist)
        assert len(rows) == cell.segments + 2
        ends = [sorted(words[1:3]) for name, words in rows.items() if not name.startswith("XRD")]
        assert ends == [sorted([f"t{k}", f"t{k + 1}"]) for k in range(cell.segments)]
        assert all(words[1:4] == ["sub"] * 3 for name, words in rows.items() if name.startswith("XRD"))
        return
    if isinstance(cell, CmimArray):
        assert len(placed) == (len(cell.rows) + 2) * (cell.columns + 2)
        rows = devices(netlist)
        assert rows["XCA"][1:3] == ["a_top", "a_bot"] and rows["XCB"][1:3] == ["b_top", "b_bot"]
        count = {name: int(words[-1][2:]) for name, words in rows.items()}
        assert count["XCA"] == count["XCB"] == cell.rows.count("A") * cell.columns
        assert sum(count.values()) == len(placed)
        return
    if isinstance(cell, NpnPair):
        assert placed == []
        assert re.findall(r"^getcell (\S+)", script, re.M) == [f"npn13g2_nx{cell.nx}"] * 2
        assert [words[1:6] for words in devices(netlist).values()] == [
            ["c1", "b1", "e1", "sub", "npn13G2"], ["c2", "b2", "e2", "sub", "npn13G2"]]
        assert all(f"Nx={cell.nx}" in words for words in devices(netlist).values())
        return
    assert len(placed) == len(cell.pattern)
    assert {device for device, _ in placed} == {f"sg13_lv_{cell.kind}"}
    drawn = sum(fingers(words) for words in devices(netlist).values())
    assert drawn == 2 * len(cell.pattern)
    for words in devices(netlist).values():
        assert width(words) == pytest.approx(cell.finger_width * fingers(words))
        assert f"l={cell.length}u" in words


def test_mirror_ratios_and_dummies():
    large = BY_NAME["nmos_mirror_large"]
    rows = {name: (drain, gate, count) for name, drain, gate, _, count in large.devices()}
    assert rows["MIN"] == ("in", "in", 2)
    assert all(rows[f"MOUT{k}"] == (f"out{k}", "in", 12) for k in range(1, 5))
    assert large.dummy_fingers() == 4


def test_tail_bank_is_centred_on_the_input():
    pattern = BY_NAME["nmos_mirror_large"].pattern
    middle = len(pattern) // 2
    assert pattern == pattern[::-1] and pattern[middle] == "A"
    for letter in "BCDE":
        offsets = sorted(index - middle for index, found in enumerate(pattern) if found == letter)
        assert offsets == sorted(-offset for offset in offsets)
    squares = [sum((index - middle) ** 2 for index, found in enumerate(pattern) if found == letter)
               for letter in "BCDE"]
    assert max(squares) - min(squares) <= 0.06 * min(squares)


@pytest.mark.parametrize("name", ["nmos_pair_large", "pmos_mirror_large", "nmos_mirror_small"])
def test_common_centroid(name):
    pattern = BY_NAME[name].pattern
    centres = {letter: sum(i for i, found in enumerate(pattern) if found == letter) / pattern.count(letter)
               for letter in set(pattern)}
    assert len(set(centres.values())) == 1


def test_small_pair_reaches_the_layout(tmp_path, magic):
    cell = BY_NAME["nmos_pair_small"]
    paths = cell.write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(layout.find_layer(5, 0)))
    active = kdb.Region(top.begin_shapes_rec(layout.find_layer(1, 0)))
    gates = (poly & active).merged()
    assert gates.count() == 2 * len(cell.pattern)
    assert {round(box.width() * layout.dbu, 3) for box in (p.bbox() for p in gates.each())} == {cell.length}
    assert {round(box.height() * layout.dbu, 3) for box in (p.bbox() for p in gates.each())} == {
        cell.finger_width}


# ------------------------ refused sizes ---------------------------
@pytest.mark.parametrize("base, change, words", [
    ("nmos_mirror_small", {"finger_width": 0.1}, "under 0.15"),
    ("nmos_mirror_small", {"finger_width": 2.0025}, "off the 5 nm grid"),
    ("nmos_mirror_small", {"length": 0.12}, "outside 0.13 to 10.0"),
    ("nmos_mirror_small", {"length": 10.5}, "outside 0.13 to 10.0"),
    ("nmos_mirror_small", {"length": 0.5025}, "off the 5 nm grid"),
    ("nmos_mirror_small", {"pattern": "ABBA"}, "dummy at both sides"),
    ("nmos_mirror_small", {"pattern": "dAAd"}, "at least one output"),
    ("nmos_mirror_small", {"pattern": "dAXd"}, "other than d and A to H"),
    ("nmos_mirror_small", {"kind": "nfet"}, "unknown MOS kind"),
    ("nmos_mirror_large", {"finger_width": 3.0}, "too short for 5 straps"),
    ("nmos_mirror_small", {"strap": 0.2}, "under 0.26"),
    ("nmos_pair_small", {"pattern": "dABBBd"}, "equal numbers"),
    ("nmos_pair_small", {"pattern": "dACCAd"}, "equal numbers"),
    ("substrate_ring_small", {"inner_width": 0.4}, "under 0.6"),
    ("substrate_ring_small", {"inner_height": 10.0025}, "off the 5 nm grid"),
    ("npn_pair_small", {"nx": 3}, "Nx = 3 has no PCell entry"),
    ("buried_ring_small", {"inner_width": 1.0}, "under 1.5 um"),
    ("buried_ring_small", {"inner_height": 10.0025}, "off the 5 nm grid"),
    ("rppd_string_small", {"segments": 3}, "even number"),
    ("rppd_string_small", {"segments": 0}, "even number"),
    ("rppd_string_small", {"width": 0.45}, "under 0.5 by 0.5 um"),
    ("rppd_string_small", {"length": 4.0025}, "off the 5 nm grid"),
    ("cmim_array_small", {"side": 1.5}, "outside 2.0 to 30.0"),
    ("cmim_array_small", {"side": 4.0025}, "off the 5 nm grid"),
    ("cmim_array_small", {"rows": "AABB"}, "not common-centroid"),
    ("cmim_array_small", {"rows": "ABCA"}, "must hold A and B"),
    ("cmim_array_small", {"columns": 1}, "at least 2"),
])
def test_refused_size_writes_nothing(base, change, words, tmp_path):
    cell = replace(BY_NAME[base], **change)
    with pytest.raises(kit.KitError, match=re.escape(words)):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", [MosMirror(), MosPair(), SubstrateRing(), NpnPair(), BuriedRingCell(),
                                  RppdString(), CmimArray()],
                         ids=["mirror", "pair", "ring", "npn", "buried", "rppd", "cmim"])
def test_unknown_kit_refused(cell, tmp_path):
    cell.kit_name = "nokit"
    with pytest.raises(kit.KitError, match="nokit"):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


# ---------------------- PCells and their pins ----------------------
def test_pcell_pins_of_one_emitter(tmp_path):
    pins = pcells.pins(pcells.build("npn13g2_nx1", tmp_path))
    assert pins["bbox"] == pytest.approx((-3.35, -3.33, 3.35, 3.78))
    assert pins["B"][3] < pins["E"][1] < pins["E"][3] < pins["C"][1]


# Pin boxes of the kit's npn13G2 at Nx = 1 (test_pcell_pins_of_one_emitter)
NX1_PINS = {"C": (-0.925, 1.01, 0.925, 1.25), "B": (-0.975, -1.26, 0.975, -1.02), "E": (-0.745, -0.785, 0.745, 0.77)}


@pytest.mark.parametrize("pin, shift", [("C", 0.01), ("B", -0.015)])
def test_via_strips_keep_the_wide_space_from_the_emitter(pin, shift):
    """Nx = 1: the strips move off their pins' middles until their Metal2 is 0.24 um from the emitter's."""
    assert NpnPair(nx=1).strip_shift(NX1_PINS, pin) == pytest.approx(shift)


@pytest.mark.parametrize("pin, emitter, refused", [
    ("C", (-0.785, 0.785), False), ("C", (-0.785, 0.79), True),
    ("B", (-0.795, 0.77), False), ("B", (-0.8, 0.77), True),
])
def test_a_strip_moved_past_its_pin_is_refused(pin, emitter, refused):
    """A 0.24 um pin holds a 0.19 um cut at most 0.025 um off its middle."""
    pins = dict(NX1_PINS, E=(-0.745, emitter[0], 0.745, emitter[1]))
    if refused:
        with pytest.raises(kit.KitError, match=f"the {pin} pin of 0.24 um has no room"):
            NpnPair(nx=1).strip_shift(pins, pin)
    else:
        assert abs(NpnPair(nx=1).strip_shift(pins, pin)) == pytest.approx(0.025)


@pytest.mark.parametrize("name", ["npn_pair_small", "npn_pair_large"])
def test_drawn_metal2_keeps_the_wide_space(tmp_path, magic, name):
    """Every Metal2 gap across the pins is at least Mn.e's 0.24 um, read from the written GDS."""
    paths = BY_NAME[name].write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    layout = gds.read(paths["gds"])
    metal2 = gds.layer_region(layout, layout.top_cell(), (10, 0))
    gaps = metal2.space_check(round(0.3 / layout.dbu), False, kdb.Metrics.Projection, None,
                              round(1.0 / layout.dbu), None)
    widths = sorted({round(pair.distance() * layout.dbu, 3) for pair in gaps.each()})
    assert widths and min(widths) >= 0.24, widths


def test_unknown_pcell_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="no PCell entry 'npn13g2_nx9'"):
        pcells.build("npn13g2_nx9", tmp_path)


def test_datasheet_lists_every_pcell():
    sheet = (Path(__file__).resolve().parents[1] / "doc" / "primitives.rst").read_text()
    for cell in pcells.PCELLS.values():
        assert f"``{cell.name}``" in sheet and f"Nx = {cell.params['Nx']}" in sheet


def test_pcells_placed_side_by_side(tmp_path):
    """The kit's PCell library writes fixed names in TMPDIR; parallel builds must not collide."""
    with ThreadPoolExecutor(4) as pool:
        paths = list(pool.map(lambda k: pcells.build("npn13g2_nx4", tmp_path / str(k)), range(4)))
    assert all(path.is_file() for path in paths)


# --------------------------- fix-ups ------------------------------
def test_extblock_fixup(tmp_path, magic):
    """Magic's rppd has no EXTBlock; the fix-up adds the box that the kit's PCell draws."""
    paths = BY_NAME["rppd_string_small"].write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    assert len(extblock.uncovered(paths["gds"])) == 6
    assert extblock.add_extblock(paths["gds"]) == 6
    assert extblock.uncovered(paths["gds"]) == []
    assert extblock.add_extblock(paths["gds"]) == 6
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    blocks = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(111, 0))).merged()
    assert blocks.count() == 6


def boxes(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    region = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return sorted(tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region.each()))


def test_rppd_model_matches_generator(tmp_path, magic):
    """Bodies (PolyRes) lie HEAD above the row's origin, one a segment pitch apart."""
    cell = BY_NAME["rppd_string_small"]
    paths = cell.write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    x0 = rppd.RING_WIDTH + rppd.SIDE_CLEAR
    y0 = rppd.RING_WIDTH + rppd.ROW_CLEAR + rppd.HEAD
    pitch = cell.width + rppd.SEGMENT_GAP
    assert boxes(paths["gds"], (128, 0)) == [
        (round(x0 + k * pitch, 3), round(y0, 3), round(x0 + k * pitch + cell.width, 3), round(y0 + cell.length, 3))
        for k in range(cell.segments + 2)]


def test_cmim_model_matches_generator(tmp_path, magic):
    """Each MIM lies PLATE_OVER inside its unit's Metal5 plate, TopMetal1 TOP_INSET inside the plate."""
    cell = CmimArray(name="cmim_probe", side=4.0, rows="ABBA", columns=2)
    paths = cell.write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    mims = boxes(paths["gds"], (36, 0))
    assert len(mims) == (len(cell.rows) + 2) * (cell.columns + 2)
    assert {(round(box[2] - box[0], 3), round(box[3] - box[1], 3)) for box in mims} == {(cell.side, cell.side)}
    first = mims[0]
    base = cmim.LABEL + cmim.RING_WIDTH + cmim.ARRAY_CLEAR + cmim.PLATE_OVER
    assert first[:2] == (round(base, 3), round(base, 3))
    assert sorted({box[0] for box in mims})[1] - first[0] == pytest.approx(cell.pitch)
    top = boxes(paths["gds"], (126, 0))
    assert min(box[0] for box in top) == pytest.approx(base - cmim.PLATE_OVER + cmim.TOP_INSET)


def test_extblock_matches_the_kit_pcell(tmp_path, magic):
    """The fix-up's rule against the kit's own rppd PCell, where EXTBlock is the pSD and SalBlock box."""
    entry = pcells.Pcell("rppd_probe", "rppd", {"w": "1u", "l": "4u"})
    pcells.PCELLS[entry.name] = entry
    try:
        path = pcells.build(entry.name, tmp_path)
    finally:
        del pcells.PCELLS[entry.name]
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = {layer: kdb.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()
              for layer in (extblock.PSD, extblock.SALBLOCK, extblock.EXTBLOCK)}
    assert region[extblock.EXTBLOCK].bbox() == (region[extblock.PSD] + region[extblock.SALBLOCK]).bbox()


@pytest.mark.parametrize("content, words", [(None, "no such GDS"), (b"not a stream", "unreadable GDS")])
def test_extblock_refuses_missing_and_garbled(tmp_path, content, words):
    path = tmp_path / "bad.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(ValueError, match=words):
        extblock.add_extblock(path)
    assert extblock.main([str(path)]) == 1


def test_extblock_refuses_a_gds_without_rppd(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("empty").shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="holds no rppd body"):
        extblock.add_extblock(tmp_path / "empty.gds")


# ------------------------ capacitor value -------------------------
def test_unit_capacitance_by_the_kit_model():
    """1.5 fF/um2 and 0.04 fF/um of the kit's cmim_core, for the 6 um unit of the large array."""
    assert BY_NAME["cmim_array_large"].unit_ff == pytest.approx(1.5 * 36 + 0.04 * 24)
