# ------------------------------------------------------------------
# rppd.py                   rppd string with taps and end dummies
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.magic import Rect, Script
from sailet.primitives.ring import RING_WIDTH, Ring

# ---------------------------- geometry ----------------------------
# Offsets of the sg13g2 rppd generator with bar 0 and no guard ring,
# measured from its GDS (tests/test_primitives.py).
HEAD        = 0.43    # poly contact head below and above the body
SEGMENT_GAP = 1.00    # poly to poly between segments
SIDE_CLEAR  = 1.00    # ring to the outer poly
ROW_CLEAR   = 1.20    # ring to the heads, room for the dummies' drops
BRIDGE      = (0.00, 0.30)    # Metal1 over a head, taller than the generator's
RPPD_W_MIN  = 0.50
RPPD_L_MIN  = 0.50


@dataclass
class RppdString(Cell):
    """Series rppd segments, taps t0 to tN at their joints, a dummy segment at each end."""

    name: str = "rppd_string"
    segments: int = 4
    width: float = 1.0
    length: float = 4.0

    template = "rppd_string.spice.j2"

    def check(self):
        if self.segments < 2 or self.segments % 2:
            raise kit.KitError(f"{self.name}: {self.segments} segments; a string needs an even number, "
                               "at least 2, so that it has a middle tap")
        if self.width < RPPD_W_MIN or self.length < RPPD_L_MIN:
            raise kit.KitError(f"{self.name}: rppd of {self.width:g} by {self.length:g} um is under "
                               f"{RPPD_W_MIN} by {RPPD_L_MIN} um")
        kit.check_grid(f"{self.name} width", self.width)
        kit.check_grid(f"{self.name} length", self.length)

    def ports(self):
        return [f"t{index}" for index in range(self.segments + 1)] + ["sub"]

    def devices(self):
        """Schematic segments: name and the two nets at its ends, bottom first."""
        rows = []
        for index in range(self.segments):
            low, high = f"t{index}", f"t{index + 1}"
            rows.append((f"R{index + 1}", low, high) if index % 2 == 0 else (f"R{index + 1}", high, low))
        return rows

    def draw(self):
        s = Script(self.name)
        pitch = self.width + SEGMENT_GAP
        x0 = RING_WIDTH + SIDE_CLEAR
        y0 = RING_WIDTH + ROW_CLEAR
        top = y0 + self.length + 2 * HEAD
        count = self.segments + 2
        inner = Rect(RING_WIDTH, RING_WIDTH, x0 + count * pitch - SEGMENT_GAP + SIDE_CLEAR, top + ROW_CLEAR)
        ring = Ring(inner, "ptap")
        ring.draw(s)

        heads = []
        for index in range(count):
            x = x0 + index * pitch
            name = f"R{index}" if 0 < index < count - 1 else f"RD{index}"
            s.gencell("rppd", name, x, y0, w=f"{self.width:.3f}", l=f"{self.length:.3f}",
                      nx=1, guard=0, bar=0, vias=0)
            low = Rect(x + 0.02, y0 + BRIDGE[0], x + self.width - 0.02, y0 + BRIDGE[1])
            high = Rect(low.x0, top - BRIDGE[1], low.x1, top - BRIDGE[0])
            heads.append((low, high))

        # dummies: both heads to the ring
        for index, side in ((0, 0), (count - 1, 1)):
            low, high = heads[index]
            bar = ring.bars()[2 + side]
            s.paint("metal1", Rect(low.x0, ring.inner.y0 - 0.01, low.x1, low.y1))
            edge = Rect(bar.x1 - 0.01, high.y0, high.x0 + 0.01, high.y1) if side == 0 else \
                Rect(high.x1 - 0.01, high.y0, bar.x0 + 0.01, high.y1)
            s.paint("metal1", high)
            s.paint("metal1", edge)

        # series joints, alternately at the top and the bottom, each a tap
        ports = {}
        active = heads[1:-1]
        for joint in range(self.segments + 1):
            if joint == 0:
                rect = active[0][0]
            elif joint == self.segments:
                rect = active[-1][1 if self.segments % 2 else 0]
            else:
                end = 1 if joint % 2 else 0
                left, right = active[joint - 1][end], active[joint][end]
                rect = Rect(left.x0, left.y0, right.x1, left.y1)
            s.paint("metal1", rect)
            ports[f"t{joint}"] = ("metal1", rect)
        ports["sub"] = ("metal1", ring.bars()[0])
        for index, net in enumerate(self.ports(), start=1):
            layer, rect = ports[net]
            s.port(net, layer, rect, index)
        return s
