# ------------------------------------------------------------------
# ring_cases.py             generates the guard ring test inputs
# ------------------------------------------------------------------
import klayout.db as kdb

UM = 1000

LAYERS = {
    "activ":  (1, 0),
    "psd":    (14, 0),
    "nsd":    (7, 0),
    "cont":   (6, 0),
    "metal1": (8, 0),
    "nwell":  (31, 0),
    "nbulay": (32, 0),
    "trans":  (26, 0),
    "mim":    (36, 0),
}

# ---------------------------- npn_pair ----------------------------
DEVICE       = (4.90, 5.30)    # TRANS box of one HBT
DEVICE_PITCH = 8.90
LOOP_CLEAR   = 0.40    # uncontacted Activ + pSD loop past TRANS
LOOP_WIDTH   = 0.60
OWN_BURIED   = 0.50    # nBuLay under a device, past TRANS
PAIR_INNER   = {"substrate": (-2.00, -2.00, 15.80, 7.30), "buried": (-3.80, -3.80, 17.60, 9.10)}

# --------------------------- cmim_array ---------------------------
MIM_SIDE     = 5.00
MIM_PITCH    = 7.00
ARRAY_INNER  = (-1.50, -1.50, 13.50, 13.50)

# ----------------------------- rings ------------------------------
WIDTH        = {"substrate": 0.80, "buried": 1.00}
ACTIV_INSET  = 0.10
CONT_SIZE    = 0.16
CONT_PITCH   = 1.00
GAP          = 1.00
STRAY        = (30.00, 0.00)


def box(x0, y0, x1, y1):
    return kdb.Box(round(x0 * UM), round(y0 * UM), round(x1 * UM), round(y1 * UM))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 1 / UM
    return layout


def insert(layout, cell, name, region):
    cell.shapes(layout.layer(*LAYERS[name])).insert(region)


def loop(inner, width):
    """A closed loop of four bars around `inner`, as a region."""
    x0, y0, x1, y1 = inner
    return kdb.Region(box(x0 - width, y0 - width, x1 + width, y1 + width)) - kdb.Region(box(*inner))


def bars(inner, width):
    x0, y0, x1, y1 = inner
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0 - width, x0, y1 + width),
        (x1, y0 - width, x1 + width, y1 + width),
    ]


def contacts(inner, width):
    """A row of contacts down the middle of every bar."""
    cuts = kdb.Region()
    for x0, y0, x1, y1 in bars(inner, width):
        along = x1 - x0 > y1 - y0
        length = (x1 - x0) if along else (y1 - y0)
        for step in range(int((length - CONT_SIZE) // CONT_PITCH)):
            offset = CONT_PITCH / 2 + step * CONT_PITCH
            cx = x0 + offset if along else (x0 + x1) / 2
            cy = (y0 + y1) / 2 if along else y0 + offset
            half = CONT_SIZE / 2
            cuts.insert(box(cx - half, cy - half, cx + half, cy + half))
    return cuts


def ring(layout, cell, kind, inner, gap=False, bare=False, implant="nsd"):
    """A contacted ptap ("substrate") or nBuLay ring with a tap of `implant` on it ("buried")."""
    width = WIDTH[kind]
    shapes = {
        "metal1": loop(inner, width),
        "activ":  loop([value + sign * ACTIV_INSET for value, sign in zip(inner, (-1, -1, 1, 1))], width - 2 * ACTIV_INSET),
        "cont":   kdb.Region() if bare else contacts(inner, width),
    }
    implant = "psd" if kind == "substrate" else implant
    if implant:
        shapes[implant] = loop(inner, width)
    if kind == "buried":
        shapes["nbulay"] = loop(inner, width)
        shapes["nwell"] = loop(inner, width)

    # gap across the middle of the bottom bar
    if gap:
        middle = (inner[0] + inner[2]) / 2
        window = kdb.Region(box(middle - GAP / 2, inner[1] - width - 0.1, middle + GAP / 2, inner[1] + 0.1))
        shapes = {name: region.not_interacting(window) if name == "cont" else region - window
                  for name, region in shapes.items()}

    for name, region in shapes.items():
        insert(layout, cell, name, region)


def hbt(layout, cell, x, y):
    """TRANS, the uncontacted Activ + pSD loop and nBuLay of one HBT."""
    trans = (x, y, x + DEVICE[0], y + DEVICE[1])
    insert(layout, cell, "trans", kdb.Region(box(*trans)))
    inner = (x - LOOP_CLEAR, y - LOOP_CLEAR, trans[2] + LOOP_CLEAR, trans[3] + LOOP_CLEAR)
    for name in ("activ", "psd"):
        insert(layout, cell, name, loop(inner, LOOP_WIDTH))
    insert(layout, cell, "nbulay", kdb.Region(box(x - OWN_BURIED, y - OWN_BURIED, trans[2] + OWN_BURIED, trans[3] + OWN_BURIED)))


def add_pair(layout, name="npn_pair", drop=(), gap=(), bare=(), stray=None, devices=2, tap="nsd"):
    """An npn_pair cell; `drop`, `gap` and `bare` name rings to leave out, cut or leave uncontacted,
    `stray` moves the last device by (dx, dy) um and `tap` is the implant of the buried ring's tap."""
    cell = layout.create_cell(name)
    for index in range(devices):
        dx, dy = stray if stray and index == devices - 1 else (0.0, 0.0)
        hbt(layout, cell, index * DEVICE_PITCH + dx, dy)
    for kind, inner in PAIR_INNER.items():
        if kind not in drop:
            ring(layout, cell, kind, inner, gap=kind in gap, bare=kind in bare, implant=tap)
    return cell


def add_array(layout, name="cmim_array", drop=(), gap=(), bare=(), stray=None, columns=2, rows=2):
    """A cmim_array cell of MIM boxes in one contacted ptap ring."""
    cell = layout.create_cell(name)
    for row in range(rows):
        for column in range(columns):
            last = row == rows - 1 and column == columns - 1
            dx, dy = stray if stray and last else (0.0, 0.0)
            x, y = column * MIM_PITCH + dx, row * MIM_PITCH + dy
            insert(layout, cell, "mim", kdb.Region(box(x, y, x + MIM_SIDE, y + MIM_SIDE)))
    if "substrate" not in drop:
        ring(layout, cell, "substrate", ARRAY_INNER, gap="substrate" in gap, bare="substrate" in bare)
    return cell


# ----------------------------- files ------------------------------
def write_pair(path, **options):
    layout = new_layout()
    add_pair(layout, **options)
    layout.write(str(path))
    return path


def write_array(path, **options):
    layout = new_layout()
    add_array(layout, **options)
    layout.write(str(path))
    return path


def write_two_pairs(path, dropped=None):
    """npn_pair_small and npn_pair_large under one top cell; `dropped` loses its substrate ring."""
    layout = new_layout()
    top = layout.create_cell("pair_top")
    for index, name in enumerate(("npn_pair_small", "npn_pair_large")):
        cell = add_pair(layout, name=name, drop=("substrate",) if name == dropped else ())
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(index * 40 * UM, 0)))
    layout.write(str(path))
    return path


def write_unjudged(path):
    """A ring-only cell, which the guard ring check does not judge."""
    layout = new_layout()
    cell = layout.create_cell("substrate_ring")
    ring(layout, cell, "substrate", (0.0, 0.0, 10.0, 10.0))
    layout.write(str(path))
    return path
