#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py   Layout of havris_ota and havris_capdac
# ----------------------------------------------------------------------------
#
#   $PYTHON_EXE layout/draw_core.py OUTDIR    writes OUTDIR/havris_ota.gds and
#                                             OUTDIR/havris_capdac.gds
#
# Each cell is two rows of elements facing one routing channel: NMOS, taps
# and MIMs below, PMOS in their n-wells (and the capacitor array) above
# (layout/devices.py). Placement, finger splits and track order are chosen
# here by hand; the channel joins the pins, one metal2 track a net, and LVS
# against the cells' schematics checks every connection.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import (Column, Element, Segment, box, mim, mos,  # noqa: E402
                     place_columns, square, via2, via3, via3_grid)


# ============================================================================
# Bootstrapped switch (havris_bsw, drawn at one size)
# ============================================================================
# Sizes follow cells/havris_bsw.spice: helpers NMOS max(0.5, 0.25 w), PMOS
# max(1, 0.4 w), boost capacitor (4 + 0.9 w) x 10 um. The main device is
# split into fingers of at most 5 um with the input on the outer columns.

def bsw(ly, p, w, sw_in, sw_out, en):
    hw, pw = max(0.5, 0.25 * w), max(1.0, 0.4 * w)
    n = {k: p + k for k in ("enb", "ens", "ct", "cb", "g", "x", "m")}
    nf = 2 if w <= 10 else 4
    sd = [sw_in if i % 2 == 0 else sw_out for i in range(nf + 1)]
    nmos = [
        mos(ly, p + "min", "nmos", 0.5, 0.15, ["vss", n["enb"]], [en]),
        mos(ly, p + "msn", "nmos", 0.42, 2.0, ["vss", n["ens"]], [en]),
        mos(ly, p + "mcn", "nmos", hw, 0.15, ["vss", n["cb"]], [n["ens"]]),
        # x driven from cb by the en device and the g device, one diffusion
        mos(ly, p + "mx", "nmos", 0.5, 0.15, [n["cb"], n["x"], n["cb"]], [en, n["g"]]),
        mos(ly, p + "mci", "nmos", hw, 0.15, [sw_in, n["cb"]], [n["g"]]),
        mos(ly, p + "mdc", "nmos", hw, 0.15, [n["m"], n["g"]], ["vdd"]),
        mos(ly, p + "mdn", "nmos", hw, 0.5, ["vss", n["m"]], [n["enb"]]),
        mos(ly, p + "msw", "nmos", w / nf, 0.15, sd, [n["g"]] * nf, lvt=True),
    ]
    pmos_vdd = [
        mos(ly, p + "mip", "pmos", 1.0, 0.15, ["vdd", n["enb"]], [en]),
        mos(ly, p + "msp", "pmos", 1.0, 0.15, ["vdd", n["ens"]], [en]),
        mos(ly, p + "mxp", "pmos", 0.5, 0.15, ["vdd", n["x"]], [en]),
    ]
    # the precharge and gate-drive PMOS sit in a well on ct
    pmos_ct = [
        mos(ly, p + "mcp", "pmos", pw, 1.0, ["vdd", n["ct"]], [n["g"]]),
        mos(ly, p + "mg", "pmos", pw, 0.15, [n["ct"], n["g"]], [n["x"]]),
    ]
    cap = mim(ly, p + "cb", n["ct"], n["cb"], 4 + 0.9 * w, 10)
    return nmos, pmos_vdd, pmos_ct, cap


def chunks(total, finger, per):
    """Split a width into fingers of `finger` um, `per` fingers a chunk."""
    nf = round(total / finger)
    assert abs(nf * finger - total) < 1e-6, (total, finger)
    out = []
    while nf > 0:
        out.append(min(per, nf))
        nf -= per
    return out


# ============================================================================
# havris_ota
# ============================================================================

OTA_PORTS = ["inp", "inn", "outp", "outn", "ph_h", "ph_hb", "ph_x", "ph_xb",
             "vrefp", "vrefn", "vbn", "vbp", "vbcn", "vbcp", "cm_sense",
             "cm_drive", "rst_n", "vdd", "vss"]

# Tracks from the NMOS row up: nets of the NMOS row low, nets of the PMOS
# row (the folding nodes above all) high, so that their many pins reach
# them on short stubs; the switches' own nets in the middle.
OTA_TRACKS = ["vss", "vbn", "tail", "inp", "inn", "srcp", "srcn", "vbcn",
              "rst", "rst_n", "sh_s1", "shb", "ph_xs", "*", "ph_x", "ph_xb",
              "ph_h", "ph_hb", "outp", "cm_sense", "outn", "refc", "refp",
              "refn", "vrefn", "vrefp", "cm_drive", "vbcp", "vbp", "foldn",
              "foldp", "vdd"]


def draw_ota(ly):
    top = ly.create_cell("havris_ota")
    e = "ota_"

    # -- Core NMOS ------------------------------------------------------------
    # Input pair: A A B B B B A A on a shared tail, fingers of 12 um, poly
    # dummies at both ends.
    pair = mos(ly, e + "m12", "nmos", 12.0, 0.75,
               ["tail", "foldn", "tail", "foldp", "tail", "foldp", "tail", "foldn", "tail"],
               ["inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp"],
               lvt=True, dummies=True)
    tail = mos(ly, e + "m0", "nmos", 17.0, 1.0, ["vss", "tail"] * 2 + ["vss"], ["vbn"] * 4)
    # sinks, two fingers of 17.5 um a side; NMOS cascodes, two chunks of two
    # fingers of 15 um a side, A B B A about the pair
    sink = {s: mos(ly, e + "m910" + s, "nmos", 17.5, 1.0, ["vss", "src" + s, "vss"],
                   ["vbn"] * 2, dummies=True) for s in "pn"}
    casn = {(s, k): mos(ly, e + "m78%s%d" % (s, k), "nmos", 15.0, 1.0,
                        ["src" + s, "out" + s, "src" + s], ["vbcn"] * 2, dummies=True)
            for s in "pn" for k in (0, 1)}

    # -- Core PMOS ------------------------------------------------------------
    # Folding sources xm3 and xm4 interleaved on a shared vdd source, fingers
    # of 23 um; the CMFB share likewise with fingers of 20 um. Cascodes in two
    # chunks of three fingers of 20 um a side, A B B A.
    def folded(name, total, finger, gate):
        out = []
        for k, n in enumerate(chunks(total, finger, 4)):
            sd = ["vdd"] + ["foldp", "vdd", "foldn", "vdd"] * (n // 2)
            out.append(mos(ly, e + name + str(k), "pmos", finger, 1.0, sd, [gate] * (2 * n),
                           dummies=True))
        return out

    src = folded("m34_", 230, 23.0, "vbp")
    cmsrc = folded("m34c_", 120, 20.0, "cm_drive")
    casp = {}
    for s in "pn":
        fold = "fold" + s
        for k in (0, 1):
            casp[(s, k)] = mos(ly, e + "m56%s%d" % (s, k), "pmos", 20.0, 0.75,
                               [fold, "out" + s, fold, "out" + s], ["vbcp"] * 3, dummies=True)

    # -- CMFB, reset preset and short enable ----------------------------------
    small_n = [
        mos(ly, e + "mhn", "nmos", 1.0, 0.15, ["vrefn", "refn"], ["ph_h"]),
        mos(ly, e + "mxn", "nmos", 0.42, 0.15, ["cm_sense", "refc"], ["ph_x"], lvt=True),
        mos(ly, e + "mbn", "nmos", 0.42, 0.15, ["vbp", "refc"], ["ph_h"], lvt=True),
        mos(ly, e + "mrn", "nmos", 0.42, 0.15, ["vbp", "cm_sense"], ["rst"], lvt=True),
        mos(ly, e + "mon", "nmos", 2.0, 0.15, ["vrefn", "outn"], ["rst"]),
        mos(ly, e + "mrin", "nmos", 0.42, 0.15, ["vss", "rst"], ["rst_n"]),
        mos(ly, e + "msab", "nmos", 0.42, 0.15, ["shb", "sh_s1", "vss"], ["ph_x", "rst_n"]),
        mos(ly, e + "mse", "nmos", 0.84, 0.15, ["vss", "ph_xs"], ["shb"]),
    ]
    small_p = [
        mos(ly, e + "mhp", "pmos", 1.0, 0.15, ["vrefp", "refp"], ["ph_hb"]),
        mos(ly, e + "mxp", "pmos", 0.42, 0.15, ["cm_sense", "refc"], ["ph_xb"]),
        mos(ly, e + "mbp", "pmos", 0.42, 0.15, ["vbp", "refc"], ["ph_hb"]),
        mos(ly, e + "mrp", "pmos", 0.42, 0.15, ["vbp", "cm_sense"], ["rst_n"]),
        mos(ly, e + "mop", "pmos", 2.0, 0.15, ["vrefp", "outp"], ["rst_n"]),
        mos(ly, e + "mrip", "pmos", 0.84, 0.15, ["vdd", "rst"], ["rst_n"]),
        mos(ly, e + "mscd", "pmos", 0.42, 0.15, ["vdd", "shb", "vdd"], ["ph_x", "rst_n"]),
        mos(ly, e + "msf", "pmos", 1.68, 0.15, ["vdd", "ph_xs"], ["shb"]),
    ]
    # sense capacitors 5 x 5 on the outputs, refresh capacitors 10 x 10
    sense = [mim(ly, e + "csp", "cm_sense", "outp", 5, 5),
             mim(ly, e + "csn", "cm_sense", "outn", 5, 5)]
    refresh = [mim(ly, e + "crp", "refc", "refp", 10, 10),
               mim(ly, e + "crn", "refc", "refn", 10, 10)]

    columns = [
        Column(lower=[Segment("p", "vss", [sink["p"], casn["p", 0], casn["n", 0], pair, tail,
                                           casn["n", 1], casn["p", 1], sink["n"]])],
               upper=[Segment("n", "vdd", [casp["p", 0], casp["n", 0]] + src + cmsrc
                              + [casp["n", 1], casp["p", 1]])]),
        Column(lower=[Segment("p", "vss", small_n), Segment("m", None, sense)],
               upper=[Segment("n", "vdd", small_p), Segment("m", None, refresh)]),
    ]
    # switches: output short (w = 4) and the CMFB output switches (w = 2),
    # each a column of its own
    for name, w, a, b, en in (("short_", 4, "outp", "outn", "ph_xs"),
                              ("sxp_", 2, "outp", "refp", "ph_x"),
                              ("sxn_", 2, "outn", "refn", "ph_x")):
        columns.append(bsw_column(ly, e + name, w, a, b, en))
    place_columns(top, columns, OTA_TRACKS, OTA_PORTS)
    return top


def bsw_column(ly, p, w, a, b, en):
    nmos, pmos_vdd, pmos_ct, cap = bsw(ly, p, w, a, b, en)
    return Column(lower=[Segment("p", "vss", nmos), Segment("m", None, [cap])],
                  upper=[Segment("n", "vdd", pmos_vdd), Segment("n", p + "ct", pmos_ct)])


# ============================================================================
# havris_capdac
# ============================================================================

CAP_PORTS = ["vinp", "vinn", "sump", "sumn", "vop", "von", "vrefp", "vrefn",
             "ph_s", "ph_se", "ph_seb", "ph_h", "gsp_p", "gsp_n", "gsn_p",
             "gsn_n", "ghp_p", "ghp_n", "ghn_p", "ghn_n", "vdd", "vss"]

# Tracks from the NMOS row up: the switches' own nets and their drives low,
# the bottom plates in the middle, the summing nodes at the top between
# vrefp, the empty ph_se track and vdd. A bottom plate near a summing node's
# track adds to that one capacitor's share (doc/notes/layout-first-cut.md).
CAP_TRACKS = ["vss", "ph_s", "ph_h", "*", "vinp", "vinn", "vop", "von",
              "gsp_n", "gsn_n", "ghp_n", "ghn_n", "vrefn", "bsn", "b1n", "bhn",
              "bhp", "b1p", "bsp", "ph_seb", "gsp_p", "gsn_p", "ghp_p", "ghn_p",
              "vrefp", "sumn", "ph_se", "sump", "vdd"]

UNIT, PITCH = 7.0, 10.0      # 7 x 7 um units (102 fF) on a 10 um pitch


def cap_array(ly, name):
    """The ten units of cells/havris_capdac.spice in a 7 x 4 grid with a ring
    of dummies. Row P (nearer the channel) holds S a, 1 a, H, 1 b, S b of the
    P side, row N the same of the N side, so each side's C_S and C_1 share
    the centre of their row, C_H sits on the axis, and N mirrors P about the
    array's horizontal axis.

    Bottom plates leave by via2 on a tab of their plate and a metal2 line
    under the array to the channel edge. Each row's top plates share a
    metal4 strap that leaves at the right and turns to the channel edge.
    The dummies' plates are one metal3 ring on vss, each dummy's capm tied
    to it through via3 and a metal4 patch at its outer corner, so LVS sees
    them shorted."""
    cell = ly.create_cell(name)
    ncol, nrow = 7, 4
    rows = {2: ("sump", ["bsp", "b1p", "bhp", "b1p", "bsp"], 5.0),
            1: ("sumn", ["bsn", "b1n", "bhn", "b1n", "bsn"], 2.0)}
    xmax = (ncol - 1) * PITCH + UNIT
    ymax = (nrow - 1) * PITCH + UNIT
    y_edge = ymax + 1.0 + 1.5        # pins 1.2 clear of the ring's metal3
    top = y_edge + 1.0
    pins = []

    # dummy ring: capm, one metal3 ring under them, shorting patches
    box(cell, "m3", -1.0, -1.0, xmax + 1.0, UNIT + 0.2)
    box(cell, "m3", -1.0, ymax - UNIT - 0.2, xmax + 1.0, ymax + 1.0)
    box(cell, "m3", -1.0, -1.0, UNIT + 0.2, ymax + 1.0)
    box(cell, "m3", xmax - UNIT - 0.2, -1.0, xmax + 1.0, ymax + 1.0)
    for i in range(ncol):
        for j in range(nrow):
            if j in rows and 0 < i < ncol - 1:
                continue
            x, y = i * PITCH, j * PITCH
            box(cell, "capm", x, y, x + UNIT, y + UNIT)
            if j == 0:
                inside, outside = (x + UNIT / 2, y + 0.8), (x + UNIT / 2, y - 0.5)
            elif j == nrow - 1:
                inside, outside = (x + UNIT / 2, y + UNIT - 0.8), (x + UNIT / 2, y + UNIT + 0.5)
            elif i == 0:
                inside, outside = (x + 0.8, y + 0.9), (x - 0.5, y + 0.9)
            else:
                inside, outside = (x + UNIT - 0.8, y + 0.9), (x + UNIT + 0.5, y + 0.9)
            square(cell, "via3", *inside, 0.2)
            square(cell, "via3", *outside, 0.2)
            box(cell, "m4", min(inside[0], outside[0]) - 0.35, min(inside[1], outside[1]) - 0.35,
                max(inside[0], outside[0]) + 0.35, max(inside[1], outside[1]) + 0.35)
    box(cell, "m3", -0.25, ymax, 0.25, top)
    pins.append((0.0, "vss"))

    # active units
    for j, (topnet, bots, xv_off) in rows.items():
        y = j * PITCH
        for i, bot in zip(range(1, 6), bots):
            x = i * PITCH
            box(cell, "capm", x, y, x + UNIT, y + UNIT)
            box(cell, "m3", x - 0.2, y - 0.2, x + UNIT + 0.2, y + UNIT + 0.2)
            xv = x + xv_off
            box(cell, "m3", xv - 0.35, y + UNIT, xv + 0.35, y + UNIT + 0.9)
            via2(cell, xv, y + UNIT + 0.55)
            box(cell, "m2", xv - 0.2, y + UNIT + 0.55, xv + 0.2, y_edge)
            via2(cell, xv, y_edge)
            box(cell, "m3", xv - 0.25, y_edge, xv + 0.25, top)
            pins.append((xv, bot))
            box(cell, "m4", x, y, x + UNIT, y + UNIT)
            via3_grid(cell, x, y, UNIT, UNIT)
    # top-plate straps to the right, then to the channel edge
    for k, (j, (topnet, _, _)) in enumerate(sorted(rows.items(), reverse=True)):
        y = j * PITCH
        xr = xmax + 1.0 + 1.6 + 1.5 * k
        box(cell, "m4", PITCH, y + 2.5, xr + 0.5, y + 4.5)
        box(cell, "m4", xr - 0.5, y + 2.5, xr + 0.5, y_edge + 0.25)
        via3(cell, xr, y_edge)
        box(cell, "m3", xr - 0.25, y_edge, xr + 0.25, top)
        pins.append((xr, topnet))
    return Element(cell, top, pins, "mim", None)


def draw_capdac(ly):
    top = ly.create_cell("havris_capdac")
    e = "cap_"
    array = cap_array(ly, e + "array")
    # reference switches (PMOS 6 and NMOS 2 on C_S, PMOS 3 and NMOS 1 on C_H)
    # and the top-plate reset PMOS, w = 8
    ref_n = [mos(ly, e + "mspn", "nmos", 2.0, 0.15, ["vrefn", "bsp"], ["gsp_n"]),
             mos(ly, e + "msnn", "nmos", 2.0, 0.15, ["vrefn", "bsn"], ["gsn_n"]),
             mos(ly, e + "mhpn", "nmos", 1.0, 0.15, ["vrefn", "bhp"], ["ghp_n"]),
             mos(ly, e + "mhnn", "nmos", 1.0, 0.15, ["vrefn", "bhn"], ["ghn_n"])]
    ref_p = [mos(ly, e + "mspp", "pmos", 3.0, 0.15, ["vrefp", "bsp", "vrefp"], ["gsp_p"] * 2),
             mos(ly, e + "msnp", "pmos", 3.0, 0.15, ["vrefp", "bsn", "vrefp"], ["gsn_p"] * 2),
             mos(ly, e + "mhpp", "pmos", 3.0, 0.15, ["vrefp", "bhp"], ["ghp_p"]),
             mos(ly, e + "mhnp", "pmos", 3.0, 0.15, ["vrefp", "bhn"], ["ghn_p"]),
             mos(ly, e + "mtp", "pmos", 4.0, 0.15, ["vrefp", "sump", "vrefp"], ["ph_seb"] * 2),
             mos(ly, e + "mtn", "pmos", 4.0, 0.15, ["vrefp", "sumn", "vrefp"], ["ph_seb"] * 2)]
    # The P side's switches stand left of the array and the N side's right of
    # it in mirror order (sampling, sampling, flip from the outside in), so
    # both sides' bottom plates run the same distance.
    def switches(order):
        return [bsw_column(ly, e + name, w, a, b, en) for name, w, a, b, en in order]

    columns = switches((("ssp_", 10, "vinp", "bsp", "ph_s"),
                        ("s1p_", 10, "vinp", "b1p", "ph_s"),
                        ("fp_", 4, "vop", "b1p", "ph_h")))
    columns.append(Column(lower=[Segment("p", "vss", ref_n)],
                          upper=[Segment("m", None, [array]), Segment("n", "vdd", ref_p)]))
    columns += switches((("fn_", 4, "von", "b1n", "ph_h"),
                         ("s1n_", 10, "vinn", "b1n", "ph_s"),
                         ("ssn_", 10, "vinn", "bsn", "ph_s")))
    place_columns(top, columns, CAP_TRACKS, CAP_PORTS)
    return top


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for name, draw in (("havris_ota", draw_ota), ("havris_capdac", draw_capdac)):
        ly = db.Layout()
        ly.dbu = 0.001
        draw(ly)
        ly.write(str(out / (name + ".gds")))


if __name__ == "__main__":
    main()
