# tx_clkbuf layout

import os
import re
import sys

import klayout.db as db

technology = os.environ.get("KLAYOUT_PATH") or sys.exit("tx_clkbuf.py: set KLAYOUT_PATH to the kit's klayout folder")
sys.path[0:0] = [os.path.join(technology, "python"),
                 os.path.join(technology, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "tx_clkbuf.sp")

PORTS = ["vdd", "vss", "ck0_in", "ck90_in", "ck180_in", "ck270_in", "ck0", "ck90", "ck180", "ck270",
         "ckb0", "ckb90", "ckb180", "ckb270", "ckdiv"]

# Chains from left to right in the order of their outputs at tx_mux41's
# phase spines (ck0 ckb180, ck90 ckb270, ck180 ckb0, ck270 ckb90). Each
# chain is named by its input phase and drives the phase opposite it.
CHAINS = ["180", "270", "0", "90"]

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
METAL1_PIN, METAL1_TEXT = (8, 2), (8, 25)
METAL4_PIN, METAL4_TEXT = (50, 2), (50, 25)

# wiring rules in um
GRID = 0.005
PITCH = 0.5          # M2 columns, M3 rows and M4 spines
WIRE = 0.2
VIA = 0.19
VIA_END = 0.15       # wire end past a via centre, keeps the 0.05 endcap
MAX_FINGER = 3.0     # um, wider devices are drawn as fingers
MIN_WIRE = 0.75      # keeps M2 to M4 pieces above their minimum area
GATE_Y = -0.42       # poly contact centre, below the active
PAD = 0.145          # half of a 0.29 um M1 via pad
CHAIN_GAP = 2.0
OUT_STUB = 1.5

# M3 rows between the NMOS and the PMOS row, from the NMOS side up
ROWS = ["in", "a", "b", "div", "out"]


def read_devices(path):
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "tx_clkbuf"
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if not words[0].lower().startswith("x"):
                raise SystemExit(f"tx_clkbuf.py: {words[0]} is no kit transistor, which the script does not draw")
            name, drain, gate, source, bulk, model = words[:6]
            sizes = dict(re.findall(r"(\w+)=(\S+)", line))
            kind = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[model]
            devices[name] = dict(name=name, kind=kind, d=drain, g=gate, s=source, b=bulk,
                                 w=sizes["w"], l=sizes["l"])
    if not devices:
        raise SystemExit(f"tx_clkbuf.py: no transistors read from {path}")
    return devices


def um(value):
    scale = {"u": 1.0, "n": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


class Device:

    def __init__(self, layout, spec):
        self.spec = spec
        width = um(spec["w"])
        fingers = max(1, -int(-width // MAX_FINGER))
        least = fingers
        while abs(width / fingers * 100 - round(width / fingers * 100)) > 1e-6:
            fingers += 1
            if fingers > least + 8:
                raise SystemExit(f"tx_clkbuf.py: {spec['name']} w={spec['w']} splits into no 10 nm fingers")
        cell = layout.create_cell("pmos" if spec["kind"] == "p" else "nmos", "SG13_dev",
                                  {"w": spec["w"], "l": spec["l"], "ng": str(fingers)})
        if cell is None:
            raise SystemExit("tx_clkbuf.py: the SG13_dev PCells did not load")
        self.cell = cell
        strips = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged().each(),
                        key=lambda box: box.bbox().left)
        polys = sorted(db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged().each(),
                       key=lambda box: box.bbox().left)
        active = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).bbox()
        if len(strips) != fingers + 1 or len(polys) != fingers:
            raise SystemExit(f"tx_clkbuf.py: {spec['name']} PCell drew {len(strips)} strips for {fingers} fingers")
        dbu = layout.dbu
        self.strips = [(box.bbox().left * dbu, box.bbox().right * dbu) for box in strips]
        self.polys = [(box.bbox().left * dbu, box.bbox().right * dbu, box.bbox().bottom * dbu) for box in polys]
        self.height = active.height() * dbu

        # alternate drain and source over the strips, gate column right of the last
        centres = [(a + b) / 2 for a, b in self.strips]
        self.terminals = [("ds"[index % 2], x) for index, x in enumerate(centres)]
        self.terminals.append(("g", centres[-1] + PITCH))
        self.pitch = round(centres[-1] + 2 * PITCH - centres[0] + 0.005, 2)


class Block:

    def __init__(self, out_path):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tx_clkbuf")
        self.out_path = out_path
        self.devices = read_devices(SCHEMATIC)
        self.slots = []          # (device, mirrored, x0)
        self.pins = {}           # net -> [(x, y)]
        self.nets = {}           # net -> (row, spine x or None, spine end "top", "bottom" or None)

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

    def device(self, name):
        if name not in self.devices:
            raise SystemExit(f"tx_clkbuf.py: {name} is not in the schematic")
        return Device(self.layout, self.devices[name])

    # place one chain: complement driver mirrored, input, middle and divider stages, true driver
    def place_chain(self, chain, x, spare):
        complement = self.devices[f"xdb{chain}n"]["d"]
        true = self.devices[f"xdt{chain}n"]["d"]
        source = self.devices[f"xi{chain}n"]["g"]
        divider = self.devices[f"xck{chain}n"]["d"]

        # Each output spine stands OUT_STUB from the outermost drain strip
        # of its PMOS driver, the complement's mirrored on the left.
        outer = self.device(f"xdb{chain}p")
        drains = [local for terminal, local in outer.terminals if terminal == "d"]
        self.nets[complement] = ("out", x + PITCH, "top")
        x = x + PITCH + OUT_STUB - (outer.pitch - max(drains))
        for name in (f"xdb{chain}p", f"xdb{chain}n"):
            device = outer if name.endswith("p") else self.device(name)
            self.slots.append((device, True, x))
            x += device.pitch
        self.nets[source] = ("in", x + PITCH, "bottom")
        x += 2 * PITCH
        stages = [f"xi{chain}n", f"xi{chain}p", f"xm{chain}n", f"xm{chain}p"]
        stages += [name for name in (f"xla{chain}n", f"xla{chain}p", f"xlb{chain}n", f"xlb{chain}p") if name in self.devices]
        for name in stages + [f"xck{chain}n", f"xck{chain}p"]:
            device = self.device(name)
            self.slots.append((device, False, x))
            x += device.pitch

        # The dummy chains load their divider inverter with gates in this
        # slot, and the divider chain leaves it empty, so that it keeps the
        # spacing of the other heavy chain.
        if f"xld{chain}n" in self.devices:
            for name in (f"xld{chain}n", f"xld{chain}p"):
                device = self.device(name)
                self.slots.append((device, False, x))
                x += device.pitch
        else:
            x += spare

        # The dummy divider outputs run the same M4 spine as ckdiv, unlabelled.
        self.nets[divider] = ("div", x + PITCH, "bottom")
        x += 2 * PITCH
        for name in (f"xdt{chain}n", f"xdt{chain}p"):
            device = self.device(name)
            self.slots.append((device, False, x))
            x += device.pitch
        drains = [local for terminal, local in device.terminals if terminal == "d"]
        spine = x - device.pitch + max(drains) + OUT_STUB
        self.nets[true] = ("out", spine, "top")
        x = max(x, spine) + PITCH
        for net in (f"a{chain}", f"b{chain}"):
            self.nets[net] = (net[0], None, None)
        return x

    def place(self):
        spare = max(self.device(f"xld{chain}n").pitch + self.device(f"xld{chain}p").pitch
                    for chain in CHAINS if f"xld{chain}n" in self.devices)
        x = 0.0
        self.chain_x = []
        for chain in CHAINS:
            start = x
            x = self.place_chain(chain, x, spare)
            self.chain_x.append((chain, start, x))
            x += CHAIN_GAP
        self.x0, self.x1 = 0.0, x - CHAIN_GAP
        drawn = sorted(device.spec["name"] for device, _, _ in self.slots)
        if drawn != sorted(self.devices):
            raise SystemExit(f"tx_clkbuf.py: drawn {len(drawn)} devices, schematic has {len(self.devices)}, "
                             f"left out {sorted(set(self.devices) - set(drawn))}")

    # stack the band: vss rail, NMOS row, signal rows, PMOS row, vdd rail
    def place_rows(self):
        width_n = max(d.height for d, _, _ in self.slots if d.spec["kind"] == "n")
        width_p = max(d.height for d, _, _ in self.slots if d.spec["kind"] == "p")
        self.rail_n = (0.2, 1.4)
        self.top_n = self.rail_n[1] + 0.5 + width_n
        self.row_y = {row: self.top_n - GATE_Y + 0.1 + index * PITCH for index, row in enumerate(ROWS)}
        self.bottom_p = self.row_y[ROWS[-1]] - GATE_Y + 0.1
        self.rail_p = (self.bottom_p + width_p + 0.5, self.bottom_p + width_p + 1.7)
        self.y0, self.y1 = -0.5, self.rail_p[1] + 0.5

    @staticmethod
    def column_x(device, mirrored, x0, local):
        return x0 + device.pitch - local if mirrored else x0 + local

    # draw one transistor with its gate contact, via pads and rail straps
    def draw_device(self, device, mirrored, x0):
        spec = device.spec
        p_type = spec["kind"] == "p"
        pitch = device.pitch
        if p_type:
            base = self.bottom_p
            rail = self.rail_p[0] - base + 0.1
            trans = db.DTrans(2, True, x0 + pitch, base) if mirrored else db.DTrans(0, False, x0, base)
        else:
            base = self.top_n
            rail = base - self.rail_n[1] + 0.1
            trans = db.DTrans(2, False, x0 + pitch, base) if mirrored else db.DTrans(0, True, x0, base)
        self.top.insert(db.DCellInstArray(device.cell.cell_index(), trans))

        def local_box(layer, x1, y1, x2, y2):
            shape = db.DBox(x1, y1, x2, y2).transformed(trans)
            self.box(layer, shape.left, shape.bottom, shape.right, shape.top)

        def pin(net, x, y):
            point = trans * db.DPoint(x, y)
            self.pins.setdefault(net, []).append((point.x, point.y))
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
                    raise SystemExit(f"tx_clkbuf.py: {spec['name']} has {terminal} on {net}")
                local_box(METAL1, strip_left, device.height - 0.1, strip_right, rail)
                continue
            local_box(METAL1, x - PAD, 0, x + PAD, 2 * PAD + 0.06)
            pin(net, x, PAD)
        if spec["b"] != supply:
            raise SystemExit(f"tx_clkbuf.py: {spec['name']} bulk is on {spec['b']}")

    # draw the rails, ties and well
    def draw_supplies(self):
        x0, x1 = self.x0, self.x1
        self.box(METAL1, x0 - 0.5, self.rail_p[0], x1 + 0.5, self.rail_p[1])
        self.box(METAL1, x0 - 0.5, self.rail_n[0], x1 + 0.5, self.rail_n[1])
        self.box(NWELL, x0 - 0.6, self.bottom_p - 0.31, x1 + 0.6, self.rail_p[1] + 0.3)
        ntap = self.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        ptap = self.layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        count = int((x1 - x0 - 2) / 6) + 1
        for index in range(count):
            x = round(x0 + 0.5 + index * (x1 - x0 - 2) / max(count - 1, 1), 2)
            self.top.insert(db.DCellInstArray(ntap.cell_index(), db.DTrans(x, (self.rail_p[0] + self.rail_p[1]) / 2 - 0.5)))
            self.top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(x, (self.rail_n[0] + self.rail_n[1]) / 2 - 0.5)))
        self.label("vdd", METAL1_PIN, METAL1_TEXT, x0 - 0.5, self.rail_p[0], x0 + 1.5, self.rail_p[1])
        self.label("vss", METAL1_PIN, METAL1_TEXT, x0 - 0.5, self.rail_n[0], x0 + 1.5, self.rail_n[1])

    # draw M2 stubs to the rows, M3 rows and M4 spines to the block's edges
    def draw_wiring(self):
        self.route_um = {}
        for net, pins in self.pins.items():
            if net not in self.nets:
                raise SystemExit(f"tx_clkbuf.py: net {net} has no row")
            row, spine, end = self.nets[net]
            y = self.row_y[row]
            xs = [x for x, _ in pins] + ([spine] if spine is not None else [])
            start, stop = min(xs) - VIA_END, max(xs) + VIA_END
            if stop - start < MIN_WIRE:
                stop = start + MIN_WIRE
            self.box(METAL3, start, y - WIRE / 2, stop, y + WIRE / 2)
            for x, pin_y in pins:
                self.via(VIA2, x, y)
                low, high = min(pin_y, y) - VIA_END, max(pin_y, y) + VIA_END
                if high - low < MIN_WIRE:
                    middle = (low + high) / 2
                    low, high = middle - MIN_WIRE / 2, middle + MIN_WIRE / 2
                self.box(METAL2, x - WIRE / 2, low, x + WIRE / 2, high)
            if spine is None:
                continue
            self.via(VIA3, spine, y)
            edge = self.y1 if end == "top" else self.y0
            past = -VIA_END if end == "top" else VIA_END
            self.box(METAL4, spine - WIRE / 2, y + past, spine + WIRE / 2, edge)
            if end == "top":
                outer = max(abs(x - spine) for x, _ in pins if abs(x - spine) <= OUT_STUB + 1e-6)
                self.route_um[net] = outer + abs(edge - y)
            else:
                self.route_um[net] = abs(edge - y)
            if net in PORTS:
                inward = -0.5 if end == "top" else 0.5
                self.label(net, METAL4_PIN, METAL4_TEXT, spine - WIRE / 2, edge + inward, spine + WIRE / 2, edge)

    def build(self):
        print("tx_clkbuf.py: reading", os.path.relpath(SCHEMATIC, ROOT), f"({len(self.devices)} transistors)")
        self.place()
        self.place_rows()
        for device, mirrored, x0 in self.slots:
            self.draw_device(device, mirrored, x0)
        self.draw_supplies()
        self.draw_wiring()
        for chain, start, stop in self.chain_x:
            print(f"tx_clkbuf.py: chain {chain} from x = {start:.2f} to {stop:.2f} um")

        # check the ports and the output routes
        missing = [port for port in PORTS if port not in ("vdd", "vss") and port not in self.route_um]
        if missing:
            raise SystemExit(f"tx_clkbuf.py: ports not drawn {missing}")
        outputs = {net: self.route_um[net] for net in PORTS if self.nets.get(net, (None, None, None))[2] == "top"}
        if max(outputs.values()) - min(outputs.values()) > 0.01:
            raise SystemExit(f"tx_clkbuf.py: output routes differ {outputs}")
        print(f"tx_clkbuf.py: every output route from its outer driver strip to the top edge {min(outputs.values()):.2f} um")

        bbox = self.top.dbbox()
        print(f"tx_clkbuf.py: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
        os.makedirs(os.path.dirname(os.path.abspath(self.out_path)), exist_ok=True)
        self.layout.write(self.out_path)
        print("tx_clkbuf.py: wrote", self.out_path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: tx_clkbuf.py OUT.gds")
    Block(sys.argv[1]).build()
