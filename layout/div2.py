# ==============================================================================
# div2.py  --  layout of div2 with its clock buffer and latches
# ==============================================================================
# klayout -zz -r layout/div2.py, with KLAYOUT_PATH at the kit's klayout folder.
# Writes build/layout/div2.gds (DIV2_GDS overrides it).
#
# Every row is an NMOS row under a PMOS row. Each row feeds two channels of
# horizontal Metal3 tracks: sources and drains on one side, gates on the other,
# reached by vertical Metal2 stubs; Metal4 verticals join a net's tracks across
# channels and rows. Sources on a rail reach its tap strip on Metal1.
#
# The NMOS and PMOS gates get a channel each, rather than sharing one between
# the rows: then only one row's stubs ever enter a channel, so stubs of two
# nets never meet in a lane and every wire is placed by rule, not searched for.
# It costs height and some wire, which the extraction carries. From the bottom:
# the corrector's resistors and capacitors, its amplifier, the clock buffer
# with the CK copy, and the latches, whose phases leave at the top edge.
import os

import pya

OUT = os.environ.get("DIV2_GDS", "build/layout/div2.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("div2")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
         "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210}
drawn = {name: [] for name in METALS}   # (net, box) of every wire, for the short check at the end


def rect(layer, x0, y0, x1, y1, net=None):
    b = pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(ly.layer(*LAYER[layer])).insert(b)
    if net is not None and layer in drawn:
        drawn[layer].append((net, b))


def via(level, x, y, net):
    """A via from Metal{level} to the metal above, with pads of both metals' least area."""
    rect(f"Via{level}", x - 95, y - 95, x + 95, y + 95)
    rect(METALS[level - 1], x - 195, y - 195, x + 195, y + 195, net)
    rect(METALS[level], x - 195, y - 195, x + 195, y + 195, net)


def stub(x, ya, yb, toward, net):
    """A vertical Metal2 stub from ya to yb (0.05 end caps), stretched toward its device to Metal2's least area."""
    lo, hi = min(ya, yb) - 145, max(ya, yb) + 145
    if hi - lo < 720:
        if toward > 0:
            hi = lo + 720
        else:
            lo = hi - 720
    rect("Metal2", x - 100, lo, x + 100, hi, net)


def stack(x, y, lo, hi, net):
    for level in range(lo, hi):
        via(level, x, y, net)


def pcell(name, params, x, y, rot=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rot, False, x, y)))
    return cell


def um(nm):
    return f"{nm / 1000:g}u"


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
PITCH = 500          # Metal3 track pitch
GAP = 300            # Activ gap between devices: stubs of neighbours 0.6 um apart
# Devices share no diffusion: each stripe needs its own stub lane, and a
# shared stripe between two nets' fingers would have none. The extraction's
# junction areas include the extra diffusion.
RAIL_GAP = 700       # outermost track to its tap strip
tracks = {}          # (channel, net): y
points = {}          # (channel, net): [x of each via onto the track]


class Row:
    """An NMOS row under a PMOS row, with their four channels and two tap strips.

    chan: {"nsd": [...], "ng": [...], "pg": [...], "psd": [...]}, each channel's
    nets from the row outwards (nsd and ng from the NMOS row, pg and psd from
    the PMOS row). sd_shift moves the source/drain channels' tracks, not the
    rows: two rows side by side whose tracks lie half a pitch apart can run
    their tracks into the gap between them at any x."""

    def __init__(self, name, y, nmax, pmax, chan, x0, x1, sd_pitch=PITCH, sd_shift=0):
        self.name, self.x0, self.x1 = name, x0, x1
        self.ptap = y                                    # bottom of the ptap strip
        nsd = chan.get("nsd", [])
        base = y + 1000 + RAIL_GAP                       # outermost N source/drain track
        for k, net in enumerate(reversed(nsd)):
            self.set("nsd", net, base + k * sd_pitch + sd_shift)
        self.yn = base + max(len(nsd) - 1, 0) * sd_pitch + 700   # NMOS active bottom
        ng = chan.get("ng", [])
        first = self.yn + nmax + 1000
        for k, net in enumerate(ng):
            self.set("ng", net, first + k * PITCH)
        pg = chan.get("pg", [])
        last = first + max(len(ng) - 1, 0) * PITCH + 800   # first P gate track, from below
        for k, net in enumerate(reversed(pg)):
            self.set("pg", net, last + k * PITCH)
        self.yp = last + max(len(pg) - 1, 0) * PITCH + 1000    # PMOS active bottom
        psd = chan.get("psd", [])
        base = self.yp + pmax + 850
        for k, net in enumerate(psd):
            self.set("psd", net, base + k * sd_pitch + sd_shift)
        self.ntap = base + max(len(psd) - 1, 0) * sd_pitch + RAIL_GAP   # bottom of the ntap strip
        self.top = self.ntap + 1000 + 240
        # tap strips: the rails (Metal1 of the kit's tap cells)
        pcell("ptap1", {"w": um(x1 - x0), "l": "1u"}, x0, self.ptap)
        pcell("ntap1", {"w": um(x1 - x0), "l": "1u"}, x0, self.ntap)
        drawn["Metal1"].append(("vss", pya.Box(x0 + 160, self.ptap + 30, x1 - 160, self.ptap + 970)))
        drawn["Metal1"].append(("vdd", pya.Box(x0 + 160, self.ntap + 30, x1 - 160, self.ntap + 970)))
        # one well over the PMOS row, its gate pads and its channel, joined to the ntap's
        rect("NWell", x0 - 240, self.yp - 900, x1 + 240, self.ntap + 500)

    def set(self, chan, entry, y):
        """A track's nets: one, or a tuple of nets whose spans do not overlap."""
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            tracks[(self.name + chan, net)] = y

    def track(self, chan, net):
        return tracks[(self.name + chan, net)]


def mos(row, kind, x, fw, l, stripes, gate):
    """One kit transistor at x (Activ's left edge), fingers fw wide.

    stripes: the net of each source/drain stripe from left to right (so a
    mirrored device lists them reversed); gate: the gate's net. A stripe on
    the row's rail goes to its tap on Metal1; others go by Metal2 to their
    track. A device whose every net is the rail is a dummy: its gate is tied
    to its first stripe on Metal1."""
    ng = len(stripes) - 1
    rail = "vss" if kind == "n" else "vdd"
    y0 = row.yn if kind == "n" else row.yp
    pcell("nmos" if kind == "n" else "pmos", {"w": um(fw * ng), "l": um(l), "ng": str(ng)}, x, y0)
    step = 380 + l
    yt = y0 + fw
    for i, net in enumerate(stripes):
        c = x + 150 + i * step
        drawn["Metal1"].append((net, pya.Box(c - 80, y0, c + 80, yt)))
        if net == rail:
            if kind == "n":
                rect("Metal1", c - 80, row.ptap + 500, c + 80, y0 + 10, net)
            else:
                rect("Metal1", c - 80, yt - 10, c + 80, row.ntap + 500, net)
            continue
        if kind == "n":
            yv, ytr = y0 - 100, row.track("nsd", net)
        else:
            yv, ytr = yt + 100, row.track("psd", net)
        rect("Metal1", c - 130, yv - 150, c + 130, yv + 150, net)
        rect("Via1", c - 95, yv - 95, c + 95, yv + 95)
        stub(c, yv, ytr, 1 if kind == "n" else -1, net)
        rect("Via2", c - 95, ytr - 95, c + 95, ytr + 95)
        points.setdefault((row.name + ("nsd" if kind == "n" else "psd"), net), []).append(c)
    dummy = all(net == rail for net in stripes) and gate == rail
    half = max(150, l // 2)
    for j in range(ng):
        g = x + 150 + 80 + 110 + j * step + l // 2      # gate centre
        if kind == "n":
            p0, p1 = yt, yt + 500                     # poly from the active to the pad's top
            pad = (yt + 200, yt + 500)
        else:
            p0, p1 = y0 - 500, y0
            pad = (y0 - 500, y0 - 200)
        rect("GatPoly", g - l // 2, p0, g + l // 2, p1)
        rect("GatPoly", g - half, pad[0], g + half, pad[1])
        yc = (pad[0] + pad[1]) // 2
        rect("Cont", g - 80, yc - 80, g + 80, yc + 80)
        # the Metal1 pad reaches 60 nm past the poly pad, for Metal1's least area
        m1 = (pad[0], pad[1] + 60) if kind == "n" else (pad[0] - 60, pad[1])
        rect("Metal1", g - 130, m1[0], g + 130, m1[1], gate)
        if dummy:
            s = x + 150                                 # tie the gate to the first stripe
            if kind == "n":
                rect("Metal1", s - 80, yt - 10, s + 80, pad[1], gate)
                rect("Metal1", s - 80, pad[0], g, pad[1], gate)
            else:
                rect("Metal1", s - 80, pad[0], s + 80, y0 + 10, gate)
                rect("Metal1", s - 80, pad[0], g, pad[1], gate)
            continue
        rect("Via1", g - 95, yc - 95, g + 95, yc + 95)
        chan = "ng" if kind == "n" else "pg"
        ytr = row.track(chan, gate)
        stub(g, yc, ytr, -1 if kind == "n" else 1, gate)
        rect("Via2", g - 95, ytr - 95, g + 95, ytr + 95)
        points.setdefault((row.name + chan, gate), []).append(g)
    return x + 300 + ng * step


def place(row, kind, x, devices):
    """Devices side by side from x, each (finger width, l, stripes, gate); returns the right end."""
    for fw, l, stripes, gate in devices:
        x = mos(row, kind, x, fw, l, stripes, gate) + GAP
    return x - GAP


def width(devices):
    return sum(300 + (len(s) - 1) * (380 + l) for _, l, s, _ in devices) + GAP * (len(devices) - 1)


def mirrored(devices, names=None):
    """The same devices in the opposite order, each drawn mirrored, with nets renamed."""
    names = names or {}
    return [(fw, l, [names.get(n, n) for n in reversed(s)], names.get(g, g)) for fw, l, s, g in reversed(devices)]


def vertical(net, x, ends):
    """A Metal4 line at x joining the net's tracks at the given (row, channel) ends, or y values."""
    ys = []
    for end in ends:
        if isinstance(end, int):
            ys.append(end)
            continue
        row, chan = end
        y = row.track(chan, net)
        rect("Via3", x - 95, y - 95, x + 95, y + 95)
        rect("Metal4", x - 105, y - 145, x + 105, y + 145, net)
        points.setdefault((row.name + chan, net), []).append(x)
        ys.append(y)
    rect("Metal4", x - 100, min(ys) - 145, x + 100, max(ys) + 145, net)


def to_rail(net, x, row, chan):
    """A gate track on a supply: Metal4 from the track to the row's tap strip."""
    rail = (row.ptap if net == "vss" else row.ntap) + 500
    stack(x, rail, 1, 4, net)
    vertical(net, x, [(row, chan), rail])


def draw_tracks():
    for (chan, net), xs in points.items():
        y = tracks[(chan, net)]
        x0, x1 = min(xs) - 145, max(xs) + 145
        if x1 - x0 < 800:
            x0, x1 = (x0 + x1) // 10 * 5 - 400, (x0 + x1) // 10 * 5 + 400
        rect("Metal3", x0, y - 100, x1, y + 100, net)


# ------------------------------------------------------------------------------
# Block outline and common devices
# ------------------------------------------------------------------------------
X0, X1 = -26400, 26400          # every row's tap strips span the block
L = 130


def dummy(kind, fw, l=L):
    rail = "vss" if kind == "n" else "vdd"
    return (fw, l, [rail, rail], rail)


def centred(row, kind, devices, shift=0):
    """Place a row's devices centred on x = shift."""
    return place(row, kind, shift - width(devices) // 20 * 10, devices)


# ------------------------------------------------------------------------------
# Duty corrector's resistors and capacitors (bottom)
# ------------------------------------------------------------------------------
# Resistors lie across the block, one above the other, each 38.46 um of rppd
# (Rz as three in series). CK's filter pair and CKB's are interleaved as
# Rg1 Rf1 Rf2 Rg2, so the two averages that the corrector compares share a
# centroid; a shorted dummy strip closes the stack at each end. CK enters its
# filter at the left end and CKB at the right, so each reaches its resistor
# by a mirror image of the other's wire. The missing-edge detector's two
# timers (Rta, Rtb) close the stack, each with its MIM on its own side. The
# MIM capacitors sit over the stack: they use only Metal5 and TopMetal1,
# which nothing else here needs.
RLEN = 38460
RPITCH = 1500
R_BASE = 1240 + 800
R_ROWS = ["dummy", "rz3", "rz2", "rz1", "rg1", "rf1", "rf2", "rg2", "rta", "rtb", "dummy"]
R_ENDS = {"rz3": ("rz2", "o1"), "rz2": ("rz2", "rz1"), "rz1": ("cz", "rz1"), "rg1": ("ckf", "ckr"),
          "rf1": ("ckp", "ckr"), "rf2": ("ckbr", "ckn"), "rg2": ("ckbr", "ckbf"), "rta": ("ta", "tap"),
          "rtb": ("tbp", "tb"), "dummy": ("vss", "vss")}
HEAD = RLEN // 2 + 280          # centre of each head's Metal1, either side
rmid = {}                       # resistor: y of its centre line
pcell("ptap1", {"w": um(X1 - X0), "l": "1u"}, X0, 0)
drawn["Metal1"].append(("vss", pya.Box(X0 + 160, 30, X1 - 160, 970)))
for k, name in enumerate(R_ROWS):
    y = R_BASE + k * RPITCH
    pcell("rppd", {"w": "0.5u", "l": um(RLEN), "b": "0"}, RLEN // 2, y, rot=1)
    rmid[name if name != "dummy" else f"dummy{k}"] = y + 250
    for side, net in zip((-1, 1), R_ENDS[name]):
        drawn["Metal1"].append((net, pya.Box(side * HEAD - 150, y + 20, side * HEAD + 150, y + 480)))
R_TOP = R_BASE + (len(R_ROWS) - 1) * RPITCH + 700


def heads_joined(net, side, a, b):
    """Metal1 between the heads of two neighbouring resistors on one side."""
    x = side * HEAD
    rect("Metal1", x - 150, rmid[a], x + 150, rmid[b], net)


heads_joined("rz1", 1, "rz2", "rz1")
heads_joined("rz2", -1, "rz3", "rz2")
heads_joined("ckr", 1, "rg1", "rf1")
heads_joined("ckbr", -1, "rf2", "rg2")
# the dummies' heads: the lower to the tap strip under the stack, the upper to the amplifier row's
for side in (-1, 1):
    rect("Metal1", side * HEAD - 150, 500, side * HEAD + 150, rmid["dummy0"], "vss")

# MIM capacitors over the resistor stack (Metal5 and TopMetal1 only)
CC = 8940                       # Cc, 120 fF: integrator, vc on top, cz below
CD = 5770                       # Cd1, 50 fF: across the filter's pair, ckr on top, ckbr below
CC_X, CC_Y = -14100, R_BASE + 1600
CD_X, CD_Y = 7000, R_BASE + 4500
pcell("cmim", {"w": um(CC), "l": um(CC)}, CC_X, CC_Y)
pcell("cmim", {"w": um(CD), "l": um(CD)}, CD_X, CD_Y)
drawn["Metal5"].append(("cz", pya.Box(CC_X - 600, CC_Y - 600, CC_X + CC + 600, CC_Y + CC + 600)))
drawn["Metal5"].append(("ckbr", pya.Box(CD_X - 600, CD_Y - 600, CD_X + CD + 600, CD_Y + CD + 600)))
# the detector's: Cta and Ctb (75 fF, the timers) at the block's edges, and
# Cr (40 fF, the release) above Ctb, their bottom plates on the vss lines at
# the edges; TopMetal1's wide spacing sets where each island goes
CT, CR = 7070, 5160
CTA_X, CTB_X, CT_Y = X0 + 700, X1 - 700 - CT, R_BASE + 500
CR_X, CR_Y = X1 - 700 - CR, R_BASE + 10160
for x, y, size in ((CTA_X, CT_Y, CT), (CTB_X, CT_Y, CT), (CR_X, CR_Y, CR)):
    pcell("cmim", {"w": um(size), "l": um(size)}, x, y)
    drawn["Metal5"].append(("vss", pya.Box(x - 600, y - 600, x + size + 600, y + size + 600)))


def top_plate(net, x, y, size):
    """TopMetal1 from a MIM's top plate to a TopVia1 on a Metal5 island beside it; returns the island's via point."""
    tx = x + size + 600 + 1400                  # TopVia1 centre, clear of the bottom plate
    ty = y + size // 2
    rect("TopMetal1", x + size // 2, ty - 820, tx + 820, ty + 820)
    rect("TopVia1", tx - 210, ty - 210, tx + 210, ty + 210)
    rect("Metal5", tx - 310, ty - 310, tx + 310 + 600, ty + 310, net)
    via(4, tx + 600, ty, net)
    return tx + 600, ty


def top_plate_left(net, x, y, size):
    """As top_plate, with the island on the capacitor's left."""
    tx = x - 600 - 1400
    ty = y + size // 2
    rect("TopMetal1", tx - 820, ty - 820, x + size // 2, ty + 820)
    rect("TopVia1", tx - 210, ty - 210, tx + 210, ty + 210)
    rect("Metal5", tx - 310 - 600, ty - 310, tx + 310, ty + 310, net)
    via(4, tx - 600, ty, net)
    return tx - 600, ty


def path(layer, net, pts):
    """A 0.2 um wire through the points, each leg horizontal or vertical."""
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        rect(layer, min(xa, xb) - 100, min(ya, yb) - 100, max(xa, xb) + 100, max(ya, yb) + 100, net)


# ------------------------------------------------------------------------------
# Amplifier of the duty corrector
# ------------------------------------------------------------------------------
# The input pair is four fingers each, ABBA ABBA, with dummies of the same
# size at the row's ends; the mirror loads are ABBA too. This row of 2 um
# gates sets the block's width; the long tail device goes at its right end.
AMP = Row("amp", R_TOP + 600, 4000, 2500, {
    "nsd": ["tl", "m", "oa", "nb", "vc"],
    "ng": ["ckbf", "ckf", "nb"],
    "pg": ["m", "o1", "vss"],
    "psd": ["m", "oa", "nb", "vc"]}, X0, X1)
A = (4000, 2000, ["tl", "m"], "ckbf")          # XMo1: m, gate ckbf
B = (4000, 2000, ["tl", "oa"], "ckf")          # XMo2: oa, gate ckf
pair = [A, mirrored([B])[0], B, mirrored([A])[0]]
amp_n = [dummy("n", 4000, 2000)] + pair + pair + [dummy("n", 4000, 2000)]
tail_n = [dummy("n", 1000, 2000), (1000, 2000, ["vc", "vss"], "nb"), (1000, 2000, ["vss", "nb"], "nb"),
          (1000, 2000, ["vss", "vc"], "nb"), (1000, 2000, ["tl", "vss"], "nb"), (1000, 2000, ["vss", "tl"], "nb"),
          dummy("n", 1000, 2000)]
centred(AMP, "n", amp_n + tail_n)
amp_p = [dummy("p", 1000, 2000), (1000, 2000, ["m", "vdd"], "m"), (1000, 2000, ["vdd", "oa"], "m"),
         (1000, 2000, ["oa", "vdd"], "m"), (1000, 2000, ["vdd", "m"], "m"),
         (300, 4000, ["vdd", "nb"], "vss"), (2500, 1000, ["vc", "vdd"], "o1"), dummy("p", 1000, 2000)]
centred(AMP, "p", amp_p)

# ------------------------------------------------------------------------------
# The corrector's hold: switch, missing-edge detector and release
# ------------------------------------------------------------------------------
# Between the amplifier and the clock buffer: the hold switch (an NMOS and a
# PMOS side by side) between the first stage (oa) and the integrator (o1), the filter's ties, the two
# timers' devices, the NOR and the release. CK and CKB gate one timer each,
# an NMOS and a PMOS of the same sizes, so the two clocks stay equally loaded.
CTL = Row("ctl", AMP.top + 600, 1000, 2000, {
    "nsd": ["o1", "oa", "ta", "tb", "sn", "rb", "rn"],
    "ng": ["rn", "ckn", "ckp", "ta", "tb", "nb", "rb"],
    "pg": ["sn", "ckn", "ckp", "ta", "tb", "rb"],
    "psd": ["ckr", "ckbr", "ckf", "ckbf", "tap", "tbp", "nx", "sn", "rb", "rn", "o1", "oa"]}, X0, X1)
ctl_n = [dummy("n", 1000), (1000, L, ["o1", "oa"], "rn"), (1000, L, ["ta", "vss"], "ckn"),
         (1000, L, ["vss", "tb"], "ckp"), (1000, L, ["sn", "vss"], "ta"), (1000, L, ["vss", "sn"], "tb"),
         (500, 4000, ["rb", "vss"], "nb"), (500, L, ["vss", "rn"], "rb"), dummy("n", 1000)]
ctl_p = [dummy("p", 2000), (2000, L, ["ckr", "ckbr", "ckr"], "sn"), (2000, L, ["ckf", "ckbf"], "sn"),
         (500, L, ["tap", "vdd"], "ckn"), (500, L, ["vdd", "tbp"], "ckp"), (2000, L, ["nx", "vdd"], "ta"),
         (2000, L, ["sn", "nx"], "tb"), (2000, L, ["vdd", "rb"], "sn"), (1000, L, ["rn", "vdd"], "rb"),
         (2000, L, ["o1", "oa"], "rb"), dummy("p", 2000)]
centred(CTL, "n", ctl_n)
centred(CTL, "p", ctl_p)

# ------------------------------------------------------------------------------
# Clock buffer and the CK copy (middle)
# ------------------------------------------------------------------------------
# CK's driver, keeper and copy on the left, CKB's driver, keeper and dummy
# chain mirrored on the right, so CK and CKB see the same drains, gates and
# wire; the input stage and the splitter sit between them. Nets whose spans do
# not overlap share a track. In the gate channels CK's track lies beside t1 and
# CKB's beside p1, the drivers' inputs that move with them, and the two are
# kept apart: a complement beside a clock would load it twice its coupling.
CKB_ROW = Row("ck", CTL.top + 600, 2400, 2600, {
    "nsd": [("ck1", "y", "dm1"), ("ckp", "ckn"), ("p1", "t1", "dm2"), ("ck", "x", "dn", "dm3")],
    "ng": [("ck1", "y", "dm2"), "ckp", "t1", "p1", "ckn", ("in", "x", "vc", "vdd", "dm1")],
    "pg": [("ck1", "y", "dm2"), "ckp", "t1", "p1", "ckn", ("in", "x", "vc", "vss", "dm1")],
    "psd": [("ck1", "y", "dm1"), ("ckp", "ckn"), ("p1", "t1", "dm2"), ("ck", "x", "up", "dm3")]}, X0, X1)
ck_n = [dummy("n", 1200), (1200, L, ["ck", "vss"], "ck1"), (600, L, ["vss", "ck1"], "ckp"),
        (1800, L, ["vss", "ckp", "vss"], "p1"), (600, L, ["ckp", "vss"], "ckn"),
        (1200, L, ["vss", "p1"], "y"), (400, L, ["p1", "vss"], "t1"),
        (1200, L, ["vss", "x"], "in"), (1200, L, ["y", "vss"], "x"), (1200, L, ["y", "dn"], "x"), (1200, L, ["dn", "vss"], "vc"),
        (400, L, ["vss", "t1"], "p1"), (1200, L, ["t1", "y"], "vdd"),
        (600, L, ["vss", "ckn"], "ckp"), (1800, L, ["vss", "ckn", "vss"], "t1"), (600, L, ["dm1", "vss"], "ckn"),
        (1200, L, ["vss", "dm2"], "dm1"), (1200, L, ["dm3", "vss"], "dm2"), dummy("n", 1200)]
ck_p = [dummy("p", 1750), (1750, L, ["ck", "vdd"], "ck1"), (900, L, ["vdd", "ck1"], "ckp"),
        (2600, L, ["vdd", "ckp", "vdd"], "p1"), (900, L, ["ckp", "vdd"], "ckn"),
        (1750, L, ["vdd", "p1"], "y"), (600, L, ["p1", "vdd"], "t1"),
        (1750, L, ["vdd", "x"], "in"), (2150, L, ["y", "vdd"], "x"), (2000, L, ["y", "up"], "x"), (2000, L, ["up", "vdd"], "vc"),
        (600, L, ["vdd", "t1"], "p1"), (1750, L, ["t1", "y"], "vss"),
        (900, L, ["vdd", "ckn"], "ckp"), (2600, L, ["vdd", "ckn", "vdd"], "t1"), (900, L, ["dm1", "vdd"], "ckn"),
        (1750, L, ["vdd", "dm2"], "dm1"), (1750, L, ["dm3", "vdd"], "dm2"), dummy("p", 1750)]
centred(CKB_ROW, "n", ck_n)
centred(CKB_ROW, "p", ck_p)

# ------------------------------------------------------------------------------
# The latches: master left, slave right, mirrored about x = 0 (top)
# ------------------------------------------------------------------------------
# Each latch's pairs (data gates, hold gates, inverters of the two sides) are
# common-centroid in one row: side a's fingers at the latch's ends, side b's in
# its middle, so a gradient along the row moves both sides of every pair alike.
K = 6                                           # the latch's k in analog/div2.spice
N_DAT, N_INV, N_HOLD = 400 * K, 500 * K, 250 * K  # fingers: each latch device in two halves
P_DAT, P_INV, P_HOLD = 600 * K, 750 * K, 375 * K


LL = 130


def latch_half(kind, d, db, ck, ckb, q, qb, a, ab):
    """One half of a latch row, left to right: side a then side b."""
    L = LL
    if kind == "n":
        return [(N_DAT, L, [d, a], ck), (N_HOLD, L, [a, q], ckb), (N_INV, L, ["vss", qb], a),
                (N_INV, L, [q, "vss"], ab), (N_HOLD, L, [qb, ab], ckb), (N_DAT, L, [ab, db], ck)]
    return [(P_DAT, L, [d, a], ckb), (P_HOLD, L, [a, q], ck), (P_INV, L, ["vdd", qb], a),
            (P_INV, L, [q, "vdd"], ab), (P_HOLD, L, [qb, ab], ck), (P_DAT, L, [ab, db], ckb)]


def latch_row(kind, d, db, ck, ckb, q, qb, a, ab):
    L = LL
    half = latch_half(kind, d, db, ck, ckb, q, qb, a, ab)
    return half + mirrored(half)


MASTER = dict(d="qb", db="q", ck="ckp", ckb="ckn", q="i", qb="ib", a="ma", ab="mab")
SLAVE = dict(d="i", db="ib", ck="ckn", ckb="ckp", q="q", qb="qb", a="sa", ab="sab")
SLAVE_OF = {MASTER[k]: SLAVE[k] for k in MASTER}


def latch_channels(d, db, ck, ckb, q, qb, a, ab):
    """A latch's four channels, each from its row outwards.

    Source/drain: own output, input, storage, a supply shield, storage,
    input, own complement output on the NMOS side, and the same reversed on
    the PMOS side, so each net is the nearer of its pair on one side and the
    outer on the other, and true and complement (a and ab, q and qb, d and
    db) carry stubs of one length. Each storage node lies beside the input
    that its data gate passes, the shield keeps a and ab apart, and no output
    runs beside its complement. Gates: the clocks keep one
    level in both latches, so their tracks run straight through the gap; a
    lies beside its data clock on the NMOS side and beside its hold clock on
    the PMOS side, ab the other way round, so an edge of CK and CKB kicks a
    and ab alike; a shield keeps a and ab apart here too (their coupling
    counts twice, as they move in opposite directions)."""
    first, second = (a, ab) if ck == "ckp" else (ab, a)
    return {"nsd": [q, d, a, "vss", ab, db, qb], "ng": ["ckp", first, "vss", second, "ckn"],
            "pg": ["ckn", first, "vdd", second, "ckp"], "psd": [qb, db, ab, "vdd", a, d, q]}


CENTRE = 2800         # half the gap between the latches: CK and CKB, and the four phases' jumpers
SD_PITCH = 1000       # source/drain tracks: twice the usual pitch, for less coupling
LAT_Y = CKB_ROW.top + 600


def latch(side, names):
    """One latch over its own span: the master at side -1 (left), the slave at side +1.

    The slave is the master mirrored about x = 0 with its nets renamed, so the
    two latches are one drawing. Each has a dummy at both of its ends, the
    inner ones too: the gap would otherwise leave its inner data-gate fingers
    unlike its outer ones. Returns the row and the latch's outer end."""
    x0, x1 = (X0, 0) if side < 0 else (0, X1)
    row = Row("lat" + names["a"], LAT_Y, N_INV, P_INV, latch_channels(**names), x0, x1,
              sd_pitch=SD_PITCH)
    for kind, fw in (("n", N_INV), ("p", P_INV)):
        devices = [dummy(kind, fw, LL)] + latch_row(kind, **names) + [dummy(kind, fw, LL)]
        if side < 0:
            place(row, kind, -CENTRE - width(devices), devices)
        else:
            place(row, kind, CENTRE, mirrored(devices))
    outer = side * (CENTRE + width([dummy("n", N_INV, LL)] * 2 + latch_row("n", **names)))
    # the shields: to their rails over the inner dummies, along the whole latch
    x = side * (CENTRE + 500)
    for net, chans, rail in (("vss", ("nsd", "ng"), row.ptap + 500), ("vdd", ("psd", "pg"), row.ntap + 500)):
        stack(x, rail, 1, 4, net)
        vertical(net, x, [(row, c) for c in chans] + [rail])
        for chan in chans:
            points[(row.name + chan, net)].append(outer - side * 200)
    return row, outer


LATM, LAT_LEFT = latch(-1, MASTER)
LATS, _ = latch(1, SLAVE)

# ------------------------------------------------------------------------------
# Lines between channels and rows (Metal4)
# ------------------------------------------------------------------------------
BLOCK_TOP = LATM.top
ALL = ("nsd", "ng", "pg", "psd")
# CK and CKB: a symmetric pair from the filter's resistors up to the latches.
# The filter taps the same two lines that clock the latches, so the duty it
# holds is the duty that the latches see, wire and all.
CK_X = 1100
vertical("ckp", -CK_X, [rmid["rf1"], (CTL, "ng"), (CTL, "pg"), (CKB_ROW, "nsd"), (CKB_ROW, "ng"), (CKB_ROW, "pg"), (CKB_ROW, "psd"),
                        (LATM, "ng"), (LATM, "pg"), (LATS, "ng"), (LATS, "pg")])
vertical("ckn", CK_X, [rmid["rf2"], (CTL, "ng"), (CTL, "pg"), (CKB_ROW, "nsd"), (CKB_ROW, "ng"), (CKB_ROW, "pg"), (CKB_ROW, "psd"),
                       (LATM, "ng"), (LATM, "pg"), (LATS, "ng"), (LATS, "pg")])
# each latch's inner nodes: one line each near the latch's middle, mirrored
MID = (LAT_LEFT - CENTRE) // 2
for net, x in (("ma", MID - 700), ("mab", MID + 700)):
    vertical(net, x, [(LATM, c) for c in ALL])
    vertical(SLAVE_OF[net], -x, [(LATS, c) for c in ALL])
# the clock buffer's nodes, each on one line through the row's channels
for net, x, chans in (("ck", -10200, ("nsd", "psd")), ("ck1", -8700, ALL), ("p1", -5100, ALL), ("y", -3900, ALL),
                      ("in", -2900, ("ng", "pg")), ("x", -1700, ALL), ("t1", 4600, ALL),
                      ("dm1", 7600, ALL), ("dm2", 9000, ALL), ("dm3", 9900, ("nsd", "psd"))):
    vertical(net, x, [(CKB_ROW, c) for c in chans])
to_rail("vdd", 2600, CKB_ROW, "ng")             # the always-on gate of the splitter's pass pair
to_rail("vss", 3400, CKB_ROW, "pg")
to_rail("vss", 12000, AMP, "pg")                # the bias reference, gate on vss
# the amplifier's nodes
vertical("m", -5500, [(AMP, "nsd"), (AMP, "pg"), (AMP, "psd")])
vertical("nb", 10000, [(AMP, "nsd"), (AMP, "ng"), (AMP, "psd"), (CTL, "ng")])
vertical("oa", 3500, [(AMP, "nsd"), (AMP, "psd"), (CTL, "nsd"), (CTL, "psd")])

# the duty corrector's loop: vc from the integrator's capacitor to the amplifier's output and the mid stage
cc_top = top_plate("vc", CC_X, CC_Y, CC)
via(3, *cc_top, "vc")
VC_X = 2100                     # clear of CKB's line: vc runs beside it for the whole amplifier row
path("Metal3", "vc", [cc_top, (VC_X, cc_top[1])])
via(3, VC_X, cc_top[1], "vc")
vertical("vc", VC_X, [cc_top[1], (AMP, "nsd"), (AMP, "psd"), (CKB_ROW, "ng"), (CKB_ROW, "pg")])
# o1 from the integrator's zero resistor to the amplifier
o1_head = (HEAD, rmid["rz3"])
stack(*o1_head, 1, 3, "o1")
path("Metal3", "o1", [o1_head, (2800, o1_head[1])])
via(3, 2800, o1_head[1], "o1")
vertical("o1", 2800, [o1_head[1], (AMP, "pg"), (CTL, "nsd"), (CTL, "psd")])
# cz: the zero resistor to the capacitor's bottom plate
stack(-HEAD, rmid["rz1"], 1, 3, "cz")
stack(CC_X, rmid["rz1"], 3, 5, "cz")
path("Metal3", "cz", [(-HEAD, rmid["rz1"]), (CC_X, rmid["rz1"])])
# the filter: CK and CKB in, the averages out to the amplifier's gates
for net, side, row in (("ckp", -1, "rf1"), ("ckn", 1, "rf2")):
    stack(side * HEAD, rmid[row], 1, 3, net)
    via(3, side * CK_X, rmid[row], net)
    path("Metal3", net, [(side * HEAD, rmid[row]), (side * CK_X, rmid[row])])
for net, side, row in (("ckf", -1, "rg1"), ("ckbf", 1, "rg2")):
    stack(side * HEAD, rmid[row], 1, 4, net)
    vertical(net, side * HEAD, [rmid[row], (AMP, "ng"), (CTL, "psd")])
stack(-HEAD, rmid["rg2"], 1, 3, "ckbr")
stack(CD_X, rmid["rg2"], 3, 5, "ckbr")
path("Metal3", "ckbr", [(-HEAD, rmid["rg2"]), (CD_X, rmid["rg2"])])
cd_top = top_plate("ckr", CD_X, CD_Y, CD)
via(3, cd_top[0], rmid["rf1"], "ckr")
rect("Metal4", cd_top[0] - 100, rmid["rf1"] - 145, cd_top[0] + 100, cd_top[1] + 145, "ckr")
stack(HEAD, rmid["rf1"], 1, 3, "ckr")
path("Metal3", "ckr", [(cd_top[0], rmid["rf1"]), (HEAD, rmid["rf1"])])
# the filter's nodes up to their ties in the hold row
CKBR_X, CKR_X = -17500, 17000
via(3, CKBR_X, rmid["rg2"], "ckbr")
vertical("ckbr", CKBR_X, [rmid["rg2"], (CTL, "psd")])
path("Metal3", "ckr", [(HEAD, rmid["rf1"]), (CKR_X, rmid["rf1"])])
via(3, CKR_X, rmid["rf1"], "ckr")
vertical("ckr", CKR_X, [rmid["rf1"], (CTL, "psd")])
# the detector: each timer's resistor head and capacitor to its devices
TA_X, TAP_X = -16030, 14500
ta_top = top_plate("ta", CTA_X, CT_Y, CT)
tb_top = top_plate_left("tb", CTB_X, CT_Y, CT)
for net, head_side, row, x, plate in (("ta", -1, "rta", TA_X, ta_top), ("tb", 1, "rtb", -TA_X, tb_top)):
    stack(head_side * HEAD, rmid[row], 1, 3, net)
    path("Metal3", net, [(head_side * HEAD, rmid[row]), (x, rmid[row])])
    via(3, x, rmid[row], net)
    vertical(net, x, [plate[1], rmid[row], (CTL, "nsd"), (CTL, "ng"), (CTL, "pg")])
for net, head_side, row, x in (("tap", 1, "rta", TAP_X), ("tbp", -1, "rtb", -TAP_X)):
    stack(head_side * HEAD, rmid[row], 1, 3, net)
    path("Metal3", net, [(head_side * HEAD, rmid[row]), (x, rmid[row])])
    via(3, x, rmid[row], net)
    vertical(net, x, [rmid[row], (CTL, "psd")])
# the release: Cr's top plate up to the hold row; its bottom plate, and the
# timers', on vss
rb_top = top_plate_left("rb", CR_X, CR_Y, CR)
vertical("rb", rb_top[0], [rb_top[1], (CTL, "nsd"), (CTL, "ng"), (CTL, "pg"), (CTL, "psd")])
for x, y in ((X0 + 400, CT_Y + CT // 2), (X1 - 400, CT_Y + CT // 2), (X1 - 400, CR_Y + CR // 2)):
    via(4, x, y, "vss")
# the hold row's own nodes
vertical("sn", -8000, [(CTL, "nsd"), (CTL, "pg"), (CTL, "psd")])
vertical("rn", -9000, [(CTL, "nsd"), (CTL, "ng"), (CTL, "psd")])
# the upper dummy resistor's heads to the amplifier row's tap strip
for side in (-1, 1):
    rect("Metal1", side * HEAD - 150, rmid[f"dummy{len(R_ROWS) - 1}"], side * HEAD + 150, AMP.ptap + 500, "vss")

# ------------------------------------------------------------------------------
# Supplies: every tap strip joined by Metal4 at both edges
# ------------------------------------------------------------------------------
RAILS = {"vss": [500] + [row.ptap + 500 for row in (AMP, CTL, CKB_ROW, LATM)],
         "vdd": [row.ntap + 500 for row in (AMP, CTL, CKB_ROW, LATM)]}
for net, inset in (("vss", 400), ("vdd", 1100)):
    for x in (X0 + inset, X1 - inset):
        for y in RAILS[net]:
            stack(x, y, 1, 4, net)
        vertical(net, x, RAILS[net])

# The cross pairs. Each phase's jumper is one Metal4 line in the gap, from the
# lowest source/drain track to the highest; it takes its own output's tracks
# where they run into the gap, on their levels (the outermost and innermost:
# I and Q meet one level from the left and the right, IB and QB the other).
# An input's tracks leave its latch on their own levels and step at the
# latch's edge, by a short Metal4 line, onto levels of the gap that the
# latches' storage nodes and shields leave free there, one for each input,
# on which they run to their jumpers. So all four cross alike in both
# channels, and the slave's gap is the master's mirrored; only the four free
# levels differ, half a pitch apart. The jumpers are mirrored, I and Q
# beside CK and CKB, IB and QB outside them.
JUMP = {"i": -1700, "q": 1700, "ib": -2300, "qb": 2300}
STEP_X = 2750                   # the inputs' steps, at each latch's edge
RUN = {"qb": 2.0, "i": 2.5, "q": 3.5, "ib": 4.0}     # the inputs' gap levels, NMOS side; the PMOS side's reversed
RECEIVER = {"qb": (LATM, -1), "q": (LATM, -1), "i": (LATS, 1), "ib": (LATS, 1)}


def gap_level(chan, k):
    """y of level k (from the row outwards, fractions allowed) of a latch channel."""
    first = latch_channels(**MASTER)[chan]
    y0, y1 = LATM.track(chan, first[0]), LATM.track(chan, first[1])
    return round(y0 + k * (y1 - y0))


def via34(x, y, net):
    rect("Via3", x - 95, y - 95, x + 95, y + 95)
    rect("Metal4", x - 105, y - 145, x + 105, y + 145, net)


ends = [gap_level(c, k) for c in ("nsd", "psd") for k in (0, 6)]
for net, x in JUMP.items():
    own = LATS if net in ("q", "qb") else LATM
    row, side = RECEIVER[net]
    runs = [gap_level("nsd", RUN[net]), gap_level("psd", 6 - RUN[net])]
    vertical(net, x, [(own, "nsd"), (own, "psd"), min(ends), max(ends)])
    for chan, y in zip(("nsd", "psd"), runs):
        xs = side * STEP_X
        rect("Metal3", min(x, xs) - 145, y - 100, max(x, xs) + 145, y + 100, net)
        via34(x, y, net)
        via34(xs, y, net)
        vertical(net, xs, [(row, chan), y])

# The four phases leave at the top edge from the latches' outer ends,
# mirrored. The jumpers already join each output's two tracks, so an exit
# starts on the PMOS side's track; each starts at the lower of the two own
# outputs' levels, so all four are as long as each other.
EXIT = -LAT_LEFT + 700
LOWEST = min(LATM.track("psd", n) for n in ("i", "ib"))
OUTS = {"i": -EXIT, "ib": -EXIT + 1500, "qb": EXIT - 1500, "q": EXIT}
for net, x in OUTS.items():
    own = LATM if x < 0 else LATS
    vertical(net, x, [(own, "psd"), LOWEST, BLOCK_TOP])
# true and complement wires equally long: in each latch its own outputs'
# tracks span the same x, its inputs' the same (d reaches the data gates at
# the latch's ends, db those in its middle), and so do a's and ab's
for row, pairs in ((LATM, (("i", "ib"), ("qb", "q"), ("ma", "mab"))), (LATS, (("q", "qb"), ("i", "ib"), ("sa", "sab")))):
    for chan in ALL:
        for pair in pairs:
            keys = [(row.name + chan, n) for n in pair]
            if not all(k in points for k in keys):
                continue
            xs = sum((points[k] for k in keys), [])
            for k in keys:
                points[k] += [min(xs), max(xs)]
# ------------------------------------------------------------------------------
# Ports: labels on metal in the top cell
# ------------------------------------------------------------------------------
LABEL = {"Metal1": (8, 25), "Metal3": (30, 25), "Metal4": (50, 25)}


def label(net, layer, x, y):
    top.shapes(ly.layer(*LABEL[layer])).insert(pya.Text(net, x, y))


# in (from the DCO) and ck (to the TDC) leave at the left edge on their tracks
for net, chan in (("in", "ng"), ("ck", "nsd")):
    points[("ck" + chan, net)].append(X0 + 145)
    label(net, "Metal3", X0 + 200, CKB_ROW.track(chan, net))
for net, x in OUTS.items():
    label(net, "Metal4", x, BLOCK_TOP - 200)
label("vdd", "Metal1", -10000, LATM.ntap + 500)
label("vss", "Metal1", 0, 500)

draw_tracks()

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------


def check_shorts():
    """No two nets' wires closer than their metal's spacing (the drawing's own check)."""
    bad = 0
    for layer, shapes in drawn.items():
        nets = {}
        for net, b in shapes:
            nets.setdefault(net, pya.Region()).insert(b)
        names = sorted(nets)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                pairs = nets[a].merged().separation_check(nets[b].merged(), SPACE[layer])
                touching = nets[a].merged() & nets[b].merged()
                if pairs.count() or not touching.is_empty():
                    bad += 1
                    where = (touching.bbox() if not touching.is_empty() else pairs.bbox())
                    print(f"short or too close on {layer}: {a} and {b} near {where}")
    return bad


bad = check_shorts()
if bad:
    raise RuntimeError(f"{bad} pairs of nets too close; no GDS written")
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"wrote {OUT}: {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")
