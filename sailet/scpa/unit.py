# ------------------------------------------------------------------
# unit.py                   SCPA unit cell, driver and capacitor
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.fet import BAR_FAR, WELL_MARGIN, Fet
from sailet.magic import Rect, Script, centred

# ---------------------------- layout ------------------------------
EDGE        = 0.60    # cell edge to the first diffusion
WELL_INSET  = 0.35    # nwells stay inside the cell, so abutted cells keep NW.b
RAIL        = 0.60    # M1 supply rail height
TAP_INSET   = 0.10    # tap diffusion inside its rail
CUT_INSET   = 0.17    # tap contacts inside their rail
WELL_OVER   = 0.30    # nwell past its tap diffusion (NW.e)
ROW_GAP     = 0.50    # rail to diffusion
STAGE_GAP   = 0.70    # diffusion to diffusion between stages
SERIES_GAP  = 0.40    # diffusion gap between the NAND2 inputs
WELL_GAP    = 0.62    # NW.b between the vdd_drv and vdd_pa wells
GATE_GAP    = 2.40    # between the NMOS and PMOS gate bars, four tracks
STRAP       = 0.26    # M2 drain strap and track height
STRAP_END   = 0.20    # strap run past its outer vias
VIA_LEFT    = 0.20    # input via left of the first strip
STRAP_RISE  = 0.43    # first drain strap centre inside the diffusion
STRAP_PITCH = 0.50    # between drain straps of one row
TRACK_PITCH = 0.50    # between tracks in the gate region
DROP_PAD    = (0.42, 0.36)  # M2 under a via2 drop, M2.d area


@dataclass
class Slot:
    """An NMOS and the PMOS above it, with the net of every strip and one gate."""

    tag: str
    gate: str
    n_nets: list
    p_nets: list
    nmos: Fet = None
    pmos: Fet = None


@dataclass
class Stage:
    tag: str
    rail: str
    output: str
    slots: list


def alternate(fingers, rail, output):
    return [rail if index % 2 == 0 else output for index in range(fingers + 1)]


@dataclass
class ScpaUnit(Cell):
    """One thermometer unit: data latch, NAND2 with lo, two drivers, output inverter, cap_cmim."""

    name: str = "scpa_unit"
    latch_wn: float = 2.0
    latch_wp: float = 2.0
    latch_q_wn: float = 4.0
    latch_q_wp: float = 4.0
    lob_wn: float = 2.0
    lob_wp: float = 4.0
    lod1_wn: float = 2.0
    lod1_wp: float = 4.0
    lod2_wn: float = 4.0
    lod2_wp: float = 8.0
    nand_wn: float = 4.0
    nand_wp: float = 4.0
    drv1_wn: float = 4.0
    drv1_wp: float = 8.0
    drv1_nfn: int = 2
    drv1_nfp: int = 2
    drv2_wn: float = 10.0
    drv2_wp: float = 28.0
    drv2_nfn: int = 4
    drv2_nfp: int = 7
    out_wn: float = 15.0
    out_wp: float = 45.0
    out_nfn: int = 6
    out_nfp: int = 10
    cap_side: float = 11.2
    length: float = kit.MOS_L_MIN

    template = "scpa_unit.spice.j2"
    nand_fingers = 2

    @property
    def cap_ff(self):
        return kit.cmim_value_ff(self.cap_side, self.cap_side)

    def check(self):
        if not kit.CMIM_SIDE_MIN <= self.cap_side <= kit.CMIM_SIDE_MAX:
            raise kit.KitError(f"cap_cmim side {self.cap_side} um is outside "
                               f"{kit.CMIM_SIDE_MIN} to {kit.CMIM_SIDE_MAX} um")
        kit.check_grid("cap_cmim side", self.cap_side)
        self.stages()

    # ------------------------- placement --------------------------
    def stages(self):
        """Every stage with its MOS placed; raises KitError on a size the kit cannot draw."""
        nf = self.nand_fingers
        vdd = "vdd_drv"
        stages = [
            Stage("lob", vdd, "lob", [Slot("lob", "lo", ["vss", "lob"], [vdd, "lob"])]),
            Stage("latch_a", vdd, "a", [
                Slot("a_d", "d", ["vss", "ma"], [vdd, "a"]),
                Slot("a_lob", "lob", ["ma", "a"], ["a", vdd]),
            ]),
            Stage("latch_b", vdd, "b", [
                Slot("b_q", "q", ["vss", "mb"], [vdd, "b"]),
                Slot("b_lo", "lo", ["mb", "b"], ["b", vdd]),
            ]),
            Stage("latch_q", vdd, "q", [
                Slot("q_a", "a", ["vss", "mq"], [vdd, "q"]),
                Slot("q_b", "b", ["mq", "q"], ["q", vdd]),
            ]),
            Stage("lod1", vdd, "lo1", [Slot("lod1", "lo", ["vss", "lo1"], [vdd, "lo1"])]),
            Stage("lod2", vdd, "lod", [Slot("lod2", "lo1", alternate(2, "vss", "lod"), alternate(2, vdd, "lod"))]),
            Stage("nand", vdd, "nand", [
                Slot("nand_q", "q", ["vss", "mid", "vss"], [vdd, "nand", vdd]),
                Slot("nand_lo", "lod", ["nand", "mid", "nand"], [vdd, "nand", vdd]),
            ]),
            Stage("drv1", vdd, "drv1", [Slot("drv1", "nand", alternate(self.drv1_nfn, "vss", "drv1"),
                                             alternate(self.drv1_nfp, vdd, "drv1"))]),
            Stage("drv2", vdd, "drv2", [Slot("drv2", "drv1", alternate(self.drv2_nfn, "vss", "drv2"),
                                             alternate(self.drv2_nfp, vdd, "drv2"))]),
            Stage("out", "vdd_pa", "bottom", [Slot("out", "drv2", alternate(self.out_nfn, "vss", "bottom"),
                                                   alternate(self.out_nfp, "vdd_pa", "bottom"))]),
        ]
        latch = (self.latch_wn, 1, self.latch_wp, 1)
        sizes = {
            "lob": (self.lob_wn, 1, self.lob_wp, 1),
            "lod1": (self.lod1_wn, 1, self.lod1_wp, 1),
            "lod2": (self.lod2_wn, 2, self.lod2_wp, 2),
            "a_d": latch, "a_lob": latch, "b_q": latch, "b_lo": latch,
            "q_a": (self.latch_q_wn, 1, self.latch_q_wp, 1), "q_b": (self.latch_q_wn, 1, self.latch_q_wp, 1),
            "nand_q": (self.nand_wn, nf, self.nand_wp, nf),
            "nand_lo": (self.nand_wn, nf, self.nand_wp, nf),
            "drv1": (self.drv1_wn, self.drv1_nfn, self.drv1_wp, self.drv1_nfp),
            "drv2": (self.drv2_wn, self.drv2_nfn, self.drv2_wp, self.drv2_nfp),
            "out": (self.out_wn, self.out_nfn, self.out_wp, self.out_nfp),
        }
        for tag, (wn, nfn, wp, nfp) in sizes.items():
            Fet(f"MN_{tag}", "nmos", wn, nfn, 0.0, 0.0, gate_top=True, length=self.length)
            Fet(f"MP_{tag}", "pmos", wp, nfp, 0.0, 0.0, gate_top=False, length=self.length)
        widest_n = max(wn / nfn for wn, nfn, _, _ in sizes.values())
        widest_p = max(wp / nfp for _, _, wp, nfp in sizes.values())
        self.y_n = RAIL + ROW_GAP
        self.nmos_top = self.y_n + widest_n + BAR_FAR
        self.y_p = self.nmos_top + GATE_GAP + BAR_FAR + widest_p

        right = EDGE - STAGE_GAP
        for stage in stages:
            x = right + STAGE_GAP
            if stage.rail != stages[0].rail:
                x = right + 2 * WELL_MARGIN + WELL_GAP
            for slot in stage.slots:
                wn, nfn, wp, nfp = sizes[slot.tag]
                slot.nmos = Fet(f"MN_{slot.tag}", "nmos", wn, nfn, x, self.y_n, gate_top=True, length=self.length)
                slot.pmos = Fet(f"MP_{slot.tag}", "pmos", wp, nfp, x, self.y_p - wp / nfp,
                                gate_top=False, length=self.length)
                right = max(slot.nmos.diffusion.x1, slot.pmos.diffusion.x1)
                x = right + SERIES_GAP
        self.width = right + WELL_MARGIN + WELL_INSET
        return stages

    def outline(self):
        """Width and height of the drawn cell."""
        self.stages()
        return self.width, self.y_p + ROW_GAP + RAIL

    def pin_y(self, net):
        """Height of the lo or d input track at the cell's left edge."""
        self.stages()
        level = {"lo": 1, "d": 2}[net]
        return self.nmos_top + 0.45 + level * TRACK_PITCH

    # --------------------------- drawing --------------------------
    def draw(self):
        stages = self.stages()
        s = Script(self.name)
        for stage in stages:
            for slot in stage.slots:
                slot.nmos.place(s)
                slot.pmos.place(s)

        rail_top = self.y_p + ROW_GAP
        # Nets that pass other stages' risers run on Metal3; the rest on Metal2.
        low = self.nmos_top + 0.45
        tracks = {net: (3, low + level * TRACK_PITCH)
                  for level, nets in enumerate([["lo"], ["d", "a"], ["q"]], start=1) for net in nets}
        local = (2, low)

        # supply rails, taps and wells
        s.paint("metal1", Rect(0, 0, self.width, RAIL))
        s.paint("psd", Rect(TAP_INSET, TAP_INSET, self.width - TAP_INSET, RAIL - TAP_INSET))
        s.paint("psc", Rect(CUT_INSET, CUT_INSET, self.width - CUT_INSET, RAIL - CUT_INSET))
        rails = {}
        for stage in stages:
            pmos = [slot.pmos for slot in stage.slots]
            x0 = min(p.diffusion.x0 for p in pmos) - WELL_MARGIN
            x1 = max(p.diffusion.x1 for p in pmos) + WELL_MARGIN
            y0 = min(p.diffusion.y0 for p in pmos) - WELL_MARGIN
            if stage.rail in rails:
                old = rails[stage.rail]
                x0, x1, y0 = min(x0, old[0]), max(x1, old[1]), min(y0, old[2])
            rails[stage.rail] = (x0, x1, y0)
        rails["vdd_drv"] = (WELL_INSET,) + rails["vdd_drv"][1:]
        rails["vdd_pa"] = (rails["vdd_pa"][0], self.width - WELL_INSET, rails["vdd_pa"][2])
        for net, (x0, x1, y0) in rails.items():
            s.paint("metal1", Rect(x0, rail_top, x1, rail_top + RAIL))
            tap = Rect(x0 + WELL_OVER, rail_top + TAP_INSET, x1 - WELL_OVER, rail_top + RAIL - TAP_INSET)
            s.paint("nsd", tap)
            s.paint("nsc", tap.grow(TAP_INSET - CUT_INSET))
            s.paint("nwell", Rect(x0, y0, x1, rail_top + RAIL - TAP_INSET + WELL_OVER))

        # rows: sources to rails, drain straps and the stage's riser
        risers = {}
        for stage in stages:
            for slot in stage.slots:
                for index, net in enumerate(slot.n_nets):
                    if net == "vss":
                        strip = slot.nmos.strip(index)
                        s.paint("metal1", Rect(strip.x0, RAIL - 0.01, strip.x1, strip.y0 + 0.01))
                for index, net in enumerate(slot.p_nets):
                    if net == stage.rail:
                        strip = slot.pmos.strip(index)
                        s.paint("metal1", Rect(strip.x0, strip.y1 - 0.01, strip.x1, rail_top + 0.01))
            x_out = max(slot.nmos.strip_x(index) for slot in stage.slots
                        for index, net in enumerate(slot.n_nets) if net == stage.output)
            n_level = self._row_straps(s, stage, "n_nets", "nmos", "vss", x_out, +1)
            p_level = self._row_straps(s, stage, "p_nets", "pmos", stage.rail, x_out, -1)
            riser = Rect(x_out - STRAP / 2, n_level, x_out + STRAP / 2, p_level)
            if stage.rail == "vdd_pa":
                # The output current flows here, so the riser covers every NMOS drain strip.
                first = min(slot.nmos.strip_x(index) for slot in stage.slots
                            for index, net in enumerate(slot.n_nets) if net == stage.output)
                riser = Rect(first - STRAP / 2, n_level, x_out + STRAP / 2, p_level)
                plate = riser
            s.paint("metal2", riser)
            risers.setdefault(stage.output, []).append(x_out)

        # gates: connector, stub and input via, dropped from Metal3 where the net runs there
        sinks = {}
        for stage in stages:
            for slot in stage.slots:
                n, p = slot.nmos, slot.pmos
                metal, track = tracks.get(slot.gate, local)
                gate = n.gate_x(0)
                s.paint("metal1", Rect(gate - STRAP / 2, n.gate_bar.y0, gate + STRAP / 2, p.gate_bar.y1))
                via_x = n.strip_x(0) - VIA_LEFT
                s.paint("metal1", Rect(via_x - STRAP_END, track - STRAP / 2, gate + STRAP / 2, track + STRAP / 2))
                s.via(1, via_x, track)
                if metal == 3:
                    s.paint("metal2", centred(via_x, track, *DROP_PAD))
                    s.via(2, via_x, track)
                sinks.setdefault(slot.gate, []).append(via_x)

        # tracks: risers join Metal3 through via2; primary inputs start at the left edge
        ports = {}
        for net in ("d", "lo"):
            metal, track = tracks.get(net, local)
            ports[net] = (f"metal{metal}", Rect(0, track - STRAP / 2, 0.4, track + STRAP / 2))
            sinks[net].append(0.0)
        for net, xs in sinks.items():
            metal, track = tracks.get(net, local)
            if metal == 3:
                for x in risers.get(net, []):
                    s.via(2, x, track)
            xs = xs + risers.get(net, [])
            s.paint(f"metal{metal}", Rect(max(0.0, min(xs) - STRAP_END), track - STRAP / 2,
                                          max(xs) + STRAP_END, track + STRAP / 2))

        # bottom plate: stack from the output riser to the cap's Metal5
        side = self.cap_side + 1.2
        cap_x = self.width - side
        s.gencell("cap_cmim", "C_unit", cap_x, 0.0, w=f"{self.cap_side:.3f}", l=f"{self.cap_side:.3f}")
        stack = Rect(plate.x0 + 0.1, self.nmos_top + 0.3, plate.x1 - 0.1, self.nmos_top + GATE_GAP - 0.3)
        for level in (2, 3, 4):
            s.paint(f"via{level}", stack)
            if level < 4:
                s.paint(f"metal{level + 1}", stack.grow(0.05))

        # ports
        order = ["lo", "d", "out", "vdd_pa", "vdd_drv", "vss"]
        port_rects = {
            "lo": ports["lo"],
            "d": ports["d"],
            "out": ("metal6", centred(cap_x + side / 2, side / 2, 2.0)),
            "vdd_pa": ("metal1", Rect(rails["vdd_pa"][0], rail_top, rails["vdd_pa"][1], rail_top + RAIL)),
            "vdd_drv": ("metal1", Rect(rails["vdd_drv"][0], rail_top, rails["vdd_drv"][1], rail_top + RAIL)),
            "vss": ("metal1", Rect(0, 0, self.width, RAIL)),
        }
        for index, net in enumerate(order, start=1):
            layer, rect = port_rects[net]
            s.port(net, layer, rect, index)
        return s

    def _row_straps(self, s, stage, nets_key, fet_key, rail, x_out, sense):
        """M2 straps of one row, the stage output nearest the gate region; returns its height."""
        strips = {}
        for slot in stage.slots:
            fet = getattr(slot, fet_key)
            for index, net in enumerate(getattr(slot, nets_key)):
                if net != rail:
                    strips.setdefault(net, []).append(fet.strip_x(index))
        order = sorted(strips, key=lambda net: net == stage.output)
        base = self.y_n + STRAP_RISE if sense > 0 else self.y_p - STRAP_RISE
        for level, net in enumerate(order):
            y = base + sense * level * STRAP_PITCH
            for slot in stage.slots:
                fet = getattr(slot, fet_key)
                reach = fet.strip(0).y1 - y if sense > 0 else y - fet.strip(0).y0
                if net in getattr(slot, nets_key) and reach < STRAP / 2 + 0.05:
                    raise kit.KitError(f"{fet.name}: fingers of {fet.finger_width:g} um are too short "
                                       f"for {len(order)} drain strap levels")
            xs = strips[net] + ([x_out] if net == stage.output else [])
            for x in strips[net]:
                s.via(1, x, y)
            s.paint("metal2", Rect(min(xs) - STRAP_END, y - STRAP / 2, max(xs) + STRAP_END, y + STRAP / 2))
        return y
