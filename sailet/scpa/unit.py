# ------------------------------------------------------------------
# unit.py                   SCPA unit cell, driver and capacitor
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.fet import BAR_FAR, WELL_MARGIN, Fet
from sailet.magic import VIA_SIDE, Rect, Script, centred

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
SIDE_RISER  = 0.90    # gate riser of a wide MOS, left of its first strip
COLUMN_GAP  = 1.35    # diffusion to diffusion before a wide MOS, room for its riser
STRIP_RUN   = (3.0, 0.5)    # via areas along a wide strip, and their gap
RAIL_RUN    = (0.17, 0.43)  # via band under a rail's Metal2, from the rail's lower edge
BAND        = 2.50    # height of the output stage's Metal3 drain band
JOINT       = 1.00    # Metal2 on a driver's drain strips, about its track
TAP_REACH   = 18.0    # longest wide finger served by its rail's tap alone (LU.a)

# gate-region tracks above the local Metal2 one, lowest first
TRACKS      = [["lo"], ["d", "a"], ["q"], ["lob"]]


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
    # one inverter of lo feeds the latch and the delay line
    lob_wn: float = 4.0
    lob_wp: float = 8.0
    lod2_wn: float = 4.0
    lod2_wp: float = 8.0
    nand_wn: float = 4.0
    nand_wp: float = 4.0
    # Every finger extracts as its own MOS and costs simulation time in the
    # core, so the drivers and the output stage take few wide fingers. The
    # kit's PMOS loses drive on fingers over 15 um, so none is wider.
    drv1_wn: float = 4.0
    drv1_wp: float = 8.0
    drv1_nfn: int = 1
    drv1_nfp: int = 1
    drv2_wn: float = 11.0
    drv2_wp: float = 28.0
    drv2_nfn: int = 1
    drv2_nfp: int = 2
    out_wn: float = 15.0
    out_wp: float = 45.0
    out_nfn: int = 1
    out_nfp: int = 4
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
            Stage("lod2", vdd, "lod", [Slot("lod2", "lob", ["vss", "lod"], [vdd, "lod"])]),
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
                if slot.wide and max(fingers[slot.tag]) > TAP_REACH:
                    raise kit.KitError(f"{stage.tag}: fingers over {TAP_REACH:g} um are out of their tap's reach")

        # Narrow stages keep an NMOS row under a PMOS row. A wide stage stands
        # as two columns, NMOS then PMOS, from the vss rail to the top rail.
        def widest(wide, row):
            return max((fingers[slot.tag][row] for stage in stages for slot in stage.slots if slot.wide == wide),
                       default=0.0)

        self.y_n = RAIL + ROW_GAP
        self.nmos_top = self.y_n + widest(False, 0) + BAR_FAR
        self.y_p = max(self.nmos_top + GATE_GAP + BAR_FAR + widest(False, 1),
                       self.y_n + max(widest(True, 0), widest(True, 1)))

        right = EDGE - STAGE_GAP
        for stage in stages:
            slot = stage.slots[0]
            if slot.wide:
                wn, nfn, wp, nfp = sizes[slot.tag]
                x = right + COLUMN_GAP
                slot.nmos = Fet(f"MN_{slot.tag}", "nmos", wn, nfn, x, self.y_n, gate_top=True,
                                length=self.length, both_ends=True)
                x = slot.nmos.diffusion.x1 + COLUMN_GAP
                slot.pmos = Fet(f"MP_{slot.tag}", "pmos", wp, nfp, x, self.y_p - wp / nfp, gate_top=False,
                                length=self.length, both_ends=True)
                right = slot.pmos.diffusion.x1
                continue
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
        level = next(level for level, nets in enumerate(TRACKS, start=1) if net in nets)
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
        height = rail_top + RAIL
        wide = [stage for stage in stages if stage.slots[0].wide]

        # Nets that pass other stages' risers run on Metal3; the rest on Metal2.
        low = self.nmos_top + 0.45
        tracks = {net: (3, low + level * TRACK_PITCH)
                  for level, nets in enumerate(TRACKS, start=1) for net in nets}
        local = (2, low)
        if wide:
            # the drivers' outputs cross the columns on Metal3, clear of the output band
            band_mid = self.y_n + wide[-1].slots[0].nmos.finger_width / 2
            tracks[wide[0].slots[0].gate] = (3, low)
            for stage in wide[:-1]:
                tracks[stage.output] = (3, band_mid + BAND / 2 + 0.75)

        # supply rails, taps and wells
        s.paint("metal1", Rect(0, 0, self.width, RAIL))
        s.paint("psd", Rect(TAP_INSET, TAP_INSET, self.width - TAP_INSET, RAIL - TAP_INSET))
        s.paint("psc", Rect(CUT_INSET, CUT_INSET, self.width - CUT_INSET, RAIL - CUT_INSET))
        rails, wells = {}, {}
        for stage in stages:
            pmos = [slot.pmos for slot in stage.slots]
            x0 = min(p.diffusion.x0 for p in pmos) - WELL_MARGIN
            x1 = max(p.diffusion.x1 for p in pmos) + WELL_MARGIN
            y0 = min(p.diffusion.y0 for p in pmos) - WELL_MARGIN
            old = rails.get(stage.rail, (x0, x1))
            rails[stage.rail] = (min(x0, old[0]), max(x1, old[1]))
            # narrow stages share one well; every column has its own
            key = stage.tag if stage.slots[0].wide else (stage.rail, "rows")
            old = wells.get(key, (x0, x1, y0))
            wells[key] = (min(x0, old[0]), max(x1, old[1]), min(y0, old[2]))
        rails["vdd_drv"] = (WELL_INSET, rails["vdd_drv"][1])
        rails["vdd_pa"] = (rails["vdd_pa"][0], self.width - WELL_INSET)
        well_top = rail_top + RAIL - TAP_INSET + WELL_OVER
        for net, (x0, x1) in rails.items():
            s.paint("metal1", Rect(x0, rail_top, x1, rail_top + RAIL))
            tap = Rect(x0 + WELL_OVER, rail_top + TAP_INSET, x1 - WELL_OVER, rail_top + RAIL - TAP_INSET)
            s.paint("nsd", tap)
            s.paint("nsc", tap.grow(TAP_INSET - CUT_INSET))
            s.paint("nwell", Rect(x0, rail_top + TAP_INSET - WELL_OVER, x1, well_top))
        for key, (x0, x1, y0) in wells.items():
            if key[0] == "vdd_drv" and key[1] == "rows":
                x0 = WELL_INSET
            s.paint("nwell", Rect(x0, y0, x1, well_top))

        # rows: sources to rails, drain straps and the stage's riser
        risers = {}
        plate = None
        for stage in stages:
            if stage.slots[0].wide:
                if stage.rail == "vdd_pa":
                    joint = (band_mid - BAND / 2, band_mid + BAND / 2)
                else:
                    joint = (tracks[stage.output][1] - JOINT / 2, tracks[stage.output][1] + JOINT / 2)
                drains = self._columns(s, stage, rail_top, joint)
                risers.setdefault(stage.output, []).extend(drains)
                if stage.rail == "vdd_pa":
                    plate = Rect(min(drains) - STRAP / 2, band_mid - BAND / 2,
                                 max(drains) + STRAP / 2, band_mid + BAND / 2)
                    s.paint("metal3", plate)
                    for x in drains:
                        s.via_run("via2", Rect(x - VIA_SIDE / 2, plate.y0 + 0.05, x + VIA_SIDE / 2, plate.y1 - 0.05),
                                  *STRIP_RUN)
                continue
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
                plate = Rect(riser.x0, self.nmos_top + 0.3, riser.x1, self.nmos_top + GATE_GAP - 0.3)
                s.paint("via2", plate.grow(-0.1, 0))
                s.paint("metal3", plate.grow(-0.05, 0.05))
            s.paint("metal2", riser)
            risers.setdefault(stage.output, []).append(x_out)

        # gates: connector, stub and input via, dropped from Metal3 where the net runs there
        sinks = {}
        for stage in stages:
            for slot in stage.slots:
                metal, track = tracks.get(slot.gate, local)
                if slot.wide:
                    # Magic extracts no poly resistance, so a long finger's gate delay would
                    # show only on silicon; both bars of a column join a riser that takes the input.
                    for fet in (slot.nmos, slot.pmos):
                        via_x = fet.strip_x(0) - SIDE_RISER
                        bars = (fet.gate_bar, fet.far_bar)
                        s.paint("metal1", Rect(via_x - STRAP / 2, min(min(b.y0 for b in bars), track - STRAP_END),
                                               via_x + STRAP / 2, max(max(b.y1 for b in bars), track + STRAP_END)))
                        for bar in bars:
                            s.paint("metal1", Rect(via_x - STRAP / 2, bar.y0, bar.x0 + STRAP / 2, bar.y1))
                        self._input_via(s, metal, via_x, track)
                        sinks.setdefault(slot.gate, []).append(via_x)
                    continue
                n, p = slot.nmos, slot.pmos
                gate = n.gate_x(0)
                s.paint("metal1", Rect(gate - STRAP / 2, n.gate_bar.y0, gate + STRAP / 2, p.gate_bar.y1))
                via_x = n.strip_x(0) - VIA_LEFT
                s.paint("metal1", Rect(via_x - STRAP_END, track - STRAP / 2, gate + STRAP / 2, track + STRAP / 2))
                self._input_via(s, metal, via_x, track)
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

        # bottom plate: stack from the output's Metal3 to the cap's Metal5
        side = self.cap_side + 1.2
        cap_x = self.width - side
        middle = (plate.y0 + plate.y1) / 2
        cap_y = min(max(0.0, middle - side / 2), height - side)
        s.gencell("cap_cmim", "C_unit", cap_x, cap_y, w=f"{self.cap_side:.3f}", l=f"{self.cap_side:.3f}")
        stack = plate.grow(-0.1, -0.1)
        for level in (3, 4):
            s.paint(f"via{level}", stack)
            s.paint(f"metal{level + 1}", stack.grow(0.05))

        # ports
        order = ["lo", "d", "out", "vdd_pa", "vdd_drv", "vss"]
        port_rects = {
            "lo": ports["lo"],
            "d": ports["d"],
            "out": ("metal6", centred(cap_x + side / 2, cap_y + side / 2, 2.0)),
            "vdd_pa": ("metal1", Rect(rails["vdd_pa"][0], rail_top, rails["vdd_pa"][1], rail_top + RAIL)),
            "vdd_drv": ("metal1", Rect(rails["vdd_drv"][0], rail_top, rails["vdd_drv"][1], rail_top + RAIL)),
            "vss": ("metal1", Rect(0, 0, self.width, RAIL)),
        }
        for index, net in enumerate(order, start=1):
            layer, rect = port_rects[net]
            s.port(net, layer, rect, index)
        return s

    @staticmethod
    def _input_via(s, metal, x, track):
        s.via(1, x, track)
        if metal == 3:
            s.paint("metal2", centred(x, track, *DROP_PAD))
            s.via(2, x, track)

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

    def _columns(self, s, stage, rail_top, joint):
        """Metal2 on the strips of a wide stage's two columns; returns the drain strips' x.

        The far-end gate bars cut the strips off from the rails on Metal1, so
        sources reach the rails on Metal2. Drains take Metal2 only where they
        join on Metal3, because a drain strip beside a source strip on Metal2
        doubled the wiring capacitance of drv2 and of the bottom plate.
        """
        slot = stage.slots[0]
        drains = []
        for fet, nets, rail, rail_y in ((slot.nmos, slot.n_nets, "vss", 0.0),
                                        (slot.pmos, slot.p_nets, stage.rail, rail_top)):
            diff = fet.diffusion
            s.paint("metal2", Rect(diff.x0, rail_y, diff.x1, rail_y + RAIL))
            s.via_run("via1", Rect(diff.x0 + 0.1, rail_y + RAIL_RUN[0], diff.x1 - 0.1, rail_y + RAIL_RUN[1]),
                      *STRIP_RUN)
            for index, net in enumerate(nets):
                strip = fet.strip(index)
                if net == rail:
                    # Metal2 over the half nearest the rail keeps most of the strip's
                    # resistance out and half of its coupling to the drains.
                    middle = (strip.y0 + strip.y1) / 2
                    strip = Rect(strip.x0, middle, strip.x1, strip.y1) if rail_y > 0 else \
                        Rect(strip.x0, strip.y0, strip.x1, middle)
                    s.via_run("via1", strip, *STRIP_RUN)
                    s.paint("metal2", Rect(strip.x0, min(strip.y0, rail_y + RAIL / 2),
                                           strip.x1, max(strip.y1, rail_y + RAIL / 2)))
                    continue
                drains.append(fet.strip_x(index))
                strip = Rect(strip.x0, max(strip.y0, joint[0]), strip.x1, min(strip.y1, joint[1]))
                s.via_run("via1", strip, *STRIP_RUN)
                s.paint("metal2", strip)
        return drains
