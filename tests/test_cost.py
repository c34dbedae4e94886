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


# ------------------------------------------------------------------
# the joined core
# ------------------------------------------------------------------
RUSAGE = """\
Total elapsed time (seconds) = 400.0
Total iterations = 60120
Transient iterations = 60000
Circuit Equations = 25795
Transient timepoints = 15000
Total analysis time (seconds) = 210.5
Transient analysis time = 300.0
"""


def test_usage_shares_the_cpu_time_by_the_transient_elapsed_time():
    """300 of 400 elapsed seconds in the transient, so 204 of 272 CPU-s, over 3 periods."""
    assert cost.usage(RUSAGE, 3, 272.0) == {"equations": 25795, "iterations": 4.0, "seconds": 68.0}


@pytest.mark.parametrize("log, cpu, message", [
    (RUSAGE.replace("Transient timepoints", "Timepoints"), 272.0, "Transient timepoints"),
    (RUSAGE.replace("= 25795", "= lots"), 272.0, "Circuit Equations"),
    (RUSAGE.replace("Transient timepoints = 15000", "Transient timepoints = 0"), 272.0, "no time points"),
    (RUSAGE.replace("Total elapsed", "Elapsed"), 272.0, "Total elapsed time"),
    (RUSAGE.replace("= 300.0", "= 400.1"), 272.0, "longer than the whole run"),
    (RUSAGE, 0.0, "no CPU time"),
    ("", 272.0, "Circuit Equations"),
])
def test_usage_refuses_a_garbled_log(log, cpu, message):
    with pytest.raises(ValueError, match=message):
        cost.usage(log, 3, cpu)


@pytest.mark.parametrize("values, middle", [([3.0, 9.0, 5.0], 5.0), ([9.0, 3.0, 5.0], 5.0),
                                             ([5.0, 3.0, 9.0], 5.0), ([2.0, 4.0], 3.0)])
def test_median_in_any_order(values, middle):
    assert cost.median(values) == middle


def test_median_of_nothing_fails():
    with pytest.raises(ValueError, match="no runs"):
        cost.median([])


def test_block_instances_counts_the_core_own_subcircuit():
    own = ".subckt scpa_core a b\nXu1 a b scpa_unit\nXu2 a b scpa_unit\nXdp a b scpa_decap m=1\n.ends\n"
    assert cost.block_instances(own, ["scpa_unit", "scpa_decap"]) == {"scpa_unit": 2, "scpa_decap": 1}
    with pytest.raises(ValueError, match="places no scpa_lo_tree"):
        cost.block_instances(own, ["scpa_unit", "scpa_lo_tree"])


def test_core_mos_weights_each_block_by_its_instances(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    mos = "X0 a b c c sg13_lv_nmos w=1u l=0.13u\n"
    for name, count in (("scpa_unit", 2), ("scpa_registers", 5), ("scpa_lo_tree", 3), ("scpa_decap", 7)):
        (extracted / f"{name}.spice").write_text(f".subckt {name} a b\n" + mos * count + ".ends\n")
    folder = cost.core_netlists(extracted, tmp_path / "out")
    assert cost.core_mos(folder) == 31 * 2 + 5 + 3 + 2 * 7


def test_core_deck_holds_the_saved_point_and_code_31(tmp_path):
    first = cost.core_deck("tt", tmp_path, 3)
    assert "wrnodev saved.ic" in first and ".tran" not in first
    timed = cost.core_deck("ss_hot", tmp_path, 3, tmp_path / "saved.ic")
    assert f".include {tmp_path / 'saved.ic'}" in timed and ".tran 5p {3*period} 0 5p" in timed
    assert "Vd30 d30 0 {vdd}" in timed and "Vsign sign 0 0" in timed and "Lvss" in timed
    assert "rusage all" in timed and "set num_threads=1" in timed


def test_held_point_keeps_the_core_own_nodes():
    saved = ("* Intermediate Transient Solution\n.ic v(pa_src) = 1.2\n.ic v(xdut.x1_n) = 0.6\n"
             ".ic v(xdut.xunit1.bottom) = 0\n.ic v(load) = 0\n")
    assert cost.held_point(saved) == ".ic v(xdut.x1_n) = 0.6\n.ic v(xdut.xunit1.bottom) = 0\n"
    with pytest.raises(ValueError, match="no node of the core"):
        cost.held_point(".ic v(pa_src) = 1.2\n")
