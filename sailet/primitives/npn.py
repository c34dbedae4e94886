# ------------------------------------------------------------------
# npn.py                    matched npn13G2 pair and buried ring
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit, pcells
from sailet.cell import Cell
from sailet.magic import Rect, Script
from sailet.primitives.ring import RING_WIDTH, Ring, SubstrateRing

# ---------------------------- geometry ----------------------------
DEVICE_CLEAR = 0.60    # PCell outline to the ptap ring
RING_GAP     = 1.00    # ptap ring to the buried ring, NBL.f and the nwell with margin
BURIED_WIDTH = 1.60    # nBuLay and nwell bar of the buried ring
NTAP_INSET   = 0.30    # ntap diffusion inside the nwell bar, 1 um wide (NBL.a)
CUT_INSET    = 0.17    # tap contacts inside their Metal1
VIA_INSET    = 0.10    # via strips inside a pin
VIA_HEIGHT   = 0.26
VIA_CUT      = 0.19    # the via1 cut that Magic puts in a strip
END_CAP      = 0.05    # Metal2 past the via strip's ends (M2.c1)
WIDE_SPACE   = 0.24    # Metal2 beside the emitter's Metal2, which is wider than 0.39 um (Mn.e)
LABEL        = 0.60


@dataclass(frozen=True)
class BuriedRing:
    """A closed nBuLay ring under an nwell ring with an ntap on Metal1; `inner` is its inner edge."""

    inner: Rect
    width: float = BURIED_WIDTH

    def __post_init__(self):
        if self.width < 1.0 + 2 * NTAP_INSET:
            raise kit.KitError(f"buried ring bar of {self.width:g} um is under {1.0 + 2 * NTAP_INSET:g} um")
        if min(self.inner.x1 - self.inner.x0, self.inner.y1 - self.inner.y0) < 1.5:
            raise kit.KitError("buried ring inner side is under 1.5 um (NBL.b)")

    @property
    def outer(self):
        return self.inner.grow(self.width)

    def bars(self):
        return Ring(self.inner, "ntap", self.width).bars()

    def draw(self, script):
        for bar in self.bars():
            script.paint("dnwell", bar)
            script.paint("nwell", bar)
            tap = bar.grow(-NTAP_INSET)
            script.paint("metal1", tap)
            script.paint("nsd", tap)
            script.paint("nsc", tap.grow(-CUT_INSET))


@dataclass
class BuriedRingCell(SubstrateRing):
    """A buried-layer ring on its own, at the inner size that it clears."""

    name: str = "buried_ring"

    template = "buried_ring.spice.j2"
    port = "iso"
    bar = BURIED_WIDTH

    def make(self, inner):
        return BuriedRing(inner)

    def port_rect(self, ring):
        return ring.bars()[0].grow(-NTAP_INSET)


@dataclass
class NpnPair(Cell):
    """Two npn13G2 of equal Nx, the second mirrored, in a ptap ring and a buried ring."""

    name: str = "npn_pair"
    nx: int = 1

    template = "npn_pair.spice.j2"

    @property
    def pcell(self):
        return pcells.PCELLS.get(f"npn13g2_nx{self.nx}")

    def check(self):
        if self.pcell is None:
            known = sorted(cell.params["Nx"] for cell in pcells.PCELLS.values() if cell.pcell == "npn13G2")
            raise kit.KitError(f"{self.name}: Nx = {self.nx} has no PCell entry (built: {known})")

    def prepare(self, build):
        self.pcell_gds = pcells.build(self.pcell.name, build)

    def ports(self):
        return ["c1", "b1", "e1", "c2", "b2", "e2", "sub", "iso"]

    def strip_shift(self, pins, pin):
        """How far the via strip on the collector ("C") or base ("B") pin moves off the pin's middle.

        The strip's Metal2 runs beside the emitter's, which is wide, so it
        keeps Mn.e's space; the cut stays over the pin's Metal1.
        """
        _, y0, _, y1 = pins[pin]
        emitter = pins["E"]
        middle = (y0 + y1) / 2
        if pin == "C":
            shift = max(0.0, emitter[3] + WIDE_SPACE - (middle - VIA_HEIGHT / 2))
        else:
            shift = min(0.0, emitter[1] - WIDE_SPACE - (middle + VIA_HEIGHT / 2))
        shift = round(shift, 3)
        if abs(shift) > (y1 - y0 - VIA_CUT) / 2 + 1e-9:
            raise kit.KitError(f"{self.name}: the {pin} pin of {y1 - y0:g} um has no room for a via strip "
                               f"{WIDE_SPACE:g} um from the emitter's Metal2")
        return shift

    def draw(self):
        pins = pcells.pins(self.pcell_gds)
        bx0, by0, bx1, by1 = pins["bbox"]
        edge = BURIED_WIDTH + RING_GAP + RING_WIDTH + DEVICE_CLEAR
        x1, y0 = edge - bx0, edge - by0
        x2 = x1 + 2 * bx1
        devices = Rect(x1 + bx0, y0 + by0, x2 - bx0, y0 + by1)
        ring = Ring(devices.grow(DEVICE_CLEAR), "ptap")
        buried = BuriedRing(ring.outer.grow(RING_GAP))
        outer = buried.outer

        s = Script(self.name)
        s.lines.append("gds readonly true")
        s.lines.append(f"gds read {self.pcell_gds}")
        s.lines.append(f"load {self.name}")
        s.lines.append(f"getcell {self.pcell.name} child 0 0 parent {x1:.3f}um {y0:.3f}um")
        s.lines.append(f"getcell {self.pcell.name} h child 0 0 parent {x2:.3f}um {y0:.3f}um")
        ring.draw(s)
        buried.draw(s)

        ports = {}
        for side, origin, mirror in (("1", x1, False), ("2", x2, True)):
            def place(box):
                left, right = (origin - box[2], origin - box[0]) if mirror else (origin + box[0], origin + box[2])
                return Rect(left, y0 + box[1], right, y0 + box[3])

            # collector up and base down on Metal2, across both rings
            for pin, net, up in (("C", f"c{side}", True), ("B", f"b{side}", False)):
                box = place(pins[pin])
                middle = (box.y0 + box.y1) / 2 + self.strip_shift(pins, pin)
                strip = Rect(box.x0 + VIA_INSET, middle - VIA_HEIGHT / 2, box.x1 - VIA_INSET, middle + VIA_HEIGHT / 2)
                s.paint("via1", strip)
                wire = strip.grow(END_CAP, 0)
                if up:
                    s.paint("metal2", Rect(wire.x0, strip.y0, wire.x1, outer.y1))
                    ports[net] = ("metal2", Rect(wire.x0, outer.y1 - LABEL, wire.x1, outer.y1))
                else:
                    s.paint("metal2", Rect(wire.x0, outer.y0, wire.x1, strip.y1))
                    ports[net] = ("metal2", Rect(wire.x0, outer.y0, wire.x1, outer.y0 + LABEL))

            # emitter up to Metal3 and out to its own side
            box = place(pins["E"])
            s.paint("via2", box.grow(-VIA_INSET))
            if mirror:
                s.paint("metal3", Rect(box.x0, box.y0, outer.x1, box.y1))
                ports[f"e{side}"] = ("metal3", Rect(outer.x1 - LABEL, box.y0, outer.x1, box.y1))
            else:
                s.paint("metal3", Rect(outer.x0, box.y0, box.x1, box.y1))
                ports[f"e{side}"] = ("metal3", Rect(outer.x0, box.y0, outer.x0 + LABEL, box.y1))

        ports["sub"] = ("metal1", ring.bars()[0])
        ports["iso"] = ("metal1", buried.bars()[0].grow(-NTAP_INSET))
        for index, net in enumerate(self.ports(), start=1):
            layer, rect = ports[net]
            s.port(net, layer, rect, index)
        return s
