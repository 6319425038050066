"""A pole section's layout, drawn from its description (layout/pole1.py gives pole1's)"""
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import matplotlib

# set the drawn values of the gm unit, in nm; they follow ip/gm.spice
LOAD_W, LOAD_L = 16000, 1000    # loads XM7 and XM8
# Each strip of res_high_po adds about 963 Ohm of heads to its body (tt, 27 C), so the
# three strips of a load resistor are shorter than a third of one l=11: three of 3.02 um
# read 11.90 kOhm as that one strip does, three of 3.67 um 13.84 kOhm.
LOAD_STRIP = 3020               # XRL7 and XRL8, and each CMFB output's XRD: three strips, w = 0.35

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# name the GDS layers (sky130A.map)
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP = (65, 20), (65, 44)
POLY, LICON, POLYRES = (66, 20), (66, 44), (66, 13)
LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC, RPM = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# set the sizes, all in nm
SD = 290          # source/drain stripe: 60 to the gate, licon, 60 to the edge
PITCH = 8000      # gm unit
TRACK = 300       # met2 bus width
SEGMENTS = 3      # strips a load resistor; an odd count puts its ends on opposite sides
STRIP = 1330      # strip pitch of the load resistors, six to a unit


class Frame:
    """A cell seen through a move, a flip or a transpose (all in nm)"""

    def __init__(self, cell, matrix=(1, 0, 0, 1), x=0, y=0):
        self.cell, self.m, self.x, self.y = cell, matrix, x, y

    def point(self, u, v):
        a, b, c, d = self.m
        return self.x + a * u + b * v, self.y + c * u + d * v

    def at(self, u, v, matrix=(1, 0, 0, 1)):
        a, b, c, d = self.m
        p, q, r, s = matrix
        x, y = self.point(u, v)
        return Frame(self.cell, (a * p + b * r, a * q + b * s, c * p + d * r, c * q + d * s), x, y)

    def box(self, layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.point(u0, v0), self.point(u1, v1)
        self.cell.add(gdstk.rectangle((min(x0, x1) / 1000, min(y0, y1) / 1000),
                                      (max(x0, x1) / 1000, max(y0, y1) / 1000), layer=layer[0], datatype=layer[1]))

    def label(self, text, layer, u, v):
        x, y = self.point(u, v)
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


FLIP = (1, 0, 0, -1)      # mirror in y
MIRROR = (-1, 0, 0, 1)    # mirror in x
SWAP = (0, 1, 1, 0)       # transpose


def cuts(f, layer, u0, v0, u1, v1, size, space):
    """Fill a box with a centred array of square cuts; returns the array's extent"""
    pitch = size + space
    nu, nv = max(1, (u1 - u0 - size) // pitch + 1), max(1, (v1 - v0 - size) // pitch + 1)
    su = u0 + (u1 - u0 - size - (nu - 1) * pitch) // 10 * 5
    sv = v0 + (v1 - v0 - size - (nv - 1) * pitch) // 10 * 5
    for i in range(nu):
        for j in range(nv):
            f.box(layer, su + i * pitch, sv + j * pitch, su + i * pitch + size, sv + j * pitch + size)
    return su, sv, su + (nu - 1) * pitch + size, sv + (nv - 1) * pitch + size


def stripe(f, u0, v0, u1, v1):
    """licon, li, mcon and met1 up a contact region; returns the met1 extent"""
    a, b, c, d = cuts(f, LICON, u0, v0, u1, v1, 170, 170)
    f.box(LI, a, b - 80, c, d + 80)
    a, b, c, d = cuts(f, MCON, a, b - 80, c, d + 80, 170, 190)
    mid = (a + c) // 2
    f.box(M1, mid - 145, b - 60, mid + 145, d + 60)
    return mid - 145, b - 60, mid + 145, d + 60


def via1(f, u, v):
    f.box(VIA1, u - 75, v - 75, u + 75, v + 75)


def via2(f, u, v):
    f.box(VIA2, u - 100, v - 100, u + 100, v + 100)
    f.box(M2, u - 185, v - 140, u + 185, v + 140)
    f.box(M3, u - 200, v - 200, u + 200, v + 200)


def poly_contact(f, u, v):
    """Gate contact with its pad on met1"""
    f.box(POLY, u - 165, v - 165, u + 165, v + 165)
    f.box(LICON, u - 85, v - 85, u + 85, v + 85)
    f.box(NPC, u - 185, v - 185, u + 185, v + 185)
    f.box(LI, u - 165, v - 85, u + 165, v + 85)
    f.box(MCON, u - 85, v - 85, u + 85, v + 85)
    f.box(M1, u - 145, v - 175, u + 145, v + 175)


def mos(f, u, v, w, gates, n=True, lvt=False, implant=True):
    """Diffusion strip from u with one gate of each length, w high; returns S/D centres and gate spans"""
    centres, spans, p = [], [], u
    for length in gates + [None]:
        centres.append(p + SD // 2)
        stripe(f, p + 60, v + 100, p + 230, v + w - 100)
        if length is None:
            break
        spans.append((p + SD, p + SD + length))
        f.box(POLY, p + SD, v - 130, p + SD + length, v + w + 130)
        p += SD + length
    f.box(DIFF, u, v, p + SD, v + w)
    if implant:
        f.box(NSDM if n else PSDM, u - 125, v - 125, p + SD + 125, v + w + 125)
    if lvt:
        f.box(LVTN, spans[0][0] - 180, v - 180, spans[-1][1] + 180, v + w + 180)
    return centres, spans


def tap_rail(f, u0, u1, v, n):
    """Substrate or well tap along u at v, with its met1 rail"""
    f.box(TAP, u0, v - 205, u1, v + 205)
    f.box(NSDM if n else PSDM, u0 - 125, v - 330, u1 + 125, v + 330)
    a, _, c, _ = cuts(f, LICON, u0 + 60, v - 85, u1 - 60, v + 85, 170, 170)
    f.box(LI, a - 80, v - 85, c + 80, v + 85)
    cuts(f, MCON, a, v - 85, c, v + 85, 170, 190)
    f.box(M1, u0, v - 300, u1, v + 300)


def mim(f, u, v, side):
    """MIM capacitor (cap_mim_m3_1) at u, v: met3 bottom plate, capm, top plate as met4 stripes.
    The top plate is striped because Magic counts met4 over capm as wiring to the bottom plate."""
    f.box(CAPM, u, v, u + side, v + side)
    f.box(M3, u - 200, v - 200, u + side + 200, v + side + 200)
    count = side // 20000 + 1
    for k in range(count):
        x = u + side // 2 - 300 if count == 1 else u + 400 + (side - 1400) * k // (count - 1) // 5 * 5
        f.box(M4, x, v + 200, x + 600, v + side - 200)
        cuts(f, VIA3, x + 200, v + 340, x + 400, v + side - 340, 200, 1800)


def resistor(f, u, v, segments, length, pitch=830):
    """res_high_po (w=0.35) as straight segments side by side, joined head to head in li into one
    series string; returns its two ends (met1 pads), both at the bottom for an even count"""
    for k in range(segments):
        x = u + k * pitch
        f.box(POLY, x, v - 2080, x + 350, v + length + 2080)
        f.box(POLYRES, x, v, x + 350, v + length)
        f.box(NPC, x - 95, v - 2175, x + 445, v + length + 2175)
        for y in (v - 2000, v + length):
            f.box(LICON, x + 80, y, x + 270, y + 2000)
        f.box(LI, x, v - 2080, x + 350, v + 80)
        f.box(LI, x, v + length - 80, x + 350, v + length + 2080)
        if k % 2 == 0 and k + 1 < segments:
            f.box(LI, x, v + length + 1500, x + pitch + 350, v + length + 2080)
        elif k % 2 and k + 1 < segments:
            f.box(LI, x, v - 2080, x + pitch + 350, v - 1500)
    end = u + (segments - 1) * pitch + 350
    f.box(RPM, u - 460, v - 2280, end + 460, v + length + 2280)
    f.box(PSDM, u - 110, v - 2190, end + 110, v + length + 2190)
    ends = [(u + 175, v - 1630), (end - 175, v - 1630 if segments % 2 == 0 else v + length + 1630)]
    for x, y in ends:
        f.box(MCON, x - 85, y - 85, x + 85, y + 85)
        f.box(M1, x - 145, y - 330, x + 145, y + 330)
    return ends


def stack(f, u, v):
    """Vias from met1 up to met3 at one point"""
    f.box(M1, u - 145, v - 160, u + 145, v + 160)
    via1(f, u, v)
    f.box(M2, u - 160, v - 160, u + 160, v + 160)
    via2(f, u, v)


def line(f, layer, u0, u1, v, width=TRACK):
    f.box(layer, min(u0, u1) - 200, v - width // 2, max(u0, u1) + 200, v + width // 2)


def mim_out(f, u, v, side, top_v, bottom_v):
    """MIM with a bottom-plate tab and a top-plate exit on its left (u < 0 of the frame).
    Returns the two pins on met2, (top plate, bottom plate), as (u, v)."""
    mim(f, u, v, side)
    f.box(M3, u - 2200, v - 200, u, v + side + 200)
    via2(f, u - 1200, bottom_v)
    f.box(M4, u - 3900, top_v - 300, u + side - 400, top_v + 300)
    f.box(VIA3, u - 3800, top_v - 100, u - 3600, top_v + 100)
    f.box(M3, u - 4000, top_v - 300, u - 3400, top_v + 300)
    via2(f, u - 3700, top_v)
    return (u - 3700, top_v), (u - 1200, bottom_v)


# --- gm unit -------------------------------------------------------------------

# place the unit's parts (y of a row drawn upright, vss rail at 0, vdd rail at ROW)
Y_TAIL, Y_PAIR, Y_CASC, Y_CASP = 1000, 3400, 10100, 21600
Y_LOAD = Y_CASP + 9000
Y_DEGEN = Y_LOAD + LOAD_W + 2880
ROW = Y_DEGEN + LOAD_STRIP + 3000
SN = 1210 + LOAD_L        # source stripe of the load, left half
assert 8000 <= LOAD_W and 500 <= LOAD_L <= 2190, "the load band holds w >= 8 um, l <= 2.19 um"
DNW = (8720, 21500)
HOLE = (9750, 20440)
ISLANDS = ((435, 2515), (5485, 7565))
# assign bus tracks by role; the two cells of a row are "a" and "b".
# The two sides of a node never run on neighbouring tracks, since that coupling adds
# straight to the node capacitance.
TRACKS = {"vbt": 725, "s_a": 1500, "s_b": 2500,
          "inp_a": 4290, "inp_b": 5090, "inn_a": 5890, "inn_b": 6690,
          "outp_a": 10600, "cmfb_a": 11600, "outn_a": 12600, "xn_a": 13600, "xp_a": 14600,
          "outp_b": 15600, "cmfb_b": 16600, "outn_b": 17600, "xn_b": 18600, "xp_b": 19600,
          "vbc": Y_CASP - 320, "ln_a": 23100, "lp_a": 24700, "ln_b": 26300, "lp_b": 27900}
TRACKS.update({role: Y_LOAD + LOAD_W * (2 * k + 1) // 80 * 10 for k, role in enumerate(("sn_a", "sp_a", "sn_b", "sp_b"))})


def gate_row(f, centres, v, reach):
    """Gate contacts side by side at v, joined in li; each gate's poly runs from reach to the contact"""
    for u, (g0, g1) in centres:
        f.box(POLY, g0, reach, g1, v - 165 if reach > v else v + 165)
        f.box(LICON, u - 85, v - 85, u + 85, v + 85)
        f.box(NPC, u - 185, v - 185, u + 185, v + 185)
    f.box(LI, centres[0][0] - 165, v - 85, centres[-1][0] + 165, v + 85)


def gm_unit(f, cell):
    """One unit of the gm cell; its halves mirror each other about the unit's centre.
    cell is "a" or "b" (whose buses it taps), or None for a dummy tied to the rails."""
    # draw the tails (XM5 | XM6, drains on the centre stripe) and their vbt contact
    (vss_l, s, vss_r), tails = mos(f, 1565, Y_TAIL, 2000, [2000, 2000], implant=False)
    gate_row(f, [(2855, tails[0]), (5145, tails[1])], Y_TAIL - 275, Y_TAIL + 1000)
    f.box(MCON, 3915, Y_TAIL - 360, 4085, Y_TAIL - 190)
    f.box(M1, 3830, Y_TAIL - 420, 4170, Y_TAIL - 130)
    for u in (vss_l, vss_r):
        f.box(M1, u - 145, -300, u + 145, Y_TAIL + 200)
    f.box(M1, s - 145, Y_TAIL + 200, s + 145, Y_PAIR + 290)
    f.box(M1, 1560, Y_PAIR, PITCH - 1560, Y_PAIR + 290)
    f.box(NSDM, 1435, Y_TAIL - 125, PITCH - 1435, Y_PAIR + 4705)

    # draw the load cascodes (XM10 | XM9) and the loads (XM8 | XM7), ln and lp on the outer stripes
    for half in (f, f.at(PITCH, 0, MIRROR)):
        mos(half, 775, Y_CASP, 8000, [500], n=False, implant=False)
        mos(half, 775, Y_LOAD, LOAD_W, [LOAD_L], n=False, implant=False)
        half.box(M1, 775, Y_CASP + 7000, 1065, Y_LOAD + 1000)
    f.box(PSDM, 650, Y_CASP - 125, PITCH - 650, Y_CASP + 8125)
    for u0, u1 in ((650, 1480 + LOAD_L), (PITCH - 1480 - LOAD_L, PITCH - 650)):
        f.box(PSDM, u0, Y_LOAD - 125, u1, Y_LOAD + LOAD_W + 125)

    # contact the cascode gates below their band and the load gates below theirs
    gate_row(f, [(1315, (1065, 1565)), (PITCH - 1315, (PITCH - 1565, PITCH - 1065))], Y_CASP - 320, Y_CASP)
    for u in (2500, PITCH - 2500):
        f.box(MCON, u - 85, Y_CASP - 405, u + 85, Y_CASP - 235)
        f.box(M1, u - 145, Y_CASP - 495, u + 145, Y_CASP - 145)
    gate_row(f, [(1065 + LOAD_L // 2, (1065, 1065 + LOAD_L)),
                 (PITCH - 1065 - LOAD_L // 2, (PITCH - 1065 - LOAD_L, PITCH - 1065))], Y_LOAD - 320, Y_LOAD)
    f.box(MCON, 3915, Y_LOAD - 405, 4085, Y_LOAD - 235)
    f.box(M1, 3855, Y_LOAD - 465, 4145, Y_LOAD - 175)

    # tap the n-well between the loads, and tie the tap to the vdd rail
    # The rail alone lies over 15 um from the cascodes (LU.3).
    f.box(TAP, 3795, Y_LOAD + 200, 4205, Y_LOAD + LOAD_W)
    f.box(NSDM, 3670, Y_LOAD + 75, 4330, Y_LOAD + LOAD_W + 125)
    stripe(f, 3915, Y_LOAD + 300, 4085, Y_LOAD + LOAD_W - 100)
    f.box(M1, 3855, Y_LOAD + 1000, 4145, ROW)

    # draw the load resistors (XRL8 | XRL7) over the n-well, strips out from the axis of the unit
    # A dummy's strips stand alone, each shorted by the dummy's plate.
    for half in (f, f.at(PITCH, 0, MIRROR)):
        if cell is None:
            for k in range(SEGMENTS):
                resistor(half.at(4000 - STRIP // 2 - k * STRIP - 175, Y_DEGEN), 0, 0, 1, LOAD_STRIP)
        else:
            resistor(half.at(4000 - STRIP // 2 + 175, Y_DEGEN, MIRROR), 0, 0, SEGMENTS, LOAD_STRIP, STRIP)

    for half in (f, f.at(PITCH, 0, MIRROR)):
        # draw the input-driven cascode (XM11) in its p-well island, body on source
        mos(half, 775, Y_CASC, 10000, [350], lvt=True)
        half.box(POLY, 1065, Y_PAIR + 4290, 1415, Y_CASC)
        half.box(TAP, 1975, Y_CASC, 2385, Y_CASC + 10000)
        half.box(PSDM, 1830, Y_CASC - 125, 2510, Y_CASC + 10125)
        stripe(half, 2095, Y_CASC + 100, 2265, Y_CASC + 9900)
        half.box(M1, 1415, Y_PAIR + 4290, 2325, Y_CASC + 9700)
        # draw the input device (XM1) across the unit, its gate joined to XM11's
        mos(half.at(1560, Y_PAIR, SWAP), 0, 0, 1000, [4000], lvt=True, implant=False)
        half.box(POLY, 1065, Y_PAIR + 290, 3000, Y_PAIR + 4290)
        half.box(M1, 1560, Y_PAIR + 4290, 2560, Y_PAIR + 4580)

    # tie a dummy to the rails
    if cell is None:
        poly_contact(f, 2835, TRACKS["inp_a"])
        poly_contact(f, PITCH - 2835, TRACKS["inp_a"])
        f.box(M1, 775, -300, PITCH - 775, Y_CASC + 9700)
        f.box(M1, 775, Y_CASP - 495, PITCH - 775, ROW)
        f.box(M1, 500, Y_DEGEN - 2000, PITCH - 500, ROW)
        return

    # join each resistor to its load's source and to the vdd rail
    for half in (f, f.at(PITCH, 0, MIRROR)):
        bottom, top = 4000 - STRIP // 2, 4000 - STRIP // 2 - (SEGMENTS - 1) * STRIP
        half.box(M1, SN - 145, Y_LOAD + LOAD_W - 1000, SN + 145, Y_DEGEN - 1485)
        half.box(M1, min(SN, bottom) - 145, Y_DEGEN - 1775, max(SN, bottom) + 145, Y_DEGEN - 1485)
        half.box(M1, top - 145, Y_DEGEN + LOAD_STRIP + 1300, top + 145, ROW)

    # tap the row's buses
    roles = ("s", "inp", "inn", "outp", "outn", "xn", "xp", "cmfb", "ln", "lp", "sn", "sp")
    t = {role: TRACKS[role + "_" + cell] for role in roles}
    t.update(vbt=TRACKS["vbt"], vbc=TRACKS["vbc"])
    for u, v in ((4000, t["vbt"]), (s, t["s"]), (920, t["outn"]), (PITCH - 920, t["outp"]),
                 (1870, t["xn"]), (PITCH - 1870, t["xp"]), (920, t["ln"]), (PITCH - 920, t["lp"]),
                 (SN, t["sn"]), (PITCH - SN, t["sp"]), (2500, t["vbc"]), (PITCH - 2500, t["vbc"]),
                 (4000, t["cmfb"])):
        via1(f, u, v)
    for u, role in ((2835, "inp"), (PITCH - 2835, "inn")):
        poly_contact(f, u, t[role])
        via1(f, u, t[role])
    f.box(M1, 3855, t["cmfb"] - 160, 4145, Y_LOAD - 175)

    # step each output from the input-driven cascode's drain to the load cascode's
    for half in (f, f.at(PITCH, 0, MIRROR)):
        half.box(M1, 775, Y_CASC + 9000, 1065, Y_CASP - 700)
        half.box(M1, 775, Y_CASP - 1000, 1855, Y_CASP - 700)
        half.box(M1, 1565, Y_CASP - 1000, 1855, Y_CASP + 1000)


def gm_row(f, cells, left, right):
    """A row of gm units (cells as in gm_unit) with its wells, drawn upright in f; rails span left..right"""
    end = len(cells) * PITCH
    for k, cell in enumerate(cells):
        gm_unit(f.at(k * PITCH, 0), cell)

    # draw the deep n-well band, its ring and the n-well strips between the islands
    f.box(DNWELL, -600, DNW[0], end + 600, DNW[1])
    f.box(NWELL, -1000, DNW[0] - 400, end + 1000, HOLE[0])
    f.box(NWELL, left - 400, HOLE[1], right + 400, ROW + 400)
    f.box(NWELL, -1000, HOLE[0], ISLANDS[0][0], HOLE[1])
    f.box(NWELL, end - ISLANDS[0][0], HOLE[0], end + 1000, HOLE[1])
    for k in range(len(cells)):
        x = k * PITCH
        f.box(NWELL, x + ISLANDS[0][1], HOLE[0], x + ISLANDS[1][0], HOLE[1])
        if k:
            f.box(NWELL, x - PITCH + ISLANDS[1][1], HOLE[0], x + ISLANDS[0][0], HOLE[1])

    # cover the resistor band with one implant and one marker
    f.box(PSDM, 0, Y_DEGEN - 2190, end, Y_DEGEN + LOAD_STRIP + 2190)
    f.box(RPM, 0, Y_DEGEN - 2280, end, Y_DEGEN + LOAD_STRIP + 2280)

    # draw the rails
    tap_rail(f, left, right, 0, n=False)
    tap_rail(f, left, right, ROW, n=True)


# --- common-mode feedback amplifier (pole1_cm and its like) ------------------

# list the strips: (u, w, gate lengths, net of each S/D stripe, net of each gate, lvt)
CM_NMOS = [(0, 1000, [2000, 2000], ["da", "s", "db"], ["vcm", "cms"], True),              # XMA XMB
           (5870, 2000, [2000, 2000], ["vss", "s", "vss"], ["vbf", "vbf"], False),         # XTA
           (11740, 2000, [2000, 2000], ["na", "vss", "cmo"], ["na", "na"], False),         # XNA XNX
           (17610, 2000, [2000], ["vss", "t"], ["vbt"], False),                            # XT
           (21190, 1000, [4000], ["t", "cmo"], ["vcm"], True)]                             # XR
CM_PMOS = [(0, 8000, [500] * 5, ["na", "vdd", "da", "vdd", "da", "vdd"], ["da"] * 5),    # XPA2 XPA
           (5240, 8000, [500] * 5, ["cmo", "vdd", "db", "vdd", "db", "vdd"], ["db"] * 5),   # XPB2 XPB
           (10480, 8000, [1000, 1000, 500], ["dd", "ds", "dd", "cmo"], ["cmo", "cmo", "vbc"])]  # XPD XPC
Y_CMN, Y_CMP, CM_TOP = 5500, 21100, 25700
CM_TRACKS = {"gate_n": {"vbt": 1000, "vbf": 1800, "vcm": 2600, "cms": 3400, "na": 4200},
             "drain": {"s": 8300, "t": 9100, "da": 9900, "db": 10700, "na": 11500, "cmo": 12300},
             "gate_p": {"da": 22300, "db": 23100, "cmo": 23900, "vbc": 24700}}
CM_JUMPERS = {"na": 28000, "da": 29000, "db": 30000, "cmo": 31000}
CM_LOCAL = {"dd": 13100, "ds": 13900}       # short tracks of the output stage, under its strip
CM_XRD = 15400                              # left strip of the output's source resistor
CM_SHARED = ("vbt", "vbf", "vcm", "vbc")     # run on across the axis into the Q amplifier


def cm_amp(f):
    """Error pair, mirrors and output stage of one CMFB amplifier; rails at 0 and CM_TOP.
    XPD is two fingers of w=8, which LVS merges into the netlist's w=16."""
    local = {net: [] for net in CM_LOCAL}
    for n, strips, rail in ((True, CM_NMOS, 0), (False, CM_PMOS, CM_TOP)):
        for u, w, lengths, stripes, gate_nets, *lvt in strips:
            v = Y_CMN if n else Y_CMP - w
            centres, spans = mos(f, u, v, w, lengths, n=n, lvt=bool(lvt and lvt[0]))
            # run S/D stripes to the rail or to the drain channel
            for x, net in zip(centres, stripes):
                if net in ("vss", "vdd"):
                    f.box(M1, x - 145, min(v, rail) - 300 * n, x + 145, max(v + w, rail) + 300 * (not n))
                elif net in CM_TRACKS["drain"] or net in CM_LOCAL:
                    y = CM_TRACKS["drain"].get(net) or CM_LOCAL[net]
                    f.box(M1, x - 145, min(y - 160, v + 200), x + 145, max(y + 160, v + w - 200))
                    via1(f, x, y)
                    local.get(net, []).append(x)
            # contact the gates, joined in li where neighbours share a net
            row_v = v - 275 if n else v + w + 320
            channel = CM_TRACKS["gate_n" if n else "gate_p"]
            k = 0
            while k < len(spans):
                j = k
                while j + 1 < len(spans) and gate_nets[j + 1] == gate_nets[k]:
                    j += 1
                group = [((g0 + g1) // 2, (g0, g1)) for g0, g1 in spans[k:j + 1]]
                gate_row(f, group, row_v, v + w // 2)
                x, y = group[0][0], channel[gate_nets[k]]
                # contact a short gate beside a rail stripe over the stripe before it, for met1 space
                if spans[k][1] - spans[k][0] < 1000 and stripes[k + 1] in ("vss", "vdd"):
                    x = centres[k]
                    f.box(LI, x - 165, row_v - 85, group[0][0], row_v + 85)
                f.box(MCON, x - 85, row_v - 85, x + 85, row_v + 85)
                f.box(M1, x - 145, min(y - 160, row_v - 145), x + 145, max(y + 160, row_v + 145))
                via1(f, x, y)
                k = j + 1

    # draw the output's source resistor (XRD) as a load unit's, lower end on ds, upper end to vdd
    bottom, top = resistor(f, CM_XRD, CM_LOCAL["ds"] + 1630, SEGMENTS, LOAD_STRIP, STRIP)
    via1(f, *bottom)
    local["ds"].append(bottom[0])
    f.box(M1, top[0] - 145, top[1], top[0] + 145, CM_TOP)
    for net, xs in local.items():
        f.box(M2, min(xs) - 200, CM_LOCAL[net] - TRACK // 2, max(xs) + 200, CM_LOCAL[net] + TRACK // 2)

    # draw the n-well and the rails
    f.box(NWELL, -1000, 12500, 20850, CM_TOP + 400)
    tap_rail(f, -1000, 31000, 0, n=False)
    f.box(M1, 31000, -300, 32000, 300)
    tap_rail(f, -800, 20600, CM_TOP, n=True)
    f.box(M1, 20600, CM_TOP - 300, 32000, CM_TOP + 300)

    # lay the channel tracks, and jumpers where a net is in two channels
    for channel in CM_TRACKS.values():
        for net, y in channel.items():
            f.box(M2, -1000, y - TRACK // 2, 32000 if net in CM_SHARED else CM_JUMPERS.get(net, 27000) + 200,
                  y + TRACK // 2)
    for net, x in CM_JUMPERS.items():
        ys = [channel[net] for channel in CM_TRACKS.values() if net in channel]
        f.box(M3, x - 200, min(ys) - 200, x + 200, max(ys) + 200)
        for y in ys:
            via2(f, x, y)


def plot(cells, path, gap=20):
    """Draw the main layers of flattened cells, side by side gap um apart, into a small PNG"""
    colours = [(DNWELL, "#d8c8f0"), (NWELL, "#c8e0c8"), (DIFF, "#60b060"), (TAP, "#80c080"), (POLY, "#d04040"),
               (POLYRES, "#f0a040"), (M1, "#4060d0"), (M2, "#40b0d0"), (M3, "#c040c0"), (CAPM, "#e0c000")]
    boxes = [cell.bounding_box() for cell in cells]
    width = sum(x1 - x0 for (x0, _), (x1, _) in boxes) + gap * (len(cells) - 1)
    y0, y1 = min(b[0][1] for b in boxes), max(b[1][1] for b in boxes)
    inches = 5 if len(cells) == 1 else 10
    figure, axes = plt.subplots(figsize=(inches, inches * (y1 - y0) / width), dpi=110)
    left = 0
    for cell, ((x0, _), (x1, _)) in zip(cells, boxes):
        for layer, colour in colours:
            shapes = [p.points - (x0 - left, 0) for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.6))
        if len(cells) > 1:
            axes.text(left + (x1 - x0) / 2, y1, cell.name, ha="center", va="bottom")
        left += x1 - x0 + gap
    axes.set_xlim(0, width)
    axes.set_ylim(y0, y1 + (0.04 * (y1 - y0) if len(cells) > 1 else 0))
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# --- section -------------------------------------------------------------------

@dataclass
class Section:
    """What sets one pole section apart (ip/pole1.spice, pole2, pole3); sizes in nm"""
    name: str       # the subcircuit, and the GDS cell
    pairs: list     # cell pairs from the top: I and Q instance, units (or I units, Q units), and the I and Q nets of inp inn outp outn
    node: tuple     # the section's own node, (p, n) of I and of Q: node and lead capacitors, CMFB sense
    trunks: tuple   # met3 trunks out from the axis, the I side's nets (left) and the Q side's (right)
    cmg: tuple      # CMFB gate lines of the I and the Q cells
    cmo: tuple      # CMFB outputs, I and Q
    node_c: int     # side of each node-capacitor half (XCI1 ...)
    lead_c: int     # side of each lead capacitor (XCXI1, XCXI2, XCXQ1, XCXQ2)
    sense: int      # strip length of each sense resistor (XRS1, XRS2), forty strips
    zero: int       # length of the zero resistor (XRZ), one strip


INNER = ("s", "xn", "xp", "ln", "lp", "sn", "sp")


def trunk(d, side, net):
    """x of the trunk that carries net on a side, or None"""
    names = d.trunks[side > 0]
    return side * (80000 + 1000 * names.index(net)) if net in names else None


def section(f, d):
    """The section that d describes, about the axis x = 0"""
    y_res = d.sense + 5800          # the sense strips hang down from here
    y_amp, y_rows = y_res + 4000, y_res + 32000
    top = y_rows + 2 * len(d.pairs) * ROW
    lead = top + 6000 + 2 * d.node_c + 10000
    height = lead + 2 * d.lead_c + 8000

    # draw the gm rows, two a cell pair, the first pair at the top
    for k, (cell_i, cell_q, units, nets_i, nets_q) in enumerate(reversed(d.pairs)):
        base = y_rows + 2 * k * ROW
        units_i, units_q = (units, units) if isinstance(units, int) else units
        units = max(units_i, units_q)
        half = (units + 2) * PITCH // 2
        nets = {"vbt": "vbt", "vbc": "vbc"}
        for cell, name, io, cmg in (("a", cell_i, nets_i, d.cmg[0]), ("b", cell_q, nets_q, d.cmg[1])):
            nets.update({f"{role}_{cell}": net for role, net in zip(("inp", "inn", "outp", "outn"), io)})
            nets.update({f"{role}_{cell}": f"{name}_{role}" for role in INNER})
            nets[f"cmfb_{cell}"] = cmg
        straps = {f"{name}_{role}": side * (half + 500 + 1000 * j)
                  for name, side in ((cell_i, -1), (cell_q, 1)) for j, role in enumerate(INNER)}
        lower = [None] + [("b", "a")[j % 2] for j in range(units)] + [None]
        upper = [None] + [("a", "b")[j % 2] for j in range(units)] + [None]
        # a cell with fewer units than its pair leaves its last places to dummies
        for cell, count in (("a", units_i), ("b", units_q)):
            spare = [(row, j) for row in (upper, lower) for j in reversed(range(len(row))) if row[j] == cell]
            for row, j in spare[:units - count]:
                row[j] = None
        gm_row(f.at(-half, base), lower, half - 81200, half + 81200)
        gm_row(f.at(-half, base + 2 * ROW, FLIP), upper, half - 81200, half + 81200)
        # run the buses out to the trunks, and strap inner nets between the two rows
        for role, v in TRACKS.items():
            net = nets[role]
            ends = [x for x in (trunk(d, -1, net), trunk(d, 1, net), straps.get(net)) if x is not None]
            for y in (base + v, base + 2 * ROW - v):
                line(f, M2, min(ends + [-half]), max(ends + [half]), y)
                for x in ends:
                    via2(f, x, y)
            if net in straps:
                f.box(M3, straps[net] - 200, base + v - 200, straps[net] + 200, base + 2 * ROW - v + 200)
        for side in (-1, 1):
            for y, net in ((base, "vss"), (base + ROW, "vdd"), (base + 2 * ROW, "vss")):
                stack(f, trunk(d, side, net), y)

    # draw the common-mode feedback amplifiers; g draws the I side, mirrored for Q
    for side in (-1, 1):
        g = f.at(0, 0, (-side, 0, 0, 1))
        x = {net: -side * trunk(d, side, net) for net in d.trunks[side > 0]}     # the trunks, seen in g
        p, n = d.node[side > 0]
        cm_amp(g.at(-32000, y_amp))
        # draw the sense resistors, heads up, and join their ends at cms
        resistor(g.at(-72000, y_res, FLIP), 0, 0, 40, d.sense)
        resistor(g.at(-3800, y_res, (-1, 0, 0, -1)), 0, 0, 40, d.sense)
        for u in (-71825, -39455, -36345):
            via1(g, u, y_res + 1630)
        line(g, M2, -71825, x[p], y_res + 1630)
        via2(g, x[p], y_res + 1630)
        line(g, M2, -39455, -36345, y_res + 1630)
        g.box(M1, -4120, y_res + 1630, -3830, y_res + 3160)
        via1(g, -3975, y_res + 3000)
        line(g, M2, -3975, x[n], y_res + 3000)
        via2(g, x[n], y_res + 3000)
        via2(g, -37900, y_res + 1630)
        g.box(M3, -38100, y_res + 1430, -37700, y_amp + 9000)
        via2(g, -37900, y_amp + 3400)
        line(g, M2, -37900, -33000, y_amp + 3400)
        # draw the bypass capacitors on one cms plate, top plates out to p and n
        g.box(M3, -54200, y_amp + 8800, -37700, y_amp + 16200)
        for u, net, v in ((-54000, p, y_amp + 18200), (-46000, n, y_amp + 19400)):
            mim(g, u, y_amp + 9000, 7000)
            g.box(M4, u + 3200, y_amp + 15000, u + 3800, v + 300)
            g.box(VIA3, u + 3400, v - 100, u + 3600, v + 100)
            g.box(M3, u + 3200, v - 300, u + 3800, v + 300)
            via2(g, u + 3500, v)
            line(g, M2, u + 3500, x[net], v)
            via2(g, x[net], v)
        # run bias lines and rails out to the trunks
        for v, net in ((1000, "vbt"), (24700, "vbc")):
            line(g, M2, -33000, x[net], y_amp + v)
            via2(g, x[net], y_amp + v)
        for v, net in ((0, "vss"), (CM_TOP, "vdd")):
            line(g, M1, -33000, x[net], y_amp + v, 600)
            stack(g, x[net], y_amp + v)

    # draw the node halves, then the lead capacitors, each a 2 x 2 group
    (ip, i_n), (qp, qn) = d.node
    groups = [(d.node_c, top + 6000, {(-1, 0): (ip, i_n), (1, 0): (qp, qn), (-1, 1): (qn, qp), (1, 1): (i_n, ip)}),
              (d.lead_c, lead, {(-1, 0): (ip, "xi"), (1, 0): (qp, "xq"), (-1, 1): (qn, "xq"), (1, 1): (i_n, "xi")})]
    risers = {"xi": -76000, "xq": 76000}
    riser_ys = {"xi": [], "xq": []}
    for side_c, base, caps in groups:
        for (side, row), nets in caps.items():
            v = base + row * (side_c + 4000)
            frame = f.at(-2000 - side_c, v) if side < 0 else f.at(2000 + side_c, v, MIRROR)
            offsets = (6000, 2000) if side < 0 else (-2000, -6000)
            pins = mim_out(frame, 0, 0, side_c, side_c // 2 + offsets[0], side_c // 2 + offsets[1])
            for (u, pv), net in zip(pins, nets):
                x, y = frame.point(u, pv)
                target = risers.get(net) or trunk(d, -1, net) or trunk(d, 1, net)
                line(f, M2, x, target, y)
                via2(f, target, y)
                riser_ys.get(net, []).append(y)
    # draw the lead zeros (XRZ) from x to vss, beside the risers
    for side, net in ((-1, "xi"), (1, "xq")):
        g = f.at(0, 0, (-side, 0, 0, 1))
        (_, low), (_, high) = resistor(g.at(-78175, lead + 10000), 0, 0, 1, d.zero)
        for y, x in ((lead + 10000 + low, -side * trunk(d, side, "vss")), (lead + 10000 + high, -76000)):
            via1(g, -78000, y)
            line(g, M2, -78000, x, y)
            via2(g, x, y)
        riser_ys[net].append(lead + 10000 + high)
        f.box(M3, risers[net] - 200, min(riser_ys[net]) - 200, risers[net] + 200, max(riser_ys[net]) + 200)

    # draw the trunks and the guard ring
    for side in (-1, 1):
        for j in range(len(d.trunks[side > 0])):
            x = side * (80000 + 1000 * j)
            f.box(M3, x - 200, -3000, x + 200, height)
        stack(f, side * 80000, -3000)
    ring = 83000 + 1000 * len(d.trunks[0])
    for v in (-3000, height + 1000):
        tap_rail(f, -ring + 700, ring - 700, v, n=False)
        f.box(PSDM, -ring, v - 330, ring, v + 330)
    for u in (-ring, ring):
        tap_rail(f.at(u, 0, SWAP), -3205, height + 1205, 0, n=False)

    # label the ports: the trunks (those both sides share once, on the left), the outputs, the shared tracks
    for side, names in zip((-1, 1), d.trunks):
        for net in names:
            if side < 0 or net not in d.trunks[0]:
                f.label(net, M3, trunk(d, side, net), y_rows + ROW)
    f.label(d.cmo[0], M3, -32000 + CM_JUMPERS["cmo"], y_amp + CM_TRACKS["drain"]["cmo"])
    f.label(d.cmo[1], M3, 32000 - CM_JUMPERS["cmo"], y_amp + CM_TRACKS["drain"]["cmo"])
    f.label("vcm", M2, 0, y_amp + CM_TRACKS["gate_n"]["vcm"])
    f.label("vbf", M2, 0, y_amp + CM_TRACKS["gate_n"]["vbf"])


def main(d):
    """Draw the section d into the GDS and the PNG named on the command line"""
    gds, png = sys.argv[1:3]
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(d.name)
    section(Frame(cell), d)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(gds)
    plot([cell], png)
    print(f"wrote {gds} and {png}")
