# Layout of comparator: first stage, gain stage, supply detector and the DVDD level shifter

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

# MOS sizes (um): finger width, length, fingers, as in circuits/comparator.spice
SIZE = {
    "XM1": (10, 2.5, 8),        # four fingers in each pair row, as XM2
    "XM2": (10, 2.5, 8),
    "XM3": (4, 16, 1),
    "XM4": (4, 16, 1),
    "XMCL1": (5, 1, 4),         # w=20u in four fingers, as XMCL2
    "XMCL2": (5, 1, 4),
    "XMB": (4, 2, 1),
    "XM5": (4, 2, 8),
    "XM7": (4, 2, 3),
    "XMH1": (2.9, 2, 1),
    "XMH2": (1, 0.5, 1),
    "XMR": (1, 2, 1),
    "XMNR": (1, 4, 1),
    "XMNS": (1, 4, 1),
    "XMD1": (1, 2, 1),
    "XMD2": (1, 2, 1),
    "XM6": (1, 2, 1),
    "XMEN": (4, 0.5, 1),
    "XMBP": (8, 0.5, 1),
    "XMPR": (8, 0.5, 1),
    "XMREADY": (8, 0.5, 1),
    "XMK": (0.5, 40, 1),
    "XMENP1": (1, 2, 1),
    "XMENN1": (2, 0.5, 1),
    "XMENP2": (1, 0.5, 1),
    "XMENN2": (1, 0.5, 1),
    "XMPOR": (2, 0.5, 1),
    "XMPORP": (1, 8, 1),
    "XMPORN": (2, 0.5, 1),
    "XMP8": (2, 0.5, 1),
    "XMN8": (1, 0.5, 1),
    "XMX2": (0.5, 20, 1),
    "XMP9": (4, 0.5, 1),
    "XMN9": (0.5, 1, 1),
    "XMP10": (2, 0.13, 1),
    "XMN10": (1, 0.13, 1),
    "XMKY": (0.3, 8, 1),
}

# MIM capacitor (um): side, top plate, bottom plate
CAPACITOR = {"XCY": (5.8, "Y", "DVDD")}
OUTPUT = "build/layout/comparator.gds"

drawing = Drawing("comparator")
layout, top, index = drawing.layout, drawing.top, drawing.index
box, place, via = drawing.box, drawing.place, drawing.via


def via12(x, y):
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def capacitor(channel, name, x, y):
    """A MIM unit over the rows: its bottom plate reaches the channel by Metal4 from inside, its top
    plate by a TopMetal1 tab onto a Metal5 island above it, then Metal4."""
    side, top_net, bottom_net = CAPACITOR[name]
    place("cmim", {"w": um(side), "l": um(side)}, x, y)
    for net, px, py in ((bottom_net, x + 1.0, y + 3.0), (top_net, x + 1.5, y + side + 1.6)):
        if net == top_net:
            box("tm1", px - 1.0, y + side - 1.5, px + 1.0, py + 0.75)
            box("topvia1", px - 0.21, py - 0.21, px + 0.21, py + 0.21)
            box("m5", px - 0.4, py - 0.4, px + 0.4, py + 0.4)
        via(px, py, "m4", "m5")
        trunk = channel.trunk_x(net)
        channel.taps[net].append(py)
        via(trunk, py, "m3", "m4")
        box("m4", trunk - 0.25, py - 0.145, px, py + 0.145)
    return y + side + 2.5


# Channel of vertical Metal3 trunks, one for each net, fed by Metal2 from the rows on its right

class Channel:
    def __init__(self, x, nets):
        self.x, self.nets = x, nets
        self.taps = {net: [] for net in nets}
        self.width = 0.6 * len(nets) + 0.6

    def trunk_x(self, net):
        return self.x + 0.6 + 0.6 * self.nets.index(net)

    def wire(self, net, x_far, y):
        x = self.trunk_x(net)
        self.taps[net].append(y)
        box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("m2", x - 0.15, y - 0.145, x_far, y + 0.145)

    def port(self, net, y):
        x = self.trunk_x(net)
        self.taps[net].append(y)
        box("m3pin", x - 0.14, y - 0.3, x + 0.14, y + 0.3)
        top.shapes(index["m3pin"]).insert(db.DText(net, db.DTrans(x, y)))

    def draw(self):
        for net, taps in self.taps.items():
            if not net:
                continue
            assert taps, f"net {net} has no trunk"
            x = self.trunk_x(net)
            box("m3", x - 0.14, min(taps) - 0.5, x + 0.14, max(taps) + 0.5)


# MOS rows

GATE_PITCH = 0.5
TRACK_PITCH = 0.5


def mos(kind, names, gates, strips):
    """One diffusion of the devices named, which must have one finger size."""
    sizes = {SIZE[name][:2] for name in names.split()}
    assert len(sizes) == 1, names
    width, length = sizes.pop()
    return (kind, width, length, gates, strips)


def well_tap(kind, net):
    """A 1 um square tie inside a row, wired like a strip."""
    return (kind, 1.0, 0.0, [], [net])


class Row:
    """Segments side by side, or a number for a wider space. A segment is (kind, finger width,
    length, gate nets, strip nets); strips are the PCell's contact columns, one more than the
    fingers. Each strip net gets a Metal2 track under the row and each gate net a Metal1 bar over
    it, the most used lowest, all run to the channel on the left. Nets in internal are joined by
    the diffusion alone and get no wire."""

    def __init__(self, channel, x, bottom, segments, internal=()):
        self.channel, self.x, self.segments, self.internal = channel, x, segments, set(internal)
        self.parts = [item for item in segments if not isinstance(item, (int, float))]
        self.gate_nets, self.track_nets = [], []
        for _, _, _, gates, strips in self.parts:
            self.gate_nets += [net for net in gates if net not in self.gate_nets]
            self.track_nets += [net for net in strips if net not in self.track_nets + list(self.internal)]
        fingers = [net for item in self.parts for net in item[3]]
        self.gate_nets.sort(key=lambda net: -fingers.count(net))
        self.width_max = max(item[1] for item in self.parts)
        self.bottom = bottom
        self.y = bottom + 0.3 + TRACK_PITCH * len(self.track_nets)
        self.top = self.y + self.width_max + 0.2 + GATE_PITCH * len(self.gate_nets)
        self.extent = []
        x = self.x
        for item in segments:
            if isinstance(item, (int, float)):
                x += item - 1.0
                continue
            kind, _, length, gates, _ = item
            right = x + (1.0 if kind.endswith("tap1") else len(gates) * (length + 0.38) + 0.3)
            self.extent.append((kind, x, right))
            x = right + 1.0
        self.right = x - 1.0

    def track_y(self, net):
        return self.y - 0.5 - TRACK_PITCH * self.track_nets.index(net)

    def bar_y(self, net):
        return self.y + self.width_max + 0.33 + GATE_PITCH * self.gate_nets.index(net)

    def draw(self):
        strips_x = {net: [] for net in self.track_nets}
        gates_x = {net: [] for net in self.gate_nets}
        for (kind, width, length, gates, strips), (_, x, _) in zip(self.parts, self.extent):
            if kind.endswith("tap1"):
                place(kind, {"w": um(1.0), "l": um(1.0)}, x, self.y)
                centres = [x + 0.5]
            else:
                fingers = len(gates)
                assert len(strips) == fingers + 1

                # The PCell draws a broken device for fingers under 0.3 um or off the 10 nm grid.
                assert width >= 0.3 and abs(width * 100 - round(width * 100)) < 1e-6
                place(kind, {"w": um(width * fingers), "l": um(length), "ng": fingers}, x, self.y)
                pitch = length + 0.38
                centres = [x + 0.15 + number * pitch for number in range(fingers + 1)]
                for number, net in enumerate(gates):
                    gx0 = x + 0.34 + number * pitch
                    gx1 = gx0 + length
                    by = self.bar_y(net)
                    box("poly", gx0, self.y + width, gx1, by + 0.15)
                    contacts = max(1, int((length - 0.14 + 0.18) / 0.34))
                    start = (gx0 + gx1) / 2 - (contacts * 0.34 - 0.18) / 2
                    for k in range(contacts):
                        box("cont", start + k * 0.34, by - 0.08, start + k * 0.34 + 0.16, by + 0.08)

                    # thin gates are narrower than a contact and get a pad
                    if length < 0.3:
                        box("poly", (gx0 + gx1) / 2 - 0.15, by - 0.15, (gx0 + gx1) / 2 + 0.15, by + 0.15)
                    gates_x[net].append(max(gx1, start + (contacts - 1) * 0.34 + 0.21))
            for sx, net in zip(centres, strips):
                if net in self.internal:
                    continue
                ty = self.track_y(net)
                box("m1", sx - 0.08, ty - 0.145, sx + 0.08, self.y + 0.1)
                box("m1", sx - 0.105, ty - 0.145, sx + 0.105, ty + 0.145)
                box("via1", sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
                strips_x[net].append(sx)

        for net in self.track_nets:
            self.channel.wire(net, max(strips_x[net]) + 0.15, self.track_y(net))
        for net in self.gate_nets:
            by = self.bar_y(net)
            box("m1", self.x - 0.6, by - 0.1, max(gates_x[net]), by + 0.1)
            via12(self.x - 0.45, by)
            self.channel.wire(net, self.x - 0.45, by)
        return self

    def span(self, *kinds):
        """Left and right of the segments of the given kinds."""
        edges = [(x0, x1) for kind, x0, x1 in self.extent if kind in kinds]
        return min(x0 for x0, _ in edges), max(x1 for _, x1 in edges)


def stack(channel, x, y, rows, gap=0.4):
    """Rows stacked upward from y; returns the drawn rows."""
    drawn = []
    for segments, internal in rows:
        row = Row(channel, x, y, segments, internal).draw()
        drawn.append(row)
        y = row.top + gap
    return drawn


def tap(channel, kind, net, x0, x1, y):
    """Substrate (ptap1) or well (ntap1) tie 1 um high with its bottom at y, joined to the channel."""
    place(kind, {"w": um(x1 - x0), "l": um(1.0)}, x0, y)
    box("m1", x0 - 0.6, y + 0.35, x0 + 0.3, y + 0.65)
    via12(x0 - 0.45, y + 0.5)
    channel.wire(net, x0 - 0.45, y + 0.5)
    return y + 1.0


def thick_oxide(rows, x0, x1):
    box("tgo", x0, min(row.y for row in rows) - 0.55, x1, max(row.top for row in rows) + 0.3)


def paired_segment(kind, name, common, dummy, sequence, nets):
    """One diffusion of finger pairs sharing their outer strips (common), with a dummy finger at
    each end. nets maps a device to its (gate, drain)."""
    gates, strips = [dummy], [dummy, common]
    for device in sequence:
        gate, drain = nets[device]
        gates += [gate, gate]
        strips += [drain, common]
    return mos(kind, name, gates + [dummy], strips + [dummy])


# Build

def build():
    nmos, pmos = "nmosHV", "pmosHV"
    # A, the first stage's output, has the trunk nearest the rows and a free track beside it: its
    # wiring capacitance slows the first stage and raises the count threshold. AVDD and a free
    # track keep X1's swing off IB_CMP, the tail's gate.
    channel = Channel(0, ["HIT", "Y", "X2", "DVDD", "D1", "READY", "POR", "PORB", "ENR", "ENB", "EN", "NR",
                          "S7", "S6", "CL", "H1", "X1", "AVDD", "IB_CMP", "", "SH_OUT", "VTH", "TAIL", "N1",
                          "VSS", "", "A"])
    x = channel.width + 1.0

    # rows, bottom up, with the nets that their diffusion alone joins
    nmos_rows = [
        ([mos(nmos, "XMNR XMNS", ["NR", "NR"], ["NR", "VSS", "EN"]),
          mos(nmos, "XMENN1 XMPORN", ["EN", "POR"], ["ENB", "VSS", "PORB"]),
          mos(nmos, "XMENN2 XMN8", ["ENB", "X1"], ["ENR", "VSS", "X2"])], []),
        ([mos(nmos, "XMCL1 XMCL2", ["A"] * 4 + ["CL"] * 4, ["CL", "A", "CL", "A", "CL", "VSS", "CL", "VSS", "CL"]),
          mos(nmos, "XM6", ["A"], ["X1", "S6"]),
          mos(nmos, "XMEN", ["EN"], ["S6", "S7"]),
          mos(nmos, "XMBP XMPR XMREADY", ["NR", "PORB", "READY"], ["S7", "S8", "S9", "VSS"])], ["S8", "S9"]),
        ([mos(nmos, "XM3 XM4", ["N1", "N1"], ["A", "VSS", "N1"])], []),
    ]
    hysteresis_row = [
        mos(pmos, "XMH1", ["IB_CMP"], ["AVDD", "H1"]),
        mos(pmos, "XMH2", ["X1"], ["H1", "A"]),
        mos(pmos, "XMR XMENP1", ["IB_CMP", "EN"], ["NR", "AVDD", "ENB"]),
        mos(pmos, "XMENP2", ["ENB"], ["ENR", "AVDD"]),
        mos(pmos, "XMPOR XMP8", ["ENR", "X1"], ["X1", "AVDD", "X2"]),
        mos(pmos, "XMPORP", ["POR"], ["PORB", "AVDD"])]

    # input pair, cross-coupled in two rows, A B B A over B A A B, a dummy at each end
    _, _, fingers = SIZE["XM1"]
    pattern = "ABBA" * (fingers // 8)
    pair_nets = {"A": ("SH_OUT", "N1"), "B": ("VTH", "A")}
    pair_rows = [([paired_segment(pmos, "XM1 XM2", "TAIL", "TAIL", sequence, pair_nets)], [])
                 for sequence in (pattern, pattern.translate(str.maketrans("AB", "BA")))]

    # XMB, the tail and X1's pull-up on one diffusion of 12 fingers, then the keeper
    upper_rows = [
        ([mos(pmos, "XMB XM5 XM7", ["IB_CMP"] * 12, ["IB_CMP", "AVDD"] + ["TAIL", "AVDD"] * 4 + ["X1", "AVDD", "X1"])], []),
        ([mos(pmos, "XMK", ["VSS"], ["X1", "AVDD"])], []),
    ]
    shifter_row = [
        mos(nmos, "XMX2", ["DVDD"], ["X2", "VSS"]),
        mos(nmos, "XMN9", ["X2"], ["Y", "VSS"]),
        mos("nmos", "XMN10", ["Y"], ["HIT", "VSS"])]

    # wells of their own: the supply detector's diodes on D1 and EN, the level shifter on DVDD
    well_row = [
        well_tap("ntap1", "D1"), mos(pmos, "XMD1", ["D1"], ["AVDD", "D1"]), 4.0,
        well_tap("ntap1", "EN"), mos(pmos, "XMD2", ["EN"], ["D1", "EN"]), 4.0,
        well_tap("ntap1", "DVDD"), mos(pmos, "XMP9", ["X2"], ["Y", "DVDD"]),
        mos("pmos", "XMP10", ["Y"], ["HIT", "DVDD"]),
        mos("pmos", "XMKY", ["HIT"], ["Y", "DVDD"])]
    everything = [row for row, _ in nmos_rows + pair_rows + upper_rows] + [hysteresis_row, shifter_row, well_row]
    right = max(Row(channel, x, 0, segments).right for segments in everything)

    # NMOS: supply detector and inverters, clamp and gain stage, then the loads under the pair
    y = tap(channel, "ptap1", "VSS", x, right, 0.0) + 0.6
    lower = stack(channel, x, y, nmos_rows)
    thick_oxide(lower, x - 0.5, right + 0.5)
    y = tap(channel, "ptap1", "VSS", x, right, lower[-1].top + 0.9)

    # AVDD well: hysteresis over the loads, the pair, then the mirror and the keeper
    well_bottom = y + 2.5
    y = tap(channel, "ntap1", "AVDD", x, right, well_bottom) + 0.6
    hysteresis = Row(channel, x, y, hysteresis_row).draw()
    y = tap(channel, "ntap1", "AVDD", x, right, hysteresis.top + 0.9) + 0.6
    pair = stack(channel, x, y, pair_rows)
    y = tap(channel, "ntap1", "AVDD", x, right, pair[-1].top + 0.9) + 0.6
    upper = stack(channel, x, y, upper_rows)
    thick_oxide([hysteresis] + pair + upper, x - 0.5, right + 0.5)
    top_b = tap(channel, "ntap1", "AVDD", x, right, upper[-1].top + 0.9)
    box("nwell", x - 0.8, well_bottom - 0.3, right + 0.8, top_b + 0.3)

    # level shifter NMOS, the thin one outside the thick oxide
    y = tap(channel, "ptap1", "VSS", x, right, top_b + 0.9) + 0.6
    shifter = Row(channel, x, y, shifter_row).draw()
    thick_oxide([shifter], x - 0.5, shifter.span(nmos)[1] + 0.3)
    y = tap(channel, "ptap1", "VSS", x, right, shifter.top + 0.9)

    wells = Row(channel, x, y + 1.5, well_row).draw()
    for first, last in ((0, 1), (2, 3), (4, 7)):
        height = max(part[1] for part in wells.parts[first:last + 1])
        box("nwell", wells.extent[first][1] - 0.8, wells.y - 0.8, wells.extent[last][2] + 0.8, wells.y + height + 0.8)
    thick_oxide([wells], x - 0.5, wells.span(pmos)[1] + 0.3)
    y = tap(channel, "ptap1", "VSS", x, right, wells.top + 0.9)

    # Y's coupling to DVDD, over the level shifter
    capacitor(channel, "XCY", x + 2.0, y + 2.0)

    # ports
    channel.port("VSS", 0.5)
    channel.port("AVDD", well_bottom + 0.5)
    channel.port("SH_OUT", pair[0].bar_y("SH_OUT"))
    channel.port("VTH", pair[0].bar_y("VTH"))
    channel.port("IB_CMP", upper[0].bar_y("IB_CMP"))
    channel.port("POR", hysteresis.bar_y("POR"))
    channel.port("READY", lower[1].bar_y("READY"))
    channel.port("DVDD", wells.track_y("DVDD"))
    channel.port("HIT", wells.track_y("HIT"))

    channel.draw()
    print(f"comparator: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


build()
