# ------------------------------------------------------------------
# decap.py                  rail decoupling of the core
# ------------------------------------------------------------------
from dataclasses import dataclass

from sailet import kit
from sailet.cell import Schematic
from sailet.scpa.blocks import check_length

# lv NMOS gate capacitance at VGS = 1.2 V, tt, from the kit model
GATE_FF_PER_UM2 = 12.7

# Decoupling fingers stay short because the kit's MOS model is quasi-static
# and shows no channel resistance; a long finger would simulate better
# than it works.
DECAP_L_MAX = 1.0

# Wider fingers cut the extracted device count, but past about 40 um the
# gate resistance, even contacted at both ends, is no longer small.
DECAP_W_MAX = 40.0

# The damping branch's own resistor sets its loss, so its fingers may be
# 2 um long: their channel resistance, which the model does not show, is
# about a twentieth of that resistor.
DAMPER_L_MAX = 2.0

# rsil: 7 ohm a square and about 9 ohm um at its two ends, from the kit's
# model at tt
RSIL_SQUARE_OHM = 7.0
RSIL_END_OHM_UM = 8.97
RSIL_SIDE_MIN   = 0.5



# --------------------------- decoupling ---------------------------
@dataclass
class Decoupling(Schematic):
    """lv NMOS gate capacitance between one rail and vss, and a damped branch beside it.

    The bond wires of the supply feed ring with the decoupling for tens of
    periods after every code step. The branch of gate capacitance behind an
    rsil resistor damps that ring.
    """

    name: str = "scpa_decap"
    fingers: int = 394
    finger_w: float = 30.0
    finger_l: float = 1.0
    damper_fingers: int = 197
    damper_finger_l: float = 2.0
    resistor_w: float = 10.0
    resistor_l: float = 1.86

    template = "scpa_decap.spice.j2"

    @property
    def cap_pf(self):
        return self.fingers * self.finger_w * self.finger_l * GATE_FF_PER_UM2 / 1000

    @property
    def damper_pf(self):
        return self.damper_fingers * self.finger_w * self.damper_finger_l * GATE_FF_PER_UM2 / 1000

    @property
    def damper_ohm(self):
        return (RSIL_SQUARE_OHM * self.resistor_l + RSIL_END_OHM_UM) / self.resistor_w

    def check(self):
        check_length(self, self.finger_l, DECAP_L_MAX)
        check_length(self, self.damper_finger_l, DAMPER_L_MAX)
        if not kit.MOS_W_MIN <= self.finger_w <= DECAP_W_MAX:
            raise kit.KitError(f"{self.name}: finger W = {self.finger_w} um is outside "
                               f"{kit.MOS_W_MIN} to {DECAP_W_MAX} um")
        kit.check_grid(f"{self.name} finger W", self.finger_w)
        for what in ("fingers", "damper_fingers"):
            count = getattr(self, what)
            if isinstance(count, bool) or int(count) != count or count < 1:
                raise kit.KitError(f"{self.name}: {count!r} {what} is not a whole number of 1 or more")
        for what in ("resistor_w", "resistor_l"):
            side = getattr(self, what)
            if not side >= RSIL_SIDE_MIN:
                raise kit.KitError(f"{self.name}: rsil {what} = {side} um is under {RSIL_SIDE_MIN} um")
            kit.check_grid(f"{self.name} rsil {what}", side)
