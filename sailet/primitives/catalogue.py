# ------------------------------------------------------------------
# catalogue.py              the two sizes of every primitive
# ------------------------------------------------------------------
from sailet.primitives.cmim import CmimArray
from sailet.primitives.mos import MosMirror, MosPair
from sailet.primitives.npn import BuriedRingCell, NpnPair
from sailet.primitives.ring import SubstrateRing
from sailet.primitives.rppd import RppdString

# The large NMOS mirror is the tail bank of the bias block: one input unit
# and four outputs of six units, 1 mA each. Each output holds three mirrored
# position pairs about the input, chosen so that the four outputs see nearly
# the same mean rail drop.
TAIL_BANK = "dCDBEBEEDDCCBABCCDDEEBEBDCd"

PRIMITIVES = [
    MosMirror(name="nmos_mirror_small", kind="nmos", finger_width=2.0, length=1.0,
              pattern="dABBAd"),
    MosMirror(name="nmos_mirror_large", kind="nmos", finger_width=8.0, length=0.5,
              pattern=TAIL_BANK, strap=0.8, rail_height=3.0),
    MosMirror(name="pmos_mirror_small", kind="pmos", finger_width=2.0, length=1.0,
              pattern="dABBAd"),
    MosMirror(name="pmos_mirror_large", kind="pmos", finger_width=4.0, length=1.0,
              pattern="dABCCBAd"),
    MosPair(name="nmos_pair_small", kind="nmos", finger_width=2.0, length=0.5,
            pattern="dABBAd"),
    MosPair(name="nmos_pair_large", kind="nmos", finger_width=5.0, length=0.5,
            pattern="dABBAABBAd"),
    MosPair(name="pmos_pair_small", kind="pmos", finger_width=2.0, length=0.5,
            pattern="dABBAd"),
    MosPair(name="pmos_pair_large", kind="pmos", finger_width=5.0, length=0.5,
            pattern="dABBAABBAd"),
    SubstrateRing(name="substrate_ring_small", inner_width=10.0, inner_height=10.0),
    SubstrateRing(name="substrate_ring_large", inner_width=60.0, inner_height=20.0),
    NpnPair(name="npn_pair_small", nx=1),
    NpnPair(name="npn_pair_large", nx=4),
    BuriedRingCell(name="buried_ring_small", inner_width=10.0, inner_height=10.0),
    BuriedRingCell(name="buried_ring_large", inner_width=30.0, inner_height=16.0),
    RppdString(name="rppd_string_small", segments=4, width=1.0, length=4.0),
    RppdString(name="rppd_string_large", segments=8, width=2.0, length=8.0),
    CmimArray(name="cmim_array_small", side=4.0, rows="ABBA", columns=2),
    CmimArray(name="cmim_array_large", side=6.0, rows="ABBA", columns=4),
]
