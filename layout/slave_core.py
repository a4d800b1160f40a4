"""Layout of slave_core on SG13G2, written to build/gds/slave_core.gds."""

import math
import pathlib

import gdstk

# schematic values
STRING_UNITS = {"r1s": 7, "r1t": 7, "rq": 4.81, "r2": 7, "r3": 7}

# triode groups in series from mid to b, devices in parallel in each, all of the slave's 12u/7u
TRIODE_GROUPS = {"r1s": (1,), "r1t": (1,), "rq": (2, 5), "r2": (1,), "r3": (1,)}
TRIODE_LENGTH = 7.0
TRIODE_WIDTH = 12.0
TRIODE_PITCH = 8.4
TIE_GAP = 1.6  # substrate tie after every second triode device, for the 20 um latch-up rule
CAP_SIDE = 25.77

# string ends (a, b)
STRINGS = {
    "r1sp": ("sigp", "s1p"), "r1sn": ("sign", "s1n"),
    "r1tp": ("tonep", "t1p"), "r1tn": ("tonen", "t1n"),
    "rqp": ("o1n", "vg1p"), "rqn": ("o1p", "vg1n"),
    "r2p": ("o1p", "vg2p"), "r2n": ("o1n", "vg2n"),
    "r3p": ("o2n", "f3p"), "r3n": ("o2p", "f3n"),
}

# integrating groups (top plate, bottom plate)
GROUPS = {"c1p": ("vg1p", "o1n"), "c1n": ("vg1n", "o1p"), "c2p": ("vg2p", "o2n"), "c2n": ("vg2n", "o2p")}

# MIM rows, bottom to top. The first group of a row takes its top plate up, the second down.
MIM_ROWS = [
    ["c2p", "c1p", "c2p", "c2p", "c1p", "c2p", "c1p", "c2p"],
    ["c2n", "c1n", "c2n", "c2n", "c1n", "c2n", "c1n", "c2n"],
    ["c1p", "c1n", "c1n", "c1p", "c1p", "c1n", "c1n", "c1p"],
    ["c2n", "c1n", "c2n", "c1n", "c2n", "c2n", "c1n", "c2n"],
    ["c2p", "c1p", "c2p", "c1p", "c2p", "c2p", "c1p", "c2p"],
]

# layers
ACTIV, GATPOLY, CONT, PSD, SALBLOCK = (1, 0), (5, 0), (6, 0), (14, 0), (28, 0)
POLYRES, EXTBLOCK, SUBSTRATE = (128, 0), (111, 0), (40, 0)
MIM, VMIM = (36, 0), (129, 0)
METALS = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [None, (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]

OUT = pathlib.Path("build/gds/slave_core.gds")


def string_of(name):
    return name[:-1]


def poly_lengths(units):
    contact = 0.274
    step = units * 1.3122
    fixed = units * 26.99 - contact
    segments = [(1 << bit) * step - contact for bit in (3, 2, 1, 0)]
    return fixed, segments


def grid(value):
    return round(value / 0.005) * 0.005


cell = gdstk.Cell("slave_core")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def metal(level, x0, y0, x1, y1):
    box(METALS[level], min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def hwire(level, x0, x1, y, width=0.3):
    metal(level, x0, y - width / 2, x1, y + width / 2)


def vwire(level, x, y0, y1, width=0.3):
    metal(level, x - width / 2, y0, x + width / 2, y1)


def cuts(layer, x0, y0, x1, y1, size, space):
    nx = max(1, int((x1 - x0 - size + 1e-6) // (size + space)) + 1)
    ny = max(1, int((y1 - y0 - size + 1e-6) // (size + space)) + 1)
    ox = grid(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
    oy = grid(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via(x, y, low, high):
    """Via stack centred at (x, y) from metal level low to high."""
    for level in range(low, high):
        if level == 5:
            box(VIAS[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        else:
            box(VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # Pads are 0.29 by 0.52 um, because a 0.29 um square is under the 0.144 um2 minimum area of an island.
    for level in range(low, high + 1):
        half_x, half_y = 0.145, 0.26
        if level == 5 and high == 6:
            half_x = half_y = 0.31
        if level == 6:
            half_x = half_y = 0.82
        metal(level, x - half_x, y - half_y, x + half_x, y + half_y)


def label(level, text, x, y):
    pin = (METALS[level][0], 2)
    box(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (x, y), layer=pin[0], texttype=pin[1]))


# devices

def rppd(x, y, length):
    """Vertical rppd, w = 1 um, body from y to y + length, heads at both ends."""
    top = y + length
    box(GATPOLY, x, y - 0.43, x + 1, top + 0.43)
    cuts(CONT, x + 0.07, y - 0.36, x + 0.93, y - 0.2, 0.16, 0.18)
    cuts(CONT, x + 0.07, top + 0.2, x + 0.93, top + 0.36, 0.16, 0.18)
    metal(1, x + 0.02, y - 0.43, x + 0.98, y - 0.13)
    metal(1, x + 0.02, top + 0.13, x + 0.98, top + 0.43)
    box(PSD, x - 0.18, y - 0.61, x + 1.18, top + 0.61)
    box(SALBLOCK, x - 0.2, y, x + 1.2, top)
    box(POLYRES, x, y, x + 1, top)
    box(EXTBLOCK, x - 0.2, y - 0.61, x + 1.2, top + 0.61)
    return top


def nmos(x, top, width, length):
    """One-finger sg13_lv_nmos, channel width along y from top - width to top.

    The source strip is on the left, the drain strip on the right, and the gate
    has its contact above the active area. Returns the x of source, gate and drain."""
    bottom = top - width
    right = x + length + 0.68
    box(ACTIV, x, bottom, right, top)
    box(GATPOLY, x + 0.34, bottom - 0.18, x + 0.34 + length, top + 0.2)
    gate = x + 0.34 + length / 2
    box(GATPOLY, gate - 0.15, top + 0.2, gate + 0.15, top + 0.5)
    box(CONT, gate - 0.08, top + 0.27, gate + 0.08, top + 0.43)
    metal(1, gate - 0.13, top + 0.22, gate + 0.13, top + 0.48)
    for strip in (x + 0.07, right - 0.23):
        cuts(CONT, strip, bottom + 0.07, strip + 0.16, top - 0.07, 0.16, 0.18)
        metal(1, strip, bottom, strip + 0.16, top)
    return x + 0.15, gate, right - 0.15


def ptap(x0, y0, x1, y1):
    box(ACTIV, x0, y0, x1, y1)
    box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(SUBSTRATE, x0, y0, x1, y1)
    cuts(CONT, x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08, 0.16, 0.18)
    metal(1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)


def cmim(x, y):
    side = CAP_SIDE
    box(MIM, x, y, x + side, y + side)
    metal(5, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    metal(6, x + 0.285, y + 0.285, x + side - 0.285, y + side - 0.285)
    cuts(VMIM, x + 0.705, y + 0.705, x + side - 0.705, y + side - 0.705, 0.42, 0.84)


# floorplan
MIM_PITCH_X = 28.0
MIM_PITCH_Y = 37.0
MIM_COLUMNS = len(MIM_ROWS[0]) + 2
MIM_LINES = len(MIM_ROWS) + 2
MIM_TOP = MIM_LINES * MIM_PITCH_Y
LEFT_TRUNK = {"o1n": -9.0, "o1p": -7.5, "o2n": -6.0, "o2p": -4.5}
RIGHT_TRUNK = {"vg1p": 285.5, "vg1n": 287.0, "vg2p": 288.5, "vg2n": 290.0}

SLICE_WIDTH = 16.0
SLICE_EXTRA = 0.8  # from the last triode device to the slice's substrate tie
SLICE_ORDER = ["r1sp", "r1tp", "rqp", "r2p", "r3p", "r3n", "r2n", "rqn", "r1tn", "r1sn"]
BLOCK_X = 40.0
DISTRIBUTION_Y = MIM_TOP + 1.0
DISTRIBUTION_NETS = ["vss", "vg1p", "vg1n", "vg2p", "vg2n"]
TRIM_Y = DISTRIBUTION_Y + 0.8 * len(DISTRIBUTION_NETS) + 3.0


# MIM array with a ring of dummies

def mim_origin(column, line):
    return column * MIM_PITCH_X, line * MIM_PITCH_Y


def mim_channel(line):
    """Bottom of the channel above MIM line `line` (its metal5 plate edge)."""
    return line * MIM_PITCH_Y + CAP_SIDE + 0.6


def draw_mim():
    buses = {}  # (net, level, y) -> [x0, x1]

    def bus(net, level, y, x):
        key = (net, level, y)
        span = buses.setdefault(key, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    for line in range(MIM_LINES):
        for column in range(MIM_COLUMNS):
            x, y = mim_origin(column, line)
            cmim(x, y)
            centre = x + CAP_SIDE / 2
            active = 0 < line < MIM_LINES - 1 and 0 < column < MIM_COLUMNS - 1
            if not active:
                continue
            row = MIM_ROWS[line - 1]
            group = row[column - 1]
            top_net, bottom_net = GROUPS[group]
            goes_up = group == row[0]
            above, below = mim_channel(line), mim_channel(line - 1)
            if goes_up:
                # top plate up, bottom plate down
                top_y = above + 2.6
                metal(6, centre - 2.0, y + CAP_SIDE - 0.285, centre + 2.0, top_y + 1.0)
                bus(top_net, 6, top_y, centre)
                bottom_y = below + 8.8
                metal(5, centre - 2.0, bottom_y - 0.5, centre + 2.0, y - 0.6)
                bus(bottom_net, 5, bottom_y, centre)
            else:
                top_y = below + 6.6
                metal(6, centre - 2.0, top_y - 1.0, centre + 2.0, y + 0.285)
                bus(top_net, 6, top_y, centre)
                bottom_y = above + 1.2
                metal(5, centre - 2.0, y + CAP_SIDE + 0.6, centre + 2.0, bottom_y + 0.5)
                bus(bottom_net, 5, bottom_y, centre)

    # bottom-plate buses to the left trunks, top-plate buses to the right
    for (net, level, y), (x0, x1) in buses.items():
        if level == 5:
            trunk = LEFT_TRUNK[net]
            metal(5, trunk - 0.5, y - 0.5, x1 + 2.0, y + 0.5)
            via(trunk, y, 4, 5)
        else:
            trunk = RIGHT_TRUNK[net]
            metal(6, x0 - 2.0, y - 1.0, trunk + 0.82, y + 1.0)
            via(trunk, y, 4, 6)

    # dummy ring, plates tied through a tab outside the MIM
    last_column, last_line = MIM_COLUMNS - 1, MIM_LINES - 1
    for line in range(MIM_LINES):
        for column in range(MIM_COLUMNS):
            if 0 < line < last_line and 0 < column < last_column:
                continue
            x, y = mim_origin(column, line)
            centre_x, centre_y = x + CAP_SIDE / 2, y + CAP_SIDE / 2
            if line == 0:
                tab = (centre_x, y - 2.0)
                metal(5, centre_x - 1.0, tab[1] - 0.5, centre_x + 1.0, y)
                metal(6, centre_x - 0.82, tab[1], centre_x + 0.82, y + 1.5)
            elif line == last_line:
                tab = (centre_x, y + CAP_SIDE + 2.0)
                metal(5, centre_x - 1.0, y + CAP_SIDE, centre_x + 1.0, tab[1] + 0.5)
                metal(6, centre_x - 0.82, y + CAP_SIDE - 1.5, centre_x + 0.82, tab[1])
            elif column == 0:
                tab = (x - 2.0, centre_y)
                metal(5, tab[0] - 0.5, centre_y - 1.0, x, centre_y + 1.0)
                metal(6, tab[0], centre_y - 0.82, x + 1.5, centre_y + 0.82)
            else:
                tab = (x + CAP_SIDE + 2.0, centre_y)
                metal(5, x + CAP_SIDE, centre_y - 1.0, tab[0] + 0.5, centre_y + 1.0)
                metal(6, x + CAP_SIDE - 1.5, centre_y - 0.82, tab[0], centre_y + 0.82)
            via(tab[0], tab[1], 5, 6)
            if line in (0, last_line) and column < last_column:
                metal(5, x + CAP_SIDE, centre_y - 2.0, x + MIM_PITCH_X, centre_y + 2.0)
            if column == 0 and line < last_line:
                metal(6, centre_x - 2.0, y + CAP_SIDE - 0.285, centre_x + 2.0, y + MIM_PITCH_Y + 0.285)
            if column == last_column and line < last_line:
                metal(5, centre_x - 2.0, y + CAP_SIDE, centre_x + 2.0, y + MIM_PITCH_Y)

    # ring to the vss line of the distribution channel
    x, y = mim_origin(0, last_line)
    tie_x = x + CAP_SIDE / 2
    via(tie_x, y + CAP_SIDE + 2.0, 2, 5)
    vwire(2, tie_x, y + CAP_SIDE + 2.0, DISTRIBUTION_Y, 0.3)

    for net, x in RIGHT_TRUNK.items():
        vwire(4, x, 0.0, distribution(net), 0.4)


def distribution(net):
    return DISTRIBUTION_Y + 0.8 * DISTRIBUTION_NETS.index(net)


# trim slices

def string_units(name):
    return STRING_UNITS[string_of(name)]


def trim_bars(units):
    fixed, (seg3, seg2, seg1, seg0) = poly_lengths(units)
    return [grid(seg3 / 4)] * 4 + [grid(seg2 / 2)] * 2 + [grid(seg1), grid(seg0)]


TRIM_TOP = TRIM_Y + max(max(trim_bars(units)) for units in STRING_UNITS.values())
CHANNEL_NETS = ["b", "t0", "t1", "t2", "t3", "mid", "n"]
CHANNEL_Y = TRIM_TOP + 1.5
PAD_Y = CHANNEL_Y + 0.8 * len(CHANNEL_NETS) + 0.6
SWITCH_WIDTH = max(grid(70 / units) for units in STRING_UNITS.values())
MOS_TOP = PAD_Y + 0.6 + SWITCH_WIDTH
GATE_NETS = ["sh3", "sh2", "sh1", "sh0", "vtune", "vss"]
GATE_Y = MOS_TOP + 1.5
T3_Y = GATE_Y + 0.8 * len(GATE_NETS) + 0.7


def channel(net):
    return CHANNEL_Y + 0.8 * CHANNEL_NETS.index(net)


def gate_line(net):
    return GATE_Y + 0.8 * GATE_NETS.index(net)


def t3_track(index):
    return T3_Y + 0.8 * index


def descend(x, net):
    """Device pad at PAD_Y down to its channel track on metal3."""
    via(x, PAD_Y, 1, 3)
    vwire(3, x, channel(net), PAD_Y, 0.2)
    via(x, channel(net), 2, 3)


def triode_count(name):
    return sum(TRIODE_GROUPS[string_of(name)])


def triode_x(index):
    """Left edge of triode device `index` from the slice's left edge."""
    return 6.5 + TRIODE_PITCH * index + TIE_GAP * (index // 2)


def slice_width(name):
    """16 um for one triode device, more for each further device and tie."""
    return SLICE_WIDTH + triode_x(triode_count(name) - 1) - triode_x(0)


def triode_nets(name):
    """(source, drain) of each triode device. Two groups in series meet at n."""
    groups = TRIODE_GROUPS[string_of(name)]
    nodes = ["mid", "n", "b"] if len(groups) == 2 else ["mid", "b"]
    return [(nodes[index], nodes[index + 1]) for index, count in enumerate(groups) for _ in range(count)]


def draw_slice(name, x0):
    units = string_units(name)
    width = slice_width(name)
    lengths = trim_bars(units)
    bars = [x0 + 0.5 + 2 * index for index in range(8)]
    tops = [rppd(x, TRIM_Y, length) for x, length in zip(bars, lengths)]

    # series straps
    for first in (0, 2, 4, 6):
        metal(1, bars[first] + 0.02, TRIM_Y - 0.43, bars[first + 1] + 0.98, TRIM_Y - 0.13)
    for first in (1, 3, 5):
        low = min(tops[first], tops[first + 1])
        high = max(tops[first], tops[first + 1])
        metal(1, bars[first] + 0.02, low + 0.13, bars[first + 1] + 0.98, high + 0.43)

    # taps up to the channel
    taps = {"t3": (bars[0] + 0.5, tops[0]), "t2": (bars[3] + 1.5, min(tops[3], tops[4])),
            "t1": (bars[5] + 1.5, min(tops[5], tops[6])), "mid": (bars[7] + 0.5, tops[7]),
            "t0": (bars[6] + 1.5, TRIM_Y - 0.43 - 0.13)}
    for net, (x, top) in taps.items():
        vwire(1, x, top + 0.13, channel(net) + 0.145)
        via(x, channel(net), 1, 2)
    for net in CHANNEL_NETS:
        if net != "n" or triode_count(name) > 1:
            hwire(2, x0 + 0.2, x0 + width - 0.2, channel(net))

    # switches, bypass and triode group
    switch = grid(70 / units)
    devices = [("sh3", "t3", "t2", 0.13, switch), ("sh2", "t2", "t1", 0.13, switch),
               ("sh1", "t1", "t0", 0.13, switch), ("sh0", "t0", "mid", 0.13, switch),
               ("vss", "mid", "b", 0.13, switch)]
    devices += [("vtune", source, drain, TRIODE_LENGTH, TRIODE_WIDTH) for source, drain in triode_nets(name)]
    for index, (gate_net, source_net, drain_net, length, channel_width) in enumerate(devices):
        x = x0 + 0.3 + 1.2 * index if index < 5 else x0 + triode_x(index - 5)
        source, gate, drain = nmos(x, MOS_TOP, channel_width, length)
        for strip, net in ((source, source_net), (drain, drain_net)):
            metal(1, strip - 0.08, PAD_Y, strip + 0.08, MOS_TOP - channel_width)
            descend(strip, net)
        vwire(1, gate, MOS_TOP + 0.22, gate_line(gate_net) + 0.145)
        via(gate, gate_line(gate_net), 1, 2)
        if index == 4:
            bypass_drain = drain

    # substrate tie
    ties = [x0 + width - 1.0]
    ties += [x0 + triode_x(index) - TIE_GAP / 2 - 0.36 for index in range(2, triode_count(name), 2)]
    for tie in ties:
        ptap(tie - 0.4, MOS_TOP - 8.0, tie + 0.4, MOS_TOP - 0.4)
        vwire(1, tie, MOS_TOP - 1.0, gate_line("vss") + 0.145)
        via(tie, gate_line("vss"), 1, 2)

    # b out along the bypass drain, t3 in from its track
    a_net, b_net = STRINGS[name]
    if b_net in DISTRIBUTION_NETS:
        vwire(3, bypass_drain, distribution(b_net), channel("b"), 0.2)
        via(bypass_drain, distribution(b_net), 2, 3)
    else:
        vwire(3, bypass_drain, TRIM_Y - 2.0, channel("b"), 0.2)
        label(3, b_net, bypass_drain, TRIM_Y - 1.9)
    drop = x0 + 9.0
    track = t3_track(list(STRINGS).index(name))
    vwire(3, drop, channel("t3"), track, 0.2)
    via(drop, channel("t3"), 2, 3)
    via(drop, track, 2, 3)
    return drop


def draw_slices():
    drops = {}
    x0 = BLOCK_X
    for name in SLICE_ORDER:
        drops[name] = draw_slice(name, x0)
        x0 += slice_width(name)
    right = SLICES_RIGHT

    # two dummy bars at each end of the row, both heads on vss
    length = TRIM_TOP - TRIM_Y
    for x in (BLOCK_X - 3.5, BLOCK_X - 1.5, right + 0.5, right + 2.5):
        rppd(x, TRIM_Y, length)
        vwire(1, x + 0.5, distribution("vss"), TRIM_TOP + 0.43)
        via(x + 0.5, distribution("vss"), 1, 2)
    for net in GATE_NETS:
        hwire(2, VSS_RISER - 0.2, right, gate_line(net))
        if net != "vss":
            label(2, net, VSS_RISER + 1.0, gate_line(net))
    label(2, "vss", VSS_RISER + 1.0, gate_line("vss"))
    for net in DISTRIBUTION_NETS:
        if net == "vss":
            hwire(2, MIM_TIE_X - 0.15, right + 3.2, distribution(net))
        else:
            hwire(2, BLOCK_X, RIGHT_TRUNK[net] + 0.2, distribution(net))
            via(RIGHT_TRUNK[net], distribution(net), 2, 4)
    return drops


VSS_RISER = BLOCK_X - 2.0
SLICES_RIGHT = BLOCK_X + sum(slice_width(name) for name in SLICE_ORDER)
MIM_TIE_X = CAP_SIDE / 2


# fixed poly, common-centroid row with two dummies at each end

def fixed_bars(name):
    units = string_units(name)
    count = 2 * math.ceil(units / 2)
    fixed, segments = poly_lengths(units)
    return count, grid(fixed / count)


def centroid_order():
    half = {name: fixed_bars(name)[0] // 2 for name in STRINGS}
    left = []
    while len(left) < sum(half.values()):
        for name in STRINGS:
            if left.count(name) < half[name]:
                left.append(name)
    return left + left[::-1]


FIX_Y = T3_Y + 0.8 * len(STRINGS) + 9.0
FIX_LENGTH = max(fixed_bars(name)[1] for name in STRINGS)


def bottom_track(index):
    return FIX_Y - 1.0 - 0.7 * index


def top_track(index):
    return FIX_Y + FIX_LENGTH + 1.0 + 0.7 * index


def exit_column(index):
    """x of a string's riser from its t3 track to the fixed row, right of both rows and their dummies."""
    fixed_right = BLOCK_X + 2 * (len(centroid_order()) + 4)
    return max(fixed_right, SLICES_RIGHT + 4.0) + 1.0 + 0.6 * index


def draw_fixed():
    order = ["dummy"] * 2 + centroid_order() + ["dummy"] * 2
    names = list(STRINGS)
    vss_index = len(names)
    columns = {}
    for column, name in enumerate(order):
        x = BLOCK_X + 2 * column
        length = FIX_LENGTH if name == "dummy" else fixed_bars(name)[1]
        top = rppd(x, FIX_Y, length)
        if name == "dummy":
            for y, track in ((FIX_Y - 0.43, bottom_track(vss_index)), (top + 0.43, top_track(vss_index))):
                vwire(1, x + 0.5, y, track)
                via(x + 0.5, track, 1, 2)
            continue
        columns.setdefault(name, []).append((x + 0.5, top))

    right = BLOCK_X + 2 * len(order)
    hwire(2, VSS_RISER - 0.2, right, bottom_track(vss_index))
    hwire(2, VSS_RISER - 0.2, right, top_track(vss_index))

    exits = {}
    for index, name in enumerate(names):
        bars = columns[name]
        for link in range(len(bars) - 1):
            (x0, top0), (x1, top1) = bars[link], bars[link + 1]
            if link % 2 == 0:
                track = bottom_track(index)
                ends = ((x0, FIX_Y - 0.43), (x1, FIX_Y - 0.43))
            else:
                track = top_track(index)
                ends = ((x0, top0 + 0.43), (x1, top1 + 0.43))
            for x, y in ends:
                vwire(1, x, y, track)
                via(x, track, 1, 2)
            hwire(2, x0, x1, track)

        # ends, a to the left and t3 to the right
        track = top_track(index)
        (first, first_top), (last, last_top) = bars[0], bars[-1]
        for x, top in ((first, first_top), (last, last_top)):
            vwire(1, x, top + 0.43, track)
            via(x, track, 1, 2)
        exit_x = exit_column(index)
        hwire(2, last, exit_x, track)
        via(exit_x, track, 2, 3)
        vwire(3, exit_x, t3_track(index), track, 0.2)
        via(exit_x, t3_track(index), 2, 3)
        exits[name] = (first, track)
    return exits


def draw_ends(exits, drops):
    landings = {}
    for index, name in enumerate(STRINGS):
        drop = drops[name]
        exit_x = exit_column(index)
        hwire(2, drop, exit_x, t3_track(index))
        first, track = exits[name]
        a_net = STRINGS[name][0]
        if a_net in LEFT_TRUNK:
            hwire(2, LEFT_TRUNK[a_net], first, track)
            via(LEFT_TRUNK[a_net], track, 2, 4)
            landings.setdefault(a_net, []).append(track)
        else:
            hwire(2, VSS_RISER - 3.0, first, track)
            label(2, a_net, VSS_RISER - 2.8, track)
    # landings of one net joined
    for net, tracks in landings.items():
        for level in (2, 3):
            metal(level, LEFT_TRUNK[net] - 0.145, min(tracks), LEFT_TRUNK[net] + 0.145, max(tracks))

    top = max(track for first, track in exits.values())
    for net, x in LEFT_TRUNK.items():
        vwire(4, x, 0.0, top + 0.2, 0.4)
        label(4, net, x, MIM_TOP + 0.5)
    for net, x in RIGHT_TRUNK.items():
        label(4, net, x, 0.5)

    # vss riser from the MIM ring to the fixed array
    vwire(3, VSS_RISER, distribution("vss"), top_track(len(STRINGS)), 0.2)
    for y in (distribution("vss"), gate_line("vss"), bottom_track(len(STRINGS)), top_track(len(STRINGS))):
        via(VSS_RISER, y, 2, 3)


draw_mim()
slice_drops = draw_slices()
fixed_exits = draw_fixed()
draw_ends(fixed_exits, slice_drops)

OUT.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library("slave_core", unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(OUT)
print(f"{OUT}: {cell.bounding_box()}")
