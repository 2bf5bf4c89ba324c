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

# RESISTOR LENGTHS
# As in the schematic, in um; each stage load is drawn as two equal segments in series
LOAD_LENGTHS = {1: 127.0, 2: 190.0, 3: 135.0}
SERVO_LENGTH = 98.0
PULLUP_LENGTH = 84.66
FAST_LENGTH = 3.6

# ROUTING GRID
# Each row sends its sources and drains up and its gates down, on Metal2 stubs, to Metal3 tracks in a
# channel of its own. Nets that meet in several channels are joined by one vertical Metal4 trunk each.
TRACK_WIDTH = 0.3
TRACK_MINIMUM = 0.5  # a track that only joins a stub to its trunk, for the Metal3 minimum area
STUB_WIDTH = 0.29
TRUNK_WIDTH = 0.3
LEFT_EDGE = -4.0


def snap(value):
    return round(value * 200) / 200


class Channel:
    def __init__(self, name, tracks, local=()):
        self.name = name
        self.local = set(local)
        self.tracks = {net: snap(y) for net, y in tracks.items()}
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

    def pcell(self, kind, params, x, y, mirror=False):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        cell = self.cells[key]
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(snap(x), snap(y)))))
        return cell

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        if (bottom, top) == ("Metal3", "Metal5"):
            self.box(METAL4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # the stack's own Metal4 pad is below the minimum area

    # ROUTING
    def channel(self, name, tracks, local=()):
        channel = Channel(name, tracks, local)
        self.channels.append(channel)
        return channel

    def stub(self, channel, net, x, y):
        """A Metal1 point at (x, y) taken to the net's track in the channel."""
        channel.stubs.append((net, snap(x), snap(y)))

    def rail(self, channel, net, first, last):
        """A track over the given span, with no stub of its own."""
        channel.reach.setdefault(net, []).extend([first, last])

    def tie(self, first, second, net, x):
        """Metal2 between a net's tracks in two channels, for a track kept off the trunk."""
        lower, upper = sorted((first.tracks[net], second.tracks[net]))
        for channel in (first, second):
            channel.reach.setdefault(net, []).append(x)
            self.via("Metal2", "Metal3", x, channel.tracks[net])
        self.box(METAL2, x - STUB_WIDTH / 2, lower - 0.15, x + STUB_WIDTH / 2, upper + 0.15)

    def route(self, trunk_x, labels):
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
                if net in trunk_x and net not in channel.local:
                    xs = xs + [trunk_x[net]]
                    self.trunks.setdefault(net, []).append(track)
                    self.via("Metal3", "Metal4", trunk_x[net], track)
                if labels.get(net, (None,))[0] == channel.name:
                    place = labels[net][1]
                    xs = xs + [place]
                    self.label(METAL3, net, place, track)
                middle = (min(xs) + max(xs)) / 2
                half = max((max(xs) - min(xs)) / 2 + 0.2, TRACK_MINIMUM / 2)
                self.box(METAL3, middle - half, track - TRACK_WIDTH / 2, middle + half, track + TRACK_WIDTH / 2)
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


# STAGES
# Gates of the A halves, gates of the B halves, drains of the A halves, drains of the B halves, tail
STAGES = [
    ("INP", "INN", "o1n", "o1p", "t1"),
    ("o1p", "o1n", "o2n", "o2p", "t2"),
    ("o2p", "o2n", "OUTN", "OUTP", "t3"),
]
STAGE_PITCH = 19.0
LOAD_BASE = 9.8

# TRUNKS
# Each stage's outputs go down to the next stage's gates between the two stages, and the second stage's
# go on to the fast-mode switches below
TRUNKS = {
    "VDD": -3.0, "VSS": -3.6, "VBN": -4.2,
    "o1p": 16.66, "o1n": 17.64, "o2p": 35.66, "o2n": 36.64,
    "INJP": 0.6, "pr": 3.2, "INJN": 5.8,
    "fastb": 73.5, "xfp": 74.1, "xfn": 74.7, "SP": 76.2, "SN": 76.8,
}


def draw(path):
    drawing = Drawing("ifchain")
    nmos = lambda *args: drawing.mos("nmos", *args)  # noqa: E731
    pmos = lambda *args: drawing.mos("pmos", *args)  # noqa: E731

    # STAGE ROW
    # Each stage is its tail sink and its input pair as dummy A B B A dummy, A being the half on the
    # positive input, with the loads right above the pair: the outer segments belong to the A drains and
    # the inner ones to the B drains, each reached by one Metal2 stub. The dummies, here and beside the
    # load segments, are poly only and tied to VSS: every receiver bench simulates the extracted chain,
    # and a dummy transistor or resistor there would cost as much as a real one. Each pair of output
    # tracks lies between a VSS and a VDD track, at a wider pitch to cut the coupling between its halves.
    drains = drawing.channel("stage_drains", {
        "t1": 6.0, "t2": 6.0, "t3": 6.0, "VSS": 6.6,
        "o1n": 7.2, "o2n": 7.2, "OUTN": 7.2, "o1p": 8.0, "o2p": 8.0, "OUTP": 8.0, "VDD": 8.6,
    })
    gates = drawing.channel("stage_gates", {
        "VSS": -1.5, "INP": -2.1, "o1p": -2.1, "o2p": -2.1, "INN": -2.9, "o1n": -2.9, "o2n": -2.9,
    })
    bias = drawing.channel("stage_bias", {"VSS": -3.5, "VBN": -4.1})
    drawing.ptap(-1.6, 2.0, drains)
    for index, (gate_a, gate_b, drain_a, drain_b, tail) in enumerate(STAGES):
        x = index * STAGE_PITCH
        nmos(x, 0.0, 12, 1, 3, ["VSS", tail, "VSS", tail], "VBN", drains, bias)
        drawing.dummy_gate(x + 5.2, 0.0, 5, 0.3, gates)
        for position, (gate, drain) in enumerate(((gate_a, drain_a), (gate_b, drain_b),
                                                  (gate_b, drain_b), (gate_a, drain_a))):
            nmos(x + 7.2 + 2.0 * position, 0.0, 5, 0.3, 1, [tail, drain], gate, drains, gates)
        drawing.dummy_gate(x + 15.2, 0.0, 5, 0.3, gates)
        if index < len(STAGES) - 1:
            drawing.ptap(x + 16.21, 2.0, drains)  # latch-up

        # Loads as A B B A, the outer segments joined on Metal2 over the inner ones
        segment = LOAD_LENGTHS[index + 1] / 2
        drawing.dummy_strip(x + 5.53, LOAD_BASE, 1, segment, drains)
        pads = [drawing.resistor("rppd", x + 7.53 + 2.0 * position, LOAD_BASE, 1, segment) for position in range(4)]
        drawing.dummy_strip(x + 15.53, LOAD_BASE, 1, segment, drains)
        drawing.stub(drains, "VDD", *pads[0][0])
        drawing.stub(drains, "VDD", *pads[1][0])
        drawing.stub(drains, drain_b, *pads[2][0])
        drawing.stub(drains, drain_a, *pads[3][0])
        drawing.strap1(pads[1][1], pads[2][1], 1)
        drawing.strap2(pads[0][1], pads[3][1])
    right = 2 * STAGE_PITCH + 17.2
    drawing.ptap(right, 2.0, drains)
    drawing.rail(gates, "VSS", LEFT_EDGE, right)
    drawing.rail(bias, "VSS", LEFT_EDGE, right)
    drawing.rail(bias, "VBN", LEFT_EDGE, right)

    # SERVO BANK
    # The servo resistors and the pull-up of the inverted fast-mode control are folded by the PCell itself,
    # so that each stays one device: four legs and two legs. The positive servo resistor is mirrored, so
    # both output tracks end between the two and both cross the SP stub alone.
    bank = drawing.channel("bank", {"SP": 6.0, "SN": 5.4, "VSS": 4.8, "fastb": 4.2, "xfp": 3.6, "xfn": 3.0},
                           local=["VSS"])
    servo = {"w": "0.5u", "l": f"{SERVO_LENGTH}u", "b": 3, "ps": "0.18u"}
    x = right + 4.84
    drawing.pcell("rhigh", servo, x, LOAD_BASE, mirror=True)
    drawing.stub(drains, "OUTP", x - 0.25, LOAD_BASE - 0.28)
    drawing.stub(bank, "SP", x - 2.29, LOAD_BASE - 0.30)
    x += 1.46
    drawing.pcell("rhigh", servo, x, LOAD_BASE)
    drawing.stub(drains, "OUTN", x + 0.25, LOAD_BASE - 0.28)
    drawing.stub(bank, "SN", x + 2.29, LOAD_BASE - 0.30)
    x += 4.0
    drawing.pcell("rhigh", {"w": "0.5u", "l": f"{PULLUP_LENGTH}u", "b": 1, "ps": "0.18u"}, x, LOAD_BASE)
    drawing.stub(drains, "VDD", x + 0.25, LOAD_BASE - 0.28)
    drawing.stub(bank, "fastb", x + 0.93, LOAD_BASE - 0.28)
    x += 1.2

    # Fast-mode resistors, whose top ends turn down beside them
    for names in (("xfp", "SP"), ("xfn", "SN")):
        x += 2.0
        bottom, top = drawing.resistor("rhigh", x, LOAD_BASE, 0.5, FAST_LENGTH)
        drawing.stub(bank, names[0], *bottom)
        turn = snap(top[0] + 0.75)
        drawing.box(METAL1, top[0] - 0.23, top[1] - 0.13, turn + 0.17, top[1] + 0.13)
        drawing.stub(bank, names[1], turn, top[1])
    drawing.tie(drains, bank, "VSS", right + 1.4)
    drawing.rail(drains, "VSS", right, TRUNKS["SN"])
    drawing.rail(bank, "VSS", right + 1.4, TRUNKS["SN"])

    # PMOS ROW
    # Mirror of the common-mode return, then the fast-mode switches under the second stage's trunks and
    # the hold switch, in one well tied to VDD. The mixer-load nets and the second stage's outputs use the
    # same two tracks, 30 um apart.
    y = -17.8
    drains = drawing.channel("pmos_drains", {
        "VDD": -4.8, "pr": -5.4, "SP": -5.4, "SN": -6.0, "VSS": -6.6, "xfp": -7.2, "xfn": -7.8,
        "INJP": -8.4, "o2p": -8.4, "INJN": -9.0, "o2n": -9.0,
    })
    gates = drawing.channel("pmos_gates", {"pr": y - 1.5, "fastb": y - 2.1, "RX_EN": y - 2.7})
    drawing.ntap(-1.8, y + 1, drains)
    x = 0.0
    x = pmos(x, y, 8, 1, 1, ["INJP", "VDD"], "pr", drains, gates) + 0.6
    x = pmos(x, y, 8, 1, 1, ["VDD", "pr"], "pr", drains, gates) + 0.6
    pmos(x, y, 8, 1, 1, ["VDD", "INJN"], "pr", drains, gates)
    x = TRUNKS["o2p"] - 0.66
    x = pmos(x, y + 7, 1, 0.13, 1, ["xfp", "o2p"], "fastb", drains, gates) + 0.6
    x = pmos(x, y + 7, 1, 0.13, 1, ["o2n", "xfn"], "fastb", drains, gates) + 0.6
    x = pmos(x, y + 7, 1, 0.13, 1, ["SP", "SN"], "RX_EN", drains, gates) + 0.6
    drawing.ntap(x, y + 1, drains)
    drawing.box(NWELL, -2.4, y - 0.6, x + 1.6, y + 8.6)
    drawing.rail(drains, "VSS", LEFT_EDGE, TRUNKS["SN"])
    drawing.rail(drains, "VDD", LEFT_EDGE, TRUNKS["SN"])

    # NMOS ROW
    # The injection pair under the mirror, with the common-mode return's sink centred between its halves
    # and the injection sink's two fingers outside them, so that pr and VBN meet INJP and INJN alike
    y = -28.6
    drains = drawing.channel("nmos_drains", {
        "VSS": -21.4, "fastb": -22.0, "pr": -22.6, "INJP": -23.2, "INJN": -23.2, "ts": -23.8,
    })
    gates = drawing.channel("nmos_gates", {
        "SERVO_FAST": y - 1.5, "VBN": y - 2.1, "VSS": y - 2.7, "SP": y - 3.3, "SN": y - 3.9,
    })
    drawing.ptap(-5.0, y + 1, drains)
    x = TRUNKS["INJP"] - 1.53 - 2.36
    x = nmos(x, y, 4, 1, 1, ["VSS", "ts"], "VBN", drains, gates) + 0.6
    x = nmos(x, y + 2, 2, 1, 1, ["ts", "INJP"], "SP", drains, gates) + 1.53
    x = nmos(x, y, 4, 1, 1, ["VSS", "pr"], "VBN", drains, gates) + 1.53
    x = nmos(x, y + 2, 2, 1, 1, ["INJN", "ts"], "SN", drains, gates) + 0.6
    x = nmos(x, y, 4, 1, 1, ["ts", "VSS"], "VBN", drains, gates) + 0.6
    x = nmos(x, y + 3.5, 0.5, 0.13, 1, ["VSS", "fastb"], "SERVO_FAST", drains, gates) + 0.6
    drawing.ptap(x, y + 1, drains)
    drawing.rail(gates, "VSS", LEFT_EDGE, x + 1.0)

    # SERVO CAPACITOR
    # Four 41 um units in a two by two array: A (top plate SP) on one diagonal and B (top plate SN) on
    # the other, so each node carries two bottom plates, as in the schematic. Each unit's plates leave on
    # Metal5 and TopMetal1 towards the nearer of two channels, the NMOS row's gate channel below the array
    # and one above it.
    x = 80.0
    unit = 41.0
    pitch = 43.0
    bottom_row = y + 1.1
    above = drawing.channel("capacitor", {"SP": bottom_row + pitch + unit + 4.0, "SN": bottom_row + pitch + unit + 4.6})
    for column in range(2):
        for row in range(2):
            top_net, bottom_net = ("SP", "SN") if column == row else ("SN", "SP")
            ux = x + column * pitch
            uy = bottom_row + row * pitch
            drawing.pcell("cmim", {"w": f"{unit}u", "l": f"{unit}u"}, ux, uy)
            channel = gates if row == 0 else above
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

    # PORTS
    # Each port is labelled on its Metal3 track, the inputs and controls at the left edge
    labels = {
        "INP": ("stage_gates", LEFT_EDGE), "INN": ("stage_gates", LEFT_EDGE),
        "OUTP": ("stage_drains", right), "OUTN": ("stage_drains", right),
        "VSS": ("stage_drains", LEFT_EDGE), "VDD": ("stage_drains", LEFT_EDGE), "VBN": ("stage_bias", LEFT_EDGE),
        "INJP": ("nmos_drains", TRUNKS["INJP"]), "INJN": ("nmos_drains", TRUNKS["INJN"]),
        "RX_EN": ("pmos_gates", LEFT_EDGE), "SERVO_FAST": ("nmos_gates", LEFT_EDGE),
    }
    drawing.route(TRUNKS, labels)
    drawing.write(path)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ifchain.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    draw(output)
