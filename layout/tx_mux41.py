# tx_mux41 layout

import os
import re
import sys

import klayout.db as db

technology = os.environ.get("KLAYOUT_PATH") or sys.exit("tx_mux41.py: set KLAYOUT_PATH to the kit's klayout folder")
sys.path[0:0] = [os.path.join(technology, "python"),
                 os.path.join(technology, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "tx_mux41.sp")

PORTS = ["vdd", "vss", "q0", "q1", "q2", "q3", "ck0", "ck90", "ck180", "ck270",
         "ckb0", "ckb90", "ckb180", "ckb270", "dm", "dmb", "dp", "dpb"]
# Phase order across the spines and rows: each phase lies beside the phase
# of the same waveform (ck0 and ckb180) and beside one a quarter period away,
# never beside its complement, whose opposite edge would double the
# coupling that the phase's own edge sees.
CLOCKS = ["ck0", "ckb180", "ck90", "ckb270", "ck180", "ckb0", "ck270", "ckb90"]
# Window pulses, ordered so that only p2 and p1 lie side by side and switch
# against each other, and two empty rows apart in the select bands.
PULSES = ["p0", "p2", "p1", "p3"]
# Spines on the axis in um: the pulses in the middle, 2 um apart, and the
# phases in two groups of four outside them, 1 um apart.
AXIS = {"p0": -3.0, "p2": -1.0, "p1": 1.0, "p3": 3.0}
AXIS.update({net: -8.5 + index for index, net in enumerate(CLOCKS[:4])})
AXIS.update({net: 5.5 + index for index, net in enumerate(CLOCKS[4:])})
TOP_PORTS = ["q0", "q1", "q2", "q3", "dm", "dmb"]
BOTTOM_PORTS = ["dp", "dpb"]
# Phase ports lie on Metal5 at the sides of the pulse band, the four
# phases of the left spines on the left and the others on the right, so
# that no phase spine runs over a select band.
SIDE_PORTS = {net: ("left" if AXIS[net] < 0 else "right") for net in CLOCKS}
SIDE_PITCH = 2.0
SIDE_END = 5.0       # um from the axis, the inner end of every Metal5 port wire

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
VIA4, METAL5 = (66, 0), (67, 0)
METAL1_PIN, METAL1_TEXT = (8, 2), (8, 25)
METAL4_PIN, METAL4_TEXT = (50, 2), (50, 25)
METAL5_PIN, METAL5_TEXT = (67, 2), (67, 25)

# wiring rules in um
GRID = 0.005
PITCH = 0.5          # M2 columns, M3 rows and M4 spines
WIRE = 0.2
VIA = 0.19
VIA_END = 0.15       # wire end past a via centre, keeps the 0.05 endcap
MAX_FINGER = 3.0     # um, wider devices are drawn as fingers
MIN_WIRE = 0.75      # keeps M2 to M4 pieces above their minimum area
ROW_GAP = 0.6        # least gap between two nets sharing one M3 row
GATE_Y = -0.42       # poly contact centre, below the active
PAD = 0.145          # half of a 0.29 um M1 via pad
BAND_GAP = 0.5


def read_devices(path):
    devices = {}
    order = []
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "tx_mux41"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside or not words[0].lower().startswith("x"):
                continue
            name, drain, gate, source, bulk, model = words[:6]
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            extra = set(sizes) - {"w", "l", "as", "ad", "ps", "pd"}
            if extra:
                raise SystemExit(f"tx_mux41.py: {name} has {sorted(extra)}, which the script does not draw")
            kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[model]
            devices[name] = dict(name=name, kind=kind, d=drain, g=gate, s=source, b=bulk,
                                 w=sizes["w"], l=sizes["l"])
            order.append(name)
    if not devices:
        raise SystemExit(f"tx_mux41.py: no transistors read from {path}")
    return devices, order


def um(value):
    scale = {"u": 1.0, "n": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def flop(prefix):
    stages = ["mip1", "mip2", "min2", "min1", "mon", "mop", "mfp1", "mfp2", "mfn2", "mfn1",
              "sip1", "sip2", "sin2", "sin1", "sfp1", "sfp2", "sfn2", "sfn1",
              "bip1", "bip2", "bin2", "bin1", "bfp1", "bfp2", "bfn2", "bfn1"]
    return ["x" + prefix + stage for stage in stages]


def pulses():
    names = []
    for window in range(4):
        names += [f"xpg{window}{stage}" for stage in ("p1", "p2", "n2", "n1", "ip", "in")]
    return names


def select_half(side):
    # Each tree NAND sits between its two window NANDs and the NOR between
    # the two trees, so every window output and both tree outputs run
    # across the same number of devices.
    def window(index):
        return [f"xw{side}{index}{stage}" for stage in ("p1", "p2", "n2", "n1")]

    def tree(pair):
        return [f"xw{side}t{pair}{stage}" for stage in ("p1", "p2", "n4", "n3", "n2", "n1")]

    names = window(0) + tree("02") + window(2)
    names += [f"xb{side}1{stage}" for stage in ("p4", "p3", "p2", "p1", "n1", "n2")]
    names += window(1) + tree("13") + window(3)
    names += [f"xb{side}2p", f"xb{side}2n"]
    names += [f"xku{side}bp", f"xku{side}bn", f"xkd{side}bp", f"xkd{side}bn"]
    return names


# Bands from top to bottom. The flop bands and the pulse band sit between
# the select bands they feed, so every retimed bit and every pulse runs at
# most half the block's height: the dm select band on top, the ck270 flops,
# the pulse NANDs, the ck90 flops, then the dp select band. The ck90 flops
# hold c1, whose outputs feed only the dp band. The select bands are mirror
# images about x = 0, devices, rows and spines alike: the dm half with its
# tree and the cross-coupled devices that drive um and dm on the left, the
# dmb half on the right, and the same for dp and dpb. A select band carries
# the four pulses on its middle rows, and the phases reach only the pulse
# and flop bands. A flop band carries the two phases of its flops,
# complements three empty rows apart. The pulse rows of the dp band are in
# the reverse order of the dm band's, so each pulse sums the same stub
# lengths over the two select bands. In a select band grounded Metal3
# rows lie midway between the pulse rows and outside them, so no pulse row
# lies beside a row of the select and every pulse sees the same two
# shields: p3 falls as window 0 opens, and one row from am0 and dm it
# pulled their edges early.
BANDS = [
    dict(name="dm select", left=select_half("m"), mirror={"m": "mb"}, clocks=PULSES, gap=4, shields=True),
    dict(name="ck270 flops", left=flop("r0") + flop("r1") + flop("c3"), clocks=["ck270", "ckb270"], gap=4),
    dict(name="pulses", left=pulses(), clocks=CLOCKS),
    dict(name="ck90 flops", left=flop("r2") + flop("r3") + flop("c1"), clocks=["ckb90", "ck90"], gap=4),
    dict(name="dp select", left=select_half("p"), mirror={"p": "pb"}, clocks=PULSES[::-1], gap=4, shields=True),
]

# A device's gate column lies one pitch from the next device's first
# strip. After the last device of each window NAND and after every tree
# NAND device it lies one pitch further: there the next strip is the next
# window's output or the tree's output, and the coupling of the two long
# Metal2 columns loaded the window NANDs by 0.7 to 3 fF each, unevenly.
SPACED = re.compile(r"xw[mp]b?(\dn1|t\d\d\w+)")

# complement nets of the mirrored halves
NET_MIRROR = {"x0": "y0", "x1": "y1", "x2": "y2", "x3": "y3", "z1": "w1", "z3": "w3"}


def track_rows(band):
    """Rows of a band's phase or pulse block, with its shield rows."""
    gap = band.get("gap", 2)
    rows = gap * (len(band["clocks"]) - 1) + 1
    return rows + gap if band.get("shields") else rows


def mirror_name(name, swap):
    (short, long), = swap.items()
    for stem in ("xw", "xb"):
        if name.startswith(stem + short):
            return stem + long + name[len(stem) + len(short):]
    for stem in ("xku", "xkd"):
        if name.startswith(stem + short[-1] + "b"):
            return stem + short[-1] + name[len(stem) + 2:]
    raise SystemExit(f"tx_mux41.py: no mirror partner for {name}")


def mirror_net(net, swap):
    (short, long), = swap.items()
    letter = short[-1]
    pairs = dict(NET_MIRROR)
    pairs.update({f"s{letter}": f"s{letter}b", f"u{letter}": f"u{letter}b", f"d{letter}": f"d{letter}b"})
    pairs.update({value: key for key, value in pairs.items()})
    if net in pairs:
        return pairs[net]
    match = re.fullmatch(rf"w{letter}(b?)(\w+_[pn]\d)", net)
    if match:
        return f"w{letter}{'' if match.group(1) else 'b'}{match.group(2)}"
    match = re.fullmatch(rf"([ab]){letter}(b?)(\d+)", net)
    if match:
        return f"{match.group(1)}{letter}{'' if match.group(2) else 'b'}{match.group(3)}"
    return net


class Device:

    def __init__(self, layout, spec, spaced=False):
        self.spec = spec
        width = um(spec["w"])
        fingers = max(1, -int(-width // MAX_FINGER))
        while abs(width / fingers * 100 - round(width / fingers * 100)) > 1e-6:
            fingers += 1
        cell = layout.create_cell("pmos" if spec["kind"] == "p" else "nmos", "SG13_dev",
                                  {"w": spec["w"], "l": spec["l"], "ng": str(fingers)})
        if cell is None:
            raise SystemExit("tx_mux41.py: the SG13_dev PCells did not load")
        self.cell = cell
        strips = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged().each(),
                        key=lambda box: box.bbox().left)
        polys = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged().each(),
                       key=lambda box: box.bbox().left)
        active = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        if len(strips) != fingers + 1 or len(polys) != fingers:
            raise SystemExit(f"tx_mux41.py: {spec['name']} PCell drew {len(strips)} strips for {fingers} fingers")
        dbu = layout.dbu
        self.strips = [(box.bbox().left * dbu, box.bbox().right * dbu) for box in strips]
        self.polys = [(box.bbox().left * dbu, box.bbox().right * dbu, box.bbox().bottom * dbu) for box in polys]
        self.height = active.height() * dbu

        # alternate drain and source over the strips, gate column right of the last
        centres = [(a + b) / 2 for a, b in self.strips]
        self.terminals = [("ds"[index % 2], x) for index, x in enumerate(centres)]
        self.terminals.append(("g", centres[-1] + PITCH))
        self.pitch = round(centres[-1] + (3 if spaced else 2) * PITCH - centres[0] + 0.005, 2)


class Block:

    def __init__(self, out_path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tx_mux41")
        self.out_path = out_path
        self.devices, self.order = read_devices(SCHEMATIC)
        self.pins = {}           # (band, net) -> [(x, y)]
        self.spines = {}         # net -> x

    def box(self, layer, x1, y1, x2, y2):
        def snap(value):
            return round(value / GRID) * GRID
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, text, pin, layer, x1, y1, x2, y2):
        self.box(pin, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    # order each band, checking the mirrored halves against the schematic
    def halves(self, band):
        left = band["left"]
        missing = [name for name in left if name not in self.devices]
        if missing:
            raise SystemExit(f"tx_mux41.py: band {band['name']} names unknown devices {missing}")
        if "mirror" not in band:
            return [(name, False) for name in left]
        swap = band["mirror"]
        right = []
        for name in left:
            partner = mirror_name(name, swap)
            one, other = self.devices[name], self.devices[partner]
            for terminal in "dgsb":
                if mirror_net(one[terminal], swap) != other[terminal]:
                    raise SystemExit(f"tx_mux41.py: {partner} is no mirror image of {name}")
            right.append(partner)
        return [(name, False) for name in left] + [(name, True) for name in reversed(right)]

    # place devices along x
    def place_columns(self):
        for band in BANDS:
            slots = self.halves(band)
            band["devices"] = [(Device(self.layout, self.devices[name], SPACED.fullmatch(name) is not None), mirrored)
                               for name, mirrored in slots]
            width = sum(device.pitch for device, _ in band["devices"])
            x = -width / 2
            band["x0"], band["x1"] = x, x + width
            band["slots"] = []
            for device, mirrored in band["devices"]:
                band["slots"].append((device, mirrored, x))
                x += device.pitch
        drawn = [slot[0].spec["name"] for band in BANDS for slot in band["slots"]]
        if sorted(drawn) != sorted(self.order):
            left_out = sorted(set(self.order) - set(drawn))
            raise SystemExit(f"tx_mux41.py: devices drawn {len(drawn)}, in schematic {len(self.order)}, left out {left_out}")

    @staticmethod
    def column_x(device, mirrored, x0, local):
        return x0 + device.pitch - local if mirrored else x0 + local

    def band_nets(self, band):
        nets = {}
        for device, mirrored, x0 in band["slots"]:
            for terminal, local in device.terminals:
                net = device.spec[terminal]
                if net in ("vdd", "vss"):
                    continue
                nets.setdefault(net, []).append(self.column_x(device, mirrored, x0, local))
        return nets

    # give one M4 spine to every net that leaves its band
    def place_spines(self):
        users = {}
        for index, band in enumerate(BANDS):
            band["nets"] = self.band_nets(band)
            for net, columns in band["nets"].items():
                users.setdefault(net, []).append((index, columns))
        taken = []

        # Put the phase and pulse spines on the axis, so every phase runs
        # the same height with the same vias, and so does every pulse.
        self.spines.update(AXIS)
        clock_zone = max(abs(x) for x in AXIS.values()) + 2 * PITCH

        def free(x):
            return abs(x) >= clock_zone - 1e-6 and all(abs(x - other) >= PITCH - 1e-6 for other in taken)

        def snap(x, left=False):
            start = round(x / PITCH) * PITCH + PITCH / 2
            for step in range(400):
                for candidate in (start + step * PITCH, start - step * PITCH):
                    mirror = -candidate
                    if left and candidate > 0:
                        continue
                    if free(candidate) and free(mirror) and abs(candidate - mirror) >= PITCH - 1e-6:
                        return candidate
            raise SystemExit("tx_mux41.py: no free spine column")

        # Complement nets get spines mirrored about the axis, each on the side
        # of the select half that it feeds: the true bits (y, w) and dm, dp on
        # the left, the complements on the right. The flop bands
        # are not mirrored, so x0..x3 and y0..y3 (and z1, z3, w1, w3) leave
        # their flops over rows of different length. They change while every
        # window NAND they feed has its pulse low, so that skew moves an
        # arrival with margin, not an edge of dm..dpb.
        done = set(AXIS)
        for net in sorted(users):
            if net in done:
                continue
            leaves = len(users[net]) > 1 or net in PORTS
            if not leaves:
                continue
            columns = [x for _, group in users[net] for x in group]
            partner = NET_MIRROR.get(net) or {v: k for k, v in NET_MIRROR.items()}.get(net)
            partner = partner or {"dm": "dmb", "dmb": "dm", "dp": "dpb", "dpb": "dp"}.get(net)
            wanted = sum(columns) / len(columns)
            if partner:
                if net.startswith(("x", "z")) or net.endswith("b"):
                    continue
                wanted = -abs(wanted) if wanted != 0 else -PITCH
                x = snap(wanted, left=True)
                self.spines[net], self.spines[partner] = x, -x
                taken += [x, -x]
                done |= {net, partner}
            else:
                x = snap(wanted)
                self.spines[net] = x
                taken.append(x)
                done.add(net)
        missing = [net for net in users if (len(users[net]) > 1 or net in PORTS) and net not in self.spines]
        if missing:
            raise SystemExit(f"tx_mux41.py: nets without a spine {missing}")

    # pack the nets of a band onto M3 rows
    def assign_rows(self, band):
        spans = {}
        for net, columns in band["nets"].items():
            xs = list(columns) + ([self.spines[net]] if net in self.spines else [])
            spans[net] = (min(xs), max(min(xs) + MIN_WIRE - 2 * VIA_END, max(xs)))

        # Each phase runs the full width of its band, one empty row from
        # the next phase (three in a flop band).
        clocks, gap = band["clocks"], band.get("gap", 2)
        unused = [net for net in CLOCKS if net in spans and net not in clocks]
        if unused:
            raise SystemExit(f"tx_mux41.py: band {band['name']} uses {unused} without a track")
        clock_rows = track_rows(band)
        first = gap // 2 if band.get("shields") else 0
        band["shield_rows"] = list(range(0, clock_rows, gap)) if band.get("shields") else []
        rows = [[(band["x0"], band["x1"] + 2 * PITCH)] for _ in range(clock_rows)]
        sides = [None for _ in rows]

        # send nets mostly on NMOS pins below the phases, others above
        balance = {}
        for device, _, _ in band["slots"]:
            for terminal in "dgs":
                net = device.spec[terminal]
                balance[net] = balance.get(net, 0) + (1 if device.spec["kind"] == "n" else -1)
        side_of = {net: "below" if balance.get(net, 0) > 0 else "above" for net in spans}
        row_of = {}
        for index, net in enumerate(clocks):
            spans[net] = (band["x0"], band["x1"])
            row_of[net] = first + gap * index

        def fits(row, span):
            return all(span[1] + ROW_GAP <= a or span[0] >= b + ROW_GAP for a, b in row)

        def first_row(side, *wanted):
            for index in range(clock_rows, 10000):
                while index >= len(rows):
                    rows.append([])
                    sides.append(side)
                if sides[index] == side and all(fits(rows[index], span) for span in wanted):
                    return index

        swap = band.get("mirror")
        crossing = []
        outside = []
        ordered = sorted((net for net in spans if net not in clocks), key=lambda net: (spans[net][0], net))
        for net in ordered:
            if net in row_of:
                continue
            partner = mirror_net(net, swap) if swap else net
            if partner != net and partner in spans and partner not in row_of:
                one, other = spans[net], spans[partner]
                if re.fullmatch(r"b[mp]\d\d", net):
                    outside.append((net, partner))
                    row_of[net] = row_of[partner] = None
                    continue
                if one[1] + ROW_GAP <= other[0] or other[1] + ROW_GAP <= one[0]:
                    # mirrored nets share a row
                    index = first_row(side_of[net], one, other)
                    rows[index] += [one, other]
                    row_of[net] = row_of[partner] = index
                    continue
                crossing.append((net, partner))
                row_of[net] = row_of[partner] = None
                continue
            index = first_row(side_of[net], spans[net])
            rows[index].append(spans[net])
            row_of[net] = index

        # The tree outputs switch against the window outputs and the NOR
        # output, so each pair with its mirror takes a row of its own on the
        # outside of the band after an empty row. Nets that cross the axis
        # (um and umb, dm and dmb) can't share a row with their mirror, so
        # each of them takes a row there, and the two see only each other.
        for net, partner in outside:
            rows += [[(-1e6, 1e6)], [(-1e6, 1e6)]]
            sides += [side_of[net]] * 2
            row_of[net] = row_of[partner] = len(rows) - 1
        for net, partner in crossing:
            for name in (None, net, partner):
                rows.append([(-1e6, 1e6)])
                sides.append(side_of[net])
                if name:
                    row_of[name] = len(rows) - 1
        band["spans"], band["row_of"], band["row_count"] = spans, row_of, len(rows)
        band["row_sides"] = sides

    # stack each band: vss rail, NMOS row, clock rows, PMOS row, vdd rail
    def place_rows(self):
        y = 0.0
        for band in reversed(BANDS):
            self.assign_rows(band)
            clock_rows = track_rows(band)
            width_n = max((d.height for d, _, _ in band["slots"] if d.spec["kind"] == "n"), default=0)
            width_p = max((d.height for d, _, _ in band["slots"] if d.spec["kind"] == "p"), default=0)
            rail_n = (0.2, 1.4)
            top_n = rail_n[1] + 0.5 + width_n

            # The phases run between the NMOS and PMOS gate contacts. Every
            # phase drives as many NMOS as PMOS gates, so its stubs add up to
            # the same length on any row, and a signal stub that crosses the
            # phases crosses all of them.
            clock_y = [top_n - GATE_Y + 0.1 + index * PITCH for index in range(clock_rows)]
            bottom_p = clock_y[-1] - GATE_Y + 0.1
            rail_p = (bottom_p + width_p + 0.5, bottom_p + width_p + 1.7)

            # place signal rows over the NMOS row and over the PMOS row
            below = top_n - 0.3
            above = bottom_p + 0.3
            signal_y = []
            for index in range(clock_rows, band["row_count"]):
                if band["row_sides"][index] == "below":
                    signal_y.append(below)
                    below -= PITCH
                else:
                    signal_y.append(above)
                    above += PITCH
            shift = max(0.0, 0.3 - min(signal_y + [0.3]))
            height = max(rail_p[1], max(signal_y + [0.0])) + 0.3 + shift
            band.update(y=y, height=height, top_n=y + shift + top_n, bottom_p=y + shift + bottom_p,
                        rail_n=(y + shift + rail_n[0], y + shift + rail_n[1]),
                        rail_p=(y + shift + rail_p[0], y + shift + rail_p[1]))
            band["row_y"] = [y + shift + value for value in clock_y + signal_y]
            y += height + BAND_GAP
        self.height = y - BAND_GAP

    # draw one transistor with its gate contact, via pads and rail straps
    def draw_device(self, band, device, mirrored, x0):
        spec = device.spec
        p_type = spec["kind"] == "p"
        pitch = device.pitch
        if p_type:
            base = band["bottom_p"]
            rail = band["rail_p"][0] - base + 0.1
            trans = db.DTrans(2, True, x0 + pitch, base) if mirrored else db.DTrans(0, False, x0, base)
        else:
            base = band["top_n"]
            rail = base - band["rail_n"][1] + 0.1
            trans = db.DTrans(2, False, x0 + pitch, base) if mirrored else db.DTrans(0, True, x0, base)
        self.top.insert(db.DCellInstArray(device.cell.cell_index(), trans))

        def local_box(layer, x1, y1, x2, y2):
            shape = db.DBox(x1, y1, x2, y2).transformed(trans)
            self.box(layer, shape.left, shape.bottom, shape.right, shape.top)

        def pin(net, x, y):
            point = trans * db.DPoint(x, y)
            self.pins.setdefault((band["name"], net), []).append((point.x, point.y))
            self.via(VIA1, point.x, point.y)

        # contact the gate below the active, join the fingers, run M1 over to the gate column
        first, last = device.polys[0], device.polys[-1]
        for left, right, poly_bottom in device.polys:
            local_box(GATPOLY, left, GATE_Y, right, poly_bottom)
        centre = (last[0] + last[1]) / 2
        local_box(GATPOLY, min(first[0], centre - 0.15), GATE_Y - 0.15, centre + 0.15, GATE_Y + 0.15)
        local_box(CONT, centre - 0.08, GATE_Y - 0.08, centre + 0.08, GATE_Y + 0.08)
        (_, gate_x), = [(name, x) for name, x in device.terminals if name == "g"]
        local_box(METAL1, centre - 0.13, GATE_Y - PAD, gate_x + PAD, GATE_Y + PAD)
        pin(spec["g"], gate_x, GATE_Y)

        # strap supply strips to the rail, put via pads at the gate end of the others
        supply = "vdd" if p_type else "vss"
        strips = [(name, x) for name, x in device.terminals if name != "g"]
        for (terminal, x), (strip_left, strip_right) in zip(strips, device.strips):
            net = spec[terminal]
            if net in ("vdd", "vss"):
                if net != supply:
                    raise SystemExit(f"tx_mux41.py: {spec['name']} has {terminal} on {net}")
                local_box(METAL1, strip_left, device.height - 0.1, strip_right, rail)
                continue
            local_box(METAL1, x - PAD, 0, x + PAD, 2 * PAD + 0.06)
            pin(net, x, PAD)
        if spec["b"] != supply:
            raise SystemExit(f"tx_mux41.py: {spec['name']} bulk is on {spec['b']}")

    # draw the rails, ties and well of one band
    def draw_supplies(self, band, left_strap, right_strap):
        x0, x1 = band["x0"], band["x1"]
        rail_p, rail_n = band["rail_p"], band["rail_n"]
        self.box(METAL1, left_strap, rail_p[0], x1 + 0.5, rail_p[1])
        self.box(METAL1, x0 - 0.5, rail_n[0], right_strap, rail_n[1])
        self.box(NWELL, x0 - 0.6, band["bottom_p"] - 0.31, x1 + 0.6, rail_p[1] + 0.3)
        ntap = self.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        ptap = self.layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        count = int((x1 - x0 - 2) / 6) + 1
        for index in range(count):
            x = round(x0 + 0.5 + index * (x1 - x0 - 2) / max(count - 1, 1), 2)
            self.top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(x, (rail_p[0] + rail_p[1]) / 2 - 0.5)))
            self.top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(x, (rail_n[0] + rail_n[1]) / 2 - 0.5)))

    # draw M2 stubs to the rows, M3 rows and M4 spines
    def draw_wiring(self, x_min, x_max):
        reach = {}
        for band in BANDS:
            for net, (left, right) in band["spans"].items():
                y = band["row_y"][band["row_of"][net]]
                xs = [x for x, _ in self.pins.get((band["name"], net), [])]
                if net in self.spines:
                    xs.append(self.spines[net])
                    self.via(VIA3, self.spines[net], y)
                    reach.setdefault(net, []).append(y)
                if net in band["clocks"]:
                    xs += [band["x0"], band["x1"]]
                start, end = min(xs) - VIA_END, max(xs) + VIA_END
                if end - start < MIN_WIRE:
                    end = start + MIN_WIRE
                self.box(METAL3, start, y - WIRE / 2, end, y + WIRE / 2)
                for x, pin_y in self.pins.get((band["name"], net), []):
                    self.via(VIA2, x, y)
                    low, high = min(pin_y, y) - VIA_END, max(pin_y, y) + VIA_END
                    if high - low < MIN_WIRE:
                        middle = (low + high) / 2
                        low, high = middle - MIN_WIRE / 2, middle + MIN_WIRE / 2
                    self.box(METAL2, x - WIRE / 2, low, x + WIRE / 2, high)

        top, bottom = self.height + 0.5, -0.5

        # Run every phase spine from the lowest to the highest phase row,
        # so all eight have the same length whatever their row order.
        clock_low = min(y for net in CLOCKS for y in reach[net])
        clock_high = max(y for net in CLOCKS for y in reach[net])
        for net in CLOCKS:
            reach[net] += [clock_low, clock_high]

        for net, x in self.spines.items():
            ys = reach[net]
            low, high = min(ys) - VIA_END, max(ys) + VIA_END
            if net in TOP_PORTS:
                high = top
            if net in BOTTOM_PORTS:
                low = bottom
            self.box(METAL4, x - WIRE / 2, low, x + WIRE / 2, high)
            if net in TOP_PORTS:
                self.label(net, METAL4_PIN, METAL4_TEXT, x - WIRE / 2, top - 0.5, x + WIRE / 2, top)
            if net in BOTTOM_PORTS:
                self.label(net, METAL4_PIN, METAL4_TEXT, x - WIRE / 2, bottom, x + WIRE / 2, bottom + 0.5)

        # Take each phase out past the side of the pulse band on Metal5.
        # Every wire ends SIDE_END from the axis, past its spine, so all
        # eight have the same length. The wires end 18 um past the band, so
        # that each phase keeps, within 0.4 fF, the load on which tx_clkbuf
        # was balanced. Wires to the block's edge added 2 fF to every phase,
        # which tx_clkbuf's light chains felt three times as much as its
        # heavy ones.
        pulse_band, = [band for band in BANDS if band["name"] == "pulses"]
        middle = pulse_band["y"] + pulse_band["height"] / 2
        reach_x = pulse_band["x1"] + 18.0
        for net, side in SIDE_PORTS.items():
            x = self.spines[net]
            rank = sorted(abs(self.spines[other]) for other in CLOCKS if SIDE_PORTS[other] == side).index(abs(x))
            y = middle + (rank - 1.5) * SIDE_PITCH
            self.via(VIA4, x, y)
            if side == "left":
                self.box(METAL5, -reach_x, y - WIRE / 2, -SIDE_END, y + WIRE / 2)
                self.label(net, METAL5_PIN, METAL5_TEXT, -reach_x, y - WIRE / 2, -reach_x + 0.5, y + WIRE / 2)
            else:
                self.box(METAL5, SIDE_END, y - WIRE / 2, reach_x, y + WIRE / 2)
                self.label(net, METAL5_PIN, METAL5_TEXT, reach_x - 0.5, y - WIRE / 2, reach_x, y + WIRE / 2)

        # Ground the shield rows on the vss strap at the right edge
        tie = x_max - 0.6
        for band in BANDS:
            for row in band.get("shield_rows", []):
                y = band["row_y"][row]
                self.box(METAL3, band["x0"] - VIA_END, y - WIRE / 2, tie + VIA_END, y + WIRE / 2)
                self.via(VIA2, tie, y)
                self.box(METAL2, tie - WIRE / 2, y - MIN_WIRE / 2, tie + WIRE / 2, y + MIN_WIRE / 2)
                self.via(VIA1, tie, y)

    def build(self):
        print("tx_mux41.py: reading", os.path.relpath(SCHEMATIC, ROOT), f"({len(self.order)} transistors)")
        self.place_columns()
        self.place_spines()
        self.place_rows()
        x_min = min(band["x0"] for band in BANDS) - 3.0
        x_max = max(band["x1"] for band in BANDS) + 3.0
        left_strap, right_strap = x_min + 1.2, x_max - 1.2
        for band in BANDS:
            print(f"tx_mux41.py: band {band['name']}, {len(band['slots'])} devices, "
                  f"{band['row_count']} rows, {band['x1'] - band['x0']:.2f} x {band['height']:.2f} um")
            for device, mirrored, x0 in band["slots"]:
                self.draw_device(band, device, mirrored, x0)
            self.draw_supplies(band, left_strap, right_strap)
        self.draw_wiring(x_min, x_max)

        # join the rails, vdd on the left edge and vss on the right
        self.box(METAL1, x_min, -0.5, left_strap, self.height + 0.5)
        self.box(METAL1, right_strap, -0.5, x_max, self.height + 0.5)
        self.label("vdd", METAL1_PIN, METAL1_TEXT, x_min, self.height - 0.5, left_strap, self.height + 0.5)
        self.label("vss", METAL1_PIN, METAL1_TEXT, right_strap, -0.5, x_max, 0.5)

        missing = [port for port in PORTS if port not in self.spines and port not in ("vdd", "vss")]
        missing += [port for port in PORTS if port not in TOP_PORTS + BOTTOM_PORTS + list(SIDE_PORTS) + ["vdd", "vss"]]
        if missing:
            raise SystemExit(f"tx_mux41.py: ports not drawn {missing}")
        bbox = self.top.dbbox()
        print(f"tx_mux41.py: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
        os.makedirs(os.path.dirname(os.path.abspath(self.out_path)), exist_ok=True)
        self.layout.write(self.out_path)
        print("tx_mux41.py: wrote", self.out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: tx_mux41.py OUT.gds")
    Block(sys.argv[1]).build()
