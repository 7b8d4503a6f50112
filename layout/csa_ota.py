# ---------------------------------------------------------------------------
# csa_ota.py                   CSA folded-cascode OTA layout
# ---------------------------------------------------------------------------
"""Draws csa_ota into the GDS named on the command line."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ------------------------------------------------------------------ grid
PITCH    = 0.70     # track pitch, Metal3 tracks and Metal4 trunks
TRACK_W  = 0.30
DROP_W   = 0.26     # Metal2 from a pin to its track
TRUNK_W  = 0.30
GAP      = 1.00     # Activ to Activ inside a row
TAP_GAP  = 1.50     # Activ of a device to its row's tap
ROW_GAP  = 1.10     # last track below a row to its Activ
GATE_UP  = 0.45     # gate contact above the Activ
FIRST_UP = 1.30     # first gate track above the tallest Activ


class Leaf:
    """Rows of devices between horizontal Metal3 tracks, joined by Metal4 trunks."""

    def __init__(self, name):
        self.cell = kit.Cell(name)
        self.y = 0.0
        self.tracks = []          # [net, y, xs]
        self.trunks = {}          # net -> x positions
        self.shields = []         # tracks that span the whole leaf
        self.xmin = 0.0
        self.xmax = 0.0

    # -------------------------------------------------------------- tracks
    def channel(self, nets, shield=None):
        """One track for each net, upwards from the cursor; returns {net: index}.

        A shield net puts a whole-width track below and above the others.
        """
        index = {}
        for net in [shield] + nets + [shield] if shield else nets:
            self.y += PITCH
            self.tracks.append([net, self.y, []])
            if net == shield:
                self.shields.append(len(self.tracks) - 1)
            else:
                index[net] = len(self.tracks) - 1
        return index

    def hit(self, track, x):
        self.tracks[track][2].append(x)
        self.xmin = min(self.xmin, x)
        self.xmax = max(self.xmax, x)

    def drop(self, track, x, y):
        """Metal2 from a Via1 at (x, y) to its track, Via2 on the track."""
        c = self.cell
        ty = self.tracks[track][1]
        c.box("Metal2", x - DROP_W / 2, min(y, ty) - 0.10, x + DROP_W / 2, max(y, ty) + 0.10)
        c.via("Metal2", "Metal3", x, ty)
        self.hit(track, x)

    # -------------------------------------------------------------- devices
    def mos(self, kind, w, l, ng, x, y0, nets, sd, gates=None, mirror=False):
        """One nmosHV or pmosHV with its lower left Activ corner at (x, y0).

        nets is (drain, gate, source); sd and gates map nets to track indices.
        A dummy (gates None) gets its gate tied to its strips on Metal1.
        """
        c = self.cell
        drain, gate, source = nets
        c.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y0)
        h = round(w / ng, 3)

        # The PCell puts its contact strips l + 0.38 apart, the first at x + 0.15.
        step = l + 0.38
        strips = [x + 0.15 + i * step for i in range(ng + 1)]
        polys = [x + 0.34 + i * step for i in range(ng)]

        # source and drain strips down to their tracks
        order = [drain, source] if mirror else [source, drain]
        yv = y0 + min(0.25, h / 2)
        for i, xs in enumerate(strips):
            c.via("Metal1", "Metal2", xs, yv)
            self.drop(sd[order[i % 2]], xs, yv)

        # gate contacts above the Activ
        yc = y0 + h + GATE_UP
        for xp in polys:
            xg = xp + l / 2
            c.box("GatPoly", xp, y0 + h, xp + l, yc + 0.15)
            if gates is None:
                c.via("GatPoly", "Metal1", xg, yc)
            else:
                c.via("GatPoly", "Metal2", xg, yc)
                self.drop(gates[gate], xg, yc)
            c.box("Metal1", xg - 0.25, yc - 0.15, xg + 0.25, yc + 0.15)

        # dummy: gate and both strips on one Metal1 bar
        if gates is None:
            c.box("Metal1", strips[0] - 0.08, y0 + h - 0.40, strips[-1] + 0.08, yc + 0.15)

    def tap(self, kind, x, y0, track):
        """A ptap1 or ntap1 with its lower left corner at (x, y0), tied to a track."""
        c = self.cell
        if kind == "ptap1":
            c.place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, y0)
            xc, yc = x + 0.39, y0 + 0.39
        else:
            c.place("ntap1", {"w": "1u", "l": "1u"}, x, y0)
            xc, yc = x + 0.50, y0 + 0.50
        c.via("Metal1", "Metal2", xc, yc)
        self.drop(track, xc, yc)

    # -------------------------------------------------------------- trunks
    def trunk(self, net, *xs):
        self.trunks[net] = list(xs)

    def finish(self):
        """Draws every track and the trunks that join a net's tracks."""
        c = self.cell
        for net, y, xs in self.tracks:
            ends = xs + self.trunks.get(net, [])
            c.box("Metal3", min(ends) - 0.25, y - TRACK_W / 2, max(ends) + 0.25, y + TRACK_W / 2)
        for net, xs in self.trunks.items():
            ys = [y for n, y, _ in self.tracks if n == net]
            for x in xs:
                c.box("Metal4", x - TRUNK_W / 2, min(ys) - 0.20, x + TRUNK_W / 2, max(ys) + 0.20)
                for y in ys:
                    c.via("Metal3", "Metal4", x, y)

    def label(self, net):
        """A label at the left end of the first track of a net."""
        for n, y, xs in self.tracks:
            if n == net:
                self.cell.label("Metal3", net, min(xs), y)
                return
        raise KeyError(net)


def row(leaf, devices, sd, gates, y0):
    for _, kind, w, l, ng, x, nets, mirror in devices:
        leaf.mos(kind, w, l, ng, x, y0, nets, sd, gates, mirror)


def span(widths, x0):
    """Left edges of Activ boxes placed from x0 with GAP between them."""
    edges = []
    for size in widths:
        edges.append(x0)
        x0 += size + GAP
    return edges


def width(l, ng=1):
    return ng * (l + 0.38) + 0.30


def pin_stack(c, x, y):
    """Metal5 down to a Metal3 track; the lone Metal4 pad needs its area."""
    c.via("Metal3", "Metal5", x, y)
    c.box("Metal4", x - 0.20, y - 0.35, x + 0.20, y + 0.35)


def build(path):
    leaf = Leaf("csa_ota")
    c = leaf.cell
    N, P = "nmosHV", "pmosHV"

    # -------------------------------------------------------------- row A: sinks, cascodes, tail, bias
    sd = leaf.channel(["VSS", "IBN", "VBP", "TAIL", "DP", "DN", "OUTP", "OUTN", "VBPC", "VBNC"])
    y0 = leaf.y + ROW_GAP
    pair = width(2)
    xn1 = GAP / 2
    xn3 = xn1 + pair + GAP
    xb6 = xn3 + pair + GAP
    xm0 = -xb6 - width(2, 2)
    xb2 = xm0 - GAP - width(2)
    xb1 = xb2 - GAP - width(2)
    xb5 = xb6 + width(2) + GAP
    devices = [
        ("XMB1", N, 2, 2, 1, xb1, ("IBN", "IBN", "VSS"), False),
        ("XMB2", N, 2, 2, 1, xb2, ("VBP", "IBN", "VSS"), False),
        ("XM0", N, 16, 2, 2, xm0, ("TAIL", "IBN", "VSS"), False),
        ("XMN3", N, 8, 2, 1, -xn3 - pair, ("OUTP", "VBNC", "DP"), True),
        ("XMN1", N, 6, 2, 1, -xn1 - pair, ("DP", "CMFB", "VSS"), True),
        ("XMN2", N, 6, 2, 1, xn1, ("DN", "CMFB", "VSS"), False),
        ("XMN4", N, 8, 2, 1, xn3, ("OUTN", "VBNC", "DN"), False),
        ("XMB6", N, 2, 2, 1, xb6, ("VBPC", "IBN", "VSS"), False),
        ("XMB5", N, 1, 7, 1, xb5, ("VBNC", "VBNC", "VSS"), False),
    ]
    top = max(d[2] / d[4] for d in devices)
    leaf.y = y0 + top + FIRST_UP - PITCH
    gates = leaf.channel(["IBN", "VBNC", "CMFB"])
    row(leaf, devices, sd, gates, y0)
    ax0, ax1 = xb1, xb5 + width(7)
    leaf.tap("ptap1", ax0 - TAP_GAP - 0.78, y0, sd["VSS"])
    leaf.tap("ptap1", ax1 + TAP_GAP, y0, sd["VSS"])
    c.box("ThickGateOx", ax0 - 0.40, y0 - 0.60, ax1 + 0.40, y0 + top + 0.90)

    # -------------------------------------------------------------- rows B: input cross-quad
    # Row B1 holds XM1A and XM2A, row B2 XM2B and XM1B, so each side's halves
    # sit on opposite diagonals; a dummy closes each row end.
    quad = width(1)
    xq = [-GAP / 2 - quad, -1.5 * GAP - 2 * quad]       # inner, outer (left half)
    # The second row swaps the order of the paired tracks, and VSS shields
    # the gate tracks, so INP and INN see the same neighbours.
    for left, right, pair_sd, pair_g in (
            (("XM1A", "FN", "INP"), ("XM2A", "FP", "INN"), ["FP", "FN"], ["INP", "INN"]),
            (("XM2B", "FP", "INN"), ("XM1B", "FN", "INP"), ["FN", "FP"], ["INN", "INP"])):
        sd = leaf.channel(["VSS", "TAIL"] + pair_sd)
        y0 = leaf.y + ROW_GAP
        leaf.y = y0 + 10 + FIRST_UP - PITCH
        gates = leaf.channel(pair_g, shield="VSS")
        devices = [
            ("dummy", N, 10, 1, 1, xq[1], ("VSS", "VSS", "VSS"), False),
            (left[0], N, 10, 1, 1, xq[0], (left[1], left[2], "TAIL"), False),
            (right[0], N, 10, 1, 1, -xq[0] - quad, (right[1], right[2], "TAIL"), True),
            ("dummy", N, 10, 1, 1, -xq[1] - quad, ("VSS", "VSS", "VSS"), False),
        ]
        for name, kind, w, l, ng, x, nets, mirror in devices:
            dummy = name == "dummy"
            leaf.mos(kind, w, l, ng, x, y0, nets, sd, None if dummy else gates, mirror)
        bx0, bx1 = xq[1], -xq[1]
        leaf.tap("ptap1", bx0 - TAP_GAP - 0.78, y0, sd["VSS"])
        leaf.tap("ptap1", bx1 + TAP_GAP, y0, sd["VSS"])
        c.box("ThickGateOx", bx0 - 0.40, y0 - 0.60, bx1 + 0.40, y0 + 10 + 0.90)

    # -------------------------------------------------------------- row C: PMOS sources, cascodes, bias
    sd = leaf.channel(["AVDD", "VBP", "FP", "OUTP", "OUTN", "FN", "VBNC", "VBPC"])
    y0 = leaf.y + ROW_GAP + 0.40
    leaf.y = y0 + 8 + FIRST_UP - PITCH
    gates = leaf.channel(["VBP", "VBPC"])
    src = width(2, 3)
    cas = width(1)
    xp1 = -GAP / 2 - src
    xp3 = xp1 - GAP - cas
    xb4 = xp3 - GAP - width(2)
    xb3 = xb4 - GAP - width(2)
    xb7 = -xp3 + GAP
    devices = [
        ("XMB3", P, 3.5, 2, 1, xb3, ("VBP", "VBP", "AVDD"), False),
        ("XMB4", P, 3.5, 2, 1, xb4, ("VBNC", "VBP", "AVDD"), False),
        ("XMP3", P, 8, 1, 1, xp3, ("OUTP", "VBPC", "FP"), True),
        ("XMP1", P, 24, 2, 3, xp1, ("FP", "VBP", "AVDD"), True),
        ("XMP2", P, 24, 2, 3, -xp1 - src, ("FN", "VBP", "AVDD"), False),
        ("XMP4", P, 8, 1, 1, -xp3 - cas, ("OUTN", "VBPC", "FN"), False),
        ("XMB7", P, 1, 3.5, 1, xb7, ("VBPC", "VBPC", "AVDD"), False),
    ]
    row(leaf, devices, sd, gates, y0)
    cx0, cx1 = xb3, xb7 + width(3.5)
    leaf.tap("ntap1", cx0 - TAP_GAP - 1.0, y0, sd["AVDD"])
    leaf.tap("ntap1", cx1 + TAP_GAP, y0, sd["AVDD"])
    c.box("NWell", cx0 - TAP_GAP - 1.4, y0 - 0.70, cx1 + TAP_GAP + 1.4, y0 + 8 + 1.0)
    c.box("ThickGateOx", cx0 - 0.70, y0 - 0.70, cx1 + 0.70, y0 + 8 + 1.0)

    # -------------------------------------------------------------- row D: NMOS CMFB switches
    sd = leaf.channel(["VSS", "CMFB", "BP", "BN", "IBN", "AP", "AN", "VOCM", "OUTP", "OUTN"])
    y0 = leaf.y + ROW_GAP
    leaf.y = y0 + 0.6 + FIRST_UP - PITCH
    gates = leaf.channel(["PH1", "PH2"])
    sw = width(0.45)
    xs = span([sw] * 4, GAP / 2)          # right half, inner first
    left = [("XS1N", "AP", "PH1", "VOCM"), ("XS5N", "AP", "PH2", "OUTP"),
            ("XS3", "BP", "PH1", "IBN"), ("XS7", "BP", "PH2", "CMFB")]
    right = [("XS2N", "AN", "PH1", "VOCM"), ("XS6N", "AN", "PH2", "OUTN"),
             ("XS4", "BN", "PH1", "IBN"), ("XS8", "BN", "PH2", "CMFB")]
    devices = []
    for x, (name_l, *nets_l), (name_r, *nets_r) in zip(xs, left, right):
        devices.append((name_l, N, 0.6, 0.45, 1, -x - sw, nets_l, True))
        devices.append((name_r, N, 0.6, 0.45, 1, x, nets_r, False))
    row(leaf, devices, sd, gates, y0)
    dx1 = xs[-1] + sw
    leaf.tap("ptap1", -dx1 - TAP_GAP - 0.78, y0 - 0.09, sd["VSS"])
    leaf.tap("ptap1", dx1 + TAP_GAP, y0 - 0.09, sd["VSS"])
    c.box("ThickGateOx", -dx1 - 0.40, y0 - 0.60, dx1 + 0.40, y0 + 0.6 + 0.90)

    # -------------------------------------------------------------- row E: PMOS CMFB switches
    sd = leaf.channel(["AVDD", "AP", "AN", "VOCM", "OUTP", "OUTN"])
    y0 = leaf.y + ROW_GAP + 0.60
    leaf.y = y0 + 0.6 + FIRST_UP - PITCH
    gates = leaf.channel(["PH1B", "PH2B"])
    xs = span([sw] * 2, GAP / 2)
    left = [("XS1P", "AP", "PH1B", "VOCM"), ("XS5P", "AP", "PH2B", "OUTP")]
    right = [("XS2P", "AN", "PH1B", "VOCM"), ("XS6P", "AN", "PH2B", "OUTN")]
    devices = []
    for x, (name_l, *nets_l), (name_r, *nets_r) in zip(xs, left, right):
        devices.append((name_l, P, 0.6, 0.45, 1, -x - sw, nets_l, True))
        devices.append((name_r, P, 0.6, 0.45, 1, x, nets_r, False))
    row(leaf, devices, sd, gates, y0)
    ex1 = xs[-1] + sw
    leaf.tap("ntap1", -ex1 - TAP_GAP - 1.0, y0 - 0.2, sd["AVDD"])
    leaf.tap("ntap1", ex1 + TAP_GAP, y0 - 0.2, sd["AVDD"])
    c.box("NWell", -ex1 - TAP_GAP - 1.4, y0 - 0.70, ex1 + TAP_GAP + 1.4, y0 + 0.6 + 1.0)
    c.box("ThickGateOx", -ex1 - 0.70, y0 - 0.70, ex1 + 0.70, y0 + 0.6 + 1.0)

    # -------------------------------------------------------------- row F: CMFB capacitors
    # Sense pair in the middle, refresh pair outside, mirrored about x = 0.
    # The top plate (first terminal) leaves on TopMetal1 through a TopVia1
    # landing below the bottom plate, the bottom plate on its own Metal5.
    pins = leaf.channel(["OUTP", "OUTN", "CMFB", "AP", "AN", "BP", "BN"])
    size = 8.1
    y0 = leaf.y + 4.0
    caps = [("XCC1", -6.0, "OUTP", "CMFB"), ("XCC2", 6.0, "OUTN", "CMFB"),
            ("XCS1", -18.0, "AP", "BP"), ("XCS2", 18.0, "AN", "BN")]
    for _, cx, top_net, bottom_net in caps:
        x = cx - size / 2
        c.place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, y0)
        outer = -1 if cx < 0 else 1
        xt = cx + outer * 2.5
        xb = cx - outer * 1.0
        yl = y0 - 2.4

        # top plate
        c.box("TopMetal1", xt - 0.82, yl - 0.82, xt + 0.82, y0 + 1.2)
        c.via("Metal5", "TopMetal1", xt, yl)
        ty = leaf.tracks[pins[top_net]][1]
        c.box("Metal5", xt - 0.20, ty - 0.30, xt + 0.20, yl)
        pin_stack(c, xt, ty)
        leaf.hit(pins[top_net], xt)

        # bottom plate
        by = leaf.tracks[pins[bottom_net]][1]
        c.box("Metal5", xb - 0.20, by - 0.30, xb + 0.20, y0)
        pin_stack(c, xb, by)
        leaf.hit(pins[bottom_net], xb)

    # -------------------------------------------------------------- trunks
    # Paired nets leave on mirrored columns at the sides, balanced nets on
    # the axis (CMFB on two trunks, one each side of it).
    edge = max(-leaf.xmin, leaf.xmax) + 1.2
    xl, xr = -edge, edge
    for track in leaf.shields:
        leaf.hit(track, xl - 5 * PITCH)
        leaf.hit(track, xr + 5 * PITCH)
    for i, (p_net, n_net) in enumerate((("OUTP", "OUTN"), ("FP", "FN"), ("INP", "INN"),
                                        ("AP", "AN"), ("BP", "BN"), ("VSS", "AVDD"),
                                        ("IBN", "VBNC"), ("VBP", "VBPC"))):
        leaf.trunk(p_net, xl - i * PITCH)
        leaf.trunk(n_net, xr + i * PITCH)
    leaf.trunk("TAIL", 0.0)
    leaf.trunk("VOCM", 0.0)
    leaf.trunk("CMFB", -0.8, 0.8)
    leaf.finish()

    # -------------------------------------------------------------- labels
    for net in ("AVDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "IBN",
                "PH1", "PH1B", "PH2", "PH2B", "CMFB", "DP", "DN", "FP", "FN", "TAIL"):
        leaf.label(net)

    c.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/csa_ota.gds")
