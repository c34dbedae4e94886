# ------------------------------------------------------------------
# test_generators.py        cell views and refused sizes
# ------------------------------------------------------------------
import re
from dataclasses import replace

import klayout.db as kdb
import pytest

from sailet import kit
from sailet.cell import run_magic
from sailet.fet import Fet
from sailet.magic import Script
from sailet.scpa.unit import ScpaUnit

SMALL = ScpaUnit(name="scpa_unit_small", drv2_wn=2.0, drv2_wp=6.0, drv2_nfn=2, drv2_nfp=2,
                 out_wn=7.5, out_wp=22.5, out_nfn=3, out_nfp=5, cap_side=8.0)


def subckt_devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


# ------------------------- two sizes ------------------------------
@pytest.mark.parametrize("cell", [ScpaUnit(), SMALL], ids=["default", "small"])
def test_writes_netlist_and_script(cell, tmp_path):
    paths = cell.write(tmp_path)
    netlist = paths["netlist"].read_text()
    assert f".subckt {cell.name} lo d out vdd_pa vdd_drv vss" in netlist
    devices = subckt_devices(netlist)
    slots = [slot.tag for stage in cell.stages() for slot in stage.slots]
    assert set(devices) == {f"XM{kind}_{tag}" for tag in slots for kind in "NP"} | {"XC_unit"}
    assert f"w={cell.out_wn}u" in devices["XMN_out"] and f"ng={cell.out_nfn}" in devices["XMN_out"]
    assert f"w={cell.out_wp}u" in devices["XMP_out"] and " vdd_pa vdd_pa " in devices["XMP_out"]
    assert devices["XC_unit"].split()[1:3] == ["out", "bottom"]
    script = paths["script"].read_text()
    placed = re.findall(r"magic::gencell sg13g2::\S+ (\S+)", script)
    assert sorted(placed) == sorted(name[1:] for name in devices)
    assert "gds write" in script and script.rstrip().endswith("quit -noprompt")


def test_sizes_reach_the_layout(tmp_path, magic):
    paths = SMALL.write(tmp_path)
    run_magic(paths["script"], gds_path=paths["gds"])
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "scpa_unit_small.gds"))
    mim = layout.top_cell().begin_shapes_rec(layout.find_layer(36, 0))
    boxes = []
    while not mim.at_end():
        boxes.append(mim.shape().bbox().transformed(mim.trans()).to_dtype(layout.dbu))
        mim.next()
    assert [(round(b.width(), 3), round(b.height(), 3)) for b in boxes] == [(8.0, 8.0)]


def test_default_unit_is_plan_size():
    cell = ScpaUnit()
    assert (cell.out_wn, cell.out_wp, cell.length) == (15.0, 45.0, 0.13)
    assert cell.cap_ff == pytest.approx(194, rel=0.03)


def test_default_unit_keeps_finger_budget():
    slots = [slot for stage in ScpaUnit().stages() for slot in stage.slots]
    assert sum(slot.nmos.fingers + slot.pmos.fingers for slot in slots) <= 30


def test_default_unit_keeps_fingers_and_footprint():
    cell = ScpaUnit()
    fets = [fet for stage in cell.stages() for slot in stage.slots for fet in (slot.nmos, slot.pmos)]
    assert max(fet.finger_width for fet in fets) <= 15.0
    width, height = cell.outline()
    assert width * height <= 500.0 and max(width, height) <= 32.0


def test_wide_fingers_are_contacted_at_both_ends():
    slots = {slot.tag: slot for stage in ScpaUnit().stages() for slot in stage.slots}
    for slot in slots.values():
        wide = max(slot.nmos.finger_width, slot.pmos.finger_width) > 8.0
        assert slot.nmos.both_ends == slot.pmos.both_ends == wide
    assert slots["out"].nmos.both_ends and slots["drv2"].pmos.both_ends
    assert not slots["drv1"].pmos.both_ends


# ------------------------ refused sizes ---------------------------
@pytest.mark.parametrize("change, words", [
    ({"nand_wn": 0.10}, "under 0.15"),
    ({"out_wn": 0.6, "out_nfn": 6}, "under 0.15"),
    ({"out_wn": 15.003}, "off the 5 nm grid"),
    ({"out_wp": 45.0, "out_nfp": 7}, "off the 5 nm grid"),
    ({"cap_side": 11.202}, "off the 5 nm grid"),
    ({"cap_side": 1.5}, "outside"),
    ({"cap_side": 31.0}, "outside"),
    ({"out_nfn": 0}, "out of range"),
    ({"length": 0.12}, "outside 0.13 to 10.0"),
    ({"length": 0.1325}, "off the 5 nm grid"),
    ({"latch_wn": 0.8}, "too short for 2 drain strap levels"),
    ({"nand_wn": 18.0}, "need a stage of one inverter"),
    ({"out_wp": 57.0, "out_nfp": 3}, "out of their tap's reach"),
])
def test_refused_size_writes_nothing(change, words, tmp_path):
    cell = replace(ScpaUnit(), **change)
    with pytest.raises(kit.KitError, match=re.escape(words)):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unknown_kit_refused(tmp_path):
    cell = ScpaUnit()
    cell.kit_name = "nokit"
    with pytest.raises(kit.KitError, match="nokit"):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.magicrc()


def test_script_without_gds_raises(tmp_path, magic):
    script = tmp_path / "silent.tcl"
    script.write_text("box 0 0 1um 1um\npaint metal1\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="wrote no silent.gds"):
        run_magic(script, gds_path=tmp_path / "silent.gds")


def test_failed_magic_script_raises(tmp_path, magic):
    script = tmp_path / "broken.tcl"
    script.write_text("box 0 0 1um 1um\npaint nolayer\nnosuchcommand\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="magic failed"):
        run_magic(script)


# --------------------- generator geometry -------------------------
@pytest.mark.parametrize("kind, width, fingers, gate_top, length, both_ends", [
    ("nmos", 2.5, 2, True, 0.13, False), ("pmos", 3.75, 1, False, 0.13, False),
    ("pmos", 9.0, 2, False, 0.13, False), ("nmos", 1.0, 1, True, 0.13, False),
    ("nmos", 16.0, 2, True, 0.5, False), ("nmos", 4.0, 2, False, 1.0, False),
    ("pmos", 8.0, 2, True, 1.0, False), ("pmos", 10.0, 2, False, 0.5, False),
    ("nmos", 15.0, 1, True, 0.13, True), ("pmos", 28.0, 2, False, 0.13, True),
    ("nmos", 10.0, 2, False, 0.13, True), ("pmos", 14.0, 1, True, 0.13, True),
])
def test_fet_model_matches_generator(kind, width, fingers, gate_top, length, both_ends, tmp_path, magic):
    fet = Fet("MX", kind, width, fingers, x=1.0, y=2.0, gate_top=gate_top, length=length, both_ends=both_ends)
    script = Script("probe")
    fet.place(script)
    gds = tmp_path / "probe.gds"
    (tmp_path / "probe.tcl").write_text(script.finish(gds))
    run_magic(tmp_path / "probe.tcl")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal1 = kdb.Region(top.begin_shapes_rec(layout.find_layer(8, 0))).merged()
    drawn = sorted((round(b.left * layout.dbu, 3), round(b.bottom * layout.dbu, 3),
                    round(b.right * layout.dbu, 3), round(b.top * layout.dbu, 3))
                   for b in (p.bbox() for p in metal1.each()))
    model = sorted((round(r.x0, 3), round(r.y0, 3), round(r.x1, 3), round(r.y1, 3))
                   for r in [fet.strip(i) for i in range(fingers + 1)] + [fet.gate_bar]
                   + ([fet.far_bar] if both_ends else []))
    assert drawn == model
    active = kdb.Region(top.begin_shapes_rec(layout.find_layer(1, 0))).merged().bbox()
    diffusion = fet.diffusion
    assert (round(active.left * layout.dbu, 3), round(active.bottom * layout.dbu, 3)) == (diffusion.x0, diffusion.y0)
    assert round(active.top * layout.dbu, 3) == round(diffusion.y1, 3)
