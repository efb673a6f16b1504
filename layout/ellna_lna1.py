# Ellna input stage layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ellna_draw import HEAD, OUTER, Cell, cut_positions, resistor_height, slots_by_column, split  # noqa: E402

# Sizes, one table for the whole cell
SIZES = {
    "finger_w": 4.0,
    "finger_l": 0.15,
    "m1_fingers": 140,
    "m2_fingers": 60,
    "replica_fingers": 4,
    "rows": 4,
    "rl1": {"w": 5.73, "l": 7.6, "legs": 4},
    "rf": {"w": 5.73, "l": 5.2, "legs": 1},
    "rg1": {"w": 0.35, "l": 4.5, "legs": 1},
    "rcas": {"w": 0.35, "l": 5.0, "legs": 1},
    "rdeg": {"w": 5.73, "l": 1.9, "legs": 8},
    "rs2": {"w": 0.35, "l": 36.0, "legs": 1},
    "mb": {"w": 5.0, "l": 0.15, "fingers": 120, "rows": 2},
    "loop_diode": {"w": 4.0, "l": 2.0},
    "loop_feed": {"w": 1.0, "l": 2.0},
    "loop_bias_p": {"w": 4.0, "l": 1.0, "fingers": 8},
    "loop_pair": {"w": 8.0, "l": 1.0, "fingers": 8},
    "loop_mirror": {"w": 4.0, "l": 4.0},
    "pullup": {"w": 0.42, "l": 10.0, "series": 2},
    "mim_side": 30.0,
    # stacked MIM tiles, each a 30 um m3_1 under a 25.4 x 29.2 um m3_2
    "cin_tiles": 9,
    "cf_units": 4,
    "ccas_units": 3,
    "cpg_units": 2,
    "cs2_side": 7.0,
}

# Finger grid of the transistor array
PITCH = 0.48
ROW_GAP = 1.01
BAR_NEAR = 0.34
BAR_H = 0.33

cell = Cell("ellna_lna1")
rect, label, note, cuts = cell.rect, cell.label, cell.note, cell.cuts
via1, via2, via3, stack = cell.via1, cell.via2, cell.via3, cell.stack
poly_head, strip_contact, guard = cell.poly_head, cell.strip_contact, cell.guard
resistor, resistor_across = cell.resistor, cell.resistor_across


# Transistor array
def row_sequence(g1, g2):
    """Strip nets of one row, VSS at both ends, S2 between every other strip."""
    outer = g1 // 2 + 1
    drains = g2 // 2
    inner = outer - 2
    kinds = []
    placed = 0
    for step in range(inner + drains):
        want = round((step + 1) * drains / (inner + drains))
        if want > placed:
            kinds.append("D1")
            placed += 1
        else:
            kinds.append("VSS")
    strips = ["VSS"]
    for kind in kinds + ["VSS"]:
        strips += ["S2", kind]
    return strips


rows = SIZES["rows"]
W = SIZES["finger_w"]
g1_rows = split(SIZES["m1_fingers"], rows)
g2_rows = split(SIZES["m2_fingers"], rows)[::-1]
sequences = [row_sequence(g1_rows[r], g2_rows[r]) for r in range(rows)]
if len({len(s) for s in sequences}) != 1 or rows % 2:
    sys.exit(f"ellna_lna1: {g1_rows} and {g2_rows} fingers do not fill {rows} equal rows")
replica = SIZES["replica_fingers"]
if replica % 2:
    sys.exit(f"ellna_lna1: {replica} replica fingers do not pair up")
last = max(len(s) for s in sequences) - 1


def xs(i):
    return i * PITCH


def xg(j):
    return (j + 0.5) * PITCH


def row_y(r):
    return r * (W + ROW_GAP)


def bar_y(k):
    """Lower edge of the gate bar at boundary k (below row k)."""
    if k == 0:
        return -BAR_NEAR - BAR_H
    return row_y(k - 1) + W + BAR_NEAR


def bar_net(k):
    return "G1" if k % 2 == 0 else "VCASL"


# Row contents: strip nets and gate kinds, with the dummies and the replica
rows_strips = []
rows_gates = []
for r in range(rows):
    strips = ["VSS"] + sequences[r] + ["VSS"]
    gates = ["dummy"]
    for j in range(len(sequences[r]) - 1):
        pair = {strips[j + 1], strips[j + 2]}
        gates.append("G1" if "VSS" in pair else "VCASL")
    gates.append("dummy")
    # Append the replica after the array's dummy in the array's finger order, then an end dummy
    if r == 1:
        strips = strips + ["R1", "IB1", "R1", "VSS"] * (replica // 2) + ["VSS"]
        gates = gates + ["IB1", "VCASL", "VCASL", "IB1"] * (replica // 2) + ["dummy"]
    rows_strips.append(strips)
    rows_gates.append(gates)


def strip_x(i):
    return xs(i - 1)


def gate_x(j):
    return xg(j - 1)


def gate_side(r, net):
    """Boundary index where gates of this net in row r are contacted."""
    below, above = r, r + 1
    return below if bar_net(below) == net else above


array_gates = len(rows_gates[0])
contacted = {k: [] for k in range(rows + 1)}
for r in range(rows):
    y0 = row_y(r)
    strips = rows_strips[r]
    gates = rows_gates[r]
    left = strip_x(0) - OUTER
    right = strip_x(len(strips) - 1) + OUTER
    rect("diff", left, y0, right, y0 + W)
    rect("nsdm", left - 0.125, y0 - 0.125, right + 0.125, y0 + W + 0.125)

    # Contact every strip
    for i, net in enumerate(strips):
        x = strip_x(i)
        cuts("licon", x - 0.085, y0, x + 0.085, y0 + W, 0.17, 0.17, 0.0, 0.2)
        rect("li", x - 0.085, y0 + 0.135, x + 0.085, y0 + W - 0.135)
        cuts("mcon", x - 0.085, y0 + 0.135, x + 0.085, y0 + W - 0.135, 0.17, 0.19, 0.0, 0.15)
        rect("met1", x - 0.13, y0, x + 0.13, y0 + W)

    # Draw each gate to its bar, or short for dummies
    for j, kind in enumerate(gates):
        x = gate_x(j)
        low, high = y0 - 0.13, y0 + W + 0.13
        if kind in ("G1", "VCASL") and j < array_gates:
            k = gate_side(r, kind)
            contacted[k].append(x)
            if k == r:
                low = bar_y(k)
            else:
                high = bar_y(k) + BAR_H
        rect("poly", x - 0.075, low, x + 0.075, high)

# Gate bars: poly, contacts, li and first metal along each boundary
bar_ends = {}
for k, xlist in contacted.items():
    if not xlist:
        continue
    x1, x2 = min(xlist) - HEAD, max(xlist) + HEAD
    yb = bar_y(k)
    rect("poly", x1, yb, x2, yb + BAR_H)
    rect("li", x1, yb, x2, yb + BAR_H)
    rect("met1", x1, yb, x2, yb + BAR_H)
    for x in sorted(set(xlist)):
        rect("licon", x - 0.085, yb + 0.08, x + 0.085, yb + 0.25)
        rect("mcon", x - 0.085, yb + 0.08, x + 0.085, yb + 0.25)
    rect("npc", x1 - 0.02, yb - 0.02, x2 + 0.02, yb + BAR_H + 0.02)
    bar_ends[k] = (x1, x2)


def tie(gate, strip, r_low, r_high, yc):
    """Join a dummy head to the li of an outer strip in rows r_low..r_high."""
    xs_ = strip_x(strip)
    ys = [yc - HEAD, yc + HEAD]
    for r in (r_low, r_high):
        ys += [row_y(r) + 0.135, row_y(r) + W - 0.135]
    rect("li", xs_ - 0.085, min(ys), xs_ + 0.085, max(ys))
    rect("li", min(xs_, gate_x(gate)) - 0.085, yc - HEAD, max(xs_, gate_x(gate)) + 0.085, yc + HEAD)


def extend_poly(gate, y1, y2):
    x = gate_x(gate)
    rect("poly", x - 0.075, y1, x + 0.075, y2)


def bar_center(k):
    return bar_y(k) + BAR_H / 2


# Left dummies, tied in pairs on the VCASL boundaries
for r in range(0, rows, 2):
    k = r + 1
    yc = bar_center(k)
    extend_poly(0, row_y(r) + W, yc)
    extend_poly(0, yc, row_y(r + 1))
    poly_head(gate_x(0), yc)
    tie(0, 0, r, r + 1, yc)

# Right dummy of row 0, tied below the array
end0 = len(rows_gates[0]) - 1
y_low = bar_y(0) - 0.21 - 0.3 - HEAD
extend_poly(end0, y_low, row_y(0))
poly_head(gate_x(end0), y_low)
tie(end0, end0 + 1, 0, 0, y_low)

# Right dummies of rows 1 to 3 share one poly line, tied on boundary 3
if rows >= 4:
    yc = bar_center(3)
    extend_poly(end0, row_y(1) + W, row_y(2))
    extend_poly(end0, row_y(2) + W, row_y(3))
    poly_head(gate_x(end0), yc)
    tie(end0, end0 + 1, 2, 3, yc)
for r in range(4, rows, 2):
    k = r + 1
    yc = bar_center(k)
    extend_poly(end0, row_y(r) + W, row_y(r + 1))
    poly_head(gate_x(end0), yc)
    tie(end0, end0 + 1, r, r + 1, yc)

# Replica: M1R gates on an IB1 bar above, M2R gates on the VCASL bar below
rep_gates = [j for j, kind in enumerate(rows_gates[1]) if j > end0 and kind == "IB1"]
cas_gates = [j for j, kind in enumerate(rows_gates[1]) if j > end0 and kind == "VCASL"]
rep_dummy = len(rows_gates[1]) - 1
yc2 = bar_center(2)
for j in rep_gates:
    extend_poly(j, row_y(1) + W, yc2)
    poly_head(gate_x(j), yc2, metal=True)
rep_x1, rep_x2 = gate_x(rep_gates[0]) - HEAD, gate_x(rep_gates[-1]) + HEAD
rect("poly", rep_x1, bar_y(2), rep_x2, bar_y(2) + BAR_H)
rect("li", rep_x1, bar_y(2), rep_x2, bar_y(2) + BAR_H)
rect("npc", rep_x1 - 0.02, bar_y(2) - 0.02, rep_x2 + 0.02, bar_y(2) + BAR_H + 0.02)
yc1 = bar_center(1)
for j in cas_gates:
    extend_poly(j, yc1, row_y(1))
x_bar1 = bar_ends[1][1]
# Join the M2R gates to the VCASL bar in poly only, so R1 can pass under it on li
rect("poly", x_bar1 - 0.1, bar_y(1), gate_x(cas_gates[-1]) + 0.075, bar_y(1) + BAR_H)

# Tie the replica's end dummy below the row, clear of the IB1 bar
extend_poly(rep_dummy, yc1, row_y(1))
poly_head(gate_x(rep_dummy), yc1)
tie(rep_dummy, rep_dummy + 1, 1, 1, yc1)
ib1_strips = [i for i, net in enumerate(rows_strips[1]) if net == "IB1"]
for i in ib1_strips:
    rect("met1", strip_x(i) - 0.13, row_y(1) + W - 0.1, strip_x(i) + 0.13, bar_y(2) + BAR_H)
array_right = strip_x(len(rows_strips[1]) - 1) + OUTER
array_left = strip_x(0) - OUTER

# Side exits of the bars on second metal
exit_right = array_right + 0.5
exit_left = array_left - 0.6
ring_in_left = exit_left - 1.0
ring_in_right = exit_right + 1.0
side_runs = {}
for k in range(rows + 1):
    yb = bar_y(k)
    yc = bar_center(k)
    if bar_net(k) == "G1":
        x_far = bar_ends[k][0]
        rect("met1", exit_left - 0.4, yb, x_far, yb + BAR_H)
        rect("met1", exit_left - 0.4, yc - 0.3, array_left - 0.2, yc + 0.3)
        via1(exit_left - 0.4, yc - 0.3, exit_left + 0.2, yc + 0.3)
        side_runs[k] = ("G1", yc)
    else:
        rect("met1", bar_ends[k][1] - 0.1, yb, exit_right + 0.4, yb + BAR_H)
        rect("met1", array_right + 0.2, yc - 0.3, exit_right + 0.4, yc + 0.3)
        via1(exit_right - 0.2, yc - 0.3, exit_right + 0.4, yc + 0.3)
        side_runs[k] = ("VCASL", yc)
# IB1 from the replica bar to the right side
rect("met1", rep_x1, bar_y(2), exit_right + 0.4, bar_y(2) + BAR_H)
rect("met1", array_right + 0.2, yc2 - 0.3, exit_right + 0.4, yc2 + 0.3)
via1(exit_right - 0.2, yc2 - 0.3, exit_right + 0.4, yc2 + 0.3)

# Guard ring of substrate taps
ring_bottom = y_low - HEAD - 0.8
ring_top = bar_y(rows) + BAR_H + 0.8
ring_w = 0.41
ring = [
    (ring_in_left - ring_w, ring_bottom - ring_w, ring_in_right + ring_w, ring_bottom),
    (ring_in_left - ring_w, ring_top, ring_in_right + ring_w, ring_top + ring_w),
    (ring_in_left - ring_w, ring_bottom, ring_in_left, ring_top),
    (ring_in_right, ring_bottom, ring_in_right + ring_w, ring_top),
]
for x1, y1, x2, y2 in ring:
    rect("tap", x1, y1, x2, y2)
    rect("li", x1, y1, x2, y2)
    rect("met1", x1, y1, x2, y2)
    cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.12)
rect("psdm", ring_in_left - ring_w - 0.125, ring_bottom - ring_w - 0.125, ring_in_right + ring_w + 0.125, ring_bottom + 0.125)
rect("psdm", ring_in_left - ring_w - 0.125, ring_top - 0.125, ring_in_right + ring_w + 0.125, ring_top + ring_w + 0.125)
rect("psdm", ring_in_left - ring_w - 0.125, ring_bottom, ring_in_left + 0.125, ring_top)
rect("psdm", ring_in_right - 0.125, ring_bottom, ring_in_right + ring_w + 0.125, ring_top)
ring_out_left = ring_in_left - ring_w - 0.125
ring_out_right = ring_in_right + ring_w + 0.125

# Vertical straps beside the array, third metal
x0 = ring_out_right + 0.8
strap = {
    "IB1": (x0, x0 + 0.6),
    "VCASL": (x0 + 1.2, x0 + 2.2),
    "VSS": (x0 + 2.8, x0 + 4.0),
    "S2": (x0 + 4.6, x0 + 5.6),
    "D1": (x0 + 6.2, x0 + 8.2),
}
g1_strap = (ring_out_left - 2.2, ring_out_left - 0.8)

# Source, cascode node and drain buses, second metal
bands = [(0.2, 1.2), (1.5, 2.5), (2.8, 3.8)]
bus_order = ["VSS", "S2", "D1"]
bus_y = {}
for r in range(rows):
    y0 = row_y(r)
    order = bus_order if r % 2 == 0 else bus_order[::-1]
    for net, (b1, b2) in zip(order, bands):
        ya, yb = y0 + b1, y0 + b2
        x_end = strap[net][1]
        rect("met2", strip_x(0) - 0.13, ya, x_end, yb)
        for i, strip_net in enumerate(rows_strips[r]):
            if strip_net == net:
                x = strip_x(i)
                via1(x - 0.13, ya, x + 0.13, yb)
        via2(strap[net][0], ya, x_end, yb)
        bus_y.setdefault(net, []).append((ya, yb))
        if net == "VSS":
            via1(ring_in_right, ya, ring_in_right + ring_w, yb)

# Gate and bias runs across the ring
for k, (net, yc) in side_runs.items():
    if net == "G1":
        rect("met2", g1_strap[0], yc - 0.3, exit_left + 0.2, yc + 0.3)
        via2(g1_strap[0], yc - 0.3, g1_strap[1], yc + 0.3)
    else:
        rect("met2", exit_right - 0.2, yc - 0.3, strap["VCASL"][1], yc + 0.3)
        via2(strap["VCASL"][0], yc - 0.3, strap["VCASL"][1], yc + 0.3)
rect("met2", exit_right - 0.2, yc2 - 0.3, strap["IB1"][1], yc2 + 0.3)
via2(strap["IB1"][0], yc2 - 0.3, strap["IB1"][1], yc2 + 0.3)


# Load RL1 below the array, legs side by side
rl1 = SIZES["rl1"]
rl1_top = ring_bottom - ring_w - 1.2
rl1_bottom = rl1_top - resistor_height(rl1)
leg_pitch = rl1["w"] + 1.6
rl1_heads = []
for n in range(rl1["legs"]):
    cx = array_left + rl1["w"] / 2 + n * leg_pitch
    rl1_heads.append(resistor(cx, rl1_bottom, rl1["w"], rl1["l"]))
vdd_right = rl1_heads[-1][0][2]

vdd_box = (rl1_heads[0][0][0], rl1_heads[0][0][1] + 0.1, vdd_right, rl1_heads[0][0][3] - 0.1)
d1_low = (rl1_heads[0][1][0], rl1_heads[0][1][1] + 0.1, strap["D1"][1], rl1_heads[0][1][3] - 0.1)
rect("met2", *vdd_box)
rect("met2", *d1_low)
for bottom, top_head in rl1_heads:
    via1(bottom[0], bottom[1] + 0.1, bottom[2], bottom[3] - 0.1)
    via1(top_head[0], top_head[1] + 0.1, top_head[2], top_head[3] - 0.1)
via2(strap["D1"][0], d1_low[1], strap["D1"][1], d1_low[3])
label("met2", "VDD", vdd_box[0], vdd_box[1], vdd_box[0] + 2.0, vdd_box[3])

# Feedback, gate bias and cascode filter resistors above the array
res_bottom = ring_top + ring_w + 1.6
rf = SIZES["rf"]
rg1 = SIZES["rg1"]
rcas = SIZES["rcas"]
rf_x = array_left + rf["w"] / 2
rg1_x = rf_x + rf["w"] / 2 + 2.5
rcas_x = strap["IB1"][0] - 4.0
rf_heads = resistor(rf_x, res_bottom, rf["w"], rf["l"])
rg1_heads = resistor(rg1_x, res_bottom, rg1["w"], rg1["l"])
rcas_heads = resistor(rcas_x, res_bottom, rcas["w"], rcas["l"])

# G1: Rf and Rg1 lower heads to the G1 strap
g1_top = rf_heads[0][3]
low = rf_heads[0]
rect("met2", g1_strap[0], low[1] + 0.1, rg1_heads[0][2], low[3] - 0.1)
via1(low[0], low[1] + 0.1, low[2], low[3] - 0.1)
rb = rg1_heads[0]
via1(rb[0], rb[1] + 0.1, rb[2], rb[3] - 0.1)
via2(g1_strap[0], low[1] + 0.1, g1_strap[1], low[3] - 0.1)
rect("met3", g1_strap[0], bar_center(0) - 0.3, g1_strap[1], g1_top)
note("met3", "G1", (g1_strap[0] + g1_strap[1]) / 2, bar_center(2))

# IB1: Rg1 upper head to the IB1 strap
rt = rg1_heads[1]
ib1_run = (rt[0], rt[1] + 0.1, strap["IB1"][1], rt[3] - 0.1)
rect("met2", *ib1_run)
via1(rt[0], rt[1] + 0.1, rt[2], rt[3] - 0.1)
via2(strap["IB1"][0], ib1_run[1], strap["IB1"][1], ib1_run[3])
rect("met3", strap["IB1"][0], yc2 - 0.3, strap["IB1"][1], ib1_run[3])
label("met3", "IB1", strap["IB1"][0], yc2 + 1.0, strap["IB1"][1], yc2 + 2.0)

# VCASL: Rcas lower head to its strap; VCAS on the upper head
cb = rcas_heads[0]
rect("met2", cb[0], cb[1] + 0.1, strap["VCASL"][1], cb[3] - 0.1)
via1(cb[0], cb[1] + 0.1, cb[2], cb[3] - 0.1)
via2(strap["VCASL"][0], cb[1] + 0.1, strap["VCASL"][1], cb[3] - 0.1)
ct = rcas_heads[1]
label("met1", "VCAS", ct[0], ct[1], ct[2], ct[3])

# FB: Rf upper head up to fourth metal
ft = rf_heads[1]
stack("met1", "met4", ft[0], ft[1] + 0.1, ft[2], ft[3] - 0.1)
fb_run = (ft[0], ft[1] + 0.1, None, ft[3] - 0.1)

# Straps: VSS and S2 span the buses, D1 reaches down to RL1
all_bus = [y for pair in bus_y.values() for y in pair]
bus_low = min(a for a, b in all_bus)
bus_high = max(b for a, b in all_bus)
rect("met3", strap["S2"][0], bus_low, strap["S2"][1], bus_high)
vcasl_top = ft[3] + 2.4
rect("met3", strap["VCASL"][0], bar_y(1), strap["VCASL"][1], vcasl_top)
note("met3", "VCASL", (strap["VCASL"][0] + strap["VCASL"][1]) / 2, bar_center(3))
label("met3", "D1", strap["D1"][0], bus_low, strap["D1"][1], bus_low + 1.0)


# MIM capacitors, cap_mim_m3_1
GAP = 2.0


def mim_field(origin_x, origin_y, slots, plate_net_pad=1.0, side=SIZES["mim_side"]):
    cell.mim_field(origin_x, origin_y, slots, side, plate_net_pad)


field_bottom = rl1_bottom - 0.6

# Cin left of the array, stacked so that its G1 plate over the substrate is half as large
cin_slots = [(-c, r) for c, r in slots_by_column(SIZES["cin_tiles"], 3)]
SIDE = SIZES["mim_side"]
cin_x = g1_strap[0] - 1.0 + 0.8 - SIDE
cell.mim_stack(cin_x, field_bottom, cin_slots, SIDE)
rect("met3", g1_strap[0] - 1.0, bar_center(0) - 0.3, g1_strap[1], g1_top)
label("met4", "IN", cin_x + 5.0, field_bottom + 5.0, cin_x + 7.0, field_bottom + 7.0)

# Cf right of the straps, bottom plate on D1 joined to the strap
cf_x = strap["D1"][1] + 0.2
cf_slots = slots_by_column(SIZES["cf_units"], 4)
mim_field(cf_x, field_bottom, cf_slots, plate_net_pad=1.0)
rect("met3", strap["D1"][0], d1_low[1], cf_x, bus_high)
rect("met4", fb_run[0], fb_run[1], cf_x + 1.0, fb_run[3])

# Ccas above the resistors, bottom plate on VSS, top plate on VCASL
ccas_x = array_left
ccas_y = vcasl_top + 3.0
ccas_slots = [(0, r) for r in range(SIZES["ccas_units"])]
mim_field(ccas_x, ccas_y, ccas_slots)
rect("met3", strap["VSS"][0], bus_low, strap["VSS"][1], ccas_y + 2.0)
rect("met3", ccas_x + SIDE, ccas_y, strap["VSS"][1], ccas_y + 2.0)
via3(strap["VCASL"][0], vcasl_top - 1.0, strap["VCASL"][1], vcasl_top)
rect("met4", ccas_x + SIDE - 1.0, vcasl_top - 1.0, strap["VCASL"][1], ccas_y + 1.0)
label("met1", "VSS", ring[0][0] + 1.0, ring[0][1], ring[0][0] + 2.0, ring[0][3])


# Bleed and loop amplifier below the load, away from G1 and D1
band_top = field_bottom - 2.5

# Draw Rs2 across the band, its S2 end beside the S2 strap
rs2 = SIZES["rs2"]
rs2_y = band_top - 1.0
s2f_head, s2_head = resistor_across(-1.0, rs2_y, rs2["w"], rs2["l"])
rect("met2", strap["S2"][0], rs2_y - 0.3, s2_head[2], rs2_y + 0.3)
via1(*s2_head)
via2(strap["S2"][0], rs2_y - 0.3, strap["S2"][1], rs2_y + 0.3)

# Bleed pmos XMB, rows in pairs around shared PG bars
mb = SIZES["mb"]
mb_rows = mb["rows"]
mb_counts = split(mb["fingers"], mb_rows)
if mb_rows % 2 or sum(mb_counts) != mb["fingers"]:
    sys.exit(f"ellna_lna1: {mb['fingers']} bleed fingers do not fill {mb_rows} rows in pairs")
MB_W = mb["w"]
MB_PITCH = mb["l"] + 0.33
MB_PAIR_GAP = 1.8
mb_left = strap["S2"][0] - 1.5
mb_top = rs2_y - 3.4
mb_rows_y = []
y = mb_top
for r in range(mb_rows):
    if r % 2 == 0 and r:
        y -= MB_PAIR_GAP
    elif r % 2 == 1:
        y -= ROW_GAP
    mb_rows_y.append(y - MB_W)
    y -= MB_W
mb_rows_y = mb_rows_y[::-1]


def mb_x(i):
    return mb_left + i * MB_PITCH


mb_strips = []
for r in range(mb_rows):
    inner = ["BS" if i % 2 == 0 else "S2" for i in range(mb_counts[r] + 1)]
    mb_strips.append([inner[0]] + inner + [inner[-1]])
mb_right = max(mb_x(len(s) - 1) for s in mb_strips)

# Strips, gates and dummy ties of each row
mb_bar_x = {}
for r, strips in enumerate(mb_strips):
    y0 = mb_rows_y[r]
    right = mb_x(len(strips) - 1)
    rect("diff", mb_left - OUTER, y0, right + OUTER, y0 + MB_W)
    for i in range(len(strips)):
        x = mb_x(i)
        low, high = strip_contact(x, y0, y0 + MB_W)
        rect("met1", x - 0.13, y0, x + 0.13, y0 + MB_W)
    below = r % 2 == 1
    bar = y0 - BAR_NEAR - BAR_H if below else y0 + MB_W + BAR_NEAR
    for j in range(1, len(strips) - 2):
        x = mb_x(j) + MB_PITCH / 2
        if below:
            rect("poly", x - mb["l"] / 2, bar, x + mb["l"] / 2, y0 + MB_W + 0.13)
        else:
            rect("poly", x - mb["l"] / 2, y0 - 0.13, x + mb["l"] / 2, bar + BAR_H)
        mb_bar_x.setdefault(r // 2, []).append(x)
    head_y = y0 - 0.5 if not below else y0 + MB_W + 0.5
    for j, outer in ((0, 0), (len(strips) - 2, len(strips) - 1)):
        x = mb_x(j) + MB_PITCH / 2
        rect("poly", x - mb["l"] / 2, min(head_y, y0 - 0.13), x + mb["l"] / 2, max(head_y, y0 + MB_W + 0.13))
        poly_head(x, head_y)
        xo = mb_x(outer)
        rect("li", min(x, xo) - 0.085, head_y - HEAD, max(x, xo) + 0.085, head_y + HEAD)
        rect("li", xo - 0.085, min(head_y - HEAD, y0 + 0.2), xo + 0.085, max(head_y + HEAD, y0 + MB_W - 0.2))

# PG bars between the rows of each pair
mb_bars = []
for pair, xlist in mb_bar_x.items():
    yb = mb_rows_y[2 * pair] + MB_W + BAR_NEAR
    x1, x2 = min(xlist) - HEAD, max(xlist) + HEAD
    rect("poly", x1, yb, x2, yb + BAR_H)
    rect("li", x1, yb, x2, yb + BAR_H)
    rect("met1", mb_left - 1.0, yb, x2, yb + BAR_H)
    for x in sorted(set(xlist)):
        rect("licon", x - 0.085, yb + 0.08, x + 0.085, yb + 0.25)
        rect("mcon", x - 0.085, yb + 0.08, x + 0.085, yb + 0.25)
    rect("npc", x1 - 0.02, yb - 0.02, x2 + 0.02, yb + BAR_H + 0.02)
    mb_bars.append(yb)

# Source and drain bands, second metal
mb_bands = {"BS": [], "S2": []}
for r, strips in enumerate(mb_strips):
    y0 = mb_rows_y[r]
    for net, (b1, b2) in (("BS", (0.3, 2.2)), ("S2", (2.8, 4.7))):
        ya, yb = y0 + b1, y0 + b2
        rect("met2", mb_left - 0.13, ya, mb_x(len(strips) - 1) + 0.13, yb)
        for i, strip_net in enumerate(strips):
            if strip_net == net:
                via1(mb_x(i) - 0.13, ya, mb_x(i) + 0.13, yb)
        mb_bands[net].append((ya, yb))

# Implant, n-well tap ring on VDD and the well
mb_low = mb_rows_y[0] - 0.5 - HEAD
mb_high = mb_rows_y[-1] + MB_W + 0.5 + HEAD
rect("psdm", mb_left - OUTER - 0.125, mb_rows_y[0] - 0.125, mb_right + OUTER + 0.125, mb_rows_y[-1] + MB_W + 0.125)
mb_ring = (mb_left - 1.7, mb_low - 0.8, mb_right + 1.2, mb_high + 0.8)
guard(*mb_ring, "nsdm")
rect("nwell", mb_ring[0] - 0.41 - 0.3, mb_ring[1] - 0.41 - 0.3, mb_ring[2] + 0.41 + 0.3, mb_ring[3] + 0.41 + 0.3)

# S2 strap down to the bleed drains
low_s2 = min(a for a, b in mb_bands["S2"])
rect("met3", strap["S2"][0], low_s2, strap["S2"][1], bus_low)
for ya, yb in mb_bands["S2"]:
    via2(strap["S2"][0], ya, strap["S2"][1], yb)
note("met3", "S2", (strap["S2"][0] + strap["S2"][1]) / 2, rs2_y + 1.5)

# Lay Rdeg below the bleed in rows as wide as XMB, BS on top and VDD below
rdeg = SIZES["rdeg"]
rdeg_pitch = rdeg["w"] + 1.6
rdeg_per_row = int((mb_right - mb_left + 1.6) // rdeg_pitch)
rdeg_top = mb_ring[1] - 0.41 - 1.6
rdeg_rows = []
for first in range(0, rdeg["legs"], rdeg_per_row):
    rdeg_bottom = rdeg_top - resistor_height(rdeg)
    heads = []
    for n in range(min(rdeg_per_row, rdeg["legs"] - first)):
        heads.append(resistor(mb_left + rdeg["w"] / 2 + n * rdeg_pitch, rdeg_bottom, rdeg["w"], rdeg["l"]))
    for bottom, top_head in heads:
        via1(bottom[0], bottom[1] + 0.1, bottom[2], bottom[3] - 0.1)
        via1(top_head[0], top_head[1] + 0.1, top_head[2], top_head[3] - 0.1)
    bs_bar = (heads[0][1][0], heads[0][1][1] + 0.1, heads[-1][1][2], heads[0][1][3] - 0.1)
    vdd_bar = (heads[0][0][0], heads[0][0][1] + 0.1, heads[-1][0][2], heads[0][0][3] - 0.1)
    rect("met2", *vdd_bar)
    rdeg_rows.append((bs_bar, vdd_bar))
    rdeg_top = rdeg_bottom - 1.6

# Run the BS strap right of Rdeg, from the lowest BS bar up to the source bands
bs_x = max(bs_bar[2] for bs_bar, vdd_bar in rdeg_rows) + 0.8
for bs_bar, vdd_bar in rdeg_rows:
    rect("met2", bs_bar[0], bs_bar[1], bs_x + 1.0, bs_bar[3])
    via2(bs_x, bs_bar[1], bs_x + 1.0, bs_bar[3])
rect("met3", bs_x, rdeg_rows[-1][0][1], bs_x + 1.0, max(b for a, b in mb_bands["BS"]))
for ya, yb in mb_bands["BS"]:
    via2(bs_x, ya, bs_x + 1.0, yb)
note("met3", "BS", bs_x + 0.5, rdeg_rows[0][0][3] + 1.0)


# Loop amplifier: pmos row over a channel of second-metal tracks, nmos row under it
TRACKS = ["TAIL", "S2F", "R1", "VDD", "PB", "NL", "PG", "VSS", "IBL"]
TRACK_PITCH = 0.9
terminals = []


def mos_group(x_left, edge, w, l, strips, gates, pmos):
    """Fingers in one diffusion; terminals leave on first metal toward the channel."""
    y1, y2 = (edge, edge + w) if pmos else (edge - w, edge)
    head = y1 - 0.5 if pmos else y2 + 0.5
    strip_xs, spans, gate_xs = cell.finger_row(x_left, y1, w, l, len(strips) - 1, head_y=head)
    for x, net, (low, high) in zip(strip_xs, strips, spans):
        terminals.append((x, net, high + 0.06 if pmos else low - 0.06, 0.13))
    for x, net in zip(gate_xs, gates):
        terminals.append((x, net, head + 0.15 if pmos else head - 0.15, 0.13))
    return x_left, y1, strip_xs[-1] + OUTER, y2


def tap_strip(box, implant, net, above):
    """Tap strip whose terminal leaves its left end toward the channel."""
    cell.tap(box, implant)
    terminals.append((box[0] + 0.3, net, box[1] if above else box[3], 0.13))


def centroid(fingers, first, second, drains, source):
    """Devices in ABBA order; returns the device of each finger and the strip nets."""
    order = [first, second, second, first] * (fingers // 2)
    strips = [drains[order[0]]]
    for a, b in zip(order, order[1:]):
        strips.append(drains[a] if a == b else source)
    strips.append(drains[order[-1]])
    return order, strips


bias_p = SIZES["loop_bias_p"]
pair = SIZES["loop_pair"]
mirror = SIZES["loop_mirror"]
diode = SIZES["loop_diode"]
feed = SIZES["loop_feed"]
pullup = SIZES["pullup"]
# Start far enough left that the pull-up's well ends about 5 um short of the bleed's
la_left = -45.2
p_top = rs2_y - 3.2
p_edge = p_top - max(bias_p["w"], pair["w"])
channel_top = p_edge - 0.5 - HEAD - 0.5
track_y = {net: channel_top - 0.25 - n * TRACK_PITCH for n, net in enumerate(TRACKS)}
channel_bottom = track_y[TRACKS[-1]] - 0.25

# Place the nmos left of the pair, under the channel: loop bias, then the load mirror on one VSS strip
n_edge = channel_bottom - 0.5 - 0.5 - HEAD
group_n0 = mos_group(la_left, n_edge, feed["w"], feed["l"], ["VSS", "PB"], ["IBL"], False)
group_n1 = mos_group(group_n0[2] + 0.6, n_edge, diode["w"], diode["l"], ["VSS", "IBL"], ["IBL"], False)
group_n2 = mos_group(group_n1[2] + 1.0, n_edge, mirror["w"], mirror["l"], ["NL", "VSS", "PG"], ["NL", "NL"], False)
n_bottom = min(group_n1[1], group_n2[1])
rect("nsdm", group_n0[0] - 0.125, n_bottom - 0.125, group_n2[2] + 0.125, n_edge + 0.125)
ptap = (la_left - 1.2, n_bottom - 1.01, group_n2[2], n_bottom - 0.6)
tap_strip(ptap, "psdm", "VSS", False)

# Interleave the input pair ABBA with no dummies, in its own well tied to TAIL
order, strips = centroid(pair["fingers"], "XMLA", "XMLB", {"XMLA": "NL", "XMLB": "PG"}, "TAIL")
gates = [{"XMLA": "S2F", "XMLB": "R1"}[device] for device in order]
pair_left = group_n2[2] + 1.0
group_pair = mos_group(pair_left, p_edge, pair["w"], pair["l"], strips, gates, True)
tail_tap = (pair_left - 1.2, group_pair[3] + 0.6, group_pair[2], group_pair[3] + 1.01)
tap_strip(tail_tap, "nsdm", "TAIL", True)
rect("psdm", group_pair[0] - 0.125, p_edge - 0.125, group_pair[2] + 0.125, group_pair[3] + 0.125)
tail_well = (tail_tap[0] - 0.3, p_edge - 0.5 - HEAD - 0.2, group_pair[2] + 0.5, tail_tap[3] + 0.3)
rect("nwell", *tail_well)

# Place XMLP then XMLT on shared VDD strips, in the VDD well 1.5 um from the pair's
bias_left = tail_well[2] + 3.0
strips = ["VDD"] + ["PB", "VDD"] * (bias_p["fingers"] // 2) + ["TAIL", "VDD"] * (bias_p["fingers"] // 2)
group_bias = mos_group(bias_left, p_edge, bias_p["w"], bias_p["l"], strips, ["PB"] * (len(strips) - 1), True)
rect("psdm", group_bias[0] - 0.125, p_edge - 0.125, group_bias[2] + 0.125, group_bias[3] + 0.125)

# Stand the pull-up on end, XMPU2 from VDD above XMPU1 to PG, gates joined beside the diffusion
pu_x = group_bias[2] + 1.2
pu_top = group_bias[3]
pu_bottom = pu_top - pullup["series"] * (pullup["l"] + 0.5) - 0.5
rect("diff", pu_x - pullup["w"] / 2, pu_bottom, pu_x + pullup["w"] / 2, pu_top)
pu_side = pu_x + pullup["w"] / 2 + 0.13
for n in range(pullup["series"]):
    high = pu_top - 0.5 - n * (pullup["l"] + 0.5)
    rect("poly", pu_x - pullup["w"] / 2 - 0.13, high - pullup["l"], pu_side, high)
rect("poly", pu_side, pu_bottom + 0.5, pu_side + 0.3, pu_top - 0.5)
for y1, y2, net in ((pu_top - 0.43, pu_top, "VDD"), (pu_bottom, pu_bottom + 0.43, "PG")):
    cuts("licon", pu_x - 0.085, y1, pu_x + 0.085, y2, 0.17, 0.17, 0.0)
    rect("li", pu_x - 0.085, y1 - 0.03, pu_x + 0.085, y2 + 0.03)
    rect("mcon", pu_x - 0.085, (y1 + y2) / 2 - 0.085, pu_x + 0.085, (y1 + y2) / 2 + 0.085)
    terminals.append((pu_x, net, y2 if net == "VDD" else y1, 0.13))
pu_head = pu_x + 0.85
rect("poly", pu_side, track_y["VSS"] - HEAD, pu_head + HEAD, track_y["VSS"] + HEAD)
poly_head(pu_head, track_y["VSS"], metal=True)
terminals.append((pu_head, "VSS", track_y["VSS"], 0.13))
rect("psdm", pu_x - 0.4, pu_bottom - 0.125, pu_x + 0.4, pu_top + 0.125)

# Tap the foot of the pull-up well, which lies too far from the VDD strip
foot = (pu_x - 0.3, pu_bottom - 0.85, pu_x + 0.3, pu_bottom - 0.44)
rect("tap", *foot)
rect("li", *foot)
rect("nsdm", foot[0] - 0.125, foot[1] - 0.125, foot[2] + 0.125, foot[3] + 0.125)
cuts("licon", *foot, 0.17, 0.17, 0.12)

# Tap the VDD well over the bias pfets and the pull-up
vdd_tap = (bias_left - 1.2, pu_top + 0.6, pu_x + 0.8, pu_top + 1.01)
tap_strip(vdd_tap, "nsdm", "VDD", True)
rect("nwell", pu_x - 0.6, pu_bottom - 1.1, pu_x + 1.3, vdd_tap[3] + 0.3)
rect("nwell", vdd_tap[0] - 0.3, tail_well[1], pu_x + 1.3, vdd_tap[3] + 0.3)

# Channel tracks and each terminal down or up to its own track
spans = []
for x, net, y_from, half in terminals:
    y_to = track_y[net]
    low, high = min(y_from, y_to - 0.25), max(y_from, y_to + 0.25)
    for other_x, other_low, other_high in spans:
        if abs(other_x - x) < half + 0.27 and low < other_high + 0.14 and other_low < high + 0.14:
            sys.exit(f"ellna_lna1: loop amplifier wiring collides at x = {x:.2f} on {net}")
    spans.append((x, low, high))
    rect("met1", x - 0.13, low, x + 0.13, high)
    via1(x - 0.13, y_to - 0.25, x + 0.13, y_to + 0.25)

# Lines that reach the channel from outside, third metal
vss_line = (ring[0][0], ring[0][1] - 0.0, ring[0][0] + 0.41)
vdd_line = (26.2, 27.0)
r1_line = (x0 - 0.82, x0 - 0.42)
pg_line = (mb_ring[0] - 0.41 - 0.9, mb_ring[0] - 0.41 - 0.4)
s2f_line = (s2f_head[0] + 0.3, s2f_head[0] + 0.8)
cpg_right = la_left - 2.0
reach = {"VSS": [vss_line[0]], "VDD": [vdd_line[1], cpg_right - 0.85], "R1": [r1_line[1]], "PG": [pg_line[1]], "S2F": [s2f_line[1]]}
for net in TRACKS:
    xlist = [x for x, n, y, h in terminals if n == net] + reach.get(net, [])
    yt = track_y[net]
    rect("met2", min(xlist) - 0.2, yt - 0.25, max(xlist) + 0.2, yt + 0.25)
    if net in ("TAIL", "NL", "PB"):
        note("met2", net, (min(xlist) + max(xlist)) / 2, yt)
yt = track_y["IBL"]
label("met2", "IBL", group_n1[0], yt - 0.25, group_n1[0] + 1.0, yt + 0.25)

# VSS from the main guard ring down to the loop amplifier and Cs2
cs2_side = SIZES["cs2_side"]
cs2_x = s2f_line[0] - 0.5
cs2_y = channel_bottom - 2.0 - cs2_side
stack("met1", "met3", ring[0][0], ring[0][1], ring[0][0] + 0.41, ring[0][1] + 0.41)
rect("met3", vss_line[0], cs2_y, vss_line[2], ring[0][1] + 0.41)
via2(vss_line[0], track_y["VSS"] - 0.25, vss_line[2], track_y["VSS"] + 0.25)
mim_field(cs2_x, cs2_y, [(0, 0)], side=cs2_side)
rect("met3", vss_line[0], cs2_y - 1.0, cs2_x, cs2_y + cs2_side + 1.0)

# S2F from the Rs2 head down to its track and the top plate of Cs2
via1(*s2f_head)
rect("met2", s2f_head[0], rs2_y - 0.3, s2f_head[2], rs2_y + 0.3)
via2(s2f_line[0], rs2_y - 0.3, s2f_line[1], rs2_y + 0.3)
s2f_bottom = cs2_y + cs2_side + 1.0 + 0.4
rect("met3", s2f_line[0], s2f_bottom, s2f_line[1], rs2_y + 0.3)
via2(s2f_line[0], track_y["S2F"] - 0.25, s2f_line[1], track_y["S2F"] + 0.25)
via3(s2f_line[0], s2f_bottom, s2f_line[1], s2f_bottom + 0.5)
rect("met4", s2f_line[0], cs2_y + cs2_side - 1.0, s2f_line[1], s2f_bottom + 0.5)
note("met3", "S2F", (s2f_line[0] + s2f_line[1]) / 2, track_y["TAIL"])

# R1 from the replica strips, under the VCASL bar on li, then down on third metal
r1_strips = [strip_x(i) for i, net in enumerate(rows_strips[1]) if net == "R1"]
for x_r1 in r1_strips:
    rect("li", x_r1 - 0.085, y_low - HEAD, x_r1 + 0.085, row_y(1) + 0.3)
    rect("li", x_r1 - HEAD, y_low - HEAD, x_r1 + HEAD, y_low + HEAD)
    rect("mcon", x_r1 - 0.085, y_low - 0.085, x_r1 + 0.085, y_low + 0.085)
    rect("met1", x_r1 - HEAD, y_low - HEAD, x_r1 + HEAD, y_low + HEAD)
    via1(x_r1 - HEAD, y_low - HEAD, x_r1 + HEAD, y_low + HEAD)
rect("met2", r1_strips[0] - HEAD, y_low - 0.3, r1_line[1], y_low + 0.3)
via2(r1_line[0], y_low - 0.3, r1_line[1], y_low + 0.3)
rect("met3", r1_line[0], track_y["R1"] - 0.25, r1_line[1], y_low + 0.3)
via2(r1_line[0], track_y["R1"] - 0.25, r1_line[1], track_y["R1"] + 0.25)
note("met3", "R1", (r1_line[0] + r1_line[1]) / 2, track_y["R1"] + 3.0)

# PG from the bleed bars to its track, and on fourth metal to Cpg
for yb in mb_bars:
    via1(mb_left - 1.0, yb, mb_left - 0.6, yb + BAR_H)
    rect("met2", pg_line[0], yb - 0.1, mb_left - 0.6, yb + BAR_H + 0.1)
    via2(pg_line[0], yb - 0.1, pg_line[1], yb + BAR_H + 0.1)
pg_top = max(mb_bars) + BAR_H + 0.1
pg_bottom = min(min(mb_bars) - 0.1, track_y["PG"] - 0.25)
rect("met3", pg_line[0], pg_bottom, pg_line[1], pg_top)
via2(pg_line[0], track_y["PG"] - 0.25, pg_line[1], track_y["PG"] + 0.25)
note("met3", "PG", (pg_line[0] + pg_line[1]) / 2, pg_top - 0.5)

# Place Cpg under Cin, left of the loop amplifier, top plate on PG and bottom plate on VDD
cpg_x = cpg_right - 1.0 - SIZES["cpg_units"] * (SIDE + GAP) + GAP
cpg_y = field_bottom - 4.0 - SIDE
mim_field(cpg_x, cpg_y, [(n, 0) for n in range(SIZES["cpg_units"])])
via3(pg_line[0], track_y["PG"] - 0.25, pg_line[1], track_y["PG"] + 0.25)
rect("met4", cpg_right - 3.0, track_y["PG"] - 0.25, pg_line[1], track_y["PG"] + 0.25)
via2(cpg_right - 0.85, track_y["VDD"] - 0.25, cpg_right - 0.15, track_y["VDD"] + 0.25)

# Bring VDD from the load heads down to the loop amplifier, the bleed well and each row of Rdeg
rect("met3", vdd_line[0], rdeg_rows[-1][1][1], vdd_line[1], vdd_box[3])
via2(vdd_line[0], vdd_box[1], vdd_line[1], vdd_box[3])
via2(vdd_line[0], track_y["VDD"] - 0.25, vdd_line[1], track_y["VDD"] + 0.25)
for bs_bar, vdd_bar in rdeg_rows:
    rect("met3", vdd_line[0], vdd_bar[1], vdd_bar[2], vdd_bar[3])
    via2(*vdd_bar)
corner = (mb_ring[0] - 0.41, mb_ring[1] - 0.41, mb_ring[0], mb_ring[1])
stack("met1", "met3", *corner)
rect("met3", corner[0], rdeg_rows[0][1][1], corner[2], corner[3])

# Write the cell
cell.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ellna_lna1.gds")
