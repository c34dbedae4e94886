# ------------------------------------------------------------------
# ring.py                   ptap and ntap guard rings
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.magic import Rect, Script

# ---------------------------- geometry ----------------------------
RING_WIDTH = 0.80    # Metal1 bar of the ring
TAP_INSET  = 0.10    # tap diffusion inside its bar
CUT_INSET  = 0.17    # tap contacts inside their bar
WELL_OVER  = 0.30    # nwell past the ntap diffusion (NW.e)
RING_CLEAR = 0.60    # least inner side, four Metal1 spacings


@dataclass(frozen=True)
class Ring:
    """A closed tap ring whose inner edge is `inner`; "ptap" ties the substrate, "ntap" an nwell."""

    inner: Rect
    tap: str = "ptap"
    width: float = RING_WIDTH

    def __post_init__(self):
        if self.tap not in ("ptap", "ntap"):
            raise kit.KitError(f"unknown ring tap {self.tap!r}")
        if min(self.inner.x1 - self.inner.x0, self.inner.y1 - self.inner.y0) < RING_CLEAR:
            raise kit.KitError(f"ring inner side is under {RING_CLEAR} um")
        if self.width < 2 * CUT_INSET + 0.16:
            raise kit.KitError(f"ring bar of {self.width:g} um is too narrow for a contact")

    @property
    def outer(self):
        return self.inner.grow(self.width)

    def bars(self):
        """Bottom, top, left and right bars, each a Metal1 rectangle."""
        inner, outer = self.inner, self.outer
        return [
            Rect(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, outer.y0, inner.x0, outer.y1),
            Rect(inner.x1, outer.y0, outer.x1, outer.y1),
        ]

    def draw(self, script):
        diffusion, contact = ("psd", "psc") if self.tap == "ptap" else ("nsd", "nsc")
        for bar in self.bars():
            script.paint("metal1", bar)
            script.paint(diffusion, bar.grow(-TAP_INSET))
            script.paint(contact, bar.grow(-CUT_INSET))
        if self.tap == "ntap":
            script.paint("nwell", self.outer.grow(WELL_OVER - TAP_INSET))


@dataclass
class SubstrateRing(Cell):
    """A closed ptap ring on its own, at the inner size that it clears."""

    name: str = "substrate_ring"
    inner_width: float = 10.0
    inner_height: float = 10.0

    template = "substrate_ring.spice.j2"
    port = "sub"
    bar = RING_WIDTH

    def make(self, inner):
        return Ring(inner, "ptap")

    def port_rect(self, ring):
        return ring.bars()[0]

    def ring(self):
        for what, value in (("inner width", self.inner_width), ("inner height", self.inner_height)):
            kit.check_grid(f"{self.name} {what}", value)
        return self.make(Rect(self.bar, self.bar, self.bar + self.inner_width, self.bar + self.inner_height))

    def check(self):
        self.ring()

    def draw(self):
        ring = self.ring()
        s = Script(self.name)
        ring.draw(s)
        s.port(self.port, "metal1", self.port_rect(ring), 1)
        return s
