# ------------------------------------------------------------------
# test_core.py              core netlist, switching order, refused sizes
# ------------------------------------------------------------------
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from sailet import kit
from sailet.cell import fingers
from sailet.scpa import network
from sailet.scpa.blocks import LoTree, Registers
from sailet.scpa.decap import Decoupling
from sailet.scpa.core import ScpaCore, centred_order, centroid_error
from sailet.measure import codes_post, sign_hold_post, sign_post

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 2.4e9


def instances(netlist, cell):
    return [line.split() for line in netlist.splitlines() if line.startswith("X") and line.split()[-1] == cell]


# ----------------------------- netlist ----------------------------
def test_core_places_every_unit_once_on_its_own_bit():
    core = ScpaCore()
    units = instances(core.netlist(), "scpa_unit")
    assert [unit[0] for unit in units] == [f"Xunit{number:02d}" for number in range(1, 32)]
    assert [unit[2] for unit in units] == [f"q{bit}" for bit in range(31)]
    assert sorted(core.order) == sorted(set(range(32)) - {core.free})
    for (number, slot, net), unit in zip(core.placements(), units):
        assert unit[1] == net == core.tree.quad_of(slot)


def test_core_ports_follow_the_plan():
    header = next(line for line in ScpaCore().netlist().splitlines() if line.startswith(".subckt scpa_core "))
    ports = header.split()[2:]
    assert ports == ["lo_p", "lo_n", "sign"] + [f"d{bit}" for bit in range(31)] + ["out", "vdd_pa", "vdd_drv", "vss"]


def test_free_slot_has_a_unit_load_on_its_quad():
    core = ScpaCore()
    loads = [net for _, _, net in core.placements()] + [core.tree.quad_of(core.free)]
    assert all(loads.count(net) == 4 for net in set(loads))
    leaf = next(line for line in core.tree.netlist().splitlines() if line.startswith("XMN_leaf"))
    assert leaf.split()[2] == core.tree.quad_of(core.free)
    leaf_width = core.tree.leaf_wn + core.tree.leaf_wp
    unit_width = sum(getattr(core.unit, name) for name in ("lob_wn", "lob_wp", "latch_wn", "latch_wp"))
    assert leaf_width == unit_width


def test_tree_leaves_are_in_phase_and_each_quad_is_driven_once():
    tree = LoTree()
    inverters, outputs = tree.drivers()
    assert len(inverters) == 18 and outputs == [f"quad{index}" for index in range(8)]
    assert [net for _, net, _, _ in inverters].count("tap") == 1
    assert sorted({tree.quad_of(slot) for slot in range(32)}) == sorted(outputs)
    depth = {"root": 0}
    for source, net, _, _ in inverters:
        depth[net] = depth[source] + 1
    assert {depth[net] for net in outputs} == {4}


def test_decoupling_is_near_150_pf_with_a_300_pf_damped_branch():
    decap = ScpaCore().decap
    assert 145 < decap.cap_pf < 155 and 295 < decap.damper_pf < 305
    assert decap.finger_l <= 1.0 and decap.damper_finger_l <= 4.0
    assert decap.damper_ohm + decap.channel_ohm == pytest.approx(3.22, abs=0.01)


def test_one_decoupling_cell_sits_on_each_rail():
    netlist = ScpaCore().netlist()
    banks = instances(netlist, "scpa_decap")
    assert [bank[:3] for bank in banks] == [["Xscpa_decap_pa", "vdd_pa", "vss"], ["Xscpa_decap_drv", "vdd_drv", "vss"]]
    assert netlist.count(".subckt scpa_decap rail vss") == 1


def test_damping_resistor_model_matches_the_kit_at_two_sizes():
    """Values printed by ngspice for rsil at tt: 10 by 3 um gave 2.996 ohm, 20 by 3 um 1.499 ohm."""
    assert Decoupling(resistor_w=10.0, resistor_l=3.0).damper_ohm == pytest.approx(2.996, rel=2e-3)
    assert Decoupling(resistor_w=20.0, resistor_l=3.0).damper_ohm == pytest.approx(1.499, rel=2e-3)


# ------------------------- switching order ------------------------
def test_centred_order_beats_row_order():
    order = centred_order(4, 8, 13)
    rows = [slot for slot in range(32) if slot != 13]
    assert centroid_error(order, 4, 8) == pytest.approx(math.sqrt(0.5))
    assert centroid_error(rows, 4, 8) > 3


def test_centroid_stays_within_a_quarter_slot_from_two_units_on():
    order = centred_order(4, 8, 13)
    for count in range(2, 32):
        x = sum(slot % 4 for slot in order[:count]) / count
        y = sum(slot // 4 for slot in order[:count]) / count
        assert math.hypot(x - 1.5, y - 3.5) <= 0.25


def test_centroid_of_the_first_two_units_is_the_centre():
    order = centred_order(4, 8, 13)
    x = sum(slot % 4 for slot in order[:2]) / 2
    y = sum(slot // 4 for slot in order[:2]) / 2
    assert (x, y) == (1.5, 3.5)


# --------------------------- refused sizes ------------------------
@pytest.mark.parametrize("change, words", [
    (dict(order=list(range(31))), "free slot"),
    (dict(order=[0] * 31), "twice"),
    (dict(order=list(range(30))), "30 slots"),
    (dict(order=[slot for slot in range(34) if slot not in (13, 0, 1)]), "off the grid"),
    (dict(columns=5, rows=8, order=list(range(31))), "does not hold"),
    (dict(free=32, order=list(range(31))), "does not hold"),
])
def test_core_refuses_a_bad_grid_or_order(change, words):
    core = replace(ScpaCore(), **change)
    with pytest.raises(kit.KitError, match=words):
        core.netlist()


@pytest.mark.parametrize("block, words", [
    (Decoupling(finger_l=1.05), "outside 0.13 to 1.0"),
    (Decoupling(finger_l=0.1), "outside 0.13 to 1.0"),
    (Decoupling(finger_w=40.5), "outside 0.15 to 40.0"),
    (Decoupling(finger_w=0.1), "outside 0.15 to 40.0"),
    (Decoupling(finger_w=30.001), "grid"),
    (Decoupling(fingers=0), "whole number"),
    (Decoupling(fingers=2.5), "whole number"),
    (Decoupling(damper_fingers=0), "whole number"),
    (Decoupling(damper_finger_l=4.05), "outside 0.13 to 4.0"),
    (Decoupling(resistor_w=0.4), "under 0.5"),
    (Decoupling(resistor_l=1.863), "grid"),
    (Registers(bits=30), "31 thermometer bits"),
    (Registers(flop_wn=0.1), "flop_wn"),
    (Registers(out_wp=1.003), "grid"),
    (Registers(length=0.12), "outside"),
    (Registers(finger_max=8.01), "finger_max"),
    (Registers(finger_max=0.99), "finger_max"),
    (LoTree(levels=((1, 2.0, 4.0), (4, 5.0, 10.0), (8, 6.0, 12.0))), "antiphase"),
    (LoTree(levels=((1, 2.0, 4.0), (4, 5.0, 10.0), (1, 4.0, 8.0), (4, 6.0, 12.0))), "16 leaves"),
    (LoTree(levels=((1, 2.0, 4.0), (4, 5.0, 10.0), (4, 4.0, 8.0), (2, 6.0, 12.0))), "2 by 2 quad"),
    (LoTree(levels=((1, 0.1, 4.0), (4, 5.0, 10.0), (2, 4.0, 8.0), (4, 6.0, 12.0))), "under"),
])
def test_blocks_refuse_what_the_kit_or_the_plan_cannot_take(block, words):
    with pytest.raises(kit.KitError, match=words):
        block.netlist()


def test_core_refuses_a_tree_for_another_grid():
    core = replace(ScpaCore(), tree=LoTree(columns=8, rows=4))
    with pytest.raises(kit.KitError, match="drawn for a 8 by 4 grid"):
        core.netlist()


def test_a_wrong_kit_is_refused():
    core = ScpaCore()
    core.kit_name = "nokit"
    with pytest.raises(kit.KitError, match="nokit"):
        core.netlist()


# --------------------------- bench decks --------------------------
def deck_values(path):
    text = (ROOT / path).read_text()
    return text, dict(re.findall(r"^\.param (\w+)\s*=\s*(\S+)", text, re.M))


@pytest.mark.parametrize("path", ["benches/codes.sp", "benches/sign.sp", "benches/sign_hold.sp"])
def test_bench_network_comes_from_network_match(path):
    text, params = deck_values(path)
    unit_ff = kit.cmim_value_ff(11.2, 11.2)
    match = network.match(10, 31 * unit_ff * 1e-15, l_bond=0.25e-9)
    assert float(params["lcoil"].rstrip("n")) * 1e-9 == pytest.approx(match.inductance, rel=1e-4)
    shunts = re.findall(r"^Xshunt\d+ load 0 cap_cmim w=([\d.]+)u l=([\d.]+)u$", text, re.M)
    total = sum(kit.cmim_value_ff(float(w), float(l)) for w, l in shunts) * 1e-15
    assert total == pytest.approx(match.shunt, rel=2e-3)
    assert "Lvss  vss_core vss_mid  0.25n" in text and "Rvss  vss_mid  0        0.05" in text
    for rail in ("pa", "drv"):
        assert re.search(rf"^L{rail}\s+{rail}_src\s+{rail}_mid\s+0\.5n$", text, re.M)
        assert re.search(rf"^R{rail}\s+{rail}_mid\s+{rail}_core\s+0\.1$", text, re.M)


def test_codes_bench_times_match_its_post_script():
    text, params = deck_values("benches/codes.sp")
    lead = float(params["lead"])
    starts = [float(value) for value in re.findall(r"^Vd\d+\s+d\d+\s+0 PULSE\(0 \{vdd\} \{\((\d+) - lead\)", text, re.M)]
    assert len(starts) == 31
    # bit k starts code k + 1, registered one edge and taken one period before it
    assert [start - lead for start in starts] == [3 + 4 * (bit + 1) - 2.25 for bit in range(31)]
    assert lead == 2.25
    tran = re.search(r"^\.tran \S+ \{(\d+)\*period\}", text, re.M)
    assert int(tran.group(1)) == 3 + 4 * 32
    assert codes_post.figures.__defaults__[1:] == (3, 4, 2.5, 32)


def test_sign_bench_times_match_its_post_script():
    text, _ = deck_values("benches/sign.sp")
    sign_edges = text.split("Vsign")[1]
    changes = re.findall(r"\{\((\d+) \+ (\d)/8 \+ 1/16\)\*period\}", sign_edges)
    assert [(int(b), int(k)) for b, k in changes] == [(9 + 6 * k, k) for k in range(8)]
    code_edges = re.findall(r"\{\((\d+) \+ (\d)/8 \+ 1/16\)\*period\}", text.split("Vcode")[1].split("Vsign")[0])
    expected = []
    for k in range(8):
        expected += [(9 + 6 * k, k), (12 + 6 * k, k)]
    assert [(int(b), int(k)) for b, k in code_edges] == expected
    tran = re.search(r"^\.tran \S+ \{(\d+)\*period\}", text, re.M)
    assert sign_post.figures.__defaults__[1:] == (9, 6, 8, 7.5)

    # the last step's gap is looked for 7.5 periods past its change, and the run is at most 60 periods
    assert 9 + 6 * 7 + 7.5 / 8 + 7.5 <= int(tran.group(1)) <= 60


def test_sign_hold_bench_times_match_its_post_script():
    text, _ = deck_values("benches/sign_hold.sp")
    code = re.findall(r"^\+ \{\((\d+) \+ 3/4\)\*period( \+ edge)?\} (\S+)$", text.split("Vcode")[1].split("Vsign")[0], re.M)
    sign = re.findall(r"^\+ \{\((\d+) \+ 3/4\)\*period( \+ edge)?\} (\S+)$", text.split("Vsign")[1], re.M)
    steps = [(int(start), level) for start, edge, level in code if edge]
    assert steps == [(29, "{vdd}"), (65, "0"), (95, "{vdd}")]
    assert [(int(start), level) for start, edge, level in sign if edge] == [(65, "{vdd}")]
    low, high = sign_hold_post.figures.__defaults__[1:]
    assert (low, high) == (30, 36)

    # each change registered on the edge that starts its hold
    assert [start + 1 for start, _ in steps] == [low, low + high, 2 * low + high]
    tran = re.search(r"^\.tran \S+ \{(\d+)\*period\}", text, re.M)
    assert int(tran.group(1)) == 2 * (low + high) <= 135


# ----------------------------- fingers ----------------------------
@pytest.mark.parametrize("width, count", [(4.0, 1), (4.01, 2), (4.005, 3), (9.0, 3), (22.5, 6), (15.75, 5), (0.5, 1)])
def test_fingers_stay_at_most_4_um_on_the_grid(width, count):
    assert fingers(width) == count
    assert kit.on_grid(round(width / count, 6)) and width / count <= 4.0


@pytest.mark.parametrize("width, most, count", [(8.0, 8.0, 1), (8.01, 8.0, 2), (27.0, 8.0, 4), (108.0, 8.0, 15)])
def test_fingers_take_a_block_s_own_widest_finger(width, most, count):
    assert fingers(width, most) == count
    assert kit.on_grid(round(width / count, 6)) and width / count <= most


def test_clock_devices_are_folded_in_the_netlist():
    """Every MOS but the decoupling's wide fingers, the registers' at most their own widest finger."""
    core = ScpaCore()
    netlist = core.netlist()
    block = None
    for line in netlist.splitlines():
        if line.startswith((".subckt", ".ends")):
            block = line.split()[1] if line.startswith(".subckt") else None
        if line.startswith("XM") and "sg13_lv" in line and block != "scpa_decap":
            values = dict(field.split("=") for field in line.split() if "=" in field)
            width, count = float(values["w"].rstrip("u")), int(values["ng"])
            most = core.registers.finger_max if block and block.startswith("scpa_registers") else 4.0
            assert width / count <= most + 1e-9, line


# ------------------------------ build -----------------------------
def test_build_writes_the_core_netlist_and_no_layout(tmp_path, capsys):
    from sailet import build
    assert build.main(["--schematics"]) == 0
    assert capsys.readouterr().out.split() == ["scpa_core"]
    assert build.main(["--out", str(tmp_path), "scpa_core"]) == 0
    assert (tmp_path / "netlist" / "scpa_core.spice").is_file()
    assert not (tmp_path / "gds").exists() and not (tmp_path / "magic").exists()


def test_build_refuses_a_core_the_kit_cannot_draw(tmp_path, monkeypatch, capsys):
    from sailet import build, cells
    monkeypatch.setitem(cells.SCHEMATICS, "scpa_core", replace(ScpaCore(), order=[0] * 31))
    monkeypatch.setattr(build, "SCHEMATICS", cells.SCHEMATICS)
    assert build.main(["--out", str(tmp_path), "scpa_core"]) == 1
    assert "twice" in capsys.readouterr().err
    assert not (tmp_path / "netlist").exists()
