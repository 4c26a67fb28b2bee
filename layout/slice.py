# Sense slice layout
import os

import pya

# column pitch of the bitcell array, nm, and the bitlines' x inside a cell from its left edge;
# odd columns are mirrored copies of even ones
COLUMN_PITCH = 3590
BITLINE_OFFSETS = {"BL": 410, "BLB": 3180}
MIRRORED_COLUMNS = True

# the slice is no wider than four columns
WIDTH_BUDGET = 4 * COLUMN_PITCH

# device sizes from the netlists under cells/ as (kind, w um, l um); each is one finger there
SIZES = {
    "mux_n": ("nmos", 1.0, 0.13),        # colmux XN0..XNB3
    "mux_p": ("pmos", 1.0, 0.13),        # colmux XP0..XPB3
    "data_p": ("pmos", 0.3, 0.13),       # colmux XDP
    "data_n": ("nmos", 0.15, 0.13),      # colmux XDN
    "write": ("nmos", 2.0, 0.13),        # colmux XW XD XWB XDB
    "precharge": ("pmos", 0.6, 0.13),    # precharge XP1 XP2
    "equalizer": ("pmos", 0.4, 0.13),    # precharge XPEQ
    "load": ("pmos", 0.4, 0.6),          # sa_stage1 and sa_stage XPL1 XPL2, a mirrored pair
    "pair1": ("nmos", 3.0, 0.13),        # sa_stage1 XN1 XN2, two halves each
    "pair": ("nmos", 2.0, 0.13),         # sa_stage XN1 XN2, two halves each
    "switch": ("nmos", 2.0, 0.13),       # XSW
    "tail": ("nmos", 0.6, 0.2),          # XT
    "latch_in": ("nmos", 0.5, 0.13),     # outlatch XA1 XB1 XA2 XB2, and XS1 XG1 XS2 XG2
    "latch_tail": ("nmos", 0.3, 0.3),    # outlatch XT
    "park": ("pmos", 0.15, 0.13),        # outlatch XU1 XV1 XU2 XV2
    "mirror": ("pmos", 0.3, 0.13),       # outlatch XM1 XM2
    "out_load": ("pmos", 0.6, 0.13),     # outlatch XO1 XO2
    "q_up": ("pmos", 1.2, 0.13),         # outlatch XPQ
    "o2b_up": ("pmos", 0.6, 0.13),       # outlatch XIP
    "o2b_down": ("nmos", 0.3, 0.13),     # outlatch XIN
    "q_down": ("nmos", 0.6, 0.13),       # outlatch XNQ
    "keep_n1": ("nmos", 0.15, 0.13),     # outlatch XKN1
    "keep_n2": ("nmos", 0.15, 0.5),      # outlatch XKN2
    "keep_p1": ("pmos", 0.3, 0.13),      # outlatch XKP1
    "keep_p2": ("pmos", 0.15, 0.5),      # outlatch XKP2
}

# Sense chain as in cells/slice.spice: pair size, INP, INN, OUTP, OUTN, and which input the
# outer fingers of the common centroid take. Each stage's middle drain strip runs straight
# down into the next stage's middle fingers, so the outer input alternates.
STAGES = [
    ("pair1", "SBL", "SBLB", "S1P", "S1N", "INN"),
    ("pair", "S1P", "S1N", "S2P", "S2N", "INP"),
    ("pair", "S2P", "S2N", "S3P", "S3N", "INN"),
]

OUT = "build/gds/slice.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("slice")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
TEXT1 = layout.layer(8, 25)
TEXT2 = layout.layer(10, 25)

# distances in nm
PAD = 150          # gate pad centre beyond the poly end
TRACK = 420        # channel track pitch
RAIL = 300         # rail height

# Metal2 lanes: the sense chain's middle and outer lanes, the sense lines from the mux, and
# the supply and bias lanes at the edges
MIDDLE = 4600
OUTER = MIDDLE - 1020
SBLB_LANE = MIDDLE - 2040
VDD_LANE = 300
VBN_LANE = WIDTH_BUDGET - 1120
SAE_LANE = WIDTH_BUDGET - 660
VSS_LANE = WIDTH_BUDGET - 200


# build each kit PCell variant once
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name} {params}")
        cells[key] = cell
    return cells[key]


def put(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(int(x), int(y)))))


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.Text(text, pya.Trans(pya.Point(int(x), int(y)))))


def via(x, y):
    put(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), x, y)


def landing(x, y, side=0):
    """Metal1 under a via on a strip, for Metal1 area; on a narrow device it is short and reaches
    out to one side, clear of the gate pads."""
    if side:
        box(METAL1, x - 145 - 110 * (side < 0), y - 115, x + 145 + 110 * (side > 0), y + 115)
    else:
        box(METAL1, x - 145, y - 170, x + 145, y + 170)


def pickup(x, y):
    """A via on a gate pad, with Metal1 around it for area."""
    box(METAL1, x - 200, y - 115, x + 200, y + 115)
    via(x, y)


def m1v(x, y0, y1, width=160):
    box(METAL1, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def bar(y, x0, x1):
    box(METAL1, min(x0, x1) - 130, y - 80, max(x0, x1) + 130, y + 80)


# Metal2 verticals and Metal1 tracks are kept in lists, so that a clash between two nets
# stops the script instead of reaching DRC or LVS
verticals = []
tracks = []


def vertical(net, x, y0, y1, vias=(), landings=()):
    """Metal2 at x from y0 to y1, with a via at each y in vias and a widened one at each in landings."""
    low, high = min(y0, y1), max(y0, y1)
    box(METAL2, x - 100, low, x + 100, high)
    for y in vias:
        via(x, y)
    for y in landings:
        landing(x, y)
        via(x, y)
    verticals.append((net, x, low, high, tuple(vias) + tuple(landings)))


def track(net, y, x0, x1):
    """Metal1 track at y from x0 to x1, wide enough for a via at either end."""
    left, right = min(x0, x1), max(x0, x1)
    tracks.append((net, y, left, right))
    box(METAL1, left - 145, y - 80, right + 145, y + 80)


def check_wires():
    # Metal2 lines are 200 nm wide and via pads 290 by 210, with 210 nm of space between nets
    for index, (net, x, low, high, vias) in enumerate(verticals):
        for other, other_x, other_low, other_high, other_vias in verticals[:index]:
            if net == other:
                continue
            gap = abs(x - other_x)
            near = low - 105 < other_high + 315 and other_low - 105 < high + 315
            lines = gap < 410 and low < other_high + 210 and other_low < high + 210
            via_line = gap < 455 and any(other_low - 315 < y < other_high + 315 for y in vias) or \
                gap < 455 and any(low - 315 < y < high + 315 for y in other_vias)
            via_via = gap < 500 and any(abs(y - other_y) < 420 for y in vias for other_y in other_vias)
            if near and (lines or via_line or via_via):
                raise RuntimeError(f"Metal2 of {net} at x {x} comes too close to {other} at x {other_x}")
    for index, (net, y, left, right) in enumerate(tracks):
        for other, other_y, other_left, other_right in tracks[:index]:
            if net != other and abs(y - other_y) < 340 and left < other_right + 470 and other_left < right + 470:
                raise RuntimeError(f"the tracks of {net} and {other} overlap at y {y}")


def shape(kind, w, l):
    """A transistor PCell with its strip centres and finger pitch."""
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    strips = sorted({(item.bbox().left + item.bbox().right) // 2 for item in cell.shapes(METAL1).each()})
    return cell, strips, strips[1] - strips[0]


def sized(name, halves=1):
    kind, w, l = SIZES[name]
    return kind, round(w / halves, 3), l


class Device:
    """One kit transistor PCell, or fingers of it abutted at their own pitch, active bottom at y."""

    def __init__(self, kind, w, l, x, y, fingers=1):
        cell, strips, pitch = shape(kind, w, l)
        poly = cell.bbox_per_layer(POLY)
        active = cell.bbox_per_layer(ACTIV)
        for index in range(fingers):
            put(cell, x + index * pitch, y)
        self.strips = [x + strips[0] + index * pitch for index in range(fingers + 1)]
        self.gates = [x + (poly.left + poly.right) // 2 + index * pitch for index in range(fingers)]
        self.poly_top = y + poly.top
        self.poly_bottom = y + poly.bottom
        self.top = y + active.top
        self.bottom = y + active.bottom
        self.middle = (self.top + self.bottom) // 2
        self.left = x + active.left
        self.right = x + active.right + (fingers - 1) * pitch
        self.width = active.right - active.left

    def pad_top(self, index=0):
        y = self.poly_top + PAD
        put(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), self.gates[index], y)
        return self.gates[index], y

    def pad_bottom(self, index=0):
        y = self.poly_bottom - PAD
        put(pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), self.gates[index], y)
        return self.gates[index], y


def device(name, x, y, fingers=1, halves=1):
    return Device(*sized(name, halves), x, y, fingers)


def top_at(name, x, y_top, fingers=1, halves=1):
    """A device whose active top is at y_top."""
    kind, w, l = sized(name, halves)
    cell, _, _ = shape(kind, w, l)
    return Device(kind, w, l, x, y_top - cell.bbox_per_layer(ACTIV).height(), fingers)


def ptap(x, y):
    put(pcell("ptap1", w="0.78u", l="0.78u"), x - 390, y - 390)


def ntap(x, y):
    put(pcell("ntap1", w="1u", l="1u"), x - 500, y - 500)


rails = []


def rail(net, y, x0=0, x1=WIDTH_BUDGET):
    """A supply rail, tied to its lane."""
    box(METAL1, x0, y - RAIL // 2, x1, y + RAIL // 2)
    rails.append((net, y))
    via(VDD_LANE if net == "VDD" else VSS_LANE, y)


def bitlines():
    """Bitline x positions at the top edge, column by column."""
    columns = []
    for column in range(4):
        left = column * COLUMN_PITCH
        pins = {}
        for name, offset in BITLINE_OFFSETS.items():
            mirrored = MIRRORED_COLUMNS and column % 2 == 1
            pins[f"{name}{column}"] = left + (COLUMN_PITCH - offset if mirrored else offset)
        columns.append(pins)
    return columns


# vertical plan of the mux, nm below the top edge
JOG = -500
CSEL_PADS = -1190
MUX_N_TOP = CSEL_PADS - 330
MUX_P_TOP = -3400
SBLB_TRACK = -4820
SBL_TRACK = SBLB_TRACK - 840
MUX_VDD = SBL_TRACK - 810
PRECHARGE_BOTTOM = MUX_VDD - 1500
PRE_N_PADS = PRECHARGE_BOTTOM - 330
WRITE_TOP = PRECHARGE_BOTTOM - 1160
DIN_TRACK = WRITE_TOP - 2750
MUX_VSS = DIN_TRACK - 440


def column_mux():
    """Four transmission-gate columns under the bitlines, PMOS under NMOS."""
    for column, pins in enumerate(bitlines()):
        (left_name, left_x), (right_name, right_x) = sorted(pins.items(), key=lambda item: item[1])
        sense = {name: ("SBL" if name.startswith("BL") and not name.startswith("BLB") else "SBLB")
                 for name in pins}

        # The devices sit under their bitlines where those are far enough apart, otherwise side by
        # side under the bitlines' middle; either way inside the column, clear of its neighbours.
        low, high = column * COLUMN_PITCH + 310, (column + 1) * COLUMN_PITCH - 310 - 810
        left_origin, right_origin = max(left_x - 150, low), min(right_x - 660, high)
        if right_origin - left_origin < 1100:
            left_origin = min(max((left_x + right_x) // 2 - 955, low), high - 1100)
            right_origin = left_origin + 1100
        if left_origin < low or right_origin > high:
            raise RuntimeError(f"column {column} is too narrow for its mux devices")
        n_left = top_at("mux_n", left_origin, MUX_N_TOP)
        n_right = top_at("mux_n", right_origin, MUX_N_TOP)
        p_left = top_at("mux_p", left_origin, MUX_P_TOP)
        p_right = top_at("mux_p", right_origin, MUX_P_TOP)
        for item in (n_left, n_right, p_left, p_right):
            _, pads_y = item.pad_top()
        bar(CSEL_PADS, n_left.gates[0], n_right.gates[0])
        bar(pads_y, p_left.gates[0], p_right.gates[0])
        label(TEXT1, f"CSEL{column}", n_left.gates[0], CSEL_PADS)
        label(TEXT1, f"CSELB{column}", p_left.gates[0], pads_y)

        # bitlines from the top edge, jogged on Metal2 where the cell's bitline is off the strip
        for (name, pin), strip in ((left_name, left_x), n_left.strips[0]), ((right_name, right_x), n_right.strips[1]):
            if pin != strip:
                vertical(name, pin, 0, JOG)
                box(METAL2, min(pin, strip) - 100, JOG - 100, max(pin, strip) + 100, JOG + 100)
            vertical(name, strip, JOG if pin != strip else 0, p_left.middle, vias=(n_left.middle, p_left.middle))
            label(TEXT2, name, pin, -100)

        # sense line strips down to their tracks
        for name, strip in ((left_name, n_left.strips[1]), (right_name, n_right.strips[0])):
            net = sense[name]
            y = SBL_TRACK if net == "SBL" else SBLB_TRACK
            vertical(net, strip, n_left.middle, y, vias=(n_left.middle, p_left.middle, y))
            sense_stubs.append((net, strip))

    track("SBLB", SBLB_TRACK, 300, WIDTH_BUDGET - 300)
    track("SBL", SBL_TRACK, 300, WIDTH_BUDGET - 300)


sense_stubs = []


def lane_top(net, x, y):
    """Where a sense lane leaves its track: a via of its own, or a Metal2 jog to a column's
    via that lies too close to take another."""
    for other, strip in sense_stubs:
        if other == net and 0 < abs(strip - x) < 500:
            box(METAL2, min(strip, x) - 100, y - 100, max(strip, x) + 100, y + 100)
            return ()
    return (y,)


def precharge_and_write():
    """Sense line precharge, write driver and data inverter on the sense line lanes."""
    # precharge row, strips VDD SBLB | SBLB SBL | SBL VDD, the sense strips bridged in pairs
    kind, w, l = sized("precharge")
    p_left = Device(kind, w, l, SBLB_LANE - 660, PRECHARGE_BOTTOM)
    equalizer = device("equalizer", SBLB_LANE + 615, PRECHARGE_BOTTOM)
    p_right = Device(kind, w, l, MIDDLE - 150, PRECHARGE_BOTTOM)
    for item in (p_left, equalizer, p_right):
        item.pad_bottom()
    bar(PRE_N_PADS, p_left.gates[0], p_right.gates[0])
    label(TEXT1, "PRE_N", equalizer.gates[0], PRE_N_PADS)
    for x, item in ((p_left.strips[0], p_left), (p_right.strips[1], p_right)):
        m1v(x, item.top - 100, MUX_VDD)
    for y in (equalizer.middle,):
        box(METAL1, SBLB_LANE, y - 80, equalizer.strips[0], y + 80)
        box(METAL1, equalizer.strips[1], y - 80, MIDDLE, y + 80)

    # write driver, strips SBLB WB VSS W SBL, gates WEN DIN DINB WEN
    write = top_at("write", SBLB_LANE - 150, WRITE_TOP, fingers=4)
    for index in (0, 3):
        _, wen_y = write.pad_top(index)
    bar(wen_y, write.gates[0], write.gates[3])
    label(TEXT1, "WEN", write.gates[0], wen_y)
    _, pads_y = write.pad_bottom(1)
    write.pad_bottom(2)
    vertical("VSS", write.strips[2], write.middle, MUX_VSS, vias=(write.middle, MUX_VSS))

    # sense lanes from the mux tracks through the precharge and write strips to stage 1
    lanes = {"SBLB": (SBLB_LANE, SBLB_TRACK), "SBL": (MIDDLE, SBL_TRACK)}
    for net, (x, y) in lanes.items():
        vertical(net, x, y, MUX_VSS - 300, vias=lane_top(net, x, y) + (p_left.middle, write.middle))
        chain_lanes[net] = (x, y)

    # data inverter right of the write driver, its input DIN taken from below the write pads
    data_p = device("data_p", 5700, PRECHARGE_BOTTOM)
    data_n = top_at("data_n", 5700, WRITE_TOP)
    _, dp_y = data_p.pad_bottom()
    _, dn_y = data_n.pad_top()
    box(METAL1, data_p.gates[0] - 130, dn_y - 80, data_n.gates[0] + 130, dp_y + 80)
    m1v(data_p.strips[1], data_p.top - 100, MUX_VDD)
    vertical("DINB", data_p.strips[0], data_p.middle, pads_y, vias=(data_p.middle, data_n.middle, pads_y))
    landing(data_p.strips[0], data_p.middle)
    landing(data_n.strips[0], data_n.middle, -1)
    bar(pads_y, write.gates[2], data_p.strips[0])
    vertical("VSS", data_n.strips[1], data_n.middle, MUX_VSS, vias=(data_n.middle, MUX_VSS))
    landing(data_n.strips[1], data_n.middle, 1)

    din_pickup = write.strips[1]
    bar(pads_y, din_pickup, write.gates[1])
    din_x = 7000
    vertical("DIN", din_pickup, pads_y, DIN_TRACK, vias=(pads_y, DIN_TRACK))
    track("DIN", DIN_TRACK, din_pickup, din_x)
    vertical("DIN", din_x, DIN_TRACK, dn_y, vias=(DIN_TRACK, dn_y))
    bar(dn_y, data_n.gates[0], din_x)
    label(TEXT1, "DIN", din_x, dn_y)

    # well and ties; one implant over both PMOS rows so the devices' own pSD leaves no gaps
    box(NWELL, 0, PRECHARGE_BOTTOM - 310, WIDTH_BUDGET, MUX_P_TOP + 310)
    box(PSD, 200, MUX_P_TOP - 1300, WIDTH_BUDGET - 200, MUX_P_TOP + 300)
    box(PSD, p_left.left - 180, PRECHARGE_BOTTOM - 300, data_p.right + 180, PRECHARGE_BOTTOM + 900)
    rail("VDD", MUX_VDD)
    for x in (1000, 8000, 10500):
        ntap(x, MUX_VDD)
    ptap(1000, MUX_VSS)


chain_lanes = {}


def stage(y, pair_name, inp, inn, outp, outn, outer_input, index):
    """One sense stage under the VSS rail at y; returns the next rail's y."""
    # nets by place: the outer fingers of the common centroid take one input, the middle
    # fingers the other, and their drains follow
    if outer_input == "INP":
        outer_in, middle_in, outer_out, middle_out = inp, inn, outn, outp
    else:
        outer_in, middle_in, outer_out, middle_out = inn, inp, outp, outn
    cs = f"x{index}_cs"
    tail_net = f"x{index}_tail"

    # rows
    y_outer = y - 700
    y_pads = y_outer - 420
    kind, w, l = sized(pair_name, halves=2)
    pair_top = y_pads - 330
    pair_bottom = pair_top - int(w * 1000)
    y_cs = pair_bottom - 330
    y_out = y_cs - 700
    y_vdd = y_out - 800
    loads_top = y_vdd - 1000
    loads_bottom = loads_top - 400
    load_pads = loads_bottom - 330
    below = load_pads - 500

    # common-centroid input pair, strips OUTER CS MIDDLE CS OUTER, every gate picked up on top
    pair = Device(kind, w, l, MIDDLE - 1170, pair_bottom, fingers=4)
    outer_fingers, middle_fingers = (0, 3), (1, 2)
    for finger in range(4):
        pair.pad_top(finger)
    track(middle_in, y_pads, pair.gates[middle_fingers[0]], pair.gates[middle_fingers[-1]])
    for finger in outer_fingers:
        m1v(pair.gates[finger], y_pads, y_outer)
    outer_x = chain_lanes[outer_in][0]
    track(outer_in, y_outer, min(outer_x, pair.gates[outer_fingers[0]]), pair.gates[outer_fingers[-1]])
    lane_ends[middle_in] = (MIDDLE, y_pads)
    lane_ends[outer_in] = (outer_x, y_outer)
    if abs(outer_x - pair.gates[outer_fingers[0]]) < 500:
        # fill the notch between the lane's via and the gate's riser
        box(METAL1, outer_x - 145, y_outer - 105, pair.gates[outer_fingers[0]] + 80, y_outer + 105)

    # drains and tail node down to their tracks
    for strip in (0, 4):
        vertical(outer_out, pair.strips[strip], pair.middle, y_out, vias=(pair.middle, y_out))
    for strip in (1, 3):
        m1v(pair.strips[strip], pair.middle, y_cs)
    track(outer_out, y_out, pair.strips[0], pair.strips[4])
    via(MIDDLE, pair.middle)
    chain_lanes[middle_out] = (MIDDLE, pair.middle)
    chain_lanes[outer_out] = (OUTER, y_out)

    # pair dummies, every terminal on the tail node so they add nothing to the outputs
    dummies = []
    for x in (pair.left - 300 - pair.width, pair.right + 300):
        dummy = Device(kind, w, l, x, pair_bottom)
        _, pad_y = dummy.pad_bottom()
        box(METAL1, dummy.strips[0] - 80, pad_y - 80, dummy.strips[1] + 80, dummy.bottom + 100)
        dummies.append(dummy)

    # Loads as a mirrored pair, strips VDD OUTER and MIDDLE VDD, each drain on its lane; halves
    # of 0.2 um would be narrow devices that run slower than the schematic's, so they are not split.
    kind, w, l = sized("load")
    _, strips, _ = shape(kind, w, l)
    outer_load = Device(kind, w, l, OUTER - strips[1], loads_bottom)
    middle_load = Device(kind, w, l, MIDDLE - strips[0], loads_bottom)
    for item in (outer_load, middle_load):
        item.pad_bottom()
    bar(load_pads, outer_load.gates[0], middle_load.gates[0])
    m1v(middle_load.gates[0], load_pads, below)
    for x in (outer_load.strips[0], middle_load.strips[1]):
        m1v(x, outer_load.top - 50, y_vdd)
    for x in (OUTER, MIDDLE):
        landing(x, outer_load.middle)
        via(x, outer_load.middle)
    load_row = [outer_load, middle_load]
    for x in (outer_load.left - 210 - outer_load.width, middle_load.right + 210):
        dummy = Device(kind, w, l, x, loads_bottom)
        dummy.pad_top()
        box(METAL1, dummy.strips[0] - 80, dummy.top - 50, dummy.strips[1] + 80, y_vdd)
        load_row.append(dummy)
    left = min(item.left for item in load_row)
    right = max(item.right for item in load_row)
    box(PSD, left - 180, loads_bottom - 300, right + 180, loads_top + 300)
    box(NWELL, 60, loads_bottom - 310, right + 310, y_vdd + 740)
    ntap(800, y_vdd)
    rail("VDD", y_vdd, 0, right + 200)

    # switch under the SAE row and the tail beside the loads, TAIL one vertical
    switch = top_at("switch", MIDDLE + 3910, y - 880)
    _, sae_y = switch.pad_top()
    bias_rows["SAE"].append(sae_y)
    track("SAE", sae_y, switch.gates[0], SAE_LANE)
    m1v(switch.strips[0], switch.middle, y_cs)
    track(cs, y_cs, dummies[0].gates[0], switch.strips[0])
    tail = top_at("tail", MIDDLE + 4420, y - 3580)
    _, vbn_y = tail.pad_top()
    bias_rows["VBN"].append(vbn_y)
    track("VBN", vbn_y, tail.gates[0], VBN_LANE)
    vertical(tail_net, switch.strips[1], switch.middle, tail.middle, landings=(tail.middle,), vias=(switch.middle,))
    m1v(tail.strips[1], tail.bottom + 50, below)
    kind, w, l = sized("tail")
    for x in (tail.left - 300 - tail.width, tail.right + 300):
        dummy = Device(kind, w, l, x, tail.bottom)
        dummy.pad_bottom()
        box(METAL1, dummy.strips[0] - 80, below, dummy.strips[1] + 80, dummy.bottom + 100)

    # a substrate tie on the rail above, clear of the loads' well of the stage before
    if index > 1:
        ptap(MIDDLE + 3700, y)
    return below


lane_ends = {}
bias_rows = {"SAE": [], "VBN": []}


def sense_lanes():
    """Each stage's outputs straight down the middle and outer lanes to the next inputs."""
    for net, (x, y) in chain_lanes.items():
        if net in lane_ends:
            end_x, end_y = lane_ends[net]
            if end_x != x:
                raise RuntimeError(f"{net} leaves at x {x} but is taken at x {end_x}")
            if net in ("SBL", "SBLB"):
                vertical(net, x, MUX_VSS - 300, end_y, vias=(end_y,))
            else:
                vertical(net, x, y, end_y, vias=(end_y,))


def output_latch(y):
    """Output latch and Q driver under the VSS rail at y: the comparators' input devices, their
    loads with the Q pull-up and the O2B inverter at either end, the tail switches, then the
    keeper."""
    tail_node = "xlat_tail"

    # rows
    y_in = y - 700
    n1_top = y_in - 330
    y_o = n1_top - 1250
    p1_top = y_o - 750
    y_pp = p1_top + 330
    y_vdd = p1_top - 1800
    n2_pads = y_vdd - 930
    n2_top = n2_pads - 330
    y_vbn = n2_top - 1250
    y_q = y_vbn - TRACK
    y_qb = y_q - TRACK
    y_tail = y_qb - TRACK
    y_vss = y_tail - 500

    # Loads, left to right: XPQ, XU1, XO1 and XM1 on one gate bar, XV1 and XV2 on one VDD
    # strip, XM2 and XO2 on one gate bar, XU2 and XIP; every gate on top, every supply strip
    # down to the rail.
    x = 365
    p1 = []
    for name, fingers in (("q_up", 1), ("park", 1), ("out_load", 1), ("mirror", 1), ("park", 2),
                          ("mirror", 1), ("out_load", 1), ("park", 1), ("o2b_up", 1)):
        item = top_at(name, x, p1_top, fingers)
        for finger in range(fingers):
            item.pad_top(finger)
        p1.append(item)
        x = item.right + 210
    xpq, xu1, xo1, xm1, xv, xm2, xo2, xu2, xip = p1
    for item, strip in ((xpq, 0), (xu1, 0), (xo1, 1), (xm1, 0), (xv, 1), (xm2, 1), (xo2, 0), (xu2, 1),
                        (xip, 1)):
        m1v(item.strips[strip], item.top - 50, y_vdd)

    # Input devices, each comparator's pair on the C node between them, over the load strips
    # of their drains: XB1 OUT1 C1, XA1 C1 D1, XA2 D2 C2, XB2 C2 OUT2. The S3P gates are picked
    # up on top, the S3N gates below, where S3N arrives on the middle lane.
    kind, w, l = sized("latch_in")
    _, strips, _ = shape(kind, w, l)
    xb1 = top_at("latch_in", xo1.strips[0] - strips[0], n1_top)
    xa1 = top_at("latch_in", xm1.strips[1] - strips[1], n1_top)
    xa2 = top_at("latch_in", xm2.strips[0] - strips[0], n1_top)
    xb2 = top_at("latch_in", xo2.strips[1] - strips[1], n1_top)
    for item in (xb1, xa2):
        item.pad_top()
    for item in (xa1, xb2):
        _, bottom_y = item.pad_bottom()
    track("S3P", y_in, min(OUTER, xb1.gates[0]), xa2.gates[0])
    track("S3N", bottom_y, xa1.gates[0], xb2.gates[0])
    lane_ends["S3P"] = (OUTER, y_in)
    lane_ends["S3N"] = (MIDDLE, bottom_y)

    # drains straight down onto the load strips, each bridged to its partner's
    for net, top_device, strip, load, partner, partner_strip in (
            ("OUT1", xb1, 0, xo1, xu1, 1), ("D1", xa1, 1, xm1, xv, 0),
            ("D2", xa2, 0, xm2, xv, 2), ("OUT2", xb2, 1, xo2, xu2, 0)):
        x = top_device.strips[strip]
        vertical(net, x, top_device.middle, load.middle,
                 vias=(top_device.middle, load.middle) + ((y_o,) if net.startswith("OUT") else ()))
        box(METAL1, min(x, partner.strips[partner_strip]), partner.middle - 80,
            max(x, partner.strips[partner_strip]), partner.middle + 80)

    # mirror gates: XM's drain ties to the bar that takes XO's gate
    for xm, m_strip, xo in ((xm1, 1, xo1), (xm2, 0, xo2)):
        bar(y_pp, xm.strips[m_strip], xo.gates[0])
        m1v(xm.strips[m_strip], xm.middle, y_pp)

    # C nodes bridged between the pair's inner strips, then down a lane between the loads
    c_lanes = []
    for net, first, second in (("C1", xb1, xa1), ("C2", xa2, xb2)):
        inner = (first.strips[1], second.strips[0])
        box(METAL1, inner[0], first.middle - 105, inner[1], first.middle + 105)
        c_lanes.append((net, (inner[0] + inner[1]) // 2, first.middle))

    # OUT1 to XPQ's gate, OUT2 to the O2B inverter's gates
    vertical("OUT1", xpq.gates[0], y_pp, y_o, vias=(y_o,))
    pickup(xpq.gates[0], y_pp)
    track("OUT1", y_o, xpq.gates[0], xb1.strips[0])
    xin = top_at("o2b_down", xip.left, xb2.bottom + 300)
    _, in_pad = xin.pad_bottom()
    m1v(xin.gates[0], in_pad, y_pp)
    track("OUT2", y_o, xb2.strips[1], xin.gates[0])

    # O2B: XIN over XIP on one column, and XNQ beside XIN taking it on top
    vertical("O2B", xin.strips[0], xin.middle, xip.middle, vias=(xin.middle, xip.middle))
    m1v(xin.strips[1], xin.top - 50, y)
    xnq = top_at("q_down", xb2.right + 210, n1_top)
    _, nq_pad = xnq.pad_top()
    m1v(xin.strips[0], xin.middle, nq_pad)
    bar(nq_pad, xnq.gates[0], xin.strips[0])
    vertical("VSS", xnq.strips[0], xnq.middle, y, vias=(xnq.middle, y))

    # Park devices' SAE down to the tail switches' SAE track; XU2's is picked up off its gate,
    # clear of XNQ's Q on its way down.
    for item, x in ((xu1, xu1.gates[0]), (xv, xv.strips[1]), (xu2, xu2.gates[0] - 280)):
        box(METAL1, min(x, item.gates[0]) - 130, item.poly_top + PAD - 80, max(x, item.gates[-1]) + 130,
            y_pp + 80)
        vertical("SAE", x, y_pp, n2_pads, vias=(n2_pads,))
        pickup(x, y_pp)

    # tail switches C1 G1 TAIL and C2 G2 TAIL under the C lanes, the tail source between them
    (c1, c1_x, c1_y), (c2, c2_x, c2_y) = c_lanes
    tail1 = top_at("latch_in", c1_x - strips[0], n2_top, fingers=2)
    tail2 = top_at("latch_in", c2_x - strips[0], n2_top, fingers=2)
    for net, x, y0, tail in ((c1, c1_x, c1_y, tail1), (c2, c2_x, c2_y, tail2)):
        vertical(net, x, y0, tail.middle, vias=(y0,), landings=(tail.middle,))
        tail.pad_top(0)
    track("SAE", n2_pads, xu1.gates[0], SAE_LANE)
    bias_rows["SAE"].append(n2_pads)

    # Metal1 area on the switch junctions
    for item in (tail1, tail2):
        box(METAL1, item.strips[1] - 145, item.middle - 170, item.strips[1] + 145, item.middle + 170)

    # the state gates below: QB on tail 1's second finger, Q on tail 2's
    _, state_pad = tail1.pad_bottom(1)
    tail2.pad_bottom(1)
    for item, net, y_track in ((tail1, "QB", y_qb), (tail2, "Q", y_q)):
        bar(state_pad, item.strips[1], item.gates[1])
        vertical(net, item.strips[1], state_pad, y_track, vias=(state_pad, y_track))

    # tail source, strips TAIL VSS, bridged to tail 1's TAIL strip
    source = top_at("latch_tail", tail1.right + 210, n2_top)
    box(METAL1, tail1.strips[2], source.middle - 80, source.strips[0], source.middle + 80)
    _, vbn_pad = source.pad_bottom()
    bar(vbn_pad, source.strips[0], source.gates[0])
    vertical("VBN", source.strips[0], vbn_pad, y_vbn, vias=(vbn_pad, y_vbn))
    track("VBN", y_vbn, source.strips[0], VBN_LANE)
    bias_rows["VBN"].append(y_vbn)
    for item in (tail1, tail2):
        vertical(tail_node, item.strips[2], item.middle, y_tail, landings=(item.middle,), vias=(y_tail,))
    track(tail_node, y_tail, tail1.strips[2], tail2.strips[2])
    vertical("VSS", source.strips[1], source.middle, y_vss, landings=(source.middle,), vias=(y_vss,))

    # Q pull-down's drain onto the Q track
    vertical("Q", xnq.strips[1], xnq.middle, y_q, vias=(xnq.middle, y_q))
    label(TEXT1, "Q", xnq.strips[1], y_q)

    # keeper, two inverters: XKP1 and XKN1 make QB from Q, XKP2 and XKN2 Q from QB; each takes
    # its input on a bar under the PMOS pads, the first straight from XPQ's drain
    keeper_top = y_vss - 450
    inv_a = top_at("keep_n1", xpq.strips[1] - 15, keeper_top)
    inv_b = top_at("keep_n2", inv_a.right + 300, keeper_top)
    p3_top = keeper_top - 1500
    pinv_a = top_at("keep_p1", inv_a.left, p3_top)
    pinv_b = top_at("keep_p2", inv_b.left, p3_top)
    inputs_y = p3_top + 380
    for n_device, p_device in ((inv_a, pinv_a), (inv_b, pinv_b)):
        _, n_pad = n_device.pad_bottom()
        p_device.pad_top()
        left_gate, right_gate = sorted((n_device.gates[0], p_device.gates[0]))
        box(METAL1, left_gate - 130, inputs_y - 80, right_gate + 130, n_pad + 80)
    vertical("Q", xpq.strips[1], xpq.middle, inputs_y, landings=(xpq.middle,), vias=(y_q, inputs_y))
    box(METAL1, xpq.strips[1] - 145, inputs_y - 105, inv_a.gates[0], inputs_y + 105)
    track("Q", y_q, xpq.strips[1], xnq.strips[1])
    vertical("QB", inv_b.strips[0], y_qb, inputs_y, vias=(y_qb, inputs_y))
    bar(inputs_y, inv_b.strips[0], inv_b.gates[0])
    drain_a = (inv_a.strips[1] + pinv_a.strips[1]) // 2
    vertical("QB", drain_a, y_qb, pinv_a.middle, vias=(y_qb, inv_a.middle, pinv_a.middle))
    track("QB", y_qb, drain_a, tail1.strips[1])
    vertical("Q", inv_b.strips[1], y_q, pinv_b.middle, vias=(y_q, inv_b.middle, pinv_b.middle))
    for x, item in ((drain_a, inv_a), (drain_a, pinv_a), (inv_b.strips[1], inv_b), (inv_b.strips[1], pinv_b)):
        landing(x, item.middle, 1)
    for item in (inv_a, inv_b):
        m1v(item.strips[0], item.middle, y_vss)
    y_bottom = p3_top - 1000
    for item in (pinv_a, pinv_b):
        m1v(item.strips[0], item.middle, y_bottom)

    # wells, implants and ties
    box(NWELL, 50, y_vdd - 740, xip.right + 310, p1_top + 310)
    box(PSD, xpq.left - 180, xo1.bottom - 300, xip.right + 180, p1_top + 300)
    ntap(xo2.strips[0] - 255, y_vdd)
    keepers = (pinv_a, pinv_b)
    box(NWELL, 300, y_bottom - 740, 4900, p3_top + 310)
    box(PSD, pinv_a.left - 180, min(item.bottom for item in keepers) - 300, pinv_b.right + 180, p3_top + 300)
    ntap(4300, y_bottom)
    rail("VDD", y_vdd)
    rail("VSS", y_vss)
    rail("VDD", y_bottom)
    ptap(10600, y)
    ptap(9500, y_vss)
    return y_bottom


column_mux()
precharge_and_write()
y = MUX_VSS
rail("VSS", y)
for index, (pair_name, inp, inn, outp, outn, outer_input) in enumerate(STAGES, start=1):
    y = stage(y, pair_name, inp, inn, outp, outn, outer_input, index)
    rail("VSS", y)
bottom = output_latch(y)
sense_lanes()

# supply and bias lanes
vertical("VDD", VDD_LANE, MUX_VDD, bottom)
vertical("VSS", VSS_LANE, MUX_VSS, min(y for net, y in rails if net == "VSS"))
label(TEXT1, "VDD", 200, MUX_VDD)
label(TEXT1, "VSS", 200, MUX_VSS)
for net, x in (("SAE", SAE_LANE), ("VBN", VBN_LANE)):
    rows = bias_rows[net]
    vertical(net, x, max(rows), min(rows), vias=rows)
    label(TEXT2, net, x, max(rows))
check_wires()

width = top.bbox().width()
if width > WIDTH_BUDGET:
    raise RuntimeError(f"the slice is {width} nm wide, over its budget of {WIDTH_BUDGET} nm")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {width / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
