# ---------------------------------------------------------------------------
# csa_fb.py                    CSA feedback caps, reset gates, cancel pair
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# ------------------------------------------------------------------ floorplan
# The cell is mirror-symmetric about x = 0. The INP half (XCF1, XCC1, XRN1,
# XRP1) is drawn at x < 0 and the INN half at x > 0 from the same numbers.
# Cf is drawn at 9.00 um so that the MIM and its extracted wiring (about
# 2 fF) make 125 fF at tt. The 112 to 138 fF band is the kit's MIM spread,
# and the 9.08 um of the schematic ran over it at the wcs corners.
CF_W     = 9.00           # XCF1, XCF2
CC_W     = 25.77          # XCC1, XCC2
MIM_X    = 1.50           # inner MIM edge from the axis
CC_Y     = 12.28          # cancel row above the Cf rims
RIM      = 0.60           # Metal5 bottom plate beyond the MIM

NMOS_X   = 16.50          # reset NMOS, axis side
PMOS_X   = 20.00          # reset PMOS, outer side
DEV_Y    = 1.00
NTAP_Y   = 6.20

TOP_VIA  = (13.50, 7.00)  # INN/INP: TopMetal1 down to Metal2
BOT_VIA  = (15.00, 1.50)  # OUTP/OUTN: bottom plate down to Metal2
SRC_Y    = 2.50           # strap to the top-plate side of both switches
DRN_Y    = 1.50           # strap to the bottom-plate side

PH1A_Y   = -1.60          # gate buses below the caps, across the axis
PH1AB_Y  = -2.60
VSS_Y    = -3.90
AVDD_Y   = -5.20
AVDD_X   = 23.00

cell = kit.Cell("csa_fb")


def place(pcell, params, x, y, side):
    """A PCell whose own origin is at x for the INN half, mirrored for INP."""
    if side > 0:
        return cell.place(pcell, params, x, y)
    return cell.place(pcell, params, -x, y, rot=2, mirror=True)


def box(layer, x1, y1, x2, y2, side):
    cell.box(layer, side * x1, y1, side * x2, y2)


def via(bottom, top, x, y, side, rows=2, cols=2):
    cell.via(bottom, top, side * x, y, rows, cols)


def gate_contact(x, y_gate, side):
    """Poly pad below a gate at x (gate centre), Metal1 pad on it."""
    via("GatPoly", "Metal1", x, 0.20, side)
    box("GatPoly", x - 0.225, 0.20, x + 0.225, y_gate, side)


# ------------------------------------------------------------------ one half
def half(side):
    # capacitors
    place("cmim", {"w": f"{CF_W}u", "l": f"{CF_W}u"}, MIM_X, 0.0, side)
    place("cmim", {"w": f"{CC_W}u", "l": f"{CC_W}u"}, MIM_X, CC_Y, side)

    # top plate: Cf plate, tab to the via, riser into the Ccc plate
    tx, ty = TOP_VIA
    box("TopMetal1", MIM_X + CF_W - 1.0, ty - 1.05, tx + 1.05, ty + 1.05, side)
    box("TopMetal1", tx - 1.05, ty - 1.05, tx + 1.05, CC_Y + 1.0, side)
    cell.via("Metal2", "TopMetal1", side * tx, ty, 2, 2)

    # bottom plate tab of Cf
    bx, by = BOT_VIA
    box("Metal5", MIM_X + CF_W + RIM - 0.1, by - 1.0, bx + 0.35, by + 1.0, side)
    via("Metal2", "Metal5", bx, by, side)

    # reset gates
    place("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}, NMOS_X, DEV_Y, side)
    place("pmosHV", {"w": "4u", "l": "0.45u", "ng": "1"}, PMOS_X, DEV_Y, side)
    gate_contact(NMOS_X + 0.565, DEV_Y - 0.15, side)
    gate_contact(PMOS_X + 0.565, DEV_Y - 0.15, side)

    # source and drain straps on Metal2
    box("Metal2", tx - 0.15, SRC_Y - 0.2, tx + 0.15, ty, side)
    box("Metal2", tx - 0.15, SRC_Y - 0.2, PMOS_X + 0.35, SRC_Y + 0.2, side)
    box("Metal2", bx, DRN_Y - 0.2, PMOS_X + 1.20, DRN_Y + 0.2, side)
    for x0 in (NMOS_X, PMOS_X):
        via("Metal1", "Metal2", x0 + 0.15, SRC_Y, side, 1, 1)
        via("Metal1", "Metal2", x0 + 0.98, DRN_Y, side, 1, 1)

    # gate drops to the buses
    box("Metal1", NMOS_X + 0.415, PH1A_Y, NMOS_X + 0.715, 0.20, side)
    box("Metal1", PMOS_X + 0.415, PH1AB_Y, PMOS_X + 0.715, 0.20, side)

    # NWell tap above the PMOS, one well with it
    place("ntap1", {"w": "1u", "l": "1u"}, PMOS_X + 0.065, NTAP_Y, side)
    box("NWell", PMOS_X - 0.62, 4.60, PMOS_X + 1.75, NTAP_Y + 1.62, side)
    box("ThickGateOx", PMOS_X - 0.62, 4.60, PMOS_X + 1.75, NTAP_Y + 1.62, side)

    # AVDD from the tap to its bus on Metal3
    nx, ny = PMOS_X + 0.565, NTAP_Y + 0.5
    via("Metal1", "Metal3", nx, ny, side)
    box("Metal3", nx - 0.35, ny - 0.3, AVDD_X + 0.3, ny + 0.3, side)
    box("Metal3", AVDD_X - 0.3, AVDD_Y - 0.3, AVDD_X + 0.3, ny + 0.3, side)

    # substrate tie under the NMOS on the VSS bus
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, NMOS_X + 0.175, VSS_Y - 0.39, side)


half(-1)
half(+1)

# ------------------------------------------------------------------ shared
# cancel bottom plates joined on the axis (PMB)
cell.box("Metal5", -MIM_X, CC_Y - RIM, MIM_X, CC_Y + CC_W + RIM)

# buses across the axis
cell.box("Metal1", -(NMOS_X + 0.715), PH1A_Y - 0.2, NMOS_X + 0.715, PH1A_Y + 0.2)
cell.box("Metal1", -(PMOS_X + 0.715), PH1AB_Y - 0.2, PMOS_X + 0.715, PH1AB_Y + 0.2)
cell.box("Metal1", -(NMOS_X + 1.2), VSS_Y - 0.4, NMOS_X + 1.2, VSS_Y + 0.4)
cell.box("Metal3", -(AVDD_X + 0.3), AVDD_Y - 0.3, AVDD_X + 0.3, AVDD_Y + 0.3)

# ------------------------------------------------------------------ ports
cf_mid = MIM_X + CF_W / 2
cell.label("TopMetal1", "INP", -cf_mid, CF_W / 2)
cell.label("TopMetal1", "INN", cf_mid, CF_W / 2)
cell.label("Metal5", "OUTN", -BOT_VIA[0], BOT_VIA[1])
cell.label("Metal5", "OUTP", BOT_VIA[0], BOT_VIA[1])
cell.label("Metal5", "PMB", 0.0, CC_Y + CC_W / 2)
cell.label("Metal1", "PH1A", 0.0, PH1A_Y)
cell.label("Metal1", "PH1AB", 0.0, PH1AB_Y)
cell.label("Metal1", "VSS", 0.0, VSS_Y)
cell.label("Metal3", "AVDD", 0.0, AVDD_Y)

cell.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/csa_fb.gds")
