# =====================================================================
#  core.py -- gdstk drawing of the sahra_core layout
# =====================================================================

import itertools
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------
#  Device sizes, um (width of one finger, length, fingers per device)
# ---------------------------------------------------------------------
SIZE = {
    "pair":  (11.1,  0.5,   2),     # xinp, xinm
    "src":   (34.0,  2.0,   11),    # xsrcp, xsrcm
    "cas":   (39.0,  0.5,   3),     # xcasp, xcasm
    "tail":  (3.2,   1.0,   56),    # xtail
    "sink":  (4.54,  1.0,   4),     # xsnkp, xsnkm
    "casn":  (9.1,   0.75,  3),     # xcanp, xcanm
    "tg_n":  (0.42,  0.2,   1),     # sahra_tg
    "tg_p":  (2.0,   0.35,  1),
    "tgb_n": (0.42,  0.4,   1),     # sahra_tgb
    "tgb_p": (1.4,   0.4,   1),
    "cm_n":  (0.42,  0.15,  1),     # CMFB switches
    "cm_p":  (0.42,  0.35,  1),
}
MIM_UNIT = 7.76                     # Cs and Cf unit, square
MIM_CMFB = 4.6                      # CMFB sense and refresh capacitors
RF_POLY  = (0.69, 0.7)              # res_high_po width and length

# ---------------------------------------------------------------------
#  Layers
# ---------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "boundary": (235, 4),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

#         cut      lower   upper   size  space margin
VIA = {"mcon": ("li",   "met1", 0.17, 0.19, 0.06),
       "via1": ("met1", "met2", 0.15, 0.17, 0.085),
       "via2": ("met2", "met3", 0.20, 0.20, 0.085),
       "via3": ("met3", "met4", 0.20, 0.20, 0.09)}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_TO = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}

cell = gdstk.Cell("sahra_core")


# ---------------------------------------------------------------------
#  Shapes, cuts and vias
# ---------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def text(layer, name, x, y):
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(layer, x0, y0, x1, y1, size, space, mx, my=None):
    my = mx if my is None else my
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * mx + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * my + space) / pitch + 1e-6))
    sx = (x0 + x1 - nx * pitch + space) / 2
    sy = (y0 + y1 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch,
                sx + i * pitch + size, sy + j * pitch + size)


def via(cut, x0, y0, x1, y1):
    lower, upper, size, space, margin = VIA[cut]
    cuts(cut, x0, y0, x1, y1, size, space, margin)
    box(lower, x0, y0, x1, y1)
    box(upper, x0, y0, x1, y1)


def stack(x0, y0, x1, y1, bottom, top):
    for metal in METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]:
        via(CUT_TO[metal], x0, y0, x1, y1)


def pad(x, y, bottom, top, size=0.5):
    stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, bottom, top)


def hline(layer, y, x0, x1, width=0.32):
    return box(layer, x0, y - width / 2, x1, y + width / 2)


def vline(layer, x, y0, y1, width=0.4):
    return box(layer, x - width / 2, y0, x + width / 2, y1)


# ---------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------
def mos_row(x, y, w, l, islands, kind, lvt=False, sd=0.36, gap=0.7):
    """Vertical gates between diffusion stripes; islands lists the stripe
    nets of each diffusion island, gap is one space or one per opening."""
    gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * (len(islands) - 1)
    stripes, gates, spans = [], [], []
    pos = x
    for k, nets in enumerate(islands):
        start = pos
        for i, net in enumerate(nets):
            stripes.append((pos + sd / 2, net))
            pos += sd
            if i < len(nets) - 1:
                gates.append((pos, pos + l))
                pos += l
        box("diff", start, y, pos, y + w)
        spans.append((start, pos))
        pos += gaps[k] if k < len(gaps) else 0.0
    x1 = pos
    for gx0, gx1 in gates:
        box("poly", gx0, y - 0.13, gx1, y + w + 0.13)

    # stripe contacts, li and met1
    count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * 0.34 - 0.17
    sy = y + (w - span) / 2
    for c, _ in stripes:
        for j in range(count):
            box("licon", c - 0.085, sy + j * 0.34, c + 0.085, sy + j * 0.34 + 0.17)
        box("li", c - 0.085, sy - 0.08, c + 0.085, sy + span + 0.08)
        cuts("mcon", c - 0.085, sy - 0.08, c + 0.085, sy + span + 0.08, 0.17, 0.19, 0.0)
        box("met1", c - 0.13, sy - 0.14, c + 0.13, sy + span + 0.14)

    # implants over each group of islands; an opening of 1 um or more holds
    # a tap and ends the group
    groups = [[spans[0][0], spans[0][1]]]
    for k, (start, end) in enumerate(spans[1:]):
        if gaps[k] >= 1.0:
            groups.append([start, end])
        groups[-1][1] = end
    for g0, g1 in groups:
        box("nsdm" if kind == "n" else "psdm", g0 - 0.125, y - 0.125, g1 + 0.125, y + w + 0.125)
        if lvt:
            box("lvtn", g0 - 0.18, y - 0.18, g1 + 0.18, y + w + 0.18)
    return {"stripes": stripes, "gates": gates, "x0": x, "x1": x1, "y0": y, "y1": y + w,
            "li0": sy - 0.08, "spans": spans}


def gate_bar(row, which, side="top", land="left", reach=0.0):
    """Poly and li bar over the gates listed, ending in a met1 landing."""
    y = row["y1"] + 0.35 + reach if side == "top" else row["y0"] - 0.72 - reach
    spans = [row["gates"][i] for i in which]
    for gx0, gx1 in spans:
        if side == "top":
            box("poly", gx0, row["y1"], gx1, y + 0.37)
        else:
            box("poly", gx0, y, gx1, row["y0"])
    if land == "left":
        px0, px1 = row["x0"] - 0.9, row["x0"] - 0.4
        bx0, bx1 = px0, max(g[1] for g in spans)
    else:
        px0, px1 = row["x1"] + 0.4, row["x1"] + 0.9
        bx0, bx1 = min(g[0] for g in spans), px1
    box("poly", bx0, y, bx1, y + 0.37)
    cuts("licon", bx0, y + 0.1, bx1, y + 0.27, 0.17, 0.17, 0.06, 0.0)
    box("li", bx0, y + 0.02, bx1, y + 0.35)
    box("npc", bx0 - 0.1, y, bx1 + 0.1, y + 0.37)
    box("mcon", (px0 + px1) / 2 - 0.085, y + 0.1, (px0 + px1) / 2 + 0.085, y + 0.27)
    return box("met1", px0, y, px1, y + 0.37)


def dummy_tie(row, gate, stripe):
    """Dummy gate tied through a poly pad and li to the stripe beside it,
    so that all its terminals sit on one net."""
    gx0, gx1 = row["gates"][gate]
    c = row["stripes"][stripe][0]
    py0, py1 = row["y0"] - 0.62, row["y0"] - 0.25
    box("poly", gx0, py1, gx1, row["y0"])
    box("poly", min(gx0, c - 0.185), py0, max(gx1, c + 0.185), py1)
    box("licon", c - 0.085, py0 + 0.1, c + 0.085, py0 + 0.27)
    box("npc", c - 0.185, py0, c + 0.185, py1)
    box("li", c - 0.085, py0 + 0.02, c + 0.085, row["li0"] + 0.1)


def tap(x0, y0, x1, y1, kind, cut_y0=None):
    """Substrate (p) or n-well (n) tap strip with li and met1; cut_y0 keeps
    the contacts above the cuts of a strip that it overlaps."""
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    c0 = y0 if cut_y0 is None else cut_y0
    cuts("licon", x0, c0, x1, y1, 0.17, 0.17, 0.12, 0.06)
    box("li", x0, y0, x1, y1)
    cuts("mcon", x0, c0, x1, y1, 0.17, 0.19, 0.06)
    return box("met1", x0, y0, x1, y1)


def mim(x, y, size, inset=0.1):
    """cap_mim_m3_1: capm with via3 to a met4 plate, met3 plate below."""
    box("capm", x, y, x + size, y + size)
    box("met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    a, b = inset + 0.1, size - inset - 0.1
    cuts("via3", x + a, y + a, x + b, y + b, 0.2, 0.2, 0.0)
    box("met4", x + inset, y + inset, x + size - inset, y + size - inset)


def bottom_tab(x, y, size, xc, up=False):
    """met3 tab below (or above) a MIM with via2 to met2, centred on xc."""
    if up:
        box("met3", x - 0.2, y + size, x + size + 0.2, y + size + 1.1)
        via("via2", xc - 0.55, y + size + 0.25, xc + 0.55, y + size + 0.95)
        return (xc, y + size + 0.6)
    box("met3", x - 0.2, y - 1.1, x + size + 0.2, y)
    via("via2", xc - 0.55, y - 0.95, xc + 0.55, y - 0.25)
    return (xc, y - 0.6)


def res(x, y, w, l):
    """Straight vertical res_high_po, body from y to y + l; returns the
    met1 boxes of the bottom and top heads."""
    box("poly", x, y - 2.08, x + w, y + l + 2.08)
    box("polyres", x, y, x + w, y + l)
    box("npc", x - 0.095, y - 2.175, x + w + 0.095, y + l + 2.175)
    c = x + w / 2
    heads = []
    for y0 in (y - 2.0, y + l):
        box("licon", c - 0.095, y0, c + 0.095, y0 + 2.0)
        box("li", x, y0 - 0.08, x + w, y0 + 2.08)
        cuts("mcon", x, y0 - 0.08, x + w, y0 + 2.08, 0.17, 0.19, 0.06)
        heads.append(box("met1", c - 0.295, y0 - 0.055, c + 0.295, y0 + 2.05))
    return heads


# ---------------------------------------------------------------------
#  Finger patterns
# ---------------------------------------------------------------------
def pair_owners(count):
    """Owners of 2 count fingers, A and B in drain-sharing pairs. An even
    count is mirrored about the centre, so its ends are sources."""
    if count % 2:
        return "A" + "BBAA" * ((count - 1) // 2) + "B"
    assert count % 4 == 0, "an even count mirrors whole AABB groups"
    half = "AABB" * (count // 4)
    return half + half[::-1]


def finger_nets(owners, source, drain):
    """Stripe nets for fingers in order, drains shared by equal owners."""
    lead = len(owners) > 1 and owners[0] != owners[1]
    nets = [drain[owners[0]] if lead else source]
    for owner in owners:
        nets.append(drain[owner] if nets[-1] == source else source)
    return nets


def with_dummies(nets):
    return [nets[0]] + nets + [nets[-1]]


def pair_islands(count, source, drain, rail):
    """Islands of the p (A) and m (B) fingers in the order of pair_owners,
    a pair on a shared drain, a single finger at either end with its drain
    outwards, and a dummy island on the rail at each end. Sources face
    sources across every opening."""
    side = {"A": "p", "B": "m"}
    runs = [(owner, len(list(group))) for owner, group in itertools.groupby(pair_owners(count))]
    islands = []
    for i, (owner, size) in enumerate(runs):
        s, d = source[side[owner]], drain[side[owner]]
        islands.append([s, d, s] if size == 2 else [d, s] if i == 0 else [s, d])
    return [[rail, rail]] + islands + [[rail, rail]]


def straps(row, ends, nets=None):
    """met1 straps from each stripe to a y given per net, via1 on arrival
    when the end is a met2 track."""
    for c, net in row["stripes"]:
        if nets is not None and net not in nets:
            continue
        y, on_track = ends[net]
        if y < row["y0"]:
            box("met1", c - 0.13, y - 0.16 if on_track else y, c + 0.13, row["y0"] + 0.1)
        else:
            box("met1", c - 0.13, row["y1"] - 0.1, c + 0.13, y + 0.16 if on_track else y)
        if on_track:
            via("via1", c - 0.16, y - 0.16, c + 0.16, y + 0.16)


def column(net, y):
    """Land a met2 line on the left met3 column of its net."""
    pad(COL[net], y, "met2", "met3")
    JOIN.setdefault(net, []).append(y)


def stripe_span(row, net):
    xs = [c for c, n in row["stripes"] if n == net]
    return min(xs) - 0.16, max(xs) + 0.16


# ---------------------------------------------------------------------
#  Floor plan, um
# ---------------------------------------------------------------------
COL = {"foldm": 0.8, "foldp": 1.8, "tail": 2.8, "vbn": 3.8, "vbp": 3.8,
       "vcasn": 4.8, "vcasp": 4.8}
JOIN = {}                               # y of every landing on a left column
VSS_X   = 6.4                           # met1 vss spine, left side
ROW_X   = 8.0                           # left end of device rows
CX0     = 21.0                          # capm of the array's first column
PX      = 9.76                          # array column pitch
GAPS    = [2.8, 3.8, 2.8, 3.8, 2.8]     # array row gaps, tabs and tracks
LANE    = 1.0                           # summing-node tracks off the gap centre
RISER   = 1.0                           # top-plate riser width
INSET   = 1.5                           # met4 plate inside capm, array units
BAND    = 3.0                           # clearance between bands
DNW_GAP = 4.5                           # deep n-well to n-well
RAIL_LO = -1.2                          # bottom of the vss rail
VCASN_Y = 0.2                           # vcasn track over the vss rail


# ---------------------------------------------------------------------
#  Capacitor array
# ---------------------------------------------------------------------
# Rows and columns 1 to 4 hold the units; each row and each column holds
# one unit of every group, and each group's centroid is the array centre.
PATTERN = ["ABCD", "CDAB", "BADC", "DCBA"]
GROUP = {"A": ("sump", "csbp"), "B": ("sump", "cfbp"),      # xcsp, xcfp
         "C": ("summ", "csbm"), "D": ("summ", "cfbm")}      # xcsm, xcfm
PLATE_TRACK = {"csbp": 1.0, "cfbp": 2.2, "csbm": 3.4, "cfbm": 4.6}

# Rows 1 and 3 rise to the track gap above them and rows 2 and 4 fall to
# the one below, each with its bottom-plate tab on the other side, so no
# track passes a tab. Each track gap holds sump low and summ high in its
# left half, the reverse in its right half, and a vss shield between.
# sump crosses to the right half in gap 1 and summ in gap 3. Magic counts
# met4 over met3 as wiring even where capm screens it, so the units' met4
# plates stop INSET inside capm.
LANES = {"sump": (-1, 1), "summ": (1, -1)}                 # left, right half
CROSS = {1: "sump", 3: "summ"}
SPINE = {("summ", 0): (-2.6, "met3"), ("sump", 0): (-4.4, "met4"),
         ("sump", 1): (2.6, "met3"), ("summ", 1): (4.4, "met4")}


def array(cy0):
    u = MIM_UNIT
    ys = [cy0 + r * u + sum(GAPS[:r]) for r in range(6)]
    xs = [CX0 + c * PX + u / 2 for c in range(6)]
    right = CX0 + 5 * PX + u
    edge = (CX0, right)
    mid = {k: ys[k] + u + GAPS[k] / 2 for k in CROSS}
    bus_x = {net: right + 5.2 + i * 0.8 for i, net in enumerate(PLATE_TRACK)}
    plate_y = []
    for r in range(6):
        for c in range(6):
            x, y = CX0 + c * PX, ys[r]
            mim(x, y, u, INSET)
            if 1 <= r <= 4 and 1 <= c <= 4:
                top, bottom = GROUP[PATTERN[r - 1][c - 1]]
                rise = r % 2 == 1
                xc, yc = bottom_tab(x, y, u, x + u / 2, up=not rise)
                ty = y + PLATE_TRACK[bottom]
                box("met2", xc - 0.18, min(yc - 0.35, ty - 0.16),
                    xc + 0.18, max(yc + 0.35, ty + 0.16))
                via("via1", xc - 0.16, ty - 0.16, xc + 0.16, ty + 0.16)
                plate_y.append(ty)
                gap = r if rise else r - 1
                lane = mid[gap] + LANE * LANES[top][c > 2]
                assert (lane < mid[gap]) == rise, "a riser would cross a track"
                plate, end = (y + u - INSET, lane + 0.15) if rise else (y + INSET, lane - 0.15)
                box("met4", xc - RISER / 2, plate, xc + RISER / 2, end)
                continue

            # dummy unit, plates shorted through a tab facing outwards
            if c == 0:
                tab = (x - 1.2, y + 0.5, x - 0.2, y + u - 0.5)
            elif c == 5:
                tab = (x + u + 0.2, y + 0.5, x + u + 1.2, y + u - 0.5)
            elif r == 0:
                tab = (x + 0.5, y - 1.2, x + u - 0.5, y - 0.2)
            else:
                tab = (x + 0.5, y + u + 0.2, x + u - 0.5, y + u + 1.2)
            box("met3", *tab)
            cuts("via3", *tab, 0.2, 0.2, 0.09)
            via("via2", *tab)
            box("met4", min(tab[0], x + 0.1), min(tab[1], y + 0.1),
                max(tab[2], x + u - 0.1), max(tab[3], y + u - 0.1))

    # dummy ring to vss, met2 through the dummies' tabs
    ring = (CX0 - 0.7, cy0 - 0.7, right + 0.7, ys[5] + u + 0.7)
    for x in (ring[0], ring[2]):
        vline("met2", x, ring[1] - 0.2, ring[3] + 0.2)
    for y in (ring[1], ring[3]):
        hline("met2", y, ring[0] - 0.2, ring[2] + 0.2, 0.4)

    # bottom-plate tracks under each row, to the buses right of the array
    for r in range(1, 5):
        for net, offset in PLATE_TRACK.items():
            ty = ys[r] + offset
            hline("met1", ty, CX0 + PX - 0.3, bus_x[net] + 0.2)
            via("via1", bus_x[net] - 0.2, ty - 0.16, bus_x[net] + 0.2, ty + 0.16)

    # top-plate tracks, each half to the spine on its side
    spine = {key: (edge[key[1]] + off, layer, []) for key, (off, layer) in SPINE.items()}
    jog = CX0 + 3 * PX - (PX - u) / 2
    for k, crossing in CROSS.items():
        for net, lanes in LANES.items():
            for side in (0, 1):
                x, layer, joins = spine[(net, side)]
                ly = mid[k] + LANE * lanes[side]
                inner = xs[3] - RISER / 2 if side else xs[2] + RISER / 2
                if net == crossing:
                    inner = jog - 0.15 if side else jog + 0.15
                hline("met4", ly, min(x - 0.25, inner), max(x + 0.25, inner), 0.3)
                if layer == "met3":
                    pad(x, ly, "met3", "met4")
                joins.append(ly)
        vline("met4", jog, mid[k] - LANE - 0.15, mid[k] + LANE + 0.15, 0.3)

        # vss shield between the tracks, dropped to the dummy ring
        hline("met4", mid[k], CX0 - 2.05, xs[2] + RISER / 2, 0.3)
        hline("met4", mid[k], xs[3] - RISER / 2, right + 2.05, 0.3)
        for x, ring_x in ((CX0 - 1.8, ring[0]), (right + 1.8, ring[2])):
            pad(x, mid[k], "met2", "met4")
            hline("met2", mid[k], min(x, ring_x) - 0.2, max(x, ring_x) + 0.2, 0.4)
    text("met4", "sump", CX0 + PX, mid[1] - LANE)
    text("met4", "summ", CX0 + PX, mid[1] + LANE)
    return {"bus_x": bus_x, "right": right, "spine": spine, "plate_top": max(plate_y),
            "top": ys[5] + u + 1.2, "bottom": cy0 - 1.2, "ring": ring}


# ---------------------------------------------------------------------
#  OTA input pair, two mirrored islands with dummies at their ends
# ---------------------------------------------------------------------
# Every finger of xinp (A) and xinm (B) has 1.22 um of diffusion on one
# side and 2.08 um on the other, so both see the same stress. An end dummy
# held off on vss would stay in LVS, so each is tied wholly to its folding
# node like the other row-end dummies.
def input_pair(y):
    w, l, _ = SIZE["pair"]
    islands = [["foldm", "foldm", "tail", "foldp", "foldp"],
               ["foldp", "foldp", "tail", "foldm", "foldm"]]
    row = mos_row(ROW_X, y, w, l, islands, "n", lvt=True)
    low, high = y - 4.275, row["y1"] + 1.425
    for gate, stripe in ((0, 0), (3, 4), (4, 5), (7, 9)):
        dummy_tie(row, gate, stripe)
    summ = gate_bar(row, [1, 6], "top", "right")
    sump = gate_bar(row, [2, 5], "bottom", "right", reach=0.8)
    tracks = {"foldm": y - 2.3, "tail": y - 2.9, "foldp": y - 3.5}
    straps(row, {n: (t, True) for n, t in tracks.items()})
    for net, ty in tracks.items():
        hline("met2", ty, COL[net] - 0.2, row["x1"])
        column(net, ty)
    for ty in (low, high):
        tap(row["x0"], ty - 0.225, row["x1"], ty + 0.225, "p")
        hline("met1", ty, VSS_X, row["x0"], 0.45)
    return row, summ, sump, high


# ---------------------------------------------------------------------
#  Top band: PMOS sources and cascodes in one n-well on vdd
# ---------------------------------------------------------------------
# The source fingers are split into three islands with an n-tap tooth
# between them and at both ends of each PMOS row, because with 34 um fingers
# the taps above and below alone leave p diffusion over 15 um from a tap
# (LU.3).
# The island order puts the p and m centroids a tenth of a finger pitch
# apart.
SRC_ORDER = ("AABBAABB", "ABBAAB", "BBAABBAA")
TOOTH     = 0.45                        # n-tap tooth width
TOOTH_GAP = 0.5                         # diffusion to tooth


def top_band(y0):
    # sources, p and m pairs on shared drains
    w, l, count = SIZE["src"]
    assert "".join(SRC_ORDER).count("A") == count, "SRC_ORDER holds every source finger"
    ys = y0 + 3.2
    drain = {"A": "foldp", "B": "foldm"}
    islands = [["vdd", "vdd"]] + [finger_nets(o, "vdd", drain) for o in SRC_ORDER] + [["vdd", "vdd"]]
    opening = 2 * TOOTH_GAP + TOOTH
    gaps = [0.5] + [opening] * (len(SRC_ORDER) - 1) + [0.5]
    x = ROW_X + TOOTH + TOOTH_GAP
    src = mos_row(x, ys, w, l, islands, "p", gap=gaps)
    last = len(src["gates"]) - 1
    dummy_tie(src, 0, 0)
    dummy_tie(src, last, len(src["stripes"]) - 1)
    land = gate_bar(src, list(range(1, last)), "top", "left")
    hline("met2", (land[1] + land[3]) / 2, COL["vbp"] - 0.2, land[2])
    via("via1", land[0], land[1], land[2], land[3])
    column("vbp", (land[1] + land[3]) / 2)
    nt = src["y1"] + 1.1

    # cascodes right of the sources, bottoms aligned
    w, l, count = SIZE["cas"]
    islands = pair_islands(count, {"p": "foldp", "m": "foldm"}, {"p": "oap", "m": "oam"}, "vdd")
    cas = mos_row(src["x1"] + opening, ys, w, l, islands, "p")
    last = len(cas["gates"]) - 1
    dummy_tie(cas, 0, 0)
    dummy_tie(cas, last, len(cas["stripes"]) - 1)
    cas_land = gate_bar(cas, list(range(1, last)), "top", "left")
    via("via1", cas_land[0], cas_land[1], cas_land[2], cas_land[3])

    # folding nodes on two tracks under both rows, in the order that evens
    # out their wiring
    fold_y = {"foldm": ys - 0.9, "foldp": ys - 1.8}
    out_y = {"oap": cas["y1"] + 1.3, "oam": cas["y1"] + 2.1}
    fold = {n: (t, True) for n, t in fold_y.items()}
    straps(src, {**fold, "vdd": (nt + 0.2, False)})
    straps(cas, {**fold, **{n: (t, True) for n, t in out_y.items()}, "vdd": (y0 + 0.225, False)})
    for net, ty in fold_y.items():
        hline("met2", ty, COL[net] - 0.2, stripe_span(cas, net)[1])
        column(net, ty)

    # n taps: a comb from the bottom strip, and a strip over the sources
    spans = src["spans"][1:-1]
    teeth = [ROW_X] + [a[1] + TOOTH_GAP for a in spans[:-1]]
    teeth += [src["x1"] + TOOTH_GAP, cas["x1"] + TOOTH_GAP]
    x1 = teeth[-1] + TOOTH
    taps = [tap(ROW_X, y0, x1, y0 + 0.45, "n"), tap(src["x0"], nt, src["x1"], nt + 0.45, "n")]
    for tx in teeth:
        top_y = cas["y1"] if tx > cas["x0"] else src["y1"]
        tap(tx, y0, tx + TOOTH, top_y, "n", cut_y0=y0 + 0.6)

    # vcasp up the opening between the rows, then left over the top tap
    vx, vy = (cas_land[0] + cas_land[2]) / 2, nt + 0.95
    vline("met2", vx, cas_land[1], vy + 0.16)
    hline("met2", vy, COL["vcasp"] - 0.2, vx + 0.2)
    column("vcasp", vy)

    box("nwell", ROW_X - 1.4, y0 - 0.5, x1 + 0.6, max(nt + 0.95, cas["y1"] + 0.5))
    # The cascodes stand taller than the sources, so the strip over the
    # sources reaches the vdd rail straight up, not across the cascodes.
    vdd_x = x1 + 1.5
    bottom_tap = taps[0]
    hline("met1", (bottom_tap[1] + bottom_tap[3]) / 2, bottom_tap[2] - 0.2, vdd_x + 0.2, 0.45)
    pad(vdd_x, (bottom_tap[1] + bottom_tap[3]) / 2, "met1", "met3")
    risers = [src["x0"] + 2.0, (src["x0"] + src["x1"]) / 2, src["x1"] - 2.0]
    return {"out_y": out_y, "out_x0": {n: stripe_span(cas, n)[0] for n in out_y},
            "vdd_x": vdd_x, "top": max(taps[-1][3], out_y["oam"] + 0.5),
            "vdd_lo": (bottom_tap[1] + bottom_tap[3]) / 2, "risers": (risers, nt)}


# ---------------------------------------------------------------------
#  Bottom band: NMOS tail, sinks and cascodes
# ---------------------------------------------------------------------
def nmos_row(y, size, nets, land, tracks):
    """NMOS row over a vss tap strip at y: sources down to the tap, drains
    up to met2 tracks above the gate bar, a dummy at each end."""
    w, l, _ = SIZE[size]
    row = mos_row(ROW_X, y + 1.3, w, l, [nets], "n")
    last = len(row["gates"]) - 1
    dummy_tie(row, 0, 0)
    dummy_tie(row, last, len(row["stripes"]) - 1)
    pad_box = gate_bar(row, list(range(1, last)), "top", land)
    track_y = {net: row["y1"] + 1.3 + 0.6 * i for i, net in enumerate(tracks)}
    return row, pad_box, track_y


def bottom_band():
    """Rows stacked from the vss rail up; returns nets' connection points."""
    out = {}
    y = 1.0
    rows = []

    def finish(row, track_y, source="vss"):
        ends = {n: (t, True) for n, t in track_y.items()}
        ends[source] = (row["y0"] - 1.3 + 0.225, False)
        straps(row, ends)

    # tail, two rows
    w, l, count = SIZE["tail"]
    assert count % 2 == 0, "the tail fingers fill two equal rows"
    tail_rows = []
    for k in range(2):
        nets = with_dummies(finger_nets("T" * (count // 2), "vss", {"T": "tail"}))
        row, land, track_y = nmos_row(y, "tail", nets, "left", ["tail"])
        tap(row["x0"], y, row["x1"], y + 0.45, "p")
        finish(row, track_y)
        hline("met2", track_y["tail"], COL["tail"] - 0.2, row["x1"])
        column("tail", track_y["tail"])
        rows.append((row, land, "vbn", y))
        tail_rows.append(track_y["tail"])
        y = track_y["tail"] + 0.9

    # sinks, p and m fingers interleaved, gates on the CMFB output
    _, _, count = SIZE["sink"]
    nets = with_dummies(finger_nets(pair_owners(count), "vss", {"A": "sinkp", "B": "sinkm"}))
    sink_row, land, sink_tracks = nmos_row(y, "sink", nets, "right", ["sinkp", "sinkm"])
    tap(sink_row["x0"], y, sink_row["x1"], y + 0.45, "p")
    finish(sink_row, sink_tracks)
    rows.append((sink_row, land, None, y))
    out["vcmfb_land"] = land

    # vss tap over the sink row's tracks
    rail = max(sink_tracks.values()) + 1.2
    tap(sink_row["x0"], rail - 0.225, sink_row["x1"], rail + 0.225, "p")
    hline("met1", rail, VSS_X - 0.2, sink_row["x0"], 0.45)

    # NMOS cascodes right of the rows, top aligned with the sink row,
    # sources up to its tracks and drains down to the output tracks
    w, l, count = SIZE["casn"]
    islands = pair_islands(count, {"p": "sinkp", "m": "sinkm"}, {"p": "oap", "m": "oam"}, "vss")
    yn = sink_row["y1"] - w
    row = mos_row(max(r[0]["x1"] for r in rows) + 4.7, yn, w, l, islands, "n")
    last = len(row["gates"]) - 1
    dummy_tie(row, 0, 0)
    dummy_tie(row, last, len(row["stripes"]) - 1)
    land = gate_bar(row, list(range(1, last)), "top", "left")
    out_y = {"oap": yn - 1.7, "oam": yn - 0.9}
    tap_y = yn - 3.0
    ends = {n: (t, True) for n, t in {**out_y, **sink_tracks}.items()}
    straps(row, {**ends, "vss": (tap_y + 0.225, False)})
    tap(row["x0"], tap_y, row["x1"], tap_y + 0.45, "p")
    box("met1", row["x1"] - 0.45, RAIL_LO, row["x1"], tap_y + 0.45)
    out["out_y"] = out_y
    out["out_x0"] = {n: stripe_span(row, n)[0] for n in out_y}
    out["x1"] = row["x1"]

    # vcasn down beside the cascodes and left along the vss rail
    vx = (land[0] + land[2]) / 2
    via("via1", land[0], land[1], land[2], land[3])
    vline("met2", vx, VCASN_Y - 0.16, land[3])
    hline("met2", VCASN_Y, COL["vcasn"] - 0.2, vx + 0.2)
    column("vcasn", VCASN_Y)

    # sink tracks on to the cascodes
    for net, ty in sink_tracks.items():
        hline("met2", ty, ROW_X, stripe_span(row, net)[1])

    # gate landings to the bias columns, vss taps to the left spine
    for row, land, net, tap_y in rows:
        if net:
            ly = (land[1] + land[3]) / 2
            via("via1", land[0], land[1], land[2], land[3])
            hline("met2", ly, COL[net] - 0.2, land[2])
            column(net, ly)
        if tap_y is not None:
            hline("met1", tap_y + 0.225, VSS_X - 0.2, row["x0"], 0.45)
    out["top"] = rail + 0.725
    out["tail_y"] = tail_rows
    return out


# ---------------------------------------------------------------------
#  Transmission-gate blocks: NMOS row, tracks, PMOS row
# ---------------------------------------------------------------------
def tg_block(x, y, n_size, p_size, islands, tracks, ends, rails=True):
    """Stripes of the two rows share x, so one met1 strap joins them.
    ends gives each track's x extent beyond its stripes."""
    wn, ln, _ = SIZE[n_size]
    wp, lp, _ = SIZE[p_size]
    sd_n, sd_p = 0.36 + max(0.0, lp - ln), 0.36 + max(0.0, ln - lp)
    n = mos_row(x, y, wn, ln, islands, "n", lvt=True, sd=sd_n, gap=0.7 - (sd_n - sd_p))
    track_y = {net: n["y1"] + 0.6 + 0.6 * i for i, net in enumerate(tracks)}
    yp = max(track_y.values()) + 0.9
    p = mos_row(x + (sd_n - sd_p) / 2, yp, wp, lp, islands, "p", lvt=True, sd=sd_p)
    every = list(range(len(n["gates"])))
    n_land = gate_bar(n, every, "bottom", "right")
    p_land = gate_bar(p, every, "top", "right")
    for c, net in n["stripes"]:
        box("met1", c - 0.13, n["y0"] + 0.05, c + 0.13, p["y1"] - 0.05)
        via("via1", c - 0.16, track_y[net] - 0.16, c + 0.16, track_y[net] + 0.16)
    for net, ty in track_y.items():
        x0, x1 = stripe_span(n, net)
        lo, hi = ends.get(net, (None, None))
        hline("met2", ty, x0 if lo is None else min(x0, lo), x1 if hi is None else max(x1, hi))
    out = {"n": n, "p": p, "track_y": track_y, "n_land": n_land, "p_land": p_land}
    if rails:
        out["ptap"] = tap(n["x0"], n["y0"] - 1.6, n["x1"], n["y0"] - 1.15, "p")
        out["ntap"] = tap(p["x0"], p["y1"] + 1.1, p["x1"], p["y1"] + 1.55, "n")
        box("nwell", p["x0"] - 0.4, p["y0"] - 0.3, p["x1"] + 1.2, p["y1"] + 1.85)
    out["top"] = p["y1"] + 1.55
    out["bottom"] = n["y0"] - 1.6
    return out


def island(x, y, side, ends):
    """Deep n-well island of one side: replica, feedback, feedback,
    replica, every body on the island's node."""
    fb, mid, vout = "fb" + side, "mid" + side, "vout" + side
    nets = [mid, fb, vout, fb, mid]
    block = tg_block(x + 2.6, y + 3.2, "tgb_n", "tgb_p", [nets], [mid, vout, fb],
                     ends, rails=False)
    n, p = block["n"], block["p"]
    dx1, dy1 = x + 9.0, p["y1"] + 2.6
    box("dnwell", x, y, dx1, dy1)
    box("nwell", x - 0.4, y - 0.4, dx1 + 0.4, y + 1.03)
    box("nwell", x - 0.4, y - 0.4, x + 1.03, dy1 + 0.4)
    box("nwell", dx1 - 1.03, y - 0.4, dx1 + 0.4, dy1 + 0.4)
    box("nwell", x - 0.4, p["y0"] - 0.5, dx1 + 0.4, dy1 + 0.4)
    tap(n["x0"], y + 1.9, n["x1"], y + 2.3, "p")
    tap(n["x0"], dy1 - 0.9, n["x1"], dy1 - 0.5, "n")
    c = n["stripes"][1][0]
    box("met1", c - 0.13, y + 1.9, c + 0.13, n["y0"] + 0.1)
    box("met1", c - 0.13, p["y1"] - 0.1, c + 0.13, dy1 - 0.5)
    block["box"] = (x, y, dx1, dy1)
    return block


def cap_terms(x, y, size, up_y, down_y):
    """CMFB capacitor with its top plate brought up on met4 to a met2 pad
    at up_y and its bottom plate brought down on met2 to down_y."""
    mim(x, y, size)
    xc, yc = bottom_tab(x, y, size, x + size / 2)
    box("met2", xc - 0.2, down_y - 0.16, xc + 0.2, yc)
    box("met4", xc - 0.6, y + size - 0.1, xc + 0.6, up_y + 0.2)
    pad(xc, up_y, "met2", "met4")
    return xc


# ---------------------------------------------------------------------
#  Switch column: islands and rf, reset, top-plate switches, CMFB
# ---------------------------------------------------------------------
SPINES = ["voutp", "voutm", "vss", "vdd", "p2", "p2b", "p1", "p1b",
          "p1e", "p1eb", "vcm", "vcmbias"]


def switch_column(x0, y_top, arr):
    """Blocks from the top of the middle band down; returns spine use."""
    x1 = x0 + 29.6
    spine = {net: x1 + 0.6 + 0.9 * i for i, net in enumerate(SPINES)}
    reach = {net: [] for net in SPINES}

    def right(net):
        return (None, spine[net] + 0.2)

    def land_to(land, net):
        ly = (land[1] + land[3]) / 2
        via("via1", land[0], land[1], land[2], land[3])
        hline("met2", ly, land[0], spine[net] + 0.2)
        pad(spine[net], ly, "met2", "met3")
        reach[net].append(ly)

    def rails(block):
        for key, net in (("ptap", "vss"), ("ntap", "vdd")):
            t = block[key]
            ty = (t[1] + t[3]) / 2
            hline("met1", ty, t[2] - 0.2, spine[net] + 0.2, 0.45)
            pad(spine[net], ty, "met1", "met3")
            reach[net].append(ty)

    # islands with the rf resistors between them
    y = y_top - 11.0
    res_x = [x0 + 10.8 + 1.2 * i for i in range(4)]
    isl_p = island(x0, y, "p", {"midp": (None, res_x[1] + 0.6), "voutp": (None, x0 + 7.4)})
    isl_m = island(x0 + 16.0, y, "m", {"midm": (res_x[2], None),
                                       "voutm": (None, spine["voutm"] + 0.2)})
    w, l = RF_POLY
    yr = y + 1.3
    box("rpm", res_x[0] - 0.29, yr - 2.28, res_x[3] + w + 0.29, yr + l + 2.28)
    box("psdm", res_x[0] - 0.29, yr - 2.28, res_x[3] + w + 0.29, yr + l + 2.28)
    heads = [res(rx, yr, w, l) for rx in res_x]
    for i in (0, 3):
        bottom, top = heads[i]
        box("met1", bottom[0], yr - 2.9, bottom[2], top[3])
        tap(bottom[0] - 0.1, yr - 3.4, bottom[2] + 0.1, yr - 2.9, "p")
    for i, side in ((1, "p"), (2, "m")):
        c = res_x[i] + w / 2
        ty = (isl_p if side == "p" else isl_m)["track_y"]["mid" + side]
        via("via1", c - 0.16, ty - 0.16, c + 0.16, ty + 0.16)
        head = heads[i][1]
        box("met1", c - 0.16, min(ty - 0.16, head[1]), c + 0.16, max(ty + 0.16, head[1] + 0.1))
    plate_y = {"cfbp": yr - 4.0, "cfbm": yr - 4.7}
    for i, net in ((1, "cfbp"), (2, "cfbm")):
        c = res_x[i] + w / 2
        bx = arr["bus_x"][net]
        hline("met1", plate_y[net], bx - 0.2, c + 0.16)
        via("via1", bx - 0.2, plate_y[net] - 0.16, bx + 0.2, plate_y[net] + 0.16)
        box("met1", c - 0.16, plate_y[net] - 0.16, c + 0.16, heads[i][0][1] + 0.1)

    # island p's output crosses to its spine on met3, over island m
    vy = isl_p["track_y"]["voutp"]
    pad(x0 + 7.2, vy, "met2", "met3")
    hline("met3", vy, x0 + 7.2, spine["voutp"] + 0.2, 0.4)
    reach["voutp"].append(vy)
    pad(spine["voutm"], isl_m["track_y"]["voutm"], "met2", "met3")
    reach["voutm"].append(isl_m["track_y"]["voutm"])
    for key, net in (("n_land", "p2"), ("p_land", "p2b")):
        via("via1", *isl_p[key])
        land_to(isl_m[key], net)
        ly = (isl_p[key][1] + isl_p[key][3]) / 2
        hline("met2", ly, isl_p[key][0], isl_m[key][2])
    cursor = min(plate_y["cfbm"] - 0.6, y - 4.8)

    def below(n_size, p_size, count):
        """NMOS diffusion y of a block whose top sits under the cursor."""
        return cursor - (SIZE[n_size][0] + 0.6 * count + 0.9 + SIZE[p_size][0] + 1.85)

    # output reset, two units across the outputs on p1
    rst = tg_block(x0 + 4.0, below("tg_n", "tg_p", 2), "tg_n", "tg_p",
                   [["voutp", "voutm", "voutp"]],
                   ["voutp", "voutm"], {n: right(n) for n in ("voutp", "voutm")})
    for net in ("voutp", "voutm"):
        pad(spine[net], rst["track_y"][net], "met2", "met3")
        reach[net].append(rst["track_y"][net])
    land_to(rst["n_land"], "p1")
    land_to(rst["p_land"], "p1b")
    rails(rst)

    # top-plate switches and the summing-node short on p1e
    order = "S V M V S V M V S M S M S"
    names = {"S": "sump", "M": "summ", "V": "vcm"}
    nets = [names[k] for k in order.split()]
    cursor = rst["bottom"] - 0.6
    tp = tg_block(x0 + 4.0, below("tg_n", "tg_p", 3), "tg_n", "tg_p", [nets],
                  ["sump", "vcm", "summ"],
                  {"sump": (x0 + 0.8, None), "summ": (x0 + 1.8, None), "vcm": right("vcm")})
    pad(spine["vcm"], tp["track_y"]["vcm"], "met2", "met3")
    reach["vcm"].append(tp["track_y"]["vcm"])
    land_to(tp["n_land"], "p1e")
    land_to(tp["p_land"], "p1eb")
    rails(tp)
    for net, end in (("sump", x0 + 1.0), ("summ", x0 + 2.0)):
        x, layer, joins = arr["spine"][(net, 1)]
        ty = tp["track_y"][net]
        pad(end, ty, "met2", layer)
        hline(layer, ty, x - 0.25, end + 0.2, 0.4)
        joins.append(ty)

    # CMFB hold and sample switches, internal nets on met3 at the left
    inner = {"topp": x0 + 0.5, "topm": x0 + 1.4, "botp": x0 + 2.3, "botm": x0 + 3.2}
    left = {net: (x - 0.2, None) for net, x in inner.items()}
    cursor = tp["bottom"] - 0.6
    hold = tg_block(x0 + 5.2, below("cm_n", "cm_p", 6), "cm_n", "cm_p",
                    [["topp", "vcm", "topm"], ["botp", "vcmbias", "botm"]],
                    ["topp", "topm", "botp", "botm", "vcm", "vcmbias"],
                    {**left, "vcm": right("vcm"), "vcmbias": right("vcmbias")})
    land_to(hold["n_land"], "p2")
    land_to(hold["p_land"], "p2b")
    rails(hold)
    cursor = hold["bottom"] - 0.6
    sample = tg_block(x0 + 5.2, below("cm_n", "cm_p", 7), "cm_n", "cm_p",
                      [["topp", "voutp"], ["voutm", "topm"], ["botp", "vcmfb", "botm"]],
                      ["topp", "topm", "botp", "botm", "voutp", "voutm", "vcmfb"],
                      {**left, "voutp": right("voutp"), "voutm": right("voutm"),
                       "vcmfb": (x0 - 1.2, None)})
    land_to(sample["n_land"], "p1")
    land_to(sample["p_land"], "p1b")
    rails(sample)
    for block in (hold, sample):
        for net in ("vcm", "vcmbias", "voutp", "voutm"):
            if net in block["track_y"]:
                pad(spine[net], block["track_y"][net], "met2", "met3")
                reach[net].append(block["track_y"][net])

    # CMFB capacitors: refresh p and m, then sense p and m
    size = MIM_CMFB
    cy = sample["bottom"] - 3.6 - size
    up = [cy + size + 1.8, cy + size + 2.4, cy + size + 3.0]
    down = [cy - 1.7, cy - 2.3]
    xs = [x0 + 4.8 + 6.4 * i for i in range(4)]
    caps = [("botp", "topp", up[0], down[0]), ("botm", "topm", up[1], down[1]),
            ("vcmfb", "voutp", up[2], down[1]), ("vcmfb", "voutm", up[2], down[0])]
    for cx, (top, bottom, uy, dy) in zip(xs, caps):
        xc = cap_terms(cx, cy, size, uy, dy)
        if top == "vcmfb":
            hline("met2", uy, x0 - 1.2, xc + 0.2)
        else:
            hline("met2", uy, inner[top] - 0.2, xc + 0.2)
            pad(inner[top], uy, "met2", "met3")
        if bottom in inner:
            hline("met2", dy, inner[bottom] - 0.2, xc + 0.2)
            pad(inner[bottom], dy, "met2", "met3")
        else:
            hline("met2", dy, xc - 0.2, spine[bottom] + 0.2)
            pad(spine[bottom], dy, "met2", "met3")
            reach[bottom].append(dy)
    for net, x in inner.items():
        ys = [hold["track_y"][net], sample["track_y"][net]]
        ys += [uy for _, (t, b, uy, dy) in zip(xs, caps) if t == net]
        ys += [dy for _, (t, b, uy, dy) in zip(xs, caps) if b == net]
        for ty in ys[:2]:
            pad(x, ty, "met2", "met3")
        vline("met3", x, min(ys) - 0.2, max(ys) + 0.2)
    vcmfb_x = x0 - 1.0
    pad(vcmfb_x, sample["track_y"]["vcmfb"], "met2", "met3")
    pad(vcmfb_x, up[2], "met2", "met3")
    return {"spine": spine, "reach": reach, "x1": x1, "plate_y": plate_y,
            "dnwell_top": isl_p["box"][3],
            "vcmfb_x": vcmfb_x, "vcmfb_top": max(sample["track_y"]["vcmfb"], up[2]),
            "bottom": down[1] - 0.5}


# ---------------------------------------------------------------------
#  Assembly, joins between blocks and ports
# ---------------------------------------------------------------------
def main(path):
    bottom = bottom_band()
    cy0 = bottom["top"] + BAND + 1.2
    arr = array(cy0)
    pair, summ_land, sump_land, pair_top = input_pair(cy0 + 19.5)
    sw = switch_column(arr["right"] + 9.4, arr["top"], arr)
    # the top band's n-well keeps clear of the islands' deep n-well
    top = top_band(max(arr["top"] + BAND, sw["dnwell_top"] + DNW_GAP + 0.5))
    rail_lo, rail_hi = RAIL_LO, top["top"] + 1.6
    x_out = {"oam": sw["x1"] + 12.0, "oap": sw["x1"] + 13.0}
    width = x_out["oap"] + 1.0

    # summing nodes: input pair gates, array tracks, top-plate switches
    for net, land in (("summ", summ_land), ("sump", sump_land)):
        x, layer, joins = arr["spine"][(net, 0)]
        ly = (land[1] + land[3]) / 2
        via("via1", *land)
        hline("met2", ly, land[0], x + 0.2)
        pad(x, ly, "met2", layer)
        joins.append(ly)
    for x, layer, joins in arr["spine"].values():
        vline(layer, x, min(joins) - 0.25, max(joins) + 0.25)

    # dummy capacitors to the vss spine
    rx, ry = arr["ring"][0], arr["ring"][1]
    pad(rx, ry, "met1", "met2")
    hline("met1", ry, VSS_X - 0.2, rx, 0.4)

    # bottom-plate buses down to the bottom edge
    plate_top = max(list(sw["plate_y"].values()) + [arr["plate_top"]])
    for net, x in arr["bus_x"].items():
        vline("met2", x, rail_lo, plate_top + 0.2)
        text("met2", net, x, rail_lo + 0.3)

    # left columns
    for net, ys in JOIN.items():
        lo, hi = min(ys) - 0.2, max(ys) + 0.2
        if net in ("vbn", "vcasn"):
            lo = rail_lo
        if net in ("vbp", "vcasp"):
            hi = rail_hi
        vline("met3", COL[net], lo, hi, 0.5)
        if net in ("vbn", "vcasn", "vbp", "vcasp"):
            text("met3", net, COL[net], lo + 0.3 if net in ("vbn", "vcasn") else hi - 0.3)

    # supplies: rails, left vss spine, top-band vdd, switch-column spines
    box("met1", 0.0, rail_lo, width, rail_lo + 0.6)
    box("met1", 0.0, rail_hi - 0.6, width, rail_hi)
    text("met1", "vss", 0.5, rail_lo + 0.3)
    text("met1", "vdd", 0.5, rail_hi - 0.3)
    box("met1", VSS_X - 0.2, rail_lo, VSS_X + 0.2, pair_top + 0.225)
    vline("met3", top["vdd_x"], top["vdd_lo"] - 0.25, rail_hi)
    risers, riser_y = top["risers"]
    for x in risers:
        box("met1", x - 0.3, riser_y, x + 0.3, rail_hi)
    pad(top["vdd_x"], rail_hi - 0.3, "met1", "met3")
    reach = sw["reach"]
    for net, x in sw["spine"].items():
        lo, hi = min(reach[net]) - 0.25, max(reach[net]) + 0.25
        if net == "vss":
            lo = rail_lo
            pad(x, rail_lo + 0.3, "met1", "met3")
        if net == "vdd":
            hi = rail_hi
            pad(x, rail_hi - 0.3, "met1", "met3")
        vline("met3", x, lo, hi)
        if net not in ("vss", "vdd"):
            text("met3", net, x, (lo + hi) / 2)

    # OTA outputs down the right edge
    for net in ("oap", "oam"):
        ty = top["out_y"][net]
        hline("met2", ty, top["out_x0"][net], x_out[net] + 0.2)
        pad(x_out[net], ty, "met2", "met4")
        by = bottom["out_y"][net]
        bx = bottom["x1"] + (1.2 if net == "oap" else 2.2)
        hline("met2", by, bottom["out_x0"][net], bx + 0.2)
        pad(bx, by, "met2", "met4")
        hline("met4", by, bx - 0.2, x_out[net] + 0.2, 0.4)
        vline("met4", x_out[net], by - 0.2, ty + 0.2)
        text("met4", net, x_out[net], (by + ty) / 2)

    # CMFB output to the control gates
    land = bottom["vcmfb_land"]
    lx, ly = (land[0] + land[2]) / 2, (land[1] + land[3]) / 2
    pad(lx, ly, "met1", "met4")
    hline("met4", ly, lx, sw["vcmfb_x"] + 0.2, 0.4)
    pad(sw["vcmfb_x"], ly, "met3", "met4")
    vline("met3", sw["vcmfb_x"], ly - 0.2, sw["vcmfb_top"] + 0.2)

    box("boundary", 0.0, rail_lo, width, rail_hi)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sahra_core.gds")
