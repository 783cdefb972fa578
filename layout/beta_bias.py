#!/usr/bin/env python3
"""beta_bias layout generator"""

from abiwake.magic import SEP_N, Cap, Mos, ResArray, Tcl, main, row

CAP_GAP = 1.2         # metal3 bottom plates apart (capm.2b)


def build(sz):
    """Return the Tcl text drawing beta_bias from the [beta_bias] sizes."""
    mir, pair = sz["mirror"], sz["pair"]
    pull, sense, inj = sz["startup_pullup"], sz["startup_sense"], sz["startup_injector"]
    rbs, st, dec = sz["rb"], sz["string"], sz["decap"]
    t = Tcl()

    # -- devices -------------------------------------------------------
    # nfet row: MS3 | MS2 | MN1 | MN2, rings touching (contacts on one side)
    ms2 = Mos("XMS2", "n", sense["w"], sense["l"], nf=sense["count"])
    mn1 = Mos("XMN1", "n", pair["w"], pair["l"], off=("l",))
    mn2 = Mos("XMN2", "n", pair["w"], pair["l"], nf=pair["k"], off=("l",))
    ms3 = Mos("XMS3", "n", inj["w"], inj["l"], off=("r",))
    yn = max(ms2.hy, mn1.hy, mn2.hy)                  # row centre line
    lvl = {"pbias": yn + 0.3 * pair["w"],             # metal2 bar levels
           "x": yn + 0.1 * pair["w"],
           "vss": yn - 0.1 * pair["w"],
           "rb": yn - 0.4 * pair["w"]}
    row([ms3, ms2, mn1, mn2], 0.0, [lvl["pbias"], yn, yn, yn], SEP_N)

    # pfet mirror row: MP1 | MP2 | MPT, one channel above the nfet row
    mp = [Mos(n, "p", mir["w"], mir["l"], off=("l",) if n != "XMP1" else ())
          for n in ("XMP1", "XMP2", "XMPT")]
    y_mir = mn2.top + 3.0 + mp[0].hy + 0.475
    row(mp, 0.0, [y_mir] * 3, 0.0)
    mp1, mp2, mpt = mp

    # start-up pull-up chain: one device a row, rows snaked in series,
    # sharing the mirror row's top ring line
    rows = pull["count"]
    ms1 = Mos("XMS1", "p", pull["w"], pull["l"], nf=1, m=rows, off=("b",))
    ms1.cx, ms1.cy = ms1.hx, mp1.top + ms1.hy

    # resistor arrays right of the transistors, bottoms on y = 0
    x_res = max(mn2.right, mpt.right + 0.475) + 2.0
    nrb = rbs["count"]
    nstr = st["r2_count"] + st["r1_count"]
    rb = ResArray("XRB", rbs["model"], rbs["w"], rbs["l"], nrb, off=("r",))
    rb.cx = x_res + rb.hx
    rb.cy = rb.hy
    rs = ResArray("XRS", st["model"], st["w"], st["l"], nstr)
    rs.cx = rb.right + rs.hx
    rs.cy = rs.hy

    # MIM caps stacked over the string's left part, bottom to top
    cw, cl = dec["w"], dec["l"]
    cap_h = cl + 0.4
    gap = max(CAP_GAP, (2 * rs.hy - 4 * cap_h) / 5)
    cx0 = rs.left + 1.0
    caps = {}
    for k, (name, top) in enumerate([("XCNB", "nbias"), ("XCPB", "pbias"),
                                     ("XCH", "vhigh"), ("XCL", "vlow")]):
        caps[top] = Cap(name, cw, cl, cx0, gap + k * (cap_h + gap))

    t.comment("place the nfet row")
    for d in (ms3, ms2, mn1, mn2):
        t.place(d, d.left, d.bottom)
    t.comment("place the pfet mirror row and the pull-up chain")
    for d in (mp1, mp2, mpt, ms1):
        t.place(d, d.left, d.bottom)
    t.comment("place the resistor arrays")
    for r in (rb, rs):
        t.place(r, r.left, r.ring_y("bot"))
    t.comment("place the MIM caps over the string")
    for c in caps.values():
        t.place(c, c.x, c.y)

    # -- nfet row ------------------------------------------------------
    t.comment("draw the nbias gate bar over the top gate pads of MS2, MN1, MN2")
    gb_lo = yn + pair["w"] / 2 + 0.16
    gb_hi = gb_lo + 0.32
    gb_y = (gb_lo + gb_hi) / 2
    t.paint("m1", ms2.gate_x(0) - sense["l"] / 2 + 0.02, gb_lo,
            mn2.gate_x(mn2.nf - 1) + pair["l"] / 2 - 0.02, gb_hi)
    t.comment("tie the MN1 drain to its gate (diode)")
    x = mn1.strip_x(0)
    t.paint("m1", x - 0.115, yn + pair["w"] / 2 - 0.1, x + 0.115, gb_lo + 0.05)

    t.comment("tie MN1 source and MS3 source to the shared VSS ring lines")
    for d, yy in ((mn1, yn), (ms3, ms3.cy)):
        xs = d.strip_x(1)
        t.wire("m1", [(xs, yy), (d.right, yy)])
        t.via("li", "m1", d.right, yy)

    t.comment("connect MN2 drains to the pbias bar and sources to the rb bar")
    for j in range(mn2.nf + 1):
        net = "pbias" if j % 2 == 0 else "rb"
        t.via("m1", "m2", mn2.strip_x(j), lvl[net])
    t.comment("connect MS2 drains to the x bar and sources to the VSS bar")
    for j in range(ms2.nf + 1):
        net = "x" if j % 2 == 0 else "vss"
        t.via("m1", "m2", ms2.strip_x(j), lvl[net])
    t.comment("drop the MS2 VSS bar onto the MS2|MN1 ring line")
    t.wire("m2", [(ms2.strip_x(1), lvl["vss"]), (ms2.right, lvl["vss"])])
    t.stack(ms2.right, lvl["vss"], "li", "m2")

    t.comment("draw the pbias bar from MS3's drain across MN2")
    t.via("m1", "m2", ms3.strip_x(0), lvl["pbias"])
    t.wire("m2", [(ms3.strip_x(0), lvl["pbias"]),
                  (mn2.strip_x(mn2.nf), lvl["pbias"])])

    # -- x net ---------------------------------------------------------
    x_lane = -1.5
    t.comment("draw the x bar and lane from MS2's drains to the chain's start")
    last_drain = ms2.nf - ms2.nf % 2
    t.wire("m2", [(ms2.strip_x(last_drain), lvl["x"]), (x_lane, lvl["x"]),
                  (x_lane, ms1.row_y(0)), (ms1.strip_x(0), ms1.row_y(0))])
    t.via("m1", "m2", ms1.strip_x(0), ms1.row_y(0))
    t.comment("connect the x bar to MS3's gate (bottom gate pad)")
    py = ms3.pad_y(0, "bot")
    t.paint("m1", ms3.cx - inj["l"] / 2 + 0.02, py - 0.205,
            ms3.cx + inj["l"] / 2 - 0.02, py + 0.115)
    t.via("m1", "m2", ms3.cx, py - 0.045)
    t.wire("m2", [(ms3.cx, lvl["x"]), (ms3.cx, py - 0.045)])

    # -- mirror row ----------------------------------------------------
    t.comment("draw the pbias gate bar under the mirror's bottom gate pads")
    mb_hi = y_mir - mir["w"] / 2 - 0.205
    mb_lo = mb_hi - 0.32
    mb_y = (mb_lo + mb_hi) / 2
    t.paint("m1", mp1.strip_x(0) - 0.115, mb_lo,
            mpt.gate_x(0) + mir["l"] / 2 - 0.02, mb_hi)
    t.comment("tie the MP1 drain to its gate (diode)")
    x = mp1.strip_x(0)
    t.paint("m1", x - 0.115, mb_hi - 0.05, x + 0.115, y_mir - mir["w"] / 2 + 0.1)
    t.comment("tie the mirror sources to the VDD ring lines on their right")
    for d in mp:
        xs = d.strip_x(1)
        t.wire("m1", [(xs, y_mir), (d.right, y_mir)])
        t.via("li", "m1", d.right, y_mir)
    t.comment("connect the pbias bar of the nfet row up to the mirror gate bar")
    xp = mp1.cx
    t.via("m1", "m2", xp, mb_y)
    t.wire("m2", [(xp, lvl["pbias"]), (xp, mb_y)])

    # -- pull-up chain -------------------------------------------------
    t.comment("join the chain's gates with vertical metal1 bars (VSS)")
    for k in range(ms1.nf):
        gx = ms1.gate_x(k)
        t.wire("m1", [(gx, ms1.pad_y(0, "bot")), (gx, ms1.pad_y(rows - 1, "top"))],
               width=0.4)
    t.comment("join chain rows end to end with metal2 jumpers (snake)")
    for r in range(rows - 1):
        j = ms1.nf if r % 2 == 0 else 0
        xj = ms1.strip_x(j)
        t.via("m1", "m2", xj, ms1.row_y(r))
        t.via("m1", "m2", xj, ms1.row_y(r + 1))
        t.wire("m2", [(xj, ms1.row_y(r)), (xj, ms1.row_y(r + 1))])
    t.comment("tie the chain's last end to the VDD ring")
    last = rows - 1
    j_end = 0 if last % 2 == 1 else ms1.nf
    x_end, x_ring = ms1.strip_x(j_end), (ms1.left if j_end == 0 else ms1.right)
    t.wire("m1", [(x_end, ms1.row_y(last)), (x_ring, ms1.row_y(last))])
    t.via("li", "m1", x_ring, ms1.row_y(last))

    # -- nbias ---------------------------------------------------------
    t.comment("connect MP2's drain to the nfet gate bar")
    xd = mp2.strip_x(0)
    t.via("m1", "m2", xd, y_mir)
    t.via("m1", "m2", xd, gb_y)
    t.wire("m2", [(xd, gb_y), (xd, y_mir)])

    # -- chain gates on VSS --------------------------------------------
    t.comment("tie the chain's gates to MS3's VSS ring up a metal3 lane")
    yb = ms1.pad_y(0, "bot")
    gx = ms1.gate_x(0)
    t.paint("m1", gx - pull["l"] / 2 + 0.02, yb - 0.205, gx + pull["l"] / 2 - 0.02, yb + 0.115)
    t.stack(gx, yb - 0.045, "m1", "m3")
    t.stack(ms3.left, ms3.cy, "li", "m3")
    t.wire("m3", [(ms3.left, ms3.cy), (ms3.left, yb - 0.045), (gx, yb - 0.045)])

    # -- resistors -----------------------------------------------------
    def series(arr, start):
        """Join segments j, j+1 alternately; return the free ends' sides."""
        side = start
        ends = []
        for j in range(arr.nx - 1):
            joint = "bot" if side == "top" else "top"   # far end of seg j
            x1, x2 = arr.seg_x(j), arr.seg_x(j + 1)
            y = arr.head_y(joint)
            t.paint("m1", x1 - 0.125, y - 0.5, x2 + 0.125, y + 0.5)
            ends.append(joint)
            side = joint
        free_end = "bot" if side == "top" else "top"
        return ends, free_end

    t.comment("join the rb segments in series (rb at segment 1's bottom)")
    _, rb_end = series(rb, "bot")
    # start vhigh on the side that puts the vlow joint on top
    jv = st["r2_count"] - 1                      # joint after R2's last segment
    s1_side = "top" if jv % 2 == 1 else "bot"
    t.comment(f"join the string segments in series (vhigh at segment 1's {s1_side})")
    joints, rs_end = series(rs, s1_side)
    assert joints[jv] == "top"

    t.comment("tie the far ends of rb and of the string to their VSS rings")
    for arr, side in ((rb, rb_end), (rs, rs_end)):
        x = arr.seg_x(arr.nx - 1)
        t.paint("m1", x - 0.125, arr.head_y(side), x + 0.125, arr.ring_y(side))
        t.via("li", "m1", x, arr.ring_y(side))

    t.comment("tie the MN2 ring to the rb ring (VSS strap)")
    ys = yn
    t.wire("m1", [(mn2.right, ys), (rb.left, ys)])
    t.via("li", "m1", mn2.right, ys)
    t.via("li", "m1", rb.left, ys)

    t.comment("draw the rb bar from MN2's sources to rb segment 1")
    x1 = rb.seg_x(0)
    yh = rb.head_y("bot")
    if abs(lvl["rb"] - yh) < 0.8:        # the bar already crosses the head
        yh = lvl["rb"]
    t.wire("m2", [(mn2.strip_x(1), lvl["rb"]), (x1, lvl["rb"]), (x1, yh)])
    t.via("m1", "m2", x1, yh)

    # -- vhigh ---------------------------------------------------------
    vh_lane = rb.seg_x(rb.nx - 1) + 0.2
    y_vh = y_mir + 0.3 * mir["w"]
    y_s1 = rs.head_y(s1_side)
    t.comment("draw vhigh from MPT's drain up the lane to string segment 1")
    t.via("m1", "m2", mpt.strip_x(0), y_vh)
    t.wire("m2", [(mpt.strip_x(0), y_vh), (vh_lane, y_vh)])
    t.wire("m2", [(vh_lane, y_s1), (rs.seg_x(0), y_s1)])
    t.via("m1", "m2", rs.seg_x(0), y_s1)

    # -- vlow ----------------------------------------------------------
    side_v = joints[jv]
    xv = rs.seg_x(jv)                            # on the head, clear of the next
    yv_ring = rs.ring_y(side_v)
    yv = yv_ring + (1.2 if side_v == "top" else -1.2)
    t.comment("bring vlow out past the string's ring for its cap")
    t.wire("m1", [(xv, rs.head_y(side_v)), (xv, yv)])
    t.stack(xv, yv, "m1", "m4")

    # -- caps ----------------------------------------------------------
    x_st = (rb.seg_x(0) + rb.seg_x(1)) / 2        # stacks over the rb array
    cnb, cpb, ch, cll = caps["nbias"], caps["pbias"], caps["vhigh"], caps["vlow"]

    t.comment("connect CNB's top plate to the nfet gate bar (nbias)")
    t.wire("m4", [(cnb.m4_top[0] + 0.5, gb_y), (x_st, gb_y)], width=0.6)
    t.stack(x_st, gb_y, "m2", "m4")
    xg = mn2.gate_x(mn2.nf - 1)
    t.wire("m2", [(x_st, gb_y), (xg, gb_y)])
    t.via("m1", "m2", xg, gb_y)

    t.comment("connect CPB's top plate to the mirror gate bar (pbias)")
    y_in = cpb.m4_top[1] + 0.5
    t.wire("m4", [(cpb.m4_top[0] + 0.5, y_in), (x_st, y_in), (x_st, mb_y)],
           width=0.6)
    t.stack(x_st, mb_y, "m2", "m4")
    xg = mpt.gate_x(0) + mir["l"] / 2 - 0.3
    t.wire("m2", [(x_st, mb_y), (xg, mb_y)])
    t.via("m1", "m2", xg, mb_y)

    t.comment("connect CPB's bottom plate to the chain's VDD ring")
    y_vdd = (cpb.m3[1] + cpb.m3[3]) / 2
    x_vdd = ms1.right + 0.8
    t.wire("m3", [(cpb.m3[0] + 0.5, y_vdd), (x_vdd, y_vdd)], width=1.0)
    t.stack(x_vdd, y_vdd, "m1", "m3")
    t.wire("m1", [(ms1.right, y_vdd), (x_vdd, y_vdd)])
    t.via("li", "m1", ms1.right, y_vdd)

    t.comment("connect CH's top plate to the vhigh lane")
    y_ch = (ch.m4_top[1] + ch.m4_top[3]) / 2
    t.wire("m4", [(ch.m4_top[0] + 0.5, y_ch), (vh_lane, y_ch)], width=0.6)
    t.stack(vh_lane, y_ch, "m2", "m4")
    t.comment("draw the vhigh lane over the rb array")
    ys_vh = (y_vh, y_s1, y_ch)
    t.wire("m2", [(vh_lane, min(ys_vh)), (vh_lane, max(ys_vh))])

    t.comment("connect CL's top plate to the vlow stack")
    x_cl = cll.m4_top[0] + 2.0
    y_cl = cll.m4_top[3] - 0.5
    y_up = max(yv, cll.m3[3] + 1.0)              # clear of CL's plate edge
    if not (yv > cll.m3[3] + 0.3 or xv > cll.m3[2] + 1.5):
        raise SystemExit("beta_bias: the vlow stack would land on CL's plate; "
                         "the string is too short for the cap column")
    t.wire("m4", [(x_cl, y_cl), (x_cl, y_up), (xv, y_up), (xv, yv)], width=0.6)

    t.comment("join the VSS bottom plates on a metal3 bus and drop it to the ring")
    x_bus = cnb.m3[2] + 1.9            # 1.2 um from the VDD plate (capm.2b)
    for c in (cnb, ch, cll):
        yc = (c.m3[1] + c.m3[3]) / 2
        t.wire("m3", [(c.m3[2] - 0.5, yc), (x_bus, yc)], width=1.0)
    y_drop = rs.ring_y("bot")
    t.wire("m3", [(x_bus, y_drop), (x_bus, (cll.m3[1] + cll.m3[3]) / 2)],
           width=1.0)
    t.stack(x_bus, y_drop, "li", "m3")

    # -- ports ---------------------------------------------------------
    t.comment("label the ports on metal")
    t.label("VDD", "m1", (ms1.right + x_vdd) / 2, y_vdd)
    t.label("VSS", "m1", (mn2.right + rb.left) / 2, ys)
    t.label("pbias", "m2", xp, (lvl["pbias"] + mb_y) / 2)
    t.label("nbias", "m2", xd, (gb_y + y_mir) / 2)
    t.label("vhigh", "m2", vh_lane, (y_vh + y_ch) / 2)
    t.label("vlow", "m1", xv, (rs.head_y(side_v) + yv_ring) / 2)
    return t


if __name__ == "__main__":
    main("beta_bias", build)
