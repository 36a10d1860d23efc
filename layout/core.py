import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [root, root + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m1.pin": (8, 2), "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25),
}

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def dbu(value):
    return int(round(value / GRID)) * int(round(GRID / layout.dbu))


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(index[layer + ".text"]).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def hwire(cell, layer, x1, x2, y, width):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


# vias
def via1(cell, x, y, m1=True, m2=True):
    rect(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if m1:
        rect(cell, "m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    if m2:
        rect(cell, "m2", x - 0.145, y - 0.13, x + 0.145, y + 0.13)


def via2(cell, x, y, m2=True, m3=True):
    rect(cell, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if m2:
        rect(cell, "m2", x - 0.145, y - 0.13, x + 0.145, y + 0.13)
    if m3:
        rect(cell, "m3", x - 0.13, y - 0.145, x + 0.13, y + 0.145)


def stack(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)
    rect(cell, "m2", x - 0.145, y - 0.3, x + 0.145, y + 0.3)


# kit devices
class Device:
    def __init__(self, cell, kind, w, l, ng, x, y):
        self.cell, self.ng, self.l = cell, ng, l
        self.finger = w / ng
        self.pitch = l + 0.38
        self.x, self.y = x, y
        self.width = ng * self.pitch + 0.3
        self.top = y + self.finger
        params = {"w": f"{w:.4g}u", "l": f"{l:g}u", "ng": str(ng)}
        master = layout.create_cell(kind, "SG13_dev", params)
        cell.insert(db.CellInstArray(master.cell_index(), db.Trans(dbu(x), dbu(y))))

    def stripe(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, j):
        return self.x + 0.34 + j * self.pitch + self.l / 2

    def strap(self, stripes, y, layer_width=0.26, reach=None):
        xs = [self.stripe(i) for i in stripes]
        low, high = min(xs), max(xs)
        if reach is not None:
            low, high = min(low, reach), max(high, reach)
        hwire(self.cell, "m2", low - 0.145, high + 0.145, y, layer_width)
        for x in xs:
            via1(self.cell, x, y, m2=False)
        return low, high

    def extend(self, stripes, y):
        # a stripe's metal carried past the diffusion edge, to a tap or a pad
        for i in stripes:
            x = self.stripe(i)
            if y > self.top:
                rect(self.cell, "m1", x - 0.08, self.top - 0.1, x + 0.08, y)
            else:
                rect(self.cell, "m1", x - 0.08, y, x + 0.08, self.y + 0.1)

    def gate_bar(self, gates, side, reach=None):
        # poly bar over the chosen gate ends, contacted at every gate and strapped in metal1
        if side == "top":
            end, near, far = self.top + 0.18, self.top + 0.40, self.top + 0.70
        else:
            end, near, far = self.y - 0.18, self.y - 0.40, self.y - 0.70
        centre = (near + far) / 2
        xs = [self.gate(j) for j in gates]
        for x in xs:
            rect(self.cell, "poly", x - self.l / 2, end, x + self.l / 2, near)
            rect(self.cell, "cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        margin = max(self.l / 2, 0.15)
        low, high = min(xs) - margin, max(xs) + margin
        rect(self.cell, "poly", low, near, high, far)
        m1_low, m1_high = low, high
        if reach is not None:
            m1_low, m1_high = min(low, reach), max(high, reach)
        rect(self.cell, "m1", m1_low, centre - 0.18, m1_high, centre + 0.18)
        return centre

    def dummy_tie(self, gate, stripe, side):
        # dummy gate tied to its own diffusion, off
        x = self.gate(gate)
        if side == "top":
            end, near, far = self.top + 0.18, self.top + 0.40, self.top + 0.70
        else:
            end, near, far = self.y - 0.18, self.y - 0.40, self.y - 0.70
        centre = (near + far) / 2
        half = max(self.l, 0.30) / 2
        rect(self.cell, "poly", x - self.l / 2, end, x + self.l / 2, near)
        rect(self.cell, "poly", x - half, near, x + half, far)
        rect(self.cell, "cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        xs = self.stripe(stripe)
        rect(self.cell, "m1", min(xs, x) - 0.08, centre - 0.13, max(xs, x) + 0.08, centre + 0.13)
        self.extend([stripe], centre + (0.13 if side == "top" else -0.13))


def tap(cell, kind, x, y, length):
    height = 0.78 if kind == "ptap1" else 1.0
    master = layout.create_cell(kind, "SG13_dev", {"w": f"{length:g}u", "l": f"{height:g}u"})
    cell.insert(db.CellInstArray(master.cell_index(), db.Trans(dbu(x), dbu(y))))
    return y + height / 2


# contacts kept only near the strap on the gm output stripes, to cut their coupling
cuts = []


def trim(device, stripes, keep_low, keep_high):
    for i in stripes:
        x = device.stripe(i)
        if keep_low > device.y:
            cuts.append((x - 0.15, device.y - 0.01, x + 0.15, keep_low))
        if keep_high < device.top:
            cuts.append((x - 0.15, keep_high, x + 0.15, device.top + 0.01))


def apply_cuts(cell):
    cell.flatten(-1, True)
    cut, reach = db.Region(), db.Region()
    for x1, y1, x2, y2 in cuts:
        cut.insert(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))
        reach.insert(db.Box(dbu(x1), dbu(y1 - 0.07), dbu(x2), dbu(y2 + 0.07)))
    for name in ("m1", "m1.pin"):
        metal = db.Region(cell.shapes(index[name])) - cut
        cell.shapes(index[name]).clear()
        cell.shapes(index[name]).insert(metal)
    contacts = db.Region(cell.shapes(index["cont"]))
    contacts.merged_semantics = False
    kept = contacts.not_interacting(reach)
    cell.shapes(index["cont"]).clear()
    cell.shapes(index["cont"]).insert(kept)


def pair_units(units):
    # ABBA order in the units of two fingers that share a drain
    return ["a" if k % 4 in (0, 3) else "b" for k in range(units)]


def interdigitate(device, tie_side, top_net, bottom_net):
    # 40 units of two fingers in ABBA order between two dummy fingers
    gates = {"a": [], "b": []}
    drains = {"a": [], "b": []}
    for k, side in enumerate(pair_units(40)):
        gates[side] += [2 * k + 1, 2 * k + 2]
        drains[side].append(2 * k + 2)
    device.dummy_tie(0, 0, tie_side)
    device.dummy_tie(81, 82, tie_side)
    top_y = device.gate_bar(gates["a"], "top")
    bottom_y = device.gate_bar(gates["b"], "bottom")
    for y, first in ((top_y, gates["a"][0]), (bottom_y, gates["b"][0])):
        hwire(half, "m2", 0.0, device.gate(first) + 0.2, y, 0.26)
        via1(half, device.gate(first), y, m1=False)
    nets[top_net] = ("m2", 0.3, top_y)
    nets[bottom_net] = ("m2", 0.3, bottom_y)
    return drains


# one gm and its quad, drawn for the q side and mirrored for the i side
half = layout.create_cell("core_half")
X0 = 1.5
nets = {}

# nmos tail row
y_ptap = 0.0
tail = Device(half, "nmos", 750.0, 0.5, 80, X0, 1.5)
x_bias = tail.x + tail.width + 1.0
tap_y = tap(half, "ptap1", X0, y_ptap, x_bias + 4.0 - X0)
rect(half, "m1", 0.0, tap_y - 0.25, X0 + 1.0, tap_y + 0.25)
tail.extend(range(0, 81, 2), tap_y)
ibn_y = tail.gate_bar(range(80), "top")
ntail_low = tail.strap(range(1, 80, 2), tail.top - 0.6)

# reference and cascode-bias nmos beside the tail
nref = Device(half, "nmos", 5.0, 0.5, 1, x_bias, 1.5)
nref.extend([0], tap_y)
ncasc = Device(half, "nmos", 2.0, 0.5, 1, x_bias + 2.0, 1.5)
ncasc.extend([0], tap_y)
for device in (nref, ncasc):
    x = device.gate(0)
    rect(half, "poly", x - 0.25, device.top + 0.18, x + 0.25, tail.top + 0.40)
    rect(half, "poly", x - 0.25, tail.top + 0.40, x + 0.25, tail.top + 0.70)
    rect(half, "cont", x - 0.08, ibn_y - 0.08, x + 0.08, ibn_y + 0.08)
rect(half, "poly", tail.gate(79), tail.top + 0.40, ncasc.gate(0), tail.top + 0.70)
rect(half, "m1", tail.gate(79), ibn_y - 0.18, ncasc.gate(0) + 0.1, ibn_y + 0.18)
rect(half, "m1", nref.stripe(1) - 0.08, nref.top - 0.1, nref.stripe(1) + 0.08, ibn_y)
nets["ibn"] = ("m1", ncasc.gate(0), ibn_y)

# nmos pair
pair = Device(half, "nmos", 410.0, 0.4, 82, X0, tail.top + 2.0)
drains = interdigitate(pair, "bottom", "gnp", "gnn")
ntail_stripes = list(range(1, 82, 2)) + [0, 82]
ntail_y = pair.y + 2.5
gm_n_y = pair.y + 0.6
gm_p_y = pair.y + 4.4
pair.strap(ntail_stripes, ntail_y)
pair.strap(drains["a"], gm_n_y, 0.2)
pair.strap(drains["b"], gm_p_y, 0.2)
trim(pair, drains["a"], pair.y + 0.2, pair.y + 1.0)
trim(pair, range(1, 82, 2), pair.y + 1.8, pair.y + 3.2)
trim(pair, drains["b"], pair.y + 4.0, pair.y + 4.8)

# ntail between tail and pair
for i in (9, 29, 49, 69):
    x = tail.stripe(i)
    via2(half, x, tail.top - 0.6)
    via2(half, x, ntail_y)
    vwire(half, "m3", x, tail.top - 0.6, ntail_y, 0.26)

# quad, tied at its centre-side end so that no substrate strip runs under the gm lines
centre = pair.x + pair.width / 2
quad_width = 32 * 0.51 + 0.3
quad = Device(half, "nmos", 144.0, 0.13, 32, centre - quad_width / 2, pair.top + 2.4)
quad_tap_x = quad.x - 1.6
quad_tap_y = quad.y + 2.25
master = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "4.5u"})
half.insert(db.CellInstArray(master.cell_index(), db.Trans(dbu(quad_tap_x), dbu(quad.y))))
stack(half, quad_tap_x + 0.39, quad_tap_y)
stack(half, quad_tap_x + 0.39, tap_y)
vwire(half, "m3", quad_tap_x + 0.39, tap_y, quad_tap_y, 0.4)


def quad_stripe(i):
    if i <= 16:
        return ("bbp", "gmp", "bbn", "gmn")[i % 4]
    return ("bbp", "gmn", "bbn", "gmp")[(i - 16) % 4]


def quad_gate(j):
    if j < 16:
        return "lop" if j % 2 == 0 else "lon"
    return "lon" if j % 2 == 0 else "lop"


quad_nets = {net: [i for i in range(33) if quad_stripe(i) == net] for net in ("bbp", "gmp", "bbn", "gmn")}
quad_far = quad.x + quad.width + 3.0
lop_y = quad.gate_bar([j for j in range(32) if quad_gate(j) == "lop"], "top", reach=quad_far)
lon_y = quad.gate_bar([j for j in range(32) if quad_gate(j) == "lon"], "bottom", reach=quad_far)
bbp_y, bbn_y = quad.y + 0.5, quad.y + 1.4
quad_gm_n_y, quad_gm_p_y = quad.y + 2.6, quad.y + 3.8
quad.strap(quad_nets["bbp"], bbp_y, reach=quad_far)
quad.strap(quad_nets["bbn"], bbn_y, reach=quad_far)
quad.strap(quad_nets["gmn"], quad_gm_n_y, 0.2)
quad.strap(quad_nets["gmp"], quad_gm_p_y, 0.2)
trim(quad, quad_nets["gmn"], quad.y + 2.3, quad.y + 3.1)
trim(quad, quad_nets["gmp"], quad.y + 3.5, quad.top)
trim(quad, quad_nets["bbp"] + quad_nets["bbn"], quad.y, quad.y + 1.9)
nets["lop"] = ("m1", quad_far - 0.3, lop_y)
nets["lon"] = ("m1", quad_far - 0.3, lon_y)
nets["bbp"] = ("m2", quad_far - 0.3, bbp_y)
nets["bbn"] = ("m2", quad_far - 0.3, bbn_y)

# pmos cascodes, each in its own well with its source as body
cascode_width = 16 * 0.51 + 0.3
y_cascode = quad.top + 2.4
cn = Device(half, "pmos", 130.0, 0.13, 16, centre - 1.25 - cascode_width, y_cascode)
cp = Device(half, "pmos", 130.0, 0.13, 16, centre + 1.25, y_cascode)
y_ntap_cascode = cn.top + 0.6
for device in (cn, cp):
    tap_centre = tap(half, "ntap1", device.x, y_ntap_cascode, cascode_width)
    device.extend(range(0, 17, 2), tap_centre)
    rect(half, "nwell", device.x - 0.31, device.y - 0.31, device.x + cascode_width + 0.31, y_ntap_cascode + 1.24)
    device.strap(range(1, 16, 2), device.y + 0.6, 0.2)
    trim(device, range(1, 16, 2), device.y + 0.2, device.y + 1.0)
    trim(device, range(0, 17, 2), device.y + 1.8, device.top)
cascode_y = cn.gate_bar(range(16), "bottom")
cp.gate_bar(range(16), "bottom")
rect(half, "m1", cn.x, cascode_y - 0.18, cp.x + cascode_width, cascode_y + 0.18)

# gm outputs: cascode drain, switch drains, pair drains on one straight line each
gm_lines = {"gmn": cn.x + cascode_width / 2, "gmp": cp.x + cascode_width / 2}
for net, x in gm_lines.items():
    pair_y = gm_n_y if net == "gmn" else gm_p_y
    switch_y = quad_gm_n_y if net == "gmn" else quad_gm_p_y
    vwire(half, "m3", x, pair_y - 0.145, cn.y + 0.6 + 0.145, 0.2)
    for y in (pair_y, switch_y, cn.y + 0.6):
        via2(half, x, y, m3=False)
    nets[net] = ("m3", x, (switch_y + cn.y) / 2)

# pmos pair and tail in the vdd well
y_ppair = y_ntap_cascode + 1.24 + 1.8 + 2.6
ppair = Device(half, "pmos", 984.0, 0.2, 82, centre - (82 * 0.58 + 0.3) / 2, y_ppair)
drains = interdigitate(ppair, "top", "gpp", "gpn")
casc_n_y, casc_p_y = ppair.y + 0.5, ppair.y + 1.4
ppair.strap(drains["a"], casc_n_y)
ppair.strap(drains["b"], casc_p_y)
ptail_pair_y = ppair.top - 0.6
ppair.strap(list(range(1, 82, 2)) + [0, 82], ptail_pair_y)
for device, y in ((cn, casc_n_y), (cp, casc_p_y)):
    for x in (device.x + 1.5, device.x + cascode_width - 1.5):
        via2(half, x, y, m3=False)
        vwire(half, "m3", x, y_ntap_cascode + 0.5, y + 0.145, 0.26)
        stack(half, x, y_ntap_cascode + 0.5)

# lower vdd tie of the well
y_ntap_low = y_ppair - 2.3
ntap_low_y = tap(half, "ntap1", X0, y_ntap_low, ppair.x + ppair.width - X0)

# pmos tail
ptail = Device(half, "pmos", 750.0, 0.5, 50, centre - (50 * 0.88 + 0.3) / 2, ppair.top + 2.0)
vtail_far = ptail.x + ptail.width + 3.0
vtail_y = ptail.gate_bar(range(50), "bottom", reach=vtail_far)
nets["vtail"] = ("m1", vtail_far - 0.3, vtail_y)
ptail.strap(range(1, 50, 2), ptail.y + 0.6)
for i in (5, 15, 25, 35, 45):
    x = ptail.stripe(i)
    via2(half, x, ptail.y + 0.6)
    via2(half, x, ptail_pair_y)
    vwire(half, "m3", x, ptail_pair_y, ptail.y + 0.6, 0.26)
y_ntap_top = ptail.top + 0.6
ntap_top_y = tap(half, "ntap1", X0, y_ntap_top, ppair.x + ppair.width - X0 + 2.0)
ptail.extend(range(0, 51, 2), ntap_top_y)
rect(half, "m1", 0.0, ntap_top_y - 0.3, X0 + 1.0, ntap_top_y + 0.3)
well_right = max(ppair.x + ppair.width, X0 + ppair.x + ppair.width - X0 + 2.0) + 0.31
rect(half, "nwell", 0.0, y_ntap_low - 0.24, well_right, y_ntap_top + 1.24)

# vdd and vss spines at the centre
for y_from, y_to in ((ntap_low_y, ntap_top_y),):
    stack(half, X0 + 0.5, y_from)
    stack(half, X0 + 0.5, y_to)
    vwire(half, "m3", X0 + 0.5, y_from, y_to, 0.5)
nets["vdd"] = ("m1", 0.3, ntap_top_y)
nets["vss"] = ("m1", 0.3, tap_y)

# cascode bias: rppd from vdd, diode pmos in its own well, ncasc to vss
x_res = max(well_right, quad_far, x_bias + 4.0) + 3.0
res_top = ntap_top_y
res_master = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "100u", "b": "0"})
res_bottom = res_top - 100.43 - 0.28
half.insert(db.CellInstArray(res_master.cell_index(), db.Trans(dbu(x_res), dbu(res_bottom + 0.43))))
rect(half, "m1", ptail.x + ptail.width - 1.0, ntap_top_y - 0.3, x_res + 0.48, ntap_top_y + 0.3)
rect(half, "m1", x_res + 0.02, ntap_top_y - 0.3, x_res + 0.48, res_bottom + 0.43 + 100.43)
pcasc = Device(half, "pmos", 2.0, 0.13, 1, x_res - 4.0, res_bottom + 1.5)
pcasc_tap = tap(half, "ntap1", pcasc.x - 0.2, pcasc.top + 0.8, 1.2)
rect(half, "nwell", pcasc.x - 0.6, pcasc.y - 0.6, pcasc.x + 1.6, pcasc.top + 2.2)
rect(half, "m1", pcasc.stripe(1) - 0.08, pcasc.top - 0.1, pcasc.stripe(1) + 0.08, pcasc_tap)
rect(half, "m1", pcasc.stripe(1) - 0.08, res_bottom, x_res + 0.48, res_bottom + 0.3)
rect(half, "m1", pcasc.stripe(1) - 0.08, res_bottom, pcasc.stripe(1) + 0.08, pcasc.y + 0.1)
# diode gate contacted beside the diffusion, under its own source stripe
xg = pcasc.gate(0)
rect(half, "poly", xg - 0.065, pcasc.y - 0.4, xg + 0.065, pcasc.y - 0.18)
rect(half, "poly", pcasc.x, pcasc.y - 0.7, xg + 0.065, pcasc.y - 0.4)
rect(half, "cont", pcasc.stripe(0) - 0.08, pcasc.y - 0.63, pcasc.stripe(0) + 0.08, pcasc.y - 0.47)
pcasc.extend([0], pcasc.y - 0.68)
cascode_x = x_res - 1.5
stack(half, pcasc.stripe(0), pcasc.y + 1.0)
hwire(half, "m3", pcasc.stripe(0) - 0.13, cascode_x + 0.13, pcasc.y + 1.0, 0.26)
vwire(half, "m3", cascode_x, pcasc.y + 1.0, cascode_y, 0.26)
via2(half, cascode_x, ncasc.y + 1.0)
hwire(half, "m2", ncasc.stripe(1) - 0.145, cascode_x + 0.145, ncasc.y + 1.0, 0.26)
via1(half, ncasc.stripe(1), ncasc.y + 1.0, m2=False)
stack(half, cascode_x, cascode_y)
rect(half, "m1", cp.x + cascode_width, cascode_y - 0.18, cascode_x + 0.2, cascode_y + 0.18)

apply_cuts(half)

# top cell: q half as drawn, i half mirrored about the centre line
top = layout.create_cell("core")
top.insert(db.CellInstArray(half.cell_index(), db.Trans(0, False, 0, 0)))
top.insert(db.CellInstArray(half.cell_index(), db.Trans(2, True, 0, 0)))
names = {
    "i": {"lop": "loip", "lon": "loin", "bbp": "bbip", "bbn": "bbin", "gmp": "gmip", "gmn": "gmin",
          "vtail": "vtaili", "ibn": "ibni"},
    "q": {"lop": "loqp", "lon": "loqn", "bbp": "bbqp", "bbn": "bbqn", "gmp": "gmqp", "gmn": "gmqn",
          "vtail": "vtailq", "ibn": "ibnq"},
}
for side, sign in (("i", -1), ("q", 1)):
    for net, text in names[side].items():
        layer, x, y = nets[net]
        label(top, layer, text, sign * x, y)
for net in ("gnp", "gnn", "gpp", "gpn", "vdd", "vss"):
    layer, x, y = nets[net]
    label(top, layer, net, 0.0, y)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
