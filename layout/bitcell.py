# 6T bitcell layout
import os

import pya

OUT = "build/gds/bitcell.gds"

# Thin cell, nm. The column pitch runs along the wordline (x), the row pitch along the
# bitlines (y). Neighbours are mirrored about every edge, so shapes centred on an edge
# (bitline, supply and wordline contacts, ties, rails) are drawn whole by both cells.
WIDTH = 3590
HEIGHT = 1360

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bitcell")

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
PSD = layout.layer(14, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}


def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pair(layer, x0, y0, x1, y1):
    """A shape of the left inverter and its image turned 180 degrees about the cell centre."""
    box(layer, x0, y0, x1, y1)
    box(layer, WIDTH - x0, HEIGHT - y0, WIDTH - x1, HEIGHT - y1)


def square(layer, x, y, side):
    return (layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def label(layer, text, x, y):
    top.shapes(TEXT[layer]).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))


# vertical plan of the left half; the right half is its image
GATE_PU = 285           # pull-up gate, clear of the abutted well tie below it
GATE_PD = 535           # pull-down gate, 0.3 um clear of the substrate tie's implant
GATE_PG = 1075          # pass gate
TIE_TOP = 170           # substrate tie, centred on the cell edge
CONT_Q = 790
WIRE_WL = HEIGHT // 2   # Metal3 wordline

# horizontal plan
N_LEFT, N_RIGHT = 270, 770          # pull-down active, 0.5 um
PG_RIGHT = 470                      # pass gate active, 0.2 um
P_LEFT = 1390                       # pull-up channel 0.15 um, contact pad 0.3 um
TIE_JUNCTION = 1840                 # well tie starts 0.3 um from the pull-up gate
TIE_RIGHT = 2160
JOG_X = 950                         # pull-down gate steps down to the pull-up gate
PAD_X = 1170                        # cross-coupling gate contact, left gap
BL_X = 410                          # Metal2 bitline
VSS_X = 1000                        # Metal2 ground
VDD_X = WIDTH // 2                  # Metal2 supply

HALF_CONT = 80
HALF_VIA = 95


def contact(x, y):
    pair(*square(CONT, x, y, 2 * HALF_CONT))


def via1(x, y):
    pair(*square(VIA1, x, y, 2 * HALF_VIA))


def via2(x, y):
    pair(*square(VIA2, x, y, 2 * HALF_VIA))


def devices():
    """Actives, gates, implant and well."""
    # pull-down and pass gate active. The substrate tie on the cell edge abuts the
    # pull-down source, which has no contact of its own: the silicide joins the two, as
    # the kit's abutted tie rules intend, and the tie takes the ground contact. The
    # sliver under the tie stands for the mirrored row's source.
    pair(ACTIV, N_LEFT, -200, N_RIGHT, CONT_Q + 150)
    pair(ACTIV, N_LEFT, CONT_Q + 150, PG_RIGHT, HEIGHT - 150)
    pair(ACTIV, N_LEFT - 50, HEIGHT - 150, PG_RIGHT + 50, HEIGHT + 150)
    pair(PSD, -70, -TIE_TOP, 1100, TIE_TOP)

    # pull-up active; its source strip carries the abutted well tie on the right
    pair(ACTIV, P_LEFT, -150, TIE_RIGHT, 150)
    pair(ACTIV, P_LEFT, 150, P_LEFT + 150, CONT_Q - 150)
    pair(ACTIV, P_LEFT, CONT_Q - 150, P_LEFT + 300, CONT_Q + 150)

    # one implant over both pull-ups, cut back from the two well ties
    implant = pya.Region(pya.Box(1090, -330, WIDTH - 1090, HEIGHT + 330))
    implant -= pya.Region(pya.Box(TIE_JUNCTION, -400, WIDTH - 1000, 180))
    implant -= pya.Region(pya.Box(1000, HEIGHT - 180, WIDTH - TIE_JUNCTION, HEIGHT + 400))
    top.shapes(PSD).insert(implant)
    box(NWELL, 1080, -460, WIDTH - 1080, HEIGHT + 460)

    # pull-down gate, stepped down in the gap to the pull-up gate, on to its contact pad
    pair(POLY, N_LEFT - 180, GATE_PD - 65, JOG_X + 65, GATE_PD + 65)
    pair(POLY, JOG_X - 65, GATE_PU - 65, JOG_X + 65, GATE_PD + 65)
    pair(POLY, JOG_X - 65, GATE_PU - 65, WIDTH - PAD_X + 150, GATE_PU + 65)
    pair(*square(POLY, WIDTH - PAD_X, GATE_PU, 300))

    # pass gate, shared with the mirrored neighbour through the pad on the cell edge
    pair(POLY, -150, GATE_PG - 65, PG_RIGHT + 180, GATE_PG + 65)
    pair(*square(POLY, 0, GATE_PG, 300))


def wiring():
    """Contacts, the cross-coupling in Metal1, and the lines of the array."""
    # ground: source contact to the Metal2 ground line, which meets the Metal3 rails
    contact(N_LEFT + 250, 0)
    pair(METAL1, N_LEFT + 120, -105, VSS_X + 145, 105)
    via1(VSS_X, 0)
    pair(METAL2, VSS_X - 100, -150, VSS_X + 100, HEIGHT + 150)
    via2(VSS_X, 0)
    via2(VSS_X, HEIGHT)
    pair(METAL3, -150, -100, WIDTH + 150, 100)

    # storage node Q: pull-down drain, pull-up drain and the far inverter's gate
    contact(N_RIGHT - 150, CONT_Q)
    contact(P_LEFT + 150, CONT_Q)
    contact(PAD_X, HEIGHT - GATE_PU)
    pair(METAL1, 490, CONT_Q - 80, P_LEFT + 280, CONT_Q + 80)
    pair(METAL1, PAD_X - 80, CONT_Q - 80, PAD_X + 80, HEIGHT - GATE_PU + 130)

    # supply: pull-up source to the Metal2 supply line
    contact(P_LEFT + 150, 0)
    pair(METAL1, P_LEFT + 20, -105, VDD_X + 145, 105)
    via1(VDD_X, 0)
    box(METAL2, VDD_X - 100, -150, VDD_X + 100, HEIGHT + 150)

    # bitline: pass gate source to the Metal2 bitline
    contact(PG_RIGHT - 100, HEIGHT)
    pair(METAL1, PG_RIGHT - 180, HEIGHT - 170, BL_X + 145, HEIGHT + 170)
    via1(BL_X, HEIGHT)
    pair(METAL2, BL_X - 100, -150, BL_X + 100, HEIGHT + 150)

    # wordline: gate pad on the cell edge up to the Metal3 wordline
    contact(0, GATE_PG)
    pair(METAL1, -105, GATE_PG - 285, 105, GATE_PG + 145)
    via1(0, GATE_PG)
    pair(METAL2, -100, WIRE_WL - 200, 100, GATE_PG + 145)
    via2(0, WIRE_WL)
    box(METAL3, -150, WIRE_WL - 100, WIDTH + 150, WIRE_WL + 100)


def ports():
    """Port labels on metal text; Q and QB are pins for the butterfly and stay open in the array."""
    label(METAL2, "BL", BL_X, HEIGHT // 2)
    label(METAL2, "BLB", WIDTH - BL_X, HEIGHT // 2)
    label(METAL3, "WL", WIDTH // 2, WIRE_WL)
    label(METAL2, "VDD", VDD_X, HEIGHT // 2)
    label(METAL2, "VSS", VSS_X, HEIGHT // 2)
    label(METAL1, "Q", N_RIGHT - 150, CONT_Q)
    label(METAL1, "QB", WIDTH - (N_RIGHT - 150), HEIGHT - CONT_Q)


devices()
wiring()
ports()

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: pitch {WIDTH / 1000:.3f} x {HEIGHT / 1000:.3f} um, "
      f"drawn {top.bbox().width() / 1000:.3f} x {top.bbox().height() / 1000:.3f} um")
