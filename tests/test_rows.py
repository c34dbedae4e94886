# ------------------------------------------------------------------
# test_rows.py              netlist flattening and routed MOS rows
# ------------------------------------------------------------------
import re
from dataclasses import replace

import pytest

from sailet import kit, spice
from sailet.rows import Pin, Row, order_nets, orient
from sailet.scpa.blocks import LoTree, Registers

INVERTER = """\
.subckt inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP y a vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
.ends inv
.subckt top in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv
.ends top
"""


def mos(name, kind, drain, gate, source, width=2.0, fingers=1):
    return spice.Mos(name, kind, drain, gate, source, width, fingers, 0.13)


# --------------------------- flattening ---------------------------
def test_flatten_joins_instance_names_and_keeps_port_nets():
    devices = {device.name: device for device in spice.flatten(INVERTER, "top")}
    assert sorted(devices) == ["X1/XMN", "X1/XMP", "X2/XMN", "X2/XMP"]
    assert (devices["X1/XMN"].drain, devices["X1/XMN"].gate) == ("mid", "in")
    assert (devices["X2/XMP"].source, devices["X2/XMP"].fingers, devices["X2/XMP"].width) == ("vdd", 2, 2.0)
    assert spice.ports(INVERTER, "top") == ["in", "out", "vdd", "vss"]


@pytest.mark.parametrize("change, words", [
    (("ng=1 m=1", "ng=1 m=2"), "m other than 1"),
    (("w=1.0u", "w=oneu"), "no readable w="),
    (("X2 mid out vdd vss inv", "X2 mid out vdd inv"), "gives 3 nets"),
    (("sg13_lv_pmos", "sg13_hv_pmos"), "neither a kit MOS"),
    ((".ends top\n", ""), "not closed"),
])
def test_flatten_refuses_a_garbled_netlist(change, words):
    with pytest.raises(kit.KitError, match=re.escape(words)):
        spice.flatten(INVERTER.replace(*change), "top")


def test_flatten_refuses_a_missing_top():
    with pytest.raises(kit.KitError, match="no subcircuit nokit"):
        spice.flatten(INVERTER, "nokit")


# ---------------------------- placement ---------------------------
def test_orient_shares_a_series_node_with_either_neighbour():
    series = mos("b", "nmos", "y", "b", "m")
    assert orient(series, "m", None) == ["m", "y"]
    turned = mos("a", "nmos", "m", "a", "vss")
    assert orient(turned, None, series) == ["vss", "m"]
    assert orient(mos("c", "nmos", "vss", "a", "m"), None, series) == ["vss", "m"]


# ----------------------------- channel ----------------------------
@pytest.mark.parametrize("lower, upper", [("a", "b"), ("b", "a")])
def test_channel_puts_the_lower_row_net_under_the_upper_one(lower, upper):
    pins = [Pin(lower, 1.0, "n", "riser"), Pin(upper, 1.2, "p", "riser"),
            Pin(lower, 5.0, "n", "gate"), Pin(upper, 6.0, "p", "gate")]
    tracks = order_nets(pins)
    assert tracks[lower] < tracks[upper]


def test_channel_shares_a_track_between_nets_that_do_not_overlap():
    pins = [Pin("a", 1.0, "n", "gate"), Pin("a", 2.0, "n", "gate"),
            Pin("b", 3.0, "n", "gate"), Pin("b", 4.0, "p", "gate")]
    assert order_nets(pins) == {"a": 0, "b": 0}


def test_channel_reports_pins_that_block_each_other():
    pins = [Pin("a", 1.0, "n", "gate"), Pin("b", 1.0, "p", "gate"),
            Pin("b", 3.0, "n", "gate"), Pin("a", 3.0, "p", "gate")]
    assert order_nets(pins) is None


# ------------------------------ rows ------------------------------
def test_row_staggers_a_pass_gate_pair_whose_gates_cross():
    clusters = [([mos("n1", "nmos", "x", "c", "d")], [mos("p1", "pmos", "x", "cb", "d")]),
                ([mos("n2", "nmos", "x", "cb", "e")], [mos("p2", "pmos", "x", "c", "e")])]
    row = Row(clusters)
    assert row.track_count >= 2
    assert row.devices["p"][1].x > row.devices["n"][1].x


@pytest.mark.parametrize("clusters, words", [
    ([([mos("n", "nmos", "y", "vss", "vss")], [])], "rail vss on a gate"),
    ([([mos("n", "nmos", "y", "a", "vdd_drv")], [])], "rail vdd_drv on a strip"),
    ([([mos("n", "nmos", "y", "a", "vss"), mos("m", "nmos", "z", "a", "vss")],
       [mos("p", "pmos", "y", "a", "vdd_drv")])], "net z has one terminal"),
    ([([mos("n", "nmos", "vss", "a", "y", width=1.6, fingers=2)],
       [mos("p", "pmos", "y", "a", "vdd_drv")])], "narrow fingers"),
])
def test_row_refuses_what_it_cannot_draw(clusters, words):
    with pytest.raises(kit.KitError, match=re.escape(words)):
        Row(clusters)


# ------------------------- drawn blocks ---------------------------
def test_registers_place_every_device_once():
    registers = Registers()
    placed = [device.name for row in registers.rows() for nmos, pmos in row for device in nmos + pmos]
    assert len(placed) == len(set(placed))
    assert set(placed) == set(registers.devices())


def test_tree_quads_are_equidistant_from_their_driver():
    tree = LoTree()
    tree.draw()
    _, height = tree.unit.outline()
    _, centres, _ = tree.grid(tree.channel_width)
    for slot in range(tree.slots):
        row, column = divmod(slot, tree.columns)
        x, y = tree.pin(slot, tree.channel_width)
        x_mid, y_mid = centres[column // 2], (2 * (row // 2) + 1) * height
        assert abs(x - x_mid) == pytest.approx(tree.channel_width / 2)
        assert abs(y - y_mid) == pytest.approx(height - tree.unit.pin_y("lo"))


@pytest.mark.parametrize("change, words", [
    ({"levels": ((1, 16.0, 36.0), (4, 32.0, 72.0), (2, 12.0, 27.0), (4, 12.0, 27.0))}, "fanout 1, 8, 1 and 4"),
    ({"columns": 8, "rows": 4, "levels": ((1, 16.0, 36.0), (8, 32.0, 72.0), (1, 6.0, 13.5), (4, 12.0, 27.0))},
     "4 by 8 grid"),
])
def test_tree_layout_refuses_another_shape(change, words):
    with pytest.raises(kit.KitError, match=re.escape(words)):
        replace(LoTree(), **change).draw()
