"""Magic layout helpers"""

import sys
from pathlib import Path

from .errors import AbiwakeError
from .sizes import load as load_sizes

# Take the sizes from the working folder, so that a patched copy of the project draws its own
SIZES = Path("design/sizes.toml")

GRID = 0.005          # Magic internal grid (um)
PITCH_RES = 0.83      # res_xhigh_po_0p35 segment pitch in an nx array
CONT = {              # contact type: (contact size, metal pad size)
    "mcon": (0.17, 0.29),
    "via1": (0.26, 0.32),
    "via2": (0.28, 0.38),
    "via3": (0.32, 0.50),
}
M3_PAD = 0.5          # metal3 pads: 0.25 um^2 > met3 minimum area 0.24
SEP_N = 0.1           # nfet ring lines side by side (HVNTM spacing 0.7 um)
LAYERS = ["li", "m1", "m2", "m3", "m4"]
VIA_BETWEEN = {("li", "m1"): "mcon", ("m1", "m2"): "via1",
               ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


def snap(v):
    """Round a coordinate to Magic's grid."""
    return round(round(v / GRID) * GRID, 3)


def um(v):
    return f"{snap(v):g}um"


# ---------------------------------------------------------------- geometry
class Placed:
    """Edges of a generated cell centred on (cx, cy) with half sizes hx, hy."""

    @property
    def left(self):
        return self.cx - self.hx

    @property
    def right(self):
        return self.cx + self.hx

    @property
    def bottom(self):
        return self.cy - self.hy

    @property
    def top(self):
        return self.cy + self.hy


class Mos(Placed):
    """A gencell MOS array: nf fingers in x, m rows in y, centred on (cx, cy).

    Mirrors sky130::mos_draw: gate centred, drain/source strips at
    l/2 + 0.145 from the gate centre, gate contacts at w/2 + gpc, guard ring
    centre line 0.525 outside the device core.
    """

    def __init__(self, name, kind, w, l, nf=1, m=1, cx=0.0, cy=0.0, off=()):
        self.name, self.kind = name, kind
        self.off = off                     # guard-ring sides drawn without contacts
        self.w, self.l, self.nf, self.m = w, l, nf, m
        self.gpc = 0.32 if kind == "p" else 0.275
        self.pitch = l + 0.29
        fh = w + 2 * (self.gpc + 0.165)
        self.dy = fh + 0.21
        self.hx = (nf * l + (nf + 1) * 0.29) / 2 + 0.525
        self.hy = ((m - 1) * self.dy + fh) / 2 + 0.525
        self.cx, self.cy = cx, cy

    @property
    def gen(self):
        return f"sky130::sky130_fd_pr__{self.kind}fet_g5v0d10v5"

    @property
    def params(self):
        p = {"w": self.w, "l": self.l, "nf": self.nf, "m": self.m, "guard": 1}
        p.update({f"g{s}c": 0 for s in self.off})
        return p

    def strip_x(self, j):
        """x of source/drain strip j (0 = leftmost)."""
        return self.cx + (j - self.nf / 2) * self.pitch

    def gate_x(self, k):
        return self.cx + (k - (self.nf - 1) / 2) * self.pitch

    def row_y(self, r=0):
        return self.cy + (r - (self.m - 1) / 2) * self.dy

    def pad_y(self, r, side):
        """Centre y of the gate contact pad of row r on side 'top'/'bot'."""
        s = 1 if side == "top" else -1
        return self.row_y(r) + s * (self.w / 2 + self.gpc)

    def bar_y(self, r, side):
        """Centre y of a metal1 bar or via landing on the gate pads of row r.

        It sits 0.045 outside the pad centre, so that a 0.32 bar clears the
        drain and source strips by the metal1 spacing.
        """
        s = 1 if side == "top" else -1
        return self.pad_y(r, side) + s * 0.045


class ResArray(Placed):
    """A gencell res_xhigh_po_0p35 array of nx straight segments (no snake)."""

    def __init__(self, name, model, w, l, nx, cx=0.0, cy=0.0, off=()):
        self.name, self.model = name, model
        self.off = off
        self.w, self.l, self.nx = w, l, nx
        self.ld = l - 0.16                 # drawn body (l_delta -0.08 per end)
        self.hx = (nx - 1) * PITCH_RES / 2 + 0.74
        self.hy = self.ld / 2 + 2.16 + 0.565
        self.cx, self.cy = cx, cy

    @property
    def gen(self):
        return f"sky130::sky130_fd_pr__{self.model}"

    @property
    def params(self):
        p = {"w": self.w, "l": self.l, "nx": self.nx, "guard": 1}
        p.update({f"g{s}c": 0 for s in self.off})
        return p

    def seg_x(self, j):
        """x of segment j (0 = leftmost)."""
        return self.cx + (j - (self.nx - 1) / 2) * PITCH_RES

    def head_y(self, side):
        """Centre y of a segment's end contact on side 'top'/'bot'."""
        s = 1 if side == "top" else -1
        return self.cy + s * (self.ld / 2 + 1.08)

    def ring_y(self, side):
        return self.cy + (self.hy if side == "top" else -self.hy)


class Cap:
    """A gencell cap_mim_m3_1 with its metal3 plate's lower-left at (x, y)."""

    def __init__(self, name, w, l, x, y):
        self.name, self.w, self.l, self.x, self.y = name, w, l, x, y

    gen = "sky130::sky130_fd_pr__cap_mim_m3_1"

    @property
    def params(self):
        return {"w": self.w, "l": self.l, "nx": 1, "ny": 1}

    # metal3 bottom plate; metal4 top plate sits 0.395 inside it
    @property
    def m3(self):
        return (self.x, self.y, self.x + self.w + 1.86, self.y + self.l + 0.4)

    @property
    def m4_top(self):
        return (self.x + 0.395, self.y + 0.395,
                self.x + self.w + 0.005, self.y + self.l + 0.345)


# ---------------------------------------------------------------- Tcl writer
class Tcl:
    def __init__(self):
        self.lines = []

    def emit(self, *lines):
        self.lines.extend(lines)

    def comment(self, text):
        self.emit("", f"# {text}")

    def paint(self, layer, x1, y1, x2, y2):
        """Paint a rectangle of layer."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.emit(f"box values {um(x1)} {um(y1)} {um(x2)} {um(y2)}; "
                  f"paint {layer}")

    def wire(self, layer, pts, width=0.32):
        """Draw a Manhattan path through pts, width wide, ends squared out."""
        h = width / 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
                raise ValueError(f"diagonal wire {pts}")
            self.paint(layer, min(xa, xb) - h, min(ya, yb) - h,
                       max(xa, xb) + h, max(ya, yb) + h)

    def pad(self, layer, x, y, size):
        self.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, upper, x, y):
        """Place one contact between two adjacent layers, with metal pads."""
        ctype = VIA_BETWEEN[(lower, upper)]
        csize, psize = CONT[ctype]
        self.pad(lower, x, y, psize if lower != "li" else csize)
        self.pad(upper, x, y, psize)
        if "m3" in (lower, upper):
            self.pad("m3", x, y, M3_PAD)
        self.pad(ctype, x, y, csize)

    def stack(self, x, y, lower, upper):
        """Place a stack of contacts from layer lower up to layer upper."""
        i, j = LAYERS.index(lower), LAYERS.index(upper)
        for a, b in zip(LAYERS[i:j], LAYERS[i + 1:j + 1]):
            self.via(a, b, x, y)

    def place(self, dev, llx, lly):
        """Generate a device with its fixed box's lower-left at (llx, lly)."""
        args = " ".join(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}"
                        for k, v in dev.params.items())
        self.emit(f"box position {um(llx)} {um(lly)}; box size 0 0",
                  f"magic::gencell {dev.gen} {dev.name} {args}",
                  f"check_place {dev.name} {snap(llx):g} {snap(lly):g}")

    def gate_bar(self, x1, x2, y, l):
        """Paint a metal1 bar at y over gates from x1 to x2, l long."""
        self.paint("m1", x1 - l / 2 + 0.02, y - 0.16,
                   x2 + l / 2 - 0.02, y + 0.16)

    def label(self, name, layer, x, y, port=True):
        """Label a port, or with port False only name a net, on metal at (x, y)."""
        self.emit(f"box values {um(x - 0.05)} {um(y - 0.05)} "
                  f"{um(x + 0.05)} {um(y + 0.05)}",
                  f"label {name} c {layer}")
        if port:
            self.emit("port make")


# ---------------------------------------------------------------- placement
def row(devs, x0, ys, sep):
    """Set device centres left to right from ring line x0, sep between rings."""
    x = x0
    for d, y in zip(devs, ys):
        d.cx, d.cy = x + d.hx, y
        x = d.right + sep


# ---------------------------------------------------------------- Tcl file
def header(cell):
    """Return the Tcl that opens a fresh cell and defines check_place."""
    return f"""\
# {cell}: generated by layout/{cell}.py from design/sizes.toml; do not edit
foreach f [glob -nocomplain *.mag] {{file delete $f}}
drc off
snap internal
units microns
load {cell} -silent
catch {{cellname delete (UNNAMED)}}
box values 0 0 0 0

# check that a generated cell landed where the generator meant
proc check_place {{inst llx lly}} {{
    set ab [instance list abutment $inst]
    set got [list [lindex $ab 0] [lindex $ab 1]]
    if {{abs([lindex $ab 0] - $llx) > 0.001 || abs([lindex $ab 1] - $lly) > 0.001}} {{
        puts stderr "PLACE-MISMATCH $inst wanted $llx $lly got $ab"
    }}
}}
"""


def footer(cell):
    """Return the Tcl that writes the cell's .mag files and GDS."""
    return f"""
# write the layout and quit
select top cell
writeall force
gds write {cell}.gds
quit -noprompt
"""


def main(cell, build):
    """Write the Tcl of cell to argv[1] from the sizes file in argv[2]."""
    if len(sys.argv) < 2:
        sys.exit(f"usage: {cell}.py OUT.tcl [SIZES.toml]")
    out = Path(sys.argv[1])
    sizes = Path(sys.argv[2]) if len(sys.argv) > 2 else SIZES
    try:
        sz = load_sizes(sizes, cell)
    except AbiwakeError as error:
        sys.exit(f"{cell}.py: {error}")
    t = build(sz)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(header(cell) + "\n".join(t.lines) + "\n" + footer(cell))
    print(f"{cell}: wrote {out} from {sizes}")
