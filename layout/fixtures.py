# Slice fixtures layout
import os

import pya

# column pitch of the drawn bitcell, and its bitlines' places; odd columns take the
# precharge mirrored, as the array takes the bitcell
COLUMN = 3590
BL_X = 410
BLB_X = 3180

# row pitch of the drawn bitcell
# The driver has its rails and well tie on its bottom edge, the tie centred on it. Odd rows
# take the driver mirrored, so rows 1 and 2, 3 and 4 and so on share their rails and ties.
ROW = 1360

# side of the SAE driver's square kick compensation capacitor, nm
KICK_CAP = 2200

# the bias keeper's diode stack, rows of gates in one folded strip
STACK_ROWS = 6
STACK_GATES = 10

OUT = "build/gds"

# distances in nm
PAD = 150          # gate pad half height beyond the poly end
TRACK = 420        # channel track pitch
RAIL = 300         # rail height


class Sheet:
    """One cell in its own layout, with the kit's PCells and plain boxes."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.ACTIV = self.layout.layer(1, 0)
        self.POLY = self.layout.layer(5, 0)
        self.CONT = self.layout.layer(6, 0)
        self.METAL1 = self.layout.layer(8, 0)
        self.METAL2 = self.layout.layer(10, 0)
        self.PSD = self.layout.layer(14, 0)
        self.NWELL = self.layout.layer(31, 0)
        self.METAL3 = self.layout.layer(30, 0)
        self.METAL4 = self.layout.layer(50, 0)
        self.TOPMETAL1 = self.layout.layer(126, 0)
        self.TEXT1 = self.layout.layer(8, 25)
        self.TEXT2 = self.layout.layer(10, 25)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name} {params}")
            self.cells[key] = cell
        return self.cells[key]

    def put(self, cell, x, y, quarters=0):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(quarters, False, int(x), int(y))))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(layer).insert(
            pya.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))

    def label(self, layer, text, x, y):
        self.top.shapes(layer).insert(pya.Text(text, pya.Trans(pya.Point(int(x), int(y)))))

    # wire pieces
    def m1h(self, y, x0, x1, height=160):
        self.box(self.METAL1, min(x0, x1) - 145, y - height // 2, max(x0, x1) + 145, y + height // 2)

    def m1v(self, x, y0, y1, width=160):
        self.box(self.METAL1, x - width // 2, y0, x + width // 2, y1)

    def bar(self, y, x0, x1):
        self.box(self.METAL1, min(x0, x1) - 130, y - 80, max(x0, x1) + 130, y + 80)

    def via(self, x, y, top="Metal2"):
        self.put(self.pcell("via_stack", b_layer="Metal1", t_layer=top, vn_columns=1, vn_rows=1), x, y)

    def landing(self, x, y):
        """Pads on Metal2 to Metal4 at a via stack, for their minimum area."""
        for layer in (self.METAL2, self.METAL3, self.METAL4):
            self.box(layer, x - 200, y - 200, x + 200, y + 200)

    def gate_pad(self, x, y):
        self.put(self.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1), x, y)

    def stub(self, x, y0, y1):
        self.via(x, y0)
        self.via(x, y1)
        self.box(self.METAL2, x - 100, min(y0, y1), x + 100, max(y0, y1))

    def strip_stub(self, x, y0, y1, width=290, height=340):
        """Stub from a source or drain strip; the landing is widened for Metal1 area on small devices."""
        self.box(self.METAL1, x - width // 2, y0 - height // 2, x + width // 2, y0 + height // 2)
        self.stub(x, y0, y1)

    def ptap(self, x, y):
        self.put(self.pcell("ptap1", w="0.78u", l="0.78u"), x, y)

    def ntap(self, x, y):
        self.put(self.pcell("ntap1", w="1u", l="1u"), x, y)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        path = f"{OUT}/{self.name}.gds"
        self.layout.write(path)
        box = self.top.bbox()
        print(f"wrote {path}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")


class Device:
    """One kit transistor PCell of ng fingers, upright: fingers along x, strips vertical."""

    def __init__(self, sheet, kind, w, l, x, y, ng=1):
        cell = sheet.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        sheet.put(cell, x, y)
        self.sheet = sheet
        self.w = w / ng
        metal = [item.bbox() for item in cell.shapes(sheet.METAL1).each()]
        poly = [item.bbox() for item in cell.shapes(sheet.POLY).each()]
        active = cell.bbox_per_layer(sheet.ACTIV)
        self.strips = sorted({x + (item.left + item.right) // 2 for item in metal if item.width() == 160})
        self.gates = sorted({x + (item.left + item.right) // 2 for item in poly if item.width() < 1000 * l + 1})
        self.poly_top = y + cell.bbox_per_layer(sheet.POLY).top
        self.poly_bottom = y + cell.bbox_per_layer(sheet.POLY).bottom
        self.top = y + active.top
        self.bottom = y + active.bottom
        self.middle = (self.top + self.bottom) // 2
        self.left = x + active.left
        self.right = x + active.right
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise RuntimeError(f"{kind} w={w} l={l} ng={ng}: {self.strips} strips, {self.gates} gates")

    def pads_top(self):
        y = self.poly_top + PAD
        for x in self.gates:
            self.sheet.gate_pad(x, y)
        return y

    def pads_bottom(self):
        y = self.poly_bottom - PAD
        for x in self.gates:
            self.sheet.gate_pad(x, y)
        return y


class Rows:
    """A PMOS row over an NMOS row, the gates picked up in the band between them.

    The band holds the PMOS pads, the tracks and the NMOS pads. A gate net comes down or
    up a Metal1 pickup left of its device, and an output leaves its middle strip on Metal2
    to a via on a track.
    """

    def __init__(self, sheet, tracks, p_height, n_height):
        self.sheet = sheet
        self.p_bottom = 0
        self.p_pads = self.p_bottom - 330
        self.tracks = [self.p_pads - TRACK * (k + 1) for k in range(tracks)]
        self.n_pads = self.p_pads - TRACK * (tracks + 1)
        self.n_top = self.n_pads - 330
        self.vdd = self.p_bottom + p_height + 450
        self.vss = self.n_top - n_height - 450
        self.p_devices = []

    def poly(self, kind, w, l, ng):
        cell = self.sheet.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        return cell.bbox_per_layer(self.sheet.POLY)

    def pmos(self, w, l, x, ng=1):
        """A PMOS whose gate pads land on the row's pad line; narrow devices sit higher."""
        y = self.p_pads + PAD - self.poly("pmos", w, l, ng).bottom
        device = Device(self.sheet, "pmos", w, l, x, y, ng)
        self.p_devices.append(device)
        return device

    def nmos(self, w, l, x, ng=1):
        """An NMOS whose gate pads land on the row's pad line; narrow devices sit lower."""
        y = self.n_pads - PAD - self.poly("nmos", w, l, ng).top
        return Device(self.sheet, "nmos", w, l, x, y, ng)

    def to_vdd(self, device, strips):
        for index in strips:
            self.sheet.m1v(device.strips[index], device.top - 100, self.vdd)

    def to_vss(self, device, strips):
        for index in strips:
            self.sheet.m1v(device.strips[index], self.vss, device.bottom + 100)

    def pickup(self, x, device, pads_y, track_y):
        """Gate bar of a device out to a pickup at x, and the pickup to a track."""
        self.sheet.bar(pads_y, x, device.gates[-1])
        self.sheet.m1v(x, min(pads_y, track_y) - 80, max(pads_y, track_y) + 80)

    def output(self, x, p, n, track_y):
        """Middle strips joined on Metal2 through the band, with a via on a track if given."""
        for device in (p, n):
            narrow = device.w < 0.3
            width, height = (350, 260) if narrow else (290, 340)
            self.sheet.box(self.sheet.METAL1, x - width // 2, device.middle - height // 2,
                           x + width // 2, device.middle + height // 2)
        self.sheet.stub(x, p.middle, n.middle)
        if track_y is not None:
            self.sheet.via(x, track_y)

    def inverter(self, x, p_size, n_size, output_track, ng=1):
        """An inverter at x with its gate pickup 350 nm left of it; returns its output strip."""
        p = self.pmos(*p_size, x, ng)
        n = self.nmos(*n_size, x, ng)
        p.pads_bottom()
        n.pads_top()
        pickup = x - 350
        self.sheet.bar(self.p_pads, pickup, p.gates[-1])
        self.sheet.bar(self.n_pads, pickup, n.gates[-1])
        self.sheet.m1v(pickup, self.n_pads - 80, self.p_pads + 80)
        supplies = [0, 2] if ng == 2 else [0]
        self.to_vdd(p, supplies)
        self.to_vss(n, supplies)
        self.output(p.strips[1], p, n, None if output_track is None else self.tracks[output_track])
        return pickup, p.strips[1]

    def rails(self, left, right, ntaps, ptaps, vss_right=None):
        """Supply rails, the PMOS row's well and implant, and the ties at the given places."""
        sheet = self.sheet
        sheet.box(sheet.METAL1, left, self.vdd - RAIL // 2, right, self.vdd + RAIL // 2)
        sheet.box(sheet.METAL1, left, self.vss - RAIL // 2, vss_right or right, self.vss + RAIL // 2)
        sheet.label(sheet.TEXT1, "VDD", left + 200, self.vdd)
        sheet.label(sheet.TEXT1, "VSS", left + 200, self.vss)
        for x in ntaps:
            sheet.ntap(x, self.vdd - 500)
        for x in ptaps:
            sheet.ptap(x, self.vss - 390)
        # one implant over each group of PMOS less than 1 um apart, so that well ties fit between groups
        groups = []
        for device in sorted(self.p_devices, key=lambda device: device.left):
            if groups and device.left - max(other.right for other in groups[-1]) < 1000:
                groups[-1].append(device)
            else:
                groups.append([device])
        for group in groups:
            sheet.box(sheet.PSD, min(device.left for device in group) - 180, self.p_bottom - 300,
                      max(device.right for device in group) + 180, max(device.top for device in group) + 300)
        sheet.box(sheet.NWELL, left, self.p_bottom - 310, right, self.vdd + 740)


def precharge():
    """Bitline precharge pair and equalizer, one column wide, on the array's top edge."""
    sheet = Sheet("precharge")

    # precharge pair as one two-finger device, strips BL VDD BLB; the equalizer beside it
    x = 310
    pair = Device(sheet, "pmos", 1.2, 0.13, x, 0, ng=2)
    equalizer = Device(sheet, "pmos", 0.4, 0.13, pair.right + 210, 0)
    pads = min(pair.pads_bottom(), equalizer.pads_bottom())
    sheet.box(sheet.METAL1, 0, pads - 80, COLUMN, pads + 80)
    sheet.label(sheet.TEXT1, "PRE_N", COLUMN // 2, pads)

    # BLB joins the pair's right strip to the equalizer's left strip at mid height
    blb_x = (pair.strips[2] + equalizer.strips[0]) // 2
    sheet.m1h(200, pair.strips[2], equalizer.strips[0], 240)

    # BL joins the pair's left strip to the equalizer's right strip over the devices
    bl_bar = pair.top + 260
    sheet.m1v(pair.strips[0], pair.top - 100, bl_bar)
    sheet.m1v(equalizer.strips[1], equalizer.top - 100, bl_bar)
    sheet.m1h(bl_bar, pair.strips[0], equalizer.strips[1])

    # VDD rail and well tie on top; the middle strip climbs over the BL bar on Metal2
    vdd = bl_bar + 800
    sheet.box(sheet.METAL1, 0, vdd - RAIL // 2, COLUMN, vdd + RAIL // 2)
    sheet.label(sheet.TEXT1, "VDD", COLUMN // 2, vdd)
    sheet.ntap(COLUMN // 2 - 500, vdd - 300)
    sheet.strip_stub(pair.strips[1], pair.middle, vdd)

    # bitlines down on Metal2 to the bottom edge, at the column's bitline places
    # The bitcell's wells, implants and supply lines reach 0.46 um past the array's edge,
    # so every other shape keeps 1.06 um above this edge and the jogs 0.5 um.
    bottom = pads - 1060
    jog = bottom + 500
    for name, x0, y0, x1 in (("BL", pair.strips[0], pair.middle, BL_X), ("BLB", blb_x, 200, BLB_X)):
        sheet.via(x0, y0)
        sheet.box(sheet.METAL2, x0 - 100, jog - 100, x0 + 100, y0)
        sheet.box(sheet.METAL2, min(x0, x1) - 100, jog - 100, max(x0, x1) + 100, jog + 100)
        sheet.box(sheet.METAL2, x1 - 100, bottom, x1 + 100, jog + 100)
        sheet.label(sheet.TEXT2, name, x1, bottom + 100)

    # one well and one implant across the column, so that neighbours merge
    sheet.box(sheet.NWELL, 0, -310, COLUMN, vdd + 940)
    sheet.box(sheet.PSD, 0, -300, COLUMN, pair.top + 300)
    sheet.write()


def wl_driver():
    """Wordline driver in one row: devices turned so that their widths run along the row."""
    sheet = Sheet("wl_driver")

    # rail height and the devices' lower edge
    rail_top = 220
    low = 240

    def turned(kind, w, x):
        """A one-finger device turned a quarter; active from x to x + w along the row."""
        cell = sheet.pcell(kind, w=f"{w:g}u", l="0.13u", ng="1")
        width = int(round(w * 1000))
        sheet.put(cell, x + width, low, 1)
        metal = sorted({(item.bbox().left + item.bbox().right) // 2 for item in cell.shapes(sheet.METAL1).each()
                        if item.bbox().width() == 160})
        poly = cell.bbox_per_layer(sheet.POLY)
        return {"source": low + metal[0], "drain": low + metal[1], "gate": low + (poly.left + poly.right) // 2,
                "left": x, "right": x + width}

    # first stage, input gate shared across the well edge
    n1 = turned("nmos", 1.0, 1420)
    p1 = turned("pmos", 1.5, n1["right"] + 620)

    # last stage, MID gate shared across the well edge
    p2 = turned("pmos", 8.0, p1["right"] + 2100)
    n2 = turned("nmos", 3.0, p2["right"] + 620)
    gate = n1["gate"]
    for a, b in ((n1, p1), (p2, n2)):
        sheet.box(sheet.POLY, a["right"], gate - 65, b["left"], gate + 65)

    # input pad left of the first stage
    in_x = n1["left"] - 330
    sheet.gate_pad(in_x, gate)
    sheet.box(sheet.METAL1, in_x - 130, gate - 180, in_x + 130, gate + 180)
    sheet.label(sheet.TEXT1, "IN", in_x, gate)

    # MID from the first stage's drains to the last stage's pad
    mid_x = p2["left"] - 330
    sheet.gate_pad(mid_x, gate)
    sheet.m1h(n1["drain"], n1["right"] - 200, mid_x - 15)
    sheet.m1v(mid_x, gate, n1["drain"] + 80, 260)

    # WL from the last stage's drains out of the right edge
    right = n2["right"] + 1300
    sheet.m1h(n1["drain"], p2["right"] - 200, n2["left"] + 200)
    sheet.label(sheet.TEXT1, "WL", n2["right"] - 200, n1["drain"])

    # sources down to the rails, VSS on Metal1 under the NMOS and on Metal2 across
    well_left = n1["right"] + 310
    well_right = n2["left"] - 310
    for device in (n1, p1, p2, n2):
        sheet.box(sheet.METAL1, device["left"], 0, device["right"], device["source"] + 80)
    sheet.box(sheet.METAL1, 0, 0, well_left - 90, rail_top)
    sheet.box(sheet.METAL1, well_left + 90, 0, well_right - 90, rail_top)
    sheet.box(sheet.METAL1, well_right + 90, 0, right, rail_top)
    sheet.label(sheet.TEXT1, "VDD", (well_left + well_right) // 2, rail_top // 2)

    # substrate ties at both ends, their implant down to the edge to merge with the mirrored row's
    for x in (30, right - 810):
        sheet.ptap(x, 105)
        sheet.box(sheet.PSD, x - 30, 0, x + 810, 915)
    # well tie between the two PMOS, under the VDD rail
    sheet.put(sheet.pcell("ntap1", w="1u", l="0.52u"), p1["right"] + 450, -260)
    # VSS vias 215 nm up, so that the mirrored row's keep their spacing
    for x in (420, right - 420):
        sheet.via(x, 215)
    sheet.box(sheet.METAL2, 0, 0, right, rail_top)
    sheet.label(sheet.TEXT2, "VSS", right // 2, rail_top // 2)

    # one well over both PMOS, from the tie's well below the edge to the top edge
    sheet.box(sheet.NWELL, well_left, -500, well_right, ROW)
    for device in (p1, p2):
        sheet.box(sheet.PSD, device["left"] - 300, 0, device["right"] + 300, ROW)
    sheet.write()


def sae_driver():
    """Last inverter, NAND of IN and its delayed inverse, pulse delay and kick compensation MIM capacitor."""
    sheet = Sheet("sae_driver")
    rows = Rows(sheet, tracks=2, p_height=2000, n_height=1000)

    def slow_inverter(x):
        """A pulse delay inverter at x, its long NMOS to the right with its drain under the PMOS drain."""
        p = rows.pmos(0.3, 0.13, x)
        n = rows.nmos(0.15, 1.5, p.strips[1] - 150)
        p.pads_bottom()
        n.pads_top()
        pickup = x - 350
        sheet.bar(rows.p_pads, pickup, p.gates[-1])
        sheet.bar(rows.n_pads, pickup, n.gates[-1])
        sheet.m1v(pickup, rows.n_pads - 80, rows.p_pads + 80)
        rows.to_vdd(p, [0])
        rows.to_vss(n, [1])
        rows.output(p.strips[1], p, n, rows.tracks[0])
        return pickup, p.strips[1], n

    def gate_capacitor(n):
        """A gate capacitor 0.21 um right of a long NMOS, its gate pad on the NMOS pad line."""
        capacitor = rows.nmos(1.0, 1.0, n.right + 210)
        capacitor.pads_top()
        rows.to_vss(capacitor, [0, 1])
        return capacitor

    # last inverter on the left, two fingers each, its gate picked up on its right
    inverter_x = 400
    last_p = rows.pmos(4.0, 0.13, inverter_x, ng=2)
    last_n = rows.nmos(2.0, 0.13, inverter_x, ng=2)
    last_p.pads_bottom()
    last_n.pads_top()
    mid_x = max(last_p.right, last_n.right) + 350
    sheet.bar(rows.p_pads, last_p.gates[0], mid_x)
    sheet.bar(rows.n_pads, last_n.gates[0], mid_x)
    sheet.m1v(mid_x, rows.n_pads - 80, rows.p_pads + 80)
    rows.to_vdd(last_p, [0, 2])
    rows.to_vss(last_n, [0, 2])
    rows.output(last_p.strips[1], last_p, last_n, None)
    sae_x = last_p.strips[1]
    sheet.label(sheet.TEXT2, "SAE", sae_x, rows.tracks[0])

    # first gate: PMOS strips MID VDD MID, NMOS strips VSS NS MID, so that IN takes the finger next to MID
    # LATE_B's pickup keeps its Metal3 0.21 um clear of the landings of MID's via stack.
    late_pickup = mid_x + 560
    nand_x = late_pickup + 350
    nand_p = rows.pmos(2.0, 0.13, nand_x, ng=2)
    nand_n = rows.nmos(2.0, 0.13, nand_x, ng=2)
    nand_p.pads_bottom()
    nand_n.pads_top()
    in_pickup = nand_p.right + 350
    for pads in (rows.p_pads, rows.n_pads):
        sheet.bar(pads, late_pickup, nand_p.gates[0])
        sheet.bar(pads, nand_p.gates[1], in_pickup)
    sheet.m1v(late_pickup, rows.n_pads - 80, rows.p_pads + 80)
    rows.to_vdd(nand_p, [1])
    rows.to_vss(nand_n, [0])

    # MID: the PMOS outer strips joined on Metal2 over the PMOS, then down to the last inverter's pickup
    rows.output(nand_p.strips[2], nand_p, nand_n, None)
    outer_x, mid_y = nand_p.strips[0], nand_p.middle
    sheet.box(sheet.METAL1, outer_x - 145, mid_y - 170, outer_x + 145, mid_y + 170)
    sheet.via(outer_x, mid_y)
    sheet.box(sheet.METAL2, mid_x - 100, mid_y - 100, nand_p.strips[2] + 100, mid_y + 100)
    sheet.box(sheet.METAL2, mid_x - 100, rows.tracks[0], mid_x + 100, mid_y)

    # pulse delay right of the gate, the first inverter sharing the gate's IN pickup
    # Each gate capacitor sits between its inverter's long NMOS and the next NMOS, 0.21 um from both.
    first_x = in_pickup + 350
    _, output, n = slow_inverter(first_x)
    sheet.label(sheet.TEXT1, "IN", in_pickup, rows.tracks[1])
    stages = [first_x]
    for _ in range(2):
        capacitor = gate_capacitor(n)
        x = capacitor.right + 210 - (n.left - stages[-1])
        pickup, next_output, n = slow_inverter(x)
        sheet.bar(rows.n_pads, capacitor.gates[0], pickup)
        sheet.m1h(rows.tracks[0], output, pickup)
        output = next_output
        stages.append(x)

    # two fast inverters into LATE_B
    capacitor = gate_capacitor(n)
    pickup, d4_x = rows.inverter(capacitor.right + 210, (0.3, 0.13), (0.15, 0.13), 0)
    sheet.bar(rows.n_pads, capacitor.gates[0], pickup)
    sheet.m1h(rows.tracks[0], output, pickup)
    pickup, late_x = rows.inverter(d4_x + 1100, (0.6, 0.13), (0.3, 0.13), None)
    sheet.m1h(rows.tracks[0], d4_x, pickup)

    # LATE_B back over the delay on Metal3, from the last output to the gate's pickup
    sheet.via(late_x, rows.tracks[1], "Metal3")
    sheet.box(sheet.METAL1, late_x - 145, rows.tracks[1] - 150, late_x + 145, rows.tracks[1] + 170)
    sheet.via(late_pickup, rows.tracks[1], "Metal3")
    sheet.box(sheet.METAL2, late_pickup - 100, rows.tracks[1] - 660, late_pickup + 100, rows.tracks[1] + 100)
    sheet.box(sheet.METAL3, late_pickup - 145, rows.tracks[1] - 100, late_x + 145, rows.tracks[1] + 100)

    # well and substrate ties under the first and the third delay inverter's long NMOS
    ties = [stages[0] + 1700, stages[2] + 1700]
    right = max(device.right for device in rows.p_devices) + 400
    rows.rails(0, right, ties, ties)

    # capacitor over the gate and the first delay inverter, its top plate reaching MID's via stack on the track
    cap_x = mid_x + 2160
    cap_y = rows.tracks[0] - KICK_CAP // 2
    sheet.via(mid_x, rows.tracks[0], "TopMetal1")
    sheet.put(sheet.pcell("cmim", w=f"{KICK_CAP / 1000:g}u", l=f"{KICK_CAP / 1000:g}u"), cap_x, cap_y)
    half = max(820, KICK_CAP // 2 + 60)
    sheet.box(sheet.TOPMETAL1, mid_x, rows.tracks[0] - half, cap_x + KICK_CAP + 60, rows.tracks[0] + half)
    sheet.landing(mid_x, rows.tracks[0])

    # VBN from the bottom plate above the MIM, between the gate's MID strip and the first delay PMOS
    vbn_x = nand_p.right + 420
    vbn_y = cap_y + KICK_CAP + 400
    sheet.via(vbn_x, vbn_y, "Metal5")
    sheet.landing(vbn_x, vbn_y)
    sheet.box(sheet.METAL1, vbn_x - 145, vbn_y - 170, vbn_x + 145, vbn_y + 170)
    sheet.label(sheet.TEXT1, "VBN", vbn_x, vbn_y)
    sheet.write()


def stack(sheet, middle, top, rows, gates, width=300, length=200):
    """NMOS in series in plain layers: one active strip folded into rows, contacts at its two ends only.

    The strip, centred on middle, runs right along the top row and turns at alternate ends,
    0.21 um between rows. The gates are poly lines through every row, joined by a bar above
    the top row. Returns the places of the two end contacts, the top row's first, and the
    strip's right edge.
    """
    space = 180                     # poly space between gates on the strip
    end = 530                       # strip beyond the outer gates: 0.23 um to a turn, the turn 0.3 um
    pitch = width + 210
    x = middle - (2 * end + gates * (length + space) - space) // 2
    right = x + 2 * end + gates * (length + space) - space
    bottom = top - rows * pitch + 210

    # rows and the turns between them
    for row in range(rows):
        sheet.box(sheet.ACTIV, x, top - row * pitch - width, right, top - row * pitch)
        if row < rows - 1:
            turn_x = right - 300 if row % 2 == 0 else x
            sheet.box(sheet.ACTIV, turn_x, top - (row + 1) * pitch - width, turn_x + 300, top - row * pitch)

    # gate lines and the bar that joins them
    for gate in range(gates):
        gate_x = x + end + gate * (length + space)
        sheet.box(sheet.POLY, gate_x, bottom - 180, gate_x + length, top + 180)
    sheet.box(sheet.POLY, x + end, top + 180, right - end, top + 380)

    # end contacts, 0.11 um from the outer gates
    last = rows - 1
    last_x = x + end - 190 if last % 2 == 1 else right - end + 190
    ends = [(x + end - 190, top - width // 2), (last_x, top - last * pitch - width // 2)]
    for contact_x, contact_y in ends:
        sheet.box(sheet.CONT, contact_x - 80, contact_y - 80, contact_x + 80, contact_y + 80)
        sheet.box(sheet.METAL1, contact_x - 80, contact_y - 130, contact_x + 80, contact_y + 130)
    return ends, right


def bias():
    """Enable inverters, replica into the switched diode, the standby keeper and the hold capacitor."""
    sheet = Sheet("bias")

    # The keeper's diode stack hangs under the main diode: diode 0.4 um, poly end, gate bar and
    # poly end above the stack, and 0.4 um under it to the VSS rail's centre.
    stack_height = STACK_ROWS * 300 + (STACK_ROWS - 1) * 210
    stack_top = -(400 + 180 + 200 + 180)
    rows = Rows(sheet, tracks=2, p_height=1200, n_height=-stack_top + stack_height + 400 - 450)

    # enable inverters; CLKENB on the upper track, SWITCH on the lower
    clken_x, clkenb_x = rows.inverter(500, (0.3, 0.13), (0.15, 0.13), 0)
    sheet.label(sheet.TEXT1, "CLKEN", clken_x, rows.tracks[1])
    pickup, switch_x = rows.inverter(clkenb_x + 1100, (1.2, 0.13), (0.6, 0.13), 1)
    sheet.m1h(rows.tracks[0], clkenb_x, pickup)

    # replica's gate, one stage after the switch's gate
    _, pgate_x = rows.inverter(switch_x + 1100, (0.3, 0.13), (0.15, 0.13), 0)

    # replica over the diode, VBN one Metal2 vertical from the replica's drain to the diode's
    replica_x = pgate_x + 1100
    replica = rows.pmos(0.4, 0.6, replica_x)
    replica.pads_bottom()
    rows.pickup(replica_x - 350, replica, rows.p_pads, rows.tracks[0])
    sheet.m1h(rows.tracks[0], pgate_x, replica_x - 350)
    rows.to_vdd(replica, [0])
    diode = rows.nmos(0.4, 0.2, replica.strips[1] - 150)
    diode_pads = diode.pads_top()
    sheet.bar(diode_pads, diode.gates[0], diode.strips[0])
    sheet.m1v(diode.strips[0], diode.middle, diode_pads)
    vbn_x = replica.strips[1]
    sheet.strip_stub(vbn_x, replica.middle, diode.middle)
    sheet.label(sheet.TEXT2, "VBN", vbn_x, rows.tracks[0])

    # keeper's diode stack centred under the main diode, its gate bar on the diode's gate
    ends, stack_right = stack(sheet, diode.gates[0], diode.poly_bottom - 380, STACK_ROWS, STACK_GATES, 300, 200)
    (start_x, start_y), (end_x, end_y) = ends
    link_y = diode.poly_bottom - 100
    sheet.m1v(start_x, start_y, link_y + 80)
    sheet.m1h(link_y, start_x, diode.strips[0])
    sheet.m1v(diode.strips[0], link_y - 80, diode.bottom + 100)
    sheet.m1v(end_x, rows.vss, end_y)

    # source switch right of the stack, DS joined at the diode's mid height
    switch = rows.nmos(2.0, 0.13, stack_right + 300)
    switch.pads_top()
    sheet.m1h(diode.middle, diode.strips[1], switch.strips[0])
    switch_pickup = switch.right + 400
    rows.pickup(switch_pickup, switch, rows.n_pads, rows.tracks[1])
    sheet.m1h(rows.tracks[1], switch_x, switch_pickup)
    rows.to_vss(switch, [1])
    # hold capacitor right of the rows, its gate on VBN over Metal2
    right = switch_pickup + 900
    hold = Device(sheet, "nmos", 5.0, 5.0, right + 410, rows.vss + 400)
    hold_pad = hold.pads_top()
    sheet.box(sheet.METAL1, hold.gates[0] - 300, hold_pad - 80, hold.gates[0] + 300, hold_pad + 80)
    sheet.via(hold.gates[0], hold_pad)
    sheet.box(sheet.METAL2, vbn_x - 100, diode.middle, vbn_x + 100, hold_pad + 100)
    sheet.box(sheet.METAL2, vbn_x - 100, hold_pad - 100, hold.gates[0] + 100, hold_pad + 100)
    rows.to_vss(hold, [0, 1])
    tie = hold.right + 300
    ntap_x = replica.right + 500
    rows.rails(0, right, [ntap_x], [switch.right + 270, tie], tie + 980)

    # keeper's PMOS over the rails, four long devices stacked so that their gates merge into one plate
    # They clear the well tie under them and reach the cell's right edge.
    keeper_right = sheet.pcell("pmos", w="0.4u", l="13u", ng="1").bbox().right
    keeper_y = rows.vdd + 500 + 330
    keeper = [Device(sheet, "pmos", 0.4, 13.0, tie + 980 - keeper_right, keeper_y + k * 610) for k in range(4)]
    first, last = keeper[0], keeper[-1]
    sheet.m1v(first.strips[0], rows.vdd, first.bottom + 100)
    for lower, upper, strip in zip(keeper, keeper[1:], (1, 0, 1)):
        sheet.m1v(lower.strips[strip], lower.bottom, upper.top)

    # keeper's gates to VSS down the hold capacitor's right strip
    gate_y = first.poly_bottom - 150
    sheet.gate_pad(hold.strips[1], gate_y)
    sheet.m1v(hold.strips[1], hold.top - 100, gate_y + 80)

    # keeper's VBN end down on Metal2, over to the replica's drain above the PMOS row
    jog_y = rows.vdd - 500
    sheet.box(sheet.METAL1, last.strips[0] - 145, last.middle - 170, last.strips[0] + 145, last.middle + 170)
    sheet.via(last.strips[0], last.middle)
    sheet.box(sheet.METAL2, last.strips[0] - 100, jog_y - 100, last.strips[0] + 100, last.middle)
    sheet.box(sheet.METAL2, last.strips[0] - 100, jog_y - 100, vbn_x + 100, jog_y + 100)
    sheet.box(sheet.METAL2, vbn_x - 100, replica.middle, vbn_x + 100, jog_y + 100)
    sheet.write()


precharge()
wl_driver()
sae_driver()
bias()
