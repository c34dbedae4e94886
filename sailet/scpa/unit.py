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
ROW_GAP     = 0.55    # rail to diffusion, M1.e beside a far-end gate bar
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
WIDE_FINGER = 8.0     # longer fingers get gate contacts at both ends
SIDE_RISER  = 0.56    # gate riser of a wide stage, left of its first strip
WIDE_GAP    = 0.30    # extra gap before a wide stage, for its gate riser
BUS_STRAP   = 1.50    # Metal1 straps from the narrow stages' bus to the top rail
STRIP_RUN   = (3.0, 0.5)    # via areas along a wide strip, and their gap
PLATE_CLEAR = 0.20    # output plate to the output stage's diffusion
PLATE_OVER  = 0.20    # output plate past the output stage's diffusion
DRAIN_JOINT = 3.0     # Metal2 along a driver's drain strips, from the gate region
RAIL_RUN    = (0.17, 0.43)  # via band under a rail's Metal2, from the rail's lower edge
SIDE_TAP    = (0.60, 0.40)  # ntap column right of the output PMOS: gap, width
TAP_REACH   = 18.0    # longest PMOS finger served by the top rail's tap alone (LU.a)


@dataclass
class Slot:
    """An NMOS and the PMOS above it, with the net of every strip and one gate."""

    tag: str
    gate: str
    n_nets: list
    p_nets: list
    nmos: Fet = None
    pmos: Fet = None
    wide: bool = False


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
    # Every finger extracts as its own MOS and costs simulation time in the
    # core, so the drivers and the output stage take few wide fingers.
    drv1_wn: float = 4.0
    drv1_wp: float = 8.0
    drv1_nfn: int = 1
    drv1_nfp: int = 1
    drv2_wn: float = 10.0
    drv2_wp: float = 28.0
    drv2_nfn: int = 1
    drv2_nfp: int = 2
    out_wn: float = 15.0
    out_wp: float = 45.0
    out_nfn: int = 1
    out_nfp: int = 2
    cap_side: float = 11.2
    length: float = kit.MOS_L_MIN

    template = "scpa_unit.spice.j2"
    nand_fingers = 1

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
            Stage("lod2", vdd, "lod", [Slot("lod2", "lo1", ["vss", "lod"], [vdd, "lod"])]),
            Stage("nand", vdd, "nand", [
                Slot("nand_q", "q", ["vss", "mid"], [vdd, "nand"]),
                Slot("nand_lo", "lod", ["mid", "nand"], ["nand", vdd]),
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
            "lod2": (self.lod2_wn, 1, self.lod2_wp, 1),
            "a_d": latch, "a_lob": latch, "b_q": latch, "b_lo": latch,
            "q_a": (self.latch_q_wn, 1, self.latch_q_wp, 1), "q_b": (self.latch_q_wn, 1, self.latch_q_wp, 1),
            "nand_q": (self.nand_wn, self.nand_fingers, self.nand_wp, self.nand_fingers),
            "nand_lo": (self.nand_wn, self.nand_fingers, self.nand_wp, self.nand_fingers),
            "drv1": (self.drv1_wn, self.drv1_nfn, self.drv1_wp, self.drv1_nfp),
            "drv2": (self.drv2_wn, self.drv2_nfn, self.drv2_wp, self.drv2_nfp),
            "out": (self.out_wn, self.out_nfn, self.out_wp, self.out_nfp),
        }
        for tag, (wn, nfn, wp, nfp) in sizes.items():
            Fet(f"MN_{tag}", "nmos", wn, nfn, 0.0, 0.0, gate_top=True, length=self.length)
            Fet(f"MP_{tag}", "pmos", wp, nfp, 0.0, 0.0, gate_top=False, length=self.length)
        fingers = {tag: (wn / nfn, wp / nfp) for tag, (wn, nfn, wp, nfp) in sizes.items()}
        for stage in stages:
            for slot in stage.slots:
                slot.wide = max(fingers[slot.tag]) > WIDE_FINGER
                if slot.wide and len(stage.slots) > 1:
                    raise kit.KitError(f"{stage.tag}: fingers over {WIDE_FINGER:g} um need a stage of one inverter")

        # Narrow stages keep a short row pair under their own vdd_drv bus;
        # wide stages reach from the vss rail to the top rail.
        def widest(wide, row):
            return max((fingers[slot.tag][row] for stage in stages for slot in stage.slots if slot.wide == wide),
                       default=0.0)

        self.y_n = RAIL + ROW_GAP
        self.nmos_top = self.y_n + widest(False, 0) + BAR_FAR
        self.y_bus = self.nmos_top + GATE_GAP + BAR_FAR + widest(False, 1)
        self.wide_top = self.y_n + max(widest(True, 0), widest(False, 0)) + BAR_FAR
        self.y_p = max(self.y_bus, self.wide_top + GATE_GAP + BAR_FAR + widest(True, 1))

        right = EDGE - STAGE_GAP
        for stage in stages:
            x = right + STAGE_GAP
            if stage.rail != stages[0].rail:
                x = right + 2 * WELL_MARGIN + WELL_GAP
            elif stage.slots[0].wide:
                x += WIDE_GAP
            for slot in stage.slots:
                wn, nfn, wp, nfp = sizes[slot.tag]
                # wide stages hug their gate region, so the output node stays short
                y_n = self.wide_top - BAR_FAR - wn / nfn if slot.wide else self.y_n
                y_p = self.wide_top + GATE_GAP + BAR_FAR if slot.wide else self.y_bus - wp / nfp
                slot.nmos = Fet(f"MN_{slot.tag}", "nmos", wn, nfn, x, y_n, gate_top=True,
                                length=self.length, both_ends=slot.wide)
                slot.pmos = Fet(f"MP_{slot.tag}", "pmos", wp, nfp, x, y_p,
                                gate_top=False, length=self.length, both_ends=slot.wide)
                right = max(slot.nmos.diffusion.x1, slot.pmos.diffusion.x1)
                x = right + SERIES_GAP
        self.width = right + WELL_MARGIN + WELL_INSET
        last = stages[-1].slots[-1]
        self.side_tap = None
        if last.wide and stages[-1].rail == "vdd_pa" and last.pmos.finger_width > TAP_REACH:
            x0 = last.pmos.diffusion.x1 + SIDE_TAP[0]
            self.side_tap = Rect(x0, last.pmos.diffusion.y0, x0 + SIDE_TAP[1], self.y_p + ROW_GAP + TAP_INSET)
            self.width = self.side_tap.x1 + WELL_OVER + WELL_INSET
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
        bus_top = self.y_bus + ROW_GAP

        def supply_y(stage):
            return rail_top if stage.slots[0].wide else bus_top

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
            key = (stage.rail, supply_y(stage))
            if key in rails:
                old = rails[key]
                x0, x1, y0 = min(x0, old[0]), max(x1, old[1]), min(y0, old[2])
            rails[key] = (x0, x1, y0)
        bus = rails.get(("vdd_drv", bus_top))
        if ("vdd_drv", rail_top) not in rails:
            rails[("vdd_drv", rail_top)] = (WELL_INSET, bus[1], rail_top + TAP_INSET - WELL_OVER)
        if bus_top != rail_top:
            # the top well reaches down to the bus's well, whose taps serve its lower end (LU.a)
            top = rails[("vdd_drv", rail_top)]
            rails[("vdd_drv", rail_top)] = top[:2] + (min(top[2], bus_top + RAIL - TAP_INSET + WELL_OVER),)
        for key in rails:
            if key[0] == "vdd_drv":
                rails[key] = (WELL_INSET,) + rails[key][1:]
        top_pa = rails[("vdd_pa", rail_top)]
        rails[("vdd_pa", rail_top)] = (top_pa[0], self.width - WELL_INSET, top_pa[2])
        for (net, y_rail), (x0, x1, y0) in rails.items():
            # the bus stops short of the wide stage's gate riser
            end = x1 - WELL_MARGIN if y_rail != rail_top else x1
            s.paint("metal1", Rect(x0, y_rail, end, y_rail + RAIL))
            tap = Rect(x0 + WELL_OVER, y_rail + TAP_INSET, x1 - WELL_OVER, y_rail + RAIL - TAP_INSET)
            s.paint("nsd", tap)
            s.paint("nsc", tap.grow(TAP_INSET - CUT_INSET))
            s.paint("nwell", Rect(x0, y0, x1, y_rail + RAIL - TAP_INSET + WELL_OVER))
        if self.side_tap:
            s.paint("nsd", self.side_tap)
            s.paint("nsc", self.side_tap.grow(TAP_INSET - CUT_INSET))
            s.paint("metal1", Rect(self.side_tap.x0 - TAP_INSET, self.side_tap.y0,
                                   self.side_tap.x1 + TAP_INSET, rail_top + 0.01))
        if bus_top != rail_top:
            bus_end = rails[("vdd_drv", bus_top)][1] - WELL_MARGIN
            for x in (WELL_INSET + BUS_STRAP / 2, bus_end - BUS_STRAP / 2):
                s.paint("metal1", Rect(x - BUS_STRAP / 2, bus_top + RAIL - 0.01, x + BUS_STRAP / 2, rail_top + 0.01))

        # Metal2 over the rails of the wide stages, which reach their rails only on Metal2
        wide = [stage for stage in stages if stage.slots[0].wide]
        for stage in wide:
            n, p = stage.slots[0].nmos, stage.slots[0].pmos
            x1 = self.width - 0.2 if stage.rail == "vdd_pa" else p.diffusion.x1 + 0.2
            x0 = n.x - 0.2
            for y_rail in (0.0, rail_top):
                s.paint("metal2", Rect(x0, y_rail, x1, y_rail + RAIL))
                s.via_run("via1", Rect(x0 + 0.1, y_rail + RAIL_RUN[0], x1 - 0.1, y_rail + RAIL_RUN[1]), *STRIP_RUN)

        # rows: sources to rails, drain straps and the stage's riser
        risers = {}
        for stage in stages:
            if stage.slots[0].wide:
                x_out, wide_plate = self._wide_stage(s, stage, rail_top)
                risers.setdefault(stage.output, []).append(x_out)
                if wide_plate is not None:
                    plate = wide_plate
                else:
                    tracks[stage.output] = (2, self.wide_top + GATE_GAP / 2)
                continue
            for slot in stage.slots:
                for index, net in enumerate(slot.n_nets):
                    if net == "vss":
                        strip = slot.nmos.strip(index)
                        s.paint("metal1", Rect(strip.x0, RAIL - 0.01, strip.x1, strip.y0 + 0.01))
                for index, net in enumerate(slot.p_nets):
                    if net == stage.rail:
                        strip = slot.pmos.strip(index)
                        s.paint("metal1", Rect(strip.x0, strip.y1 - 0.01, strip.x1, supply_y(stage) + 0.01))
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
                if slot.wide:
                    # Magic extracts no poly resistance, so a long finger's gate delay would
                    # show only on silicon; every bar joins a riser that takes the input.
                    via_x = n.strip_x(0) - SIDE_RISER
                    s.paint("metal1", Rect(via_x - STRAP / 2, min(n.far_bar.y0, track - STRAP_END),
                                           via_x + STRAP / 2, max(p.far_bar.y1, track + STRAP_END)))
                    for bar in (n.gate_bar, n.far_bar, p.gate_bar, p.far_bar):
                        s.paint("metal1", Rect(via_x - STRAP / 2, bar.y0, bar.x0 + STRAP / 2, bar.y1))
                else:
                    via_x = n.strip_x(0) - VIA_LEFT
                    s.paint("metal1", Rect(via_x - STRAP_END, track - STRAP / 2, gate + STRAP / 2, track + STRAP / 2))
                s.via(1, via_x, track)
                if metal == 3:
                    s.paint("metal2", centred(via_x, track, *DROP_PAD))
                    s.via(2, via_x, track)
                sinks.setdefault(slot.gate, []).append(via_x)

        # tracks: risers join Metal3 through via2; primary inputs start at the left edge
        columns = {x for stage in stages if stage.slots[0].wide for x in risers[stage.output]}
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
            # a wide stage's drain column needs no run past it
            ends = [(x, STRAP_END) for x in xs] + [(x, STRAP / 2 if x in columns else STRAP_END)
                                                   for x in risers.get(net, [])]
            s.paint(f"metal{metal}", Rect(max(0.0, min(x - end for x, end in ends)), track - STRAP / 2,
                                          max(x + end for x, end in ends), track + STRAP / 2))

        # bottom plate: stack from the output riser to the cap's Metal5
        side = self.cap_side + 1.2
        cap_x = self.width - side
        cap_y = min(max(0.0, self.wide_top + GATE_GAP / 2 - side / 2), rail_top + RAIL - side)
        s.gencell("cap_cmim", "C_unit", cap_x, cap_y, w=f"{self.cap_side:.3f}", l=f"{self.cap_side:.3f}")
        stack = Rect(plate.x0 + 0.1, self.wide_top + 0.3, plate.x1 - 0.1, self.wide_top + GATE_GAP - 0.3)
        for level in (2, 3, 4):
            s.paint(f"via{level}", stack)
            if level < 4:
                s.paint(f"metal{level + 1}", stack.grow(0.05))

        # ports
        order = ["lo", "d", "out", "vdd_pa", "vdd_drv", "vss"]
        port_rects = {
            "lo": ports["lo"],
            "d": ports["d"],
            "out": ("metal6", centred(cap_x + side / 2, cap_y + side / 2, 2.0)),
            "vdd_pa": ("metal1", Rect(rails[("vdd_pa", rail_top)][0], rail_top, rails[("vdd_pa", rail_top)][1],
                                      rail_top + RAIL)),
            "vdd_drv": ("metal1", Rect(rails[("vdd_drv", rail_top)][0], rail_top, rails[("vdd_drv", rail_top)][1],
                                       rail_top + RAIL)),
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
        base = self.y_n + STRAP_RISE if sense > 0 else self.y_bus - STRAP_RISE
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

    def _wide_stage(self, s, stage, rail_top):
        """Straps along the strips of a wide stage; returns its output column and plate.

        The far-end gate bars cut the strips off from the rails on Metal1, so
        sources reach the rails on Metal2 and drains join in the gate region.
        A driver's drains take Metal2 only near the gate region, which keeps
        the output stage's gate node small.
        """
        slot = stage.slots[0]
        n, p = slot.nmos, slot.pmos
        plate = None
        if stage.rail == "vdd_pa":
            plate = Rect(n.strip_x(1) - STRAP / 2, n.diffusion.y1 + PLATE_CLEAR,
                         max(n.diffusion.x1, p.diffusion.x1) + PLATE_OVER, p.diffusion.y0 - PLATE_CLEAR)
            joints = (plate.y0 + STRAP / 2, plate.y1 - STRAP / 2)
        else:
            band = self.wide_top + GATE_GAP / 2
            joints = (band, band)

        drains = []
        for fet, nets, rail, rail_y, joint in ((n, slot.n_nets, "vss", RAIL / 2, joints[0]),
                                               (p, slot.p_nets, stage.rail, rail_top + RAIL / 2, joints[1])):
            for index, net in enumerate(nets):
                strip = fet.strip(index)
                if net != rail:
                    drains.append(fet.strip_x(index))
                    if fet is n:
                        strip = Rect(strip.x0, strip.y1 - DRAIN_JOINT, strip.x1, strip.y1)
                    else:
                        strip = Rect(strip.x0, strip.y0, strip.x1, strip.y0 + DRAIN_JOINT)
                reach = rail_y if net == rail else joint
                s.paint("metal2", Rect(strip.x0, min(strip.y0, reach - STRAP_END),
                                       strip.x1, max(strip.y1, reach + STRAP_END)))
                s.via_run("via1", strip, *STRIP_RUN)

        band = Rect(min(drains) - STRAP / 2, joints[0] - STRAP / 2, max(drains) + STRAP / 2, joints[0] + STRAP / 2)
        s.paint("metal2", plate or band)
        return max(drains), plate
