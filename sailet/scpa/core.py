# ------------------------------------------------------------------
# core.py                   the 31-unit SCPA core
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from sailet import kit
from sailet.cell import Schematic
from sailet.scpa.blocks import LoTree, Registers
from sailet.scpa.decap import Decoupling
from sailet.scpa.unit import ScpaUnit

UNITS = 31


def centred_order(columns, rows, free):
    """Slots of units 1 to 31 that keep the centroid of units 1 to n nearest the grid centre.

    Ties go to the slot nearest the centre, then to the lower slot number.
    """
    centre = ((columns - 1) / 2, (rows - 1) / 2)

    def place(slot):
        row, column = divmod(slot, columns)
        return column, row

    def off_centre(slots):
        x = sum(place(slot)[0] for slot in slots) / len(slots)
        y = sum(place(slot)[1] for slot in slots) / len(slots)
        return math.hypot(x - centre[0], y - centre[1])

    order = []
    left = [slot for slot in range(columns * rows) if slot != free]
    while left:
        best = min(left, key=lambda slot: (round(off_centre(order + [slot]), 9),
                                           round(off_centre([slot]), 9), slot))
        order.append(best)
        left.remove(best)
    return order


def centroid_error(order, columns, rows):
    """Largest distance in slots from the grid centre to the centroid of units 1 to n."""
    worst = 0.0
    for count in range(1, len(order) + 1):
        x = sum(slot % columns for slot in order[:count]) / count
        y = sum(slot // columns for slot in order[:count]) / count
        worst = max(worst, math.hypot(x - (columns - 1) / 2, y - (rows - 1) / 2))
    return worst


@dataclass
class ScpaCore(Schematic):
    """31 units on a grid with the registers, clock selection, LO tree and rail decoupling."""

    name: str = "scpa_core"
    columns: int = 4
    rows: int = 8
    free: int = 13
    order: list = None
    unit: ScpaUnit = field(default_factory=ScpaUnit)
    registers: Registers = field(default_factory=Registers)
    tree: LoTree = field(default_factory=LoTree)
    decap: Decoupling = field(default_factory=Decoupling)

    template = "scpa_core.spice.j2"

    def __post_init__(self):
        if self.order is None and self._grid_ok():
            self.order = centred_order(self.columns, self.rows, self.free)

    def _grid_ok(self):
        return (isinstance(self.columns, int) and isinstance(self.rows, int)
                and self.columns * self.rows == UNITS + 1 and isinstance(self.free, int)
                and 0 <= self.free < self.columns * self.rows)

    def check(self):
        if not self._grid_ok():
            raise kit.KitError(f"{self.name}: a {self.columns} by {self.rows} grid with free slot "
                               f"{self.free} does not hold {UNITS} units and one free slot")
        if self.tree.columns != self.columns or self.tree.rows != self.rows:
            raise kit.KitError(f"{self.name}: the LO tree is drawn for a {self.tree.columns} by "
                               f"{self.tree.rows} grid, the core for {self.columns} by {self.rows}")
        if self.tree.free != self.free:
            raise kit.KitError(f"{self.name}: the LO tree loads free slot {self.tree.free}, "
                               f"the core leaves slot {self.free} free")
        order = list(self.order or [])
        if len(order) != UNITS:
            raise kit.KitError(f"{self.name}: the switching order names {len(order)} slots, not {UNITS}")
        slots = set(range(self.columns * self.rows)) - {self.free}
        strays = [slot for slot in order if slot not in slots]
        if strays:
            raise kit.KitError(f"{self.name}: the switching order names slot {strays[0]}, "
                               f"which is off the grid or the free slot")
        if len(set(order)) != UNITS:
            twice = next(slot for slot in order if order.count(slot) > 1)
            raise kit.KitError(f"{self.name}: the switching order names slot {twice} twice")
        for block in (self.unit, self.registers, self.tree, self.decap):
            block.check()

    def placements(self):
        """(unit number, slot, LO net) of every unit in switching order."""
        return [(number, slot, self.tree.quad_of(slot)) for number, slot in enumerate(self.order, 1)]

    def netlist(self):
        """The core with its own blocks; scpa_unit comes from the unit cell."""
        core = super().netlist()
        blocks = [block.netlist() for block in (self.registers, self.tree, self.decap)]
        return "\n".join(blocks + [core])
