# ------------------------------------------------------------------
# blocks.py                 registers and LO tree of the core
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, fields

from sailet import kit, spice
from sailet.cell import Cell, Schematic
from sailet.rows import stack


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
    flop_wp: float = 1.5
    out_wn: float = 1.0
    out_wp: float = 2.25
    latch_wn: float = 8.0
    latch_wp: float = 18.0
    keep_wn: float = 0.3
    keep_wp: float = 0.3
    local_wn: float = 1.0
    local_wp: float = 2.25
    enable_wn: float = 6.0
    enable_wp: float = 13.5
    nand_wn: float = 2.0
    nand_wp: float = 2.25
    gate_wn: float = 20.0
    gate_wp: float = 15.75
    root_wn: float = 10.0
    root_wp: float = 22.5
    leaf_wn: float = 5.0
    leaf_wp: float = 11.0
    # request and sign buffers, two inverters each
    buffer_chain: tuple = ((2.0, 4.5), (6.0, 13.5))
    # (Wn, Wp) of the inverter chains from lo_p to the boundary bank and
    # from the tree tap to the selected-clock bank, each at a fanout near 2
    boundary_chain: tuple = ((4.0, 9.0), (8.0, 18.0), (16.0, 36.0), (30.0, 67.5))
    bank_chain: tuple = ((4.0, 9.0), (8.0, 18.0), (16.0, 36.0), (30.0, 67.5))
    length: float = kit.MOS_L_MIN

    template = "scpa_registers.spice.j2"
    bank_rows = 4

    def check(self):
        if self.bits != 31:
            raise kit.KitError(f"{self.name}: the core has 31 thermometer bits, not {self.bits}")
        check_length(self, self.length)
        check_widths(self, width_fields(self))
        for chain in ("boundary_chain", "bank_chain", "buffer_chain"):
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
            clusters = [inverter("cn", prefix), inverter("cp", prefix)]
            for stage in ("m", "s"):
                clusters += [
                    (take([f"{prefix}XMN_{stage}_in"]), take([f"{prefix}XMP_{stage}_in"])),
                    inverter(f"{stage}_fwd", prefix), inverter(f"{stage}_keep", prefix),
                    (take([f"{prefix}XMN_{stage}_fb"]), take([f"{prefix}XMP_{stage}_fb"])),
                ]
            return clusters + [inverter("out", prefix)]

        boundary = [inverter(f"ckp{index}") for index in range(1, len(self.boundary_chain) + 1)]
        bank = [inverter(f"ck2{index}") for index in range(1, len(self.bank_chain) + 1)]
        selection = boundary + [inverter("ckn1")] + static("Xsign/") + [
            inverter("sign_b1"), inverter("sign_b2"), *latch("Xsign_l"),
            nand("want_a"), nand("want_b"), flop("Xreq_a"), flop("Xreq_b"),
            inverter("req_a1"), inverter("req_a2"), inverter("req_b1"), inverter("req_b2"),
        ]
        clocks = [*latch("Xena"), *latch("Xenb"),
                  (take(["XMN_ga_en", "XMN_ga_lo"]), take(["XMP_ga_lo", "XMP_ga_en"])),
                  (take(["XMN_gb_en", "XMN_gb_lo"]), take(["XMP_gb_lo", "XMP_gb_en"])),
                  (take(["XMN_root_b1", "XMN_root_a1", "XMN_root_a2", "XMN_root_b2"]),
                   take(["XMP_root_a", "XMP_root_b"])),
                  inverter("leaf")] + bank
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
class LoTree(Schematic):
    """Inverter tree from the selected clock to one leaf a grid slot."""

    name: str = "scpa_lo_tree"
    columns: int = 4
    rows: int = 8
    # (fanout, Wn, Wp) of each level from the root; leaves per driver last
    levels: tuple = ((1, 16.0, 36.0), (4, 32.0, 72.0), (2, 12.0, 27.0), (4, 12.0, 27.0))
    tap_level: int = 1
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
