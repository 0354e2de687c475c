import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "switch_core.gds")

# LAYERS
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICKGATEOX = (44, 0)
METAL3_LABEL = (30, 25)

PORTS = ["vdd", "vss", "inp", "out", "a", "b", "ph1", "ph1b", "ph2", "ph2b", "ph3", "ph3b",
         "code4", "code3", "code2", "code1", "code0", "codeb4", "codeb3", "codeb2", "codeb1", "codeb0"]

# FLOOR PLAN (um)
COLUMN = 1.8  # transistor column pitch, one device a column
TRACK = 0.6  # channel track pitch on Metal3
TRACK_WIDTH = 0.2
CHANNEL_BOTTOM = 10.0
NMOS_TOP = 8.0  # tallest nmos
PMOS_TALLEST = 20.0
CAP_GAP = 2.5  # MIM to MIM, keeps TopMetal1 plates 1.64 apart
UNIT = 1.2
UNIT_COLUMN = 3.4
UNIT_ROW = 2.8


# NETLIST
# Devices follow the schematic instance by instance. Nets inside a subcircuit
# are named instance_net, as the extraction names them.

mos = []  # (name, kind, width, drain, gate, source)


def nmos(name, drain, gate, source, width):
    mos.append((name, "n", width, drain, gate, source))


def pmos(name, drain, gate, source, width):
    mos.append((name, "p", width, drain, gate, source))


def inverter(name, signal_in, signal_out, wn, wp):
    nmos(name + "_xn", signal_out, signal_in, "vss", wn)
    pmos(name + "_xp", signal_out, signal_in, "vdd", wp)


def nor(name, in1, in2, signal_out, wn, wp):
    middle = name + "_middle"
    nmos(name + "_xn1", signal_out, in1, "vss", wn)
    nmos(name + "_xn2", signal_out, in2, "vss", wn)
    pmos(name + "_xp1", middle, in1, "vdd", wp)
    pmos(name + "_xp2", signal_out, in2, middle, wp)
    nmos(name + "_xempty", middle, in1, "vss", 0.5)


def boost_gates(name, clock, enable, signal_out, gate):
    nor(name + "_xreset_gate", enable, clock, name + "_reset", 2.0, 5.0)
    nmos(name + "_xreset", gate, name + "_reset", signal_out, 0.5)


def boost_caps(name, clock, gate, side_boost, side_ground):
    return ((name + "_xboost", gate, clock, side_boost, side_boost),
            (name + "_xground", gate, "vss", side_ground, side_ground))


def clock_line(phase):
    inverter(f"xph{phase}_buffer1", f"ph{phase}", f"ph{phase}_inverted", 1.0, 2.5)
    inverter(f"xph{phase}_buffer2", f"ph{phase}_inverted", f"ph{phase}_local", 2.0, 5.0)
    inverter(f"xph{phase}_buffer3", f"ph{phase}_local", f"clock{phase}_inverted", 3.0, 7.5)
    inverter(f"xph{phase}_buffer4", f"clock{phase}_inverted", f"clock{phase}", 8.0, 20.0)


BIT_GATE_SIZES = {4: (4.0, 10.0), 3: (2.0, 5.0), 2: (1.0, 5.0), 1: (1.0, 5.0), 0: (1.0, 5.0)}


def bit_gates(dac, bits):
    for bit in bits:
        code = f"codeb{bit}" if dac == 1 else f"code{bit}"
        nor(f"xbit{dac}_gate{bit}", "clock2_inverted", code, f"plate{dac}_{bit}", *BIT_GATE_SIZES[bit])


# TRANSISTOR ROW
# The dummy paths sit either side of the centre axis, S1 and S2 mirrored about
# it with S3 on the axis. Bit gates run ABBA across the axis.
clock_line(1)
for bit in (4, 3, 2, 1, 0):
    nor(f"xload_gate{bit}", "clock1_inverted", "vss", f"load{bit}", *BIT_GATE_SIZES[bit])
for bit in (4, 3, 2, 1, 0):
    nor(f"xload_idle{bit}", "clock1_inverted", "vdd", f"load_idle{bit}", *BIT_GATE_SIZES[bit])
boost_gates("xdriver1", "clock1", "ph1_local", "out", "gate1")
bit_gates(1, (4, 2, 0))
bit_gates(2, (3, 1))
boost_gates("xdriver_dummy1", "clock2", "ph2_local", "out", "gate_dummy1")
nmos("xs1", "a", "gate1", "inp", 1.0)
nmos("xdummy1", "a", "gate_dummy1", "a", 0.5)
axis_index = len(mos)
nmos("xs3", "b", "gate3", "a", 1.0)

# right half, built in the left half's order and then reversed
right_half = len(mos)
boost_gates("xdriver2", "clock1", "ph1_local", "out", "gate2")
bit_gates(1, (3, 1))
bit_gates(2, (4, 2, 0))
boost_gates("xdriver_dummy2", "clock2", "ph2_local", "out", "gate_dummy2")
nmos("xs2", "out", "gate2", "b", 1.0)
nmos("xdummy2", "b", "gate_dummy2", "b", 0.5)
mos[right_half:] = mos[right_half:][::-1]
clock_line(2)
clock_line(3)
boost_gates("xdriver3", "clock3", "ph3_local", "out", "gate3")

# CAPACITORS
# Left to right: the ph1 dummy load, S1's driver, the dummy drivers' boost
# capacitors (A B), the DAC array, their ground capacitors (B A), S2's and
# S3's drivers. Each pair of dummy-driver capacitors shares one centroid, and
# S1's and S2's drivers mirror about the array.
driver1_boost, driver1_ground = boost_caps("xdriver1", "clock1", "gate1", 11.5, 11.35)
driver2_boost, driver2_ground = boost_caps("xdriver2", "clock1", "gate2", 11.5, 11.35)
driver3_boost, driver3_ground = boost_caps("xdriver3", "clock3", "gate3", 11.5, 11.35)
dummy1_boost, dummy1_ground = boost_caps("xdriver_dummy1", "clock2", "gate_dummy1", 21.68, 21.61)
dummy2_boost, dummy2_ground = boost_caps("xdriver_dummy2", "clock2", "gate_dummy2", 21.68, 21.61)
load_caps = [(f"xload_cap{bit}", f"load{bit}", "vss", 1.2 * 2 ** bit, 1.2) for bit in (4, 3, 2, 1, 0)]
caps_left = [*load_caps, driver1_boost, driver1_ground, dummy1_boost, dummy2_boost]
caps_right = [dummy2_ground, dummy1_ground, driver2_ground, driver2_boost, driver3_boost, driver3_ground]

# DAC ARRAY
# Columns ABBA ABBA between two columns of dummy units; every column has a
# dummy unit at each end. A is dummy1's DAC on codeb, B is dummy2's on code.
# Each DAC has 32 places for its 31 units, and the free one stays empty.
ARRAY_COLUMNS = ["ring", "A", "B", "B", "A", "A", "B", "B", "A", "ring"]
COLUMN_BITS = [[4, 3, 4, 2, 1, 4, 3, 4], [4, 3, 4, 2, 0, 4, 3, 4],
               [4, 3, 4, 2, None, 4, 3, 4], [4, 3, 4, 2, 1, 4, 3, 4]]
ARRAY_ROWS = 10

# Mirrored nets share a track, one either side of the axis.
QUIET_TRACKS = [("a", "b"), ("gate1", "gate2"), ("gate3",), ("inp",), ("gate_dummy1",), ("gate_dummy2",), ("out",)]
SHIELD = "shield_"


def channel_nets():
    # The switch nodes and boosted gates take the lowest tracks, so their risers
    # stay short, each with a vss shield track above it.
    nets = ["vss"]
    for track in QUIET_TRACKS:
        nets += [*track, SHIELD + track[0]]
    for _, _, _, drain, gate, source in mos:
        for net in (drain, gate, source):
            if net not in nets and net != "vdd":
                nets.append(net)
    for _, top, bottom, _, _ in caps_left + caps_right:
        for net in (top, bottom):
            if net not in nets and net != "vdd":
                nets.append(net)
    for port in PORTS:
        if port not in nets and port != "vdd":
            nets.append(port)
    return nets + ["vdd"]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("switch_core")
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # vertical and horizontal wires, centred on the given line
    def vertical(self, layer, x, y1, y2, width=0.2):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, layer, y, x1, x2, width=0.2):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def via(self, cut, x, y):
        half = 0.095
        self.box(cut, x - half, y - half, x + half, y + half)


def span(places):
    low, high = min(places), max(places)
    return low - 0.145, max(high, low + 1.0) + 0.145


def share_tracks(taps):
    """Track index of every net. Nets whose spans do not overlap share a track."""
    index = {"vss": 0}
    for number, track in enumerate(QUIET_TRACKS):
        index.update({net: 1 + 2 * number for net in track})
        index[SHIELD + track[0]] = 2 + 2 * number
    first = len(QUIET_TRACKS) * 2 + 1
    ends = []  # right end of the last span on each shared track
    others = [net for net in taps if net not in index and net != "vdd"]
    for net in sorted(others, key=lambda net: span(taps[net])):
        low, high = span(taps[net])
        free = [number for number, end in enumerate(ends) if end + 0.6 <= low]
        if free:
            ends[free[0]] = high
            index[net] = first + free[0]
        else:
            ends.append(high)
            index[net] = first + len(ends) - 1
    index["vdd"] = first + len(ends)
    return index


def build(tracks=None):
    drawing = Drawing()
    nets = channel_nets()
    tracks = tracks or {net: number for number, net in enumerate(nets)}
    track_y = {net: CHANNEL_BOTTOM + TRACK * tracks[net] for net in nets}
    channel_top = max(track_y.values())
    pmos_base = round(channel_top + 3.5, 1)
    ntap_y = pmos_base + PMOS_TALLEST + 1.2
    ptap_y = -1.5
    lower_ntap_y = pmos_base - 2.4
    taps = {net: [] for net in nets}  # x of every connection on each track

    def to_track(layer, cut, x, y_from, net):
        y = track_y[net]
        drawing.vertical(layer, x, min(y_from, y - 0.145), max(y_from, y + 0.145))
        drawing.via(cut, x, y)
        taps[net].append(x)

    # RAIL LINKS
    # Column 0 carries vss up from the substrate tap and vdd down from the
    # well tap, so vss is the lowest track and vdd the highest.
    link_x = 0.6
    drawing.box(METAL1, link_x - 0.145, ptap_y + 0.12, link_x + 0.145, ptap_y + 0.38)
    drawing.via(VIA1, link_x, ptap_y + 0.25)
    to_track(METAL2, VIA2, link_x, ptap_y + 0.25 - 0.145, "vss")
    drawing.via(VIA1, link_x, ntap_y + 0.5)
    drawing.via(VIA1, link_x, lower_ntap_y + 0.5)
    drawing.box(METAL1, link_x - 0.145, lower_ntap_y + 0.355, link_x + 0.145, lower_ntap_y + 0.645)
    drawing.box(METAL1, link_x - 0.145, ntap_y + 0.355, link_x + 0.145, ntap_y + 0.645)
    to_track(METAL2, VIA2, link_x, ntap_y + 0.5 + 0.145, "vdd")

    # TRANSISTORS
    x = COLUMN
    for name, kind, width, drain, gate, source in mos:
        rail = "vss" if kind == "n" else "vdd"
        if drain == rail:
            drain, source = source, drain
        cell = drawing.pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{width:g}u", l="0.5u", ng="1")
        # nmos hang from the channel edge, so their risers are short
        base = NMOS_TOP - width if kind == "n" else pmos_base
        drawing.place(cell, x, base)
        if kind == "n":
            top = base + width
            gate_y = top + 0.40
            drawing.box(GATPOLY, x + 0.34, top, x + 0.84, top + 0.55)
            drawing.box(THICKGATEOX, x - 0.27, top, x + 1.45, top + 0.82)
            strip_via_y = top - 0.205
        else:
            gate_y = base - 0.40
            drawing.box(GATPOLY, x + 0.34, base - 0.55, x + 0.84, base)
            drawing.box(THICKGATEOX, x - 0.62, base - 0.82, x + 1.8, base)
            strip_via_y = base + 0.205

        # gate contact and its rise to the channel
        drawing.box(CONT, x + 0.51, gate_y - 0.08, x + 0.67, gate_y + 0.08)
        drawing.box(METAL1, x + 0.445, gate_y - 0.165, x + 0.735, gate_y + 0.165)
        drawing.via(VIA1, x + 0.59, gate_y)
        if source == rail:
            # The riser takes the free source side, away from the drain's, to keep
            # the gate-drain coupling of the clock buffers low.
            drawing.box(METAL2, x + 0.49, gate_y - 0.145, x + 0.69, gate_y + 0.145)
            drawing.box(METAL2, x + 0.05, gate_y - 0.1, x + 0.69, gate_y + 0.1)
            to_track(METAL2, VIA2, x + 0.15, gate_y - 0.1 if kind == "n" else gate_y + 0.1, gate)
        else:
            to_track(METAL2, VIA2, x + 0.59, gate_y - 0.165 if kind == "n" else gate_y + 0.165, gate)

        # source and drain strips
        for strip_x, net in ((x + 0.15, source), (x + 1.03, drain)):
            if net == rail:
                if kind == "n":
                    drawing.box(METAL1, strip_x - 0.08, ptap_y + 0.12, strip_x + 0.08, base + 0.1)
                else:
                    drawing.box(METAL1, strip_x - 0.08, base + width - 0.1, strip_x + 0.08, ntap_y + 0.38)
                continue
            drawing.box(METAL1, strip_x - 0.105, strip_via_y - 0.145, strip_x + 0.105, strip_via_y + 0.145)
            drawing.via(VIA1, strip_x, strip_via_y)
            to_track(METAL2, VIA2, strip_x,
                     strip_via_y - 0.145 if kind == "n" else strip_via_y + 0.145, net)
        x += COLUMN
    row_end = x
    axis_x = COLUMN * (axis_index + 1) + 0.59

    # BODY TAPS
    drawing.place(drawing.pcell("ptap1", w=f"{row_end:g}u", l="0.5u"), 0.0, ptap_y)
    # The pmos row is tapped above and below, so that no p+ lies more than
    # 20 um from a well tie (LU.a).
    drawing.place(drawing.pcell("ntap1", w=f"{row_end:g}u", l="1u"), 0.0, ntap_y)
    drawing.place(drawing.pcell("ntap1", w=f"{row_end:g}u", l="1u"), 0.0, lower_ntap_y)
    drawing.box(NWELL, 0.0, lower_ntap_y - 0.24, row_end, ntap_y + 1.24)

    # One thick-oxide band over each row and one implant band over the pmos,
    # so that the devices' own shapes leave no narrow gaps between columns.
    drawing.box(THICKGATEOX, COLUMN - 0.62, -0.52, row_end, NMOS_TOP + 0.82)
    drawing.box(THICKGATEOX, COLUMN - 0.62, pmos_base - 0.82, row_end, pmos_base + PMOS_TALLEST + 0.62)
    drawing.box(PSD, COLUMN - 0.18, pmos_base - 0.4, row_end, pmos_base + PMOS_TALLEST + 0.4)

    # CAPACITORS
    cap_base = ntap_y + 6.0

    def drop(x, y_from, net):
        # A Metal4 line from a plate down to its channel track.
        to_track(METAL4, VIA3, x, y_from, net)

    def top_plate_drop(x, plate_y, net):
        # TopMetal1 tongue below the plate, down through TopVia1 to a Metal5 island.
        via_y = plate_y - 1.21
        drawing.box(TOPMETAL1, x - 0.82, via_y - 0.63, x + 0.82, plate_y + 0.5)
        drawing.box(TOPVIA1, x - 0.21, via_y - 0.21, x + 0.21, via_y + 0.21)
        drawing.box(METAL5, x - 0.31, via_y - 0.31, x + 0.31, via_y + 0.31)
        drawing.via(VIA4, x, via_y)
        drop(x, via_y + 0.145, net)

    def capacitor(cap, x):
        _, top, bottom, width, length = cap
        drawing.place(drawing.pcell("cmim", w=f"{width:g}u", l=f"{length:g}u"), x, cap_base)
        drawing.box(TOPMETAL1, x - 0.22, cap_base - 0.22, x + width + 0.22, cap_base + length + 0.22)
        drawing.via(VIA4, x - 0.3, cap_base - 0.3)
        drop(x - 0.3, cap_base - 0.3 + 0.145, bottom)
        top_plate_drop(x + width / 2, cap_base, top)
        return x + width + CAP_GAP

    array_width = UNIT_COLUMN * (len(ARRAY_COLUMNS) - 1) + UNIT
    left_width = sum(cap[3] + CAP_GAP for cap in caps_left)
    x = axis_x - array_width / 2 - 4.0 - left_width
    for cap in caps_left:
        x = capacitor(cap, x)
    array_x = x + 6.0 - CAP_GAP
    x = array_x + array_width + 5.0
    for cap in caps_right:
        x = capacitor(cap, x)

    # DAC array
    unit = drawing.pcell("cmim", w="1.2u", l="1.2u")
    array_base = cap_base + 2.0
    array_top = array_base + UNIT_ROW * (ARRAY_ROWS - 1) + UNIT
    a_bar_y = array_top + 4.3
    b_bar_y = array_base - 4.3
    a_count = b_count = 0
    for column, kind in enumerate(ARRAY_COLUMNS):
        column_x = array_x + UNIT_COLUMN * column
        centre = column_x + UNIT / 2
        if kind == "ring":
            bits = [None] * 8
        elif kind == "A":
            bits = COLUMN_BITS[a_count]
            a_count += 1
        else:
            bits = COLUMN_BITS[b_count]
            b_count += 1
        plate = "plate1_{}" if kind == "A" else "plate2_{}"
        used = sorted({bit for bit in bits if bit is not None}, reverse=True)
        track_x = {bit: centre - 0.9 + 0.6 * index for index, bit in enumerate(used)}

        # TopMetal1 strip of the column, ended short of the other DAC's bar
        strip_low = array_base - 1.7 if kind != "B" else b_bar_y
        strip_high = array_top + 1.7 if kind != "A" else a_bar_y
        drawing.box(TOPMETAL1, centre - 0.82, strip_low, centre + 0.82, strip_high)

        for row in range(ARRAY_ROWS):
            unit_y = array_base + UNIT_ROW * row
            inner = 0 < row < ARRAY_ROWS - 1
            bit = bits[row - 1] if inner and kind != "ring" else None
            if inner and kind != "ring" and bit is None:
                continue
            drawing.place(unit, column_x, unit_y)
            if bit is not None:
                drawing.via(VIA4, track_x[bit], unit_y - 0.3)
            elif kind == "ring":
                drawing.via(VIA4, centre - 0.9, unit_y - 0.3)
            else:
                # dummy unit at a column end: bottom plate shorted to the top plate
                outward = -1 if row == 0 else 1
                edge = unit_y - 0.6 if row == 0 else unit_y + UNIT + 0.6
                drawing.box(METAL5, centre - 0.31, edge, centre + 0.31, edge + outward * 0.72)
                via_y = edge + outward * 0.41
                drawing.box(TOPVIA1, centre - 0.21, via_y - 0.21, centre + 0.21, via_y + 0.21)

        # bit tracks under the column down to the channel
        if kind == "ring":
            drawing.vertical(METAL4, centre - 0.9, array_base - 0.3, array_top - UNIT)
            drop(centre - 0.9, array_base - 0.3, "vss")
        else:
            for bit, bit_x in track_x.items():
                rows = [array_base + UNIT_ROW * (row + 1) for row, value in enumerate(bits) if value == bit]
                drawing.vertical(METAL4, bit_x, array_base - 0.3, max(rows) - 0.3 + 0.145)
                drop(bit_x, array_base - 0.3, plate.format(bit))

    # the ring's top plates reach vss through one shorted unit each
    for column in (0, len(ARRAY_COLUMNS) - 1):
        centre = array_x + UNIT_COLUMN * column + UNIT / 2
        drawing.box(METAL5, centre - 0.31, array_base - 0.6, centre + 0.31, array_base - 1.32)
        drawing.box(TOPVIA1, centre - 0.21, array_base - 1.22, centre + 0.21, array_base - 0.8)

    # bars joining each DAC's columns, and their drops at the array's sides
    last_a = array_x + UNIT_COLUMN * 8 + UNIT / 2
    first_b = array_x + UNIT_COLUMN * 2 + UNIT / 2
    a_drop_x = array_x - 2.6
    b_drop_x = array_x + array_width + 1.4
    drawing.box(TOPMETAL1, a_drop_x - 0.82, a_bar_y - 0.82, last_a + 0.82, a_bar_y + 0.82)
    drawing.box(TOPMETAL1, first_b - 0.82, b_bar_y - 0.82, b_drop_x + 0.82, b_bar_y + 0.82)
    for drop_x, bar_y, net in ((a_drop_x, a_bar_y, "gate_dummy1"), (b_drop_x, b_bar_y, "gate_dummy2")):
        drawing.box(TOPVIA1, drop_x - 0.21, bar_y - 0.21, drop_x + 0.21, bar_y + 0.21)
        drawing.box(METAL5, drop_x - 0.31, bar_y - 0.31, drop_x + 0.31, bar_y + 0.31)
        drawing.via(VIA4, drop_x, bar_y)
        drop(drop_x, bar_y + 0.145, net)

    # CHANNEL TRACKS AND NET LABELS
    # Every net is labelled, inner ones too, so that the extraction keeps the
    # schematic's names for the benches' probes. The unused phase inputs get a
    # labelled stub of their own left of the row.
    spare_x = -4.0
    for track in QUIET_TRACKS:
        taps[SHIELD + track[0]] = [link_x, *(place for net in track for place in taps[net])]
    drawing.vertical(METAL2, link_x, track_y["vss"], track_y[SHIELD + QUIET_TRACKS[-1][0]] + 0.145)
    for net in nets:
        if not taps[net]:
            taps[net] = [spare_x]
            spare_x -= 2.0
        low, high = span(taps[net])
        drawing.horizontal(METAL3, track_y[net], low, high, TRACK_WIDTH)
        if net.startswith(SHIELD):
            drawing.via(VIA2, link_x, track_y[net])
        else:
            drawing.label(METAL3_LABEL, net, low + 0.345, track_y[net])

    return drawing, taps


def main():
    # The first pass finds each net's span along the channel, the second packs the tracks.
    _, taps = build()
    drawing, _ = build(share_tracks(taps))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print(f"{OUTPUT}: {len(mos)} MOS, {len(caps_left) + len(caps_right)} capacitors outside the DAC array")


if __name__ == "__main__":
    main()
