import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# LAYERS
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
LABEL = 25

# ROUTING GRID
# Each row sends its sources and drains up and its gates down, on Metal2 stubs, to Metal3 tracks in a
# channel of its own. Nets that meet in several channels are joined by one vertical Metal4 trunk each.
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.29
TRUNK_WIDTH = 0.3
CHANNEL_GAP = 1.5


def snap(value):
    return round(value * 200) / 200


class Channel:
    def __init__(self, name, first, nets, direction, trunked=True):
        self.name = name
        self.trunked = trunked
        self.tracks = {net: snap(first + direction * TRACK_PITCH * index) for index, net in enumerate(nets)}
        self.stubs = []
        self.reach = {}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.channels = []
        self.trunks = {}
        self.cells = {}

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(layer[0], LABEL)).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, kind, params, x, y):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        cell = self.cells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        if (bottom, top) == ("Metal3", "Metal5"):
            self.box(METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # the stack's own Metal4 pad is below the minimum area

    # ROUTING
    def channel(self, name, first, nets, direction, trunked=True):
        channel = Channel(name, first, nets, direction, trunked)
        self.channels.append(channel)
        return channel

    def stub(self, channel, net, x, y):
        """A Metal1 point at (x, y) taken to the net's track in the channel."""
        channel.stubs.append((net, snap(x), snap(y)))

    def route(self, trunk_x, left_edge, ports):
        for channel in self.channels:
            spans = {}
            for net, x, y in channel.stubs:
                track = channel.tracks[net]
                self.via("Metal1", "Metal2", x, y)
                self.box(METAL2, x - STUB_WIDTH / 2, min(y, track) - 0.15, x + STUB_WIDTH / 2, max(y, track) + 0.15)
                self.via("Metal2", "Metal3", x, track)
                spans.setdefault(net, []).append(x)
            for net, xs in channel.reach.items():
                spans.setdefault(net, []).extend(xs)
            for net, xs in spans.items():
                track = channel.tracks[net]
                if net in trunk_x and channel.trunked:
                    xs = xs + [trunk_x[net]]
                    self.trunks.setdefault(net, []).append(track)
                    self.via("Metal3", "Metal4", trunk_x[net], track)
                if ports.get(net) == channel.name:
                    xs = xs + [left_edge]
                    self.label(METAL3, net, left_edge + 0.2, track)
                self.box(METAL3, min(xs) - 0.2, track - TRACK_WIDTH / 2, max(xs) + 0.2, track + TRACK_WIDTH / 2)
        for net, ys in self.trunks.items():
            x = trunk_x[net]
            self.box(METAL4, x - TRUNK_WIDTH / 2, min(ys) - 0.15, x + TRUNK_WIDTH / 2, max(ys) + 0.15)

    # DEVICES
    def mos(self, kind, x, y, w, l, ng, strips, gate, sd, gates):
        """One PCell transistor; strips names the net of each source or drain strip, left to right."""
        assert len(strips) == ng + 1
        self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        finger = w / ng
        pitch = l + 0.38
        for index, net in enumerate(strips):
            self.stub(sd, net, x + 0.15 + index * pitch, y + finger - 0.2)

        # Gate fingers joined by a poly bar below the active area, with one contact
        left = x + 0.34
        right = x + 0.34 + (ng - 1) * pitch + l
        for index in range(ng):
            self.box(GATPOLY, left + index * pitch, y - 0.45, left + index * pitch + l, y - 0.1)
        self.box(GATPOLY, left, y - 0.70, right, y - 0.40)
        middle = snap((left + right) / 2)
        self.via("GatPoly", "Metal1", middle, y - 0.55)
        self.box(METAL1, middle - 0.17, y - 0.72, middle + 0.17, y - 0.38)
        self.stub(gates, gate, middle, y - 0.55)
        return x + ng * pitch + 0.38

    def ptap(self, x, y, channel):
        self.pcell("ptap1", {}, x, y)
        self.stub(channel, "VSS", x + 0.39, y + 0.39)

    def ntap(self, x, y, channel):
        self.pcell("ntap1", {"w": "1u", "l": "1u"}, x, y)
        self.stub(channel, "VDD", x + 0.5, y + 0.5)

    def resistor(self, kind, x, y, w, l):
        """A straight poly resistor; returns the centres of its bottom and top contact pads."""
        self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
        return (snap(x + w / 2), snap(y - 0.28)), (snap(x + w / 2), snap(y + l + 0.28))

    def strap1(self, first, second, w):
        """Metal1 between two contact pads at the same end of neighbouring resistors."""
        self.box(METAL1, first[0] - w / 2 + 0.02, first[1] - 0.13, second[0] + w / 2 - 0.02, first[1] + 0.13)

    def strap2(self, first, second):
        """Metal2 between two contact pads, over the pads between them."""
        self.via("Metal1", "Metal2", *first)
        self.via("Metal1", "Metal2", *second)
        self.box(METAL2, first[0] - 0.145, first[1] - 0.145, second[0] + 0.145, first[1] + 0.145)

    def dummy_gate(self, x, y, w, l, gates):
        """Gate poly where a transistor's gate would be, over field and tied to VSS: no device."""
        left = x + 0.34
        self.box(GATPOLY, left, y - 0.70, left + l, y + w + 0.18)
        middle = snap(left + l / 2)
        self.via("GatPoly", "Metal1", middle, y - 0.55)
        self.box(METAL1, middle - 0.17, y - 0.72, middle + 0.17, y - 0.38)
        self.stub(gates, "VSS", middle, y - 0.55)

    def dummy_strip(self, x, y, w, l, channel):
        """Poly of a resistor's width and length, tied to VSS at its foot: no device."""
        self.box(GATPOLY, x, y - 0.43, x + w, y + l)
        self.via("GatPoly", "Metal1", snap(x + w / 2), y - 0.28)
        self.box(METAL1, x + w / 2 - 0.17, y - 0.45, x + w / 2 + 0.17, y - 0.11)
        self.stub(channel, "VSS", snap(x + w / 2), y - 0.28)

    def write(self, path):
        self.layout.write(path)


# NETS
PORTS = {
    "INP": "pairs_gates", "INN": "pairs_gates", "OUTP": "pairs_drains", "OUTN": "pairs_drains", "VSS": "pairs_drains",
    "VBN": "sinks_gates", "SERVO_FAST": "sinks_gates", "INJP": "sinks_drains", "INJN": "sinks_drains",
    "RX_EN": "pmos_gates", "VDD": "pmos_drains",
}
TRUNKS = ["VSS", "VDD", "o1p", "o1n", "o2p", "o2n", "OUTP", "OUTN", "t1", "t2", "t3", "SP", "SN", "pr",
          "INJP", "INJN", "fastb", "xfp", "xfn"]


def draw(path):
    drawing = Drawing("ifchain")
    nmos = lambda *args: drawing.mos("nmos", *args)  # noqa: E731
    pmos = lambda *args: drawing.mos("pmos", *args)  # noqa: E731

    # INPUT PAIRS
    # Each pair is two 5 um halves a side in the order dummy A B B A dummy, and the stages share their
    # end dummies. A is the half on the positive input. The dummies, here and at the ends of the load
    # resistors, are poly only and tied to VSS: every receiver bench simulates the extracted chain, and a
    # dummy transistor or resistor there would cost as much as a real one.
    y = 0.0
    gates = drawing.channel("pairs_gates", y - CHANNEL_GAP, ["VSS", "INP", "INN", "o1p", "o1n", "o2p", "o2n"], -1)
    drains = drawing.channel("pairs_drains", y + 5 + 1.0,
                             ["VSS", "t1", "o1n", "o1p", "t2", "o2n", "o2p", "t3", "OUTN", "OUTP"], 1)
    stages = [("INP", "INN", "o1n", "o1p", "t1"), ("o1p", "o1n", "o2n", "o2p", "t2"), ("o2p", "o2n", "OUTN", "OUTP", "t3")]
    drawing.ptap(-1.6, y + 2, drains)
    x = 0.0
    drawing.dummy_gate(x, y, 5, 0.3, gates)
    for gate_a, gate_b, drain_a, drain_b, tail in stages:
        for gate, drain in ((gate_a, drain_a), (gate_b, drain_b), (gate_b, drain_b), (gate_a, drain_a)):
            x += 2.0
            nmos(x, y, 5, 0.3, 1, [tail, drain], gate, drains, gates)
        x += 2.0
        drawing.dummy_gate(x, y, 5, 0.3, gates)
    drawing.ptap(x + 2.0, y + 2, drains)
    right = x + 3.0

    # TAIL AND INJECTION SINKS
    # Unit sinks of 4 um by 1 um side by side, then the injection pair and the inverter. The sinks keep
    # the 4 um fingers of the bias cell's unit: a single 12 um finger carries half as much again as three.
    y = 16.0
    gates = drawing.channel("sinks_gates", y - CHANNEL_GAP, ["VSS", "VBN", "SP", "SN", "SERVO_FAST"], -1)
    drains = drawing.channel("sinks_drains", y + 4 + 1.0,
                             ["VSS", "t1", "t2", "t3", "ts", "pr", "INJP", "INJN", "fastb"], 1)
    drawing.ptap(-1.6, y + 1, drains)
    x = 0.0
    for tail in ("t1", "t2", "t3"):
        x = nmos(x, y, 12, 1, 3, ["VSS", tail, "VSS", tail], "VBN", drains, gates) + 0.6
    x = nmos(x, y, 8, 1, 2, ["VSS", "ts", "VSS"], "VBN", drains, gates) + 0.6
    x = nmos(x, y, 4, 1, 1, ["VSS", "pr"], "VBN", drains, gates) + 1.4
    x = nmos(x, y, 2, 1, 1, ["ts", "INJP"], "SP", drains, gates) + 0.6
    x = nmos(x, y, 2, 1, 1, ["INJN", "ts"], "SN", drains, gates) + 1.4
    x = nmos(x, y, 0.5, 0.13, 1, ["VSS", "fastb"], "SERVO_FAST", drains, gates) + 0.6
    drawing.ptap(x, y + 1, drains)
    right = max(right, x + 1.0)

    # PMOS ROW
    # The mirror for the common-mode return with its diode in the middle, then the fast-mode switches and
    # the hold switch, all in one well tied to VDD.
    y = 30.0
    gates = drawing.channel("pmos_gates", y - CHANNEL_GAP, ["pr", "fastb", "RX_EN"], -1)
    drains = drawing.channel("pmos_drains", y + 8 + 1.0,
                             ["VDD", "pr", "INJP", "INJN", "o2p", "o2n", "xfp", "xfn", "SP", "SN"], 1)
    drawing.ntap(-1.8, y + 1, drains)
    x = 0.0
    x = pmos(x, y, 8, 1, 1, ["INJP", "VDD"], "pr", drains, gates) + 0.6
    x = pmos(x, y, 8, 1, 1, ["VDD", "pr"], "pr", drains, gates) + 0.6
    x = pmos(x, y, 8, 1, 1, ["INJN", "VDD"], "pr", drains, gates) + 1.4
    x = pmos(x, y, 1, 0.13, 1, ["xfp", "o2p"], "fastb", drains, gates) + 0.6
    x = pmos(x, y, 1, 0.13, 1, ["o2n", "xfn"], "fastb", drains, gates) + 0.6
    x = pmos(x, y, 1, 0.13, 1, ["SP", "SN"], "RX_EN", drains, gates) + 0.6
    drawing.ntap(x, y + 1, drains)
    drawing.box(NWELL, -2.4, y - 0.6, x + 1.6, y + 8.6)
    right = max(right, x + 2.0)

    # TRUNKS
    trunk_x = {net: snap(right + 1.0 + TRACK_PITCH * index) for index, net in enumerate(TRUNKS)}
    x = snap(right + 1.0 + TRACK_PITCH * len(TRUNKS) + 1.5)

    # RESISTOR BANK
    # Every resistor stands upright with its terminals at the bottom. The stage loads are two segments
    # each, in the order A B B A for each stage; the outer segments are joined on Metal2 over the inner
    # ones.
    y = -4.5
    bank = drawing.channel("bank", y - CHANNEL_GAP,
                           ["VSS", "VDD", "o1p", "o1n", "o2p", "o2n", "OUTP", "OUTN", "SP", "SN", "fastb", "xfp", "xfn"], -1)
    drawing.ptap(x - 2.4, y + 1, bank)
    drawing.dummy_strip(x, y, 1, 63.5, bank)
    loads = [(63.5, "o1p", "o1n"), (63.5, "o2p", "o2n"), (48, "OUTP", "OUTN")]
    for length, positive, negative in loads:
        pads = []
        for index in range(4):
            x += 2.0
            pads.append(drawing.resistor("rppd", x, y, 1, length))
        drawing.stub(bank, "VDD", *pads[0][0])
        drawing.stub(bank, "VDD", *pads[1][0])
        drawing.stub(bank, negative, *pads[2][0])
        drawing.stub(bank, positive, *pads[3][0])
        drawing.strap1(pads[1][1], pads[2][1], 1)
        drawing.strap2(pads[0][1], pads[3][1])
    x += 2.0
    drawing.dummy_strip(x, y, 1, 48, bank)

    # Servo resistors and the pull-up of the inverted fast-mode control, folded by the PCell itself so that
    # each stays one device: four legs and two legs
    x += 3.0
    for names in (("OUTP", "SP"), ("SN", "OUTN")):
        drawing.pcell("rhigh", {"w": "0.5u", "l": "73.49u", "b": 3, "ps": "0.18u"}, x, y)
        drawing.stub(bank, names[0], x + 0.25, y - 0.28)
        drawing.stub(bank, names[1], x + 2.29, y - 0.30)
        x += 4.0
    drawing.pcell("rhigh", {"w": "0.5u", "l": "84.66u", "b": 1, "ps": "0.18u"}, x, y)
    drawing.stub(bank, "VDD", x + 0.25, y - 0.28)
    drawing.stub(bank, "fastb", x + 0.93, y - 0.28)
    x += 1.2

    # Fast-mode resistors, whose top ends turn down beside them
    for names in (("xfp", "SP"), ("xfn", "SN")):
        x += 2.0
        bottom, top = drawing.resistor("rhigh", x, y, 0.5, 3.6)
        drawing.stub(bank, names[0], *bottom)
        turn = snap(top[0] + 0.75)
        drawing.box(METAL1, top[0] - 0.23, top[1] - 0.13, turn + 0.17, top[1] + 0.13)
        drawing.stub(bank, names[1], turn, top[1])
    drawing.ptap(x + 2.0, y + 1, bank)

    # SERVO CAPACITOR
    # Four 41 um units in a two by two array: A (top plate SP) on one diagonal and B (top plate SN) on
    # the other, so each node carries two bottom plates, as in the schematic. Each unit's plates leave on
    # Metal5 and TopMetal1 towards the nearer of two channels, below and above the array.
    x = snap(x + 6.0)
    unit = 41.0
    pitch = 43.0
    bottom_row = y + 1.0
    above = drawing.channel("capacitor", bottom_row + pitch + unit + 4.0, ["SP", "SN"], 1, trunked=False)
    links = {"SP": snap(x - 3.0), "SN": snap(x - 2.2)}
    for net, link in links.items():
        bank.reach.setdefault(net, []).append(link)
        above.reach.setdefault(net, []).append(link)
        lower, upper = bank.tracks[net], above.tracks[net]
        drawing.via("Metal3", "Metal4", link, lower)
        drawing.via("Metal3", "Metal4", link, upper)
        drawing.box(METAL4, link - TRUNK_WIDTH / 2, lower - 0.15, link + TRUNK_WIDTH / 2, upper + 0.15)
    for column in range(2):
        for row in range(2):
            top_net, bottom_net = ("SP", "SN") if column == row else ("SN", "SP")
            ux = x + column * pitch
            uy = bottom_row + row * pitch
            drawing.pcell("cmim", {"w": f"{unit}u", "l": f"{unit}u"}, ux, uy)
            channel = bank if row == 0 else above
            side = -1 if row == 0 else 1
            edge = uy if row == 0 else uy + unit

            # bottom plate on Metal5
            plate_x = ux + 10.0
            track = channel.tracks[bottom_net]
            drawing.box(METAL5, plate_x - 0.5, track + 0.3 * side, plate_x + 0.5, edge - 0.5 * side)
            drawing.via("Metal3", "Metal5", plate_x, track)
            channel.reach.setdefault(bottom_net, []).append(plate_x)

            # top plate on TopMetal1, down to Metal5 beside the plate
            top_x = ux + 30.0
            track = channel.tracks[top_net]
            landing = snap(edge + 1.8 * side)
            drawing.box(TOPMETAL1, top_x - 1.0, edge - 1.0 * side, top_x + 1.0, edge + 2.6 * side)
            drawing.via("Metal5", "TopMetal1", top_x, landing)
            drawing.box(METAL5, top_x - 0.5, track + 0.3 * side, top_x + 0.5, landing)
            drawing.via("Metal3", "Metal5", top_x, track)
            channel.reach.setdefault(top_net, []).append(top_x)

    drawing.route(trunk_x, -4.0, PORTS)
    drawing.write(path)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ifchain.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    draw(output)
