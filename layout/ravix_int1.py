import os
import klayout.db as db

# DEVICE TABLE
# Device, length, total width, fingers and nets, as in the schematics. Nets are d g s b for MOS,
# top bottom for capacitors and the two ends for resistors.
OTA1 = {
    "XMT": ("pmos", "2u", "114u", 19, "tail vp2 vdd vdd"),
    "XM1": ("pmos", "0.5u", "160u", 16, "fp inp tail tail"),
    "XM2": ("pmos", "0.5u", "160u", 16, "fn inn tail tail"),
    "XM3": ("nmos", "2u", "136u", 14, "fp vn2 vss vss"),
    "XM4": ("nmos", "2u", "136u", 14, "fn vn2 vss vss"),
    "XM3C": ("nmos", "1u", "20u", 4, "xp vnc fp vss"),
    "XM4C": ("nmos", "1u", "20u", 4, "xn vnc fn vss"),
    "XMTP": ("pmos", "1u", "4u", 1, "xp vbp vdd vdd"),
    "XMTN": ("pmos", "1u", "4u", 1, "xn vbp vdd vdd"),
    "XMSP": ("pmos", "0.75u", "12u", 4, "xp cmp vdd vdd"),
    "XMSN": ("pmos", "0.75u", "12u", 4, "xn cmp vdd vdd"),
    "XM5": ("pmos", "0.5u", "120u", 16, "outp xp vdd vdd"),
    "XM6": ("pmos", "0.5u", "120u", 16, "outn xn vdd vdd"),
    "XM7": ("nmos", "2u", "200u", 20, "outp vn2 vss vss"),
    "XM8": ("nmos", "2u", "200u", 20, "outn vn2 vss vss"),
    "XRZP": ("rppd", "5u", "1u", 1, "xp zp"),
    "XRZN": ("rppd", "5u", "1u", 1, "xn zn"),
    "XCCP": ("cmim", "29.44u", "29.44u", 1, "zp outp"),
    "XCCN": ("cmim", "29.44u", "29.44u", 1, "zn outn"),
    "XMPB2": ("pmos", "1u", "4u", 1, "vn2 vbp vdd vdd"),
    "XMNB2": ("nmos", "2u", "10u", 1, "vn2 vn2 vss vss"),
    "XMPB": ("pmos", "1u", "4u", 1, "vnc vbp vdd vdd"),
    "XMNB": ("nmos", "1u", "4u", 1, "vnc vnc nb vss"),
    "XMNBS": ("nmos", "2u", "8u", 2, "nb nb vss vss"),
    "XMPR": ("pmos", "1u", "16u", 4, "vcmr vbp vdd vdd"),
    "XMNR": ("nmos", "2u", "45u", 9, "vcmr vcmr vss vss"),
    "XMNP2": ("nmos", "1u", "2u", 1, "np2 vbn vss vss"),
    "XMNP2C": ("nmos", "0.5u", "4u", 1, "vp2 vnc np2 vss"),
    "XMPP2": ("pmos", "2u", "6u", 1, "vp2 vp2 vdd vdd"),
    "XMNC": ("nmos", "2u", "40u", 8, "cn ctrl vss vss"),
    "XMNCC": ("nmos", "1u", "20u", 4, "cmp vnc cn vss"),
    "XMPD": ("pmos", "0.75u", "12u", 4, "cmp cmp vdd vdd"),
    "XML": ("nmos", "20u", "0.15u", 1, "ctrl vnc vcmr vss"),
    "XCSP": ("cmim", "11.55u", "11.55u", 1, "outp ctrl"),
    "XCSN": ("cmim", "11.55u", "11.55u", 1, "outn ctrl"),
    "XCRP": ("cmim", "8.165u", "8.165u", 1, "tp bp"),
    "XCRN": ("cmim", "8.165u", "8.165u", 1, "tn bn"),
    "XS1": ("nmos", "0.5u", "2u", 1, "tp p1 outp vss"),
    "XS2": ("nmos", "0.5u", "0.4u", 1, "bp p1 ctrl vss"),
    "XS3": ("nmos", "0.5u", "2u", 1, "tn p1 outn vss"),
    "XS4": ("nmos", "0.5u", "0.4u", 1, "bn p1 ctrl vss"),
    "XS5": ("nmos", "0.5u", "2u", 1, "tp p2 vocm vss"),
    "XS6": ("nmos", "0.5u", "0.4u", 1, "bp p2 vcmr vss"),
    "XS7": ("nmos", "0.5u", "2u", 1, "tn p2 vocm vss"),
    "XS8": ("nmos", "0.5u", "0.4u", 1, "bn p2 vcmr vss"),
    "XDC": ("nmos", "0.5u", "0.8u", 1, "ctrl p2 ctrl vss"),
}

UNIT_CAP = "18.2u"
SC1 = {
    # The switches are drawn in fingers of 4 um, where the schematic gives one.
    "XS1P": ("nmos", "0.5u", "12u", 3, "tsp p1 vicm vss"),
    "XS1N": ("nmos", "0.5u", "12u", 3, "tsn p1 vicm vss"),
    "XS2P": ("nmos", "0.5u", "16u", 4, "bsp p1d vinp vss"),
    "XS2N": ("nmos", "0.5u", "16u", 4, "bsn p1d vinn vss"),
    "XS3P": ("nmos", "0.5u", "24u", 6, "tsp p2 gn vss"),
    "XS3N": ("nmos", "0.5u", "24u", 6, "tsn p2 gp vss"),
    "XS4P": ("nmos", "0.5u", "24u", 6, "bsp selp refp vss"),
    "XS4N": ("nmos", "0.5u", "16u", 4, "bsn selp refn vss"),
    "XS5P": ("nmos", "0.5u", "16u", 4, "bsp seln refn vss"),
    "XS5N": ("nmos", "0.5u", "24u", 6, "bsn seln refp vss"),
    "XAP": ("sg13g2_and2_2", "", "", 1, "selp v1 p2d"),
    "XAN": ("sg13g2_and2_2", "", "", 1, "seln v1b p2d"),
}
UNIT_NETS = {"CSP": "tsp bsp", "CSN": "tsn bsn", "CIP": "gn outp", "CIN": "gp outn", "DUM": "vss vss"}

# Common-centroid array of the unit capacitors: rows 2 and 3 are rows 1 and 0 turned by 180
# degrees, so every group has its centroid at the centre. A ring of DUM units, both plates on
# vss, surrounds it.
ARRAY_HALF = ["CIP CIN CSP CIP CSN CIN CIP",
              "CIN CIP CSN CIN CSP CIP CIN"]

OTA1_PORTS = "vdd vss inp inn outp outn vocm vbn vbp p1 p2"
OTA1_PROBES = "ctrl cmp vcmr xp xn"
SC1_PORTS = "vdd vss vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn"
INT1_PORTS = "vdd vss vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp outp outn"

# LAYERS
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
     "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
     "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "m3text": (30, 25),
     "m2text": (10, 25)}

BUS_W = 0.6
ROW_PITCH = 1.2      # buses of a transistor row, within 20 um of its tap
BUS_PITCH = 2.0      # capacitor channels and the assembly
TRUNK_PITCH = 2.5

# NET ORDER
# Buses and trunks follow one order a cell, which keeps the two halves of every differential pair
# apart and each summing node beside its own side's nets, where coupling only adds to its own
# capacitors.
OTA1_ORDER = ("inp vdd outp vocm xp fp p1 ctrl cmp cn vcmr tp bp zp vbn tail vp2 np2 vn2 vnc nb zn bn tn vbp p2 fn xn"
              " outn vss inn").split()
SC1_ORDER = "gp tsn bsn outn vinn refn vicm v1 v1b p1 p1d selp seln p2 p2d vdd vss refp vinp outp bsp tsp gn".split()

# The summing nodes' trunks stand side by side with vss between them, so that their buses are equally long.
SC1_TRUNKS = "tsn bsn outn vinn refn vicm v1 v1b p1 p1d selp seln p2 p2d vdd gp vss gn refp vinp outp bsp tsp".split()
INT1_ORDER = "gp vdd outp p1 p2 outn vss gn".split()


def um(text):
    return float(text.rstrip("u"))


def snap(value, grid=0.005):
    return round(value / grid) * grid


class Block:
    def __init__(self, layout, name, order=()):
        self.layout = layout
        self.order = list(order)
        self.cell = layout.create_cell(name)
        self.lib = db.Library.library_by_name("SG13_dev")
        self.y = 0.0
        self.width = 0.0
        self.buses = {}
        self.fingers = {}
        self.blocked = []
        self.layers = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def ordered(self, nets):
        nets = list(dict.fromkeys(nets))
        return sorted(nets, key=lambda n: self.order.index(n) if n in self.order else len(self.order))

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.cell.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, params, x, y, rotation=0):
        index = self.layout.add_pcell_variant(self.lib, self.lib.layout().pcell_id(name), params)
        transform = db.DCplxTrans(1, rotation, False, snap(x, 0.01), snap(y, 0.01))
        self.cell.insert(db.DCellInstArray(index, transform))
        return self.layout.cell(index), transform

    def shapes_of(self, cell, layer, transform):
        boxes = {}
        for shape in cell.shapes(self.layers[layer]).each():
            box = shape.dbbox().transformed(transform)
            boxes[(round(box.left, 3), round(box.bottom, 3))] = box
        return sorted(boxes.values(), key=lambda b: (b.left, b.bottom))

    def via(self, name, x, y, lower, upper, size=0.19, pad=0.29, upper_pad=None):
        x, y = snap(x, 0.01), snap(y, 0.01)
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer, half in ((lower, pad / 2), (upper, (upper_pad or pad) / 2)):
            self.box(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, top):
        # Via stack from Metal5 or TopMetal1 down to a Metal2 bus
        if top == "tm1":
            x, y = snap(x, 0.01), snap(y, 0.01)
            self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            self.box("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.via("via4", x, y, "m4", "m5", pad=0.6)
        self.via("via3", x, y, "m3", "m4", pad=0.6)
        self.via("via2", x, y, "m2", "m3", pad=0.6)

    # MOS ROW
    # Gate buses run below the devices and source/drain buses above, in Metal2. Every finger's
    # Metal1 strip rises to its own net's bus; the supply bus lies on the tap strip at the top.
    def mos_row(self, table, units, kind, supply):
        placed = []
        x = 1.0
        for name, fingers in units:
            device, length, width, ng, nets = table[name]
            finger = um(width) / ng
            params = {"w": "%.4gu" % (finger * fingers), "l": length, "ng": str(fingers)}
            if device == "rppd":
                params = {"w": width, "l": length, "b": "0"}
            placed.append((name, device, params, nets.split(), x))
            cell = self.layout.cell(self.layout.add_pcell_variant(self.lib, self.lib.layout().pcell_id(device), params))
            x += (um(length) + 4.3) if device == "rppd" else cell.dbbox().width() + 2.0
            self.fingers[name] = self.fingers.get(name, 0) + fingers
        row_end = x

        gates = self.ordered(n[1] for _, device, _, n, _ in placed if device != "rppd")
        gate_y = {net: self.y + 1.0 + i * ROW_PITCH for i, net in enumerate(gates)}
        base = self.y + 1.0 + len(gates) * ROW_PITCH + 1.2

        terminals = []
        top = base
        for name, device, params, nets, x0 in placed:
            if device == "rppd":
                cell, transform = self.pcell(device, params, x0 + um(params["l"]) + 0.6, base + 0.2, 90)
                pads = self.shapes_of(cell, "m1", transform)
                for pad, net in zip(sorted(pads, key=lambda b: b.center().x), nets[:2]):
                    terminals.append((pad.center().x, pad.top, net))
                top = max(top, max(p.top for p in pads))
                continue
            cell, transform = self.pcell(device, params, x0, base)
            strips = self.shapes_of(cell, "m1", transform)
            merged = {}
            for strip in strips:
                key = round(strip.center().x, 2)
                merged[key] = strip if key not in merged else merged[key] + strip
            strips = [merged[k] for k in sorted(merged)]
            for i, strip in enumerate(strips):
                terminals.append((strip.center().x, strip.top, nets[2] if i % 2 == 0 else nets[0]))
                top = max(top, strip.top)

            polys = self.shapes_of(cell, "poly", transform)
            left = min(p.left for p in polys)
            right = max(p.right for p in polys)
            g0 = min(p.bottom for p in polys)
            self.box("poly", left, g0 - 0.5, right, g0)
            count = int((right - left - 0.30) / 0.36) + 1
            start = (left + right) / 2 - (count - 1) * 0.18
            for k in range(count):
                cx = start + k * 0.36
                self.box("cont", cx - 0.08, g0 - 0.39, cx + 0.08, g0 - 0.23)
            self.box("m1", left, g0 - 0.44, right, g0 - 0.18)
            gx = (left + right) / 2
            gy = gate_y[nets[1]]
            self.box("m1", gx - 0.08, g0 - 0.44, gx + 0.08, gy)
            self.via("via1", gx, gy, "m1", "m2")
            self.connect(nets[1], gy, gx)

        sd_nets = self.ordered(n for _, _, n in terminals if n != supply)
        sd_y = {net: top + 1.0 + i * ROW_PITCH for i, net in enumerate(sd_nets)}
        tap_y = top + 1.0 + len(sd_nets) * ROW_PITCH + 0.3
        sd_y[supply] = tap_y
        for tx, ty, net in terminals:
            self.box("m1", tx - 0.08, ty - 0.1, tx + 0.08, sd_y[net])
            if net != supply:
                self.via("via1", tx, sd_y[net], "m1", "m2")
                self.connect(net, sd_y[net], tx)

        # Tap strip under the supply bus, with a via every 4 um
        self.box("activ", 0.5, tap_y - 0.4, row_end, tap_y + 0.4)
        for k in range(int((row_end - 0.8) / 0.36)):
            cx = 0.78 + k * 0.36
            self.box("cont", cx - 0.08, tap_y - 0.08, cx + 0.08, tap_y + 0.08)
        self.box("m1", 0.5, tap_y - 0.4, row_end, tap_y + 0.4)
        for k in range(int((row_end - 1.0) / 4.0) + 1):
            cx = 1.0 + k * 4.0
            self.via("via1", cx, tap_y, "m1", "m2")
        self.connect(supply, tap_y, 1.0)
        self.connect(supply, tap_y, row_end - 1.0)
        if kind == "pmos":
            self.box("nwell", -0.5, base - 1.2, row_end + 1.5, tap_y + 1.0)
        else:
            self.box("psd", 0.4, tap_y - 0.5, row_end + 0.1, tap_y + 0.5)
        self.width = max(self.width, row_end + 1.5)
        self.y = tap_y + 1.0 + 1.5

    def connect(self, net, y, x):
        for bus in self.buses.setdefault(net, []):
            if abs(bus[0] - y) < 1e-6:
                bus[1], bus[2] = min(bus[1], x), max(bus[2], x)
                return
        self.buses[net].append([y, x, x])

    # CAPACITOR ROW
    # Each MIM brings its bottom plate up in Metal5 and its top plate up in TopMetal1 to via stacks
    # on the Metal2 buses above the row.
    def cap_row(self, caps):
        x = 1.0
        placed = []
        for name, size, top_net, bottom_net in caps:
            side = snap(um(size))
            self.pcell("cmim", {"w": "%.3fu" % side, "l": "%.3fu" % side}, x + 0.6, self.y + 0.6)
            placed.append((x + 0.6, side, top_net, bottom_net))
            x = snap(x + side + 2.4, 0.01)
        nets = self.ordered(n for p in placed for n in p[2:])
        tallest = max(p[1] for p in placed)
        first = self.y + 0.6 + tallest + 0.6 + 2.0
        bus_y = {net: first + i * BUS_PITCH for i, net in enumerate(nets)}
        for x0, side, top_net, bottom_net in placed:
            ymim = self.y + 0.6
            bx = x0 - 0.1
            tx = x0 + side - 1.3
            self.box("m5", bx - 0.5, ymim + side, bx + 0.5, bus_y[bottom_net] + 0.5)
            self.stack(bx, bus_y[bottom_net], "m5")
            self.blocked += [bx, tx]
            self.connect(bottom_net, bus_y[bottom_net], bx)
            self.box("tm1", tx - 1.0, ymim + side - 1.5, tx + 1.0, bus_y[top_net] + 1.0)
            self.stack(tx, bus_y[top_net], "tm1")
            self.connect(top_net, bus_y[top_net], tx)
        self.width = max(self.width, x)
        self.y = first + len(nets) * BUS_PITCH + 2.5

    # STANDARD CELLS
    def std_row(self, table, names, library):
        x = 3.0
        base = self.y + 1.0
        terminals = []
        for name in names:
            cell_name, _, _, _, nets = table[name]
            index = library[cell_name]
            self.cell.insert(db.DCellInstArray(index, db.DTrans(x, base)))
            # Pins A, B and X, then the rails carried out sideways in Metal1 so that every stub is clear
            out, a, b = nets.split()
            pins = [(x + 0.4425, base + 0.6825, a), (x + 0.975, base + 1.67, b), (x + 1.94, base + 2.69, out)]
            self.box("m1", x - 1.6, base + 3.56, x, base + 4.0)
            self.box("m1", x + 2.88, base - 0.22, x + 4.6, base + 0.22)
            pins += [(x - 1.2, base + 3.78, "vdd"), (x + 4.2, base, "vss")]
            for px, py, net in pins:
                self.via("via1", px, py, "m1", "m2", upper_pad=0.4)
                self.via("via2", px, py, "m2", "m3", pad=0.4, upper_pad=0.3)
                terminals.append((px, py, net))
                self.blocked.append(px)
            x += 10.0
        nets = self.ordered(n for _, _, n in terminals)
        bus_y = {net: base + 5.5 + i * BUS_PITCH for i, net in enumerate(nets)}
        for px, py, net in terminals:
            self.box("m3", px - 0.15, py, px + 0.15, bus_y[net] + 0.15)
            self.via("via2", px, bus_y[net], "m2", "m3", pad=0.3)
            self.connect(net, bus_y[net], px)
        self.width = max(self.width, x)
        self.y = base + 5.5 + len(nets) * BUS_PITCH + 1.5

    # TRUNKS AND PINS
    # Ports get a vertical Metal3 trunk right of every row, run on to the cell's edge at pin_y and
    # labelled there. In the OTA an inner net's trunk stands over the rows, between its own
    # connections, which keeps the folding and Miller nodes short. Nothing runs over the unit capacitors.
    def trunks(self, pin_y, ports, probes, local=True, order=None):
        self.trunk_x = {}
        used = list(self.blocked)
        x = self.width + 3.0
        if order:
            self.order = order
        nets = self.ordered(self.buses)
        for net in [n for n in nets if n in ports] + [n for n in nets if n not in ports]:
            buses = self.buses[net]
            ys = [b[0] for b in buses]
            if net in ports or not local:
                where = x
                x += TRUNK_PITCH
            elif len(buses) == 1:
                where = None
            else:
                left, right = max(b[1] for b in buses), min(b[2] for b in buses)
                if left > right:
                    left, right = min(b[1] for b in buses), max(b[2] for b in buses)
                where = snap((left + right) / 2, 0.01)
                while any(abs(where - u) < TRUNK_PITCH for u in used):
                    where += 0.5
            if where is None:
                y, start, end = buses[0]
                self.box("m2", start - 0.3, y - BUS_W / 2, end + 0.3, y + BUS_W / 2)
                if net in probes:
                    self.label(net, start, y, "m2text")
                continue
            used.append(where)
            self.trunk_x[net] = where
            for y, start, end in buses:
                self.box("m2", min(start, where) - 0.3, y - BUS_W / 2, max(end, where) + 0.3, y + BUS_W / 2)
                self.via("via2", where, y, "m2", "m3", pad=0.6)
            low, high = min(ys), max(ys)
            if net in ports:
                low, high = min(low, pin_y), max(high, pin_y)
            self.box("m3", where - 0.3, low - 0.3, where + 0.3, high + 0.3)
            if net in ports:
                self.label(net, where, pin_y)
            elif net in probes:
                self.label(net, where, low)
        self.right = x

    def label(self, net, x, y, layer="m3text"):
        self.cell.shapes(self.layers[layer]).insert(db.DText(net, db.DTrans(x, y)))


def check_fingers(block, table):
    for name, (device, _, _, ng, _) in table.items():
        if device in ("nmos", "pmos", "rppd") and block.fingers.get(name) != ng:
            raise SystemExit("%s: %s of %d fingers drawn" % (name, block.fingers.get(name), ng))


def draw_ota(layout):
    block = Block(layout, "ravix_ota1", OTA1_ORDER)
    t = OTA1

    # Input pair, common centroid in its own well
    block.mos_row(t, [("XM1", 4), ("XM2", 4), ("XM2", 4), ("XM1", 4),
                      ("XM2", 4), ("XM1", 4), ("XM1", 4), ("XM2", 4)], "pmos", "tail")

    # Fold sinks, cross-coupled over two rows
    block.mos_row(t, [("XM3", 7), ("XM4", 7), ("XMNB2", 1)], "nmos", "vss")
    block.mos_row(t, [("XM4", 7), ("XM3", 7), ("XMNBS", 2)], "nmos", "vss")

    # Output sinks, cross-coupled over two rows
    block.mos_row(t, [("XM7", 10), ("XM8", 10)], "nmos", "vss")
    block.mos_row(t, [("XM8", 10), ("XM7", 10)], "nmos", "vss")

    # Cascodes, zero resistors and bias
    block.mos_row(t, [("XM3C", 4), ("XM4C", 4), ("XMNB", 1), ("XMNP2", 1), ("XMNP2C", 1), ("XRZP", 1), ("XRZN", 1)], "nmos", "vss")

    # PMOS loads, output drivers and bias
    block.mos_row(t, [("XMT", 19), ("XM5", 8), ("XM6", 8), ("XM6", 8), ("XM5", 8),
                      ("XMTP", 1), ("XMTN", 1), ("XMPB2", 1), ("XMPB", 1), ("XMPP2", 1)], "pmos", "vdd")

    # CMFB
    block.mos_row(t, [("XMSP", 2), ("XMSN", 2), ("XMSN", 2), ("XMSP", 2), ("XMPD", 4), ("XMPR", 4)], "pmos", "vdd")
    block.mos_row(t, [("XMNC", 8), ("XMNR", 9), ("XMNCC", 4), ("XML", 1)] + [("XS%d" % k, 1) for k in range(1, 9)]
                  + [("XDC", 1)], "nmos", "vss")

    # Miller and CMFB capacitors
    block.cap_row([(n, t[n][1], *t[n][4].split()) for n in ("XCCP", "XCCN", "XCSP", "XCSN", "XCRP", "XCRN")])
    block.trunks(-3.0, OTA1_PORTS.split(), OTA1_PROBES.split())
    check_fingers(block, OTA1)
    return block


def draw_sc(layout, library):
    block = Block(layout, "ravix_sc1", SC1_ORDER)
    half = [row.split() for row in ARRAY_HALF]
    inner = half + [list(reversed(r)) for r in reversed(half)]
    columns = len(inner[0]) + 2
    grid = [["DUM"] * columns] + [["DUM"] + r + ["DUM"] for r in inner] + [["DUM"] * columns]
    count = {}
    for row in grid:
        caps = []
        for group in row:
            count[group] = count.get(group, 0) + 1
            top_net, bottom_net = UNIT_NETS[group].split()
            caps.append(("X%s%d" % (group, count[group]), UNIT_CAP, top_net, bottom_net))
        block.cap_row(caps)
    block.y += 1.0
    block.mos_row(SC1, [("XS1P", 3), ("XS1N", 3), ("XS2P", 4), ("XS2N", 4), ("XS3P", 6), ("XS3N", 6),
                        ("XS4P", 6), ("XS4N", 4), ("XS5P", 4), ("XS5N", 6)], "nmos", "vss")
    block.std_row(SC1, ["XAP", "XAN"], library)
    block.trunks(block.y + 1.0, SC1_PORTS.split(), (), local=False, order=SC1_TRUNKS)
    block.top = block.y + 1.0
    check_fingers(block, SC1)
    return block


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    cells = db.Layout()
    cells.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    library = {}
    for name in ("sg13g2_and2_2",):
        target = layout.create_cell(name)
        target.copy_tree(cells.cell(name))
        library[name] = target.cell_index()

    sc = draw_sc(layout, library)
    ota = draw_ota(layout)

    # ASSEMBLY
    # The OTA sits above the switched-capacitor cell, its pins on its lower edge, and the channel
    # between them holds one Metal2 wire a shared net.
    top = Block(layout, "ravix_int1")
    shared = INT1_ORDER
    ota_pin = {"gp": "inp", "gn": "inn"}
    channel = sc.top + 2.0
    ota_y = channel + len(shared) * BUS_PITCH + 2.0 + 3.0
    ota_x = snap(max(0.0, sc.right + 2.0 - min(ota.trunk_x[n] for n in OTA1_PORTS.split())), 0.01)
    top.cell.insert(db.DCellInstArray(sc.cell.cell_index(), db.DTrans(0, 0)))
    top.cell.insert(db.DCellInstArray(ota.cell.cell_index(), db.DTrans(ota_x, ota_y)))
    for i, net in enumerate(shared):
        y = channel + i * BUS_PITCH
        xs = sc.trunk_x[net]
        xo = ota.trunk_x[ota_pin.get(net, net)] + ota_x
        top.box("m3", xs - 0.3, sc.top - 0.3, xs + 0.3, y + 0.3)
        top.box("m3", xo - 0.3, y - 0.3, xo + 0.3, ota_y - 3.0 + 0.3)
        top.box("m2", xs - 0.3, y - BUS_W / 2, xo + 0.3, y + BUS_W / 2)
        top.via("via2", xs, y, "m2", "m3", pad=0.6)
        top.via("via2", xo, y, "m2", "m3", pad=0.6)
        if net in ("gp", "gn"):
            top.label(net, (xs + xo) / 2, y, "m2text")
    for net in INT1_PORTS.split():
        if net in sc.trunk_x and net in SC1_PORTS.split():
            top.label(net, sc.trunk_x[net], sc.top)
        else:
            top.label(net, ota.trunk_x[net] + ota_x, ota_y - 3.0)

    os.makedirs("build/layout", exist_ok=True)
    layout.write("build/layout/ravix_int1.gds")


main()
