# Layout of csa: the folded-cascode OTA, Cf, MP2 and the feedback bias cell

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

# MOS sizes (um): finger width, length, fingers, as in circuits/csa.spice
SIZE = {
    "XMP2": (2, 10, 1),
    "XMP3": (2, 10, 1),         # each of XMP3A and XMP3B
    "XMN1": (2, 8, 1),          # each of the 25 units, as is XMN2
    "XMRSTI": (1, 2, 1),
    "XMRSTO": (4, 1, 1),
    "XMFAST": (1, 2, 1),
    "XMREF": (2.5, 4, 2),
    "XMTAIL": (2.5, 4, 32),
    "XMIN": (10, 0.4, 24),      # each of XMIN1 and XMIN2
    "XMSINK": (5, 2, 12),       # each of XMSINKA and XMSINKB
    "XMCASN": (8, 2, 2),        # w=16u in two fingers, OUT on the middle strip
    "XMTOP": (2.5, 4, 4),
    "XMCASP": (10, 0.5, 1),
    "XMBIASN": (2.5, 4, 1),
    "XMDIODEN": (4, 2, 1),
    "XMDIODEP": (2.5, 0.5, 1),
    "XMSINKP": (4, 2, 1),
}

# Resistors (um): kind, width, total length, end nets
RESISTOR = {
    "XRCOM": ("rhigh", 0.5, 1100, "VCOM", "vcom_filtered"),   # XRCOM1 and XRCOM2 in series
    "XRGATE": ("rhigh", 0.5, 340, "IB_CSA", "bias_p"),
    "XRDEGN": ("rppd", 0.5, 560, "degen_n", "VSS"),           # XRDEGN1 and XRDEGN2
    "XRDEGP": ("rppd", 0.5, 467, "AVDD", "degen_p"),          # XRDEGP1 and XRDEGP2
    "XRDEGR": ("rppd", 0.5, 560, "degen_replica", "VSS"),     # XRDEGR1 and XRDEGR2
    "XRSINKA": ("rppd", 2, 54, "VSS", "sink_a"),
    "XRSINKB": ("rppd", 2, 54, "VSS", "sink_b"),
}

# MIM capacitors (um): side of one unit, units in parallel, top plate, bottom plate
CAPACITOR = {
    "XCCOM": (36.5, 4, "vcom_filtered", "VSS"),
    "XCGATE": (36, 1, "bias_p", "AVDD"),
    "XCCASN": (36, 1, "cascn", "VSS"),
    "XCCASP": (36, 1, "cascp", "AVDD"),
    "XCFB": (36, 1, "VFB", "VSS"),
    "XCF": (2.53, 1, "IN", "CSA_OUT"),
}

# The 25:1 mirror is drawn in units of half width, so that MN2's two units sit exactly at
# the centre of the 13 x 4 array of MN1's 50 units.
MIRROR_ROWS, MIRROR_COLUMNS = 13, 4
UNIT_LENGTH = 40
OUTPUT = "build/layout/csa.gds"

drawing = Drawing("csa")
layout, top, index = drawing.layout, drawing.top, drawing.index
box, place, via = drawing.box, drawing.place, drawing.via


def label(net, x, y):
    box("m3pin", x - 0.14, y - 0.3, x + 0.14, y + 0.3)
    top.shapes(index["m3pin"]).insert(db.DText(net, db.DTrans(x, y)))


# Vias and wires

M4_WIRES = []


def wire_m4(x0, x1, y):
    x0, x1 = min(x0, x1), max(x0, x1)
    for a0, a1, b in M4_WIRES:
        if abs(b - y) < 0.5 and x0 < a1 + 0.6 and a0 < x1 + 0.6:
            raise RuntimeError(f"Metal4 wire at y={y:.2f} runs into the one at y={b:.2f}")
    M4_WIRES.append((x0, x1, y))
    box("m4", x0 - 0.25, y - 0.145, x1 + 0.25, y + 0.145)


def vertical_m3(x, y0, y1):
    box("m3", x - 0.14, min(y0, y1) - 0.2, x + 0.14, max(y0, y1) + 0.2)


# Channels of vertical Metal3 trunks, one for each net, fed by Metal2 from the rows on their right

class Channel:
    def __init__(self, x, nets):
        self.x, self.nets = x, nets
        self.taps = {net: [] for net in nets}
        self.width = 0.6 * len(nets) + 0.6

    def trunk_x(self, net):
        return self.x + 0.6 + 0.6 * self.nets.index(net)

    def tap(self, net, y, layer="m2"):
        x = self.trunk_x(net)
        self.taps[net].append(y)
        cut = "via2" if layer == "m2" else "via3"
        box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        return x

    def wire(self, net, x_far, y):
        x = self.tap(net, y)
        box("m2", x - 0.15, y - 0.145, x_far, y + 0.145)

    def port(self, net, y):
        self.taps[net].append(y)
        label(net, self.trunk_x(net), y)

    def link(self, net, x_far, y):
        """Metal4 wire at y from the trunk of net to x_far."""
        wire_m4(self.tap(net, y, "m4"), x_far, y)

    def draw(self):
        for net, taps in self.taps.items():
            if taps:
                vertical_m3(self.trunk_x(net), min(taps) - 0.3, max(taps) + 0.3)


def join(channels, net, y):
    xs = [channel.tap(net, y, "m4") for channel in channels]
    wire_m4(min(xs), max(xs), y)


# MOS rows

GATE_PITCH = 0.5
TRACK_PITCH = 0.5


def segment(kind, size, gates, strips):
    width, length, _ = size
    return (kind, width, length, gates, strips)


class Row:
    """MOS segments side by side. A segment is (kind, finger width, length, gate nets, strip
    nets); strips are the PCell's contact columns, one more than the fingers. Each strip net
    gets a Metal2 track under the row and each gate net a Metal1 bar over it, the most used
    lowest, all run to the channel on the left. Nets in local get a via to Metal3 on their
    strips instead."""

    def __init__(self, channel, x, bottom, segments, local=(), gap=1.0):
        self.channel, self.x, self.segments, self.local, self.gap = channel, x, segments, set(local), gap
        self.gate_nets, self.track_nets = [], []
        for _, _, _, gates, strips in segments:
            for net in gates:
                if net not in self.gate_nets:
                    self.gate_nets.append(net)
            for net in strips:
                if net not in self.track_nets and net not in self.local:
                    self.track_nets.append(net)
        fingers = [net for item in segments for net in item[3]]
        self.gate_nets.sort(key=lambda net: -fingers.count(net))
        self.width_max = max(item[1] for item in segments)
        self.bottom = bottom
        self.y = bottom + 0.3 + TRACK_PITCH * len(self.track_nets)
        self.top = self.y + self.width_max + 0.2 + GATE_PITCH * len(self.gate_nets)
        self.pins = {net: [] for net in self.local}
        self.right = x + sum(len(item[3]) * (item[2] + 0.38) + 0.3 + gap for item in segments) - gap

    def track_y(self, net):
        return self.y - 0.5 - TRACK_PITCH * self.track_nets.index(net)

    def bar_y(self, net):
        return self.y + self.width_max + 0.33 + GATE_PITCH * self.gate_nets.index(net)

    def draw(self):
        x = self.x
        strips_x = {net: [] for net in self.track_nets}
        gates_x = {net: [] for net in self.gate_nets}
        for kind, width, length, gates, strips in self.segments:
            fingers = len(gates)
            assert len(strips) == fingers + 1

            # The PCell draws a broken device for fingers under 0.3 um or off the 10 nm grid.
            assert width >= 0.3 and abs(width * 100 - round(width * 100)) < 1e-6
            place(kind, {"w": um(width * fingers), "l": um(length), "ng": fingers}, x, self.y)
            pitch = length + 0.38
            for number, net in enumerate(strips):
                sx = x + 0.15 + number * pitch
                if net in self.local:
                    sy = self.y + width / 2
                    box("m1", sx - 0.105, sy - 0.145, sx + 0.105, sy + 0.145)
                    box("via1", sx - 0.095, sy - 0.095, sx + 0.095, sy + 0.095)
                    box("m2", sx - 0.145, sy - 0.25, sx + 0.145, sy + 0.25)
                    box("via2", sx - 0.095, sy - 0.095, sx + 0.095, sy + 0.095)
                    self.pins[net].append((sx, sy))
                    continue
                ty = self.track_y(net)
                box("m1", sx - 0.08, ty - 0.145, sx + 0.08, self.y + 0.1)
                box("m1", sx - 0.105, ty - 0.145, sx + 0.105, ty + 0.145)
                box("via1", sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
                strips_x[net].append(sx)
            for number, net in enumerate(gates):
                gx0 = x + 0.34 + number * pitch
                gx1 = gx0 + length
                by = self.bar_y(net)
                box("poly", gx0, self.y + width, gx1, by + 0.15)
                contacts = max(1, int((length - 0.14 + 0.18) / 0.34))
                start = (gx0 + gx1) / 2 - (contacts * 0.34 - 0.18) / 2
                for k in range(contacts):
                    cx = start + k * 0.34
                    box("cont", cx, by - 0.08, cx + 0.16, by + 0.08)
                gates_x[net].append(gx1)
            x += fingers * pitch + 0.3 + self.gap

        for net in self.track_nets:
            self.channel.wire(net, max(strips_x[net]) + 0.15, self.track_y(net))
        for net in self.gate_nets:
            by = self.bar_y(net)
            box("m1", self.x - 0.6, by - 0.1, max(gates_x[net]), by + 0.1)
            via(self.x - 0.45, by, "m1", "m2")
            self.channel.wire(net, self.x - 0.45, by)
        return self


def stack(channel, x, y, rows, gap=0.4):
    """Rows of segments stacked upward from y; returns the drawn rows."""
    drawn = []
    for segments in rows:
        row = Row(channel, x, y, segments).draw()
        drawn.append(row)
        y = row.top + gap
    return drawn


def tap(channel, kind, net, x0, x1, y):
    """Substrate (ptap1) or well (ntap1) tie 1 um high with its bottom at y, joined to the channel."""
    place(kind, {"w": um(x1 - x0), "l": um(1.0)}, x0, y)
    box("m1", x0 - 0.6, y + 0.35, x0 + 0.3, y + 0.65)
    via(x0 - 0.45, y + 0.5, "m1", "m2")
    channel.wire(net, x0 - 0.45, y + 0.5)
    return y + 1.0


def ring(x0, y0, x1, y1):
    """Sides of a substrate guard ring 1 um wide, between the ptap rows at y0 (bottom) and y1 (top)."""
    for x in (x0, x1 - 1.0):
        place("ptap1", {"w": um(1.0), "l": um(y1 - y0 - 1.0)}, x, y0 + 1.0)


def thick_oxide(rows, x0=None, x1=None):
    left = min(row.x for row in rows) - 0.3 if x0 is None else x0
    right = max(row.right for row in rows) + 0.3 if x1 is None else x1
    box("tgo", left, min(row.y for row in rows) - 0.55, right, max(row.top for row in rows) + 0.3)


def pairs(counts, per_row):
    """Spread finger pairs of several devices over rows: the largest device fills, the others
    take evenly spaced places."""
    total = sum(counts.values())
    order = sorted(counts, key=lambda name: counts[name])
    majority = order.pop()
    slots = [None] * total
    for name in order:
        count = counts[name]
        for k in range(count):
            target = (k + 0.5) * total / count
            free = sorted((i for i in range(total) if slots[i] is None), key=lambda i: abs(i + 0.5 - target))
            slots[free[0]] = name
    slots = [majority if name is None else name for name in slots]
    return [slots[i:i + per_row] for i in range(0, total, per_row)]


def paired_segment(kind, size, common, dummy, sequence, nets, last=None):
    """One diffusion of finger pairs sharing their outer strips (common), with a dummy finger at
    each end. nets maps a device to its (gate, drain); a single finger of device last takes the
    place of the right dummy."""
    gates, strips = [dummy], [dummy, common]
    for name in sequence:
        gate, drain = nets[name]
        gates += [gate, gate]
        strips += [drain, common]
    gate, drain = nets[last] if last else (dummy, dummy)
    gates.append(gate)
    strips.append(drain)
    return segment(kind, size, gates, strips)


def sink_segment(size, device, fingers, nets):
    """One diffusion of an even number of a single device's fingers between source strips, with a
    dummy finger at each end whose gate and outer strip are on the source too."""
    gate, drain, source = nets[device]
    assert fingers % 2 == 0
    strips = [source] + [drain, source] * (fingers // 2)
    return segment("nmosHV", size, [source] + [gate] * fingers + [source], [source] + strips + [source])


# Resistors: straight units in series, alternately joined at the top and at the bottom

def resistors(x, y, names, gap=2.0, unit_length=UNIT_LENGTH):
    """Resistor units from x, bodies from y upward; returns the free ends and the top."""
    top_y = y
    heads = []
    for name in names:
        kind, width, total, start, end = RESISTOR[name]
        units = max(1, round(total / unit_length))
        length = round(total / units, 2)
        assert abs(length * units - total) < 0.005 * total
        xs = []
        for k in range(units):
            place(kind, {"w": um(width), "l": um(length)}, x, y)
            xs.append(x)
            x += width + 0.35
        for k in range(units - 1):
            head = y + length + 0.15 if k % 2 == 0 else y - 0.41
            box("m1", xs[k] + 0.02, head, xs[k + 1] + width - 0.02, head + 0.26)
        heads.append((start, xs[0] + width / 2, y))
        heads.append((end, xs[-1] + width / 2, y + length if units % 2 else y))
        top_y = max(top_y, y + length)
        x += gap - 0.85
    return heads, top_y


def resistor_wires(channel, heads, y, length_top):
    """Joins the free resistor ends to the channel by tracks under the bank or over it; returns
    the top of the upper tracks."""
    below = [(net, hx) for net, hx, head in heads if head == y]
    above = [(net, hx, head) for net, hx, head in heads if head != y]
    for number, (net, hx) in enumerate(below):
        ty = y - 1.2 - 0.5 * number
        box("m1", hx - 0.15, ty - 0.145, hx + 0.15, y - 0.3)
        box("via1", hx - 0.095, ty - 0.095, hx + 0.095, ty + 0.095)
        channel.wire(net, hx + 0.15, ty)
    for number, (net, hx, head) in enumerate(above):
        ty = length_top + 1.2 + 0.5 * number
        box("m1", hx - 0.15, head + 0.3, hx + 0.15, ty + 0.145)
        box("via1", hx - 0.095, ty - 0.095, hx + 0.095, ty + 0.095)
        channel.wire(net, hx + 0.15, ty)
    return length_top + 1.2 + 0.5 * len(above)


# MIM capacitors

GRID_X, GRID_Y = [2.0, 46.0, 100.0], [2.0, 45.0, 88.0]
PLACED = {}


def capacitor(name, column, row, bottom_channel, top_channel=None, rise=1.6):
    """One unit of a MIM capacitor on the grid. Its bottom plate reaches its trunk by Metal4;
    with a top_channel, its top plate leaves through a TopMetal1 tab at its top left corner onto
    a Metal5 island rise over the unit, and from there by Metal4 too."""
    side, _, top_net, bottom_net = CAPACITOR[name]
    PLACED[name] = PLACED.get(name, 0) + 1
    x, y = GRID_X[column], GRID_Y[row]
    place("cmim", {"w": um(side), "l": um(side)}, x, y)
    bottom_y = y + 3.0 + 0.6 * column
    via(x + 1.0, bottom_y, "m4", "m5")
    bottom_channel.link(bottom_net, x + 1.0, bottom_y)
    if top_channel:
        island_x, island_y = x + 1.5, y + side + rise
        box("tm1", island_x - 1.0, y + side - 1.5, island_x + 1.0, island_y + 0.75)
        box("topvia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
        box("m5", island_x - 0.4, island_y - 0.4, island_x + 0.4, island_y + 0.4)
        via(island_x, island_y, "m4", "m5")
        top_channel.link(top_net, island_x, island_y)


def bridge(name, first, second):
    """TopMetal1 strap between the top plates of two neighbouring units of one capacitor."""
    side = CAPACITOR[name][0]
    (c0, r0), (c1, r1) = sorted([first, second])
    if r0 == r1:
        y = GRID_Y[r0] + side / 2
        box("tm1", GRID_X[c0] + side - 1.0, y - 1.0, GRID_X[c1] + 1.0, y + 1.0)
    else:
        x = GRID_X[c0] + side / 2
        box("tm1", x - 1.0, GRID_Y[r0] + side - 1.0, x + 1.0, GRID_Y[r1] + 1.0)


# Build

def mirror_rows():
    """The 25:1 mirror as rows of single-finger units, dummies all round."""
    width, length, _ = SIZE["XMN1"]
    unit = ("nmosHV", width / 2, length)
    dummy = unit + (["VSS"], ["VSS", "VSS"])
    columns, rows = MIRROR_COLUMNS + 2, MIRROR_ROWS + 2
    centre_row = MIRROR_ROWS // 2 + 1
    centre_columns = {MIRROR_COLUMNS // 2, MIRROR_COLUMNS // 2 + 1}
    array = []
    for r in range(rows):
        row = []
        for c in range(columns):
            if r in (0, rows - 1) or c in (0, columns - 1):
                row.append(dummy)
            elif r == centre_row and c in centre_columns:
                row.append(unit + (["IFB_CSA"], ["VSS", "VFB"]))
            else:
                row.append(unit + (["IFB_CSA"], ["VSS", "IFB_CSA"]))
        array.append(row)
    return array


def build():
    nmos, pmos = "nmosHV", "pmosHV"

    # column A: mirror array, MP2 and MP3, reset switch, input pair
    channel_a = Channel(0, ["fold_a", "fold_b", "tail", "INN", "VSS", "vcom_filtered", "VCOM", "POR",
                            "VFB", "IFB_CSA"])
    xa = channel_a.width + 1.0
    mirror = mirror_rows()
    width_a = Row(channel_a, xa, 0, mirror[0]).right - xa

    # Tap rows after mirror rows 3 and 10, and over MN2's row the lift that its VFB track gives its
    # devices: the MN1 rows then lie symmetric about MN2's.
    centre = MIRROR_ROWS // 2 + 1
    y = tap(channel_a, "ptap1", "VSS", xa, xa + width_a, 3.0) + 0.6
    rows = stack(channel_a, xa, y, mirror[:centre - 3])
    y = tap(channel_a, "ptap1", "VSS", xa, xa + width_a, rows[-1].top + 0.4) + 0.6
    rows += stack(channel_a, xa, y, mirror[centre - 3:centre + 1])
    lift = (rows[centre].y - rows[centre].bottom) - (rows[centre - 1].y - rows[centre - 1].bottom)
    rows += stack(channel_a, xa, rows[-1].top + 0.4 + lift, mirror[centre + 1:centre + 4])
    y = tap(channel_a, "ptap1", "VSS", xa, xa + width_a, rows[-1].top + 0.4) + 0.6
    rows += stack(channel_a, xa, y, mirror[centre + 4:])
    mn1_y = sum(row.y for row in rows[1:-1]) * MIRROR_COLUMNS - 2 * rows[centre].y
    assert abs(mn1_y / (MIRROR_ROWS * MIRROR_COLUMNS - 2) - rows[centre].y) < 0.001
    thick_oxide(rows, xa - 0.5, xa + width_a + 0.5)

    # substrate guard ring round the devices on IN: MP2's well and the reset switches
    ring_x0, ring_x1 = xa - 2.4, xa + width_a + 2.4
    ring_bottom = rows[-1].top + 0.9
    y = tap(channel_a, "ptap1", "VSS", ring_x0, ring_x1, ring_bottom)

    # MP3A, MP2, MP3B with a dummy at each end, in one well on VCOM, all three source-left
    well_bottom = y + 2.5
    y = tap(channel_a, "ntap1", "VCOM", xa, xa + width_a, well_bottom) + 0.6
    fb_dummy = segment(pmos, SIZE["XMP3"], ["VCOM"], ["VCOM", "VCOM"])
    mp_row = Row(channel_a, xa, y, [
        fb_dummy,
        segment(pmos, SIZE["XMP3"], ["VFB"], ["VCOM", "VFB"]),
        segment(pmos, SIZE["XMP2"], ["VFB"], ["IN", "CSA_OUT"]),
        segment(pmos, SIZE["XMP3"], ["VFB"], ["VCOM", "VFB"]),
        fb_dummy], local=["IN", "CSA_OUT"]).draw()
    thick_oxide([mp_row])
    box("nwell", xa - 0.8, well_bottom - 0.3, mp_row.right + 0.8, mp_row.top + 0.3)
    in_x, in_y = mp_row.pins["IN"][0]
    out_x, out_y = mp_row.pins["CSA_OUT"][0]

    # VCOM filter bypass, IN's reset with its IN strip over MP2's, then CSA_OUT's reset
    y = tap(channel_a, "ptap1", "VSS", xa, xa + width_a, mp_row.top + 2.5) + 0.6
    fast = segment(nmos, SIZE["XMFAST"], ["POR"], ["VCOM", "vcom_filtered"])
    offset = in_x - 0.15 - xa - (fast[2] + 0.38 + 0.3)
    switch_row = Row(channel_a, xa, y, [
        fast,
        segment(nmos, SIZE["XMRSTI"], ["POR"], ["IN", "VCOM"]),
        segment(nmos, SIZE["XMRSTO"], ["POR"], ["VCOM", "CSA_OUT"])], local=["IN", "CSA_OUT"], gap=offset).draw()
    thick_oxide([switch_row])
    rst_in, rst_out = switch_row.pins["IN"][0], switch_row.pins["CSA_OUT"][0]
    assert abs(rst_in[0] - in_x) < 1e-6 and switch_row.right < xa + width_a
    ring_top = switch_row.top + 0.9
    tap(channel_a, "ptap1", "VSS", ring_x0, ring_x1, ring_top)
    ring(ring_x0, ring_bottom, ring_x1, ring_top)

    # Cf over the ring, between the capacitor grid's columns: bottom plate on CSA_OUT, top plate
    # reached from IN
    cf_side = CAPACITOR["XCF"][0]
    cf_y = ring_top + 2.0
    assert cf_y > GRID_Y[1] + CAPACITOR["XCCOM"][0] + 1.9 and out_x + cf_side / 2 < GRID_X[1] - 2.0
    plate_y = cf_y + 1.0
    vertical_m3(in_x, in_y, plate_y)
    vertical_m3(out_x, out_y, plate_y)
    vertical_m3(rst_out[0], rst_out[1], rst_out[1] + 1.0)
    via(rst_out[0], rst_out[1] + 1.0, "m3", "m4")
    via(out_x, rst_out[1] + 1.0, "m3", "m4")
    wire_m4(rst_out[0], out_x, rst_out[1] + 1.0)
    place("cmim", {"w": um(cf_side), "l": um(cf_side)}, out_x - cf_side / 2, cf_y)
    via(out_x, plate_y, "m3", "m5")
    box("tm1", in_x - 0.9, cf_y + 0.3, out_x, cf_y + cf_side - 0.3)
    box("topvia1", in_x - 0.21, plate_y - 0.21, in_x + 0.21, plate_y + 0.21)
    box("m5", in_x - 0.4, plate_y - 0.4, in_x + 0.4, plate_y + 0.4)
    via(in_x, plate_y, "m3", "m5")
    label("IN", in_x, (in_y + rst_in[1]) / 2)
    label("CSA_OUT", out_x, (out_y + rst_in[1]) / 2)

    # input pair, cross-coupled in two rows, A B B A ... over B A A B ..., a dummy at each end
    well_bottom = cf_y + cf_side + 2.0
    _, _, fingers = SIZE["XMIN"]
    pair_nets = {"A": ("INN", "fold_a"), "B": ("vcom_filtered", "fold_b")}
    pattern = "ABBA" * (fingers // 8)
    pair_rows = [[paired_segment(pmos, SIZE["XMIN"], "tail", "tail", list(sequence), pair_nets)]
                 for sequence in (pattern, pattern.translate(str.maketrans("AB", "BA")))]
    pair_width = Row(channel_a, xa, 0, pair_rows[0]).right - xa
    y = tap(channel_a, "ntap1", "tail", xa, xa + pair_width, well_bottom) + 0.6
    pair = stack(channel_a, xa, y, pair_rows)
    thick_oxide(pair)
    top_a = tap(channel_a, "ntap1", "tail", xa, xa + pair_width, pair[-1].top + 0.9)
    box("nwell", xa - 0.8, well_bottom - 0.3, pair[-1].right + 0.8, top_a + 0.3)

    # column B: bias resistors, folding sinks, NMOS and PMOS cascodes, PMOS sources
    xb0 = ring_x1 + 1.6
    channel_b = Channel(xb0, ["vcom_filtered", "VCOM", "IB_CSA", "bias_p", "VSS", "AVDD", "degen_n", "degen_p",
                              "degen_replica", "cascn", "cascp", "top_a", "top_b", "tail", "fold_b", "fold_a",
                              "mirror", "sink_a", "sink_b", "CSA_OUT"])
    xb = xb0 + channel_b.width + 1.0
    heads, bank_top = resistors(xb + 1.0, 3.0, ["XRCOM", "XRGATE", "XRDEGN", "XRDEGP", "XRDEGR"])
    y = resistor_wires(channel_b, heads, 3.0, bank_top)

    # folding sinks cross-coupled in two rows, A B over B A; their separate sources leave no strip
    # to share, so each half is a diffusion of its own, ending on its source and a dummy
    sink_nets = {"A": ("mirror", "fold_a", "sink_a"), "B": ("mirror", "fold_b", "sink_b")}
    _, _, fingers = SIZE["XMSINK"]
    sink_rows = [[sink_segment(SIZE["XMSINK"], name, fingers // 2, sink_nets) for name in order]
                 for order in ("AB", "BA")]
    width_b = Row(channel_b, xb, 0, sink_rows[0]).right - xb
    y = tap(channel_b, "ptap1", "VSS", xb, xb + width_b, y + 2.0) + 0.6
    sinks = stack(channel_b, xb, y, sink_rows)
    cascodes_n = Row(channel_b, xb, sinks[-1].top + 0.4, [
        segment(nmos, SIZE["XMCASN"], ["cascn"] * 2, ["fold_a", "CSA_OUT", "fold_a"]),
        segment(nmos, SIZE["XMCASN"], ["cascn"] * 2, ["fold_b", "mirror", "fold_b"]),
        segment(nmos, SIZE["XMDIODEN"], ["cascn"], ["degen_n", "cascn"]),
        segment(nmos, SIZE["XMSINKP"], ["cascn"], ["degen_replica", "cascp"])]).draw()
    y = tap(channel_b, "ptap1", "VSS", xb, xb + width_b, cascodes_n.top + 0.9)
    thick_oxide(sinks + [cascodes_n], xb - 0.5, xb + width_b + 0.5)

    # sink degeneration beside the sinks, two units each, both ends at the bottom and out by Metal4
    sink_y = sinks[0].bottom
    heads, sink_top = resistors(xb + width_b + 2.0, sink_y, ["XRSINKA", "XRSINKB"],
                                unit_length=RESISTOR["XRSINKA"][2] / 2)
    for number, (net, hx, head) in enumerate(heads):
        assert head == sink_y
        ty = sink_y - 1.6 - 0.6 * number
        box("m1", hx - 0.15, ty - 0.15, hx + 0.15, sink_y - 0.3)
        via(hx, ty, "m1", "m4")
        channel_b.link(net, hx, ty)

    well_bottom = max(y + 2.5, sink_top + 2.0)
    y = tap(channel_b, "ntap1", "AVDD", xb, xb + width_b, well_bottom) + 0.6
    cascodes_p = Row(channel_b, xb, y, [
        segment(pmos, SIZE["XMCASP"], ["cascp"], ["top_a", "CSA_OUT"]),
        segment(pmos, SIZE["XMCASP"], ["cascp"], ["top_b", "mirror"]),
        segment(pmos, SIZE["XMDIODEP"], ["cascp"], ["degen_p", "cascp"])]).draw()

    # PMOS sources, one diffusion a row, all on AVDD
    # XMBIASN's single finger ends the middle row
    shared = {"R": "XMREF", "T": "XMTAIL", "A": "XMTOP", "B": "XMTOP"}
    assert len({SIZE[key][:2] for key in list(shared.values()) + ["XMBIASN"]}) == 1
    assert SIZE["XMBIASN"][2] == 1
    counts = {name: SIZE[key][2] // 2 for name, key in shared.items()}
    source_nets = {"R": ("IB_CSA", "IB_CSA"), "T": ("bias_p", "tail"), "A": ("bias_p", "top_a"),
                   "B": ("bias_p", "top_b"), "N": ("bias_p", "cascn")}
    per_row = -(-sum(counts.values()) // 3)
    source_rows = [[paired_segment(pmos, SIZE["XMTAIL"], "AVDD", "AVDD", sequence, source_nets,
                                   "N" if number == 1 else None)]
                   for number, sequence in enumerate(pairs(counts, per_row))]
    sources = stack(channel_b, xb, cascodes_p.top + 0.4, source_rows)
    thick_oxide([cascodes_p] + sources)
    right_b = max(row.right for row in sources + sinks)
    top_b = tap(channel_b, "ntap1", "AVDD", xb, right_b, sources[-1].top + 0.9)
    box("nwell", xb - 0.8, well_bottom - 0.3, right_b + 0.8, top_b + 0.3)

    # joins between channels
    join([channel_a, channel_b], "VSS", 1.0)
    join([channel_a, channel_b], "VCOM", 0.5)
    join([channel_a, channel_b], "vcom_filtered", 0.0)
    join([channel_a, channel_b], "tail", top_a - 3.0)
    join([channel_a, channel_b], "fold_a", top_a - 3.5)
    join([channel_a, channel_b], "fold_b", top_a - 4.0)
    csa_out_y = out_y + 1.0
    via(out_x, csa_out_y, "m3", "m4")
    channel_b.link("CSA_OUT", out_x, csa_out_y)

    # MIM capacitors over the devices on a 3 x 3 grid. The VCOM filter capacitor's units share
    # one top plate connection, far from Cf, and the place over the input pair is left empty.
    capacitor("XCCOM", 0, 0, channel_a, channel_a)
    capacitor("XCCOM", 1, 0, channel_a)
    capacitor("XCCOM", 2, 0, channel_b)
    capacitor("XCCOM", 1, 1, channel_a)
    for first, second in (((0, 0), (1, 0)), ((1, 0), (2, 0)), ((1, 0), (1, 1))):
        bridge("XCCOM", first, second)
    capacitor("XCFB", 0, 1, channel_a, channel_a)
    capacitor("XCGATE", 2, 1, channel_b, channel_b)
    capacitor("XCCASN", 1, 2, channel_b, channel_b)
    capacitor("XCCASP", 2, 2, channel_b, channel_b, rise=2.6)
    assert all(PLACED.get(name, 1) == units for name, (_, units, _, _) in CAPACITOR.items())

    # ports
    channel_a.port("INN", pair[0].bar_y("INN"))
    channel_a.port("VSS", 20.0)
    channel_a.port("VCOM", mp_row.y)
    channel_a.port("POR", switch_row.bar_y("POR"))
    channel_a.port("IFB_CSA", 60.0)
    channel_b.port("AVDD", top_b - 5.0)
    channel_b.port("IB_CSA", sources[1].y)

    channel_a.draw()
    channel_b.draw()
    print(f"csa: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


build()
