# ------------------------------------------------------------------
# mos.py                    lv MOS mirrors and pairs in one row
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.fet import BAR_FAR, Fet
from sailet.magic import Rect, Script, centred
from sailet.primitives.ring import RING_WIDTH, Ring

# ---------------------------- geometry ----------------------------
UNIT_FINGERS = 2       # source, drain, source: both ends of a unit are sources
UNIT_GAP     = 0.35    # diffusion gap between units
SIDE_CLEAR   = 1.20    # ring to the first diffusion and to the strap ends
ROW_CLEAR    = 0.70    # ring or rail to the diffusion, above pSD.j
STRAP_EDGE   = 0.45    # strap centre to the strip end
STRAP_SPACE  = 0.25    # between straps, M2.b with margin
LABEL        = 0.60    # port label length on a strap end
BUS          = 0.40    # gate bus height
BUS_SPACE    = 0.40
PAD          = 0.36    # Metal1 pad height under a gate via
RAIL_CUT     = 0.30    # rail via arrays inside the rail
WIDE_STRAP   = 0.60    # straps this wide are doubled on Metal3
STUB_END     = 0.20    # Metal2 past a via1 centre, M2.c1 end cap


def rail_for(kind):
    return "vss" if kind == "nmos" else "vdd"


@dataclass
class MosArray(Cell):
    """Units of two fingers in one row, one letter of `pattern` a unit; 'd' is a dummy tied to the rail."""

    name: str = "mos_array"
    kind: str = "nmos"
    finger_width: float = 2.0
    length: float = 1.0
    pattern: str = "dABBAd"
    strap: float = 0.26
    rail_height: float = 0.0

    # ------------------------ nets of a unit ----------------------
    @property
    def rail(self):
        return rail_for(self.kind)

    def letters(self):
        return sorted(set(self.pattern) - {"d"})

    def units_of(self, letter):
        return self.pattern.count(letter)

    def dummy_fingers(self):
        return UNIT_FINGERS * self.units_of("d")

    def drain_nets(self):
        """Drain net of each letter, in strap order from the top of the row down."""
        raise NotImplementedError

    def source_net(self):
        raise NotImplementedError

    def check(self):
        if self.kind not in ("nmos", "pmos"):
            raise kit.KitError(f"{self.name}: unknown MOS kind {self.kind!r}")
        if not self.pattern or set(self.pattern) - set("dABCDEFGH"):
            raise kit.KitError(f"{self.name}: pattern {self.pattern!r} holds a letter other than d and A to H")
        if self.pattern[0] != "d" or self.pattern[-1] != "d":
            raise kit.KitError(f"{self.name}: the row must end in a dummy at both sides")
        for what, value in (("strap", self.strap), ("rail height", self.rail_height)):
            kit.check_grid(f"{self.name} {what}", value)
        if self.strap < 0.26:
            raise kit.KitError(f"{self.name}: strap of {self.strap:g} um is under 0.26 um")
        self.fets()
        self.levels()

    def fets(self):
        """Every unit's Fet, placed; raises KitError on a size the kit cannot draw."""
        fets = []
        x = self.x0
        for index, letter in enumerate(self.pattern):
            fet = Fet(f"M{letter}{index}" if letter != "d" else f"MD{index}", self.kind,
                      round(self.finger_width * UNIT_FINGERS, 6), UNIT_FINGERS, x, self.y0,
                      gate_top=letter != "d", length=self.length)
            fets.append((letter, fet))
            x = fet.diffusion.x1 + UNIT_GAP
        return fets

    # -------------------------- frame -----------------------------
    @property
    def x0(self):
        return RING_WIDTH + SIDE_CLEAR + LABEL

    @property
    def y0(self):
        return RING_WIDTH + self.rail_height + ROW_CLEAR

    @property
    def y1(self):
        return self.y0 + self.finger_width

    def levels(self):
        """Strap centre of every net that runs along the row, top level first."""
        nets = self.drain_nets() + ([self.source_net()] if self.source_net() != self.rail else [])
        pitch = self.strap + STRAP_SPACE
        top = self.y1 - STRAP_EDGE - (self.strap - 0.26) / 2
        levels = {net: round(top - index * pitch, 6) for index, net in enumerate(nets)}
        lowest = min(levels.values()) - self.strap / 2
        if lowest < self.y0 + STRAP_EDGE - 0.13:
            raise kit.KitError(f"{self.name}: fingers of {self.finger_width:g} um are too short "
                               f"for {len(nets)} straps of {self.strap:g} um")
        return levels

    # --------------------------- drawing --------------------------
    def draw(self):
        fets = self.fets()
        s = Script(self.name)
        for _, fet in fets:
            fet.place(s)
        levels = self.levels()
        rail = self.rail
        row_x1 = fets[-1][1].diffusion.x1
        inner_x1 = row_x1 + LABEL + SIDE_CLEAR
        gate_top = self.y1 + BAR_FAR
        buses = self.bus_levels(gate_top)
        inner_y1 = (max(buses.values()) + BUS / 2 if buses else gate_top + PAD) + ROW_CLEAR
        inner = Rect(RING_WIDTH, RING_WIDTH, inner_x1, inner_y1)
        ring = Ring(inner, "ptap" if self.kind == "nmos" else "ntap")
        ring.draw(s)

        # rail over the ring's bottom bar, stacked up to Metal4
        rail_top = RING_WIDTH + self.rail_height
        if self.rail_height:
            body = Rect(inner.x0, RING_WIDTH - 0.01, inner.x1, rail_top)
            s.paint("metal1", body)
            stack = Rect(inner.x0, 0.0, inner.x1, rail_top).grow(-RAIL_CUT)
            for level in (1, 2, 3):
                s.paint(f"via{level}", stack)
            s.paint("metal4", stack.grow(0.05))

        # sources and dummies to the rail, the rest on Metal2 straps
        straps = {}
        for letter, fet in fets:
            if letter == "d":
                s.paint("metal1", Rect(fet.strip(0).x0, rail_top - 0.01, fet.strip(UNIT_FINGERS).x1,
                                       fet.diffusion.y0 + 0.1))
                continue
            for index in range(UNIT_FINGERS + 1):
                net = self.source_net() if index % 2 == 0 else self.drain_nets_of(letter)
                strip = fet.strip(index)
                if net == rail:
                    s.paint("metal1", Rect(strip.x0, rail_top - 0.01, strip.x1, strip.y0 + 0.01))
                else:
                    y = levels[net]
                    s.paint("via1", Rect(strip.x0, y - self.strap / 2, strip.x1, y + self.strap / 2))
                    straps.setdefault(net, []).append(fet.strip_x(index))

        ports = {}
        left, right = inner.x0 + 0.05, inner.x1 - 0.05
        for net, xs in straps.items():
            y = levels[net]
            side = self.label_side(net)
            x0 = left if side == "left" else min(xs) - 0.2
            x1 = right if side == "right" else max(xs) + 0.2
            s.paint("metal2", Rect(x0, y - self.strap / 2, x1, y + self.strap / 2))
            if self.strap >= WIDE_STRAP:
                s.paint("via2", Rect(x0, y - self.strap / 2, x1 - LABEL, y + self.strap / 2).grow(-0.05))
            if side == "left":
                ports[net] = ("metal2", Rect(left, y - self.strap / 2, left + LABEL, y + self.strap / 2))
            elif side == "right":
                ports[net] = ("metal2", Rect(right - LABEL, y - self.strap / 2, right, y + self.strap / 2))
            else:
                middle = (min(xs) + max(xs)) / 2
                ports[net] = ("metal2", centred(middle, y, LABEL, self.strap))

        # gates: Metal1 bars of each unit, tied along the row or taken up to Metal3 buses
        self.draw_gates(s, fets, levels, buses, ports, left, right)

        if self.rail_height:
            # The stack carries the rail's current along the row, so the port sits on its top metal.
            ports[rail] = ("metal4", centred((inner.x0 + inner.x1) / 2, rail_top / 2, LABEL, LABEL))
        else:
            ports[rail] = ("metal1", Rect(inner.x0, 0.0, inner.x1, RING_WIDTH))
        for index, net in enumerate(self.ports(), start=1):
            layer, rect = ports[net]
            s.port(net, layer, rect, index)
        return s

    def drain_nets_of(self, letter):
        raise NotImplementedError

    def label_side(self, net):
        return "left"

    def bus_levels(self, gate_top):
        return {}

    def gate_pad(self, s, fet):
        """Metal1 pad over a unit's gate bar, centred on its drain strip, for a via1."""
        x = fet.strip_x(1)
        bar = fet.gate_bar
        s.paint("metal1", Rect(x - 0.13, bar.y0, x + 0.13, bar.y0 + PAD))
        return x, bar.y0 + PAD / 2


@dataclass
class MosMirror(MosArray):
    """Current mirror: 'A' is the diode-connected input, 'B' onwards the outputs, sources on the rail."""

    name: str = "nmos_mirror"
    rail_height: float = 1.2
    template = "mos_mirror.spice.j2"

    def outputs(self):
        return [letter for letter in self.letters() if letter != "A"]

    def output_net(self, letter):
        return f"out{ord(letter) - ord('A')}"

    def drain_nets(self):
        return ["in"] + [self.output_net(letter) for letter in self.outputs()]

    def drain_nets_of(self, letter):
        return "in" if letter == "A" else self.output_net(letter)

    def source_net(self):
        return self.rail

    def ports(self):
        return self.drain_nets() + [self.rail]

    def ratio(self, letter):
        return self.units_of(letter) / self.units_of("A")

    def check(self):
        if "A" not in self.pattern or not self.outputs():
            raise kit.KitError(f"{self.name}: a mirror needs an input A and at least one output")
        super().check()

    def draw_gates(self, s, fets, levels, buses, ports, left, right):
        active = [fet for letter, fet in fets if letter != "d"]
        bar = active[0].gate_bar
        s.paint("metal1", Rect(active[0].gate_bar.x0, bar.y0, active[-1].gate_bar.x1, bar.y1))
        # The input strap is the top level, so its rise to the gate crosses no other strap.
        for letter, fet in fets:
            if letter == "A":
                x, y = self.gate_pad(s, fet)
                s.paint("metal2", Rect(x - 0.13, levels["in"], x + 0.13, y + STUB_END))
                s.via(1, x, y)

    def devices(self):
        """Schematic devices: name, drain, gate, source and fingers."""
        rows = [("MIN", "in", "in", self.rail, UNIT_FINGERS * self.units_of("A"))]
        rows += [(f"MOUT{self.output_net(letter)[3:]}", self.output_net(letter), "in", self.rail,
                  UNIT_FINGERS * self.units_of(letter)) for letter in self.outputs()]
        return rows


@dataclass
class MosPair(MosArray):
    """Differential pair: 'A' and 'B' share the source s; the ring is the bulk."""

    name: str = "nmos_pair"
    pattern: str = "dABBAd"
    template = "mos_pair.spice.j2"

    def drain_nets(self):
        return ["d1", "d2"]

    def drain_nets_of(self, letter):
        return "d1" if letter == "A" else "d2"

    def source_net(self):
        return "s"

    def ports(self):
        return ["d1", "d2", "g1", "g2", "s", self.rail]

    def label_side(self, net):
        return {"d1": "left", "d2": "right", "s": "middle"}[net]

    def check(self):
        if sorted(set(self.pattern) - {"d"}) != ["A", "B"] or self.units_of("A") != self.units_of("B"):
            raise kit.KitError(f"{self.name}: a pair needs equal numbers of A and B units")
        super().check()

    def bus_levels(self, gate_top):
        first = gate_top + PAD + BUS_SPACE + BUS / 2
        return {"g1": first, "g2": first + BUS + BUS_SPACE}

    def draw_gates(self, s, fets, levels, buses, ports, left, right):
        for letter, fet in fets:
            if letter == "d":
                continue
            net = "g1" if letter == "A" else "g2"
            x, y = self.gate_pad(s, fet)
            s.via(1, x, y)
            s.paint("metal2", Rect(x - 0.13, y - STUB_END, x + 0.13, buses[net] + BUS / 2))
            s.via(2, x, buses[net])
        for net, side in (("g1", "left"), ("g2", "right")):
            y = buses[net]
            s.paint("metal3", Rect(left, y - BUS / 2, right, y + BUS / 2))
            x = left if side == "left" else right - LABEL
            ports[net] = ("metal3", Rect(x, y - BUS / 2, x + LABEL, y + BUS / 2))

    def devices(self):
        fingers = UNIT_FINGERS * self.units_of("A")
        return [("M1", "d1", "g1", "s", fingers), ("M2", "d2", "g2", "s", fingers)]
