# ------------------------------------------------------------------
# test_taps.py              the closed tap ring check
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from sailet.checks import taps

UM = 1000


def box(x0, y0, x1, y1):
    return kdb.Box(int(x0 * UM), int(y0 * UM), int(x1 * UM), int(y1 * UM))


def ring_bars(size=10.0, width=0.8):
    outer = size + 2 * width
    return {
        "bottom": (0, 0, outer, width),
        "top": (0, size + width, outer, outer),
        "left": (0, 0, width, outer),
        "right": (size + width, 0, outer, outer),
    }


def write_ring(path, gap=None, bare=None, label="sub", label_at=(5.0, 0.4), implant=(14, 0)):
    """A ptap ring as Magic writes it; `gap` cuts a bar, `bare` leaves a bar without contacts."""
    layout = kdb.Layout()
    layout.dbu = 1 / UM
    cell = layout.create_cell("ring")
    layers = {name: layout.layer(*spec) for name, spec in
              {"activ": (1, 0), "implant": implant, "cont": (6, 0), "metal1": (8, 0), "text": (8, 25)}.items()}
    for side, (x0, y0, x1, y1) in ring_bars().items():
        for name, inset in (("metal1", 0.0), ("activ", 0.1), ("implant", 0.0)):
            region = kdb.Region(box(x0 + inset, y0 + inset, x1 - inset, y1 - inset))
            if gap == side:
                region -= kdb.Region(box(4.0, -1, 6.0, 20) if side in ("bottom", "top") else box(-1, 4.0, 20, 6.0))
            cell.shapes(layers[name]).insert(region)
        if bare != side:
            along = x1 - x0 > y1 - y0
            for step in range(3):
                cx = (x0 + 2.0 + 3.0 * step) if along else (x0 + x1) / 2
                cy = (y0 + y1) / 2 if along else (y0 + 2.0 + 3.0 * step)
                if gap == side and 3.8 < (cx if along else cy) < 6.2:
                    continue
                cell.shapes(layers["cont"]).insert(box(cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
    if label:
        cell.shapes(layers["text"]).insert(kdb.Text(label, int(label_at[0] * UM), int(label_at[1] * UM)))
    layout.write(str(path))
    return path


def test_closed_ring_passes(tmp_path):
    assert taps.ring_faults(write_ring(tmp_path / "ring.gds")) == []


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_gap_fails(tmp_path, side):
    faults = taps.ring_faults(write_ring(tmp_path / "ring.gds", gap=side))
    assert any("Metal1 of the ring is not one closed loop" in fault for fault in faults)
    assert any("ptap diffusion of the ring is not one closed loop" in fault for fault in faults)


@pytest.mark.parametrize("side", ["top", "right"])
def test_bar_without_contacts_fails(tmp_path, side):
    faults = taps.ring_faults(write_ring(tmp_path / "ring.gds", bare=side))
    assert faults == [f"ring: no contact on the {side} bar of the ring"]


def test_ntap_ring_is_not_a_ptap_ring(tmp_path):
    path = write_ring(tmp_path / "ring.gds", implant=(7, 0))
    assert taps.ring_faults(path, tap="ntap") == []
    assert "ring: ptap diffusion of the ring is not one closed loop" in taps.ring_faults(path)


@pytest.mark.parametrize("label, label_at, words", [
    (None, (5.0, 0.4), "no sub label"),
    ("vss", (5.0, 0.4), "no sub label"),
    ("sub", (5.0, 5.0), "the sub label is not on the ring"),
])
def test_label_must_be_on_the_ring(tmp_path, label, label_at, words):
    faults = taps.ring_faults(write_ring(tmp_path / "ring.gds", label=label, label_at=label_at))
    assert faults == [f"ring: {words}"]


def test_missing_and_garbled_gds_fail(tmp_path):
    assert taps.ring_faults(tmp_path / "none.gds") == [f"{tmp_path / 'none.gds'}: no such GDS"]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream")
    faults = taps.ring_faults(garbled)
    assert len(faults) == 1 and "garbled.gds" in faults[0]


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_bad_ring_fails_the_run_in_either_order(tmp_path, capsys, order):
    paths = {"good": write_ring(tmp_path / "good.gds"), "bad": write_ring(tmp_path / "bad.gds", gap="left")}
    assert taps.main([str(paths[name]) for name in order]) == 1
    out = capsys.readouterr().out
    assert "PASS good" in out and "FAIL ring: Metal1" in out


def test_all_good_rings_pass(tmp_path):
    paths = [write_ring(tmp_path / f"ring{k}.gds") for k in range(2)]
    assert taps.main([str(path) for path in paths]) == 0


def add_nbulay(path, gap=False):
    """Lay an nBuLay loop under the ring in `path`, cut on its left bar where `gap`."""
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    region = kdb.Region()
    for x0, y0, x1, y1 in ring_bars().values():
        region.insert(box(x0, y0, x1, y1))
    if gap:
        region -= kdb.Region(box(-1, 4.0, 20, 6.0)) & kdb.Region(box(-1, -1, 1.0, 20))
    cell.shapes(layout.layer(32, 0)).insert(region)
    layout.write(str(path))
    return path


def test_ntap_drawn_without_nsd_counts_as_ntap(tmp_path):
    path = write_ring(tmp_path / "ring.gds", implant=(63, 0), label="iso")
    assert taps.ring_faults(path, tap="ntap", port="iso") == []


def test_buried_ring_needs_a_closed_nbulay_loop(tmp_path):
    good = add_nbulay(write_ring(tmp_path / "good.gds", implant=(7, 0), label="iso"))
    assert taps.ring_faults(good, tap="ntap", port="iso", buried=True) == []
    cut = add_nbulay(write_ring(tmp_path / "cut.gds", implant=(7, 0), label="iso"), gap=True)
    assert taps.ring_faults(cut, tap="ntap", port="iso", buried=True) == [
        "ring: nBuLay of the ring is not one closed loop"]
    bare = write_ring(tmp_path / "bare.gds", implant=(7, 0), label="iso")
    assert taps.ring_faults(bare, tap="ntap", port="iso", buried=True) == [
        "ring: nBuLay of the ring is not one closed loop"]
