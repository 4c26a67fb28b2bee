# Sense slice layout
import os

import pya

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
}

# sense chain as in cells/slice.spice: pair size, INP, INN, OUTP, OUTN
STAGES = [
    ("pair1", "SBL", "SBLB", "S1P", "S1N"),
    ("pair", "S1P", "S1N", "S2P", "S2N"),
    ("pair", "S2P", "S2N", "S3P", "S3N"),
]

# output latch from cells/outlatch.spice, a PMOS row over an NMOS row, each filled
# left to right in list order; each entry is kind, w, l, gates, strips.
# A PMOS is one device, gate picked up on its left, signal strip then VDD strip;
# it shares the gate bar of the PMOS before it when their gates are one net.
# An NMOS entry is a stack of one or two fingers, gates picked up on either side;
# a strip whose name has no track (G1, G2) is the stack's own junction.
LATCH_INPUTS = {"INP": "S3P", "INN": "S3N"}
LATCH = [
    # comparator 1, park devices on one SAE pickup, then the mirror
    ("pmos", 0.15, 0.13, ["SAE"], ["D1", "VDD"]),                 # XV1
    ("pmos", 0.15, 0.13, ["SAE"], ["OUT1", "VDD"]),               # XU1
    ("nmos", 0.5, 0.13, ["INN", "INP"], ["D1", "C1", "OUT1"]),    # XA1, XB1
    ("pmos", 0.3, 0.13, ["D1"], ["D1", "VDD"]),                   # XM1
    ("pmos", 0.6, 0.13, ["D1"], ["OUT1", "VDD"]),                 # XO1
    # Q pull-up next to the mirror, the shared tail under it
    ("pmos", 1.2, 0.13, ["OUT1"], ["Q", "VDD"]),                  # XPQ
    ("nmos", 0.5, 0.13, ["SAE", "QB"], ["C1", "G1", "TAIL"]),     # XS1, XG1
    ("nmos", 0.3, 0.3, ["VBN"], ["TAIL", "VSS"]),                 # XT
    ("nmos", 0.5, 0.13, ["Q", "SAE"], ["TAIL", "G2", "C2"]),      # XG2, XS2
    # comparator 2, a copy of the first
    ("pmos", 0.15, 0.13, ["SAE"], ["D2", "VDD"]),                 # XV2
    ("pmos", 0.15, 0.13, ["SAE"], ["OUT2", "VDD"]),               # XU2
    ("nmos", 0.5, 0.13, ["INP", "INN"], ["D2", "C2", "OUT2"]),    # XA2, XB2
    ("pmos", 0.3, 0.13, ["D2"], ["D2", "VDD"]),                   # XM2
    ("pmos", 0.6, 0.13, ["D2"], ["OUT2", "VDD"]),                 # XO2
    # Q pull-down and keeper
    ("nmos", 0.3, 0.13, ["OUT2"], ["O2B", "VSS"]),                # XIN
    ("nmos", 0.6, 0.13, ["O2B"], ["Q", "VSS"]),                   # XNQ
    ("nmos", 0.15, 0.13, ["Q"], ["QB", "VSS"]),                   # XKN1
    ("nmos", 0.15, 0.5, ["QB"], ["Q", "VSS"]),                    # XKN2
    ("pmos", 0.6, 0.13, ["OUT2"], ["O2B", "VDD"]),                # XIP
    ("pmos", 0.3, 0.13, ["Q"], ["QB", "VDD"]),                    # XKP1
    ("pmos", 0.15, 0.5, ["QB"], ["Q", "VDD"]),                    # XKP2
]

OUT = "build/gds/slice.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("slice")

METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
NWELL = layout.layer(31, 0)
POLY = layout.layer(5, 0)
TEXT1 = layout.layer(8, 25)
TEXT2 = layout.layer(10, 25)

# distances in nm
PAD = 150          # gate pad half height beyond the poly end
TRACK = 420        # channel track pitch
RAIL = 300         # rail height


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


# wire pieces
def m1h(y, x0, x1, height=160):
    box(METAL1, min(x0, x1) - 145, y - height // 2, max(x0, x1) + 145, y + height // 2)


def m1v(x, y0, y1, width=160):
    box(METAL1, x - width // 2, y0, x + width // 2, y1)


def via(x, y):
    put(pcell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), x, y)


def stub(x, y0, y1):
    via(x, y0)
    via(x, y1)
    box(METAL2, x - 100, min(y0, y1), x + 100, max(y0, y1))


def strip_stub(x, y0, y1, width=290, height=340):
    """Stub from a source or drain strip; the landing is widened for Metal1 area on small devices."""
    box(METAL1, x - width // 2, y0 - height // 2, x + width // 2, y0 + height // 2)
    stub(x, y0, y1)


def shape(kind, w, l):
    """A transistor PCell with its strip centres, finger pitch, poly and active boxes."""
    cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    metal = [item.bbox() for item in cell.shapes(METAL1).each()]
    strips = sorted({(item.left + item.right) // 2 for item in metal})
    return cell, strips, strips[1] - strips[0], metal


def sized(name, halves=1):
    kind, w, l = SIZES[name]
    return kind, round(w / halves, 3), l


def centred(kind, w, l, center):
    """Origin that puts the middle strip of four abutted fingers on center."""
    _, strips, pitch, _ = shape(kind, w, l)
    return center - strips[0] - 2 * pitch


class Device:
    """One kit transistor PCell, or fingers of it abutted at their own pitch."""

    def __init__(self, kind, w, l, x, y, fingers=1):
        cell, strips, pitch, metal = shape(kind, w, l)
        poly = cell.bbox_per_layer(POLY)
        active = cell.bbox_per_layer(layout.layer(1, 0))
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


def bar(y, x0, x1):
    box(METAL1, min(x0, x1) - 130, y - 80, max(x0, x1) + 130, y + 80)


def ptap(x, y):
    put(pcell("ptap1", w="0.78u", l="0.78u"), x, y)


def ntap(x, y):
    put(pcell("ntap1", w="1u", l="1u"), x, y)


# vertical plan, nm; the mux rows sit on top of the sense rows
MUX_P_BOTTOM = 0
MUX_P_PADS = MUX_P_BOTTOM - 330
SBL_TRACK = MUX_P_PADS - TRACK
SBLB_TRACK = MUX_P_PADS - 3 * TRACK
MUX_N_PADS = MUX_P_PADS - 4 * TRACK
MUX_N_TOP = MUX_N_PADS - 330
MUX_VDD = MUX_P_BOTTOM + int(SIZES["mux_p"][1] * 1000) + 250 + RAIL // 2
WRITE_PADS = MUX_N_TOP - int(SIZES["write"][1] * 1000) - 330
DIN_TRACK = WRITE_PADS - TRACK
DINB_TRACK = WRITE_PADS - 2 * TRACK
MUX_VSS = WRITE_PADS - 1500

SENSE_VDD = MUX_VSS - 2000
P_BOTTOM = SENSE_VDD - 1600
P_PADS = P_BOTTOM - 330
# tracks above the pairs (OUTP, latch nodes) and below them (OUTN, alternating by stage)
ABOVE = [P_PADS - TRACK * k for k in (1, 2, 3)]
N_PADS = ABOVE[2] - TRACK
N_TOP = N_PADS - 330
BELOW = [N_TOP - int(SIZES["pair1"][1] * 500) - 330 - TRACK * k for k in (1, 2)]
CS_TRACK = BELOW[1] - 2 * TRACK
SWITCH_TOP = CS_TRACK - 400
SAE_LINE = SWITCH_TOP - int(SIZES["switch"][1] * 1000) - 330
VBN_LINE = SAE_LINE - 2 * TRACK
TAIL_TOP = VBN_LINE - 330
SENSE_VSS = TAIL_TOP - int(SIZES["tail"][1] * 1000) - 1400
# latch tracks under the stages' tail track, free right of stage 3
LOW = [CS_TRACK - TRACK * k for k in range(6)]
# latch tracks right under its NMOS row, clear of the stage pairs; a free track
# between them keeps the tail apart from Q
LATCH_LOW = [N_TOP - 1000, N_TOP - 1000 - 2 * TRACK]

# horizontal plan
LEFT = -3000
SBL_DROP = -1100
VDD_JOIN = -1600
SBLB_DROP = -2100
VSS_JOIN = -2600
MUX_COLUMN0 = 3300
MUX_COLUMN = 2200
DIN_X = 12600
TILE = 5700
STAGE_CENTERS = [4500, 4500 + TILE, 4500 + 2 * TILE]
LATCH_X = STAGE_CENTERS[2] + TILE // 2


def precharge():
    """Sense line precharge and equalizer over the write driver."""
    p1 = Device(*sized("precharge"), -510, MUX_P_BOTTOM)
    eq = Device(*sized("equalizer"), 600, MUX_P_BOTTOM)
    p2 = Device(*sized("precharge"), 2040, MUX_P_BOTTOM)
    pads = [device.pad_bottom()[0] for device in (p1, eq, p2)]
    bar(MUX_P_PADS, pads[0], pads[-1])
    label(TEXT1, "PRE_N", pads[1], MUX_P_PADS)

    # supply strips up to the rail
    for x, device in ((p1.strips[0], p1), (p2.strips[1], p2)):
        m1v(x, device.top - 100, MUX_VDD)

    # sense line strips down to their tracks
    strip_stub(p1.strips[1], p1.middle, SBL_TRACK)
    strip_stub(eq.strips[0], eq.middle, SBL_TRACK)
    strip_stub(eq.strips[1], eq.middle, SBLB_TRACK)
    strip_stub(p2.strips[0], p2.middle, SBLB_TRACK)


def column_mux():
    """Four transmission-gate columns, the write driver and the data inverter."""
    # write driver, strips SBL W VSS WB SBLB, gates WEN DINB DIN WEN
    kind, w, l = sized("write")
    write = Device(kind, w, l, 0, MUX_N_TOP - int(w * 1000), fingers=4)
    for index in (0, 3):
        write.pad_top(index)
    bar(MUX_N_PADS, write.gates[0], write.gates[3])
    label(TEXT1, "WEN", write.gates[0], MUX_N_PADS)
    strip_stub(write.strips[0], write.middle, SBL_TRACK)
    strip_stub(write.strips[4], write.middle, SBLB_TRACK)
    strip_stub(write.strips[2], write.middle, MUX_VSS)
    dinb_pickup = write.strips[0] - 500
    din_pickup = write.strips[4] + 500
    write.pad_bottom(1)
    write.pad_bottom(2)
    bar(WRITE_PADS, dinb_pickup, write.gates[1])
    bar(WRITE_PADS, write.gates[2], din_pickup)
    stub(dinb_pickup, WRITE_PADS, DINB_TRACK)
    stub(din_pickup, WRITE_PADS, DIN_TRACK)

    # columns, PMOS above NMOS so each bitline is one vertical
    for column in range(4):
        x = MUX_COLUMN0 + column * MUX_COLUMN
        kind, w, l = sized("mux_n")
        p_true = Device(*sized("mux_p"), x, MUX_P_BOTTOM)
        p_comp = Device(*sized("mux_p"), x + 1100, MUX_P_BOTTOM)
        n_true = Device(kind, w, l, x, MUX_N_TOP - int(w * 1000))
        n_comp = Device(kind, w, l, x + 1100, MUX_N_TOP - int(w * 1000))
        p_true.pad_bottom()
        p_comp.pad_bottom()
        n_true.pad_top()
        n_comp.pad_top()
        bar(MUX_P_PADS, p_true.gates[0], p_comp.gates[0])
        bar(MUX_N_PADS, n_true.gates[0], n_comp.gates[0])
        label(TEXT1, f"CSELB{column}", p_true.gates[0], MUX_P_PADS)
        label(TEXT1, f"CSEL{column}", n_true.gates[0], MUX_N_PADS)

        # bitlines run from the top edge to the NMOS strips
        pin = MUX_VDD + 600
        for name, strip in ((f"BL{column}", p_true.strips[0]), (f"BLB{column}", p_comp.strips[1])):
            via(strip, p_true.middle)
            via(strip, n_true.middle)
            box(METAL2, strip - 100, n_true.middle, strip + 100, pin)
            label(TEXT2, name, strip, pin - 100)

        # sense line strips, one vertical each with a via on its track
        strip_stub(p_true.strips[1], p_true.middle, n_true.middle)
        via(p_true.strips[1], SBL_TRACK)
        strip_stub(p_comp.strips[0], p_comp.middle, n_comp.middle)
        via(p_comp.strips[0], SBLB_TRACK)

    last = MUX_COLUMN0 + 3 * MUX_COLUMN
    m1h(SBL_TRACK, SBL_DROP, last + 660)
    m1h(SBLB_TRACK, SBLB_DROP, last + 1100 + 150)

    # data inverter, strips DINB then the supply
    p_din = Device(*sized("data_p"), DIN_X, MUX_P_BOTTOM)
    n_din = Device(*sized("data_n"), DIN_X, MUX_N_TOP - 300)
    din = DIN_X + 1300
    p_din.pad_bottom()
    n_din.pad_top()
    bar(MUX_P_PADS, p_din.gates[0], din)
    bar(MUX_N_PADS, n_din.gates[0], din)
    stub(din, MUX_P_PADS, MUX_N_PADS)
    stub(din, MUX_N_PADS, DIN_TRACK)
    label(TEXT2, "DIN", din, (MUX_P_PADS + MUX_N_PADS) // 2)
    m1v(p_din.strips[1], p_din.top - 100, MUX_VDD)
    strip_stub(p_din.strips[0], p_din.middle, n_din.middle)
    strip_stub(n_din.strips[0], n_din.middle, DINB_TRACK, 330, 290)
    strip_stub(n_din.strips[1], n_din.middle, MUX_VSS, 330, 290)
    m1h(DIN_TRACK, din_pickup, din)
    m1h(DINB_TRACK, dinb_pickup, n_din.strips[0])

    # sense lines down to stage 1
    stub(SBL_DROP, SBL_TRACK, NET_TRACKS["SBL"])
    stub(SBLB_DROP, SBLB_TRACK, NET_TRACKS["SBLB"])


# nets on the sense tracks; nets sharing a track must not overlap
NET_TRACKS = {
    "SBL": ABOVE[2], "S1P": ABOVE[2], "S2P": ABOVE[2], "S3P": ABOVE[2],
    "SBLB": BELOW[1], "S1N": BELOW[0], "S2N": BELOW[1], "S3N": BELOW[0],
    "OUT1": ABOVE[0], "OUT2": ABOVE[0], "D1": ABOVE[1], "D2": ABOVE[1], "O2B": ABOVE[2],
    "C1": LATCH_LOW[0], "C2": LATCH_LOW[0], "TAIL": LATCH_LOW[0], "Q": LATCH_LOW[1], "QB": BELOW[1],
    "SAE": SAE_LINE, "VBN": VBN_LINE,
}
spans = {net: [] for net in NET_TRACKS}
load_rows = []


def stage(center, pair_name, inp, inn, outp, outn):
    """One sense stage: loads, ABBA input pair, switch and tail, each with dummies."""
    # input pair, strips OUTN CS OUTP CS OUTN; A fingers take INP, B fingers INN
    kind, w, l = sized(pair_name, halves=2)
    pair = Device(kind, w, l, centred(kind, w, l, center), N_TOP - int(w * 1000), fingers=4)

    # Loads as one mirrored pair, strips OUTN VDD OUTP; halves of 0.2 um would be narrow
    # devices that run slower than the schematic's, so they are not split for ABBA.
    kind, w, l = sized("load")
    _, strips, _, _ = shape(kind, w, l)
    loads = Device(kind, w, l, pair.strips[0] - strips[0], P_BOTTOM, fingers=2)
    for index in range(2):
        loads.pad_bottom(index)
    vss_pickup = center + 2900
    bar(P_PADS, loads.gates[0], vss_pickup)
    stub(vss_pickup, P_PADS, SENSE_VSS)
    m1v(loads.strips[1], loads.top - 50, SENSE_VDD)
    strip_stub(loads.strips[2], loads.middle, NET_TRACKS[outp])
    spans[outp].append(loads.strips[2])

    # OUTN is one vertical from the load through the pair's outer strip to its track
    strip_stub(loads.strips[0], loads.middle, pair.middle)
    for x in (loads.left - 250 - loads.width, loads.right + 250):
        dummy = Device(kind, w, l, x, P_BOTTOM)
        dummy.pad_top()
        box(METAL1, dummy.strips[0] - 80, dummy.top - 50, dummy.strips[1] + 80, SENSE_VDD)
        load_rows.append(dummy)

    # gate bars face their input's track: the A fingers (0, 3) take INP, the B fingers INN;
    # the top bar is picked up at a tail strip, the bottom one at the OUTP strip
    above = NET_TRACKS[inp] > N_TOP
    if above == (NET_TRACKS[inn] > N_TOP):
        raise RuntimeError(f"stage inputs {inp} and {inn} must arrive from opposite sides")
    top, bottom = (((0, 3), inp), ((1, 2), inn)) if above else (((1, 2), inn), ((0, 3), inp))
    top_pickup = pair.strips[1]
    for index in top[0]:
        pair.pad_top(index)
    bar(N_PADS, min(pair.gates[top[0][0]], top_pickup), pair.gates[top[0][1]])
    for index in bottom[0]:
        pair.pad_bottom(index)
    bar(pair.poly_bottom - PAD, pair.gates[bottom[0][0]], pair.gates[bottom[0][1]])
    for index, net in ((0, outn), (2, outp), (4, outn)):
        strip_stub(pair.strips[index], pair.middle, NET_TRACKS[net])
        spans[net].append(pair.strips[index])
    strip_stub(pair.strips[1], pair.middle, CS_TRACK)
    strip_stub(pair.strips[3], pair.middle, CS_TRACK)
    stub(top_pickup, N_PADS, NET_TRACKS[top[1]])
    spans[top[1]].append(top_pickup)
    stub(pair.strips[2], pair.poly_bottom - PAD, NET_TRACKS[bottom[1]])
    spans[bottom[1]].append(pair.strips[2])

    # pair dummies, every terminal on the tail node so they add nothing to the outputs
    tails = [pair.strips[1], pair.strips[3]]
    kind, w, l = sized(pair_name, halves=2)
    for x in (pair.left - 300 - pair.width, pair.right + 300):
        dummy = Device(kind, w, l, x, N_TOP - int(w * 1000))
        _, pad_y = dummy.pad_bottom()
        box(METAL1, dummy.strips[0] - 80, pad_y - 80, dummy.strips[1] + 80, dummy.bottom + 100)
        stub(dummy.gates[0], pad_y, CS_TRACK)
        tails.append(dummy.gates[0])
    m1h(CS_TRACK, min(tails), max(tails))

    # switch above the tail source; TAIL is one vertical
    kind, w, l = sized("switch")
    switch = Device(kind, w, l, center - 660, SWITCH_TOP - int(w * 1000))
    switch.pad_bottom()
    strip_stub(switch.strips[0], switch.middle, CS_TRACK)
    kind, w, l = sized("tail")
    tail = Device(kind, w, l, center - 150, TAIL_TOP - int(w * 1000))
    tail.pad_top()
    strip_stub(switch.strips[1], switch.middle, tail.middle)
    m1v(tail.strips[1], SENSE_VSS, tail.bottom + 50)

    # tail dummies, every terminal on the rail
    for x in (tail.left - 300 - tail.width, tail.right + 300):
        dummy = Device(kind, w, l, x, TAIL_TOP - int(w * 1000))
        dummy.pad_bottom()
        box(METAL1, dummy.strips[0] - 80, SENSE_VSS, dummy.strips[1] + 80, dummy.bottom + 100)

    # well and substrate ties
    ntap(center - 500, SENSE_VDD - 500)
    ptap(center - 2400, SENSE_VSS - 390)
    ptap(center + 2100, SENSE_VSS - 390)
    return switch.gates[0], tail.gates[0]


def sense_chain():
    """Three stages side by side, joined through the sense tracks."""
    spans["SBL"].append(SBL_DROP)
    spans["SBLB"].append(SBLB_DROP)
    sae, vbn = [], []
    for center, (pair_name, inp, inn, outp, outn) in zip(STAGE_CENTERS, STAGES):
        switch_gate, tail_gate = stage(center, pair_name, inp, inn, outp, outn)
        sae.append(switch_gate)
        vbn.append(tail_gate)

    # one implant over the load rows, so the dummies' own pSD leaves no narrow gaps
    box(layout.layer(14, 0), min(d.left for d in load_rows) - 180, P_BOTTOM - 300,
        max(d.right for d in load_rows) + 180, max(d.top for d in load_rows) + 300)

    # enable and bias lines across the three stages
    bar(SAE_LINE, LEFT + 500, sae[-1])
    bar(VBN_LINE, LEFT + 500, vbn[-1])
    spans["SAE"].append(sae[-1])
    spans["VBN"].append(vbn[-1])
    label(TEXT1, "SAE", LEFT + 600, SAE_LINE)
    label(TEXT1, "VBN", LEFT + 600, VBN_LINE)


def output_latch():
    """Output latch, a PMOS row over an NMOS row, drawn from the LATCH list left to right."""
    def net(name):
        return LATCH_INPUTS.get(name, name)

    def pickup(name, x):
        spans[net(name)].append(x)

    # Metal2 verticals of both rows; a device is pushed right until none of its own meets one,
    # and verticals of one net either coincide or keep their vias apart
    verticals = []

    def clear(lines):
        for x, y0, y1, name in lines:
            for other_x, other_y0, other_y1, other in verticals:
                # vias of one net on one track need a little more than the wires
                gap = 520 if name == other else 480
                apart = abs(x - other_x) >= gap or y1 <= other_y0 or other_y1 <= y0
                if not apart and not (name == other and x == other_x):
                    return False
        return True

    def span(x, y0, y1, name):
        return (x, min(y0, y1) - 200, max(y0, y1) + 200, net(name))

    # rows side by side from one start
    p_x = n_x = first = LATCH_X + 1100
    pmos = []
    n_strips = {}
    last_gate = None
    for kind, w, l, gates, strips in LATCH:
        cell, strip_xs, pitch, _ = shape(kind, w, l)
        if kind == "pmos":
            # a gate shared with the device before joins its bar, with no pickup of its own,
            # so the device sits 190 nm closer
            joined = gates[0] == last_gate
            # a diode-connected device takes its gate from its own strip
            diode = gates[0] == strips[0]
            x = p_x - (190 if joined else 0)
            # put the signal strip over the NMOS strip of its net where that lies ahead
            if n_strips.get(strips[0], -1) - strip_xs[0] >= x:
                x = n_strips[strips[0]] - strip_xs[0]
            while True:
                lines = [span(x + strip_xs[0], P_BOTTOM, NET_TRACKS[net(strips[0])], strips[0])]
                if not joined and not diode:
                    lines.append(span(x - 350, P_PADS, NET_TRACKS[net(gates[0])], gates[0]))
                if clear(lines):
                    break
                x += 10
            verticals.extend(lines)
            device = Device(kind, w, l, x, P_BOTTOM)
            device.pad_bottom()
            if joined:
                bar(P_PADS, pmos[-1].gates[0], device.gates[0])
            elif diode:
                bar(P_PADS, device.strips[0], device.gates[0])
                m1v(device.strips[0], P_PADS, device.middle)
            else:
                bar(P_PADS, x - 350, device.gates[0])
                stub(x - 350, P_PADS, NET_TRACKS[net(gates[0])])
                pickup(gates[0], x - 350)
            # a short landing on narrow devices keeps clear of the gate bar
            strip_stub(device.strips[0], device.middle, NET_TRACKS[net(strips[0])], 350, 260)
            pickup(strips[0], device.strips[0])
            if strips[0] == "Q":
                label(TEXT2, "Q", device.strips[0], P_PADS)
            m1v(device.strips[1], device.top - 100, SENSE_VDD)
            pmos.append(device)
            last_gate = gates[0]
            p_x = device.right + 490
            continue

        # NMOS, top on the row line; narrow devices are drawn taller than w
        x = n_x
        active = cell.bbox_per_layer(layout.layer(1, 0)).height()
        middle = N_TOP - active // 2
        while True:
            xs = [x + strip_xs[0] + index * pitch for index in range(len(gates) + 1)]
            lines = [span(xs[0] - 500 if index == 0 else xs[-1] + 500, N_PADS, NET_TRACKS[net(gate)], gate)
                     for index, gate in enumerate(gates)]
            for strip, name in zip(xs, strips):
                if name == "VSS":
                    lines.append(span(strip, middle, SENSE_VSS, name))
                elif net(name) in NET_TRACKS:
                    lines.append(span(strip, middle, NET_TRACKS[net(name)], name))
            if clear(lines):
                break
            x += 10
        verticals.extend(lines)
        stack = Device(kind, w, l, x, N_TOP - active, fingers=len(gates))
        # first gate picked up on the left, the second on the right
        for index, gate in enumerate(gates):
            _, pad_y = stack.pad_top(index)
            side = stack.strips[0] - 500 if index == 0 else stack.strips[-1] + 500
            bar(pad_y, side, stack.gates[index])
            stub(side, pad_y, NET_TRACKS[net(gate)])
            pickup(gate, side)
        landing = (350, 260) if w < 0.3 else (290, 340)
        for strip, name in zip(stack.strips, strips):
            n_strips[name] = strip
            if name == "VSS":
                strip_stub(strip, stack.middle, SENSE_VSS, *landing)
            elif net(name) in NET_TRACKS:
                strip_stub(strip, stack.middle, NET_TRACKS[net(name)], *landing)
                pickup(name, strip)
            else:
                box(METAL1, strip - 145, stack.middle - 170, strip + 145, stack.middle + 170)
        n_x = stack.strips[-1] + 1000 + 350

    # one implant over the PMOS row so the devices' own pSD leaves no gaps; ties at the end
    x = max(p_x, n_x)
    box(layout.layer(14, 0), first - 180, P_BOTTOM - 300, pmos[-1].right + 180, P_BOTTOM + 1500)
    ntap(x, SENSE_VDD - 500)
    ptap(x, SENSE_VSS - 390)
    return x + 1500


def sense_tracks():
    """Draw each net's track across all it joins; nets sharing a track must not overlap."""
    drawn = []
    for name, xs in spans.items():
        y, left, right = NET_TRACKS[name], min(xs), max(xs)
        for other, other_y, other_left, other_right in drawn:
            if other_y == y and left < other_right + 470 and other_left < right + 470:
                raise RuntimeError(f"{name} and {other} overlap on the track at {y} nm")
        drawn.append((name, y, left, right))
        m1h(y, left, right)


def supplies(right):
    """Rails, their ties and the two joins between the mux and sense rows."""
    mux_right = DIN_X + 2800
    for y, x1 in ((MUX_VDD, mux_right), (MUX_VSS, mux_right), (SENSE_VDD, right), (SENSE_VSS, right)):
        box(METAL1, LEFT, y - RAIL // 2, x1, y + RAIL // 2)
    stub(VDD_JOIN, MUX_VDD, SENSE_VDD)
    stub(VSS_JOIN, MUX_VSS, SENSE_VSS)
    label(TEXT1, "VDD", LEFT + 200, MUX_VDD)
    label(TEXT1, "VSS", LEFT + 200, SENSE_VSS)

    # well ties under the VDD rails, substrate ties under the VSS rails
    ntap(-2300, MUX_VDD - 500)
    ntap(DIN_X + 1600, MUX_VDD - 500)
    for x in (3000, 7000, 11000):
        ptap(x, MUX_VSS - 390)

    # one implant over the mux PMOS row, as in the latch
    box(layout.layer(14, 0), -690, MUX_P_BOTTOM - 300, DIN_X + 990, MUX_P_BOTTOM + 1300)

    # one well along each PMOS row
    box(NWELL, LEFT, MUX_P_BOTTOM - 310, mux_right, MUX_VDD + 740)
    box(NWELL, LEFT, P_BOTTOM - 310, right, SENSE_VDD + 740)


precharge()
column_mux()
sense_chain()
right = output_latch()
sense_tracks()
supplies(right)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
