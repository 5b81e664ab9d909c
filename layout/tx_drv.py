# tx_drv layout

import os
import sys

import klayout.db as db

technology = os.environ.get("KLAYOUT_PATH") or sys.exit("tx_drv.py: set KLAYOUT_PATH to the kit's klayout folder")
sys.path[0:0] = [os.path.join(technology, "python"),
                 os.path.join(technology, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

PORTS = (["vs", "vss"] + [f"gmup{bit}" for bit in range(6)] + [f"gpup{bit}" for bit in range(5)]
         + [f"gmdn{bit}" for bit in range(6)] + [f"gpdn{bit}" for bit in range(5)] + ["pad"])

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
PINS = {METAL3: ((30, 2), (30, 25)), TOPMETAL1: ((126, 2), (126, 25)), TOPMETAL2: ((134, 2), (134, 25))}

# Sheet and via resistances in ohm, from the kit's typical interconnect file
# (libs.tech/parasitics/itf/sg13g2_typ.itf, RPSQ and RPV)
SHEET = {METAL1: 0.110, METAL2: 0.088, METAL3: 0.088, METAL4: 0.088, METAL5: 0.088,
         TOPMETAL1: 0.018, TOPMETAL2: 0.011}
VIA_OHM = {VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TOPVIA1: 2.2, TOPVIA2: 1.1}
# via size, space in arrays, enclosure by the metals on either side
VIA_RULE = {VIA1: (0.19, 0.29, 0.06), VIA2: (0.19, 0.29, 0.06), VIA3: (0.19, 0.29, 0.06),
            VIA4: (0.19, 0.29, 0.06), TOPVIA1: (0.42, 0.42, 0.45), TOPVIA2: (0.9, 1.06, 0.55)}
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1]

GRID = 0.005
LIMIT_OHM = 0.5
LEGS_ON = 36          # fewest legs of one array on at the lowest calibrated code

# Leg frame in um: x across the row from the leg's origin, u away from its rail.
PITCH = 2.5
TRACK = 0.5
WIRE = 0.2
VIA = 0.19
GATE_TRACKS = 11      # one per group of the array
GATE_PITCH = 1.0      # gate tracks, wide apart to keep the coupling between groups low
VSS_TRACK_U = 11.5    # tie-off track over the substrate taps
GATE_U = 12.2         # poly contact centre
ACTIVE_U = (12.7, 17.7)   # the pull-up switch; a pull-down leg is shorter by CUT
MID_TRACK_U = 18.5
RPPD_U = 24.0         # near contact of the rppd
PAD_U = 33.1          # pad bus edge
SWITCH_W = {"up": 10.0, "dn": 3.4}
CUT = {kind: (SWITCH_W["up"] - width) / 2 for kind, width in SWITCH_W.items()}
RAIL = 2.5            # half width of the vs and vss rails
BUS = 2.5             # pad bus width
OUTER = ((-0.2, 0.23), (1.09, 1.52))     # source strips, widened outwards
MIDDLE = (0.18, 1.14)                     # drain strip below the active, as wide as the rppd head
GATE_X = 0.66
TAP_X = 1.76
LOOP = 0.3

MAIN = [("m", bit, 2 ** bit) for bit in range(6)]
POST = [("p", bit, 2 ** bit) for bit in range(5)]
COLUMNS = 47
# The post straps run on Metal4 over the rows, so that no two neighbouring
# straps share a layer. At 0.5 um on one layer the straps of the off legs
# coupled to each other and loaded the pad through their rppds.
RAISED = ("p",)
# Track order from the rail: the small groups far out, the large ones next
# to the switches, so the groups with the most legs have the shortest stubs.
GROUPS = [("m", 0), ("p", 0), ("m", 1), ("p", 1), ("m", 2), ("p", 2), ("m", 3), ("p", 3), ("m", 4), ("p", 4), ("m", 5)]


def snap(value):
    return round(value / GRID) * GRID


def arrangement():
    """Columns of the two rows of one array, point-symmetric about the array centre."""
    pairs = [None] * COLUMNS
    centre = COLUMNS // 2
    groups = sorted([group for group in MAIN + POST if group[2] > 1], key=lambda group: (-group[2], group[0]))
    free = [column for column in range(COLUMNS) if column != centre]
    taken = {}
    for kind, bit, legs in groups:
        count = legs // 2
        for index in range(count):
            target = (index + 0.5) * len(free) / count
            best = min((slot for slot in range(len(free)) if free[slot] not in taken),
                       key=lambda slot: (abs(slot + 0.5 - target), slot))
            taken[free[best]] = (kind, bit)
    for column, group in taken.items():
        pairs[column] = group
    if len(taken) != len(free):
        raise SystemExit("tx_drv.py: the groups do not fill the rows")
    rows = [[None] * COLUMNS for _ in range(2)]
    for column, group in enumerate(pairs):
        if column == centre:
            rows[0][column], rows[1][column] = ("m", 0), ("p", 0)
            continue
        rows[0][column] = group
        rows[1][COLUMNS - 1 - column] = group
    return rows


class Block:

    def __init__(self, out_path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tx_drv")
        self.out_path = out_path
        self.nmos = {kind: self.layout.create_cell("nmos", "SG13_dev", {"w": f"{width:g}u", "l": "0.13u", "ng": "2"})
                     for kind, width in SWITCH_W.items()}
        self.rppd = self.layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "7.9u"})
        self.ptap = self.layout.create_cell("ptap1", "SG13_dev", {"w": "0.3u", "l": "0.8u"})
        if None in (*self.nmos.values(), self.rppd, self.ptap):
            raise SystemExit("tx_drv.py: the SG13_dev PCells did not load")
        self.x0 = 0.0
        self.tracks = {}        # net -> [(y, x_far)]
        self.labels = []
        self.plates = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def label(self, text, layer, x1, y1, x2, y2):
        pin, texts = PINS[layer]
        self.labels.append(text)
        self.box(pin, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*texts)).insert(db.DText(text, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))

    def vias(self, layer, x1, y1, x2, y2):
        size, space, margin = VIA_RULE[layer]
        step = size + space
        columns = int((x2 - x1 - 2 * margin + space) / step + 1e-9)
        rows = int((y2 - y1 - 2 * margin + space) / step + 1e-9)
        if columns < 1 or rows < 1:
            raise SystemExit(f"tx_drv.py: no room for {layer} vias in {x2 - x1:.2f} x {y2 - y1:.2f} um")
        left = x1 + (x2 - x1 - columns * step + space) / 2
        bottom = y1 + (y2 - y1 - rows * step + space) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * step, bottom + row * step
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def stack(self, x1, y1, x2, y2, top=TOPMETAL1, bottom=METAL1):
        layers = STACK if top == TOPMETAL1 else STACK + [TOPVIA2, TOPMETAL2]
        for layer in layers[layers.index(bottom):]:
            if layer in VIA_RULE:
                self.vias(layer, x1, y1, x2, y2)
            else:
                self.box(layer, x1, y1, x2, y2)

    # draw one leg in the frame of its half: u runs from the rail (0) to the pad bus
    def leg(self, x, base, direction, kind, gate_u, mid_u, dummy, raised=False):
        def at(u):
            return base + direction * u

        # move everything beyond the active in by the shorter fingers
        cut = CUT[kind]
        drain_u, rppd_u, pad_u = ACTIVE_U[1] - cut, RPPD_U - cut, PAD_U - cut

        def box(layer, x1, u1, x2, u2):
            self.box(layer, x + x1, at(u1), x + x2, at(u2))

        def via(layer, x1, u):
            box(layer, x1 - VIA / 2, u - VIA / 2, x1 + VIA / 2, u + VIA / 2)

        # place the switch with its source ends toward the rail and the rppd beyond it
        flip = db.DTrans(db.DTrans.M0) if direction > 0 else db.DTrans(db.DTrans.R0)
        self.top.insert(db.DCellInstArray(self.nmos[kind].cell_index(), db.DTrans(x, at(drain_u)) * flip))
        head = rppd_u + 8.33
        self.top.insert(db.DCellInstArray(self.rppd.cell_index(), db.DTrans(x + 0.16, at(head)) * flip))

        # join the fingers and contact the gate between the source strips
        box(GATPOLY, 0.34, GATE_U - 0.15, 0.98, ACTIVE_U[0] - 0.17)
        box(CONT, GATE_X - 0.08, GATE_U - 0.08, GATE_X + 0.08, GATE_U + 0.08)
        box(METAL1, GATE_X - 0.13, GATE_U - 0.15, GATE_X + 0.13, GATE_U + 0.15)

        # run the drain strip to the rppd head, wide from the active edge on
        box(METAL1, 0.58, drain_u, 0.74, drain_u + 0.45)
        box(METAL1, MIDDLE[0], drain_u + 0.4, MIDDLE[1], rppd_u + 0.3)

        # tie a dummy's every terminal to the vss track so signoff drops it
        if dummy:
            for left, right in OUTER:
                box(METAL1, left, GATE_U - 0.15, right, ACTIVE_U[0] + 0.1)
                box(METAL1, left, drain_u - 0.1, right, drain_u + 0.45)
            box(METAL1, OUTER[0][0], GATE_U - 0.15, OUTER[1][1], GATE_U + 0.15)
            box(METAL1, OUTER[0][0], drain_u + 0.15, OUTER[1][1], drain_u + 0.45)
            box(METAL1, GATE_X - 0.13, VSS_TRACK_U - 0.15, GATE_X + 0.13, GATE_U)
            via(VIA1, GATE_X, VSS_TRACK_U)
            side = OUTER[0][0] - 0.3 if dummy == "left" else OUTER[1][1]
            box(METAL1, side, rppd_u, side + LOOP, pad_u - 0.64)
            box(METAL1, min(side, MIDDLE[0]), rppd_u, max(side + LOOP, MIDDLE[1]), rppd_u + 0.3)
            box(METAL1, min(side, MIDDLE[0]), pad_u - 0.64, max(side + LOOP, MIDDLE[1]), pad_u - 0.34)
            return

        # run the source strips into the rail and the gate down to its track
        for left, right in OUTER:
            box(METAL1, left, -0.3, right, drain_u)
        box(METAL1, GATE_X - 0.13, gate_u - 0.15, GATE_X + 0.13, GATE_U + 0.15)
        via(VIA1, GATE_X, gate_u)
        via(VIA1, GATE_X, mid_u)
        if raised:
            for layer in (METAL2, METAL3):
                box(layer, GATE_X - 0.375, mid_u - WIRE / 2, GATE_X + 0.375, mid_u + WIRE / 2)
            via(VIA2, GATE_X, mid_u)
            via(VIA3, GATE_X, mid_u)

        # join the far rppd contact to the pad bus
        box(METAL1, MIDDLE[0], pad_u - 0.64, MIDDLE[1], pad_u + 0.2)

        # Bring the join up to the bus on Metal3 under this leg only. A pad
        # bus drawn on Metal1 and Metal2 along the whole row sat over the
        # substrate and added to the pad capacitance.
        near, far = sorted((at(pad_u), at(pad_u + BUS)))
        for layer in (METAL1, VIA1, METAL2, VIA2):
            if layer in VIA_RULE:
                self.vias(layer, x + MIDDLE[0], near, x + MIDDLE[1], far)
            else:
                self.box(layer, x + MIDDLE[0], near, x + MIDDLE[1], far)

    def tap(self, x, base, direction):
        y = base + direction * VSS_TRACK_U
        self.top.insert(db.DCellInstArray(self.ptap.cell_index(), db.DTrans(x + TAP_X, y - 0.4)))
        self.box(METAL1, x + TAP_X + 0.035, y - 0.4, x + TAP_X + 0.265, y + 0.4)
        self.box(VIA1, x + TAP_X + 0.055, y - VIA / 2, x + TAP_X + 0.245, y + VIA / 2)

    # draw one half: a row of legs between its rail and its pad bus
    def half(self, name, base, direction, row, kind):
        slots = [None] + row + [None]
        for slot, group in enumerate(slots):
            x = self.x0 + slot * PITCH
            dummy = None if group else ("left" if slot == 0 else "right")
            gate_u = mid_u = None
            if group:
                index = GROUPS.index(group)
                gate_u = GATE_PITCH * (index + 0.5)
                mid_u = MID_TRACK_U - CUT[kind] + TRACK * index
                net = f"{group[0]}{kind}{group[1]}"
                for prefix, u in (("g", gate_u), ("", mid_u)):
                    self.tracks.setdefault(prefix + net, []).append((base + direction * u, x + GATE_X))
            self.leg(x, base, direction, kind, gate_u, mid_u, dummy, raised=bool(group) and group[0] in RAISED)
            self.tap(x - PITCH, base, direction)
        self.tap(self.x0 + (len(slots) - 1) * PITCH, base, direction)
        y = base + direction * VSS_TRACK_U
        self.tracks.setdefault("vss", []).append((y, self.x0 + len(slots) * PITCH))
        print(f"tx_drv.py: row {name}, {len(row)} legs and 2 dummies")

    def build(self):
        rows = arrangement()
        width = (COLUMNS + 2) * PITCH
        left, right = self.x0 - 1.0, self.x0 + width
        half = {kind: PAD_U - cut for kind, cut in CUT.items()}

        # Stack from the bottom: pad, PD, vss, PD, pad, PU, vs, PU, pad.
        # The pull-downs share the vss rail and the pull-ups the vs rail,
        # so each supply is one plate on TopMetal1.
        pads = [BUS / 2, BUS / 2 + 2 * half["dn"] + 2 * RAIL + BUS / 2 + BUS / 2]
        pads.append(pads[1] + BUS / 2 + 2 * half["up"] + 2 * RAIL + BUS / 2)
        vss_y = pads[0] + BUS / 2 + half["dn"] + RAIL
        vs_y = pads[1] + BUS / 2 + half["up"] + RAIL
        halves = [("pd low", vss_y - RAIL, -1, rows[1], "dn"), ("pd high", vss_y + RAIL, 1, rows[0], "dn"),
                  ("pu low", vs_y - RAIL, -1, rows[1], "up"), ("pu high", vs_y + RAIL, 1, rows[0], "up")]
        for name, base, direction, row, kind in halves:
            self.half(name, base, direction, row, kind)

        # rails and pad buses, stacked up to the top metals
        for y in (vss_y, vs_y):
            self.stack(left, y - RAIL, right, y + RAIL)
        for y in pads:
            self.stack(left, y - BUS / 2, right, y + BUS / 2, top=TOPMETAL2, bottom=METAL3)

        # Cover each supply's switches with its TopMetal1 plate, and each
        # pad bus and its rppd rows with TopMetal2. One TopMetal2 bar in the
        # middle joins the three pad plates and carries the pad pin.
        # a plate stays under the 30 um that needs slits
        reach = 12.0
        for net, y in (("vss", vss_y), ("vs", vs_y)):
            self.box(TOPMETAL1, left, y - RAIL - reach, right, y + RAIL + reach)
            self.plates[net] = (left, y - RAIL - reach, right, y + RAIL + reach)
        cover = PAD_U - RPPD_U + 0.5
        for index, y in enumerate(pads):
            low = y - BUS / 2 - (cover if index > 0 else 0)
            high = y + BUS / 2 + (cover if index < 2 else 0)
            self.box(TOPMETAL2, left, low, right, high)
            self.plates[f"pad{index}"] = (left, low, right, high)
        middle = self.x0 + (COLUMNS // 2 + 1) * PITCH + GATE_X
        bar = 8.0
        self.box(TOPMETAL2, middle - bar / 2, pads[0], middle + bar / 2, pads[2])
        self.plates["bar"] = (middle - bar / 2, pads[0], middle + bar / 2, pads[2])

        # Spines left of the rows: the vss tie-off nearest, then the gates,
        # then the group straps. A gate spine runs only between the two gate
        # bands of its array and has its pin on the rail's axis, so the
        # pull-up and pull-down sets share columns.
        columns = {"vss": 0}
        for index, (prefix, bit) in enumerate(GROUPS):
            for kind in ("up", "dn"):
                columns[f"g{prefix}{kind}{bit}"] = 1 + index
                columns[f"{prefix}{kind}{bit}"] = 1 + GATE_TRACKS + index
        for net, points in sorted(self.tracks.items()):
            x = left - 1.0 - GATE_PITCH * columns[net]
            ys = [y for y, _ in points]
            reach = {}
            for y, far in points:
                reach[y] = max(reach.get(y, far), far)
            for y, far in reach.items():
                self.box(VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                if net[0] not in RAISED:
                    self.box(METAL2, x - 0.15, y - WIRE / 2, far + 0.15, y + WIRE / 2)
                    continue

                # step a raised strap up to Metal4 where the rows begin
                step = left + 0.3
                self.box(METAL2, x - 0.15, y - WIRE / 2, step + 0.375, y + WIRE / 2)
                self.box(METAL3, step - 0.375, y - WIRE / 2, step + 0.375, y + WIRE / 2)
                for layer in (VIA2, VIA3):
                    self.box(layer, step - VIA / 2, y - VIA / 2, step + VIA / 2, y + VIA / 2)
                self.box(METAL4, step - 0.375, y - WIRE / 2, far + 0.15, y + WIRE / 2)
            if net == "vss":
                for y in ys:
                    self.box(METAL3, x - WIRE / 2, y - 0.375, x + WIRE / 2, y + 0.375)
                    self.box(VIA3, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                low, high = min(ys + [vss_y]) - 0.5, max(ys) + 0.5
                self.box(METAL4, x - WIRE / 2, low, x + WIRE / 2, high)
                self.box(METAL4, x - WIRE / 2, vss_y - RAIL, left + 0.5, vss_y + RAIL)
                continue
            if net.startswith("g"):
                y = vs_y if "up" in net else vss_y
                ys.append(y)
                self.label(net, METAL3, x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)
            low, high = min(ys) - 0.375, max(ys) + 0.375
            self.box(METAL3, x - WIRE / 2, low, x + WIRE / 2, high)

        # label the supplies and the pad on the top metals
        pin_x = left + 4.0
        self.label("vs", TOPMETAL1, pin_x, vs_y - 1.0, pin_x + 2.0, vs_y + 1.0)
        self.label("vss", TOPMETAL1, pin_x, vss_y - 1.0, pin_x + 2.0, vss_y + 1.0)
        self.label("pad", TOPMETAL2, middle - 1.0, pads[1] - 1.0, middle + 1.0, pads[1] + 1.0)
        self.pins = {"vs": (pin_x + 1.0, vs_y), "vss": (pin_x + 1.0, vss_y), "pad": (middle, pads[1])}
        self.pad_y, self.rails = pads, {"vs": vs_y, "vss": vss_y}
        if sorted(self.labels) != sorted(PORTS):
            raise SystemExit(f"tx_drv.py: labels {sorted(self.labels)} differ from the ports {PORTS}")

        bbox = self.top.dbbox()
        print(f"tx_drv.py: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
        failed = self.wiring()
        os.makedirs(os.path.dirname(os.path.abspath(self.out_path)), exist_ok=True)
        self.layout.write(self.out_path)
        print("tx_drv.py: wrote", self.out_path)
        if failed:
            raise SystemExit(f"tx_drv.py: a driver path exceeds {LIMIT_OHM} ohm")

    # count the vias of one layer inside a window
    def count(self, layer, x1, y1, x2, y2):
        window = db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))
        shapes = db.Region(self.top.shapes(self.layout.layer(*layer)))
        return shapes.interacting(window).count()

    def stack_ohm(self, x1, y1, x2, y2, layers):
        return sum(VIA_OHM[layer] / self.count(layer, x1, y1, x2, y2) for layer in layers if layer in VIA_OHM)

    def wiring(self):
        """Wiring from the farthest leg to each pin, each leg's own share taken over the legs that are on."""
        ohm = {}
        far_x = self.x0 + COLUMNS * PITCH
        window = (far_x - PITCH / 2 + GATE_X, far_x + PITCH / 2 + GATE_X)

        # Each leg's own wiring: its two source strips from the active to the
        # rail, the rail's via stack under it, the drain strip to the rppd,
        # and the rppd's far contact to the pad bus with that bus's stack.
        # The drain strip lies inside the leg on both arrays and is booked
        # on the pad side, so each path is the sum of two printed figures.
        strips = SHEET[METAL1] * (ACTIVE_U[0] + 0.3) / ((OUTER[0][1] - OUTER[0][0]) * 2)
        drain = SHEET[METAL1] * (0.4 / 0.16 + (RPPD_U - ACTIVE_U[1] - 0.4) / (MIDDLE[1] - MIDDLE[0]))
        pad_end = SHEET[METAL1] * 0.5 / (MIDDLE[1] - MIDDLE[0])
        supply_stack = {net: self.stack_ohm(*window[:1], y - RAIL, window[1], y + RAIL, STACK)
                        for net, y in self.rails.items()}
        pad_stack = self.stack_ohm(window[0], self.pad_y[2] - BUS / 2, window[1], self.pad_y[2] + BUS / 2,
                                   STACK + [TOPVIA2])

        # Shared plates: the whole array current runs from the farthest leg
        # along the plate to the pin, which overstates a spread load.
        def plate(name, layer, x_from, x_to):
            x1, y1, x2, y2 = self.plates[name]
            return SHEET[layer] * abs(x_to - x_from) / (y2 - y1)

        bar = self.plates["bar"]
        bar_ohm = SHEET[TOPMETAL2] * (self.pad_y[2] - self.pad_y[1]) / (bar[2] - bar[0])
        middle = (bar[0] + bar[2]) / 2
        ohm["pad"] = plate("pad2", TOPMETAL2, far_x, middle) + bar_ohm + (pad_stack + pad_end + drain) / LEGS_ON
        for net in ("vs", "vss"):
            ohm[net] = plate(net, TOPMETAL1, far_x, self.pins[net][0]) + (supply_stack[net] + strips) / LEGS_ON
        pull_up = ohm["vs"] + ohm["pad"]
        pull_down = ohm["vss"] + ohm["pad"]
        print(f"tx_drv.py: per leg, strips {strips:.3f}, drain {drain:.3f}, supply stack {supply_stack['vs']:.3f}, "
              f"pad stack {pad_stack + pad_end:.3f} ohm, shared by {LEGS_ON} legs")
        for net in ("pad", "vs", "vss"):
            print(f"tx_drv.py: wiring from the farthest leg to the {net} pin {ohm[net]:.3f} ohm")
        print(f"tx_drv.py: pull-up path vs to pad {pull_up:.3f} ohm, pull-down path pad to vss {pull_down:.3f} ohm"
              f" (limit {LIMIT_OHM})")
        bbox = self.top.dbbox()
        print(f"tx_drv.py: cell {bbox.width():.2f} x {bbox.height():.2f} um, area {bbox.width() * bbox.height():.0f} um2")
        return pull_up > LIMIT_OHM or pull_down > LIMIT_OHM


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: tx_drv.py OUT.gds")
    Block(sys.argv[1]).build()
