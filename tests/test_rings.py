# ------------------------------------------------------------------
# test_rings.py             the guard ring check of pairs and arrays
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from sailet.checks import rings, taps
from tests.cases import ring_cases as cases

WRITERS = {"npn_pair": cases.write_pair, "cmim_array": cases.write_array}


@pytest.mark.parametrize("name", ["npn_pair", "cmim_array"])
def test_rings_present_pass(tmp_path, name):
    assert rings.ring_faults(WRITERS[name](tmp_path / "cell.gds")) == ([name], [])


@pytest.mark.parametrize("name, kind", [("npn_pair", "substrate"), ("npn_pair", "buried"), ("cmim_array", "substrate")])
def test_deleted_ring_fails(tmp_path, name, kind):
    path = WRITERS[name](tmp_path / "cell.gds", drop=(kind,))
    assert rings.ring_faults(path) == ([name], [f"{name}: {kind} ring missing"])


@pytest.mark.parametrize("name, kind", [("npn_pair", "substrate"), ("npn_pair", "buried"), ("cmim_array", "substrate")])
def test_ring_with_gap_is_open(tmp_path, name, kind):
    path = WRITERS[name](tmp_path / "cell.gds", gap=(kind,))
    assert rings.ring_faults(path) == ([name], [f"{name}: {kind} ring open"])


@pytest.mark.parametrize("kind", ["substrate", "buried"])
def test_ring_without_contacts_is_open(tmp_path, kind):
    path = cases.write_pair(tmp_path / "cell.gds", bare=(kind,))
    assert rings.ring_faults(path) == (["npn_pair"], [f"npn_pair: {kind} ring open"])


@pytest.mark.parametrize("tap, faults", [
    ("nsd", []),
    (None, []),
    ("psd", ["npn_pair: buried ring open"]),
])
def test_buried_ring_needs_an_ntap(tmp_path, tap, faults):
    path = cases.write_pair(tmp_path / "cell.gds", tap=tap)
    assert rings.ring_faults(path) == (["npn_pair"], faults)


@pytest.mark.parametrize("name, stray, kinds, at", [
    ("npn_pair", cases.STRAY, ("substrate", "buried"), "(41.35, 2.65)"),
    ("cmim_array", cases.STRAY, ("substrate",), "(39.50, 9.50)"),
    ("cmim_array", (2.0, 0.0), ("substrate",), "(11.50, 9.50)"),
])
def test_ring_that_misses_a_device_fails(tmp_path, name, stray, kinds, at):
    path = WRITERS[name](tmp_path / "cell.gds", stray=stray)
    faults = [f"{name}: {kind} ring does not enclose the device at {at}" for kind in kinds]
    assert rings.ring_faults(path) == ([name], faults)


def test_pcell_loops_are_not_a_ring(tmp_path):
    path = cases.write_pair(tmp_path / "cell.gds", drop=("substrate",))
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("npn_pair")
    diffusion = taps.layer_region(layout, cell, taps.ACTIV) & taps.layer_region(layout, cell, taps.IMPLANTS["ptap"])
    assert len(taps.loops(diffusion)) == 2
    assert rings.ring_faults(path) == (["npn_pair"], ["npn_pair: substrate ring missing"])


@pytest.mark.parametrize("dropped, kept", [("npn_pair_small", "npn_pair_large"), ("npn_pair_large", "npn_pair_small")])
def test_one_of_two_pairs_without_ring_fails(tmp_path, capsys, dropped, kept):
    path = cases.write_two_pairs(tmp_path / "pairs.gds", dropped=dropped)
    assert rings.ring_faults(path) == (["npn_pair_large", "npn_pair_small"], [f"{dropped}: substrate ring missing"])
    assert rings.main([str(path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert f"FAIL {dropped}: substrate ring missing" in out
    assert f"PASS {kept}: guard rings closed around every device" in out
    assert not any(line.startswith(f"FAIL {kept}") for line in out)


def test_cell_without_device_fails(tmp_path):
    path = cases.write_pair(tmp_path / "cell.gds", devices=0)
    assert rings.ring_faults(path) == (["npn_pair"], ["npn_pair: no device"])


def test_gds_without_judged_cell_fails(tmp_path):
    path = cases.write_unjudged(tmp_path / "ring.gds")
    assert rings.ring_faults(path) == ([], ["ring.gds: no npn_pair or cmim_array cell"])


def test_missing_and_garbled_gds_fail(tmp_path):
    assert rings.ring_faults(tmp_path / "none.gds") == ([], [f"{tmp_path / 'none.gds'}: no such GDS"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream")
    cells, faults = rings.ring_faults(garbled)
    assert cells == [] and len(faults) == 1 and faults[0].startswith("garbled.gds: unreadable GDS (")
    assert rings.main([str(tmp_path / "none.gds")]) == 1


def test_main_passes_only_when_every_cell_passes(tmp_path, capsys):
    good = [cases.write_pair(tmp_path / "pair.gds"), cases.write_array(tmp_path / "array.gds")]
    assert rings.main([str(path) for path in good]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "PASS npn_pair: guard rings closed around every device",
        "PASS cmim_array: guard rings closed around every device",
    ]
    bad = cases.write_two_pairs(tmp_path / "pairs.gds", dropped="npn_pair_large")
    assert rings.main([str(path) for path in good] + [str(bad)]) == 1
    assert "FAIL npn_pair_large: substrate ring missing" in capsys.readouterr().out.splitlines()
