# ------------------------------------------------------------------
# test_cost.py              device count and cost decks of blocks
# ------------------------------------------------------------------
import pytest

from sailet.scpa import cost

EXTRACTED = """\
* scpa_lo_tree, extracted by Magic
.subckt scpa_lo_tree root tap quad0 vdd_drv vss
X0 tap root vdd_drv vdd_drv sg13_lv_pmos ad=0.76p w=4u l=0.13u
X1 tap root vss vss sg13_lv_nmos ad=0.57p w=3u l=0.13u
R0 tap tap__1 0.5
C0 tap vss 1.2f
C1 root vss 0.4f
.ends
"""


def test_count_devices_sorts_each_card():
    assert cost.count_devices(EXTRACTED) == {"mos": 2, "resistors": 1, "capacitors": 2, "other": 0}


def test_count_devices_refuses_an_unread_line_or_no_mos():
    with pytest.raises(ValueError, match="unread line"):
        cost.count_devices(EXTRACTED + "L0 a b 1n\n")
    with pytest.raises(ValueError, match="no MOS"):
        cost.count_devices(EXTRACTED.replace("sg13_lv_pmos", "rsil").replace("sg13_lv_nmos", "rsil"))


def test_deck_drives_every_port(tmp_path):
    netlist = tmp_path / "scpa_lo_tree.spice"
    netlist.write_text(EXTRACTED)
    deck = cost.deck("scpa_lo_tree", netlist, "tt", periods=10)
    assert "Xdut root tap quad0 vdd_drv 0 scpa_lo_tree" in deck
    assert ".tran 5p {10*period}" in deck and "rusage all" in deck


def test_registers_share_one_data_source():
    ports = ["lo_p", "lo_n", "sign", "d0", "d30", "tap", "root", "q0", "vdd_drv", "vss"]
    assert cost.instance("scpa_registers", ports).split()[4:6] == ["data", "data"]


def test_deck_refuses_an_unknown_cell_or_missing_subcircuit(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(ValueError, match="no stimulus"):
        cost.deck("nokit_cell", netlist, "tt")
    with pytest.raises(ValueError, match="no subcircuit scpa_unit"):
        cost.deck("scpa_unit", netlist, "tt")


def test_core_netlists_join_the_extracted_blocks_under_the_core(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in ("scpa_unit", "scpa_registers", "scpa_lo_tree", "scpa_decap"):
        (extracted / f"{name}.spice").write_text(f".subckt {name} a b\n.ends\n")
    folder = cost.core_netlists(extracted, tmp_path / "out")
    core = (folder / "scpa_core.spice").read_text()
    assert ".subckt scpa_registers a b" in core and ".subckt scpa_core lo_p lo_n sign" in core
    assert "sg13_lv_nmos" not in core
    assert (folder / "scpa_unit.spice").read_text().startswith(".subckt scpa_unit")


def test_core_netlists_refuse_a_missing_block(tmp_path):
    with pytest.raises(FileNotFoundError, match="scpa_unit"):
        cost.core_netlists(tmp_path, tmp_path / "out")
