# ------------------------------------------------------------------
# decap.py                  drawn rail decoupling of the core
# ------------------------------------------------------------------
import math
from collections import Counter
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.magic import Rect, Script
from sailet.primitives.ring import RING_WIDTH, TAP_INSET as RING_TAP, Ring
from sailet.scpa.blocks import check_length

# lv NMOS gate capacitance at VGS = 1.2 V, tt, from the kit model
GATE_FF_PER_UM2 = 12.7

# Decoupling fingers stay short because the kit's MOS model is quasi-static
# and shows no channel resistance; a long finger would simulate better
# than it works.
DECAP_L_MAX = 1.0

# Wider fingers cut the extracted device count, but past about 40 um the
# gate resistance, even contacted at both ends, is no longer small.
DECAP_W_MAX = 40.0

# LU.b: every part of an N+ diffusion lies within 20 um of a substrate tap.
# The taps run above and below each row, so this bounds the fingers' width
# more tightly than DECAP_W_MAX does.
LATCHUP_REACH = 20.0

# The damping branch's fingers may be 4 um long because its rsil sets its
# loss. Their channel resistance, which the model does not show, is about
# a fifth of the branch at 4 um, so the rsil is drawn that much smaller.
DAMPER_L_MAX = 4.0

# Inverted channel of an lv NMOS, a hand figure; a finger contacted on both
# sides shows a twelfth of its channel in series with its gate.
CHANNEL_SQUARE_OHM = 4000.0

# rsil: 7 ohm a square and about 9 ohm um at its two ends, from the kit's
# model at tt
RSIL_SQUARE_OHM = 7.0
RSIL_END_OHM_UM = 8.97
RSIL_SIDE_MIN   = 0.5

# ------------------------ generator geometry ----------------------
# Offsets of the sg13g2 lv NMOS generator with gate contacts at both ends,
# measured from its GDS: the box corner is the diffusion's left edge and
# the poly's lower end.
POLY_OVER    = 0.37    # poly past the diffusion at each end
STRIP_PITCH  = 0.38    # finger pitch less L
FIRST_STRIP  = 0.15    # first source strip centre past the diffusion edge
STRIP_HALF   = 0.13
DIFF_END     = 0.30    # diffusion past the outer strips' pitch
RSIL_HEAD    = 0.35    # rsil poly head below and above its body

# ---------------------------- layout ------------------------------
SIDE         = 1.20    # ring to the first and last diffusion
DEVICE_GAP   = 0.50    # diffusion gap between generated devices of a row
FINGERS_MAX  = kit.MOS_FINGER_MAX   # fingers of one generated device
PIECE_IN     = 0.23    # gate Metal1 inside the poly end, over the generator's bar
PIECE_OUT    = 0.35    # gate Metal1 past the poly end
TAP          = (0.60, 1.00)   # tap Metal1 above the lower row's poly end
TAP_DIFF     = 0.03    # tap diffusion inside its Metal1
TAP_CUT      = 0.11    # tap contacts inside their Metal1
GAP          = 1.60    # poly end to poly start across a rail or damp boundary
RSIL_RISE    = 1.85    # rsil poly start above the lower row's poly end
RSIL_PAD     = 0.50    # rail Metal1 below the rsil poly, room for two rows of via1
HEAD_PAD     = 0.46    # damp Metal1 on the rsil's upper head, tall enough for a row of via1
STRIPE_SPACE = 0.25    # Metal1 between a tap stripe and a gate or head piece
EXTB_OVER    = 0.53    # the rsil generator's EXTBlock past each end of the body
EXTB_SPACE   = 0.31    # EXTBlock to a tap stripe's pSD, whose edge is its Metal1's (EXTB.c)
RSIL_SPACE   = 1.00    # between rsil parts
BOTTOM_RISE  = 0.60    # ring to the first row's poly
BAR_HIGH     = 1.83    # rail bar top above the lower row's poly end
WIDE_SPACE   = 0.60    # between wide straps of one metal (Mn.f)
BAR_INSET    = 0.30    # bars and straps inside the ring
VIA_INSET    = 0.10    # via areas inside their metal
STRAP_TRIM   = 0.83    # vss straps inside the poly ends
METAL_W_MAX  = 30.0    # widest metal without a slit (Slt.c)
SLIT         = 0.60    # between the two halves of a vss strap past that width
BANDS        = 2       # via2 and via3 bands across each strap
BAND         = 1.00

# Each via area is one node of Magic's resistance extraction. Areas of 45 um
# along the bars kept the rail's resistance to the gates near 0.05 ohm, and
# cut the extracted resistors from about 26000 with 2 um areas to about 7500.
RUN          = (45.0, 0.5)    # via areas along a bar, and the gap between them
BAND_RUN     = (45.0, 0.5)

DAMP_PIECE   = 0.04    # damp Metal1 past the rsil body
DAMP_STRAP   = 2.00    # Metal4 damp straps across the damper rows
DAMP_PITCH   = 45.0
TOP_BAR      = 1.40    # damp bar past the last poly end

# cap_cmim above the array. Every MIM keeps its own Metal5 plate (vss) and
# TopMetal1 pad (rail) and reaches each net through one small via area. A
# sheet joining the plates is extracted as sub-0.1 ohm resistors between
# neighbouring MIMs, which spoil KLU beside a rail on its bond wire, while a
# few tenths of an ohm in series with each MIM of about 1 pF is not seen.
PLATE_OVER   = 0.60    # Metal5 past the MIM (MIM.c)
PAD_INSET    = 0.20    # the generator's TopMetal1 pad inside the MIM
MIM_SPACE    = 1.80    # pads 2.2 apart (TM1.b), plates 0.6 apart
MIM_CLEAR    = 1.85    # rail bar to the MIM: its pad 2.05 from the rail TopMetal1
MIM_EDGE     = 1.00    # ring to the MIM area
ISLAND       = 2.00    # vss TopMetal1 island in each channel between MIM columns
CHANNEL      = 5.00    # MIM to MIM across a channel, holds the island 1.64 from the pads
ISLAND_INSET = 1.00    # island ends inside the MIM rows
STRIP_HALF_5 = 1.30    # vss Metal5 under each island, 0.6 from the plates
TV1_INSET    = 0.32    # TopVia1 area inside the island: 0.42 of TopMetal1 with the cut border
SEGMENT      = 2.50    # alternating TopVia2 and TopVia1 areas along an island
SEGMENT_GAP  = 0.30
PAD_LINK     = 3.90    # TopVia2 area on each pad: four cuts, about 0.3 ohm
PLATE_LINK   = 2.00    # Via4 area under each plate: 25 cuts, about 0.4 ohm
MIM_SIDE_MIN = max(kit.CMIM_SIDE_MIN, PAD_LINK + 2 * PAD_INSET)
BOTTOM_TM1   = 2.00    # rail TopMetal1 over the bottom bar, tall enough for a TopVia2 row
TV2_BORDER   = 0.50    # TopMetal1 and TopMetal2 past a TopVia2 cut

# TopMetal2 holds two combs: the rail's from the bottom edge with a finger
# over each MIM column, and vss's from the top edge with a finger over each
# channel.
TM2_STRAP    = 10.0    # vss finger over each channel
TM2_BAR      = 14.0    # each comb's bar
TM2_SPACE    = 2.00    # TM2.b
TM2_WIDE     = 5.00    # TM2.bR: beside a line wider than 5 um over a run of more than 50 um
TM2_RUN      = 50.0
LABEL        = 4.00

# a column's rail finger must hold its pads' links
COLUMN_MIN   = max(MIM_SIDE_MIN, TM2_STRAP + 2 * TM2_WIDE - CHANNEL + PAD_LINK)

# The cap_cmim generator rounds its sides to 10 nm, so the tiles are sized on
# that step to keep MIM.b between them.
MIM_STEP     = 10


def snap(value):
    return round(round(value / kit.GRID_NM * 1000) * kit.GRID_NM / 1000, 3)


def snap_down(value, step=kit.GRID_NM):
    return round(math.floor(value * 1000 / step + 1e-6) * step / 1000, 3)


def spread(count, parts):
    """count split into parts that differ by at most one, larger first."""
    return [count // parts + (1 if index < count % parts else 0) for index in range(parts)]


def holds(outer, inner):
    return (outer.x0 <= inner.x0 + 1e-9 and outer.y0 <= inner.y0 + 1e-9
            and outer.x1 >= inner.x1 - 1e-9 and outer.y1 >= inner.y1 - 1e-9)


def snap_rect(rect):
    return Rect(snap(rect.x0), snap(rect.y0), snap(rect.x1), snap(rect.y1))


def subtract(rect, holes):
    """rect less the holes, as rectangles in horizontal slabs."""
    cuts = sorted({rect.y0, rect.y1} | {y for hole in holes for y in (hole.y0, hole.y1)
                                        if rect.y0 < y < rect.y1})
    pieces = []
    for y0, y1 in zip(cuts, cuts[1:]):
        covering = sorted((hole.x0, hole.x1) for hole in holes
                          if hole.y0 <= y0 and hole.y1 >= y1 and hole.x1 > rect.x0 and hole.x0 < rect.x1)
        x = rect.x0
        for x0, x1 in covering:
            if x0 > x:
                pieces.append(Rect(x, y0, x0, y1))
            x = max(x, x1)
        if x < rect.x1:
            pieces.append(Rect(x, y0, rect.x1, y1))
    return pieces


def tiles(length, side_max, space, least=1):
    """Equal tiles of at most side_max with `space` between them across `length`: (count, side)."""
    count = max(least, math.ceil((length + space) / (side_max + space) - 1e-9))
    return count, snap_down((length - (count - 1) * space) / count, MIM_STEP)


@dataclass
class Row:
    kind: str          # "decap" or "damper"
    fingers: int
    length: float      # L of its fingers
    y: float           # lower poly end
    devices: list      # (x of the diffusion, fingers) of each generated device

    @property
    def pitch(self):
        return round(self.length + STRIP_PITCH, 6)

    def strips(self):
        return [x + FIRST_STRIP + index * self.pitch for x, count in self.devices for index in range(count + 1)]


@dataclass
class Boundary:
    kind: str          # "bottom", "rail", "rsil", "damp" or "top"
    low: float         # poly end of the row below, or the ring's inner edge
    high: float        # poly start of the row above, or the ring's inner edge


# --------------------------- decoupling ---------------------------
@dataclass
class Decoupling(Cell):
    """lv NMOS gate capacitance between one rail and vss, a damped branch beside it, cap_cmim above.

    The bond wires of the supply feed ring with the decoupling for tens of
    periods after every code step. The branch of gate capacitance behind an
    rsil resistor damps that ring. The decoupling rows lie below the damper
    rows, and `rows` sets how many rows the two share, so the array's aspect.
    """

    name: str = "scpa_decap"
    fingers: int = 316
    finger_w: float = 37.5
    finger_l: float = 1.0
    damper_fingers: int = 158
    damper_finger_l: float = 4.0
    resistor_w: float = 10.0
    resistor_l: float = 3.0
    resistor_parts: int = 2
    rows: int = 5

    template = "scpa_decap.spice.j2"

    @property
    def cap_pf(self):
        return self.fingers * self.finger_w * self.finger_l * GATE_FF_PER_UM2 / 1000

    @property
    def damper_pf(self):
        return self.damper_fingers * self.finger_w * self.damper_finger_l * GATE_FF_PER_UM2 / 1000

    @property
    def damper_ohm(self):
        return (RSIL_SQUARE_OHM * self.resistor_l + RSIL_END_OHM_UM) / self.resistor_w

    @property
    def channel_ohm(self):
        """Channel resistance of the damping fingers in parallel, which the quasi-static model leaves out."""
        return CHANNEL_SQUARE_OHM * self.damper_finger_l / self.finger_w / 12 / self.damper_fingers

    @property
    def part_w(self):
        return round(self.resistor_w / self.resistor_parts, 6)

    def check(self):
        check_length(self, self.finger_l, DECAP_L_MAX)
        check_length(self, self.damper_finger_l, DAMPER_L_MAX)
        if not kit.MOS_W_MIN <= self.finger_w <= DECAP_W_MAX:
            raise kit.KitError(f"{self.name}: finger W = {self.finger_w} um is outside "
                               f"{kit.MOS_W_MIN} to {DECAP_W_MAX} um")
        kit.check_grid(f"{self.name} finger W", self.finger_w)
        for what in ("fingers", "damper_fingers", "resistor_parts", "rows"):
            count = getattr(self, what)
            if isinstance(count, bool) or int(count) != count or count < 1:
                raise kit.KitError(f"{self.name}: {count!r} {what} is not a whole number of 1 or more")
        for what in ("resistor_w", "resistor_l"):
            side = getattr(self, what)
            if not side >= RSIL_SIDE_MIN:
                raise kit.KitError(f"{self.name}: rsil {what} = {side} um is under {RSIL_SIDE_MIN} um")
            kit.check_grid(f"{self.name} rsil {what}", side)
        if not self.part_w >= RSIL_SIDE_MIN:
            raise kit.KitError(f"{self.name}: rsil parts of {self.part_w:g} um are under {RSIL_SIDE_MIN} um")
        kit.check_grid(f"{self.name} rsil part width", self.part_w)
        self.plan()

    # ------------------------- placement --------------------------
    @property
    def rsil_body(self):
        """rsil body's upper end above the lower poly end of its boundary."""
        return RSIL_RISE + RSIL_HEAD + self.resistor_l

    @property
    def upper_stripe(self):
        """The second tap stripe's lower edge above the lower poly end: past the head's pad and the EXTBlock."""
        return self.rsil_body + max(DAMP_PIECE + HEAD_PAD + STRIPE_SPACE, EXTB_OVER + EXTB_SPACE)

    @property
    def rsil_gap(self):
        """Lower poly end to the damper row's poly: the rsil, its head's pad and a tap stripe."""
        return snap(self.upper_stripe + TAP[1] - TAP[0] + STRIPE_SPACE + PIECE_OUT)

    def split(self):
        """(decoupling rows, damper rows) that give the shortest rows; raises KitError on too few."""
        if self.rows < 2:
            raise kit.KitError(f"{self.name}: {self.rows} rows; the decoupling and the damper need one each")
        best = None
        for low in range(1, self.rows):
            high = self.rows - low
            if low > self.fingers or high > self.damper_fingers:
                continue
            length = max(self.row_length(self.fingers, low, self.finger_l),
                         self.row_length(self.damper_fingers, high, self.damper_finger_l))
            if best is None or length < best[0] - 1e-9:
                best = (length, low, high)
        if best is None:
            raise kit.KitError(f"{self.name}: {self.rows} rows is more than the fingers fill")
        return best[1], best[2]

    @staticmethod
    def devices_of(count):
        return spread(count, math.ceil(count / FINGERS_MAX))

    def row_length(self, fingers, rows, length):
        pitch = length + STRIP_PITCH
        return max(sum(count * pitch + DIFF_END for count in self.devices_of(row)) +
                   DEVICE_GAP * (len(self.devices_of(row)) - 1) for row in spread(fingers, rows))

    def plan(self):
        """Rows, boundaries, outline and cap_cmim tiles; raises KitError where the kit cannot draw it."""
        low, high = self.split()
        span = self.finger_w + 2 * POLY_OVER
        width = snap(max(self.row_length(self.fingers, low, self.finger_l),
                         self.row_length(self.damper_fingers, high, self.damper_finger_l)))
        x_diff = RING_WIDTH + SIDE
        rows, boundaries = [], []
        y = RING_WIDTH + BOTTOM_RISE
        boundaries.append(Boundary("bottom", RING_WIDTH, y))
        groups = [("decap", count, self.finger_l) for count in spread(self.fingers, low)]
        groups += [("damper", count, self.damper_finger_l) for count in spread(self.damper_fingers, high)]
        for index, (kind, count, length) in enumerate(groups):
            devices, x = [], x_diff
            for part in self.devices_of(count):
                devices.append((snap(x), part))
                x += part * (length + STRIP_PITCH) + DIFF_END + DEVICE_GAP
            rows.append(Row(kind, count, length, snap(y), devices))
            top = snap(y + span)
            if index + 1 < len(groups):
                following = groups[index + 1][0]
                kind_of = "rail" if following == "decap" else ("rsil" if kind == "decap" else "damp")
                y = top + (self.rsil_gap if kind_of == "rsil" else GAP)
                boundaries.append(Boundary(kind_of, top, snap(y)))
            else:
                boundaries.append(Boundary("top", top, snap(top + TAP[0])))
        self.x_inner = (RING_WIDTH, snap(x_diff + width + SIDE))
        self.y_inner = (RING_WIDTH, boundaries[-1].high)
        self.width = snap(self.x_inner[1] + RING_WIDTH)
        self.height = snap(self.y_inner[1] + RING_WIDTH)
        self.row_list, self.boundary_list = rows, boundaries
        self.check_latchup()
        damper = [row for row in rows if row.kind == "damper"]
        self.rsil_span = (damper[0].devices[0][0], max(row.strips()[-1] for row in damper))
        if (self.rsil_span[1] - self.rsil_span[0]) / self.resistor_parts < self.part_w + RSIL_SPACE:
            raise kit.KitError(f"{self.name}: {self.resistor_parts} rsil parts of {self.part_w:g} um "
                               f"do not fit along the damper rows")
        self.mim_plan()
        return rows, boundaries

    def stripes(self, boundary):
        """Metal1 (y0, y1) of the tap stripes across a boundary: one, and a second above an rsil."""
        if boundary.kind not in ("rail", "damp", "rsil"):
            return []
        found = [(boundary.low + TAP[0], boundary.low + TAP[1])]
        if boundary.kind == "rsil":
            found.append((boundary.low + self.upper_stripe, boundary.low + self.upper_stripe + TAP[1] - TAP[0]))
        return [(snap(y0), snap(y1)) for y0, y1 in found]

    def taps(self):
        """(y0, y1) of every ptap diffusion across the array, the ring's bottom and top bars too."""
        found = [(RING_TAP, RING_WIDTH - RING_TAP), (self.y_inner[1] + RING_TAP, self.height - RING_TAP)]
        for boundary in self.boundary_list:
            found += [(snap(y0 + TAP_DIFF), snap(y1 - TAP_DIFF)) for y0, y1 in self.stripes(boundary)]
        return sorted(found)

    def latchup_reach(self, row):
        """The farthest that a part of the row's diffusion lies from a tap above or below it."""
        low, high = row.y + POLY_OVER, row.y + POLY_OVER + self.finger_w
        below = max(y1 for _, y1 in self.taps() if y1 <= low + 1e-9)
        above = min(y0 for y0, _ in self.taps() if y0 >= high - 1e-9)
        middle = min(max((below + above) / 2, low), high)
        return round(min(middle - below, above - middle), 6)

    def check_latchup(self):
        worst = max(self.latchup_reach(row) for row in self.row_list)
        if worst > LATCHUP_REACH + 1e-9:
            raise kit.KitError(f"{self.name}: fingers of {self.finger_w:g} um leave N+ diffusion {worst:g} um "
                               f"from a substrate tap, over {LATCHUP_REACH:g} um (LU.b)")

    def bar(self, boundary):
        """Rail or damp Metal2 to Metal4 over a boundary."""
        x0, x1 = self.x_inner[0] + BAR_INSET, self.x_inner[1] - BAR_INSET
        if boundary.kind == "bottom":
            return Rect(x0, 0.20, x1, boundary.high + PIECE_IN)
        if boundary.kind == "top":
            return Rect(x0, boundary.low - PIECE_IN, x1, boundary.low + TOP_BAR)
        if boundary.kind == "rsil":
            return Rect(x0, boundary.low - PIECE_IN, x1, boundary.low + RSIL_RISE + RSIL_HEAD)
        return Rect(x0, boundary.low - PIECE_IN, x1, boundary.low + BAR_HIGH)

    def mim_plan(self):
        """cap_cmim tiles in columns with a vss channel between each pair, in bands between the rail bars."""
        x0, x1 = self.x_inner[0] + MIM_EDGE, self.x_inner[1] - MIM_EDGE
        columns, side = tiles(x1 - x0, kit.CMIM_SIDE_MAX, CHANNEL, least=2)
        if side < COLUMN_MIN:
            raise kit.KitError(f"{self.name}: the array is too narrow for two cap_cmim columns and a vss channel")
        self.columns = [(snap(x0 + index * (side + CHANNEL)), side) for index in range(columns)]
        clear = MIM_CLEAR
        rails = [self.bar(boundary) for boundary in self.boundary_list if boundary.kind in ("bottom", "rail", "rsil")]
        limits = [(low.y1 + clear, high.y0 - clear) for low, high in zip(rails, rails[1:])]
        limits.append((rails[-1].y1 + clear, self.boundary_list[-1].low + PIECE_OUT))
        self.bands = []
        for y0, y1 in limits:
            count, side_y = tiles(y1 - y0, kit.CMIM_SIDE_MAX, MIM_SPACE)
            if side_y < MIM_SIDE_MIN or y1 - y0 - 2 * ISLAND_INSET < SEGMENT:
                raise kit.KitError(f"{self.name}: fingers of {self.finger_w:g} um leave no room for cap_cmim")
            self.bands.append((snap(y0), snap(y1), [(snap(y0 + index * (side_y + MIM_SPACE)), side_y)
                                                    for index in range(count)]))

    def mims(self):
        """(x, y, w, l) of every cap_cmim."""
        return [(x, y, w, l) for _, _, band in self.bands for y, l in band for x, w in self.columns]

    def mim_groups(self):
        self.plan()
        return sorted(Counter((w, l) for _, _, w, l in self.mims()).items())

    @property
    def mim_ff(self):
        return sum(kit.cmim_value_ff(w, l) * count for (w, l), count in self.mim_groups())

    def drawn_fingers(self):
        """Fingers of the generated devices: (decoupling, damper)."""
        rows, _ = self.plan()
        count = {"decap": 0, "damper": 0}
        for row in rows:
            count[row.kind] += sum(part for _, part in row.devices)
        return count["decap"], count["damper"]

    def gate_area(self):
        decap, damper = self.drawn_fingers()
        return self.finger_w * (decap * self.finger_l + damper * self.damper_finger_l)

    def mim_area(self):
        self.plan()
        return sum(w * l for _, _, w, l in self.mims())

    def channels(self):
        return [snap(x + w + CHANNEL / 2) for x, w in self.columns[:-1]]

    def islands(self):
        return [Rect(x - ISLAND / 2, y0 + ISLAND_INSET, x + ISLAND / 2, y1 - ISLAND_INSET)
                for y0, y1, _ in self.bands for x in self.channels()]

    def vss_straps(self):
        """Metal4 of the rows' vss straps, less the room round the damp straps."""
        rows, _ = self.plan()
        pieces = []
        for row in rows:
            for strap in self.row_straps(row):
                pieces += [strap] if row.kind == "decap" else subtract(
                    strap, [Rect(x - DAMP_STRAP / 2 - WIDE_SPACE, strap.y0, x + DAMP_STRAP / 2 + WIDE_SPACE, strap.y1)
                            for x in self.damp_straps()])
        return pieces

    def row_straps(self, row):
        """The vss straps across a row, Metal2 and Metal3: one, or two halves where one would need slits."""
        left, right = self.x_inner[0] + BAR_INSET, self.x_inner[1] - BAR_INSET
        low, high = row.y + STRAP_TRIM, row.y + self.finger_w + 2 * POLY_OVER - STRAP_TRIM
        if high - low <= METAL_W_MAX:
            return [Rect(left, low, right, high)]
        middle = snap((low + high) / 2)
        return [Rect(left, low, right, middle - SLIT / 2), Rect(left, middle + SLIT / 2, right, high)]

    def combs(self):
        """TopMetal2 of the rail comb and of the vss comb, each a list of rectangles."""
        self.plan()
        left, right = self.x_inner[0] + BAR_INSET, self.x_inner[1] - BAR_INSET
        top = self.height
        channels = self.channels()
        vss = [Rect(left, top - TM2_BAR, right, top)]
        vss += [Rect(x - TM2_STRAP / 2, TM2_BAR + self.end_space(TM2_STRAP), x + TM2_STRAP / 2, top) for x in channels]
        rail = [Rect(left, 0.0, right, TM2_BAR)]
        edges = [left - TM2_WIDE] + [x + sign * TM2_STRAP / 2 for x in channels for sign in (-1, 1)]
        edges.append(right + TM2_WIDE)
        for x0, x1 in zip(edges[::2], edges[1::2]):
            x0, x1 = x0 + TM2_WIDE, x1 - TM2_WIDE
            rail.append(Rect(x0, 0.0, x1, top - TM2_BAR - self.end_space(x1 - x0)))
        return rail, vss

    @staticmethod
    def end_space(finger):
        """A finger's end to the other comb's bar: TM2.b, or TM2.bR where its run along the bar is over 50 um."""
        return TM2_WIDE if finger > TM2_RUN else TM2_SPACE

    def links(self):
        """(TopVia2 area on the pad, Via4 area under the plate) of every MIM."""
        rail, _ = self.combs()
        straps = self.vss_straps()
        ceiling = rail[1].y1 - PAD_LINK / 2
        found = []
        for x, y, w, l in self.mims():
            middle_x, middle_y = x + w / 2, y + l / 2
            pad = Rect(middle_x - PAD_LINK / 2, min(middle_y, ceiling) - PAD_LINK / 2,
                       middle_x + PAD_LINK / 2, min(middle_y, ceiling) + PAD_LINK / 2)
            plate = self.plate_link(Rect(x, y, x + w, y + l), straps)
            if not holds(Rect(x + PAD_INSET, y + PAD_INSET, x + w - PAD_INSET, y + l - PAD_INSET), pad):
                raise kit.KitError(f"{self.name}: a cap_cmim of {w:g} by {l:g} um has no room for its rail link")
            found.append((snap_rect(pad), snap_rect(plate)))
        return found

    def plate_link(self, mim, straps):
        """The Via4 area nearest the MIM's centre over a vss strap, inside the MIM."""
        middle_x, middle_y = (mim.x0 + mim.x1) / 2, (mim.y0 + mim.y1) / 2
        best = None
        for strap in straps:
            x0, y0 = max(mim.x0, strap.x0 + VIA_INSET), max(mim.y0, strap.y0 + VIA_INSET)
            x1, y1 = min(mim.x1, strap.x1 - VIA_INSET), min(mim.y1, strap.y1 - VIA_INSET)
            if x1 - x0 < PLATE_LINK or y1 - y0 < PLATE_LINK:
                continue
            x = min(max(middle_x, x0 + PLATE_LINK / 2), x1 - PLATE_LINK / 2)
            y = min(max(middle_y, y0 + PLATE_LINK / 2), y1 - PLATE_LINK / 2)
            distance = abs(x - middle_x) + abs(y - middle_y)
            if best is None or distance < best[0]:
                best = (distance, Rect(x - PLATE_LINK / 2, y - PLATE_LINK / 2, x + PLATE_LINK / 2, y + PLATE_LINK / 2))
        if best is None:
            raise kit.KitError(f"{self.name}: a cap_cmim lies over no vss strap")
        return best[1]

    # --------------------------- drawing --------------------------
    def draw(self):
        rows, boundaries = self.plan()
        s = Script(self.name)
        ring = Ring(Rect(self.x_inner[0], self.y_inner[0], self.x_inner[1], self.y_inner[1]), "ptap")
        ring.draw(s)
        left, right = self.x_inner[0] + BAR_INSET, self.x_inner[1] - BAR_INSET

        # devices
        for number, row in enumerate(rows):
            for part, (x, count) in enumerate(row.devices):
                s.gencell("sg13_lv_nmos", f"M{row.kind}{number}_{part}", x, row.y,
                          w=f"{self.finger_w:.3f}", l=f"{row.length:.3f}", nf=count, topc=1, botc=1,
                          conn_gates=1, viasrc=0, viadrn=0, viagate=0)

        # rows: every strip to the vss straps, the outer strips to the ring
        damp_straps = self.damp_straps()
        straps = self.vss_straps()
        for row in rows:
            strips = row.strips()
            for strap in self.row_straps(row):
                s.paint("metal1", Rect(self.x_inner[0] - 0.01, strap.y0, strips[0] + STRIP_HALF, strap.y1))
                s.paint("metal1", Rect(strips[-1] - STRIP_HALF, strap.y0, self.x_inner[1] + 0.01, strap.y1))
                for x in strips:
                    s.paint("via1", Rect(x - STRIP_HALF, strap.y0 + 0.06, x + STRIP_HALF, strap.y1 - 0.06))
                s.paint("metal2", strap)
                s.paint("metal3", strap)
                pieces = [piece for piece in straps if piece.y0 == strap.y0]
                for piece in pieces:
                    s.paint("metal4", piece)
                pitch = (strap.y1 - strap.y0 - 2 * VIA_INSET - BAND) / (BANDS - 1)
                for band in range(BANDS):
                    y = snap(strap.y0 + VIA_INSET + band * pitch)
                    s.via_run("via2", Rect(strap.x0 + VIA_INSET, y, strap.x1 - VIA_INSET, y + BAND), *BAND_RUN)
                    for piece in pieces:
                        s.via_run("via3", Rect(piece.x0 + VIA_INSET, y, piece.x1 - VIA_INSET, y + BAND), *BAND_RUN)

        # boundaries: gate Metal1, tap stripe, bars and, for the rail, the stack to TopMetal1
        for boundary in boundaries:
            self.draw_boundary(s, boundary, left, right)

        # damper gates joined across the rows on Metal4
        damper = [b for b in boundaries if b.kind in ("rsil", "damp", "top")]
        low, high = self.bar(damper[0]).y1 + WIDE_SPACE, self.bar(damper[-1]).y1
        for x in damp_straps:
            s.paint("metal4", Rect(x - DAMP_STRAP / 2, low, x + DAMP_STRAP / 2, high))

        self.draw_caps(s)

        # ports: rail at the bottom edge, vss at the top
        middle = (self.x_inner[0] + self.x_inner[1]) / 2
        s.port("rail", "metal7", Rect(middle - LABEL / 2, 0.0, middle + LABEL / 2, TM2_BAR), 1)
        s.port("vss", "metal7", Rect(middle - LABEL / 2, self.height - TM2_BAR, middle + LABEL / 2, self.height), 2)
        return s

    def damp_straps(self):
        left = self.x_inner[0] + BAR_INSET + DAMP_STRAP / 2
        right = self.x_inner[1] - BAR_INSET - DAMP_STRAP / 2
        count = max(2, math.ceil((right - left) / DAMP_PITCH) + 1)
        return [snap(left + index * (right - left) / (count - 1)) for index in range(count)]

    def draw_boundary(self, s, boundary, left, right):
        bar = self.bar(boundary)
        pieces = []
        if boundary.kind != "bottom":
            pieces.append(Rect(left, boundary.low - PIECE_IN, right, boundary.low + PIECE_OUT))
        if boundary.kind in ("rail", "damp"):
            pieces.append(Rect(left, boundary.high - PIECE_OUT, right, boundary.high + PIECE_IN))
        if boundary.kind == "bottom":
            pieces.append(Rect(left, boundary.high - PIECE_OUT, right, boundary.high + PIECE_IN))
        if boundary.kind == "rsil":
            head = boundary.low + self.rsil_body + DAMP_PIECE
            pieces.append(Rect(left, head, right, head + HEAD_PAD))
            pieces.append(Rect(left, boundary.high - PIECE_OUT, right, boundary.high + PIECE_IN))
        for piece in pieces:
            s.paint("metal1", piece)
            s.via_run("via1", piece.grow(-VIA_INSET), *RUN)

        # tap stripes, joined to the ring at both ends
        for y0, y1 in self.stripes(boundary):
            stripe = Rect(self.x_inner[0] - 0.01, y0, self.x_inner[1] + 0.01, y1)
            s.paint("metal1", stripe)
            s.paint("psd", Rect(RING_TAP, stripe.y0 + TAP_DIFF, self.width - RING_TAP, stripe.y1 - TAP_DIFF))
            s.paint("psc", Rect(stripe.x0 + 0.2, stripe.y0 + TAP_CUT, stripe.x1 - 0.2, stripe.y1 - TAP_CUT))

        rail = boundary.kind in ("bottom", "rail", "rsil")
        if boundary.kind == "rsil":
            self.draw_rsil(s, boundary, left, right)
            damp = Rect(left, bar.y1 + WIDE_SPACE, right, boundary.high + PIECE_IN)
            for level in (2, 3, 4):
                s.paint(f"metal{level}", damp)
            for level in (2, 3):
                s.via_run(f"via{level}", damp.grow(-VIA_INSET), *RUN)
        for level in (2, 3, 4):
            s.paint(f"metal{level}", bar)
        for level in (2, 3):
            s.via_run(f"via{level}", bar.grow(-VIA_INSET), *RUN)
        if rail:
            s.via_run("via4", bar.grow(-VIA_INSET), *RUN)
            s.paint("metal5", bar)
            s.via_run("via5", bar.grow(-0.35), *RUN)
            s.paint("metal6", self.rail_strip(boundary))

    def rail_strip(self, boundary):
        """Rail TopMetal1 over a rail bar, where the rail comb lands."""
        bar = self.bar(boundary)
        return Rect(bar.x0, 0.0, bar.x1, BOTTOM_TM1) if boundary.kind == "bottom" else bar

    def draw_rsil(self, s, boundary, left, right):
        x0, x1 = self.rsil_span
        length = x1 - x0
        base = boundary.low + RSIL_RISE
        for part in range(self.resistor_parts):
            x = snap(x0 + (part + 0.5) * length / self.resistor_parts - self.part_w / 2)
            s.gencell("rsil", f"R_damp{part}", x, base, w=f"{self.part_w:.3f}", l=f"{self.resistor_l:.3f}",
                      nx=1, guard=0, bar=0, vias=0)
            pad = Rect(x, base - RSIL_PAD, x + self.part_w, base + RSIL_HEAD)
            s.paint("metal1", pad)
            s.via_run("via1", Rect(pad.x0 + VIA_INSET, pad.y0 + VIA_INSET, pad.x1 - VIA_INSET, base + 0.25), *RUN)

    def draw_caps(self, s):
        for number, (x, y, w, l) in enumerate(self.mims()):
            s.gencell("cap_cmim", f"C{number}", x - PLATE_OVER, y - PLATE_OVER, w=f"{w:.3f}", l=f"{l:.3f}")
        for pad, plate in self.links():
            s.paint("via6", pad)
            s.paint("via4", plate)

        # vss Metal5 under each island, down to the vss straps it crosses
        straps = self.vss_straps()
        for y0, y1, _ in self.bands:
            for x in self.channels():
                strip = Rect(x - STRIP_HALF_5, y0 - PLATE_OVER, x + STRIP_HALF_5, y1 + PLATE_OVER)
                s.paint("metal5", strip)
                for strap in straps:
                    if strap.x0 < strip.x0 and strap.x1 > strip.x1 and strap.y1 > strip.y0 and strap.y0 < strip.y1:
                        s.via_run("via4", Rect(strip.x0 + VIA_INSET, max(strip.y0, strap.y0) + VIA_INSET,
                                               strip.x1 - VIA_INSET, min(strip.y1, strap.y1) - VIA_INSET), *BAND_RUN)

        # islands: TopVia2 and TopVia1 areas in turn along each, TopVia2 only under the vss comb
        rail, vss = self.combs()
        for island in self.islands():
            s.paint("metal6", island)
            y, level = island.y0, 6
            while y + SEGMENT <= island.y1 + 1e-9:
                area = Rect(island.x0, y, island.x1, y + SEGMENT)
                if level == 6 and any(holds(comb, area) for comb in vss):
                    s.paint("via6", area)
                else:
                    s.paint("via5", area.grow(-TV1_INSET))
                y, level = snap(y + SEGMENT + SEGMENT_GAP), 11 - level

        # both combs, the rail's landing on its TopMetal1 over each rail bar
        for piece in rail + vss:
            s.paint("metal7", piece)
        for boundary in self.boundary_list:
            if boundary.kind not in ("bottom", "rail", "rsil"):
                continue
            strip = self.rail_strip(boundary)
            for finger in rail[:1] if boundary.kind == "bottom" else rail[1:]:
                x0, x1 = max(strip.x0, finger.x0), min(strip.x1, finger.x1)
                y0, y1 = max(strip.y0, finger.y0), min(strip.y1, finger.y1)
                if x1 - x0 > 2 * TV2_BORDER and y1 - y0 > 2 * TV2_BORDER:
                    s.via_run("via6", Rect(x0, y0, x1, y1), *RUN)
