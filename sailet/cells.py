# ------------------------------------------------------------------
# cells.py                  every cell that make builds
# ------------------------------------------------------------------
from sailet.primitives.catalogue import PRIMITIVES
from sailet.scpa.blocks import LoTree, Registers
from sailet.scpa.core import ScpaCore
from sailet.scpa.decap import Decoupling
from sailet.scpa.unit import ScpaUnit

CELLS = {cell.name: cell for cell in [
    ScpaUnit(),
    Registers(),
    LoTree(),
    Decoupling(),
    *PRIMITIVES,
]}

# netlist only, until their layouts are drawn
SCHEMATICS = {cell.name: cell for cell in [
    ScpaCore(),
]}
