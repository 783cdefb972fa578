#!/usr/bin/env python3
"""comparator layout generator"""

from abiwake.magic import SEP_N, Mos, Tcl, main, row

GAP_NP = 1.1          # nfet ring line to pfet ring line (MV n-tap to p-tap 0.76)
GAP_WELL = 3.0        # ring lines of two n-wells (nwell.8 2.0 plus 0.475 each)


def pair_order(count):
    """Return the row's sides: a dummy, A and B alternating, mirrored, a dummy."""
    half = (["a", "b"] * count)[:count]
    return ["dummy"] + half + (["b", "a"] * count)[:count] + ["dummy"]


class UnitRow:
    """Units of one size in row order, each source strip facing the row's end."""

    def __init__(self, prefix, kind, w, l, order):
        seen = {}
        self.order = order
        self.devs = []
        for i, side in enumerate(order):
            seen[side] = seen.get(side, 0) + 1
            tag = "D" if side == "dummy" else side.upper()
            self.devs.append(Mos(f"{prefix}{tag}{seen[side]}", kind, w, l,
                                 off=("l",) if i else ()))

    def units(self, side):
        return [i for i, s in enumerate(self.order) if s == side]

    def strips(self, i):
        """Return the (source, drain) strips of unit i."""
        return (0, 1) if i < len(self.order) / 2 else (1, 0)

    def drains(self, side):
        return [self.devs[i].strip_x(self.strips(i)[1]) for i in self.units(side)]

    def tie(self, t):
        """Tie every source, and the whole of each dummy, to the row's ring."""
        for i, (d, side) in enumerate(zip(self.devs, self.order)):
            ends = self.strips(i) if side == "dummy" else self.strips(i)[:1]
            for j in ends:
                tie(t, d.strip_x(j), d.left if j == 0 else d.right, d.cy)
            if side == "dummy":
                gx = d.gate_x(0)
                t.wire("m1", [(gx, d.pad_y(0, "top")), (gx, d.top)])
                t.via("li", "m1", gx, d.top)


def tie(t, x, ring_x, y):
    """Tie a strip at x to the ring line at ring_x with metal1."""
    t.wire("m1", [(x, y), (ring_x, y)])
    t.via("li", "m1", ring_x, y)


def gate_via(t, d, side):
    """Land a via1 on the first gate pad of d on side; return its centre."""
    x, y = d.gate_x(0), d.bar_y(0, side)
    t.gate_bar(x, x, y, d.l)
    t.via("m1", "m2", x, y)
    return x, y


def join_across(t, xs, y, axis):
    """Land via1s on the strips at xs and join them on metal2 across the axis."""
    for x in xs:
        t.via("m1", "m2", x, y)
    t.wire("m2", [(min(xs + [axis]), y), (max(xs + [axis]), y)])


def offset(d):
    """Return how far the VDD vias sit above, and the others below, a row's centre.

    Strips of a multi-finger device are joined by metal2 bars across the
    others, so the two nets' vias keep to opposite halves of the strips.
    """
    return d.w / 4 if d.nf > 1 or d.m > 1 else 0.0


def build(sz):
    """Return the Tcl text drawing the comparator from the [comparator] sizes."""
    tail, pair, load = sz["tail"], sz["pair"], sz["load"]
    stage, source, inv = sz["second"], sz["second_source"], sz["inverter"]
    t = Tcl()

    # -- devices -------------------------------------------------------
    order = pair_order(pair["count"])
    n = len(order)
    pairs = UnitRow("XMP", "p", pair["w"], pair["l"], order)
    loads = UnitRow("XMN", "n", load["w"], load["l"], order)
    b_units = pairs.units("b")
    if b_units != list(range(b_units[0], b_units[-1] + 1)):
        raise SystemExit("comparator: the inn gate bar needs the B units side by "
                         f"side, which [comparator.pair] count {pair['count']} does not give")
    mns = Mos("XMNS", "n", stage["w"], stage["l"], off=("b",))
    mni = Mos("XMNI", "n", inv["wn"], inv["l"], off=("b",))
    mpi = Mos("XMPI", "p", inv["wp"], inv["l"])
    mps = Mos("XMPS", "p", source["w"], source["l"], nf=source["count"], off=("l",))
    tail_rows = 2 if tail["count"] % 2 == 0 else 1
    mt = Mos("XMT", "p", tail["w"], tail["l"], nf=tail["count"] // tail_rows,
             m=tail_rows, off=("l",))

    # load row at the bottom, the pair row above it on the same axis
    p0, l0 = pairs.devs[0], loads.devs[0]
    load_width = sum(2 * d.hx for d in loads.devs) + (n - 1) * SEP_N
    pair_width = sum(2 * d.hx for d in pairs.devs)
    column = 2 * max(mns.hx, mni.hx)
    axis = max(load_width / 2, column + GAP_NP + pair_width / 2)
    row(loads.devs, axis - load_width / 2, [l0.hy] * n, SEP_N)
    row(pairs.devs, axis - pair_width / 2, [l0.top + GAP_NP + p0.hy] * n, 0.0)

    # second-stage and inverter nfets stacked left of the pair row
    mns.cx, mns.cy = mns.hx, l0.top + SEP_N + mns.hy
    mni.cx, mni.cy = mni.hx, mns.top + SEP_N + mni.hy

    # VDD row on top: MPI | MPS | tail, bottoms on one line
    y_vdd = max(p0.top + GAP_WELL, mni.top + GAP_NP)
    top_row = [mpi, mps, mt]
    row(top_row, 0.0, [y_vdd + d.hy for d in top_row], 0.0)

    t.comment("place the mirror load row")
    for d in loads.devs:
        t.place(d, d.left, d.bottom)
    t.comment("place the input pair row")
    for d in pairs.devs:
        t.place(d, d.left, d.bottom)
    t.comment("place the second stage, the inverter and the tail")
    for d in (mns, mni, mpi, mps, mt):
        t.place(d, d.left, d.bottom)

    # -- input pair ----------------------------------------------------
    yp = p0.cy
    t.comment("tie the pair's sources and dummies to the tail ring")
    pairs.tie(t)

    t.comment("join the B drains on a metal2 bar across the axis (first)")
    join_across(t, pairs.drains("b"), yp, axis)

    t.comment("join the A drains on a metal3 bar over it (mirror)")
    x_mirror = pairs.drains("a")
    for x in x_mirror:
        t.stack(x, yp, "m1", "m3")
    t.wire("m3", [(x_mirror[0], yp), (x_mirror[-1], yp)], width=0.5)

    t.comment("join the A gates on a metal2 bar over the top pads (inp)")
    x_inp = [gate_via(t, pairs.devs[i], "top")[0] for i in pairs.units("a")]
    y_inp = p0.bar_y(0, "top")
    t.wire("m2", [(x_inp[0], y_inp), (x_inp[-1], y_inp)])

    t.comment("join the B gates on a metal1 bar under the bottom pads (inn)")
    y_inn = p0.bar_y(0, "bot")
    t.gate_bar(pairs.devs[b_units[0]].gate_x(0), pairs.devs[b_units[-1]].gate_x(0),
               y_inn, pair["l"])

    # -- mirror load ---------------------------------------------------
    yl = l0.cy
    y_gate = l0.bar_y(0, "top")
    t.comment("tie the load's sources and dummies to the VSS ring")
    loads.tie(t)

    t.comment("draw the mirror gate bar over the top pads of the A and B units")
    active = [i for i, side in enumerate(order) if side != "dummy"]
    t.gate_bar(loads.devs[active[0]].gate_x(0), loads.devs[active[-1]].gate_x(0),
               y_gate, load["l"])
    t.comment("tie the A drains up to the gate bar (diodes)")
    for x in loads.drains("a"):
        t.paint("m1", x - 0.115, yl + load["w"] / 2 - 0.1, x + 0.115, y_gate - 0.11)

    t.comment("join the B drains on a metal2 bar across the axis (first)")
    x_load_first = loads.drains("b")
    join_across(t, x_load_first, yl, axis)

    t.comment("drop the mirror bar onto the load gate bar at the outer A drains")
    for x in (x_mirror[0], x_mirror[-1]):
        t.wire("m2", [(x, yp), (x, y_gate)])
        t.via("m1", "m2", x, y_gate)
    t.comment("drop first from the pair bar to the load bar on the axis")
    t.wire("m2", [(axis, yp), (axis, yl)])

    # -- second stage and inverter nfets -------------------------------
    t.comment("run first left along the load row to the MNS gate")
    gx, gy = gate_via(t, mns, "bot")
    t.wire("m2", [(min(x_load_first + [axis]), yl), (gx, yl), (gx, gy)])
    t.comment("tie the MNS and MNI sources to their VSS rings")
    tie(t, mns.strip_x(0), mns.left, mns.cy)
    tie(t, mni.strip_x(1), mni.right, mni.cy)

    # -- VDD row -------------------------------------------------------
    t.comment("take every VDD strip up to its ring's top line")
    up = [(mpi, [1]), (mps, range(1, mps.nf + 1, 2)), (mt, range(0, mt.nf + 1, 2))]
    for d, js in up:
        for j in js:
            x = d.strip_x(j)
            ys = [d.row_y(r) + offset(d) for r in range(d.m)]
            for y in ys:
                t.via("m1", "m2", x, y)
            t.wire("m2", [(x, ys[0]), (x, d.top)])
            t.stack(x, d.top, "li", "m2")

    t.comment("join the pbias gates of MPS and the tail on a metal1 bar")
    y_pb = mt.bar_y(0, "bot")
    gates = [mps.gate_x(k) for k in range(mps.nf)] + [mt.gate_x(k) for k in range(mt.nf)]
    for x, d in zip(gates, [mps] * mps.nf + [mt] * mt.nf):
        t.gate_bar(x, x, y_pb, d.l)
    t.wire("m1", [(gates[0], y_pb), (gates[-1], y_pb)])
    if mt.m > 1:
        t.comment("join the tail's gate rows with vertical metal1 bars")
        for k in range(mt.nf):
            x = mt.gate_x(k)
            t.wire("m1", [(x, mt.pad_y(0, "bot")), (x, mt.pad_y(mt.m - 1, "top"))],
                   width=0.4)

    t.comment("join the tail drains and bring them down to the pair ring on the axis")
    y_gap = (p0.top + mt.bottom) / 2
    x_tail = [mt.strip_x(j) for j in range(1, mt.nf + 1, 2)]
    for x in x_tail:
        ys = [mt.row_y(r) - offset(mt) for r in range(mt.m)]
        for y in ys:
            t.via("m1", "m2", x, y)
        t.wire("m2", [(x, ys[-1]), (x, y_gap)])
    t.wire("m2", [(min(x_tail + [axis]), y_gap), (max(x_tail + [axis]), y_gap)])
    t.wire("m2", [(axis, y_gap), (axis, p0.top)])
    t.stack(axis, p0.top, "li", "m2")

    # -- second and out ------------------------------------------------
    t.comment("join the MPS drains and take second down to MNS")
    y_second = mps.row_y(0) - offset(mps)
    x_second = [mps.strip_x(j) for j in range(0, mps.nf + 1, 2)]
    for x in x_second:
        t.via("m1", "m2", x, y_second)
    t.wire("m2", [(x_second[-1], y_second), (x_second[0], y_second),
                  (x_second[0], mns.cy), (mns.strip_x(1), mns.cy)])
    t.via("m1", "m2", mns.strip_x(1), mns.cy)
    t.comment("connect second to the MPI and MNI gates")
    for d, side in ((mpi, "bot"), (mni, "top")):
        gx, gy = gate_via(t, d, side)
        t.wire("m2", [(x_second[0], gy), (gx, gy)])

    t.comment("join the MPI and MNI drains (out)")
    x_out = mpi.strip_x(0)
    t.via("m1", "m2", x_out, mpi.cy)
    t.via("m1", "m2", mni.strip_x(0), mni.cy)
    y_jog = (mni.cy + mpi.cy) / 2
    t.wire("m2", [(x_out, mpi.cy), (x_out, y_jog),
                  (mni.strip_x(0), y_jog), (mni.strip_x(0), mni.cy)])

    # -- labels --------------------------------------------------------
    t.comment("label the ports on metal")
    t.label("VDD", "m2", mt.strip_x(0), mt.top)
    t.label("VSS", "m1", (l0.strip_x(0) + l0.left) / 2, yl)
    t.label("pbias", "m1", (gates[0] + gates[-1]) / 2, y_pb)
    t.label("inp", "m2", x_inp[0], y_inp)
    t.label("inn", "m1", pairs.devs[b_units[0]].gate_x(0), y_inn)
    t.label("out", "m2", x_out, y_jog)
    t.comment("name the inner nets")
    t.label("tail", "m2", axis, y_gap, port=False)
    t.label("mirror", "m3", x_mirror[0], yp, port=False)
    t.label("first", "m2", axis, (yl + yp) / 2, port=False)
    t.label("second", "m2", x_second[0], (y_second + mns.cy) / 2, port=False)
    return t


if __name__ == "__main__":
    main("comparator", build)
