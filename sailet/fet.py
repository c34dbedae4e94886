# ------------------------------------------------------------------
# fet.py                    placed lv MOS from the kit generator
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.magic import Rect

# ----------------------- generator geometry -----------------------
# Offsets of the sg13g2 MOS generator with gate contacts on one side and
# conn_gates set, measured from its GDS (tests/test_generators.py). The
# finger pitch is L plus one contacted strip.
STRIP_PITCH   = 0.38
STRIP_WIDTH   = 0.26
STRIP_INSET   = 0.07
FIRST_STRIP   = 0.15
DIFF_END      = 0.30
WELL_MARGIN   = 0.31
CONTACT_SIDE  = 0.37
POLY_END      = 0.18
BAR_NEAR      = 0.14
BAR_FAR       = 0.30


@dataclass
class Fet:
    """One generated lv MOS, placed by the lower-left corner of its diffusion."""

    name: str
    kind: str          # "nmos" or "pmos"
    width: float       # total W in um
    fingers: int
    x: float
    y: float
    gate_top: bool     # gate contacts above the diffusion
    length: float = kit.MOS_L_MIN
    both_ends: bool = False

    def __post_init__(self):
        if self.kind not in ("nmos", "pmos"):
            raise kit.KitError(f"{self.name}: unknown MOS kind {self.kind!r}")
        if not kit.MOS_L_MIN <= self.length <= kit.MOS_L_MAX:
            raise kit.KitError(f"{self.name}: L = {self.length:g} um is outside "
                               f"{kit.MOS_L_MIN} to {kit.MOS_L_MAX} um")
        kit.check_grid(f"{self.name} L", self.length)
        if not 1 <= self.fingers <= kit.MOS_FINGER_MAX:
            raise kit.KitError(f"{self.name}: {self.fingers} fingers is out of range")
        kit.check_grid(f"{self.name} W", self.width)
        if self.finger_width < kit.MOS_W_MIN:
            raise kit.KitError(f"{self.name}: finger width {self.finger_width:g} um is under {kit.MOS_W_MIN} um")
        kit.check_grid(f"{self.name} finger width", round(self.finger_width, 6))

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def pitch(self):
        return round(self.length + STRIP_PITCH, 6)

    @property
    def device(self):
        return f"sg13_lv_{self.kind}"

    @property
    def diffusion(self):
        return Rect(self.x, self.y, self.x + self.fingers * self.pitch + DIFF_END, self.y + self.finger_width)

    def strip_x(self, index):
        return self.x + FIRST_STRIP + index * self.pitch

    def strip(self, index):
        x = self.strip_x(index)
        diff = self.diffusion
        return Rect(x - STRIP_WIDTH / 2, diff.y0 + STRIP_INSET, x + STRIP_WIDTH / 2, diff.y1 - STRIP_INSET)

    def gate_x(self, finger):
        return self.strip_x(finger) + self.pitch / 2

    def _bar(self, top):
        diff = self.diffusion
        x0, x1 = self.strip_x(0), self.strip_x(self.fingers)
        if top:
            return Rect(x0, diff.y1 + BAR_NEAR, x1, diff.y1 + BAR_FAR)
        return Rect(x0, diff.y0 - BAR_FAR, x1, diff.y0 - BAR_NEAR)

    @property
    def gate_bar(self):
        return self._bar(self.gate_top)

    @property
    def far_bar(self):
        """Gate contacts at the other end of the fingers, drawn only with both_ends."""
        if not self.both_ends:
            raise kit.KitError(f"{self.name}: gates are contacted at one end only")
        return self._bar(not self.gate_top)

    def origin(self):
        """Lower-left corner of the generated cell's bounding box."""
        margin = WELL_MARGIN if self.kind == "pmos" else 0.0
        if not self.gate_top or self.both_ends:
            below = CONTACT_SIDE
        else:
            below = WELL_MARGIN if self.kind == "pmos" else POLY_END
        return self.x - margin, self.y - below

    def place(self, script):
        x, y = self.origin()
        script.gencell(
            self.device, self.name, x, y,
            w=f"{self.finger_width:.3f}", l=f"{self.length:.3f}", nf=self.fingers,
            topc=int(self.gate_top or self.both_ends), botc=int(not self.gate_top or self.both_ends),
            conn_gates=1, viasrc=0, viadrn=0, viagate=0,
        )
