# katmar_array layout: bit cell, precharge cell and the 16 x 16 core, drawn with klayout.db.
import sys
from pathlib import Path

import klayout.db as db

ROWS, COLS = 16, 16
OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")

# layers (sg13g2.lyp): drawing, pin
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, VIA1, M2, VIA2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}

# cell pitch
W = 4.90        # along the wordline
H = 2.00        # along the bitline
XC = W / 2
XA = 0.85       # access/pull-down column, BL side
XBL = 0.80      # bitline track (Metal2)
YW = 1.45       # wordline track (Metal3)


class Cell:
    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*layer)
        self.cell.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cont(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(self, layer, x, y):
        self.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(PIN[layer], x1, y1, x2, y2)
        li = self.ly.layer(*PIN[layer])
        self.cell.shapes(li).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


class Mirrored:
    """Draws a shape and its mirror image about the cell's vertical axis."""
    def __init__(self, c):
        self.c = c

    def box(self, layer, x1, y1, x2, y2):
        self.c.box(layer, x1, y1, x2, y2)
        self.c.box(layer, W - x1, y1, W - x2, y2)

    def cont(self, x, y):
        self.c.cont(x, y)
        self.c.cont(W - x, y)

    def via(self, layer, x, y):
        self.c.via(layer, x, y)
        self.c.via(layer, W - x, y)


def bitcell(ly):
    c = Cell(ly, "katmar_bitcell")
    m = Mirrored(c)
    # access and stacked pull-down, one column: VSS | NL2 | VNL | NL1 | Q | AX | BL
    m.box(ACTIV, XA - 0.075, -0.15, XA + 0.075, H + 0.15)     # w 0.15
    for y in (0.0, 1.01, H):
        m.box(ACTIV, XA - 0.15, y - 0.15, XA + 0.15, y + 0.15)  # contact heads
        m.cont(XA, y)
    # feedback NMOS on a branch of VNL; drain VDD shared with the next cell
    m.box(ACTIV, 0.0, 0.435, XA, 0.585)                        # w 0.15
    m.box(ACTIV, -0.15, 0.36, 0.15, 0.66)
    m.cont(0.0, 0.51)
    m.box(GATPOLY, 0.225, 0.255, 0.355, 1.13)                  # l 0.13
    m.box(GATPOLY, 0.09, 0.83, 0.39, 1.13)
    m.cont(0.24, 0.98)
    # pull-down gates, joined right of the column
    m.box(GATPOLY, 0.595, 0.235, 1.13, 0.365)                  # NL2, l 0.13
    m.box(GATPOLY, 1.00, 0.235, 1.13, 0.785)
    m.box(GATPOLY, 0.595, 0.655, XC - 0.23, 0.785)             # NL1, l 0.13, on to PL
    # access gate and its wordline contact
    m.box(GATPOLY, 0.595, 1.235, 1.45, 1.365)                  # l 0.13
    m.box(GATPOLY, 1.15, 1.30, 1.45, 1.60)
    m.cont(1.30, 1.45)
    m.box(M1, 1.15, 1.32, 1.45, 1.68)
    m.via(VIA1, 1.30, 1.45)
    m.box(M2, 1.15, YW - 0.24, 1.45, YW + 0.24)
    m.via(VIA2, 1.30, YW)
    # pull-ups: one strip Q | PL | VDD | PR | QB, w 0.15, l 0.20
    m.box(ACTIV, XC - 0.66, 0.945, XC, 1.095)
    m.box(ACTIV, XC - 0.81, 0.87, XC - 0.51, 1.17)
    m.box(ACTIV, XC - 0.15, 0.87, XC, 1.17)
    m.cont(XC - 0.66, 1.02)
    c.cont(XC, 1.02)
    m.box(GATPOLY, XC - 0.43, 0.655, XC - 0.23, 1.275)
    c.box(PSD, XC - 0.99, 0.64, XC + 0.99, 1.40)
    c.box(NWELL, XC - 1.12, 0.56, XC + 1.12, H + 0.45)
    # storage node strap: AX/NL1, NF gate, pull-up drain
    m.box(M1, 0.11, 0.88, XC - 0.53, 1.14)
    m.box(M1, -0.15, 0.36, 0.15, 0.66)                         # NF drain, VDD
    m.via(VIA1, 0.0, 0.51)
    m.box(M2, -0.15, -0.15, 0.15, 0.75)
    m.via(VIA2, 0.0, 0.0)
    # bitline contact (shared with the mirrored row) and bitline
    m.box(M1, XBL - 0.11, H - 0.15, XA + 0.14, H + 0.15)
    m.via(VIA1, XBL, H)
    m.box(M2, XBL - 0.10, -0.15, XBL + 0.10, H + 0.15)
    # cross-coupling: Q over the top to PR's gate, QB under the pull-ups to PL's gate
    c.box(GATPOLY, XC + 0.23, 1.095, XC + 0.43, 1.62)
    c.box(GATPOLY, XC + 0.18, 1.32, XC + 0.48, 1.62)
    c.cont(XC + 0.33, 1.47)
    c.box(M1, XC - 0.79, 0.88, XC - 0.53, 1.60)
    c.box(M1, XC - 0.79, 1.34, XC + 0.46, 1.60)
    c.box(GATPOLY, XC - 0.90, 0.42, XC - 0.60, 0.72)
    c.cont(XC - 0.75, 0.57)
    c.box(M1, XC - 0.88, 0.44, XC + 0.79, 0.70)
    c.box(M1, XC + 0.53, 0.44, XC + 0.79, 1.14)
    # VDD: pull-up source, N-well tie (top edge), Metal2 spine, Metal3 rail over VSS
    c.box(M1, XC - 0.17, 0.89, XC + 0.17, 1.16)
    c.via(VIA1, XC, 1.02)
    c.box(ACTIV, XC - 0.21, H - 0.15, XC + 0.21, H + 0.15)     # 0.42 wide: Activ area
    c.cont(XC, H)
    c.box(M1, XC - 0.15, H - 0.15, XC + 0.15, H + 0.15)
    c.via(VIA1, XC, H)
    c.box(M2, XC - 0.10, -0.15, XC + 0.10, H + 0.15)
    c.via(VIA2, XC, 0.0)
    c.box(M3, -0.15, -0.15, W + 0.15, 0.15)
    # VSS: rail on the bottom edge (shared with the mirrored row) and substrate tie
    c.box(M1, -0.15, -0.13, W + 0.15, 0.13)
    c.box(ACTIV, XC - 0.21, -0.15, XC + 0.21, 0.15)
    c.box(PSD, XC - 0.31, -0.25, XC + 0.31, 0.25)
    c.cont(XC, 0.0)
    # wordline
    c.box(M3, -0.15, YW - 0.12, W + 0.15, YW + 0.12)
    c.pin(M2, "BL", XBL - 0.10, 1.7, XBL + 0.10, 1.9)
    c.pin(M2, "BLB", W - XBL - 0.10, 1.7, W - XBL + 0.10, 1.9)
    c.pin(M3, "WL", XC - 0.1, YW - 0.1, XC + 0.1, YW + 0.1)
    c.pin(M3, "VDD", XC + 0.5, -0.1, XC + 0.7, 0.1)
    c.pin(M1, "VSS", XC + 0.5, -0.1, XC + 0.7, 0.1)
    return c.cell


HP = 2.95   # precharge cell height


def precharge(ly):
    c = Cell(ly, "katmar_precharge")
    m = Mirrored(c)
    # precharge: BL | PBL | VDD, w 0.5
    m.box(ACTIV, 0.70, 0.80, 1.57, 1.30)
    m.cont(0.85, 1.05)
    m.cont(1.42, 1.05)
    m.box(GATPOLY, 1.07, 0.40, 1.20, 1.48)                     # l 0.13
    # bitline contact and Metal2 to the equaliser
    m.box(M1, 0.69, 0.90, 0.99, 1.20)
    m.via(VIA1, XBL, 1.05)
    m.box(M2, XBL - 0.10, 0.85, XBL + 0.10, HP)
    m.box(M2, XBL - 0.10, 0.85, XC - 0.14, 1.05)
    # equaliser BL | PEQ | BLB, w 0.3
    c.box(ACTIV, XC - 0.44, 0.80, XC + 0.44, 1.10)
    m.cont(XC - 0.29, 0.95)
    m.box(M1, XC - 0.44, 0.80, XC - 0.14, 1.10)
    m.via(VIA1, XC - 0.29, 0.95)
    c.box(GATPOLY, XC - 0.065, 0.40, XC + 0.065, 1.28)         # l 0.13
    # PRE_B: poly under the three gates, one contact, Metal1 line
    c.box(GATPOLY, 1.07, 0.40, W - 1.07, 0.53)
    c.box(GATPOLY, XC - 0.15, 0.31, XC + 0.15, 0.61)
    c.cont(XC, 0.46)
    c.box(M1, -0.15, 0.31, W + 0.15, 0.61)
    # VDD rail, sources and N-well tie
    c.box(M1, -0.15, 1.85, W + 0.15, 2.15)
    m.box(M1, 1.32, 0.92, 1.52, 2.15)
    c.box(ACTIV, XC - 0.21, 1.85, XC + 0.21, 2.15)
    c.cont(XC, 2.0)
    c.box(PSD, 0.52, 0.50, W - 0.52, 1.60)
    c.box(NWELL, 0.39, 0.49, W - 0.39, 2.40)
    c.pin(M2, "BL", XBL - 0.10, 2.5, XBL + 0.10, 2.7)
    c.pin(M2, "BLB", W - XBL - 0.10, 2.5, W - XBL + 0.10, 2.7)
    c.pin(M1, "PRE_B", XC - 0.1, 0.36, XC + 0.1, 0.56)
    c.pin(M1, "VDD", XC + 0.5, 1.9, XC + 0.7, 2.1)
    return c.cell


YP = -2.95  # precharge row origin


def array(ly, bit, pre):
    c = Cell(ly, "katmar_array")
    for r in range(ROWS):
        for col in range(COLS):
            if r % 2:   # mirrored: shares the bitline edge below and VSS above
                t = db.DCplxTrans(1, 0, True, col * W, (r + 1) * H)
            else:
                t = db.DCplxTrans(1, 0, False, col * W, r * H)
            c.cell.insert(db.DCellInstArray(bit.cell_index(), t))
    for col in range(COLS):
        c.cell.insert(db.DCellInstArray(pre.cell_index(), db.DCplxTrans(1, 0, False, col * W, YP)))
        # column VDD spine down to the precharge rail
        x = col * W + XC
        c.box(M2, x - 0.10, YP + 1.85, x + 0.10, 0.40)
        c.via(VIA1, x, YP + 2.0)
    # VSS rails joined on the left
    c.box(M1, -0.80, -0.13, -0.50, ROWS * H + 0.13)
    for k in range(0, ROWS + 1, 2):
        c.box(M1, -0.80, k * H - 0.13, 0.0, k * H + 0.13)
    for r in range(ROWS):
        y = r * H + (H - YW if r % 2 else YW)
        c.pin(M3, f"WL{r}", 0.2, y - 0.1, 0.4, y + 0.1)
    for col in range(COLS):
        x = col * W
        c.pin(M2, f"BL{col}", x + XBL - 0.10, -0.6, x + XBL + 0.10, -0.4)
        c.pin(M2, f"BLB{col}", x + W - XBL - 0.10, -0.6, x + W - XBL + 0.10, -0.4)
    c.pin(M1, "PRE_B", 0.3, YP + 0.36, 0.5, YP + 0.56)
    c.pin(M2, "VDD", XC - 0.1, -0.6, XC + 0.1, -0.4)
    c.pin(M1, "VSS", -0.75, 5.0, -0.55, 5.2)
    return c.cell


def picture(ly, top, path):
    """Rows 0-1, columns 0-1 and their precharge cells, drawn with matplotlib."""
    import datetime
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    view = db.DBox(-0.9, YP + 0.2, 2 * W + 0.2, 2 * H + 0.3)
    clip = db.Region(view.to_itype(ly.dbu))
    fig, ax = plt.subplots(figsize=(6.0, 3.9), dpi=100)
    for layer, colour, alpha in ((NWELL, "khaki", 0.35), (PSD, "orange", 0.15), (ACTIV, "green", 0.45),
                                 (GATPOLY, "red", 0.55), (M1, "blue", 0.30), (M2, "purple", 0.25),
                                 (M3, "teal", 0.20), (CONT, "black", 0.9), (VIA1, "dimgray", 0.9)):
        reg = db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged() & clip
        for poly in reg.each():
            pts = [(p.x * ly.dbu, p.y * ly.dbu) for p in poly.to_simple_polygon().each_point()]
            ax.add_patch(Polygon(pts, closed=True, fc=colour, ec=colour, alpha=alpha, lw=0.3))
    ax.set_xlim(view.left, view.right)
    ax.set_ylim(view.bottom, view.top)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    ax.set_title(f"katmar_array drawn layout, rows 0-1, columns 0-1 and precharge\n"
                 f"make layout, {stamp}; cell {W:.2f} x {H:.2f} um", fontsize=8)
    ax.tick_params(labelsize=7)
    fig.tight_layout()
    fig.savefig(path)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    bit, pre = bitcell(ly), precharge(ly)
    top = array(ly, bit, pre)
    for cell in (bit, pre, top):
        opts = db.SaveLayoutOptions()
        opts.select_cell(cell.cell_index())
        ly.write(str(OUT / f"{cell.name}.gds"), opts)
    if len(sys.argv) > 2:
        picture(ly, top, sys.argv[2])


if __name__ == "__main__":
    main()
