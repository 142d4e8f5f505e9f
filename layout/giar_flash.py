import os
import sys

import klayout.db as db

# ladder segments from VSSA up: name, lower node, upper node, units of the former string, length in um
# A segment of n units is n * 3.7 um + (n - 1) * 0.2725 um long, because it has one pair of 35 ohm
# heads where the string had n. circuits/giar_flash_ladder.sp carries the same lengths, and
# benches/flash.sp the tap positions in units.
LADDER_WIDTH = 1.0
LADDER = [
    ("segment1", "vssa", "rm3", 18, 71.235),
    ("segment2", "rm3", "rm2", 36, 142.74),
    ("segment3", "rm2", "rm1", 6, 23.565),
    ("segment4", "rm1", "rmid", 7, 27.535),
    ("segment5", "rmid", "rp1", 7, 27.535),
    ("segment6", "rp1", "rp2", 6, 23.565),
    ("segment7", "rp2", "rp3", 36, 142.74),
    ("segment8", "rp3", "vref", 18, 71.235),
]
LADDER_PITCH = 2.4

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELL_GDS = os.path.join(KIT, "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# routing grid: horizontal Metal2 tracks in channels, vertical Metal3 risers between them
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
RISER_WIDTH = 0.3


def load_kit_pcells():
    sys.modules.setdefault("pya", db)
    if "SG13_dev" in db.Library.library_names():
        return
    python = os.path.join(KIT, "libs.tech/klayout/python")
    sys.path.append(python)
    sys.path.append(os.path.join(python, "pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}

    def layer(self, number, datatype=0):
        return self.layout.layer(number, datatype)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, net, x1, y1, x2, y2):
        number = {1: 8, 2: 10, 3: 30}[metal]
        self.box(self.layer(number, 2), x1, y1, x2, y2)
        self.cell.shapes(self.layer(number, 2)).insert(db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.pcells[key]

    def place(self, child, x, y, mirror=False):
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(child.cell_index(), transform))

    # Via1 pads are longer along the Metal1 stub (vertical) and along the Metal2 track (horizontal)
    def via1(self, x, y):
        self.box(self.layer(19), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(self.layer(8), x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(self.layer(10), x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def via2(self, x, y):
        self.box(self.layer(29), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(self.layer(10), x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(self.layer(30), x - 0.15, y - 0.2, x + 0.15, y + 0.2)

    def metal1_stub(self, x, y1, y2):
        self.box(self.layer(8), x - 0.105, y1, x + 0.105, y2)

    def metal3_stub(self, x, y1, y2):
        self.box(self.layer(30), x - RISER_WIDTH / 2, y1, x + RISER_WIDTH / 2, y2)


class Channel:
    """Horizontal Metal2 tracks drawn over the span of their vias.

    Each level is a string of nets: one net, or an a-side net and its b-side mirror that share the
    level left and right of the centre. A net may have more than one level; stubs take its first.
    """

    def __init__(self, drawing, bottom, levels):
        self.drawing = drawing
        self.levels = [level.split() for level in levels]
        self.y = {}
        for index, level in enumerate(self.levels):
            for net in level:
                self.y.setdefault(net, []).append(bottom + index * TRACK_PITCH)
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))
        return self.y[net][0]

    def up_from(self, net, x, y, beyond=None):
        """Metal1 stub from a terminal below up to the track, or on past it to the level of net beyond."""
        track = self.reach(net, x)
        end = self.y[beyond][0] if beyond else track
        self.drawing.metal1_stub(x, y, end + 0.145)
        self.drawing.via1(x, track)

    def down_from(self, net, x, y):
        """Metal1 stub from a terminal above down to the track."""
        track = self.reach(net, x)
        self.drawing.metal1_stub(x, track - 0.145, y)
        self.drawing.via1(x, track)

    def match(self, first, second):
        """Gives a pair the same span, so that each sees the same length of its neighbours."""
        low = min(self.span[first][0], self.span[second][0])
        high = max(self.span[first][1], self.span[second][1])
        self.span[first] = self.span[second] = (low, high)

    def draw(self):
        for level in self.levels:
            if len(level) == 2:
                left, right = self.span[level[0]], self.span[level[1]]
                assert left[1] + 0.8 < right[0], f"{level} overlap"
        for net, (low, high) in self.span.items():
            for y in self.y[net]:
                self.drawing.box(self.drawing.layer(10), low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)


def riser(drawing, net, x, channels, extra=()):
    tracks = [y for channel in channels for y in channel.y[net]]
    for channel in channels:
        channel.reach(net, x)
    for y in tracks:
        drawing.via2(x, y)
    ys = tracks + list(extra)
    drawing.metal3_stub(x, min(ys) - 0.2, max(ys) + 0.2)


class Mos:
    """One kit MOS finger, gate vertical; mirrored fingers have the source on the right."""

    def __init__(self, drawing, kind, w, l, x, y, mirror=False):
        active = 0.68 + l
        drawing.place(drawing.pcell(kind, w=f"{w}u", l=f"{l}u", ng="1"), x + (active if mirror else 0), y, mirror)
        left, right = x + 0.15, x + active - 0.15
        self.source, self.drain = (right, left) if mirror else (left, right)
        self.gate = x + active / 2
        self.bottom, self.top = y, y + w
        self.left, self.width = x, active
        self.drawing = drawing
        self.length = l

    def gate_contact(self):
        """Poly pad with one contact below the finger; returns the Metal1 pad's lower edge."""
        d = self.drawing
        half = max(self.length / 2, 0.15)
        d.box(d.layer(5), self.gate - half, self.bottom - 0.5, self.gate + half, self.bottom - 0.18)
        d.box(d.layer(6), self.gate - 0.08, self.bottom - 0.42, self.gate + 0.08, self.bottom - 0.26)
        d.box(d.layer(8), self.gate - 0.13, self.bottom - 0.47, self.gate + 0.13, self.bottom - 0.21)
        return self.bottom - 0.47


def row(drawing, kind, fingers, center, y, gaps=None):
    """fingers: (w, l, mirror, source, drain, gate); placed left to right around center."""
    gaps = gaps or [0.6] * (len(fingers) - 1)
    total = sum(0.68 + finger[1] for finger in fingers) + sum(gaps)
    x = center - total / 2
    placed = []
    for index, (w, l, mirror, source, drain, gate) in enumerate(fingers):
        device = Mos(drawing, kind, w, l, x, y, mirror)
        device.nets = (source, drain, gate)
        placed.append(device)
        x += device.width + (gaps[index] if index < len(gaps) else 0)
    if kind == "pmos":
        # one implant over the row, because the gaps between fingers are narrower than pSD.b
        drawing.box(drawing.layer(14), placed[0].left - 0.18, y - 0.3, x + 0.18, y + max(f[0] for f in fingers) + 0.3)
    return placed


def connect_row(devices, drains_channel, gates_channel):
    for device in devices:
        source, drain, gate = device.nets
        drains_channel.up_from(source, device.source, device.top - 0.1)
        drains_channel.up_from(drain, device.drain, device.top - 0.1)
        gates_channel.down_from(gate, device.gate, device.gate_contact() + 0.05)


def copy_stdcell(layout, name):
    if layout.has_cell(name):
        return layout.cell(name)
    kit = db.Layout()
    kit.read(STDCELL_GDS)
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    return cell


def stdcell_pin(drawing, x, y, channel_net, channel):
    """Via stack on a standard cell's Metal1 pin and a Metal3 stub to the channel track."""
    drawing.via1(x, y)
    drawing.via2(x, y)
    track = channel.reach(channel_net, x)
    drawing.via2(x, track)
    drawing.metal3_stub(x, min(y, track) - 0.2, max(y, track) + 0.2)


def draw_comparator(layout):
    """Mirror-symmetric about x = 0 with the a and b nets exchanged, because a femtofarad of
    imbalance on xa or oa moves the trip point by 6 to 10 mV."""
    cell = layout.create_cell("giar_flash_cmp")
    d = Drawing(layout, cell)

    # rows from the bottom: nmos reset and latch, standard cells, pmos latch and tail, input pairs
    nmos_y = 0.0
    std_y = 6.05
    latch_y = std_y + 7.9
    input_y = latch_y + 7.7

    # oa, ob, out and outb cross from one side to the other only here, below the nmos row, so that
    # every other channel is mirror-symmetric
    crossing = Channel(d, nmos_y - 5.2, ["oa", "ob", "", "out", "outb"])
    nmos_gates = Channel(d, nmos_y - 1.6, ["ob oa", "clkb"])
    lower = Channel(d, nmos_y + 1.1, ["vssa", "oa ob", "xa xb", "tail", "out outb", "clk"])
    middle = Channel(d, std_y + 4.6, ["outb out", "clkb", "ob oa"])
    latch_drains = Channel(d, latch_y + 1.6, ["oa ob", "xa xb", "vdda", "tail"])
    input_gates = Channel(d, latch_y + 4.8, ["inn", "refp", "refn", "inp", "vdda"])
    top = Channel(d, input_y + 3.1, ["tail", "xa", "xb", "tail", "vdda"])
    channels = [crossing, nmos_gates, lower, middle, latch_drains, input_gates, top]

    # reset switches and the nmos half of the latch; the tail switches in the middle of their rows
    # are not symmetric themselves, so they keep 2 um from the latch drains
    nmos = row(d, "nmos", [
        (0.3, 0.13, False, "vssa", "oa", "clkb"),
        (0.3, 0.13, False, "vssa", "xa", "clkb"),
        (0.5, 0.13, False, "vssa", "oa", "ob"),
        (0.3, 0.13, False, "vssa", "tail", "clkb"),
        (0.5, 0.13, True, "vssa", "ob", "oa"),
        (0.3, 0.13, True, "vssa", "xb", "clkb"),
        (0.3, 0.13, True, "vssa", "ob", "clkb"),
    ], 0.0, nmos_y, gaps=[0.6, 0.6, 2.0, 2.0, 0.6, 0.6])
    connect_row(nmos, lower, nmos_gates)

    # input pairs as ra rb fa fb fb fa rb ra between two dummies, so both pairs share one centroid
    pair = [("tail", "xa", "inn"), ("tail", "xb", "inp"), ("tail", "xa", "refp"), ("tail", "xb", "refn")]
    dummy = ("vdda", "vdda", "vdda")
    fingers = [dummy] + pair + pair[::-1] + [dummy]
    inputs = row(d, "pmos", [(2.5, 0.4, index >= 5, *nets) for index, nets in enumerate(fingers)], 0.0, input_y)
    for device in inputs:
        source, drain, gate = device.nets
        # xa stubs run on past their track to the xb level, so both drains carry equal stubs
        top.up_from(source, device.source, device.top - 0.1)
        top.up_from(drain, device.drain, device.top - 0.1, beyond="xb" if drain == "xa" else None)
        input_gates.down_from(gate, device.gate, device.gate_contact() + 0.05)

    # pmos latch around the tail switch
    latch = row(d, "pmos", [
        (1.0, 0.13, False, "xa", "oa", "ob"),
        (0.5, 1.0, False, "vdda", "tail", "clkb"),
        (1.0, 0.13, True, "xb", "ob", "oa"),
    ], 0.0, latch_y, gaps=[2.0, 2.0])
    connect_row(latch, latch_drains, middle)

    # set-reset latch, its b gate mirrored, around the strobe inverter
    nor = copy_stdcell(layout, "sg13g2_nor2_1")
    inverter = copy_stdcell(layout, "sg13g2_inv_2")
    d.place(nor, -2.88, std_y)
    d.place(inverter, -0.96, std_y)
    d.place(nor, 2.88, std_y, mirror=True)
    pin_y, output_y = std_y + 1.685, std_y + 2.7
    for side, a_net, b_net in ((-1, "oa", "out"), (1, "ob", "outb")):
        stdcell_pin(d, side * 2.365, pin_y, a_net, lower)
        stdcell_pin(d, side * 1.47, pin_y, b_net, lower)
        stdcell_pin(d, side * 1.47, output_y, "outb" if side < 0 else "out", middle)
    stdcell_pin(d, -0.515, pin_y, "clk", lower)
    stdcell_pin(d, 0.34, pin_y, "clkb", middle)

    # supply rails of the standard cells run out to the supply risers on both sides
    d.box(d.layer(8), -6.0, std_y - 0.22, 6.0, std_y + 0.22)
    d.box(d.layer(8), -6.0, std_y + 3.56, 6.0, std_y + 4.0)

    # well and substrate ties at the row ends
    for side in (-1, 1):
        x = side * 9.8
        d.place(d.pcell("ntap1", w="1u", l="1u"), x - 0.5, input_y)
        top.up_from("vdda", x, input_y + 0.9)
        d.place(d.pcell("ntap1", w="1u", l="1u"), x - 0.5, latch_y)
        latch_drains.up_from("vdda", x, latch_y + 0.9)
        x = side * 7.2
        d.place(d.pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, nmos_y - 0.2)
        lower.up_from("vssa", x, nmos_y + 0.4)
    d.box(d.layer(31), -10.7, std_y + 1.75, 10.7, input_y + 2.81)

    # risers in mirrored pairs outside the standard cells; oa, ob, out and outb have one on each side
    for x, a_net, b_net, joined in (
        (3.4, "oa", "ob", [crossing, lower, latch_drains]),
        (4.0, "xa", "xb", [lower, latch_drains, top]),
        (4.6, "tail", "tail", [lower, latch_drains, top]),
        (5.2, "clkb", "clkb", [nmos_gates, middle]),
        (6.4, "out", "outb", [crossing, lower]),
        (7.0, "ob", "oa", [crossing, nmos_gates, middle]),
        (7.6, "outb", "out", [crossing, middle]),
    ):
        riser(d, a_net, -x, joined)
        riser(d, b_net, x, joined)
    for side in (-1, 1):
        x = side * 5.8
        riser(d, "vssa", x, [lower], extra=[std_y])
        riser(d, "vdda", x, [latch_drains, input_gates, top], extra=[std_y + 3.78])
        for y in (std_y, std_y + 3.78):
            d.via1(x, y)
            d.via2(x, y)
    top.match("xa", "xb")

    # ports on the Metal2 tracks, at their left ends
    for channel, net in [(input_gates, "inp"), (input_gates, "inn"), (input_gates, "refp"), (input_gates, "refn"),
                         (lower, "clk"), (lower, "out"), (top, "vdda"), (lower, "vssa")]:
        low, _ = channel.span[net]
        y = channel.y[net][0]
        d.label(2, net, low - 0.2, y - TRACK_WIDTH / 2, low + 0.2, y + TRACK_WIDTH / 2)

    for channel in channels:
        channel.draw()
    return cell


def draw_ladder(layout):
    cell = layout.create_cell("giar_flash_ladder")
    d = Drawing(layout, cell)
    width = f"{LADDER_WIDTH}u"

    # dummy, eight segments, dummy, all starting at y = 0; heads reach 0.43 um beyond the body
    bars = [("dummylow", "vssa", "vssa", 0, LADDER[0][4])] + LADDER + [("dummyhigh", "vref", "vref", 0, LADDER[-1][4])]
    xs = [index * LADDER_PITCH for index in range(len(bars))]
    for x, bar in zip(xs, bars):
        d.place(d.pcell("rppd", w=width, l=f"{bar[4]}u", b="0"), x, 0)

    # segments alternate direction, so each tap joins two heads at the top or at the bottom
    ports = {}
    for index in range(1, len(LADDER)):
        left, right = xs[index], xs[index + 1]
        net = LADDER[index - 1][2]
        if index % 2:
            level = max(LADDER[index - 1][4], LADDER[index][4])
            for x, length in ((left, LADDER[index - 1][4]), (right, LADDER[index][4])):
                d.box(d.layer(8), x + 0.02, length + 0.13, x + 0.98, level + 0.43)
            d.box(d.layer(8), left + 0.02, level + 0.13, right + 0.98, level + 0.43)
            ports[net] = (left + 1.2, level + 0.13, left + 1.8, level + 0.43)
        else:
            d.box(d.layer(8), left + 0.02, -0.43, right + 0.98, -0.13)
            ports[net] = (left + 1.2, -0.43, left + 1.8, -0.13)

    # ends: vssa joins the low dummy to the first segment, vref the last segment to the high dummy
    d.box(d.layer(8), xs[0] + 0.02, -0.43, xs[1] + 0.98, -0.13)
    d.box(d.layer(8), xs[-2] + 0.02, -0.43, xs[-1] + 0.98, -0.13)
    ports["vssa"] = (xs[0] + 1.2, -0.43, xs[0] + 1.8, -0.13)
    ports["vref"] = (xs[-2] + 1.2, -0.43, xs[-2] + 1.8, -0.13)

    # each dummy's upper head is tied to its lower one over the body in Metal2
    for x, length in ((xs[0], bars[0][4]), (xs[-1], bars[-1][4])):
        for y in (-0.28, length + 0.28):
            d.box(d.layer(19), x + 0.405, y - 0.095, x + 0.595, y + 0.095)
        d.box(d.layer(10), x + 0.25, -0.43, x + 0.75, length + 0.43)

    # substrate tie under the low dummy, on vssa
    d.place(d.pcell("ptap1", w="0.78u", l="0.78u"), xs[0] + 0.11, -2.2)
    d.box(d.layer(8), xs[0] + 0.25, -1.6, xs[0] + 0.75, -0.13)

    for net, (x1, y1, x2, y2) in ports.items():
        d.label(1, net, x1, y1, x2, y2)
    return cell


def render(layout, cells, path):
    """The comparator beside the ladder, turned on its side, in the kit's layer colours."""
    import klayout.lay as lay

    view_cell = layout.create_cell("flash_view")
    x = 0.0
    for cell, rotation in zip(cells, (db.DTrans.R0, db.DTrans.R90)):
        box = cell.dbbox().transformed(db.DTrans(rotation))
        view_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x - box.left, -box.bottom))))
        x += box.width() + 6.0
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = view_cell
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1400, 360)


def main():
    arguments = sys.argv[1:]
    png = None
    if "--png" in arguments:
        png = arguments.pop(arguments.index("--png") + 1)
        arguments.remove("--png")
    outdir = arguments[0] if arguments else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    load_kit_pcells()
    layout = db.Layout()
    layout.dbu = 0.001
    cells = []
    for draw in (draw_comparator, draw_ladder):
        cell = draw(layout)
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(outdir, cell.name + ".gds"), options)
        print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
        cells.append(cell)
    if png:
        render(layout, cells, png)


if __name__ == "__main__":
    main()
