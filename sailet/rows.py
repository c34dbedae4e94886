# ------------------------------------------------------------------
# rows.py                   MOS rows with a routed gate channel
# ------------------------------------------------------------------
import math
from bisect import bisect_left
from dataclasses import dataclass, field

from sailet import kit
from sailet.fet import BAR_FAR, DIFF_END, WELL_MARGIN, Fet
from sailet.magic import Rect, Script, centred

# ---------------------------- geometry ----------------------------
GAP          = 0.74    # diffusion to diffusion; each gap holds one gate pin
SEP          = 0.52    # pins closer than this from opposite sides need an order
RAIL         = 0.60
ROW_GAP      = 0.50    # rail to diffusion
OUTSIDE_GAP  = 0.90    # rail to diffusion where a narrow finger's via lies outside it
TAP_INSET    = 0.10
CUT_INSET    = 0.17
WELL_OVER    = 0.30
STRAP        = 0.26
NARROW       = 0.90    # fingers under this width take their via outside the diffusion
OUTSIDE_VIA  = 0.30    # diffusion edge to that via's centre
LEVEL_RISE   = 0.43    # diffusion edge to the first strap level
LEVEL_PITCH  = 0.50
TRACK_MARGIN = 0.45    # bars to the first and last track
TRACK_PITCH  = 0.52
TRACK_MIN    = 0.60    # Metal3 minimum area
TRACK_END    = 0.20
TRACK_SPACE  = 0.30
PAD          = 0.50    # M2 under a gate pin's via2, for M2 minimum area
VIA_PAD      = 0.30    # metal around a via at a line end, for the endcap rules
JOG          = 0.13    # half width of a gate pin's Metal1
STRAP_OVER   = 0.15    # drain strap past its outer vias


@dataclass
class Placed:
    mos: object
    side: str          # "n" or "p"
    x: float
    nets: list         # strip nets, left to right
    fet: Fet = None
    own: dict = None   # external nets on its strips, with their indices

    @property
    def finger_width(self):
        return self.mos.width / self.mos.fingers

    @property
    def x1(self):
        return self.x + self.mos.fingers * (self.mos.length + 0.38) + DIFF_END

    def strip_x(self, index):
        return self.x + 0.15 + index * (self.mos.length + 0.38)

    @property
    def narrow(self):
        return self.finger_width < NARROW


@dataclass
class Pin:
    net: str
    x: float
    side: str
    kind: str          # "gate" or "riser"
    device: Placed = None
    strip: int = 0


def orient(mos, before, after):
    """Strip nets of one MOS, turned to share a net with its neighbours where it can."""
    options = []
    for first, second in ((mos.source, mos.drain), (mos.drain, mos.source)):
        nets = [first if index % 2 == 0 else second for index in range(mos.fingers + 1)]
        score = 2 * (before is not None and nets[0] == before)
        score += after is not None and nets[-1] in (after.source, after.drain)
        options.append((-score, len(options), nets))
    return min(options)[2]


STAGGERS = (0.0, 0.5, 1.0, 1.5)


def spans(pins, keep=None):
    reach = {}
    for pin in pins:
        reach.setdefault(pin.net, []).append(pin.x)
    for net, xs in (keep or {}).items():
        reach.setdefault(net, []).extend(xs)
    extent = {}
    for net, xs in reach.items():
        low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
        grow = max(0.0, TRACK_MIN - (high - low)) / 2
        extent[net] = (low - grow, high + grow)
    return extent


def order_nets(pins, keep=None):
    """Track of every net, packed from the bottom with each row's pins kept apart; None where they cannot be."""
    extent = spans(pins, keep)
    below = {net: set() for net in extent}
    upper = sorted((pin for pin in pins if pin.side == "p"), key=lambda pin: pin.x)
    xs = [pin.x for pin in upper]
    for pin in pins:
        if pin.side != "n":
            continue
        for other in upper[bisect_left(xs, pin.x - SEP + 1e-9):]:
            if other.x >= pin.x + SEP - 1e-9:
                break
            if other.net != pin.net:
                below[other.net].add(pin.net)
    tracks, level, left = {}, 0, set(extent)
    while left:
        ready = sorted((net for net in left if all(tracks.get(b, math.inf) < level for b in below[net])),
                       key=lambda net: (extent[net][0], net))
        end, chosen = -math.inf, []
        for net in ready:
            if extent[net][0] >= end + TRACK_SPACE:
                chosen.append(net)
                end = extent[net][1]
        if not chosen:
            return None
        for net in chosen:
            tracks[net] = level
            left.remove(net)
        level += 1
    return tracks


@dataclass
class Row:
    """Clusters of NMOS under PMOS, left to right, with a Metal3 channel between the two rows."""

    clusters: list                     # [(nmos list, pmos list), ...]
    rails: dict = field(default_factory=lambda: {"n": "vss", "p": "vdd_drv"})
    keep: dict = field(default_factory=dict)   # net -> extra x points it must reach on its track
    x0: float = 0.0

    def __post_init__(self):
        self.devices = {"n": [], "p": []}
        groups = []
        for nmos, pmos in self.clusters:
            group = {}
            for side, members in (("n", nmos), ("p", pmos)):
                group[side] = []
                for index, mos in enumerate(members):
                    if mos.kind != {"n": "nmos", "p": "pmos"}[side]:
                        raise kit.KitError(f"{mos.name} is a {mos.kind} in the {side} row")
                    before = self.devices[side][-1].nets[-1] if self.devices[side] else None
                    after = members[index + 1] if index + 1 < len(members) else None
                    placed = Placed(mos, side, 0.0, orient(mos, before, after))
                    self.devices[side].append(placed)
                    group[side].append(placed)
            groups.append(group)
        self._classify()

        # Where the gate pins of a cluster's two rows would block each other,
        # its PMOS row moves right until the channel can be ordered.
        self.pins, start = [], self.x0
        for group in groups:
            for stagger in STAGGERS:
                ends, pins = [], []
                for side in "np":
                    cursor = start + (stagger if side == "p" else 0.0)
                    for device in group[side]:
                        device.x = round(cursor + GAP, 3)
                        cursor = device.x1
                        pins += self._pins(device)
                    ends.append(cursor)
                if order_nets(self.pins + pins) is not None:
                    break
            else:
                names = [device.mos.name for side in "np" for device in group[side]][:3]
                raise kit.KitError(f"the channel cannot order the pins of {names}")
            self.pins += pins
            start = max(ends)
        self.x1 = start + GAP
        self._check_straps()
        self._route()

    # ------------------------- connections ------------------------
    def _classify(self):
        terminals = {}
        for side, placed_list in self.devices.items():
            for device in placed_list:
                for index, net in enumerate(device.nets):
                    terminals.setdefault(net, []).append(("strip", side, device, index))
                terminals.setdefault(device.mos.gate, []).append(("gate", side, device, 0))
        for side, rail in self.rails.items():
            for kind, where, device, _ in terminals.get(rail, []):
                if kind == "gate" or where != side:
                    raise kit.KitError(f"{device.mos.name}: rail {rail} on a {kind} in the {where} row")
        self.bridges, self.straps = [], []
        self.external = set()
        for net, ends in terminals.items():
            if net in self.rails.values():
                continue
            sides = {where for _, where, _, _ in ends}
            gates = any(kind == "gate" for kind, _, _, _ in ends)
            if gates or len(sides) > 1 or net in self.keep:
                self.external.add(net)
                continue
            strips = [(device, index) for _, _, device, index in ends]
            if len(strips) < 2:
                raise kit.KitError(f"net {net} has one terminal in its row")
            side = sides.pop()
            order = self.devices[side]
            if len(strips) == 2:
                (a, ia), (b, ib) = sorted(strips, key=lambda item: (order.index(item[0]), item[1]))
                if order.index(b) == order.index(a) + 1 and ia == len(a.nets) - 1 and ib == 0:
                    self.bridges.append((net, side, a, b))
                    continue
            for device, _ in strips:
                if device.finger_width < LEVEL_RISE * 2 + LEVEL_PITCH:
                    raise kit.KitError(f"{device.mos.name}: fingers of {device.finger_width:g} um are "
                                       f"too short for the strap of {net}")
            self.straps.append((net, side, 1, strips))

        for side, placed_list in self.devices.items():
            for device in placed_list:
                own = {}
                for index, net in enumerate(device.nets):
                    if net in self.external:
                        own.setdefault(net, []).append(index)
                device.own = own
                for net, indices in own.items():
                    if len(indices) < 2:
                        continue
                    if device.narrow:
                        raise kit.KitError(f"{device.mos.name}: narrow fingers with a strapped net {net}")
                    for other, others in own.items():
                        if other != net and any(indices[0] < i < indices[-1] for i in others):
                            raise kit.KitError(f"{device.mos.name}: strips of {other} lie inside "
                                               f"the strap of {net}")
                    self.straps.append((net, side, 0, [(device, i) for i in indices]))

    def _pins(self, device):
        pins = [Pin(device.mos.gate, device.x - GAP / 2, device.side, "gate", device)]
        for net, indices in device.own.items():
            middle = indices[len(indices) // 2]
            pins.append(Pin(net, device.strip_x(middle), device.side, "riser", device, middle))
        return pins

    def _check_straps(self):
        for net, side, level, strips in self.straps:
            if level != 1:
                continue
            low = min(device.strip_x(index) for device, index in strips)
            high = max(device.strip_x(index) for device, index in strips)
            for pin in self.pins:
                if (pin.kind == "riser" and pin.side == side and pin.device.narrow
                        and low - SEP < pin.x < high + SEP):
                    raise kit.KitError(f"{pin.device.mos.name}: its via to {pin.net} crosses the strap of {net}")

    # ---------------------------- channel -------------------------
    def _route(self):
        missing = [net for net in self.keep if net not in self.external]
        if missing:
            raise kit.KitError(f"kept nets {missing} have no terminal in the row")
        self.spans, self.tracks = spans(self.pins, self.keep), order_nets(self.pins, self.keep)
        if self.tracks is None:
            raise kit.KitError("the channel cannot order its nets: pins from both rows block each other")
        self.track_count = max(self.tracks.values(), default=-1) + 1

    # ---------------------------- heights -------------------------
    def place(self, y0):
        """Fix the row's heights from y0 and return its top."""
        self.y0 = y0
        narrow = {side: any(device.narrow for device in self.devices[side]) for side in "np"}
        widest = {side: max((device.finger_width for device in self.devices[side]), default=0.0)
                  for side in "np"}
        self.y_n = y0 + RAIL + (OUTSIDE_GAP if narrow["n"] else ROW_GAP)
        self.nmos_top = self.y_n + widest["n"] + BAR_FAR
        self.first_track = self.nmos_top + TRACK_MARGIN
        last = self.first_track + max(self.track_count - 1, 0) * TRACK_PITCH
        self.y_p = last + TRACK_MARGIN + BAR_FAR + widest["p"]
        self.rail_p = self.y_p + (OUTSIDE_GAP if narrow["p"] else ROW_GAP)
        self.top = self.rail_p + RAIL
        for device in self.devices["n"]:
            device.fet = Fet(device.mos.name, "nmos", device.mos.width, device.mos.fingers,
                             device.x, self.y_n, gate_top=True, length=device.mos.length)
        for device in self.devices["p"]:
            device.fet = Fet(device.mos.name, "pmos", device.mos.width, device.mos.fingers,
                             device.x, self.y_p - device.finger_width, gate_top=False, length=device.mos.length)
        return self.top

    def track_y(self, net):
        return self.first_track + self.tracks[net] * TRACK_PITCH

    def track_rect(self, net):
        y = self.track_y(net)
        low, high = self.spans[net]
        return Rect(low, y - STRAP / 2, high, y + STRAP / 2)

    def level_y(self, device, level):
        diff = device.fet.diffusion
        if device.side == "n":
            return diff.y1 - LEVEL_RISE - level * LEVEL_PITCH
        return diff.y0 + LEVEL_RISE + level * LEVEL_PITCH

    # ---------------------------- drawing -------------------------
    def draw(self, s):
        for side in "np":
            for device in self.devices[side]:
                device.fet.place(s)
        x0, x1 = self.x0, self.x1

        # rails, taps and well
        s.paint("metal1", Rect(x0, self.y0, x1, self.y0 + RAIL))
        s.paint("psd", Rect(x0 + TAP_INSET, self.y0 + TAP_INSET, x1 - TAP_INSET, self.y0 + RAIL - TAP_INSET))
        s.paint("psc", Rect(x0 + CUT_INSET, self.y0 + CUT_INSET, x1 - CUT_INSET, self.y0 + RAIL - CUT_INSET))
        s.paint("metal1", Rect(x0, self.rail_p, x1, self.top))
        tap = Rect(x0 + WELL_OVER, self.rail_p + TAP_INSET, x1 - WELL_OVER, self.top - TAP_INSET)
        s.paint("nsd", tap)
        s.paint("nsc", tap.grow(TAP_INSET - CUT_INSET))
        well_low = min(device.fet.diffusion.y0 for device in self.devices["p"]) - WELL_MARGIN \
            if self.devices["p"] else self.rail_p - WELL_MARGIN
        s.paint("nwell", Rect(x0, well_low, x1, self.top - TAP_INSET + WELL_OVER))

        # strips to rails
        for side in "np":
            rail = self.rails[side]
            for device in self.devices[side]:
                for index, net in enumerate(device.nets):
                    if net != rail:
                        continue
                    strip = device.fet.strip(index)
                    if side == "n":
                        s.paint("metal1", Rect(strip.x0, self.y0 + RAIL - 0.01, strip.x1, strip.y0 + 0.01))
                    else:
                        s.paint("metal1", Rect(strip.x0, strip.y1 - 0.01, strip.x1, self.rail_p + 0.01))

        # series nodes bridged across a gap
        for _, side, a, b in self.bridges:
            left, right = a.fet.strip(len(a.nets) - 1), b.fet.strip(0)
            s.paint("metal1", Rect(left.x0, max(left.y0, right.y0), right.x1, min(left.y1, right.y1)))

        # drain straps
        for _, side, level, strips in self.straps:
            if level == 0:
                y = self.level_y(strips[0][0], 0)
            else:
                y = self.y_n + LEVEL_RISE if side == "n" else self.y_p - LEVEL_RISE
            points = [device.strip_x(index) for device, index in strips]
            for x in points:
                s.via(1, x, y)
            s.paint("metal2", Rect(min(points) - STRAP_OVER, y - STRAP / 2, max(points) + STRAP_OVER, y + STRAP / 2))

        # risers and gate pins
        for pin in self.pins:
            if pin.net not in self.external:
                continue
            y_track = self.track_y(pin.net)
            sense = 1 if pin.side == "n" else -1
            device = pin.device
            if pin.kind == "riser":
                strip = device.fet.strip(pin.strip)
                if device.narrow:
                    diff = device.fet.diffusion
                    y = diff.y0 - OUTSIDE_VIA if pin.side == "n" else diff.y1 + OUTSIDE_VIA
                    s.paint("metal1", Rect(strip.x0, min(y - 0.13, strip.y0), strip.x1, max(y + 0.13, strip.y1)))
                else:
                    y = self.level_y(device, 0)
                padded_via(s, 1, pin.x, y)
                s.paint("metal2", Rect(pin.x - STRAP / 2, min(y, y_track), pin.x + STRAP / 2, max(y, y_track)))
                padded_via(s, 2, pin.x, y_track)
            else:
                bar = device.fet.gate_bar
                s.paint("metal1", Rect(pin.x - JOG, bar.y0, device.strip_x(0) + 0.05, bar.y1))
                if sense > 0:
                    s.paint("metal1", Rect(pin.x - JOG, bar.y0, pin.x + JOG, y_track))
                    pad = Rect(pin.x - VIA_PAD / 2, y_track + VIA_PAD / 2 - PAD, pin.x + VIA_PAD / 2, y_track + VIA_PAD / 2)
                else:
                    s.paint("metal1", Rect(pin.x - JOG, y_track, pin.x + JOG, bar.y1))
                    pad = Rect(pin.x - VIA_PAD / 2, y_track - VIA_PAD / 2, pin.x + VIA_PAD / 2, y_track - VIA_PAD / 2 + PAD)
                padded_via(s, 1, pin.x, y_track)
                s.paint("metal2", pad)
                padded_via(s, 2, pin.x, y_track)

        # pads of one net closer than a spacing merge on Metal2 and Metal3
        ends = {}
        for pin in self.pins:
            if pin.net in self.external:
                ends.setdefault(pin.net, []).append(pin.x)
        for net, xs in ends.items():
            xs = sorted(xs)
            y_track = self.track_y(net)
            for left, right in zip(xs, xs[1:]):
                if 0 < right - left < SEP:
                    for metal in ("metal2", "metal3"):
                        s.paint(metal, Rect(left - VIA_PAD / 2, y_track - VIA_PAD / 2,
                                            right + VIA_PAD / 2, y_track + VIA_PAD / 2))

        # tracks
        for net in self.spans:
            s.paint("metal3", self.track_rect(net))

    def rail_rect(self, side):
        if side == "n":
            return Rect(self.x0, self.y0, self.x1, self.y0 + RAIL)
        return Rect(self.x0, self.rail_p, self.x1, self.top)


def padded_via(s, lower, x, y):
    """A via with square pads on both metals, so that a line may end on it."""
    s.via(lower, x, y)
    for metal in (lower, lower + 1):
        s.paint(f"metal{metal}", centred(x, y, VIA_PAD))


# ------------------------------ blocks ----------------------------
ROW_SPACE    = 1.00    # vdd rail of one row to the vss rail of the next
CROSS_PITCH  = 0.80    # Metal4 columns of nets that join rows
CROSS_WIDTH  = 0.30
SUPPLY_EVERY = 20.0    # Metal4 supply straps across the rows
SUPPLY_WIDTH = 1.00
SUPPLY_CUT   = (0.90, 0.40)


def stack(name, row_clusters, ports, rails=("vss", "vdd_drv")):
    """Rows of clusters stacked upwards, nets joined across rows on Metal4, and the ports labelled."""
    rows_nets = []
    for clusters in row_clusters:
        nets = set()
        for nmos, pmos in clusters:
            for mos in list(nmos) + list(pmos):
                nets.update((mos.drain, mos.gate, mos.source))
        rows_nets.append(nets - set(rails))
    count = {}
    for nets in rows_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    cross = sorted(net for net, seen in count.items() if seen > 1)
    margin = CROSS_PITCH * (len(cross) + 1)
    cross_x = {net: CROSS_PITCH * (index + 1) for index, net in enumerate(cross)}

    port_nets = [port for port in ports if port not in rails]
    rows = []
    for clusters, nets in zip(row_clusters, rows_nets):
        keep = {net: [cross_x[net]] for net in cross if net in nets}
        keep.update({net: [] for net in port_nets if net in nets and net not in keep})
        rows.append(Row(clusters, rails={"n": rails[0], "p": rails[1]}, keep=keep, x0=margin))
    width = max(row.x1 for row in rows)
    for row in rows:
        row.x0, row.x1 = 0.0, width

    y = 0.0
    for row in rows:
        y = row.place(y) + ROW_SPACE
    height = y - ROW_SPACE

    s = Script(name)
    for row in rows:
        row.draw(s)

    # nets across rows
    for net in cross:
        ys = [row.track_y(net) for row in rows if net in row.tracks]
        x = cross_x[net]
        for y_track in ys:
            s.via(3, x, y_track)
        s.paint("metal4", Rect(x - CROSS_WIDTH / 2, min(ys) - 0.15, x + CROSS_WIDTH / 2, max(ys) + 0.15))

    # supply straps
    straps = {rails[0]: [], rails[1]: []}
    x = margin + SUPPLY_EVERY / 2
    while x < width - SUPPLY_WIDTH:
        for offset, rail in ((0.0, rails[0]), (2 * SUPPLY_WIDTH, rails[1])):
            column = x + offset
            side = "n" if rail == rails[0] else "p"
            for row in rows:
                rect = row.rail_rect(side)
                y_mid = (rect.y0 + rect.y1) / 2
                cut = centred(column, y_mid, *SUPPLY_CUT)
                for layer in ("via1", "via2", "via3"):
                    s.paint(layer, cut)
                for metal in ("metal2", "metal3"):
                    s.paint(metal, cut.grow(0.05))
            strap = Rect(column - SUPPLY_WIDTH / 2, 0.0, column + SUPPLY_WIDTH / 2, height)
            s.paint("metal4", strap)
            straps[rail].append(strap)
        x += SUPPLY_EVERY
    if not straps[rails[0]]:
        raise kit.KitError(f"{name}: the block is too narrow for a supply strap")

    # ports
    for index, port in enumerate(ports, start=1):
        if port in straps:
            s.port(port, "metal4", straps[port][0], index)
            continue
        row = next((row for row in rows if port in row.tracks), None)
        if row is None:
            raise kit.KitError(f"{name}: port {port} reaches no device")
        s.port(port, "metal3", row.track_rect(port), index)
    return s, rows, (width, height)
