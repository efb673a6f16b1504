# Ellna drawing helpers: the few shapes that Ellna's blocks are drawn from, on sky130A layers.
# Each block script makes one Cell, places its devices with these and draws its own straps.

import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "cap2m": (97, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "nwell": (64, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# A poly head with its contact, and the overhang of diffusion past the outer contacts
HEAD = 0.165
OUTER = 0.215
# MIM units sit this far apart
MIM_GAP = 2.0


def nm(value):
    """Microns to database units, on the 5 nm grid."""
    return int(round(value * 200.0)) * 5


def cut_positions(low, high, size, space, margin):
    """Lower edges of as many cuts as fit between low and high, centred."""
    span = high - low - 2 * margin
    count = max(1, int((span + space) // (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = round((low + (high - low - used) / 2) / 0.005) * 0.005
    return [start + i * (size + space) for i in range(count)]


def split(total, parts):
    """An even number of fingers a part, the remainder two at a time from the first."""
    base = [total // parts // 2 * 2] * parts
    left = total - sum(base)
    for i in range(parts):
        if left <= 0:
            break
        base[i] += 2
        left -= 2
    return base


def slots_by_column(count, rows_max):
    """(column, row) slots of count MIM units, filling each column first."""
    slots = []
    col = 0
    while len(slots) < count:
        for row in range(rows_max):
            if len(slots) < count:
                slots.append((col, row))
        col += 1
    return slots


def resistor_height(size):
    """Height of a vertical res_high_po leg of size {"l": ...}, heads included."""
    return size["l"] + 4.16


def tile_plate(origin_x, origin_y, slots, side, pad):
    """One merged plate under MIM tiles at (column, row) slots, pad past each tile's edge."""
    pitch = side + MIM_GAP
    plate = db.Region()
    for col, row in slots:
        x = origin_x + col * pitch
        y = origin_y + row * pitch
        plate.insert(db.Box(nm(x - pad), nm(y - pad), nm(x + side + pad), nm(y + side + pad)))
    return plate.merged()


def tile_sheet(origin_x, origin_y, slots, side, inset_x, inset_y):
    """One merged sheet over MIM tiles at (column, row) slots, inset from each tile's edges and
    bridged across the gap to the tile on its right and the tile above."""
    pitch = side + MIM_GAP
    sheet = db.Region()
    for col, row in slots:
        x = origin_x + col * pitch
        y = origin_y + row * pitch
        right = pitch if (col + 1, row) in slots else 0
        above = pitch if (col, row + 1) in slots else 0
        sheet.insert(db.Box(nm(x + inset_x), nm(y + inset_y), nm(x + right + side - inset_x), nm(y + side - inset_y)))
        sheet.insert(db.Box(nm(x + inset_x), nm(y + inset_y), nm(x + side - inset_x), nm(y + above + side - inset_y)))
    return sheet.merged()


class Cell:
    """One block's top cell, drawn in microns."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}

    # plain shapes
    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def region(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region)

    def label(self, layer, text, x1, y1, x2, y2):
        """A port: pin shape and its text on a metal."""
        self.top.shapes(self.layout.layer(*PINS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(
            db.Text(text, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))

    def note(self, layer, text, x, y):
        """A net name on a metal that is no port."""
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # cuts and via stacks
    def cuts(self, layer, x1, y1, x2, y2, size, space, margin_x, margin_y=None):
        margin_y = margin_x if margin_y is None else margin_y
        for x in cut_positions(x1, x2, size, space, margin_x):
            for y in cut_positions(y1, y2, size, space, margin_y):
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.cuts("via", x1, y1, x2, y2, 0.15, 0.17, 0.085)

    def via2(self, x1, y1, x2, y2):
        self.cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.085)

    def via3(self, x1, y1, x2, y2):
        self.cuts("via3", x1, y1, x2, y2, 0.2, 0.2, 0.09)

    def via4(self, x1, y1, x2, y2):
        self.cuts("via4", x1, y1, x2, y2, 0.8, 0.8, 0.31)

    def stack(self, low, high, x1, y1, x2, y2):
        """Vias and pads from one metal to another over one area."""
        order = ["met1", "met2", "met3", "met4", "met5"]
        vias = {"met1": self.via1, "met2": self.via2, "met3": self.via3, "met4": self.via4}
        for lower, upper in zip(order[order.index(low):order.index(high)],
                                order[order.index(low) + 1:order.index(high) + 1]):
            self.rect(lower, x1, y1, x2, y2)
            self.rect(upper, x1, y1, x2, y2)
            vias[lower](x1, y1, x2, y2)

    # devices
    def poly_head(self, x, yc, metal=False):
        """A contacted poly head on li, and on first metal if asked."""
        self.rect("poly", x - HEAD, yc - HEAD, x + HEAD, yc + HEAD)
        self.rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        self.rect("li", x - HEAD, yc - HEAD, x + HEAD, yc + HEAD)
        self.rect("npc", x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
        if metal:
            self.rect("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            self.rect("met1", x - HEAD, yc - HEAD, x + HEAD, yc + HEAD)

    def strip_contact(self, x, y1, y2):
        """Contacts up one source or drain strip; returns the li extent."""
        ys = cut_positions(y1, y2, 0.17, 0.17, 0.06)
        low, high = ys[0] - 0.08, ys[-1] + 0.17 + 0.08
        for y in ys:
            self.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
        self.rect("li", x - 0.085, low, x + 0.085, high)
        self.cuts("mcon", x - 0.085, low, x + 0.085, high, 0.17, 0.19, 0.0, 0.03)
        return low, high

    def finger_row(self, x_left, y1, w, l, count, head_y=None):
        """count fingers on one shared diffusion from y1 to y1 + w, every strip contacted on li.

        A gate lies between each pair of the count + 1 strips. Where head_y is given, every gate
        runs on to a contacted head there, up to li and first-metal contact. Returns the strip
        centres, the li extent (low, high) of each strip and the gate centres.
        """
        pitch = l + 0.5
        strip_xs = [x_left + OUTER + i * pitch for i in range(count + 1)]
        gate_xs = [(a + b) / 2 for a, b in zip(strip_xs, strip_xs[1:])]
        self.rect("diff", x_left, y1, strip_xs[-1] + OUTER, y1 + w)
        spans = [self.strip_contact(x, y1, y1 + w) for x in strip_xs]
        for x in gate_xs:
            self.rect("poly", x - l / 2, y1 - 0.13, x + l / 2, y1 + w + 0.13)
            if head_y is not None:
                # widen only past the end cap, since poly over the channel sets L
                half = max(l / 2, HEAD)
                if head_y < y1:
                    self.rect("poly", x - half, head_y - HEAD, x + half, y1 - 0.13)
                else:
                    self.rect("poly", x - half, y1 + w + 0.13, x + half, head_y + HEAD)
                self.rect("licon", x - 0.085, head_y - 0.085, x + 0.085, head_y + 0.085)
                self.rect("li", x - HEAD, head_y - HEAD, x + HEAD, head_y + HEAD)
                self.rect("mcon", x - 0.085, head_y - 0.085, x + 0.085, head_y + 0.085)
                self.rect("npc", x - 0.185, head_y - 0.185, x + 0.185, head_y + 0.185)
        return strip_xs, spans, gate_xs

    def resistor(self, cx, y_bottom, w, l):
        """One vertical res_high_po leg; returns the met1 heads (bottom, top)."""
        half = l / 2 + 2.08
        cy = y_bottom + half
        self.rect("poly", cx - w / 2, cy - half, cx + w / 2, cy + half)
        self.rect("polyres", cx - w / 2, cy - l / 2, cx + w / 2, cy + l / 2)
        rpm_half = max(w / 2 + 0.2, 0.635)
        self.rect("rpm", cx - rpm_half, cy - half - 0.2, cx + rpm_half, cy + half + 0.2)
        self.rect("npc", cx - w / 2 - 0.095, cy - half - 0.095, cx + w / 2 + 0.095, cy + half + 0.095)
        self.rect("psdm", cx - rpm_half - 0.2, cy - half - 0.4, cx + rpm_half + 0.2, cy + half + 0.4)
        count = max(1, int((w - 0.16 + 0.52) // 0.71))
        used = count * 0.19 + (count - 1) * 0.52
        heads = []
        for sign in (-1, 1):
            inner = cy + sign * l / 2
            outer = cy + sign * half
            for n in range(count):
                x = cx - used / 2 + n * 0.71
                self.rect("licon", x, inner, x + 0.19, inner + sign * 2.0)
            self.rect("li", cx - w / 2, inner - sign * 0.08, cx + w / 2, outer)
            mx = max(w / 2 - 0.08, 0.085)
            self.cuts("mcon", cx - mx, min(inner, outer), cx + mx, max(inner, outer), 0.17, 0.19, 0.0, 0.09)
            m1x = max(w / 2 - 0.02, 0.125)
            box = (cx - m1x, min(inner, outer) + 0.025, cx + m1x, max(inner, outer) - 0.06)
            self.rect("met1", *box)
            heads.append(box)
        return heads

    def resistor_across(self, x_left, cy, w, l):
        """One horizontal res_high_po leg; returns the met1 heads (left, right)."""
        half = l / 2 + 2.08
        cx = x_left + half
        self.rect("poly", cx - half, cy - w / 2, cx + half, cy + w / 2)
        self.rect("polyres", cx - l / 2, cy - w / 2, cx + l / 2, cy + w / 2)
        rpm_half = max(w / 2 + 0.2, 0.635)
        self.rect("rpm", cx - half - 0.2, cy - rpm_half, cx + half + 0.2, cy + rpm_half)
        self.rect("npc", cx - half - 0.095, cy - w / 2 - 0.095, cx + half + 0.095, cy + w / 2 + 0.095)
        self.rect("psdm", cx - half - 0.4, cy - rpm_half - 0.2, cx + half + 0.4, cy + rpm_half + 0.2)
        heads = []
        for sign in (-1, 1):
            inner = cx + sign * l / 2
            outer = cx + sign * half
            self.rect("licon", inner, cy - 0.095, inner + sign * 2.0, cy + 0.095)
            self.rect("li", inner - sign * 0.08, cy - max(w / 2, 0.085), outer, cy + max(w / 2, 0.085))
            self.cuts("mcon", min(inner, outer), cy - 0.085, max(inner, outer), cy + 0.085, 0.17, 0.19, 0.09, 0.0)
            box = (min(inner, outer) + 0.025, cy - 0.155, max(inner, outer) - 0.06, cy + 0.155)
            self.rect("met1", *box)
            heads.append(box)
        return heads

    def mim_field(self, origin_x, origin_y, slots, side, plate_net_pad=1.0):
        """cap_mim_m3_1 units at (column, row) slots; one bottom plate on met3 and one top sheet on met4."""
        pitch = side + MIM_GAP
        for col, row in slots:
            x = origin_x + col * pitch
            y = origin_y + row * pitch
            self.rect("capm", x, y, x + side, y + side)
            self.cuts("via3", x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2, 0.0)
        self.region("met3", tile_plate(origin_x, origin_y, slots, side, plate_net_pad))
        self.region("met4", tile_sheet(origin_x, origin_y, slots, side, 0.195, 0.195))

    def mim_stack(self, origin_x, origin_y, slots, side, plate_net_pad=1.0):
        """Stacked cap_mim_m3_1 and cap_mim_m3_2 tiles at (column, row) slots.

        The met3 bottom plate and the met5 top sheet are one node, joined in the holes between
        four tiles, and the met4 sheet between them is the other. A stacked tile holds twice the
        capacitance of a plain one over the same met3 plate, so the plate's capacitance to the
        substrate halves for a given value. The m3_1 contacts run in a strip down each side of
        the tile, since via3 may not lie under cap2m. Returns the cap2m width and length.
        """
        pitch = side + MIM_GAP
        strip = 2.0
        inset_x, inset_y = strip + 0.3, 0.4
        top = tile_sheet(origin_x, origin_y, slots, side, inset_x + 0.195, inset_y + 0.195)
        for col, row in slots:
            x = origin_x + col * pitch
            y = origin_y + row * pitch
            self.rect("capm", x, y, x + side, y + side)
            for x1 in (x + 0.3, x + side - strip):
                self.cuts("via3", x1, y + 0.3, x1 + strip - 0.3, y + side - 0.3, 0.2, 0.2, 0.0)
            self.rect("cap2m", x + inset_x, y + inset_y, x + side - inset_x, y + side - inset_y)
            self.cuts("via4", x + inset_x + 0.6, y + inset_y + 0.6, x + side - inset_x - 0.6, y + side - inset_y - 0.6,
                      0.8, 0.8, 0.0)

            # join plate and top sheet in the hole between four tiles
            if {(col + 1, row), (col, row + 1), (col + 1, row + 1)} <= set(slots):
                cx, cy = x + side + MIM_GAP / 2, y + side + MIM_GAP / 2
                # island held 0.45 um off the wide met4 sheet around it
                self.rect("met4", cx - 0.75, cy - 0.75, cx + 0.75, cy + 0.75)
                self.cuts("via3", cx - 0.75, cy - 0.75, cx + 0.75, cy + 0.75, 0.2, 0.2, 0.09)
                self.rect("via4", cx - 0.4, cy - 0.4, cx + 0.4, cy + 0.4)
                top.insert(db.Box(nm(cx - 0.8), nm(y + inset_y + 0.195), nm(cx + 0.8), nm(y + pitch + side - inset_y - 0.195)))
        self.region("met3", tile_plate(origin_x, origin_y, slots, side, plate_net_pad))
        self.region("met4", tile_sheet(origin_x, origin_y, slots, side, 0.195, 0.195))
        self.region("met5", top.merged())
        return side - 2 * inset_x, side - 2 * inset_y

    def tap(self, box, implant):
        """A contacted tap strip on li and first metal, in its implant."""
        self.rect("tap", *box)
        self.rect("li", *box)
        self.rect("met1", *box)
        self.cuts("licon", *box, 0.17, 0.17, 0.12)
        self.cuts("mcon", *box, 0.17, 0.19, 0.12)
        self.rect(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)

    def guard(self, x1, y1, x2, y2, implant, width=0.41):
        """Tap ring with li and first metal whose inner edge is the given box; returns its four sides."""
        sides = [
            (x1 - width, y1 - width, x2 + width, y1),
            (x1 - width, y2, x2 + width, y2 + width),
            (x1 - width, y1, x1, y2),
            (x2, y1, x2 + width, y2),
        ]
        for box in sides:
            self.tap(box, implant)
        return sides

    def write(self, target):
        """Write the cell as GDS and print its size."""
        os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
        self.layout.write(target)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, "
              f"{box.width() * box.height():.0f} um2, written to {target}")
        return box
