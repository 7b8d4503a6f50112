# ---------------------------------------------------------------------------
# decc_sw.py                   DECC storage pair and far-plate switches
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ------------------------------------------------------------------ floorplan
PITCH  = 2.0            # transistor columns
Y_NMOS = 5.0            # NMOS active, bottom edge
Y_PMOS = 9.0            # PMOS active, bottom edge
Y_GN   = 4.5            # NMOS gate contacts
Y_GP   = 11.5           # PMOS gate contacts
Y_MIM  = 16.6           # MIM layer, bottom edge
MIM_W  = 9.16 
MIM_GAP = 1.0           # between the bottom plates

# Strip centres of a one-finger device, from its origin
LEFT, GATE, RIGHT = 0.15, 0.565, 0.98

# Metal3 tracks (y) below, between and above the transistor rows
TRACKS = {
    "PH1D":  3.7, "PH2":   3.2, "REFON": 2.7, "SRCON": 2.2, "SRCHB": 1.7, "SRCH": 1.2,
    "FARP":  6.6, "FARN":  6.6, "TAP":   7.1, "VREF":  7.6,
    "VREF1": 8.1, "GA":    8.1, "GB":    8.1,
    "PH1DB": 12.2, "PH2B": 12.7, "REFONB": 13.2, "SRCONB": 13.7,
}
PORT_TRACKS = ["PH1D", "PH2", "SRCHB", "SRCH", "TAP", "VREF", "VREF1",
               "PH1DB", "PH2B"]

# ------------------------------------------------------------------ columns
# Each column holds an NMOS over a PMOS: (width, gate, left strip, right strip).
# The FARP group (0 to 2) mirrors the FARN group (9, 10) and the dummy (11)
# about the centre of the pair. Logic columns share one gate poly, contacted
# at "bottom" or "top".
COLUMNS = [
    # FARP switches: VREF1, VREF, TAP
    dict(n=(1.0, "SRCON", "VREF1", "FARP"), p=(2.0, "SRCONB", "VREF1", "FARP")),
    dict(n=(1.0, "REFON", "VREF", "FARP"),  p=(2.0, "REFONB", "VREF", "FARP")),
    dict(n=(1.0, "PH1D", "TAP", "FARP"),    p=(2.0, "PH1DB", "TAP", "FARP")),
    # REFON steering: NAND (PH2, SRCHB), inverter
    dict(n=(1.0, "PH2", "GA", "REFONB"),    p=(1.0, "PH2", "AVDD", "REFONB"), poly="bottom"),
    dict(n=(1.0, "SRCHB", "VSS", "GA"),     p=(1.0, "SRCHB", "AVDD", "REFONB"), poly="bottom"),
    dict(n=(0.5, "REFONB", "VSS", "REFON"), p=(1.0, "REFONB", "AVDD", "REFON"), poly="top"),
    # SRCON steering: NAND (PH2, SRCH), inverter
    dict(n=(1.0, "PH2", "GB", "SRCONB"),    p=(1.0, "PH2", "AVDD", "SRCONB"), poly="bottom"),
    dict(n=(1.0, "SRCH", "VSS", "GB"),      p=(1.0, "SRCH", "AVDD", "SRCONB"), poly="bottom"),
    dict(n=(0.5, "SRCONB", "VSS", "SRCON"), p=(1.0, "SRCONB", "AVDD", "SRCON"), poly="top"),
    # FARN switches: TAP, VREF
    dict(n=(1.0, "PH2", "FARN", "TAP"),     p=(2.0, "PH2B", "FARN", "TAP")),
    dict(n=(1.0, "PH1D", "FARN", "VREF"),   p=(2.0, "PH1DB", "FARN", "VREF")),
    # dummy pair opposite the VREF1 switch, gates off
    dict(n=(1.0, "VSS", "VSS", "VSS"),      p=(2.0, "AVDD", "AVDD", "AVDD")),
]
WIDTH = (len(COLUMNS) - 1) * PITCH + 1.13
CENTRE = (len(COLUMNS) - 1) * PITCH / 2 + GATE
X_LEFT, X_RIGHT = -0.8, WIDTH + 0.8

# Rails
VSS_RAIL = (0.09, 0.69)
AVDD_RAIL = (14.3, 15.1)


def build(path):
    cell = kit.Cell("decc_sw")
    vias = {}           # net -> list of (x, y) where Metal2 meets its net
    ends = {}           # net -> x of every Via2 on its track

    def drop(net, x, y):
        vias.setdefault((net, round(x, 3)), []).append(y)

    # ------------------------------------------------------------ devices
    for index, column in enumerate(COLUMNS):
        x = index * PITCH
        wn, gn, ln, rn = column["n"]
        wp, gp, lp, rp = column["p"]
        cell.place("nmosHV", {"w": f"{wn}u", "l": "0.45u", "ng": 1}, x, Y_NMOS)
        cell.place("pmosHV", {"w": f"{wp}u", "l": "0.45u", "ng": 1}, x, Y_PMOS)
        n_top = Y_NMOS + wn
        p_top = Y_PMOS + wp

        # source and drain strips
        for side, net in ((LEFT, ln), (RIGHT, rn)):
            xs = x + side
            if net == "VSS":
                cell.box("Metal1", xs - 0.08, VSS_RAIL[1] - 0.1, xs + 0.08, Y_NMOS)
            else:
                cell.via("Metal1", "Metal2", xs, n_top - 0.15)
                drop(net, xs, n_top - 0.15)
        for side, net in ((LEFT, lp), (RIGHT, rp)):
            xs = x + side
            if net == "AVDD":
                cell.box("Metal1", xs - 0.08, p_top, xs + 0.08, AVDD_RAIL[0] + 0.1)
            else:
                cell.via("Metal1", "Metal2", xs, Y_PMOS + 0.15)
                drop(net, xs, Y_PMOS + 0.15)

        # gates
        xg = x + GATE
        poly = column.get("poly")
        if poly:
            cell.box("GatPoly", x + 0.34, n_top + 0.18, x + 0.79, Y_PMOS - 0.18)
        if poly != "top":
            cell.box("GatPoly", x + 0.34, Y_GN - 0.15, x + 0.79, Y_NMOS - 0.18)
            gate_contact(cell, xg, Y_GN)
            if gn == "VSS":
                cell.box("Metal1", xg - 0.145, VSS_RAIL[1] - 0.1, xg + 0.145, Y_GN)
            else:
                cell.via("Metal1", "Metal2", xg, Y_GN)
                drop(gn, xg, Y_GN)
        if poly != "bottom":
            cell.box("GatPoly", x + 0.34, p_top + 0.18, x + 0.79, Y_GP + 0.15)
            gate_contact(cell, xg, Y_GP)
            if gp == "AVDD":
                cell.box("Metal1", xg - 0.145, Y_GP, xg + 0.145, AVDD_RAIL[0] + 0.1)
            else:
                cell.via("Metal1", "Metal2", xg, Y_GP)
                drop(gp, xg, Y_GP)

    # wells, thick oxide and taps over the whole row
    last = (len(COLUMNS) - 1) * PITCH
    cell.box("ThickGateOx", -0.27, Y_NMOS - 0.52, last + 1.40, Y_PMOS + 2.52)
    cell.box("NWell", -0.62, Y_PMOS - 0.62, last + 1.75, AVDD_RAIL[1] + 0.4)
    cell.box("Metal1", X_LEFT, VSS_RAIL[0], X_RIGHT, VSS_RAIL[1])
    cell.box("Metal1", X_LEFT, AVDD_RAIL[0], X_RIGHT, AVDD_RAIL[1])
    for index in range(len(COLUMNS)):
        cell.place("ptap1", {"w": "0.78u", "l": "0.78u"}, index * PITCH + 1.17, 0.0)
    for index in range(0, len(COLUMNS), 3):
        cell.place("ntap1", {"w": "1u", "l": "1u"}, index * PITCH + 1.5, AVDD_RAIL[0] - 0.1)

    # ------------------------------------------------------------ wiring
    # Metal2 from each strip or gate to its net's track
    for (net, xs), ys in vias.items():
        yt = TRACKS[net]
        cell.box("Metal2", xs - 0.1, min(ys + [yt]) - 0.1, xs + 0.1, max(ys + [yt]) + 0.1)
        cell.via("Metal2", "Metal3", xs, yt)
        ends.setdefault(net, []).append(xs)

    # far-plate risers on Metal4, mirrored about the centre
    x_riser = {"FARP": 4.0, "FARN": 2 * CENTRE - 4.0}
    for net, xr in x_riser.items():
        ends[net].append(xr)
        cell.via("Metal3", "Metal4", xr, TRACKS[net])
        cell.box("Metal4", xr - 0.15, TRACKS[net] - 0.1, xr + 0.15, Y_MIM - 0.3)

    # Metal3 tracks, port tracks out to the cell edge
    for net, xs in ends.items():
        x1, x2 = min(xs) - 0.145, max(xs) + 0.145
        if net in PORT_TRACKS:
            x1 = X_LEFT
        if net in PORT_TRACKS and net != "VREF1":
            x2 = X_RIGHT
        cell.box("Metal3", x1, TRACKS[net] - 0.1, x2, TRACKS[net] + 0.1)

    # ------------------------------------------------------------ storage pair
    # Equal plates side by side in one orientation, each bottom plate reached
    # through one Via4 on its lower frame, top plates left bare as the ports.
    x_cp = CENTRE - MIM_GAP / 2 - 0.6 - MIM_W
    x_cn = CENTRE + MIM_GAP / 2 + 0.6
    for net, xm in (("FARP", x_cp), ("FARN", x_cn)):
        cell.place("cmim", {"w": f"{MIM_W}u", "l": f"{MIM_W}u"}, xm, Y_MIM)
        cell.via("Metal4", "Metal5", x_riser[net], Y_MIM - 0.3)
    cell.label("TopMetal1", "INP", x_cp + MIM_W / 2, Y_MIM + MIM_W / 2)
    cell.label("TopMetal1", "INN", x_cn + MIM_W / 2, Y_MIM + MIM_W / 2)

    # ------------------------------------------------------------ labels
    for net in PORT_TRACKS:
        cell.label("Metal3", net, X_LEFT + 0.1, TRACKS[net])
    for net in ("FARP", "FARN", "REFON", "SRCON"):
        cell.label("Metal3", net, min(ends[net]), TRACKS[net])
    cell.label("Metal1", "VSS", X_LEFT + 0.1, sum(VSS_RAIL) / 2)
    cell.label("Metal1", "AVDD", X_LEFT + 0.1, sum(AVDD_RAIL) / 2)

    cell.write(path)


def gate_contact(cell, x, y):
    """Poly contact with Metal1 grown past the minimum area."""
    cell.via("GatPoly", "Metal1", x, y)
    cell.box("Metal1", x - 0.145, y - 0.18, x + 0.145, y + 0.18)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/decc_sw.gds")
