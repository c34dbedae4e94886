# ------------------------------------------------------------------
# kit.py                    IHP SG13G2 facts used by the generators
# ------------------------------------------------------------------
import os
from decimal import Decimal
from pathlib import Path

NAME = "ihp-sg13g2"

GRID_NM = 5

# ---------------------------- devices -----------------------------
MOS_L_MIN      = 0.13
MOS_L_MAX      = 10.0
MOS_W_MIN      = 0.15
MOS_FINGER_MAX = 50
CMIM_SIDE_MIN  = 2.0
CMIM_SIDE_MAX  = 30.0
CMIM_AREA_FF   = 1.5
CMIM_PERIM_FF  = 0.04    # the kit's ngspice model; Magic's generator assumes 0.19


class KitError(ValueError):
    """A size or a kit that the generators refuse."""


def check_kit(name):
    if name != NAME:
        raise KitError(f"kit {name!r} is not supported; Sailet draws for {NAME} only")


def on_grid(value):
    """True when a length in um lies on the manufacturing grid."""
    nm = Decimal(str(value)) * 1000
    return nm == nm.to_integral_value() and int(nm) % GRID_NM == 0


def check_grid(what, value):
    if not on_grid(value):
        raise KitError(f"{what} = {value} um is off the {GRID_NM} nm grid")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / NAME
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{NAME}.magicrc"


def cmim_value_ff(width, length):
    return CMIM_AREA_FF * width * length + CMIM_PERIM_FF * 2 * (width + length)
