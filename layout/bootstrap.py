"""Layout of one side's bootstrap on IHP SG13G2: its three leaf cells, each in its own GDS,
boot_switch (cells/boot_switch.spice), boot_bias (cells/boot_bias.spice), boot_opamp (cells/boot_opamp.spice).

Writes build/gds/{boot_switch,boot_bias,boot_opamp}.gds (layout/plot.py makes the pictures).
Run from the project's root: $PYTHON_EXE layout/bootstrap.py [--out build/gds]   (or make gds)
Transistors are drawn here finger by finger to the kit PCell's finger geometry; Rz and Cc are the kit's
rppd and cmim PCells (through the klayout module, one at a time). Every cell has a ptap ring at vss.

boot_switch, floor plan (x along the rows, y up; um):
  y 11.7      ptap guard ring (vss) around everything, 1.5 um out
  y 8.3-10.1  Metal2 tracks: vddh (left of the replica; vs's stub right of it), vdr, gb (gb drops to
              the transfer gates on Metal3)
  y 4.9-7.9   vsw bus, Metal2 + Metal3, over the whole row      (the signal: wide, strapped)
  y 1.5-4.5   vin bus, Metal2 + Metal3, over the whole row (vin's sources/drains rise to it on Metal2)
  y 0-1       row S, one diffusion: dummy | 60 Ms | off | Mrep | off | 60 Ms | dummy
  y -0.3      gs bus (Metal1): every Ms gate, contacted below the row
  y -0.8      gd bus (Metal1): every Md gate, contacted above row D
  y -2.1--1.1 row D: dummy | 120 Md | dummy (every source and drain at vin)
  y -3.1--1.2 vin bus over and under row D (Metal2), joined to the vin bus at the row's right end
  left of the rows: RD (rhigh, upright, between the vddh and vdr tracks) | XTND XTPD | XTPS XPD XTNS
  (gates on top, sources and drains down to gd, gs, gb)
Every finger is 1 um wide (Ms, Mrep, Md) at L = 0.45 um and the kit's finger pitch (0.83 um, as the
sg13g2 nmosHV PCell draws it: 0.38 um source/drain between gates, 0.34 um at the ends). Mrep is the
middle finger of Ms's own diffusion (SA = SB = 51.8 um, as Ms's interior fingers: the same STI stress,
which the kit's model, kuo = 0, cannot show), between two off fingers (gate at vss, up to the ring)
that part its drain vdr and source vs from Ms's vin. The end dummies have gate, source and drain on
one net (vin; Vgs = 0, off): LVS drops them as shorted devices. The script prints SA and SB of Mrep and
of Ms's fingers.
vin's sources and drains leave Metal1 at once (Via1 over the Activ, Metal2 up): Magic gives a device
whose source and drain are one net (Md, the dummies) the whole Metal1 area and perimeter of that net as
junction (ext2spice), so every um^2 of vin on Metal1 came back as junction capacitance on vin (0.2 pF
with the buses on Metal1; 0.04 pF now).
"""
import argparse
import os

import gdstk

# ---- layers (GDS layer, datatype) from the kit's sg13g2.lyp ----
ACTIV, GATPOLY, CONT, M1, VIA1, M2, VIA2, M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, M4, VIA4, M5, TOPVIA1, TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, PSD, TGO = (31, 0), (14, 0), (44, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}
METALS, VIAS = [M1, M2, M3, M4, M5], [VIA1, VIA2, VIA3, VIA4]

# ---- rules and device geometry (um) ----
L = 0.45          # every device's L: Ms, Mrep, Md, transfer gates, pull-down (schematic)
SD = 0.38         # source/drain between two gates (PCell): contact 0.16 + 2 x 0.11 to the gates
END = 0.34        # source/drain at a row's end (contact 0.07 from Activ's edge, 0.11 from the gate)
P = L + SD        # finger pitch 0.83
RDW, RDL = 0.5, 2.0   # Mrep's drain resistor RD, rhigh (schematic XRD)
CW, CS = 0.16, 0.18   # contact size and space
VW, VS = 0.19, 0.22   # via size and space (Via1, Via2)
VSA = 0.29            # via space inside an array of more than 3 x 3 (V2.b1)
GRID = 0.005          # drawing grid
SW = 0.26         # Metal1 source/drain strip: holds a contact or a Via1 with margin; < 0.3 (M1.e)
WF = 1.0          # Ms / Mrep / Md finger width (schematic: 1u fingers)
LREP = L          # the replica's L: Ms's, so that Vt and body effect track (schematic XMREP)

cell = None       # the cell being drawn (each build_* sets it)


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def contacts_column(xc, y0, y1):
    """A column of contacts centred on xc inside [y0, y1] (Activ's extent less its 0.07 enclosure)."""
    n = max(1, int((y1 - y0 + CS) / (CW + CS)))
    pitch = (y1 - y0 - CW) / (n - 1) if n > 1 else 0
    for i in range(n):
        y = snap(y0 + i * pitch if n > 1 else (y0 + y1 - CW) / 2)
        xl = snap(xc - CW / 2)
        rect(CONT, xl, y, xl + CW, y + CW)


def vias(layer, x0, y0, x1, y1):
    """Fill [x0,x1] x [y0,y1] with an array of vias (layer Via1 or Via2), the box being the inner extent."""
    nx = max(1, int((x1 - x0 + VS) / (VW + VS)))
    ny = max(1, int((y1 - y0 + VS) / (VW + VS)))
    if nx > 3 and ny > 3:
        nx = max(1, int((x1 - x0 + VSA) / (VW + VSA)))
        ny = max(1, int((y1 - y0 + VSA) / (VW + VSA)))
    px = (x1 - x0 - VW) / (nx - 1) if nx > 1 else 0
    py = (y1 - y0 - VW) / (ny - 1) if ny > 1 else 0
    for i in range(nx):
        for j in range(ny):
            x = snap(x0 + i * px if nx > 1 else (x0 + x1 - VW) / 2)
            y = snap(y0 + j * py if ny > 1 else (y0 + y1 - VW) / 2)
            rect(layer, x, y, x + VW, y + VW)


def mos(x0, y0, w, nf, l=L, pmos=False):
    """Fingers of one device: Activ, gates (0.18 end caps), contacts; returns (sd_x, gate_x) centres.
    l is every gate's length, or a list of one per gate (one diffusion holding fingers of several L).
    Metal1 strips and gate contacts are the caller's (they differ by net)."""
    ls = list(l) if isinstance(l, (list, tuple)) else [l] * nf
    width = 2 * END + sum(ls) + (nf - 1) * SD
    rect(ACTIV, x0, y0, x0 + width, y0 + w)
    gx, x = [], x0 + END
    for li in ls:
        gx.append(x + li / 2)
        x += li + SD
    sx = [x0 + 0.15] + [g + li / 2 + SD / 2 for g, li in zip(gx[:-1], ls[:-1])] + [x0 + width - 0.15]
    for g, li in zip(gx, ls):
        rect(GATPOLY, g - li / 2, y0 - 0.18, g + li / 2, y0 + w + 0.18)
    for s in sx:
        contacts_column(s, y0 + 0.07, y0 + w - 0.07)
    if pmos:  # pSD: 0.18 beyond Activ, 0.40 beyond the gates (pSD.c, pSD.i1)
        rect(PSD, x0 - 0.18, y0 - 0.40, x0 + width + 0.18, y0 + w + 0.40)
    return sx, gx


def via_up(xc, y, y_top):
    """Via1 at (xc, y) on a source/drain strip, and a Metal2 riser from it up to y_top."""
    rect(VIA1, xc - VW / 2, y - VW / 2, xc + VW / 2, y + VW / 2)
    rect(M2, xc - SW / 2, y - VW / 2 - 0.05, xc + SW / 2, y_top)


def strip(xc, y0, y1, w=SW):
    rect(M1, xc - w / 2, y0, xc + w / 2, y1)


def gate_contact(xc, y_edge, up, l=L, ext=0.0):
    """Contact on a gate beyond Activ's edge y_edge (0.22 off it, Cnt.e 0.14), poly extended to hold it.
    ext moves it further out. Returns the contact's y centre."""
    s = 1 if up else -1
    yc = y_edge + s * (0.30 + ext)
    rect(GATPOLY, xc - l / 2, y_edge, xc + l / 2, yc + s * (CW / 2 + 0.07))
    xl, yl = snap(xc - CW / 2), snap(yc - CW / 2)
    rect(CONT, xl, yl, xl + CW, yl + CW)
    return yc


def label(layer, text, x, y, w=0.2, h=0.2):
    """A port: a pin box on the metal's pin layer with its text, in the top cell."""
    rect(PIN[layer], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))


def guard_ring(margin=1.5, rw=0.5, tgo=None):
    """A ptap ring (p+ Activ in pSD, contacts, Metal1; vss, labelled) margin um around all that is drawn,
    and thick gate oxide over everything inside it (every device of the bootstrap is sg13_hv), or over
    the box tgo only (where passives sit beside the transistors)."""
    bb = cell.bounding_box()
    rx0, ry0 = snap(bb[0][0] - margin), snap(bb[0][1] - margin)
    rx1, ry1 = snap(bb[1][0] + margin), snap(bb[1][1] + margin)
    for (a, b, c, d) in ((rx0, ry0, rx1, ry0 + rw), (rx0, ry1 - rw, rx1, ry1),
                         (rx0, ry0, rx0 + rw, ry1), (rx1 - rw, ry0, rx1, ry1)):
        rect(ACTIV, a, b, c, d)
        rect(PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        rect(M1, a, b, c, d)
    for xc in [rx0 + 0.25 + i * 0.5 for i in range(int((rx1 - rx0 - 0.5) / 0.5) + 1)]:
        for yc in (ry0 + rw / 2, ry1 - rw / 2):
            rect(CONT, xc - CW / 2, yc - CW / 2, xc + CW / 2, yc + CW / 2)
    for yc in [ry0 + 0.75 + i * 0.5 for i in range(int((ry1 - ry0 - 1.5) / 0.5) + 1)]:
        for xc in (rx0 + rw / 2, rx1 - rw / 2):
            rect(CONT, xc - CW / 2, yc - CW / 2, xc + CW / 2, yc + CW / 2)
    label(M1, "vss", rx0 + rw / 2, (ry0 + ry1) / 2)
    rect(TGO, *(tgo or (rx0 + rw + 0.4, ry0 + rw + 0.4, rx1 - rw - 0.4, ry1 - rw - 0.4)))
    return rx0, ry0, rx1, ry1, rw


def build_switch():
    global cell
    cell = gdstk.Cell("boot_switch")
    ys0, ys1 = 0.0, WF                  # row S Activ
    yd1 = -1.10; yd0 = yd1 - WF         # row D Activ
    vin = (1.5, 4.5); vsw = (4.9, 7.9)  # buses over row S (Metal2 + Metal3)
    vin2 = (yd0 - 1.0, yd1 - 0.05)      # vin bus over and under row D (Metal2)
    t_vddh, t_vdr, t_gb = (8.3, 8.7), (9.0, 9.4), (9.7, 10.1)
    t_vs = t_vddh                       # vs's stub: vddh's track ends left of the replica
    gs_bus = (-0.42, -0.18)             # Metal1, Ms gate contacts at -0.30
    gd_bus = (yd1 + 0.18, yd1 + 0.42)   # Metal1, Md gate contacts at yd1 + 0.30

    # ---- row S: one diffusion, dummy | 60 Ms | off | Mrep | off | 60 Ms | dummy (125 gates) ----
    # Mrep is gate 62, in the middle of Ms's own diffusion, so that its distances to the diffusion's
    # edges (SA, SB) are those of Ms's interior fingers (the STI stress that the model's kuo = 0 cannot
    # show). The off fingers either side (gate at vss) part Mrep's drain (vdr) and source (vs) from
    # Ms's vin within the one diffusion.
    ng = 125
    k_rep, k_off = 62, (61, 63)
    k_ms = list(range(1, 61)) + list(range(64, 124))
    lrow = [LREP if k == k_rep else L for k in range(ng)]

    def net_s(i):                                      # the net of row S's source/drain i
        if i in (0, 1, ng - 1, ng) or (i <= 61 and i % 2 == 1) or (i >= 64 and i % 2 == 0):
            return "vin"
        return {62: "vdr", 63: "vs"}.get(i, "vsw")

    xa = 0.0
    sx, gx = mos(xa, ys0, WF, ng, l=lrow)
    for i, s in enumerate(sx):
        n = net_s(i)
        if n == "vin":                                 # to the vin bus on Metal2 at once
            strip(s, ys0 + 0.02, ys1 + (0.42 if i in (0, 1, ng - 1, ng) else -0.02))
            via_up(s, (ys0 + ys1) / 2, vin[0] + 0.5)
        elif n == "vsw":                               # under the vin bus to its own
            strip(s, ys0 + 0.02, vsw[1] - 0.05)
            vias(VIA1, s - VW / 2, vsw[0] + 0.1, s + VW / 2, vsw[1] - 0.1)
    for k in k_ms:                                     # Ms gates to the gs bus below the row
        gate_contact(gx[k], ys0, up=False)
    for k, a, b in ((0, 0, 1), (ng - 1, ng - 1, ng)):  # end dummies: gate to vin (its own source/drain)
        gate_contact(gx[k], ys1, up=True)
        rect(M1, sx[a] - SW / 2, ys1 + 0.18, sx[b] + SW / 2, ys1 + 0.42)
    for k in k_off:                                    # off fingers: gate up to the ring (vss), below
        gate_contact(gx[k], ys1, up=True)
    sd_rep, g_rep, g_off = (sx[62], sx[63]), gx[k_rep], [gx[k] for k in k_off]
    strip(sx[62], ys0 + 0.02, t_vdr[1] - 0.02)         # Mrep drain: up under the buses to vdr
    vias(VIA1, sx[62] - VW / 2, t_vdr[0] + 0.1, sx[62] + VW / 2, t_vdr[1] - 0.1)
    strip(sx[63], ys0 + 0.02, t_vs[1] - 0.02)          # Mrep source: to vs
    vias(VIA1, sx[63] - VW / 2, t_vs[0] + 0.1, sx[63] + VW / 2, t_vs[1] - 0.1)
    gate_contact(g_rep, ys1, up=True, l=LREP)          # Mrep gate: up between them to gb
    strip(g_rep, ys1 + 0.17, t_gb[0] - 0.02, w=0.16)
    strip(g_rep, t_gb[0] - 0.02, t_gb[1] - 0.02)
    vias(VIA1, g_rep - VW / 2, t_gb[0] + 0.1, g_rep + VW / 2, t_gb[1] - 0.1)
    xr = sx[-1] + 0.15                                 # right end of row S
    rect(M1, xa, gs_bus[0], xr, gs_bus[1])             # gs bus (also runs left to the transfer gates)
    # SA, SB (gate edge to the diffusion's edge, each side) of Mrep and of Ms's fingers
    sab = {k: (gx[k] - lrow[k] / 2 - xa, xr - gx[k] - lrow[k] / 2) for k in range(ng)}
    lod = {k: 1 / (sa + lrow[k] / 2) + 1 / (sb + lrow[k] / 2) for k, (sa, sb) in sab.items()}
    ms_lod = sum(lod[k] for k in k_ms) / len(k_ms)
    print(f"boot_switch row S: Mrep SA/SB {sab[k_rep][0]:.2f}/{sab[k_rep][1]:.2f} um; Ms fingers SA "
          f"{min(sab[k][0] for k in k_ms):.2f}-{max(sab[k][0] for k in k_ms):.2f} um (extreme fingers "
          f"{sab[1][0]:.2f}/{sab[1][1]:.2f} and {sab[123][0]:.2f}/{sab[123][1]:.2f}; interior next to Mrep "
          f"{sab[60][0]:.2f}/{sab[60][1]:.2f} and {sab[64][0]:.2f}/{sab[64][1]:.2f} um)")
    print(f"boot_switch row S: 1/(SA+L/2) + 1/(SB+L/2): Mrep {lod[k_rep]:.4f} /um, Ms's mean {ms_lod:.4f} /um "
          f"(its fingers {min(lod[k] for k in k_ms):.4f}-{max(lod[k] for k in k_ms):.4f})")

    # vin and vsw buses: Metal2 strapped by Metal3 over the whole row
    for (y0, y1) in (vin, vsw):
        rect(M2, xa, y0, xr, y1)
        rect(M3, xa, y0, xr, y1)
        vias(VIA2, xa + 0.3, y0 + 0.3, xr - 0.3, y1 - 0.3)
    # replica tracks: vs is a stub here (its port); vdr, gb and vddh run left
    rect(M2, sd_rep[1] - 0.2, t_vs[0], sd_rep[1] + 3.0, t_vs[1])
    label(M2, "vs", sd_rep[1] + 2.5, sum(t_vs) / 2)

    # ---- row D: dummy, 120 Md, dummy; every source/drain at vin ----
    nd = 122
    wd = 2 * END + nd * L + (nd - 1) * SD
    xd = (xr - wd) / 2
    sx, gx = mos(xd, yd0, WF, nd)
    for i, s in enumerate(sx):                         # Metal1 over Activ only, Via1 to vin2 over the row
        strip(s, yd0 - (0.42 if i in (0, 1, nd - 1, nd) else -0.02), yd1 - 0.02)
        vias(VIA1, s - VW / 2, (yd0 + yd1 - VW) / 2, s + VW / 2, (yd0 + yd1 + VW) / 2)
    for k, a, b in ((0, 0, 1), (nd - 1, nd - 1, nd)):  # dummies: gate to vin below the row
        gate_contact(gx[k], yd0, up=False)
        rect(M1, sx[a] - SW / 2, yd0 - 0.42, sx[b] + SW / 2, yd0 - 0.18)
    for k in range(1, nd - 1):
        gate_contact(gx[k], yd1, up=True)
    rect(M1, xa, gd_bus[0], xd + wd, gd_bus[1])        # gd bus
    rect(M2, xd, vin2[0], xr + 2.6, vin2[1])           # vin under row D, up the right end to vin
    rect(M2, xr + 0.6, vin2[0], xr + 2.6, vin[1])
    rect(M2, xr, vin[0], xr + 2.6, vin[1])
    label(M2, "vin", xr + 1.6, 0.0)
    label(M2, "vsw", xr - 1.0, sum(vsw) / 2)

    # ---- transfer gates and pull-down, left of the rows, gates on top ----
    yl = 0.8                               # their Activ's bottom: gs (-0.30) and gd (-0.80) below
    gbl = (0.0, 0.45)                      # gb, Metal2, under them
    def tgate(x0, w, nf, nets, pmos):
        """nets: one per source/drain, left to right ('gb', 'gs', 'gd', 'vss')."""
        sx, gx = mos(x0, yl, w, nf, pmos=pmos)
        for s, n in zip(sx, nets):
            if n == "gb":
                strip(s, gbl[0] + 0.02, yl + w - 0.02)
                vias(VIA1, s - VW / 2, gbl[0] + 0.1, s + VW / 2, gbl[1] - 0.1)
            elif n == "gs":
                strip(s, gs_bus[0] + 0.02, yl + w - 0.02)
            elif n == "gd":
                strip(s, gd_bus[0] + 0.02, yl + w - 0.02)
            else:
                strip(s, yl + 0.02, yl + w - 0.02)
        return sx, gx, x0 + 2 * END + nf * L + (nf - 1) * SD

    def gate_bar(gx, y_top, ext=0.0):
        yc = 0
        for g in gx:
            yc = gate_contact(g, y_top, up=True, ext=ext)
        rect(M1, gx[0] - 0.13, yc - 0.13, gx[-1] + 0.13, yc + 0.13)
        return yc

    x = -1.2 - (2 * END + 2 * L + SD)
    sx, gx, _ = tgate(x, 4.0, 2, ["gb", "gs", "gb"], False)            # XTNS (ton)
    yc = gate_bar(gx, yl + 4.0)
    label(M1, "ton", gx[0], yc)
    x_tns = x
    x = x_tns - 0.8 - (2 * END + L)
    sx_pd, gx_pd, _ = tgate(x, 4.0, 1, ["gs", "vss"], False)           # XPD (tonb)
    x_pd = x
    x = x_pd - 1.6 - (2 * END + 4 * L + 3 * SD)
    sx, gx, _ = tgate(x, 6.0, 4, ["gb", "gs", "gb", "gs", "gb"], True)  # XTPS (tonb)
    yc = gate_bar(gx, yl + 6.0)
    # XPD's gate: its poly runs up to XTPS's gate bar, which reaches over it
    gate_contact(gx_pd[0], yl + 4.0, up=True, ext=yc - (yl + 4.0) - 0.30)
    rect(M1, gx[-1], yc - 0.13, gx_pd[0] + 0.13, yc + 0.13)
    label(M1, "tonb", gx[1], yc)
    x_tps = x
    x = x_tps - 1.0 - (2 * END + 4 * L + 3 * SD)
    sx, gx, _ = tgate(x, 6.0, 4, ["gb", "gd", "gb", "gd", "gb"], True)  # XTPD (tdumb)
    yc = gate_bar(gx, yl + 6.0)
    label(M1, "tdumb", gx[1], yc)
    x_tpd = x
    x = x_tpd - 1.6 - (2 * END + 2 * L + SD)
    sx, gx, _ = tgate(x, 4.0, 2, ["gb", "gd", "gb"], False)            # XTND (tdum)
    yc = gate_bar(gx, yl + 4.0)
    label(M1, "tdum", gx[0], yc)
    x_tnd = x
    rect(M1, x_tps - 0.5, gs_bus[0], xa, gs_bus[1])                    # gs bus to XTPS
    rect(M1, x_tnd, gd_bus[0], xa, gd_bus[1])                          # gd bus to XTND
    rect(M2, x_tnd, gbl[0], -0.5, gbl[1])                              # gb under them
    # gb up to the replica's track on Metal3 (left of the row, clear of the buses)
    rect(M3, -0.95, gbl[0], -0.5, t_gb[1])
    vias(VIA2, -0.88, gbl[0] + 0.1, -0.57, gbl[1] - 0.1)
    rect(M2, -0.95, t_gb[0], g_rep + 0.3, t_gb[1])
    vias(VIA2, -0.88, t_gb[0] + 0.1, -0.57, t_gb[1] - 0.1)
    label(M2, "gb", 1.0, sum(t_gb) / 2)

    # NWell of the two pMOS with its ntap (vddh) above their gate bars; vddh track joins it
    nw_x0, nw_x1 = x_tpd - 0.62, x_tps + 2 * END + 4 * L + 3 * SD + 0.62
    ntap = (7.9, 8.9)
    rect(NWELL, nw_x0, yl - 0.62, nw_x1, ntap[1] + 0.62)
    rect(ACTIV, nw_x0 + 0.62, ntap[0], nw_x1 - 0.62, ntap[1])
    for xc in [nw_x0 + 0.9 + i * 0.5 for i in range(int((nw_x1 - nw_x0 - 1.6) / 0.5))]:
        rect(CONT, xc - CW / 2, sum(ntap) / 2 - CW / 2, xc + CW / 2, sum(ntap) / 2 + CW / 2)
    rect(M1, nw_x0 + 0.62, ntap[0] + 0.1, nw_x1 - 0.62, ntap[1] - 0.1)
    vias(VIA1, nw_x0 + 0.8, t_vddh[0] + 0.1, nw_x1 - 0.8, t_vddh[1] - 0.1)
    label(M2, "vddh", nw_x0 + 1.0, sum(t_vddh) / 2)

    # Mrep's drain resistor RD (rhigh 0.5u x 2u, kit PCell) left of the transfer gates, upright:
    # its bottom pad on vddh's track, its top pad on vdr's track, which runs right to Mrep's drain
    xr0 = x_tnd - 3.0
    yr0 = sum(t_vdr) / 2 - 2.28                        # the PCell's pads: y -0.41..-0.15 and 2.15..2.41
    kit_pcell("rhigh", {"w": RDW * 1e-6, "l": RDL * 1e-6}, xr0, yr0)
    xc = xr0 + RDW / 2
    for yc in (yr0 - 0.28, yr0 + RDL + 0.28):
        rect(VIA1, xc - VW / 2, yc - VW / 2, xc + VW / 2, yc + VW / 2)
    rect(M2, xc - 0.2, yr0 - 0.28 - VW / 2 - 0.05, xc + 0.2, t_vddh[1])
    rect(M2, xc - 0.2, t_vddh[0], nw_x1 - 0.62, t_vddh[1])
    rect(M2, xc - 0.2, t_vdr[0], sd_rep[0] + VW / 2 + 0.05, t_vdr[1])

    # ---- guard ring (vss) around everything; the thick-oxide marker over the transistors only ----
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    rx0, ry0, rx1, ry1, rw = guard_ring(tgo=(x_tnd - 0.6, by0 - 0.6, bx1 + 0.6, by1 + 0.6))
    for g in g_off:                                    # the off fingers' gates up to the ring's top side
        strip(g, ys1 + 0.17, ry1 - rw / 2, w=0.16)
    # XPD's source to the ring: Metal1 -> Metal3 over its source, Metal3 up to the ring's top side
    xs = sx_pd[1]
    rect(M2, xs - 0.2, yl + 1.6, xs + 0.2, yl + 2.4)
    rect(M3, xs - 0.2, yl + 1.6, xs + 0.2, ry1 - 0.05)
    vias(VIA1, xs - VW / 2, yl + 1.7, xs + VW / 2, yl + 2.3)
    vias(VIA2, xs - VW / 2, yl + 1.7, xs + VW / 2, yl + 2.3)
    rect(M2, xs - 0.2, ry1 - rw, xs + 0.2, ry1 - 0.05)
    vias(VIA2, xs - VW / 2, ry1 - rw + 0.1, xs + VW / 2, ry1 - 0.1)
    vias(VIA1, xs - VW / 2, ry1 - rw + 0.1, xs + VW / 2, ry1 - 0.1)
    return cell


# ---- boot_bias: the replica's sink and the op amp's bias, cascode mirrors in rows of unit fingers ----
LB = 1.0          # every boot_bias device's L (schematic: L = 1u for mirror accuracy)
WU = 5.0          # the unit finger (schematic: 5u/1u fingers)
# the 20 mirror units (2 fingers each) across the rows, R = MSR/MCR (ref), S = MSS/MCS (sink, x3),
# O = MSO/MCO (op amp bias): mirror-symmetric, so the three share one centroid
HALF = ["S", "R", "S", "O", "S", "S", "O", "S", "R", "S"]
UNITS = HALF + HALF[::-1]
OUT = {"R": "ib", "S": "vs", "O": "ibo"}   # the cascode's drain


def build_bias():
    """Row 1 (bottom): dummy | 20 units of MSR, MSS, MSO (gate ib, sources vss) | dummy, then MN1, MA.
    Row 2 (top): dummy | the 20 cascodes MCR, MCS, MCO (gate vcn) over their bottom devices | dummy;
    each unit's middle node (mr, ms, mo) is one straight Metal1 strip from row 1 up to row 2.
    Above MN1: MP1 | MP2 (one island, shared vddh source, gates pbl) in an NWell with its ntap."""
    global cell
    cell = gdstk.Cell("boot_bias")
    uw = 2 * END + 2 * LB + SD                 # a unit's Activ: S D S (row 1) or D S D (row 2)
    up = uw + 0.4                              # unit pitch (Activ gap 0.4)
    y2 = WU + 1.8                              # row 2's Activ bottom: mr, ms, mo lines between the rows
    mid = {"R": (WU + 0.30, WU + 0.56), "S": (WU + 0.77, WU + 1.03), "O": (WU + 1.24, WU + 1.50)}  # Metal2
    vss_bus = (0.3, WU - 0.3)                  # Metal2 over row 1
    ib_bus = (-0.42, -0.18)                    # Metal1 under row 1: its gates
    vcn_bus = (y2 + WU + 0.18, y2 + WU + 0.42)  # Metal1 over row 2: its gates
    lines = {"ib": (y2 + WU + 1.0, y2 + WU + 1.6), "vs": (y2 + WU + 2.0, y2 + WU + 2.6),
             "ibo": (y2 + WU + 3.0, y2 + WU + 3.6)}   # Metal3, the cascodes' drains
    n = len(UNITS) + 2
    for k in range(n):
        x0 = k * up
        dummy = k in (0, n - 1)
        sx, gx = mos(x0, 0.0, WU, 2, l=LB)             # row 1
        for s_ in (sx[0], sx[2]) if not dummy else sx:
            strip(s_, 0.02, WU - 0.02 if not dummy else WU + 0.42)
            vias(VIA1, s_ - VW / 2, vss_bus[0] + 0.1, s_ + VW / 2, vss_bus[1] - 0.1)
        if dummy:                                       # gate, source, drain at vss
            for g in gx:
                gate_contact(g, WU, up=True, l=LB)
            rect(M1, sx[0] - SW / 2, WU + 0.18, sx[2] + SW / 2, WU + 0.42)
        else:
            for g in gx:
                gate_contact(g, 0.0, up=False, l=LB)
            strip(sx[1], 0.02, y2 + WU - 0.02)          # mr / ms / mo, up to the cascode's source
            m = mid[UNITS[k - 1]]                       # and onto its line, which joins the units
            vias(VIA1, sx[1] - VW / 2, (m[0] + m[1] - VW) / 2, sx[1] + VW / 2, (m[0] + m[1] + VW) / 2)
        sx, gx = mos(x0, y2, WU, 2, l=LB)               # row 2
        for g in gx:
            gate_contact(g, y2 + WU, up=True, l=LB)
        if dummy:                                       # gate, source, drain at vcn
            for s_ in sx:
                strip(s_, y2 + 0.02, vcn_bus[1])
        else:
            y_line = lines[OUT[UNITS[k - 1]]]
            for s_ in (sx[0], sx[2]):
                strip(s_, y2 + 0.02, y2 + WU - 0.02)
                via_up(s_, y2 + WU / 2, y_line[1] - 0.02)
                vias(VIA2, s_ - VW / 2, y_line[0] + 0.1, s_ + VW / 2, y_line[1] - 0.1)
    x_end = n * up - 0.4
    for name, (a, b) in lines.items():
        rect(M3, up, a, x_end - up, b)
    for a, b in mid.values():
        rect(M2, up, a, x_end - up, b)
    label(M3, "vs", x_end - up - 1.0, sum(lines["vs"]) / 2)
    label(M3, "ibo", x_end - up - 1.0, sum(lines["ibo"]) / 2)

    # right group: MN1 (row 1), MA (row 1, its 3u finger), MP1 | MP2 over MN1
    xn = x_end + 0.4
    sx, gx = mos(xn, 0.0, WU, 4, l=LB)                 # MN1: S pbl S pbl S, gate ib
    for g in gx:
        gate_contact(g, 0.0, up=False, l=LB)
    yp = y2 + 0.5                                       # the pMOS Activ (4u): clear of MN1 by its NWell
    for i, s_ in enumerate(sx):
        if i % 2 == 0:
            strip(s_, 0.02, WU - 0.02)
            vias(VIA1, s_ - VW / 2, vss_bus[0] + 0.1, s_ + VW / 2, vss_bus[1] - 0.1)
        else:
            strip(s_, 0.02, yp - 0.18)                  # pbl, up to the pMOS gate bar
    pbl_x = (sx[1], sx[3])
    xn_end = xn + 2 * END + 4 * LB + 3 * SD
    xa = xn_end + 0.4
    sx, gx = mos(xa, 0.0, 3.0, 1, l=LB)                # MA: S vss, D = gate = vcn
    strip(sx[0], 0.02, 2.98)
    vias(VIA1, sx[0] - VW / 2, 0.6, sx[0] + VW / 2, 2.4)
    gate_contact(gx[0], 3.0, up=True, l=LB)
    rect(M1, gx[0] - 0.13, 3.18, sx[1] + SW / 2, 3.42)
    strip(sx[1], 0.02, vcn_bus[1])
    x_right = sx[1] + SW / 2
    xp = xn + END + LB + SD / 2 - 0.15                 # MP1's drain strip over MN1's first pbl strip
    sx, gx = mos(xp, yp, 4.0, 2, l=LB, pmos=True)     # MP1 (pbl, diode) | MP2 (drain vcn)
    for g in gx:
        gate_contact(g, yp, up=False, l=LB)
    rect(M1, min(pbl_x[0], gx[0]) - 0.13, yp - 0.42, max(pbl_x[1], gx[1]) + 0.13, yp - 0.18)  # pbl
    strip(sx[0], yp - 0.3, yp + 4.0 - 0.02)            # MP1's drain onto the gate bar
    strip(sx[2], yp + 0.02, vcn_bus[1])                # MP2's drain up to vcn
    strip(sx[1], yp + 0.02, yp + 4.0 - 0.02)           # the shared source: vddh, to Metal2
    vd = (yp + 1.5, yp + 2.5)
    vias(VIA1, sx[1] - VW / 2, vd[0] + 0.1, sx[1] + VW / 2, vd[1] - 0.1)
    xt = xp + 2 * END + 2 * LB + SD + 0.6               # ntap (vddh), 1 um wide, right of them
    rect(ACTIV, xt, yp, xt + 1.0, yp + 4.0)
    for yc in [yp + 0.4 + i * 0.5 for i in range(7)]:
        rect(CONT, xt + 0.42, yc, xt + 0.58, yc + CW)
    rect(M1, xt + 0.2, yp + 0.2, xt + 0.8, yp + 3.8)
    vias(VIA1, xt + 0.405, vd[0] + 0.1, xt + 0.595, vd[1] - 0.1)
    rect(M2, sx[1] - 0.2, vd[0], xt + 0.8, vd[1])
    label(M2, "vddh", xt + 0.5, sum(vd) / 2)
    rect(NWELL, xp - 0.62, yp - 0.62, xt + 1.0 + 0.62, yp + 4.0 + 0.62)

    # buses: ib (row 1's gates and MN1's), vss (Metal2 over row 1), vcn (row 2's gates, MA, MP2)
    rect(M1, -1.2, ib_bus[0], xn_end, ib_bus[1])
    label(M1, "ib", -0.6, sum(ib_bus) / 2)
    rect(M2, 0.0, vss_bus[0], x_right, vss_bus[1])
    rect(M1, 0.0, vcn_bus[0], x_right, vcn_bus[1])
    # ib: the ref cascode's drain line (Metal3) down the left end to the gate bus
    rect(M3, -1.2, ib_bus[0] - 0.1, -0.7, lines["ib"][1])
    rect(M3, -1.2, lines["ib"][0], up, lines["ib"][1])
    rect(M2, -1.2, ib_bus[0] - 0.1, -0.7, ib_bus[1] + 0.1)
    vias(VIA2, -1.045, ib_bus[0] - 0.05, -0.855, ib_bus[1] + 0.05)
    vias(VIA1, -1.045, ib_bus[0] - 0.05, -0.855, ib_bus[1] + 0.05)

    rx0, ry0, rx1, ry1, rw = guard_ring()
    rect(M2, rx0, vss_bus[0], 0.0, vss_bus[1])         # vss bus to the ring's left side
    vias(VIA1, rx0 + 0.15, vss_bus[0] + 0.1, rx0 + rw - 0.15, vss_bus[1] - 0.1)
    return cell


# ---- boot_opamp: two-stage Miller op amp ----
RW2 = 0.20        # the op amp's Metal2 risers: Metal2's least width, a Via1 inside


def riser(xc, y_dev, line, w=RW2):
    """Via1 on a source/drain strip or gate bar at (xc, y_dev), Metal2 from it to the Metal3 line
    (y0, y1), Via2 in the line."""
    yl = (line[0] + line[1]) / 2
    rect(VIA1, xc - VW / 2, y_dev - VW / 2, xc + VW / 2, y_dev + VW / 2)
    rect(VIA2, xc - VW / 2, yl - VW / 2, xc + VW / 2, yl + VW / 2)
    rect(M2, xc - w / 2, min(y_dev, yl) - VW / 2 - 0.05, xc + w / 2, max(y_dev, yl) + VW / 2 + 0.05)


def stack(x, y, lo, hi, a=0.2):
    """Vias from METALS[lo] up to METALS[hi] at (x, y), each metal a 2a square pad there."""
    for i in range(lo, hi + 1):
        rect(METALS[i], x - a, y - a, x + a, y + a)
    for i in range(lo, hi):
        rect(VIAS[i], x - VW / 2, y - VW / 2, x + VW / 2, y + VW / 2)


def kit_pcell(name, params, x, y):
    """Draw one of the kit's PCells (SG13_dev, through the klayout module) at (x, y), flattened;
    its pin shapes and texts are left out (the ports are labelled in the top cell)."""
    import sys
    kdir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    for d in (kdir, os.path.join(kdir, "pycell4klayout-api/source/python")):
        if d not in sys.path:
            sys.path.append(d)
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
    ly = pya.Layout()
    ly.dbu = 0.001
    pc = ly.create_cell(name, "SG13_dev", params)
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype == 2 or info.layer == 63:
            continue
        it = pc.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_box() or sh.is_polygon() or sh.is_path():
                poly = sh.polygon.transformed(it.trans())
                pts = [(x + pt.x * ly.dbu, y + pt.y * ly.dbu) for pt in poly.each_point_hull()]
                cell.add(gdstk.Polygon(pts, layer=info.layer, datatype=info.datatype))
            it.next()


def build_opamp():
    """Level 1 (bottom): M3 M4 | M6 (nMOS, vss) and the input pair M1/M2 interdigitated in its own
    NWell at tail; row P (top): MPB, M5, M7 in one row of 5u/1u fingers (vddh NWell). Metal3 lines
    between them carry x, y, out and tail; Metal4 joins the lines of a net below and above row P's
    gate bar. Right of them: Rz (one rppd, kit PCell) and Cc (one cap_cmim, kit PCell)."""
    global cell
    cell = gdstk.Cell("boot_opamp")
    LI, WN, WP = 0.5, 4.0, 5.0                  # schematic: L 0.5u (pair, nMOS), 4u / 5u fingers
    vss_l = (-1.7, -1.2)
    x_l, y_l, out_lo, tail_lo = (6.0, 6.5), (6.9, 7.4), (7.8, 8.3), (8.7, 9.2)
    tail_hi, out_hi = (10.1, 10.6), (11.0, 11.5)
    yp = 12.2                                   # row P's Activ bottom (its NWell 1.8 from the pair's)
    ntp = (yp + WP + 0.9, yp + WP + 1.5)       # ntap (vddh) along row P, in its NWell (LU.a: 20 um)
    vddh_l = (yp + WP + 2.0, yp + WP + 2.6)
    mid = WN / 2

    # island A: dummy | M3 M3 | M4 M4 | dummy  (sources vss; M3 drain y = gates; M4 drain x)
    sx, gx = mos(0.0, 0.0, WN, 6, l=LI)
    for i in (0, 1, 3, 5, 6):                             # vss
        strip(sx[i], -0.42 if i in (0, 1, 5, 6) else 0.02, WN - 0.02)
        riser(sx[i], mid, vss_l)
    strip(sx[2], 0.02, WN + 0.42)                         # y: M3's drain, up onto the gate bar
    riser(sx[2], mid, y_l)
    strip(sx[4], 0.02, WN - 0.02)                         # x: M4's drain
    riser(sx[4], mid, x_l)
    for g in gx[1:5]:
        gate_contact(g, WN, up=True, l=LI)
    rect(M1, gx[1] - 0.13, WN + 0.18, gx[4] + 0.13, WN + 0.42)
    for k, a, b in ((0, 0, 1), (5, 5, 6)):
        gate_contact(gx[k], 0.0, up=False, l=LI)
        rect(M1, sx[a] - SW / 2, -0.42, sx[b] + SW / 2, -0.18)
    xa_end = 2 * END + 6 * LI + 5 * SD
    # island B: dummy | 9 x M6 | dummy  (sources vss, drains out, gates x)
    xb = xa_end + 0.4
    sx, gx = mos(xb, 0.0, WN, 11, l=LI)
    for i, s_ in enumerate(sx):
        if i in (0, 1) or (i % 2 == 1 and i < 11):        # vss
            strip(s_, -0.42 if i in (0, 1) else 0.02, WN - 0.02)
            riser(s_, mid, vss_l)
        elif i < 11:                                      # out (the right dummy's outer side: vss, below)
            strip(s_, 0.02, WN - 0.02)
            riser(s_, mid, out_lo)
    for g in gx[1:10]:
        gate_contact(g, WN, up=True, l=LI)
    xb_end = xb + 2 * END + 11 * LI + 10 * SD
    rect(M1, gx[1] - 0.13, WN + 0.18, xb_end + 0.6, WN + 0.42)          # x: M6's gates
    riser(xb_end + 0.4, WN + 0.3, x_l)
    # dummies: the left one's gate, source and drain at vss; the right one's gate and outer side at
    # vss too (an off finger, XDO): a dummy shorted on out took all of out's Metal1 into its junction
    # in Magic's netlist (as 18.2 um2, ps 147 um), and Metal2 for its own gate and side still left 17.9
    for k, a, b in ((0, 0, 1), (10, 10, 11)):
        gate_contact(gx[k], 0.0, up=False, l=LI)
    rect(M1, sx[0] - SW / 2, -0.42, sx[1] + SW / 2, -0.18)
    rect(M1, gx[10] - 0.13, -0.42, sx[11] + SW / 2, -0.18)
    strip(sx[11], -0.42, WN - 0.02)
    riser(sx[11], mid, vss_l)

    # the input pair: dummy | 16 fingers, drains x y y x x y y x | dummy, in an NWell at tail
    xi = xb_end + 1.8
    sx, gx = mos(xi, 0.0, WP, 18, l=LI, pmos=True)
    dn = {2: "x", 4: "y", 6: "y", 8: "x", 10: "x", 12: "y", 14: "y", 16: "x"}
    for i, s_ in enumerate(sx):
        if i in dn:
            strip(s_, 0.02, WP - 0.02)
            riser(s_, WP / 2, x_l if dn[i] == "x" else y_l)
        else:                                             # tail
            strip(s_, -0.42 if i in (0, 1, 17, 18) else 0.02, WP - 0.02)
            riser(s_, WP / 2, tail_lo)
    inp = [gx[j] for j in range(1, 17) if dn[j + 1 if j % 2 else j] == "x"]
    inn = [gx[j] for j in range(1, 17) if dn[j + 1 if j % 2 else j] == "y"]
    for g in inp:
        gate_contact(g, WP, up=True, l=LI)
    for g in inn:
        gate_contact(g, 0.0, up=False, l=LI)
    rect(M1, inp[0] - 0.13, WP + 0.18, inp[-1] + 0.13, WP + 0.42)
    rect(M1, inn[0] - 0.13, -0.42, inn[-1] + 0.13, -0.18)
    label(M1, "inp", (inp[0] + inp[-1]) / 2, WP + 0.30)
    label(M1, "inn", (inn[0] + inn[-1]) / 2, -0.30)
    # dummies: gate, source, drain at tail, on the NWell at tail. Magic gives them tail's Metal1 as
    # junction (as 22.86 um2, ps 172 um), but a junction from tail to a body at tail never charges;
    # an off finger (gate at vddh, outer side at vss) would add a real one (docs/design-notes.md)
    for k, a, b in ((0, 0, 1), (17, 17, 18)):
        gate_contact(gx[k], 0.0, up=False, l=LI)
        rect(M1, sx[a] - SW / 2, -0.42, sx[b] + SW / 2, -0.18)
    xi_end = xi + 2 * END + 18 * LI + 17 * SD
    xt = xi_end + 0.6                                     # its ntap (tail), 1 um wide
    rect(ACTIV, xt, 0.0, xt + 1.0, WP)
    for yc in [0.4 + i * 0.5 for i in range(9)]:
        rect(CONT, xt + 0.42, yc, xt + 0.58, yc + CW)
    rect(M1, xt + 0.2, 0.2, xt + 0.8, WP - 0.2)
    riser(xt + 0.5, WP / 2, tail_lo)
    rect(NWELL, xi - 0.62, -0.62, xt + 1.0 + 0.62, WP + 0.62)

    # row P: dummy | 28 fingers of MPB, M5, M7 (gates ib, sources vddh) | dummy, in the vddh NWell
    dp = ["out", "out", "tail", "out", "out", "tail", "ib", "out", "tail", "out", "out", "tail", "out", "out"]
    sx, gx = mos(0.0, yp, WP, 30, l=LB, pmos=True)
    for i, s_ in enumerate(sx):
        if i % 2 == 1 or i in (0, 30):                    # vddh
            strip(s_, yp + 0.02, yp + WP + (0.42 if i in (0, 1, 29, 30) else -0.02))
            riser(s_, yp + WP / 2, vddh_l)
        else:
            net = dp[i // 2 - 1]
            if net == "ib":                               # MPB: drain onto the gate bar (diode)
                strip(s_, yp - 0.42, yp + WP - 0.02)
            else:
                strip(s_, yp + 0.02, yp + WP - 0.02)
                riser(s_, yp + WP / 2, tail_hi if net == "tail" else out_hi)
    for g in gx[1:29]:
        gate_contact(g, yp, up=False, l=LB)
    rect(M1, gx[1] - 0.13, yp - 0.42, gx[28] + 0.13, yp - 0.18)
    label(M1, "ib", gx[2], yp - 0.30)
    for k, a, b in ((0, 0, 1), (29, 29, 30)):             # dummies: gate, source, drain at vddh
        gate_contact(gx[k], yp + WP, up=True, l=LB)
        rect(M1, sx[a] - SW / 2, yp + WP + 0.18, sx[b] + SW / 2, yp + WP + 0.42)
    xp_end = 2 * END + 30 * LB + 29 * SD
    xt = xp_end + 0.6                                     # its ntap (vddh)
    rect(ACTIV, xt, yp, xt + 1.0, yp + WP)
    for yc in [yp + 0.4 + i * 0.5 for i in range(9)]:
        rect(CONT, xt + 0.42, yc, xt + 0.58, yc + CW)
    rect(M1, xt + 0.2, yp + 0.2, xt + 0.8, yp + WP - 0.2)
    riser(xt + 0.5, yp + WP / 2, vddh_l)
    rect(ACTIV, -1.6, yp, -0.6, yp + WP)                  # and one at its left end (LU.a: 20 um)
    for yc in [yp + 0.4 + i * 0.5 for i in range(9)]:
        rect(CONT, -1.18, yc, -1.02, yc + CW)
    rect(M1, -1.4, yp + 0.2, -0.8, yp + WP - 0.2)
    riser(-1.1, yp + WP / 2, vddh_l)
    rect(ACTIV, -1.6, ntp[0], xt + 1.0, ntp[1])
    for xc in [-1.3 + i * 0.5 for i in range(int((xt + 2.3) / 0.5))]:
        rect(CONT, xc - CW / 2, sum(ntp) / 2 - CW / 2, xc + CW / 2, sum(ntp) / 2 + CW / 2)
    rect(M1, -1.6, ntp[0] + 0.1, xt + 1.0, ntp[1] - 0.1)
    for i, s_ in enumerate(sx):                            # the vddh risers cross it: Via1 there
        if i % 2 == 1 or i in (0, 30):
            rect(VIA1, s_ - VW / 2, sum(ntp) / 2 - VW / 2, s_ + VW / 2, sum(ntp) / 2 + VW / 2)
    rect(NWELL, -2.22, yp - 0.62, xt + 1.0 + 0.62, ntp[1] + 0.62)
    x_dev = max(xt + 1.0, xi_end + 1.6)                   # right edge of the transistors
    tgo = (-2.6, -1.0, x_dev + 0.8, yp + WP + 1.0)

    # Rz (rppd 1u x 16u) and Cc (cap_cmim 14u x 14u), right of the transistors
    xr = x_dev + 2.5
    kit_pcell("rppd", {"w": 1e-6, "l": 16e-6}, xr, -1.0)  # pads at y -1.43..-1.13 and 15.13..15.43
    riser(xr + 0.5, 15.28, x_l)                           # the top pad (x) down to x's line
    xc0 = xr + 4.0
    kit_pcell("cmim", {"w": 14e-6, "l": 14e-6}, xc0, -1.0)  # Metal5 -1.6..13.6, top plate (TM1) over it
    # xc: the bottom pad up to Metal5, and a Metal5 tab from the bottom plate to it
    stack(xr + 0.5, -1.28, 0, 4)
    rect(M5, xr + 0.3, -1.48, xc0, -0.9)
    # out: a TopMetal1 tab from the top plate, TopVia1 down to a Metal5 pad, Via4 to Metal4
    yo = (out_hi[0] + out_hi[1]) / 2
    rect(TM1, xc0 + 13.93, yo - 0.9, xc0 + 17.0, yo + 0.9)
    rect(TOPVIA1, xc0 + 15.9, yo - 0.21, xc0 + 16.32, yo + 0.21)
    rect(M5, xc0 + 15.6, yo - 0.5, xc0 + 16.62, yo + 0.5)
    stack(xc0 + 16.1, yo, 2, 4, a=0.25)                   # down to out's line (Metal3)
    # Metal4 joins: out (below and above row P's bar; and Cc's top plate), tail (below and above)
    xo, xtl = -2.4, -1.6
    for (ya, yb), xx in (((out_lo, out_hi), xo), ((tail_lo, tail_hi), xtl)):
        rect(M4, xx - 0.25, (ya[0] + ya[1]) / 2 - 0.25, xx + 0.25, (yb[0] + yb[1]) / 2 + 0.25)
        for line in (ya, yb):
            rect(VIA3, xx - VW / 2, (line[0] + line[1] - VW) / 2, xx + VW / 2, (line[0] + line[1] + VW) / 2)
    # the Metal3 lines
    x_left = {"x": -0.3, "y": -0.3, "out_lo": xo - 0.3, "tail_lo": xtl - 0.3, "tail_hi": xtl - 0.3,
              "out_hi": xo - 0.3, "vddh": -1.4, "vss": -0.3}
    x_right = {"x": xr + 0.9, "y": xi_end, "out_lo": xb_end, "tail_lo": xt + 1.0, "tail_hi": xp_end,
               "out_hi": xc0 + 16.4, "vddh": xt + 1.0, "vss": xb_end}
    for name, ln in (("x", x_l), ("y", y_l), ("out_lo", out_lo), ("tail_lo", tail_lo),
                     ("tail_hi", tail_hi), ("out_hi", out_hi), ("vddh", vddh_l), ("vss", vss_l)):
        rect(M3, x_left[name], ln[0], x_right[name], ln[1])
    label(M3, "out", xb_end - 1.0, sum(out_lo) / 2)
    label(M3, "vddh", 1.0, sum(vddh_l) / 2)

    rx0, ry0, rx1, ry1, rw = guard_ring(tgo=tgo)
    stack(rx0 + rw / 2, sum(vss_l) / 2, 0, 2, a=0.24)     # vss line to the ring's left side
    rect(M3, rx0, vss_l[0], -0.3, vss_l[1])
    return cell


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    for build in (build_switch, build_bias, build_opamp):
        c = build()
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(c)
        path = os.path.join(a.out, f"{c.name}.gds")
        lib.write_gds(path)
        (x0, y0), (x1, y1) = c.bounding_box()
        print(f"wrote {path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
