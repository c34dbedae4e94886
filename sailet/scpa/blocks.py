# ------------------------------------------------------------------
# blocks.py                 registers and LO tree of the core
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, field, fields

from sailet import kit, spice
from sailet.cell import Cell, Schematic
from sailet.magic import Rect, Script
from sailet.rows import TRACK_PITCH, Row, stack
from sailet.scpa.unit import ScpaUnit

# --------------------------- LO tree layout -----------------------
SPINE_OFFSET = 1.30    # level-1 spine columns beside a channel's centre
D_ZONE       = 5.60    # each side of a channel, kept for its units' d inputs
SUPPLY_SIDE  = 1.20    # Metal2 supply column beside a channel's drivers
SUPPLY_WIRE  = 0.80
BUS          = 1.00    # Metal1 supply buses under the grid
BUS_GAP      = 0.70
WIRE         = 0.30    # Metal4 tree wires

# The rows contact each gate at one end, so no finger is wider than this.
FINGER_MAX   = 8.0


def check_widths(block, names):
    """Every named width on the grid and at least the kit's least W."""
    for name in names:
        width = getattr(block, name)
        if not width >= kit.MOS_W_MIN:
            raise kit.KitError(f"{block.name}: {name} = {width} um is under {kit.MOS_W_MIN} um")
        kit.check_grid(f"{block.name} {name}", width)


def check_length(block, length, high=kit.MOS_L_MAX):
    if not kit.MOS_L_MIN <= length <= high:
        raise kit.KitError(f"{block.name}: L = {length} um is outside {kit.MOS_L_MIN} to {high} um")
    kit.check_grid(f"{block.name} L", length)


def width_fields(block):
    return [field.name for field in fields(block) if field.name.endswith(("_wn", "_wp"))]


# ------------------------ boundary registers ----------------------
@dataclass
class Registers(Cell):
    """d and sign registered on lo_p rising, the clock selection and the selected-clock bank."""

    name: str = "scpa_registers"
    bits: int = 31
    flop_wn: float = 1.0
    # The input stage's two series PMOS charge x in the low phase; at 1.5 um
    # they did not within the 120 to 160 ps that the selected-clock bank gets
    # at ss_hot, and its output then rose 200 ps after its clock.
    flop_wp: float = 3.0
    precharge_wp: float = 1.5
    eval_wn: float = 2.0
    out_wn: float = 1.0
    out_wp: float = 2.25
    req_wn: float = 3.0
    req_wp: float = 6.75
    latch_wn: float = 6.0
    latch_wp: float = 13.5
    keep_wn: float = 0.3
    keep_wp: float = 0.3
    static_wn: float = 3.0
    static_wp: float = 6.0
    sign_wn: float = 2.0
    sign_wp: float = 4.5
    sign_latch_wn: float = 2.0
    sign_latch_wp: float = 4.5
    enable_wn: float = 3.0
    enable_wp: float = 6.75
    nand_wn: float = 2.0
    nand_wp: float = 2.25
    gate_wn: float = 12.0
    gate_wp: float = 9.5
    root_wn: float = 10.0
    root_wp: float = 22.5
    # (Wn, Wp) of the inverter chains from lo_p to the boundary bank and
    # from the tree tap to the selected-clock bank, each at a fanout near 2
    boundary_chain: tuple = ((6.0, 13.5), (12.0, 27.0), (24.0, 54.0), (64.0, 144.0))
    bank_chain: tuple = ((16.0, 36.0), (24.0, 54.0), (40.0, 90.0), (64.0, 144.0))
    length: float = kit.MOS_L_MIN
    # Every finger extracts as its own MOS and costs simulation time, so
    # wide devices take fingers of up to this width.
    finger_max: float = 8.0

    template = "scpa_registers.spice.j2"
    bank_rows = 4

    def check(self):
        if self.bits != 31:
            raise kit.KitError(f"{self.name}: the core has 31 thermometer bits, not {self.bits}")
        check_length(self, self.length)
        check_widths(self, width_fields(self))
        if not 1.0 <= self.finger_max <= FINGER_MAX:
            raise kit.KitError(f"{self.name}: finger_max = {self.finger_max} um is outside 1 to {FINGER_MAX} um")
        for chain in ("boundary_chain", "bank_chain"):
            stages = getattr(self, chain)
            if not stages or len(stages) % 2:
                raise kit.KitError(f"{self.name}: {chain} needs an even number of inverters, not {len(stages)}")
            for index, widths in enumerate(stages):
                for what, width in zip(("Wn", "Wp"), widths):
                    if not width >= kit.MOS_W_MIN:
                        raise kit.KitError(f"{self.name}: {chain} stage {index} {what} = {width} um "
                                           f"is under {kit.MOS_W_MIN} um")
                    kit.check_grid(f"{self.name} {chain} stage {index} {what}", width)


    # --------------------------- layout ---------------------------
    def devices(self):
        return {mos.name: mos for mos in spice.flatten(self.netlist(), self.name)}

    def rows(self):
        """Clusters of every row, bottom up: the selection rows, then the banks."""
        devices = self.devices()
        used = set()

        def take(names):
            picked = [devices[name] for name in names]
            used.update(names)
            return picked

        def inverter(tag, prefix=""):
            return take([f"{prefix}XMN_{tag}"]), take([f"{prefix}XMP_{tag}"])

        def nand(tag):
            return take([f"XMN_{tag}_b", f"XMN_{tag}_a"]), take([f"XMP_{tag}_a", f"XMP_{tag}_b"])

        def flop(prefix):
            return (take([f"{prefix}/XMN_{tag}" for tag in ("d", "e2", "e1", "q2", "q1")]),
                    take([f"{prefix}/XMP_{tag}" for tag in ("d1", "d2", "e", "q")]))

        def latch(prefix):
            return [
                (take([f"{prefix}/XMN_in1", f"{prefix}/XMN_in2"]), take([f"{prefix}/XMP_in1", f"{prefix}/XMP_in2"])),
                inverter("out", prefix + "/"),
                (take([f"{prefix}/XMN_k1", f"{prefix}/XMN_k2"]), take([f"{prefix}/XMP_k1", f"{prefix}/XMP_k2"])),
            ]

        def static(prefix):
            clusters = []
            for stage in ("m", "s"):
                clusters += [
                    (take([f"{prefix}XMN_{stage}_in"]), take([f"{prefix}XMP_{stage}_in"])),
                    inverter(f"{stage}_fwd", prefix), inverter(f"{stage}_keep", prefix),
                    (take([f"{prefix}XMN_{stage}_fb"]), take([f"{prefix}XMP_{stage}_fb"])),
                ]
            return clusters + [inverter("out", prefix)]

        boundary = [inverter(f"ckp{index}") for index in range(1, len(self.boundary_chain) + 1)]
        bank = [inverter(f"ck2{index}") for index in range(1, len(self.bank_chain) + 1)]
        selection = boundary + [inverter("ckn1")] + static("Xsign/")
        # The request and enable loop of each side sits together, in the
        # order the loop runs, so that its nets stay short: each enable
        # latch must pass its request inside one low phase at ss_hot.
        clocks = [nand("want_a"), flop("Xreq_a"), *latch("Xena"),
                  (take(["XMN_ga_en", "XMN_ga_lo"]), take(["XMP_ga_lo", "XMP_ga_en"])),
                  *latch("Xsign_l"), nand("want_b"), flop("Xreq_b"), *latch("Xenb"),
                  (take(["XMN_gb_en", "XMN_gb_lo"]), take(["XMP_gb_lo", "XMP_gb_en"])),
                  (take(["XMN_root_b1", "XMN_root_a1", "XMN_root_a2", "XMN_root_b2"]),
                   take(["XMP_root_a", "XMP_root_b"]))] + bank
        per_row = -(-self.bits // self.bank_rows)
        banks = [[cluster for bit in range(start, min(start + per_row, self.bits))
                  for cluster in (flop(f"Xd{bit}"), flop(f"Xq{bit}"))]
                 for start in range(0, self.bits, per_row)]
        left = sorted(set(devices) - used)
        if left:
            raise kit.KitError(f"{self.name}: devices {left[:4]} have no place in the layout")
        return [selection, clocks] + banks

    def draw(self):
        script, _, _ = stack(self.name, self.rows(), spice.ports(self.netlist(), self.name))
        return script


# ----------------------------- LO tree ----------------------------
@dataclass
class LoTree(Cell):
    """Inverter tree from the selected clock to one leaf a grid slot."""

    name: str = "scpa_lo_tree"
    columns: int = 4
    rows: int = 8
    # (fanout, Wn, Wp) of each level from the root; leaves per driver last
    levels: tuple = ((1, 16.0, 36.0), (8, 32.0, 72.0), (1, 6.0, 13.5), (4, 12.0, 27.0))
    tap_level: int = 1
    free: int = 13
    leaf_wn: float = 5.0
    leaf_wp: float = 11.0
    unit: ScpaUnit = field(default_factory=ScpaUnit)
    length: float = kit.MOS_L_MIN

    template = "scpa_lo_tree.spice.j2"

    @property
    def slots(self):
        return self.columns * self.rows

    def check(self):
        check_length(self, self.length)
        if len(self.levels) % 2:
            raise kit.KitError(f"{self.name}: {len(self.levels)} inverting levels leave the leaves "
                               "in antiphase with the root")
        for level, (fanout, wn, wp) in enumerate(self.levels):
            if int(fanout) != fanout or fanout < 1:
                raise kit.KitError(f"{self.name}: level {level} fanout {fanout} is not a whole number of 1 or more")
            for what, width in (("Wn", wn), ("Wp", wp)):
                if not width >= kit.MOS_W_MIN:
                    raise kit.KitError(f"{self.name}: level {level} {what} = {width} um is under {kit.MOS_W_MIN} um")
                kit.check_grid(f"{self.name} level {level} {what}", width)
        if math.prod(fanout for fanout, _, _ in self.levels) != self.slots:
            raise kit.KitError(f"{self.name}: the levels give "
                               f"{math.prod(f for f, _, _ in self.levels)} leaves for {self.slots} slots")
        if not 0 <= self.tap_level < len(self.levels) - 1 or math.prod(
                fanout for fanout, _, _ in self.levels[:self.tap_level]) != 1:
            raise kit.KitError(f"{self.name}: the register clock tap must be a level above the "
                               f"last with one driver, not level {self.tap_level}")
        if self.columns % 2 or self.rows % 2 or self.levels[-1][0] != 4:
            raise kit.KitError(f"{self.name}: the last level drives a 2 by 2 quad, so the grid "
                               "needs even columns and rows and a last fanout of 4")

    def quad_of(self, slot):
        """Last-level output that drives a slot: 2 by 2 quads, row by row."""
        row, column = divmod(slot, self.columns)
        return f"quad{(row // 2) * (self.columns // 2) + column // 2}"

    def drivers(self):
        """Every inverter as (input, output, Wn, Wp), and the last level's outputs."""
        inverters = []
        sources, parent_fanout = ["root"], 1
        last = len(self.levels) - 1
        for level, (fanout, wn, wp) in enumerate(self.levels):
            outputs = []
            for index in range(len(sources) * parent_fanout):
                net = f"quad{index}" if level == last else "tap" if level == self.tap_level else f"t{level}_{index}"
                inverters.append((sources[index // parent_fanout], net, wn, wp))
                outputs.append(net)
            sources, parent_fanout = outputs, fanout
        return inverters, sources

    # --------------------------- layout ---------------------------
    def channels(self):
        return self.columns // 2

    def check_layout(self):
        fanouts = [fanout for fanout, _, _ in self.levels]
        quads = self.slots // 4
        if fanouts != [1, quads, 1, 4]:
            raise kit.KitError(f"{self.name}: the drawn tree takes levels of fanout 1, {quads}, 1 and 4, "
                               f"not {fanouts}")
        if (self.columns, self.rows) != (4, 8):
            raise kit.KitError(f"{self.name}: the drawn spine serves a 4 by 8 grid, "
                               f"not {self.columns} by {self.rows}")

    def grid(self, channel_width):
        """Left edge of every column, and the centre of every channel."""
        width, _ = self.unit.outline()
        edges, centres, x = [], [], 0.0
        for column in range(self.columns):
            if column % 2:
                centres.append(x + channel_width / 2)
                x += channel_width
            edges.append(x)
            x += width
        return edges, centres, x

    def pin(self, slot, channel_width):
        """The lo input of a slot: mirrored even columns face the channel on their right."""
        width, height = self.unit.outline()
        row, column = divmod(slot, self.columns)
        edges, _, _ = self.grid(channel_width)
        x = edges[column] + (width if column % 2 == 0 else 0.0)
        y_pin = self.unit.pin_y("lo")
        y = row * height + y_pin if row % 2 == 0 else (row + 1) * height - y_pin
        return x, y

    def draw(self):
        self.check_layout()
        devices = {mos.name: mos for mos in spice.flatten(self.netlist(), self.name)}
        inverters, quads = self.drivers()
        width, height = self.unit.outline()
        reach = height - self.unit.pin_y("lo")

        def inverter(net):
            return [devices[f"XMN_{net}"]], [devices[f"XMP_{net}"]]

        free_quad = self.quad_of(self.free)
        source = {net: input_net for input_net, net, _, _ in inverters}
        clusters = {quad: [inverter(source[quad]), inverter(quad)] + ([inverter("leaf")] if quad == free_quad else [])
                    for quad in quads}
        zone = max(Row(group).x1 for group in clusters.values()) + 2 * SUPPLY_SIDE
        channel_width = round(zone + 2 * D_ZONE, 1)
        _, centres, grid_width = self.grid(channel_width)
        s = Script(self.name)
        columns = {"vss": [], "vdd_drv": []}
        label = {}

        # quad drivers, centred on their row pair in the channel
        drops = set()
        for index, quad in enumerate(quads):
            pair, channel = divmod(index, self.channels())
            x_mid, y_mid = centres[channel], (2 * pair + 1) * height
            x_spine = x_mid + SPINE_OFFSET
            row = self._block(clusters[quad], {"tap": [x_spine], quad: [x_mid]}, x_mid, y_mid,
                              x_mid - zone / 2, x_mid + zone / 2)
            row.draw(s)
            s.via(3, x_spine, row.track_y("tap"))
            s.via(3, x_mid, row.track_y(quad))
            drops.add(round(row.track_y("tap") - y_mid, 3))
            fork = Rect(x_mid - WIRE / 2, y_mid - reach - 0.15, x_mid + WIRE / 2, y_mid + reach + 0.15)
            s.paint("metal4", fork)
            label[quad] = ("metal4", fork)
            for y_stub in (y_mid - reach, y_mid + reach):
                s.via(3, x_mid, y_stub)
                s.paint("metal3", Rect(x_mid - channel_width / 2, y_stub - 0.13, x_mid + channel_width / 2, y_stub + 0.13))
            for rail, side, x in (("vss", "n", row.x0 + SUPPLY_WIRE / 2), ("vdd_drv", "p", row.x1 - SUPPLY_WIRE / 2)):
                rect = row.rail_rect(side)
                s.paint("via1", Rect(x - 0.3, rect.y0 + 0.1, x + 0.3, rect.y1 - 0.1))
                columns[rail].append((x, rect))

        # level-1 spine: every driver input sits the same wire length from the trunk
        if len(drops) != 1:
            raise kit.KitError(f"{self.name}: the quad drivers take the spine at {sorted(drops)} um "
                               "from their row pair, not at one height")
        drop = drops.pop()
        for x_mid in centres:
            x_trunk, x_spine = x_mid - SPINE_OFFSET, x_mid + SPINE_OFFSET
            self._wire(s, x_trunk, 2 * height + drop, x_trunk, 6 * height + drop)
            for pair_y in (2 * height + drop, 6 * height + drop):
                self._jog(s, x_trunk, x_spine, pair_y)
                self._wire(s, x_spine, pair_y - height, x_spine, pair_y + height)
        x_centre = grid_width / 2
        trunk_y = self.rows * height / 2 + drop
        left, right = centres[0] - SPINE_OFFSET, centres[-1] - SPINE_OFFSET
        s.paint("metal3", Rect(left - 0.2, trunk_y - 0.13, right + 0.2, trunk_y + 0.13))
        for x in (left, right, x_centre):
            s.via(3, x, trunk_y)

        # root and tap drivers under the grid
        buses = {"vss": -BUS_GAP - BUS, "vdd_drv": -2 * (BUS_GAP + BUS)}
        root_clusters = [inverter(source["tap"]), inverter("tap")]
        root_width = Row(root_clusters).x1 + 2 * SUPPLY_SIDE
        root = self._block(root_clusters, {"tap": [x_centre], "root": []}, x_centre, None,
                           x_centre - root_width / 2, x_centre + root_width / 2,
                           top=buses["vdd_drv"] - BUS_GAP)
        root.draw(s)
        s.via(3, x_centre, root.track_y("tap"))
        tap = Rect(x_centre - WIRE / 2, root.track_y("tap") - 0.15, x_centre + WIRE / 2, trunk_y + 0.15)
        s.paint("metal4", tap)
        label["tap"] = ("metal4", tap)
        label["root"] = ("metal3", root.track_rect("root"))
        for rail, side, x in (("vss", "n", root.x0 + SUPPLY_WIRE / 2), ("vdd_drv", "p", root.x1 - SUPPLY_WIRE / 2)):
            rect = root.rail_rect(side)
            s.paint("via1", Rect(x - 0.3, rect.y0 + 0.1, x + 0.3, rect.y1 - 0.1))
            columns[rail].append((x, rect))

        # supply columns to the buses
        for rail, y_bus in buses.items():
            bus = Rect(min(x for x, _ in columns[rail]) - SUPPLY_WIRE / 2, y_bus,
                       max(x for x, _ in columns[rail]) + SUPPLY_WIRE / 2, y_bus + BUS)
            s.paint("metal1", bus)
            label[rail] = ("metal1", bus)
            for x in sorted({round(x, 3) for x, _ in columns[rail]}):
                ys = [rect.y0 for x_rail, rect in columns[rail] if round(x_rail, 3) == x]
                ys += [rect.y1 for x_rail, rect in columns[rail] if round(x_rail, 3) == x]
                s.paint("metal2", Rect(x - SUPPLY_WIRE / 2, min(ys + [y_bus]), x + SUPPLY_WIRE / 2, max(ys + [y_bus + BUS])))
                s.paint("via1", Rect(x - 0.3, y_bus + 0.1, x + 0.3, y_bus + BUS - 0.1))

        ports = spice.ports(self.netlist(), self.name)
        for index, port in enumerate(ports, start=1):
            layer, rect = label[port]
            s.port(port, layer, rect, index)
        self.channel_width = channel_width
        return s

    def _block(self, clusters, keep, x_mid, y_mid, x0, x1, top=None):
        """One row of drivers, centred on x_mid and with its channel on y_mid, or its top at `top`."""
        width = Row(clusters).x1
        row = Row(clusters, keep=keep, x0=x_mid - width / 2)
        row.x0, row.x1 = x0, x1
        row.place(0.0)
        if top is not None:
            offset = top - row.top
        else:
            middle = row.first_track + (row.track_count - 1) * TRACK_PITCH / 2
            offset = y_mid - middle
        row.place(round(offset, 3))
        return row

    @staticmethod
    def _wire(s, x0, y0, x1, y1):
        s.paint("metal4", Rect(min(x0, x1) - WIRE / 2, min(y0, y1) - 0.15, max(x0, x1) + WIRE / 2, max(y0, y1) + 0.15))

    @staticmethod
    def _jog(s, x0, x1, y):
        s.paint("metal3", Rect(min(x0, x1) - 0.2, y - 0.13, max(x0, x1) + 0.2, y + 0.13))
        s.via(3, x0, y)
        s.via(3, x1, y)
