import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
# GDS numbers of the kit's layer map (sky130A.lyp, sky130A.tech)
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "capm2": (97, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# RULES
# periphery rules of the kit, um
SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
CUT_SPACE = {"licon": 0.17, "mcon": 0.19, "via1": 0.17, "via2": 0.2, "via3": 0.2, "via4": 0.8}
# pad of each metal around a cut, taken at the larger of the two directions' enclosures
PAD = {
    ("li", "mcon"): 0.33, ("met1", "mcon"): 0.29,
    ("met1", "via1"): 0.32, ("met2", "via1"): 0.32,
    ("met2", "via2"): 0.37, ("met3", "via2"): 0.4,
    ("met3", "via3"): 0.4, ("met4", "via3"): 0.4,
}
CUT_BELOW = {"met1": "mcon", "met2": "via1", "met3": "via2", "met4": "via3"}
BELOW = {"met1": "li", "met2": "met1", "met3": "met2", "met4": "met3"}
STACK = ["li", "met1", "met2", "met3", "met4"]
MIM_ENCLOSURE = 0.14       # capm.3
MIM_FOREIGN_MET3 = 1.34    # capm.11 in Magic's deck
MIM_CUT_MARGIN = 0.2       # via3 inside capm
MIM2_CUT_MARGIN = 0.45     # via4 inside capm2: met5.3 0.31 past the top plate's 0.1 inset
# bottom plate, top plate and top plate contact of each kit MIM
MIM_LAYERS = {"cap_mim_m3_1": ("met3", "met4", "mimcc"), "cap_mim_m3_2": ("met4", "met5", "mim2cc")}

# SHEET AND VIA RESISTANCE
# high-end values of the kit's extraction table (sky130A.tech), ohm per square and per cut
SHEET = {"li": 17.0, "met1": 0.145, "met2": 0.145, "met3": 0.056, "met4": 0.056, "met5": 0.036, "poly": 55.8}
VIA = {"licon_poly": 252.0, "licon_diff": 280.0, "mcon": 23.0, "via1": 15.0, "via2": 8.0, "via3": 8.0, "mimcc": 15.0,
       "via4": 0.891, "mim2cc": 8.0}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# NETLIST
def read_subcircuit(name, root=None):
    """Instances of one subcircuit in spice/NAME.spice, with their nets and parameters."""
    text = ((root or ROOT) / "spice" / f"{name}.spice").read_text()
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside = False
    devices = []
    ports = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
        devices.append({"name": words[0].lower(), "model": nets[-1], "nets": nets[:-1],
                        "params": {k: float(v) for k, v in params.items()}})
    if ports is None:
        raise ValueError(f"no subcircuit {name} in spice/{name}.spice")
    return ports, devices


def pick(devices, prefix):
    chosen = [d for d in devices if d["name"].startswith(prefix)]
    return sorted(chosen, key=lambda d: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", d["name"])])


# DRAWING
class Drawing:
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.shapes = []
        self.ports = {}
        self.resistance = {}

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle at {x0} {y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
        if layer in SPACE:
            self.shapes.append((layer, net, x0, y0, x1, y1))
        return x0, y0, x1, y1

    def box(self, layer, cx, cy, width, height, net=None):
        return self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2, net)

    def wire(self, layer, points, width, net):
        """Manhattan wire through the points, square ends half a width past each point."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"diagonal {layer} wire from {xa},{ya} to {xb},{yb}")
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, net)

    def cuts(self, cut, x0, y0, x1, y1, margin=0.0):
        """Array of cuts centred in a rectangle, each at least margin inside it."""
        size, space = CUT[cut], CUT_SPACE[cut]
        count = []
        for lo, hi in ((x0, x1), (y0, y1)):
            span = hi - lo - 2 * margin
            count.append(max(1, int((span - size) // (size + space) + 1e-9) + 1))
        nx, ny = count
        pitch = size + space
        sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch) / 2)
        sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, sx + i * pitch, sy + j * pitch, size, size)
        return nx * ny

    def via(self, lower, upper, x, y, net, count=(1, 1)):
        """Cuts from one metal up to another at a point, with pads on every metal between."""
        first, last = STACK.index(lower), STACK.index(upper)
        x, y = snap(x), snap(y)
        cuts = 0
        for level in range(first + 1, last + 1):
            top = STACK[level]
            bottom = BELOW[top]
            cut = CUT_BELOW[top]
            pitch = CUT[cut] + CUT_SPACE[cut]
            nx, ny = count
            width = (nx - 1) * pitch + max(PAD[(bottom, cut)], PAD[(top, cut)])
            height = (ny - 1) * pitch + max(PAD[(bottom, cut)], PAD[(top, cut)])
            for layer in (bottom, top):
                self.box(layer, x, y, (nx - 1) * pitch + PAD[(layer, cut)], (ny - 1) * pitch + PAD[(layer, cut)], net)
            for i in range(nx):
                for j in range(ny):
                    self.box(cut, x + (i - (nx - 1) / 2) * pitch, y + (j - (ny - 1) / 2) * pitch, CUT[cut], CUT[cut])
            cuts = nx * ny
        return cuts

    def port(self, layer, net, x0, y0, x1, y1):
        """Port label on metal in the top cell, with a pin shape under it."""
        self.rect(layer, x0, y0, x1, y1, net)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *PIN[layer]))
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        self.ports[net] = layer

    def add_resistance(self, net, ohm):
        self.resistance[net] = self.resistance.get(net, 0.0) + ohm

    def conflicts(self):
        """Pairs of shapes on one metal that belong to different nets and sit closer than the rule."""
        found = []
        for layer, space in SPACE.items():
            shapes = sorted((s for s in self.shapes if s[0] == layer and s[1] is not None), key=lambda s: s[2])
            active = []
            for shape in shapes:
                _, net, x0, y0, x1, y1 = shape
                active = [a for a in active if a[4] + space > x0 - 1e-9]
                for other in active:
                    if other[1] == net:
                        continue
                    gap_x = x0 - other[4]
                    gap_y = max(other[3] - y1, y0 - other[5])
                    if gap_x < space - 1e-9 and gap_y < space - 1e-9:
                        if gap_x > 0 and gap_y > 0 and math.hypot(gap_x, gap_y) >= space:
                            continue
                        found.append((layer, other[1], net, (x0, y0, x1, y1), other[2:]))
                active.append(shape)
        return found

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


# RESISTANCE COUNT
class Route:
    """Series resistance of one wire path, from the kit's sheet and cut values."""

    def __init__(self):
        self.ohm = 0.0

    def wire(self, layer, length, width):
        self.ohm += SHEET[layer] * abs(length) / width
        return self

    def cuts(self, kind, count):
        self.ohm += VIA[kind] / max(1, count)
        return self

    def plate(self, layer):
        """A square plate fed along one edge and loaded evenly: a third of a square."""
        self.ohm += SHEET[layer] / 3
        return self


# DEVICES
SD = 0.33          # source or drain length, one licon and 0.08 to each gate
GATE_GAP = 0.25    # diffusion to the gate bar
PAD_X = -0.585     # gate contact, left of the diffusion
STRIP = 0.26       # met1 strip over a source or drain
IMPLANT = {"nfet_01v8_lvt": "nsdm", "nfet_01v8": "nsdm", "pfet_01v8": "psdm"}


class Frame:
    """Local coordinates of one device: origin and an optional flip about the x axis."""

    def __init__(self, drawing, x, y, flip=False):
        self.d, self.x, self.y, self.flip = drawing, x, y, flip

    def at(self, lx, ly):
        return self.x + lx, self.y + (-ly if self.flip else ly)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        ax, ay = self.at(x0, y0)
        bx, by = self.at(x1, y1)
        return self.d.rect(layer, ax, ay, bx, by, net)

    def cuts(self, cut, x0, y0, x1, y1, margin=0.0):
        ax, ay = self.at(x0, y0)
        bx, by = self.at(x1, y1)
        return self.d.cuts(cut, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by), margin)


def mos(d, x, y, model, w, l, nf, gate, sd_nets, flip=False, gate_away=False):
    """Fingered MOS, gates joined by a contacted poly bar on top; met1 strips leave at the bottom.

    The gate strip runs down the left side with the others, or with gate_away leaves upwards from the
    bar. With flip everything is mirrored about the x axis. Returns the strips' x and net, the gate
    strip's x and net, and the y where the strips end."""
    if len(sd_nets) != nf + 1:
        raise ValueError("a source or drain net for each side of each finger")
    f = Frame(d, x, y, flip)
    length = nf * l + (nf + 1) * SD
    f.rect("diff", 0, 0, length, w)
    implant = IMPLANT[model]
    f.rect(implant, -0.125, -0.125, length + 0.125, w + 0.125)
    if model.endswith("lvt"):
        f.rect("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)
    bar0, bar1 = w + GATE_GAP, w + GATE_GAP + 0.33
    bar_right = length - SD
    for i in range(nf):
        gx = SD + i * (l + SD)
        f.rect("poly", gx, -0.13, gx + l, bar1)
    f.rect("poly", PAD_X - 0.165, bar0, bar_right, bar1)
    pad_y = (bar0 + bar1) / 2
    f.cuts("licon", PAD_X - 0.085, bar0 + 0.08, bar_right - 0.08, bar1 - 0.08)
    f.rect("npc", PAD_X - 0.265, bar0 - 0.1, bar_right + 0.1, bar1 + 0.1)
    f.rect("li", PAD_X - 0.165, bar0, bar_right, bar1, gate)
    f.cuts("mcon", PAD_X - 0.085, bar0 + 0.08, bar_right - 0.08, bar1 - 0.08)
    f.rect("met1", PAD_X - 0.145, bar0 + 0.02, bar_right + 0.02, bar1 - 0.02, gate)
    bottom = -0.3
    if gate_away:
        f.rect("met1", PAD_X - STRIP / 2, bar0 + 0.02, PAD_X + STRIP / 2, bar1 + 0.4, gate)
        gate_end = f.at(0, bar1 + 0.4)[1]
    else:
        f.rect("met1", PAD_X - STRIP / 2, bottom, PAD_X + STRIP / 2, bar1 - 0.02, gate)
        gate_end = f.at(0, bottom)[1]
    strips = []
    for j, net in enumerate(sd_nets):
        cx = SD / 2 + j * (l + SD)
        contact_column(f, cx, w, net, bottom, bar0 - 0.16)
        strips.append((f.at(cx, 0)[0], net))
    return {"sd": strips, "gate": (f.at(PAD_X, 0)[0], gate), "end": f.at(0, bottom)[1], "gate_end": gate_end,
            "box": (f.at(PAD_X - 0.3, -0.3), f.at(length + 0.2, bar1 + 0.1)), "length": length,
            "licon_gate": max(1, int((bar_right - 0.08 - PAD_X + 0.085 - 0.17) // 0.34 + 1e-9) + 1)}


NEUTRALISER_END = 0.265     # licon.5a 0.04, licon 0.17, licon.11 0.055 to the gate
NEUTRALISER_INNER = 0.28    # licon.11 on both sides
NEUTRALISER_PLACE = 0.3     # from the start of its place in the row, difftap.3 0.27 past the unit before


def neutraliser(d, x, y, model, w, l, nf, gate, net):
    """Fingered MOS capacitor, every diffusion on net at the rules' least length; mirrored like a flipped mos.

    The diffusion hangs from y down; the gate bar is underneath, contacted at its middle, and its strip
    leaves downwards; the diffusion strips leave upwards."""
    f = Frame(d, x, y, True)
    end, inner = NEUTRALISER_END, NEUTRALISER_INNER
    length = nf * l + (nf - 1) * inner + 2 * end
    gates = [end + i * (l + inner) for i in range(nf)]
    centres = [end - 0.14] + [g + l + inner / 2 for g in gates[:-1]] + [length - end + 0.14]
    f.rect("diff", 0, 0, length, w)
    f.rect(IMPLANT[model], -0.125, -0.125, length + 0.125, w + 0.125)
    if model.endswith("lvt"):
        f.rect("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)
    bar0, bar1 = w + GATE_GAP, w + GATE_GAP + 0.33
    for gx in gates:
        f.rect("poly", gx, -0.13, gx + l, bar1)
    pad = length / 2
    f.rect("poly", min(gates[0], pad - 0.165), bar0, max(gates[-1] + l, pad + 0.165), bar1)
    f.cuts("licon", pad - 0.085, bar0 + 0.08, pad + 0.085, bar1 - 0.08)
    f.rect("npc", pad - 0.265, bar0 - 0.1, pad + 0.265, bar1 + 0.1)
    f.rect("li", pad - 0.165, bar0, pad + 0.165, bar1, gate)
    f.cuts("mcon", pad - 0.085, bar0 + 0.08, pad + 0.085, bar1 - 0.08)
    f.rect("met1", pad - STRIP / 2, bar0 + 0.02, pad + STRIP / 2, bar1 + 0.4, gate)
    bottom = -0.3
    count = max(1, int((w - 0.12 - 0.17) // 0.34 + 1e-9) + 1)
    li_top = w / 2 + (count * 0.34 - 0.17) / 2 + 0.08
    for cx in centres:
        contact_column(f, cx, w, net, bottom, bar0 - 0.16)
        # met1.5: 0.06 past the last mcon, which contact_column leaves at 0.05 on this height
        f.rect("met1", cx - STRIP / 2, bottom, cx + STRIP / 2, min(li_top + 0.08, bar0 - 0.16), net)
    return {"sd": [(f.at(cx, 0)[0], net) for cx in centres], "gate": (f.at(pad, 0)[0], gate),
            "gate_end": f.at(0, bar1 + 0.4)[1], "end": f.at(0, bottom)[1]}


def contact_column(f, cx, height, net, bottom, ceiling):
    """Contacts down a diffusion of the given height at cx, and its met1 strip down to bottom."""
    count = max(1, int((height - 0.12 - 0.17) // 0.34 + 1e-9) + 1)
    extent = count * 0.34 - 0.17
    f.cuts("licon", cx - 0.085, height / 2 - extent / 2, cx + 0.085, height / 2 + extent / 2)
    li0, li1 = height / 2 - extent / 2 - 0.08, height / 2 + extent / 2 + 0.08
    f.rect("li", cx - 0.085, li0, cx + 0.085, li1, net)
    f.cuts("mcon", cx - 0.085, li0, cx + 0.085, li1)
    f.rect("met1", cx - STRIP / 2, bottom, cx + STRIP / 2, min(max(li1 + 0.03, height / 2 + 0.145), ceiling), net)


def stack(d, x, y, model, w1, l1, w2, l2, gate1, gate2, source, middle, drain, middle_short=False):
    """An input unit and its cascode in one diffusion: the cascode's source is the unit's drain.

    The unit's gate bar is on top and leaves upwards; the cascode, narrower, keeps the bottom edge and
    takes its gate from a bar underneath, contacted left. Source, middle and drain leave at the bottom."""
    if w2 > w1:
        raise ValueError("the cascode is drawn no wider than its input unit")
    f = Frame(d, x, y)
    step = 2 * SD + l1
    g2 = step + 0.08
    end = g2 + l2 + SD
    f.rect("diff", 0, 0, step, w1)
    f.rect("diff", step - 0.01, 0, end, w2)
    f.rect(IMPLANT[model], -0.125, -0.125, end + 0.125, w1 + 0.125)
    if model.endswith("lvt"):
        f.rect("lvtn", -0.18, -0.18, end + 0.18, w1 + 0.18)
    # unit gate, bar on top
    bar0, bar1 = w1 + GATE_GAP, w1 + GATE_GAP + 0.33
    f.rect("poly", SD, -0.13, SD + l1, bar1)
    f.rect("poly", PAD_X - 0.165, bar0, SD + l1, bar1)
    f.cuts("licon", PAD_X - 0.085, bar0 + 0.08, SD + l1 - 0.08, bar1 - 0.08)
    f.rect("npc", PAD_X - 0.265, bar0 - 0.1, SD + l1 + 0.1, bar1 + 0.1)
    f.rect("li", PAD_X - 0.165, bar0, SD + l1, bar1, gate1)
    f.cuts("mcon", PAD_X - 0.085, bar0 + 0.08, SD + l1 - 0.08, bar1 - 0.08)
    f.rect("met1", PAD_X - 0.145, bar0 + 0.02, SD + l1 + 0.02, bar1 - 0.02, gate1)
    f.rect("met1", PAD_X - STRIP / 2, bar0 + 0.02, PAD_X + STRIP / 2, bar1 + 0.4, gate1)
    # cascode gate, bar underneath, contacted at the left end only
    low0, low1 = -0.83, -0.5
    f.rect("poly", g2, low0, g2 + l2, w2 + 0.13)
    f.rect("poly", PAD_X - 0.165, low0, g2 + l2, low1)
    pad_y = (low0 + low1) / 2
    f.cuts("licon", PAD_X - 0.085, pad_y - 0.085, PAD_X + 0.085, pad_y + 0.085)
    f.rect("npc", PAD_X - 0.265, low0 - 0.1, PAD_X + 0.265, low1 + 0.1)
    f.rect("li", PAD_X - 0.165, low0, PAD_X + 0.165, low1, gate2)
    f.cuts("mcon", PAD_X - 0.085, pad_y - 0.085, PAD_X + 0.085, pad_y + 0.085)
    bottom = -1.2
    f.rect("met1", PAD_X - STRIP / 2, bottom, PAD_X + STRIP / 2, low1 - 0.02, gate2)
    strips = []
    # middle: one contact at the bottom; its current flows in the diffusion, the contact only ties the node
    cx = SD + l1 + SD / 2
    f.cuts("licon", cx - 0.085, 0.1, cx + 0.085, 0.27)
    f.rect("li", cx - 0.085, 0.02, cx + 0.085, 0.35, middle)
    f.cuts("mcon", cx - 0.085, 0.1, cx + 0.085, 0.27)
    f.rect("met1", cx - STRIP / 2, 0.02 if middle_short else bottom, cx + STRIP / 2, 0.35, middle)
    for cx, height, net in ((SD / 2, w1, source), (g2 + l2 + SD / 2, w2, drain)):
        contact_column(f, cx, height, net, bottom, bar0 - 0.16)
        strips.append((f.at(cx, 0)[0], net))
    strips.insert(1, (f.at(SD + l1 + SD / 2, 0)[0], middle))
    return {"sd": strips, "gate": (f.at(PAD_X, 0)[0], gate2), "up": (f.at(PAD_X, 0)[0], f.at(0, bar1 + 0.4)[1]),
            "end": f.at(0, bottom)[1], "box": (f.at(PAD_X - 0.3, low0 - 0.1), f.at(end + 0.2, bar1 + 0.1))}


def tap_row(d, x0, x1, y, net, kind, metal=True):
    """Substrate or well tap along x, 0.41 tall, with a met1 rail of 0.4 on it (or li alone)."""
    d.rect("tap", x0, y, x1, y + 0.41)
    d.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    d.cuts("licon", x0 + 0.12, y + 0.12, x1 - 0.12, y + 0.29)
    d.rect("li", x0 + 0.04, y + 0.04, x1 - 0.04, y + 0.37, net)
    if not metal:
        return None
    d.cuts("mcon", x0 + 0.1, y + 0.12, x1 - 0.1, y + 0.29)
    return d.rect("met1", x0 + 0.02, y + 0.005, x1 - 0.02, y + 0.405, net)


def mim(d, x, y, w, l, top, cut_margin=MIM_CUT_MARGIN, top_inset=0.1):
    """One cap_mim_m3_1: capm on the bottom plate's met3 (drawn by the caller), met4 top with its cuts."""
    d.rect("capm", x, y, x + w, y + l)
    cuts = d.cuts("via3", x, y, x + w, y + l, margin=cut_margin)
    d.rect("met4", x + top_inset, y + top_inset, x + w - top_inset, y + l - top_inset, top)
    return cuts


def mim2(d, x, y, w, l, top):
    """One cap_mim_m3_2: capm2 on the bottom plate's met4 (drawn by the caller), met5 top with its via4 cuts."""
    d.rect("capm2", x, y, x + w, y + l)
    cuts = d.cuts("via4", x, y, x + w, y + l, margin=MIM2_CUT_MARGIN)
    d.rect("met5", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1, top)
    return cuts


RES_END = 2.08     # contact head of a res_high_po, as the kit's generator draws it
RES_PITCH = 0.83


def resistor(d, x, y, l, low, high, implants=True):
    """One straight res_high_po of 0.35 um, body from y to y + l, met1 heads at both ends."""
    w = 0.35
    d.rect("poly", x, y - RES_END, x + w, y + l + RES_END)
    d.rect("polyres", x, y, x + w, y + l)
    d.rect("npc", x - 0.095, y - RES_END - 0.095, x + w + 0.095, y + l + RES_END + 0.095)
    if implants:
        d.rect("rpm", x - 0.46, y - RES_END - 0.2, x + w + 0.46, y + l + RES_END + 0.2)
        d.rect("psdm", x - 0.11, y - RES_END - 0.11, x + w + 0.11, y + l + RES_END + 0.11)
    heads = []
    for net, (h0, h1) in ((low, (y - RES_END, y)), (high, (y + l, y + l + RES_END))):
        d.rect("licon", x + 0.08, h0 + 0.08 if h0 < y else h0, x + 0.27, h1 if h0 < y else h1 - 0.08)
        li0, li1 = (h0, h1 + 0.08) if h0 < y else (h0 - 0.08, h1)
        d.rect("li", x, li0, x + w, li1, net)
        d.cuts("mcon", x + 0.09, li0 + 0.02, x + 0.26, li1 - 0.02)
        heads.append(d.rect("met1", x + 0.05, li0 + 0.025, x + 0.30, li1 - 0.03, net))
    return heads


def resistor_implants(d, x0, x1, y, l):
    """rpm and psdm over a row of resistors, as one shape."""
    d.rect("rpm", x0 - 0.46, y - RES_END - 0.2, x1 + 0.46, y + l + RES_END + 0.2)
    d.rect("psdm", x0 - 0.11, y - RES_END - 0.11, x1 + 0.11, y + l + RES_END + 0.11)


# ROUTING
BUS_WIDTH = 0.4
NARROW_BUS = 0.14   # met2 least width, for buses that carry no current
BUS_PITCH = 0.8


def drop(d, x, y_from, y_track, net, width=STRIP):
    """A met1 strip from y_from to a met2 track, and a via onto it."""
    d.rect("met1", x - width / 2, min(y_from, y_track - 0.16), x + width / 2, max(y_from, y_track + 0.16), net)
    d.via("met1", "met2", x, y_track, net)


class Channel:
    """Horizontal met2 buses, one per net, from the top down; met1 strips drop onto them."""

    def __init__(self, d, nets, y_top, width=BUS_WIDTH, pitch=BUS_PITCH, narrow=()):
        self.d = d
        self.width = width
        self.narrow = set(narrow)
        self.y = {net: y_top - width / 2 - i * pitch for i, net in enumerate(nets)}
        self.span = {}
        self.bottom = y_top - (len(nets) - 1) * pitch - width

    def tap(self, x, y_from, net, width=STRIP):
        """A met1 strip from y_from to this net's bus, and a via onto it."""
        drop(self.d, x, y_from, self.y[net], net, width)
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x), max(hi, x))

    def draw(self, extend=None):
        for net, (lo, hi) in self.span.items():
            if extend and net in extend:
                lo, hi = min(lo, extend[net][0]), max(hi, extend[net][1])
            half = NARROW_BUS / 2 if net in self.narrow else self.width / 2
            self.d.rect("met2", lo - 0.16, self.y[net] - half, hi + 0.16, self.y[net] + half, net)


# TUNE BANK
# Each bit is one column: its p plate on top, its switch, its n plate below, mirrored about the switch, so that
# an island runs from its plate to its own switch only. Between plate and switch, a band holds the island's
# grounding switch and pull-up pair on met2 tracks. The antenna straps join the plates' outer sides.
MIM_DW = 0.15             # sw_cap_mim_dw of the kit at nominal, um
MIM_CA = 2.0              # sw_cap_mim_ca of the kit at nominal, fF/um2
BAR = 2.0                 # island bar beyond the switch's end, met1 up to the island's plate, cut arrays between
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.8
TRACKS = ["b", "t", "vss", "vdd"]
LINK = 1.4                # island link, plate to bar
PLATE_X = 0.98            # plates from the switch's left end
FIRST_TRACK = BAR / 2 + 0.6 + TRACK_WIDTH / 2     # wide gap from the island bar
DEVICE_OFFSET = 0.8
PLATE_GAP = FIRST_TRACK + (len(TRACKS) - 1) * TRACK_PITCH + DEVICE_OFFSET + 1.4    # bar to plate, clear of the band
ANTENNA_STRAP = 1.0       # 0.38 fF less at code 0 than 3 um for 0.2 of Q at code 31, a lossless gain in the extraction
RISER = 0.6
PLATE_CUT_MARGIN = 0.26   # the generator's 0.2 around its 0.32 contact
PLATE_TOP_INSET = 0.195
BAND_WIDTH = 6.9          # grounding switch, pull-up pair in their well, taps
COLUMN_GAP = 0.5
MCON_START = 0.06         # six contacts a half strip at 4.3 um, five from 0.1
SWITCH_SD = 0.29          # the kit's 0.06 from licon to gate, as the netlist's ad and as take it
FOREIGN = MIM_FOREIGN_MET3 + 0.06


def bank_order(bits):
    """Columns from left to right: the largest bit in the middle, the others alternating outwards."""
    order = [bits - 1]
    for i, k in enumerate(range(bits - 2, -1, -1)):
        order = order + [k] if i % 2 == 0 else [k] + order
    return order


def bank_switch(d, x, nf, w, l, model, p_net, n_net, gate, bars):
    """Switch of one bit, diffusion from (x, 0) up to w; p strips up into the p bar, n strips down into the n bar.

    The fingers are joined by a poly bar under the diffusion, contacted at its left end. bars gives the
    y span of each island's bar."""
    length = nf * l + (nf + 1) * SWITCH_SD
    d.rect("diff", x, 0, x + length, w)
    d.rect(IMPLANT[model], x - 0.125, -0.125, x + length + 0.125, w + 0.125)
    if model.endswith("lvt"):
        d.rect("lvtn", x - 0.18, -0.18, x + length + 0.18, w + 0.18)
    for i in range(nf):
        gx = x + SWITCH_SD + i * (l + SWITCH_SD)
        d.rect("poly", gx, -0.58, gx + l, w + 0.13)
    d.rect("poly", x + PAD_X - 0.165, -0.58, x + length - SWITCH_SD, -0.25)
    d.cuts("licon", x + PAD_X - 0.085, -0.5, x + PAD_X + 0.085, -0.33)
    d.rect("npc", x + PAD_X - 0.265, -0.68, x + PAD_X + 0.265, -0.15)
    d.rect("li", x + PAD_X - 0.165, -0.58, x + PAD_X + 0.165, -0.25, gate)
    d.cuts("mcon", x + PAD_X - 0.085, -0.5, x + PAD_X + 0.085, -0.33)
    mid = w / 2
    count = max(1, int((w - 0.12 - 0.17) // 0.34 + 1e-9) + 1)
    extent = count * 0.34 - 0.17
    strips = {p_net: [], n_net: []}
    for j in range(nf + 1):
        cx = x + SWITCH_SD / 2 + j * (l + SWITCH_SD)
        net = p_net if j % 2 == 0 else n_net
        d.cuts("licon", cx - 0.085, mid - extent / 2, cx + 0.085, mid + extent / 2)
        d.rect("li", cx - 0.085, mid - extent / 2 - 0.08, cx + 0.085, mid + extent / 2 + 0.08, net)
        # the strip runs into its island's bar, whose met1 joins every strip
        y0, y1 = bars[net]
        # contacts from MCON_START past the middle, met1 0.06 beyond them
        if net == p_net:
            d.cuts("mcon", cx - 0.085, mid + MCON_START, cx + 0.085, mid + extent / 2 + 0.08)
            d.rect("met1", cx - STRIP / 2, mid + MCON_START - 0.06, cx + STRIP / 2, y1, net)
        else:
            d.cuts("mcon", cx - 0.085, mid - extent / 2 - 0.08, cx + 0.085, mid - MCON_START)
            d.rect("met1", cx - STRIP / 2, y0, cx + STRIP / 2, mid - MCON_START + 0.06, net)
        strips[net].append(cx)
    mcons = max(1, int((extent / 2 + 0.08 - MCON_START - 0.17) // 0.36 + 1e-9) + 1)
    return {"length": length, "strips": strips, "gate": x + PAD_X, "mcons": mcons}


def bank_band(d, x0, y_bar, s, island, devices, nets, island_layer):
    """Grounding switch, diode and pull-up of one island, on the side s (1 up, -1 down) of its bar at y_bar.

    Tracks run outwards from the bar: gate, pull-up middle, vss, vdd. The devices' strips face the bar and
    drop onto the tracks, but their island strips rise into the island's link instead."""
    ground, diode, pull_up = devices
    y_track = {name: y_bar + s * (FIRST_TRACK + TRACK_PITCH * i) for i, name in enumerate(TRACKS)}
    y_track["bar"] = y_bar
    y_device = y_track["vdd"] + s * DEVICE_OFFSET
    flip = s < 0
    spans = {}
    track_of = {island: "bar", nets["b"]: "b", nets["t"]: "t", "vss": "vss", "vdd": "vdd"}

    def tap(x, y_from, net):
        track = track_of[net]
        drop(d, x, y_from, y_track[track], net)
        lo, hi = spans.get(track, (x, x))
        spans[track] = (min(lo, x), max(hi, x))

    ends = []
    rising = []
    for dev, xd in ((ground, x0 + 0.9), (diode, x0 + 2.6), (pull_up, x0 + 4.3)):
        drain, gate, source, _ = dev["nets"]
        sd = [island, source] if dev is diode else [source, drain]
        m = mos(d, xd, y_device, dev["model"].replace("sky130_fd_pr__", ""), dev["params"]["w"], dev["params"]["l"],
                1, gate, sd, flip=flip)
        ends.append(m["end"])
        for xs, net in m["sd"] + ([m["gate"]] if dev is pull_up else []):
            if net != island:
                tap(xs, m["end"], net)
        # island strips up into the link, so that none crosses the tracks; the diode's gate joins its drain
        if dev is ground:
            rising.append(m["sd"][1][0])
        if dev is diode:
            xa, xb = m["gate"][0], m["sd"][0][0]
            d.rect("met1", xa - STRIP / 2, m["end"], xb + STRIP / 2, m["end"] - s * STRIP, island)
            rising.append(xa)
    y_end = ends[0]
    for x_up in rising:
        d.via("met1", island_layer, x_up, y_end, island)
    # one pad a level over both cuts, as two would sit closer than the spacing rules
    for layer in STACK[STACK.index("met2"):STACK.index(island_layer)]:
        d.rect(layer, min(rising) - 0.2, y_end - 0.2, max(rising) + 0.2, y_end + 0.2, island)
    # the grounding switch's gate strip is the bit's gate line, drawn by the caller
    y_diffusion = y_device if not flip else y_device - 0.42
    d.rect("nwell", x0 + 2.05, y_diffusion - 0.3, x0 + 6.04, y_diffusion + 0.72)
    for x_tap, net, kind in ((x0 + 5.45, "vdd", "n"), (x0 + 6.35, "vss", "p")):
        rail = tap_row(d, x_tap, x_tap + 0.41, y_diffusion, net, kind)
        tap(x_tap + 0.205, rail[1] if not flip else rail[3], net)
    return y_track, spans, ends[0]


def bar_stack(d, x0, x1, y0, y1, top, net):
    """Metal from the bar's met1 up to the plate's layer, with an array of cuts at each level."""
    cuts = {}
    for layer in STACK[STACK.index("met2"):STACK.index(top) + 1]:
        cut = CUT_BELOW[layer]
        d.rect(layer, x0, y0, x1, y1, net)
        cuts[cut] = d.cuts(cut, x0, y0, x1, y1, margin=0.1)
    return cuts


def draw_tune_bank():
    ports, devices = read_subcircuit("tune_bank")
    d = Drawing("tune_bank")
    by = {x["name"]: x for x in devices}
    switches = pick(devices, "xs")
    bits = len(switches)
    plates = {}
    for k in range(bits):
        for side in "pn":
            chosen = [x for x in devices if x["model"].endswith("cap_mim_m3_1") and f"{side}{k}" in x["nets"]]
            if len(chosen) != 1 or f"ant_{side}" not in chosen[0]["nets"]:
                raise ValueError(f"bit {k} is not one plate from ant_{side} to {side}{k}")
            plates[(side, k)] = chosen[0]
        if plates[("p", k)]["params"] != plates[("n", k)]["params"]:
            raise ValueError(f"bit {k} has unequal plates")
    # the top plate (capm, met4) comes first in the netlist; both sides the same way round
    top_on_antenna = plates[("p", 0)]["nets"][0] == "ant_p"
    if any(x["nets"][0].startswith("ant_") != top_on_antenna for x in plates.values()):
        raise ValueError("every plate is drawn the same way round")
    antenna_layer, island_layer = ("met4", "met3") if top_on_antenna else ("met3", "met4")
    for k, s in enumerate(switches):
        if s["nets"] != [f"p{k}", f"b{k}", f"n{k}", "vss"] or int(s["params"].get("nf", 1)) != 2 ** k:
            raise ValueError(f"switch {k} is not 2**{k} fingers from p{k} to n{k}")
    w = switches[0]["params"]["w"]
    l = switches[0]["params"]["l"]
    if any(abs(s["params"]["w"] / int(s["params"].get("nf", 1)) - w) > 1e-9 for s in switches):
        raise ValueError("every finger of every switch has the same width")
    model = switches[0]["model"].replace("sky130_fd_pr__", "")

    # COLUMNS
    order = bank_order(bits)
    x_column = {}
    x = 0.0
    for k in order:
        x_column[k] = x
        length = 2 ** k * l + (2 ** k + 1) * SWITCH_SD
        # a plate keeps the next column's plate clear of its capm (capm.11)
        x += max(BAND_WIDTH, 0.9 + length, plates[("p", k)]["params"]["w"] + MIM_ENCLOSURE + FOREIGN)
        x += COLUMN_GAP
    # the bars' inner edges stay where they were with the 0.7 um bar; the n bar sits under the gate bar
    y_bar = {"p": w + 0.15 + BAR / 2, "n": -0.75 - BAR / 2}
    sign = {"p": 1, "n": -1}
    # keep the island bars off the switch: over its halves they took 1.5 fF more at code 0
    bar = {side: (y_bar[side] - BAR / 2, y_bar[side] + BAR / 2) for side in "pn"}

    # SWITCHES AND BANDS
    tracks = {}
    spans = {}
    switch = {}
    for k in order:
        x0 = x_column[k]
        switch[k] = bank_switch(d, x0 + 0.9, 2 ** k, w, l, model, f"p{k}", f"n{k}", f"b{k}",
                                {f"{side}{k}": bar[side] for side in "pn"})
        ends = {}
        for side in "pn":
            island = f"{side}{k}"
            band = [by[f"xg{side}{k}"], by[f"xd{side}{k}"], by[f"xu{side}{k}"]]
            y_track, band_spans, ends[side] = bank_band(d, x0, y_bar[side], sign[side], island, band,
                                                        {"b": f"b{k}", "t": f"t{side}{k}"}, island_layer)
            tracks[side] = y_track
            xs = switch[k]["strips"][island] + [x0 + PLATE_X + LINK]
            d.rect("met1", min(xs) - 0.16, bar[side][0], max(xs) + 0.16, bar[side][1], island)
            band_spans["b"] = (min(band_spans["b"][0], switch[k]["gate"]), band_spans["b"][1])
            for track, net in (("b", f"b{k}"), ("t", f"t{side}{k}")):
                lo, hi = band_spans[track]
                y = y_track[track]
                d.rect("met2", lo - 0.16, y - TRACK_WIDTH / 2, hi + 0.16, y + TRACK_WIDTH / 2, net)
            for track in ("vss", "vdd"):
                lo, hi = band_spans[track]
                old = spans.get((side, track), (lo, hi))
                spans[(side, track)] = (min(lo, old[0]), max(hi, old[1]))
        # gate line: switch contact, both grounding switches' gates, both bands' gate tracks
        xg = switch[k]["gate"]
        d.rect("met1", xg - STRIP / 2, ends["n"], xg + STRIP / 2, ends["p"], f"b{k}")
        for side in "pn":
            d.via("met1", "met2", xg, tracks[side]["b"], f"b{k}")

    # SUPPLIES
    # each band's vss and vdd tracks run through every column; lines at the left join the two bands
    x_line = {"vss": -0.4, "vdd": -1.1}
    for side in "pn":
        for track in ("vss", "vdd"):
            lo, hi = spans[(side, track)]
            y = tracks[side][track]
            d.rect("met2", x_line[track] - 0.16, y - TRACK_WIDTH / 2, hi + 0.16, y + TRACK_WIDTH / 2, track)
    for track, x_at in x_line.items():
        d.rect("met1", x_at - STRIP / 2, tracks["n"][track] - 0.16, x_at + STRIP / 2, tracks["p"][track] + 0.16, track)
        for side in "pn":
            d.via("met1", "met2", x_at, tracks[side][track], track)

    # PLATES
    y_capm = {"p": y_bar["p"] + PLATE_GAP, "n": y_bar["n"] - PLATE_GAP}
    tallest = max(plates[("p", k)]["params"]["l"] for k in range(bits))
    # a met3 strap keeps clear of every capm but its own plates' (capm.11)
    clearance = 0.6 if antenna_layer == "met4" else FOREIGN
    strap = {}
    for side in "pn":
        s = sign[side]
        inner = y_capm[side] + s * (tallest + clearance)
        strap[side] = (inner, inner + s * ANTENNA_STRAP)
    mimcc = {}
    bar_cuts = {}
    for k in order:
        x0 = x_column[k] + PLATE_X
        pw, pl = plates[("p", k)]["params"]["w"], plates[("p", k)]["params"]["l"]
        for side in "pn":
            s = sign[side]
            island = f"{side}{k}"
            antenna = f"ant_{side}"
            y0 = y_capm[side] if s > 0 else y_capm[side] - pl
            top = antenna if top_on_antenna else island
            bottom = island if top_on_antenna else antenna
            # as the kit's generator draws it: cuts 0.2 inside capm, met4 0.005 around the cuts
            mimcc[(side, k)] = mim(d, x0, y0, pw, pl, top, PLATE_CUT_MARGIN, PLATE_TOP_INSET)
            d.rect("met3", x0 - MIM_ENCLOSURE, y0 - MIM_ENCLOSURE, x0 + pw + MIM_ENCLOSURE, y0 + pl + MIM_ENCLOSURE, bottom)
            # island: link from the plate's inner edge to the bar, then along the bar down to met2
            edge = y0 if s > 0 else y0 + pl
            inset = 0.5 if island_layer == "met4" else -MIM_ENCLOSURE
            d.rect(island_layer, x0, edge + s * inset, x0 + LINK, y_bar[side], island)
            lo = min(switch[k]["strips"][island]) - 0.16
            hi = max(switch[k]["strips"][island] + [x_column[k] + PLATE_X + LINK])
            bar_cuts[(side, k)] = bar_stack(d, lo, hi + 0.16, *bar[side], island_layer, island)
            # antenna: riser from the plate's outer edge to the strap
            outer = y0 + pl if s > 0 else y0
            inset = 0.5 if antenna_layer == "met4" else -MIM_ENCLOSURE
            xa = (x0 + 0.2, x0 + pw - 0.2) if antenna_layer == "met4" else (x0 - MIM_ENCLOSURE, x0 + pw + MIM_ENCLOSURE)
            # a narrow riser: less met3 under the fringe of the island's met4 plate, which lowers the Q
            c = (xa[0] + xa[1]) / 2
            xa = (max(xa[0], c - RISER / 2), min(xa[1], c + RISER / 2))
            d.rect(antenna_layer, xa[0], outer - s * inset, xa[1], strap[side][0], antenna)
    x_first = min(x_column.values()) + PLATE_X - MIM_ENCLOSURE
    x_last = max(x_column[k] + PLATE_X + plates[("p", k)]["params"]["w"] + MIM_ENCLOSURE for k in order)
    for side in "pn":
        d.rect(antenna_layer, x_first, strap[side][0], x_last, strap[side][1], f"ant_{side}")

    # PORTS
    middle = x_column[bits - 1] + PLATE_X + plates[("p", bits - 1)]["params"]["w"] / 2
    for side in "pn":
        y0, y1 = sorted(strap[side])
        d.port(antenna_layer, f"ant_{side}", middle - 1.0, y0, middle + 1.0, y1)
    for k in order:
        y = tracks["p"]["b"]
        x0 = x_column[k] + 2.2
        d.port("met2", f"b{k}", x0, y - TRACK_WIDTH / 2, x0 + 0.8, y + TRACK_WIDTH / 2)
    for track in ("vss", "vdd"):
        y = tracks["p"][track]
        d.port("met2", track, -2.0, y - TRACK_WIDTH / 2, -1.3, y + TRACK_WIDTH / 2)
        d.rect("met2", -2.0, y - TRACK_WIDTH / 2, x_line[track], y + TRACK_WIDTH / 2, track)

    # RESISTANCE OF THE ANTENNA AND ISLAND PATHS
    # antenna: port to the farthest plate, and the effective series resistance with every bit on, each
    # segment weighted by the square of the share of the bank's capacitance that flows through it
    weight = {k: 2 ** k / (2 ** bits - 1) for k in range(bits)}
    centre_x = {k: x_column[k] + PLATE_X + plates[("p", k)]["params"]["w"] / 2 for k in order}
    for side in "pn":
        s = sign[side]
        worst, effective = 0.0, 0.0
        for k in order:
            pw, pl = plates[("p", k)]["params"]["w"], plates[("p", k)]["params"]["l"]
            riser = Route().wire(antenna_layer, tallest - pl + clearance + ANTENNA_STRAP / 2, RISER)
            plate = Route().plate(antenna_layer)
            if antenna_layer == "met4":
                plate.cuts("mimcc", mimcc[(side, k)])
            along = Route().wire(antenna_layer, abs(centre_x[k] - middle), ANTENNA_STRAP)
            worst = max(worst, along.ohm + riser.ohm + plate.ohm)
            effective += (riser.ohm + plate.ohm) * weight[k] ** 2
        for direction in (-1, 1):
            beyond = sorted((k for k in order if (centre_x[k] - middle) * direction > 1e-9),
                            key=lambda k: abs(centre_x[k] - middle))
            last = middle
            for i, k in enumerate(beyond):
                share = sum(weight[j] for j in beyond[i:])
                effective += Route().wire(antenna_layer, abs(centre_x[k] - last), ANTENNA_STRAP).ohm * share ** 2
                last = centre_x[k]
        d.resistance[f"ant_{side} port to farthest plate"] = worst
        d.resistance[f"ant_{side} effective, every bit on"] = effective
    # island of every bit: plate, link, the bar's cuts, the bar in met2 alone, strips and their contacts
    for k in range(bits):
        for side in "pn":
            island = f"{side}{k}"
            strips = len(switch[k]["strips"][island])
            span = max(switch[k]["strips"][island] + [x_column[k] + PLATE_X + LINK]) - \
                min(switch[k]["strips"][island]) + 0.32
            route = Route().plate(island_layer).wire(island_layer, PLATE_GAP, LINK)
            for cut, count in bar_cuts[(side, k)].items():
                route.cuts(cut, count)
            route.wire("met2", span / 3, bar[side][1] - bar[side][0])
            route.wire("met1", w / 4, STRIP * strips).cuts("mcon", switch[k]["mcons"] * strips)
            d.resistance[f"{island} plate to its switch"] = route.ohm
    return d, locals()


# LNA CORE
SLOT = 2.3          # pitch of the input row
MIDDLE_CONTACT = 0.185    # height of a unit's middle contact above its diffusion's lower edge
CASCODE_PITCH = 0.7
STRAP = 0.4         # gate straps, on the metal of the couplers' gate plates
STRAP_GAP = 8.0     # far apart: a fF between the straps costs as much as four to ground
DROP = 0.8
PORT_TAB = 1.0      # antenna port beyond the coupler's plate


def input_row(m1_count, m3_count):
    """Input row from left to right: A, B for the M1 units of each side, C, D for their neutralisers.

    M1 units run ABBA so that both centroids fall within a twentieth of a slot of the middle; each
    neutraliser sits between a unit of its own side and one of the other."""
    groups = m1_count // 2
    chosen = set(round((i + 0.5) * groups / m3_count - 0.5) for i in range(m3_count)) if m3_count else set()
    if len(chosen) != m3_count:
        raise ValueError("more neutralisers than ABBA groups")
    blocks = []
    for g in range(groups):
        if g in chosen:
            blocks.append(["A", "C", "B", "B", "D", "A"] if len(blocks) % 2 == 0 else ["A", "D", "B", "B", "C", "A"])
        else:
            blocks.append(["A", "B", "B", "A"])
    if m1_count % 2 == 0:
        return [k for b in blocks for k in b]
    best = None
    for at in range(groups + 1):
        for pair in (["A", "B"], ["B", "A"]):
            pattern = [k for b in blocks[:at] for k in b] + pair + [k for b in blocks[at:] for k in b]
            error = abs(centroid(pattern, "A") - centroid(pattern, "B"))
            if m3_count:
                error += abs(centroid(pattern, "C") - centroid(pattern, "D")) / 10
            if best is None or error < best[0] - 1e-9:
                best = (error, pattern)
    return best[1]


def centroid(pattern, kind):
    places = [i for i, k in enumerate(pattern) if k == kind]
    return sum(places) / len(places) - (len(pattern) - 1) / 2


def draw_lna_core():
    ports, devices = read_subcircuit("lna_core")
    d = Drawing("lna_core")
    m1 = {"p": pick(devices, "xm1p"), "n": pick(devices, "xm1n")}
    m2 = {"p": pick(devices, "xm2p"), "n": pick(devices, "xm2n")}
    m3 = {"p": pick(devices, "xm3p"), "n": pick(devices, "xm3n")}
    couplers = {"p": [x for x in devices if x["name"] == "xcp"][0], "n": [x for x in devices if x["name"] == "xcn"][0]}
    tanks = {"p": [x for x in devices if x["name"] == "xctp"][0], "n": [x for x in devices if x["name"] == "xctn"][0]}
    ladders = {"p": pick(devices, "xrp"), "n": pick(devices, "xrn")}
    if len(m1["p"]) != len(m1["n"]) or len(m3["p"]) != len(m3["n"]) or len(m2["p"]) > len(m1["p"]):
        raise ValueError("unequal sides, or more cascode units than input units")
    gate = {"p": m1["p"][0]["nets"][1], "n": m1["n"][0]["nets"][1]}
    drain = {"p": m1["p"][0]["nets"][0], "n": m1["n"][0]["nets"][0]}
    out = {"p": m2["p"][0]["nets"][0], "n": m2["n"][0]["nets"][0]}
    vcas = m2["p"][0]["nets"][1]
    vss = m1["p"][0]["nets"][2]
    ant = {s: couplers[s]["nets"][0] if couplers[s]["nets"][1] == gate[s] else couplers[s]["nets"][1] for s in "pn"}
    # the gate plate is the coupler's bottom plate when its second terminal is the gate, else its top plate
    coupler_model = couplers["p"]["model"].replace("sky130_fd_pr__", "")
    bottom_layer, top_layer, top_contact = MIM_LAYERS[coupler_model]
    gate_layer = bottom_layer if couplers["p"]["nets"][1] == gate["p"] else top_layer
    ant_layer = top_layer if gate_layer == bottom_layer else bottom_layer
    if couplers["n"]["nets"][1 if gate_layer == bottom_layer else 0] != gate["n"] or \
            couplers["n"]["model"] != couplers["p"]["model"]:
        raise ValueError("both couplers are drawn the same way round")
    w1, l1 = m1["p"][0]["params"]["w"], m1["p"][0]["params"]["l"]
    w2, l2 = m2["p"][0]["params"]["w"], m2["p"][0]["params"]["l"]
    # a neutraliser's fingers share its number (xm3p1a, xm3p1b, ...), each finger an instance or an nf
    places3 = {s: {} for s in "pn"}
    for s in "pn":
        for x in m3[s]:
            places3[s].setdefault(re.match(r"xm3[pn](\d+)", x["name"]).group(1), []).append(x)
    fingers3 = {sum(int(x["params"].get("nf", 1)) for x in group) for s in "pn" for group in places3[s].values()}
    if len(fingers3) != 1 or len(places3["p"]) != len(places3["n"]) or \
            len({x["params"]["w"] / int(x["params"].get("nf", 1)) for s in "pn" for x in m3[s]}) != 1:
        raise ValueError("the neutralisers are drawn from equal fingers, as many on each side")
    w3 = m3["p"][0]["params"]["w"] / int(m3["p"][0]["params"].get("nf", 1))
    l3 = m3["p"][0]["params"]["l"]
    model1 = m1["p"][0]["model"].replace("sky130_fd_pr__", "")
    model2 = m2["p"][0]["model"].replace("sky130_fd_pr__", "")
    model3 = m3["p"][0]["model"].replace("sky130_fd_pr__", "")
    nf3 = fingers3.pop()
    pattern = ["dummy"] + input_row(len(m1["p"]), len(places3["p"])) + ["dummy"]
    width = len(pattern) * SLOT
    x_left = -width / 2

    # HEIGHTS
    tank_side = max(tanks[s]["params"]["w"] for s in "pn")
    y_tank = 0.0
    y_tap = y_tank + tank_side + 2.5
    channel_nets = [vss, vcas, out["p"], out["n"]]
    channel_top = y_tap + 0.41 + 1.0 + len(channel_nets) * 1.2
    channel = Channel(d, channel_nets, channel_top, width=0.3, pitch=1.2, narrow=[vcas])
    y_m1 = channel_top + 1.2
    # cascode nodes on narrow met2 across the row itself, one over the units' middle contacts, the other above
    # it, a ground shield between: in the channel their strips, buses and crossings carried 15 fF a node to vss.
    # The upper bus couples about 0.2 fF more to both gates, so the two swap tracks in the middle of the row
    # to keep the neutralisers equal.
    y_cascode = y_m1 + MIDDLE_CONTACT + 2 * CASCODE_PITCH + NARROW_BUS / 2
    cascode_halves = {"left": Channel(d, [drain["n"], vss, drain["p"]], y_cascode, width=NARROW_BUS, pitch=CASCODE_PITCH),
                      "right": Channel(d, [drain["p"], vss, drain["n"]], y_cascode, width=NARROW_BUS, pitch=CASCODE_PITCH)}

    def cascode_buses(x):
        return cascode_halves["left" if x < x_left + width / 2 else "right"]
    tallest = max(w1, w3)
    # p units end the row at both sides: the p strap runs lower, so that the n plate's drop clears its end
    strap_y = {"p": y_m1 + tallest + 1.6, "n": y_m1 + tallest + 1.6 + STRAP + STRAP_GAP}
    strap_y = {s: (v, v + STRAP) for s, v in strap_y.items()}

    # INPUT ROW
    # each unit shares its drain diffusion with its cascode; neutralisers face the other way so that their
    # gates leave downwards and their diffusions up to the gate straps
    stacks = []
    m2_left = {"p": list(m2["p"]), "n": list(m2["n"])}
    for i, kind in enumerate(pattern):
        x0 = x_left + i * SLOT + 0.9
        if kind == "dummy":
            m = mos(d, x0, y_m1, model1, w1, l1, 1, vss, [vss, vss])
            for xs, net in m["sd"] + [m["gate"]]:
                channel.tap(xs, m["end"], net)
            continue
        if kind in "AB":
            s = "p" if kind == "A" else "n"
            if m2_left[s]:
                m2_left[s].pop()
                m = stack(d, x0, y_m1, model1, w1, l1, w2, l2, gate[s], vcas, vss, drain[s], out[s],
                          middle_short=True)
                for xs, net in m["sd"] + [m["gate"]]:
                    if net == drain[s]:
                        cascode_buses(xs).tap(xs, y_m1 + MIDDLE_CONTACT, net)
                    else:
                        channel.tap(xs, m["end"], net)
                source_x = m["sd"][0][0]
                cascode_buses(source_x).tap(source_x, cascode_buses(source_x).y[vss], vss)
                stacks.append((m["up"][0], m["up"][1], s))
            else:
                m = mos(d, x0, y_m1, model1, w1, l1, 1, gate[s], [vss, drain[s]], gate_away=True)
                for xs, net in m["sd"]:
                    if net == drain[s]:
                        cascode_buses(xs).tap(xs, cascode_buses(xs).y[net], net)
                    else:
                        channel.tap(xs, m["end"], net)
                stacks.append((m["gate"][0], m["gate_end"], s))
        else:
            s = "p" if kind == "C" else "n"
            neutraliser_gate = m3[s][0]["nets"][1]
            if neutraliser_gate not in drain.values():
                raise ValueError("a neutraliser's gate is on neither cascode node")
            m = neutraliser(d, x0 - 0.9 + NEUTRALISER_PLACE, y_m1 + tallest, model3, w3, l3, nf3,
                            neutraliser_gate, gate[s])
            cascode_buses(m["gate"][0]).tap(m["gate"][0], m["gate_end"], neutraliser_gate)
            xa, xb = m["sd"][0][0], m["sd"][-1][0]
            d.rect("met1", xa - STRIP / 2, m["end"] - 0.1, xb + STRIP / 2, m["end"] + 0.16, gate[s])
            stacks.append((xa, m["end"], s))
    # substrate tap under the row, li only, tied at both ends
    y_row_tap = y_m1 - 1.65
    tap_row(d, x_left - 0.8, x_left + width + 0.8, y_row_tap, vss, "p", metal=False)
    for x_end in (x_left - 0.4, x_left + width + 0.4):
        d.cuts("mcon", x_end - 0.2, y_row_tap + 0.12, x_end + 0.2, y_row_tap + 0.29)
        d.rect("met1", x_end - 0.3, min(channel.y[vss], y_row_tap), x_end + 0.3, y_row_tap + 0.405, vss)
        channel.tap(x_end, channel.y[vss], vss)
    d.rect("lvtn", x_left + 0.5, y_m1 - 0.18, x_left + width - 0.5, y_m1 + tallest + 0.18)
    # one implant over the row: a neutraliser sits closer to the unit before it than nsdm.1 allows between two
    d.rect(IMPLANT[model1], x_left + 0.5, y_m1 - 0.125, x_left + width - 0.5, y_m1 + tallest + 0.125)

    # GATE STRAPS
    # neighbours of one side are joined in met1 above the row, and each such run rises once to its strap
    runs = []
    for x, y_from, s in stacks:
        if runs and runs[-1][0] == s:
            runs[-1][1].append((x, y_from))
        else:
            runs.append((s, [(x, y_from)]))
    y_join = max(y for _, y, _ in stacks)
    risers = []
    for s, members in runs:
        xs = [x for x, _ in members]
        for x, y_from in members:
            d.rect("met1", x - STRIP / 2, y_from - 0.1, x + STRIP / 2, y_join, gate[s])
        d.rect("met1", min(xs) - STRIP / 2, y_join - STRIP, max(xs) + STRIP / 2, y_join, gate[s])
        x_rise = min(xs, key=lambda x: abs(x - (min(xs) + max(xs)) / 2))
        yc = sum(strap_y[s]) / 2
        d.rect("met1", x_rise - STRIP / 2, y_join - 0.1, x_rise + STRIP / 2, yc + 0.3, gate[s])
        d.via("met1", gate_layer, x_rise, yc, gate[s], count=(1, 2))
        risers.append((x_rise, max(abs(x - x_rise) for x in xs), s))
    strap_x = {}
    for s in "pn":
        xs = [x for x, _, t in risers if t == s]
        strap_x[s] = (min(xs) - 0.5, max(xs) + 0.5)

    # COUPLERS AND GATE LADDERS
    # couplers at both ends just above the straps, p at the left and n at the right, each gate plate dropping
    # onto its strap above the outermost unit of its side. The ladders sit between the couplers, gate end
    # outwards, vgb ends joined in the middle.
    ladder_length = ladders["p"][0]["params"]["l"]
    count = len(ladders["p"])
    if any(len(ladders[s]) != count or any(x["params"]["l"] != ladder_length or x["params"]["w"] != 0.35 for x in ladders[s]) for s in "pn"):
        raise ValueError("the ladders are drawn from equal 0.35 um segments")
    vgb = ladders["p"][-1]["nets"][1]
    side = max(couplers[s]["params"]["w"] for s in "pn")
    ladder_width = (count + 2) * RES_PITCH
    half = max(width / 2 + 2.0, 1.0 + ladder_width + 2.5 + side)
    y_coupler = max(strap_y[s][1] for s in "pn") + 3.0
    drop = DROP
    edge = {"p": -half, "n": half}
    # each gate plate drops straight onto its strap's outer end, above the outermost unit of its side, or
    # just inside the coupler where that unit is not under it
    drop_x = {"p": min(strap_x["p"][0] + drop / 2, -half + side - 0.6),
              "n": max(strap_x["n"][1] - drop / 2, half - side + 0.6)}
    strap_x = {"p": (drop_x["p"] - drop / 2, strap_x["p"][1]), "n": (strap_x["n"][0], drop_x["n"] + drop / 2)}
    d.rect(gate_layer, strap_x["p"][0], strap_y["p"][0], strap_x["p"][1], strap_y["p"][1], gate["p"])
    d.rect(gate_layer, strap_x["n"][0], strap_y["n"][0], strap_x["n"][1], strap_y["n"][1], gate["n"])
    mimcc = {}
    inset = MIM_ENCLOSURE if gate_layer == bottom_layer else -0.1
    for s, sign in (("p", -1), ("n", 1)):
        side = couplers[s]["params"]["w"]
        x0 = -half if sign < 0 else half - side
        if not x0 + 0.1 + drop / 2 <= drop_x[s] <= x0 + side - 0.1 - drop / 2:
            raise ValueError("the outermost unit of a side lies beyond its coupler")
        top_net, bottom_net = couplers[s]["nets"]
        plates = mim2 if coupler_model == "cap_mim_m3_2" else mim
        mimcc[s] = plates(d, x0, y_coupler, side, couplers[s]["params"]["l"], top_net)
        d.rect(bottom_layer, x0 - MIM_ENCLOSURE, y_coupler - MIM_ENCLOSURE, x0 + side + MIM_ENCLOSURE,
               y_coupler + side + MIM_ENCLOSURE, bottom_net)
        d.rect(gate_layer, drop_x[s] - drop / 2, strap_y[s][0], drop_x[s] + drop / 2, y_coupler + drop, gate[s])
        top_edge = y_coupler + side + PORT_TAB
        if ant_layer == top_layer:
            d.rect(top_layer, x0 + 0.1, y_coupler + side - 1.0, x0 + side - 0.1, top_edge, ant[s])
            d.port(top_layer, ant[s], x0 + 0.1, top_edge - 1.0, x0 + side - 0.1, top_edge)
        else:
            d.rect(bottom_layer, x0 - MIM_ENCLOSURE, y_coupler + side, x0 + side + MIM_ENCLOSURE, top_edge, ant[s])
            d.port(bottom_layer, ant[s], x0 - MIM_ENCLOSURE, top_edge - 1.0, x0 + side + MIM_ENCLOSURE, top_edge)

    y_ladder = y_coupler + RES_END
    ladder_heads = {}
    for s, sign in (("p", -1), ("n", 1)):
        xs = [sign * (1.0 + (count + 1 - i) * RES_PITCH) for i in range(count + 2)]
        if sign < 0:
            xs = [x - 0.35 for x in xs]
        heads = []
        for i, x in enumerate(xs):
            heads.append(resistor(d, x, y_ladder, ladder_length, None, None, implants=False))
        resistor_implants(d, min(xs), max(xs) + 0.35, y_ladder, ladder_length)
        ladder_heads[s] = (xs, heads)
        # i = 0 outer dummy, 1..count segments from the gate, count + 1 inner dummy
        for k in range(1, count):
            end = 1 if k % 2 == 1 else 0
            a, b = heads[k][end], heads[k + 1][end]
            d.rect("met1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3], f"ladder_{s}{k}")
        for i in (0, count + 1):
            lo, hi = heads[i]
            d.rect("met1", lo[0], lo[1], lo[2], hi[3], vss)
        # gate end: a via stack on the first segment's lower head, tied to the coupler's gate plate
        h = heads[1][0]
        head_x = (h[0] + h[2]) / 2
        d.via("met1", gate_layer, head_x, h[1] + 0.6, gate[s], count=(1, 3))
        lo, hi = sorted((head_x, edge[s] - sign * (inset + 0.5)))
        d.rect(gate_layer, lo - 0.2, h[1] + 0.1, hi, h[1] + 1.1, gate[s])
    # ground line under both ladders for the dummies, vgb line under it
    y_ground = y_ladder - RES_END - 0.8
    y_vgb = y_ground - 1.2
    ladder_x = ladder_heads["p"][0] + ladder_heads["n"][0]
    d.rect("met2", min(ladder_x) - 0.2, y_ground - 0.2, max(ladder_x) + 0.55, y_ground + 0.2, vss)
    for s in "pn":
        xs, heads = ladder_heads[s]
        for i in (0, count + 1):
            h = heads[i][0]
            cx = (h[0] + h[2]) / 2
            d.rect("met1", cx - 0.13, y_ground - 0.16, cx + 0.13, h[1] + 0.3, vss)
            d.via("met1", "met2", cx, y_ground, vss)
        h = heads[count][0] if count % 2 == 0 else heads[count][1]
        cx = (h[0] + h[2]) / 2
        d.rect("met1", cx - 0.13, y_vgb - 0.16, cx + 0.13, h[1] + 0.3, vgb)
        d.via("met1", "met2", cx, y_vgb, vgb)
    vgb_x = [((ladder_heads[s][1][count][0][0] + ladder_heads[s][1][count][0][2]) / 2) for s in "pn"]
    d.rect("met2", min(vgb_x) - 0.16, y_vgb - 0.2, max(vgb_x) + 0.16, y_vgb + 0.2, vgb)
    d.port("met2", vgb, -0.5, y_vgb - 0.2, 0.5, y_vgb + 0.2)

    # GROUND: SUBSTRATE TAP, SPINES AT BOTH ENDS AND ONE IN THE MIDDLE
    spine = {"p": x_left - 2.4, "n": x_left + width + 2.4}
    link = {"p": x_left - 1.2, "n": x_left + width + 1.2}
    tap_row(d, spine["p"] - 0.4, spine["n"] + 0.4, y_tap, vss, "p")
    for s in "pn":
        d.rect("met2", spine[s] - 0.5, y_tank + 1.0, spine[s] + 0.5, y_ground + 0.2, vss)
        d.via("met1", "met2", spine[s], y_tap + 0.2, vss, count=(2, 1))
        channel.span[vss] = (min(channel.span[vss][0], spine[s]), max(channel.span[vss][1], spine[s]))
    d.rect("met2", spine["p"], y_ground - 0.2, spine["n"], y_ground + 0.2, vss)

    # LOAD TANK CAPACITORS
    for s, sign in (("p", -1), ("n", 1)):
        side = tanks[s]["params"]["w"]
        x0 = sign * (width / 4) - side / 2
        top_net, bottom_net = tanks[s]["nets"]
        mim(d, x0, y_tank, side, tanks[s]["params"]["l"], top_net)
        d.rect("met3", x0 - MIM_ENCLOSURE, y_tank - MIM_ENCLOSURE, x0 + side + MIM_ENCLOSURE, y_tank + side + MIM_ENCLOSURE, bottom_net)
        lo, hi = sorted((spine[s], x0 + side / 2))
        d.rect("met3", lo - 0.5, y_tank + 1.0, hi, y_tank + 4.0, bottom_net)
        d.via("met2", "met3", spine[s], y_tank + 2.5, bottom_net, count=(2, 6))
        # output from its bus down the end of the row onto the top plate
        y_link = y_tank + side + 1.6
        d.rect("met2", link[s] - 0.3, y_link, link[s] + 0.3, channel.y[top_net], top_net)
        channel.span[top_net] = (min(channel.span[top_net][0], link[s]), max(channel.span[top_net][1], link[s]))
        d.via("met2", "met4", link[s], y_link, top_net, count=(2, 2))
        lo, hi = sorted((link[s], x0 + side / 2))
        d.rect("met4", lo - 0.4, y_link - 0.4, hi, y_link + 0.4, top_net)
        d.rect("met4", x0 + side / 2 - 0.4, y_tank + side - 1.0, x0 + side / 2 + 0.4, y_link + 0.4, top_net)
        d.rect("met4", x0 + 0.1, y_tank - 2.0, x0 + side - 0.1, y_tank + 1.0, top_net)
        d.port("met4", top_net, x0 + 0.1, y_tank - 2.0, x0 + side - 0.1, y_tank - 1.0)
    channel.draw()
    # CASCODE BUS CROSSOVER
    # dn down on met2 through a gap in the shield, dp up and over it on met3
    x_middle = x_left + width / 2
    low, high = y_m1 + MIDDLE_CONTACT, y_m1 + MIDDLE_CONTACT + 2 * CASCODE_PITCH
    left, right = cascode_halves["left"], cascode_halves["right"]
    x_dn, x_dp_up, x_dp_down = x_middle + 0.25, x_middle - 0.2, x_middle + 0.75
    # each half's bus ends at its crossover point
    for half, net, x in ((left, drain["n"], x_dn), (right, drain["n"], x_dn), (left, drain["p"], x_dp_up),
                         (right, drain["p"], x_dp_down)):
        lo, hi = half.span[net]
        half.span[net] = (min(lo, x + 0.16), max(hi, x - 0.16))
    d.rect("met2", x_dn - 0.1, low - NARROW_BUS / 2, x_dn + 0.1, high + NARROW_BUS / 2, drain["n"])
    d.via("met2", "met3", x_dp_up, low, drain["p"])
    d.via("met2", "met3", x_dp_down, high, drain["p"])
    d.rect("met3", x_dp_up - 0.15, low - 0.15, x_dp_up + 0.15, high + 0.15, drain["p"])
    d.rect("met3", x_dp_up - 0.15, high - 0.15, x_dp_down + 0.15, high + 0.15, drain["p"])
    left.draw()
    right.draw()
    lo, hi = channel.span[vcas]
    d.port("met2", vcas, lo - 0.16, channel.y[vcas] - channel.width / 2, lo + 0.84, channel.y[vcas] + channel.width / 2)
    d.port("met1", vss, spine["p"] + 1.0, y_tap + 0.005, spine["p"] + 2.0, y_tap + 0.405)

    # RESISTANCE OF THE ANTENNA AND GATE PATHS
    # port to the coupler's antenna plate; coupler's gate plate to the farthest gate, worst path
    bar_licons = max(1, int((SD + l1 - 0.08 - (PAD_X - 0.085) - 0.17) // 0.34 + 1e-9) + 1)
    for s, sign in (("p", -1), ("n", 1)):
        side = couplers[s]["params"]["w"]
        path = Route().wire(ant_layer, PORT_TAB, side - 0.2).plate(ant_layer)
        if ant_layer == top_layer:
            path.cuts(top_contact, mimcc[s])
        d.resistance[f"{ant[s]} port to coupler"] = path.ohm
        path = Route().plate(gate_layer)
        if gate_layer == top_layer:
            path.cuts(top_contact, mimcc[s])
        along = max(abs(x - drop_x[s]) for x, _, t in risers if t == s)
        across = max(join for _, join, t in risers if t == s)
        path.wire(gate_layer, y_coupler + drop - strap_y[s][0], drop)
        path.wire(gate_layer, along, STRAP)
        if gate_layer == "met4":
            path.cuts("via3", 2)
        path.cuts("via2", 2).cuts("via1", 2).wire("met1", strap_y[s][1] - y_m1 - tallest, STRIP)
        path.wire("met1", across, STRIP)
        path.cuts("mcon", bar_licons).cuts("licon_poly", bar_licons)
        d.resistance[f"{gate[s]} coupler to farthest gate"] = path.ohm
    return d, locals()



# LNA BIAS
MAX_SEGMENT = 60.0      # longer kit resistors are drawn as equal straight segments in series
BIAS_RES_PITCH = 1.4


def draw_lna_bias():
    ports, devices = read_subcircuit("lna_bias")
    d = Drawing("lna_bias")
    mos_devices = [x for x in devices if "fet" in x["model"]]
    resistors = [x for x in devices if "res_high_po" in x["model"]]
    capacitors = [x for x in devices if "cap_mim" in x["model"]]
    vss = ports[-1]
    # replica: a unit of M1 whose drain is the source of a unit of M2, drawn as the core draws them
    pairs = []
    for a in mos_devices:
        for b in mos_devices:
            if a is not b and b["nets"][2] == a["nets"][0] and a["nets"][2] == vss and b not in [p[1] for p in pairs]:
                if a["params"]["w"] >= b["params"]["w"] and "lvt" in a["model"]:
                    pairs.append((a, b))
    paired = [x for p in pairs for x in p]
    singles = [x for x in mos_devices if x not in paired]
    nets = sorted({n for x in devices for n in x["nets"]} - {vss})
    channel = Channel(d, [vss] + nets, 0.0)
    y_row = 2.6
    cursor = 0.0
    row_tap = []

    # TRANSISTORS, ABOVE THE CHANNEL
    for a, b in pairs:
        x0 = cursor + 1.6
        model = a["model"].replace("sky130_fd_pr__", "")
        m = stack(d, x0, y_row, model, a["params"]["w"], a["params"]["l"], b["params"]["w"], b["params"]["l"],
                  a["nets"][1], b["nets"][1], a["nets"][2], a["nets"][0], b["nets"][0])
        for xs, net in m["sd"] + [m["gate"]]:
            channel.tap(xs, m["end"], net)
        # unit gate: up, left past the unit and down to its bus
        gx, gy = m["up"]
        x_link = gx - 0.7
        d.wire("met1", [(gx, gy - 0.2), (gx, gy + 0.3), (x_link, gy + 0.3)], STRIP, a["nets"][1])
        channel.tap(x_link, gy + 0.3, a["nets"][1])
        row_tap.append((x_link - 0.6, m["box"][1][0] + 0.2, m["box"][1][1]))
        cursor = m["box"][1][0] + 0.6
    for x in singles:
        x0 = cursor + 1.2
        drain, gate, source, body = x["nets"]
        model = x["model"].replace("sky130_fd_pr__", "")
        m = mos(d, x0, y_row, model, x["params"]["w"], x["params"]["l"], 1, gate, [drain, source])
        for xs, net in m["sd"] + [m["gate"]]:
            channel.tap(xs, m["end"], net)
        row_tap.append((m["box"][0][0], m["box"][1][0], m["box"][1][1]))
        cursor = m["box"][1][0] + 0.6
    tap_y = max(t[2] for t in row_tap) + 1.2
    tap_x0, tap_x1 = min(t[0] for t in row_tap) - 0.4, max(t[1] for t in row_tap)
    tap_row(d, tap_x0, tap_x1, tap_y, vss, "p")
    channel.tap(tap_x0 + 0.3, tap_y + 0.2, vss)

    # RESISTORS, BELOW THE CHANNEL
    # each straight, or in equal straight segments joined head to head; both ends come up to the buses
    y_res_top = channel.bottom - 1.2 - RES_END
    x = max(cursor, 0.0) + 1.0
    segments_all = []
    for r in resistors:
        low, high, body = r["nets"]
        length = r["params"]["l"]
        count = max(1, math.ceil(length / MAX_SEGMENT - 1e-9))
        seg = snap(length / count)
        xs = [x + i * BIAS_RES_PITCH for i in range(count)]
        heads = [resistor(d, xi, y_res_top - seg, seg, None, None, implants=False) for xi in xs]
        resistor_implants(d, xs[0], xs[-1] + 0.35, y_res_top - seg, seg)
        for k in range(count - 1):
            end = 0 if k % 2 == 0 else 1
            a, b = heads[k][end], heads[k + 1][end]
            d.rect("met1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3], f"{r['name']}_{k}")
        # first end: top head of the first segment; last end: free head of the last segment
        first = heads[0][1]
        channel.tap((first[0] + first[2]) / 2, first[3] - 0.3, low, width=0.25)
        last_end = 1 if (count - 1) % 2 == 0 and count > 1 else (0 if count > 1 else 0)
        if count == 1:
            last_end = 0
        elif (count - 1) % 2 == 1:
            last_end = 1
        last = heads[-1][last_end]
        cx = (last[0] + last[2]) / 2
        if last_end == 1:
            channel.tap(cx, last[3] - 0.3, high, width=0.25)
        else:
            # from the bottom head, up in the gap beside the segment
            x_gap = xs[-1] + 0.35 + (BIAS_RES_PITCH - 0.35) / 2
            d.wire("met1", [(cx, last[1] + 0.3), (x_gap, last[1] + 0.3)], 0.3, high)
            channel.tap(x_gap, last[1] + 0.3, high, width=0.2)
        segments_all.append((r, xs, seg))
        x = xs[-1] + BIAS_RES_PITCH + 1.0
    res_bottom = min(y_res_top - seg - RES_END for _, _, seg in segments_all)

    # DECOUPLING CAPACITORS, RIGHT OF THE RESISTORS
    x += 2.0
    for c in capacitors:
        top_net, bottom_net = c["nets"]
        side_w, side_l = c["params"]["w"], c["params"]["l"]
        xc = x + FOREIGN + 1.0
        yc = channel.bottom - 2.0 - side_l
        mim(d, xc, yc, side_w, side_l, top_net)
        d.rect("met3", xc - MIM_ENCLOSURE, yc - MIM_ENCLOSURE, xc + side_w + MIM_ENCLOSURE, yc + side_l + MIM_ENCLOSURE, bottom_net)
        # bottom plate: a tongue up to the channel, then down to met2 on its bus
        xb = xc + side_w * 0.25
        d.rect("met3", xb - 0.6, yc + side_l, xb + 0.6, channel.y[bottom_net] + 0.4, bottom_net)
        d.via("met2", "met3", xb, channel.y[bottom_net], bottom_net, count=(2, 1))
        channel.span[bottom_net] = (min(channel.span[bottom_net][0], xb), max(channel.span[bottom_net][1], xb))
        # top plate: met4 up to the channel, then down to met2 on its bus
        xt = xc + side_w * 0.75
        d.rect("met4", xt - 0.6, yc + side_l - 1.0, xt + 0.6, channel.y[top_net] + 0.4, top_net)
        d.via("met2", "met4", xt, channel.y[top_net], top_net, count=(2, 1))
        channel.span[top_net] = (min(channel.span[top_net][0], xt), max(channel.span[top_net][1], xt))
        x = xc + side_w + FOREIGN + 1.0
    channel.draw()
    for i, net in enumerate(ports):
        lo, hi = channel.span[net]
        y = channel.y[net]
        d.port("met2", net, lo - 0.16, y - BUS_WIDTH / 2, lo + 0.84, y + BUS_WIDTH / 2)
    return d, locals()



# PICTURE
COLOURS = {"nwell": "#d9d9d9", "diff": "#4caf50", "poly": "#e53935", "li": "#8e24aa", "met1": "#1e88e5",
           "met2": "#fb8c00", "met3": "#00897b", "met4": "#6d4c41", "met5": "#546e7a", "capm": "#fdd835",
           "capm2": "#fff176", "polyres": "#ad1457"}


def picture(d, path):
    """Drawn layers of one block, for the documentation."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    x0, y0, x1, y1 = d.bounds()
    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0)), dpi=110)
    for name, colour in COLOURS.items():
        layer, datatype = LAYER[name]
        shapes = [p.points for p in d.cell.polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    for label in d.cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6, ha="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


BLOCKS = {"lna_core": draw_lna_core, "lna_bias": draw_lna_bias, "tune_bank": draw_tune_bank}


def main():
    global ROOT
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--picture", help="PNG of the drawn core")
    parser.add_argument("--netlists", help="folder holding spice/ to draw from, the project's by default")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args()
    if args.netlists:
        ROOT = Path(args.netlists).resolve()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        d, _ = BLOCKS[name]()
        problems = d.conflicts()
        for p in problems[:20]:
            print("conflict", p)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(d.cell)
        lib.write_gds(out / f"{name}.gds")
        x0, y0, x1, y1 = d.bounds()
        print(f"{name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(problems)} conflicts")
        for path, ohm in d.resistance.items():
            print(f"  {path}: {ohm:.2f} ohm")
        if args.picture and name == "lna_core":
            picture(d, args.picture)


if __name__ == "__main__":
    main()
