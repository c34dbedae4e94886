# ------------------------------------------------------------------
# unit.py                   SCPA unit cell, driver and capacitor
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Cell
from sailet.fet import BAR_FAR, Fet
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
SERIES_GAP  = 0.40    # diffusion gap inside the NAND2
WELL_GAP    = 0.62    # NW.b between the vdd_drv and vdd_pa wells
GATE_GAP    = 1.40    # between the NMOS and PMOS gate bars, two M2 tracks
STRAP       = 0.26    # M2 drain strap and track height
STRAP_END   = 0.20    # strap run past its outer vias
VIA_LEFT    = 0.20    # input via left of the first strip
STRAP_RISE  = 0.43    # drain strap centre above the NMOS diffusion


@dataclass
class ScpaUnit(Cell):
    """One thermometer unit: NAND2(lo, d), two drivers, output inverter, cap_cmim."""

    name: str = "scpa_unit"
    nand_wn: float = 2.0
    nand_wp: float = 1.5
    drv1_wn: float = 1.0
    drv1_wp: float = 3.0
    drv1_nf: int = 1
    drv2_wn: float = 4.0
    drv2_wp: float = 12.0
    drv2_nfn: int = 2
    drv2_nfp: int = 4
    out_wn: float = 15.0
    out_wp: float = 45.0
    out_nfn: int = 6
    out_nfp: int = 10
    cap_side: float = 11.2
    length: float = kit.MOS_L_MIN

    template = "scpa_unit.spice.j2"

    @property
    def cap_ff(self):
        return kit.cmim_value_ff(self.cap_side, self.cap_side)

    def check(self):
        if not kit.CMIM_SIDE_MIN <= self.cap_side <= kit.CMIM_SIDE_MAX:
            raise kit.KitError(f"cap_cmim side {self.cap_side} um is outside "
                               f"{kit.CMIM_SIDE_MIN} to {kit.CMIM_SIDE_MAX} um")
        kit.check_grid("cap_cmim side", self.cap_side)
        self.fets()

    # ------------------------- placement --------------------------
    def fets(self):
        """Every MOS of the cell, placed; raises KitError on a size the kit cannot draw."""
        plan = [
            # name, NMOS W and fingers, PMOS W and fingers
            ("drv1", self.drv1_wn, self.drv1_nf, self.drv1_wp, self.drv1_nf),
            ("drv2", self.drv2_wn, self.drv2_nfn, self.drv2_wp, self.drv2_nfp),
            ("out",  self.out_wn, self.out_nfn, self.out_wp, self.out_nfp),
        ]
        for tag, wn, nfn, wp, nfp in [("nand", self.nand_wn, 1, self.nand_wp, 1)] + plan:
            Fet(f"MN_{tag}", "nmos", wn, nfn, 0.0, 0.0, gate_top=True, length=self.length)
            Fet(f"MP_{tag}", "pmos", wp, nfp, 0.0, 0.0, gate_top=False, length=self.length)
        widest_n = max(self.nand_wn, *(p[1] / p[2] for p in plan))
        widest_p = max(self.nand_wp, *(p[3] / p[4] for p in plan))
        self.y_n = RAIL + ROW_GAP
        self.nmos_top = self.y_n + widest_n + BAR_FAR
        self.y_p = self.nmos_top + GATE_GAP + BAR_FAR + widest_p

        def pair(tag, x, wn, nfn, wp, nfp):
            n = Fet(f"MN_{tag}", "nmos", wn, nfn, x, self.y_n, gate_top=True, length=self.length)
            p = Fet(f"MP_{tag}", "pmos", wp, nfp, x, self.y_p - wp / nfp, gate_top=False, length=self.length)
            return n, p

        fets = {}
        x = EDGE
        fets["nand_d"] = pair("nand_d", x, self.nand_wn, 1, self.nand_wp, 1)
        x = fets["nand_d"][0].diffusion.x1 + SERIES_GAP
        fets["nand_lo"] = pair("nand_lo", x, self.nand_wn, 1, self.nand_wp, 1)
        right = max(f.diffusion.x1 for f in fets["nand_lo"])
        for tag, wn, nfn, wp, nfp in plan:
            x = right + STAGE_GAP
            if tag == "out":
                x = right + 2 * 0.31 + WELL_GAP
            fets[tag] = pair(tag, x, wn, nfn, wp, nfp)
            right = max(f.diffusion.x1 for f in fets[tag])
        self.width = right + 0.31 + WELL_INSET
        return fets

    # --------------------------- drawing --------------------------
    def draw(self):
        fets = self.fets()
        s = Script(self.name)
        for n, p in fets.values():
            n.place(s)
            p.place(s)

        rail_top = self.y_p + ROW_GAP
        track_d = self.nmos_top + 0.45
        track_lo = self.nmos_top + 0.95
        out_n, out_p = fets["out"]
        logic_right = fets["drv2"][1].diffusion.x1 + 0.31

        # supply rails and taps
        s.paint("metal1", Rect(0, 0, self.width, RAIL))
        s.paint("psd", Rect(TAP_INSET, TAP_INSET, self.width - TAP_INSET, RAIL - TAP_INSET))
        s.paint("psc", Rect(CUT_INSET, CUT_INSET, self.width - CUT_INSET, RAIL - CUT_INSET))
        rails = {
            "vdd_drv": (WELL_INSET, logic_right),
            "vdd_pa": (out_p.diffusion.x0 - 0.31, self.width - WELL_INSET),
        }
        for net, (x0, x1) in rails.items():
            s.paint("metal1", Rect(x0, rail_top, x1, rail_top + RAIL))
            tap = Rect(x0 + WELL_OVER, rail_top + TAP_INSET, x1 - WELL_OVER, rail_top + RAIL - TAP_INSET)
            s.paint("nsd", tap)
            s.paint("nsc", tap.grow(TAP_INSET - CUT_INSET))
        well_bottom = {
            "vdd_drv": min(p.diffusion.y0 for tag, (n, p) in fets.items() if tag != "out") - 0.31,
            "vdd_pa": out_p.diffusion.y0 - 0.31,
        }
        for net, (x0, x1) in rails.items():
            s.paint("nwell", Rect(x0, well_bottom[net], x1, rail_top + RAIL - TAP_INSET + WELL_OVER))

        # sources to the rails
        for n, p in fets.values():
            for index in n.sources:
                if n.name == "MN_nand_lo":
                    continue
                strip = n.strip(index)
                s.paint("metal1", Rect(strip.x0, RAIL - 0.01, strip.x1, strip.y0 + 0.01))
            for index in p.sources:
                if p.name in ("MP_nand_d", "MP_nand_lo"):
                    continue
                strip = p.strip(index)
                s.paint("metal1", Rect(strip.x0, strip.y1 - 0.01, strip.x1, rail_top + 0.01))

        # NAND2: series NMOS, parallel PMOS
        nd, pd = fets["nand_d"]
        nl, pl = fets["nand_lo"]
        for strip in (pd.strip(0), pl.strip(1)):
            s.paint("metal1", Rect(strip.x0, strip.y1 - 0.01, strip.x1, rail_top + 0.01))
        mid_y = self.y_n + 1.0
        s.paint("metal1", Rect(nd.strip_x(1), mid_y, nl.strip_x(0), mid_y + STRAP))
        nand_out = nl.strip_x(1)
        self._strap(s, [nl.strip_x(1)], self.y_n + STRAP_RISE, nand_out)
        self._strap(s, [pd.strip_x(1), pl.strip_x(0)], self.y_p - STRAP_RISE, nand_out)
        self._riser(s, nand_out)

        # inverter stages
        outputs = {"nand": nand_out}
        for tag in ("drv1", "drv2", "out"):
            n, p = fets[tag]
            x_out = n.strip_x(n.drains[-1])
            self._strap(s, [n.strip_x(i) for i in n.drains], self.y_n + STRAP_RISE, x_out)
            self._strap(s, [p.strip_x(i) for i in p.drains], self.y_p - STRAP_RISE, x_out)
            self._riser(s, x_out)
            outputs[tag] = x_out

        # gates: connector, stub and input via on an M2 track
        inputs = {
            "nand_d": (track_d, 0.0),
            "nand_lo": (track_lo, 0.0),
            "drv1": (track_d, outputs["nand"]),
            "drv2": (track_d, outputs["drv1"]),
            "out": (track_d, outputs["drv2"]),
        }
        ports = {}
        for tag, (track, source_x) in inputs.items():
            n, p = fets[tag]
            gate = n.gate_x(0)
            s.paint("metal1", Rect(gate - 0.13, n.gate_bar.y0, gate + 0.13, p.gate_bar.y1))
            via_x = n.strip_x(0) - VIA_LEFT
            s.paint("metal1", Rect(via_x - STRAP_END, track - STRAP / 2, gate + 0.13, track + STRAP / 2))
            s.via(1, via_x, track)
            s.paint("metal2", Rect(min(source_x, via_x - STRAP_END), track - STRAP / 2,
                                   via_x + STRAP_END, track + STRAP / 2))
            if source_x == 0.0:
                ports["d" if tag == "nand_d" else "lo"] = Rect(0, track - STRAP / 2, 0.4, track + STRAP / 2)

        # bottom plate: stack from the output riser to the cap's Metal5
        side = self.cap_side + 1.2
        cap_x = self.width - side
        s.gencell("cap_cmim", "C_unit", cap_x, 0.0, w=f"{self.cap_side:.3f}", l=f"{self.cap_side:.3f}")
        s.stack(2, 5, outputs["out"], track_lo)

        # ports
        centre_x, centre_y = cap_x + side / 2, side / 2
        order = ["lo", "d", "out", "vdd_pa", "vdd_drv", "vss"]
        port_rects = {
            "lo": ("metal2", ports["lo"]),
            "d": ("metal2", ports["d"]),
            "out": ("metal6", centred(centre_x, centre_y, 2.0)),
            "vdd_pa": ("metal1", Rect(rails["vdd_pa"][0], rail_top, rails["vdd_pa"][1], rail_top + RAIL)),
            "vdd_drv": ("metal1", Rect(rails["vdd_drv"][0], rail_top, rails["vdd_drv"][1], rail_top + RAIL)),
            "vss": ("metal1", Rect(0, 0, self.width, RAIL)),
        }
        for index, net in enumerate(order, start=1):
            layer, rect = port_rects[net]
            s.port(net, layer, rect, index)
        return s

    def _strap(self, s, xs, y, x_out):
        """M2 strap at height y joining the strips at xs and the riser at x_out."""
        for x in xs:
            s.via(1, x, y)
        x0, x1 = min(xs + [x_out]), max(xs + [x_out])
        s.paint("metal2", Rect(x0 - STRAP_END, y - STRAP / 2, x1 + STRAP_END, y + STRAP / 2))

    def _riser(self, s, x):
        s.paint("metal2", Rect(x - STRAP / 2, self.y_n + STRAP_RISE, x + STRAP / 2, self.y_p - STRAP_RISE))
