# ------------------------------------------------------------------
# cmim.py                   common-centroid cap_cmim array
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.magic import Rect, Script, centred
from sailet.primitives.ring import RING_WIDTH, Ring

# ---------------------------- geometry ----------------------------
# The cap_cmim generator draws its Metal5 plate 0.6 um past the MIM and its
# TopMetal1 0.8 um inside the plate (tests/test_primitives.py).
PLATE_OVER = 0.60
TOP_INSET  = 0.80
UNIT_GAP   = 1.60     # plate to plate; keeps via4 0.81 um from the MIM (MIM.e)
ARRAY_CLEAR = 1.00    # ring to the plates
STRAP_M4   = 0.26     # bottom-plate straps, either side of the gap centre
STRAP_SHIFT = 0.25
STRAP_TM2  = 2.00     # top-plate straps on TopMetal2
VIA6_SIDE  = 2.00
TIE_SIDE   = 0.80     # dummy tie stack down to the ring
LABEL      = 1.00


@dataclass
class CmimArray(Cell):
    """Unit cap_cmim in rows: core rows A or B by `rows`, a ring of dummy units round the core."""

    name: str = "cmim_array"
    side: float = 4.0
    rows: str = "ABBA"
    columns: int = 2

    template = "cmim_array.spice.j2"

    def check(self):
        if not kit.CMIM_SIDE_MIN <= self.side <= kit.CMIM_SIDE_MAX:
            raise kit.KitError(f"{self.name}: unit side {self.side} um is outside "
                               f"{kit.CMIM_SIDE_MIN} to {kit.CMIM_SIDE_MAX} um")
        kit.check_grid(f"{self.name} unit side", self.side)
        if set(self.rows) != {"A", "B"}:
            raise kit.KitError(f"{self.name}: rows {self.rows!r} must hold A and B and nothing else")
        centre = (len(self.rows) - 1) / 2
        centroids = {net: sum(index for index, found in enumerate(self.rows) if found == net) / self.rows.count(net)
                     for net in "AB"}
        if any(abs(value - centre) > 1e-9 for value in centroids.values()):
            raise kit.KitError(f"{self.name}: rows {self.rows!r} are not common-centroid")
        if self.columns < 2:
            raise kit.KitError(f"{self.name}: {self.columns} core columns; at least 2")

    @property
    def plate(self):
        return self.side + 2 * PLATE_OVER

    @property
    def pitch(self):
        return self.plate + UNIT_GAP

    def units(self, net):
        return self.rows.count(net) * self.columns if net in "AB" else \
            (len(self.rows) + 2) * (self.columns + 2) - len(self.rows) * self.columns

    @property
    def unit_ff(self):
        return kit.cmim_value_ff(self.side, self.side)

    def ports(self):
        return ["a_top", "a_bot", "b_top", "b_bot", "sub"]

    def draw(self):
        s = Script(self.name)
        count_x, count_y = self.columns + 2, len(self.rows) + 2
        base = LABEL + RING_WIDTH
        inner = Rect(base, base, base + 2 * ARRAY_CLEAR + count_x * self.pitch - UNIT_GAP,
                     base + 2 * ARRAY_CLEAR + count_y * self.pitch - UNIT_GAP)
        x0 = inner.x0 + ARRAY_CLEAR
        y0 = inner.y0 + ARRAY_CLEAR
        ring = Ring(inner, "ptap")
        ring.draw(s)
        outer = ring.outer.grow(LABEL)

        def unit(row, column):
            return Rect(x0 + column * self.pitch, y0 + row * self.pitch,
                        x0 + column * self.pitch + self.plate, y0 + row * self.pitch + self.plate)

        for row in range(count_y):
            for column in range(count_x):
                box = unit(row, column)
                s.gencell("cap_cmim", f"C{row}_{column}", box.x0, box.y0,
                          w=f"{self.side:.3f}", l=f"{self.side:.3f}")

        # plates of one net joined across the gaps: the core rows, then the dummy ring
        first, last = unit(1, 1), unit(count_y - 2, count_x - 2)
        strips = {}
        for index, net in enumerate(self.rows, start=1):
            plate = Rect(first.x0, unit(index, 1).y0, last.x1, unit(index, 1).y1)
            s.paint("metal5", plate)
            s.paint("metal6", plate.grow(-TOP_INSET))
            strips.setdefault(net, []).append(plate)
        whole = Rect(unit(0, 0).x0, unit(0, 0).y0, unit(count_y - 1, count_x - 1).x1, unit(count_y - 1, count_x - 1).y1)
        dummy_bars = [
            Rect(whole.x0, whole.y0, whole.x1, unit(0, 0).y1),
            Rect(whole.x0, unit(count_y - 1, 0).y0, whole.x1, whole.y1),
            Rect(whole.x0, whole.y0, unit(0, 0).x1, whole.y1),
            Rect(unit(0, count_x - 1).x0, whole.y0, whole.x1, whole.y1),
        ]
        for bar in dummy_bars:
            s.paint("metal5", bar)
            s.paint("metal6", bar.grow(-TOP_INSET))

        # dummies tied to the ring in the first gap of the bottom dummy row
        tie_x = unit(0, 0).x1 + UNIT_GAP / 2
        tie_y = (unit(0, 0).y0 + unit(0, 0).y1) / 2
        s.paint("via5", centred(tie_x, tie_y, TIE_SIDE))
        for level in (1, 2, 3, 4):
            s.paint(f"via{level}", centred(tie_x, tie_y, 0.4))
        s.paint("metal1", Rect(tie_x - 0.2, ring.inner.y0 - 0.01, tie_x + 0.2, tie_y + 0.2))

        # bottom plates: Metal4 straps in the first and last core gaps, via4 on the rows of their net
        gaps = {"A": unit(1, 1).x1 + UNIT_GAP / 2 - STRAP_SHIFT,
                "B": unit(1, count_x - 3).x1 + UNIT_GAP / 2 + STRAP_SHIFT}
        ports = {}
        for net, x in gaps.items():
            s.paint("metal4", Rect(x - STRAP_M4 / 2, outer.y0, x + STRAP_M4 / 2, last.y1))
            for plate in strips[net]:
                s.paint("via4", centred(x, (plate.y0 + plate.y1) / 2, STRAP_M4))
            ports[f"{net.lower()}_bot"] = ("metal4", Rect(x - STRAP_M4 / 2, outer.y0, x + STRAP_M4 / 2,
                                                          outer.y0 + LABEL))

        # top plates: TopMetal2 straps over the first and last core columns, via6 on the rows of their net
        columns = {"A": unit(1, 1), "B": unit(1, count_x - 2)}
        for net, box in columns.items():
            x = (box.x0 + box.x1) / 2
            s.paint("metal7", Rect(x - STRAP_TM2 / 2, first.y0, x + STRAP_TM2 / 2, outer.y1))
            for plate in strips[net]:
                s.paint("via6", centred(x, (plate.y0 + plate.y1) / 2, VIA6_SIDE))
            ports[f"{net.lower()}_top"] = ("metal7", Rect(x - STRAP_TM2 / 2, outer.y1 - LABEL,
                                                          x + STRAP_TM2 / 2, outer.y1))

        ports["sub"] = ("metal1", ring.bars()[0])
        for index, net in enumerate(self.ports(), start=1):
            layer, rect = ports[net]
            s.port(net, layer, rect, index)
        return s
