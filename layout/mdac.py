import os
import pya

# Devices sit in two rows around a channel of Metal4 tracks, one track a net. Every terminal
# reaches its track on a straight Metal3 stub. Stubs of the lower row use the even columns and
# stubs of the upper row the odd ones, so the two never meet in the channel.

GRID = 0.005
COLUMN = 0.6
TRACK = 1.2
WIRE = 0.29
GAP = 1.2

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "v5": (125, 0),
    "m6": (126, 0), "m4pin": (50, 2), "m4text": (50, 25),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
CUT = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
PAD = {2: 0.4, 4: 0.4, 5: 1.0}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(cell, name, x, y, **params):
    variant = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x), snap(y))))
    return variant


def shapes_of(variant, name):
    return sorted((shape.dbbox() for shape in variant.each_shape(layer[name])), key=lambda b: b.left)


def climb(cell, x, y, start):
    """Vias from metal `start` to Metal3 at (x, y), with pads on the metals between."""
    low, high = sorted((start, 3))
    for level in range(low, high):
        square(cell, f"v{level}", x, y, CUT[level])
    for metal in range(low + 1, high):
        if metal != 3:
            square(cell, f"m{metal}", x, y, PAD[metal])
    square(cell, "m3", x, y, 0.4)


# ELEMENTS
# Each draws itself at (x, y) and gives its extent and its terminals as
# (net, metal, y, x_low, x_high), a stub may land anywhere from x_low to x_high.

def mos(kind, w, l, ng, d, g, s, well=None, span=3.9):
    def draw(cell, x, y):
        variant = pcell(cell, kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        finger = w / ng
        width = max(variant.dbbox().right, span)
        gates = shapes_of(variant, "poly")
        strips = [b for b in shapes_of(variant, "m1") if b.height() > 0.5 * finger]
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in strips})

        # gates joined above the active
        top = y + finger
        centres = [x + (b.left + b.right) / 2 for b in gates[:ng]]
        box(cell, "poly", min(x + gates[0].left, centres[0] - 0.15), top + 0.18,
            max(x + gates[ng - 1].right, centres[-1] + 0.15), top + 0.48)
        for centre in centres:
            square(cell, "cont", centre, top + 0.33, 0.16)
        box(cell, "m1", x, top + 0.19, x + width, top + 0.48)

        # even strips to a Metal1 bar below, odd strips to a Metal2 bar across the middle
        middle = y + finger / 2
        for index, (left, right) in enumerate(strips):
            if index % 2 == 0:
                box(cell, "m1", x + left, y - 0.18, x + right, y)
            else:
                square(cell, "m1", x + (left + right) / 2, middle, 0.29)
                square(cell, "v1", x + (left + right) / 2, middle, 0.19)
        box(cell, "m1", x, y - 0.47, x + width, y - 0.18)
        box(cell, "m2", x, middle - WIRE / 2, x + width, middle + WIRE / 2)

        terminals = [(g, 1, top + 0.335, x + 0.25, x + width - 0.25),
                     (s, 1, y - 0.325, x + 0.25, x + width - 0.25),
                     (d, 2, middle, x + 0.25, x + width - 0.25)]
        well_box = (x - 0.31, y - 0.31, x + variant.dbbox().right + 0.31, top + 0.31)
        return (x, y - 0.55, x + width, top + 0.55), terminals, well_box
    return draw, kind == "pmos" and (well or "vdd")


def tap(kind, net):
    def draw(cell, x, y):
        pcell(cell, kind, x, y, w="1u", l="1u")
        box(cell, "m1", x, y + 0.36, x + 2.4, y + 0.64)
        # the kit's buried layer in ntap1 must sit wholly inside the one the well generates
        well_box = (x - 1.3, y - 1.3, x + 2.3, y + 2.3)
        return (x - 0.3, y - 0.3, x + 2.4, y + 1.3), [(net, 1, y + 0.5, x + 0.25, x + 2.15)], well_box
    return draw, kind == "ntap1" and net


def cmim(size, top_net, bottom_net):
    def draw(cell, x, y):
        pcell(cell, "cmim", x + 0.6, y + 4.8, w=f"{size}u", l=f"{size}u")
        left, bottom = x + 0.6, y + 4.8

        # top plate: a TopMetal1 tab out past the Metal5 plate
        box(cell, "m6", left + 0.14, bottom - 4.4, left + 2.74, bottom + 1.0)

        # bottom plate: a Metal5 tab on the other corner
        box(cell, "m5", left + size - 2.0, bottom - 2.6, left + size + 0.6, bottom - 0.6)

        terminals = [(top_net, 6, bottom - 3.5, left + 0.77, left + 2.11),
                     (bottom_net, 5, bottom - 2.0, left + size - 1.75, left + size + 0.35)]
        return (x, y, x + size + 1.2, bottom + size + 0.6), terminals, None
    return draw, None


# CELL

def build(name, lower, upper, ports, bottom=(), top=()):
    cell = ly.create_cell(name)

    # dry run for the extents and the nets
    nets, rows = [], {}
    for side, row in (("lower", lower), ("upper", upper)):
        x, rows[side] = 0.0, []
        for draw, well in row:
            scratch = ly.create_cell("scratch")
            extent, pins, _ = draw(scratch, 0.0, 0.0)
            scratch.delete()
            left = 1.2 * -(-(x - extent[0]) // 1.2)
            rows[side].append((draw, well, left, extent))
            x = left + extent[2] + GAP
            nets += [pin[0] for pin in pins if pin[0] not in nets]
    nets = list(bottom) + [net for net in nets if net not in bottom + top] + list(top)
    height = 1.0 + TRACK * len(nets)
    track = {net: 0.5 + TRACK * index for index, net in enumerate(nets)}

    # rows below and above the channel
    reach = {}
    for side, offset in (("lower", 0.6), ("upper", 1.2)):
        taken, run = set(), None
        for draw, well, left, extent in rows[side] + [(None, None, 0, None)]:
            if run and well != run[0]:
                box(cell, "nwell", *run[1:])
                run = None
            if draw is None:
                break
            y = -0.5 - extent[3] if side == "lower" else height + 0.5 - extent[1]
            _, pins, area = draw(cell, left, y)
            if well:
                if run is None:
                    run = [well, *area]
                run[1:] = [min(run[1], area[0]), min(run[2], area[1]),
                           max(run[3], area[2]), max(run[4], area[3])]

            # stubs, each on a free column of its side
            for net, metal, level, low, high in pins:
                column = offset + 1.2 * -(-(low - offset - 1e-6) // 1.2)
                while round(column, 3) in taken:
                    column += 1.2
                if column > high + 1e-6:
                    raise ValueError(f"{name}: no column for {net} in {low:.2f}..{high:.2f}")
                taken.add(round(column, 3))
                climb(cell, column, level, metal)
                wire = track[net]
                box(cell, "m3", column - WIRE / 2, min(level, wire) - 0.2,
                    column + WIRE / 2, max(level, wire) + 0.2)
                square(cell, "v3", column, wire, 0.19)
                reach.setdefault(net, []).append(column)

    # tracks and port labels
    for net, columns in reach.items():
        wire = track[net]
        box(cell, "m4", min(columns) - 0.5, wire - WIRE / 2, max(columns) + 0.5, wire + WIRE / 2)
        if net in ports:
            x = min(columns) - 0.5
            box(cell, "m4pin", x, wire - WIRE / 2, x + 0.5, wire + WIRE / 2)
            cell.shapes(layer["m4text"]).insert(pya.DText(net, snap(x + 0.25), snap(wire)))
    missing = [port for port in ports if port not in reach]
    if missing:
        raise ValueError(f"{name}: ports without a wire: {missing}")
    return cell


# NOWTEL_CMFB

def cmfb():
    lower, upper = [tap("ptap1", "vss")], [tap("ntap1", "vdd")]
    gates = {"ph1": "ph1b", "ph2": "ph2b"}
    switches = [("outp", "ap", "ph1"), ("outn", "an", "ph1"), ("ba", "cmfb", "ph1"),
                ("ap", "vcm", "ph2"), ("an", "vcm", "ph2"), ("ba", "vbcm", "ph2"),
                ("outp", "bp", "ph2"), ("outn", "bn", "ph2"), ("bb", "cmfb", "ph2"),
                ("bp", "vcm", "ph1"), ("bn", "vcm", "ph1"), ("bb", "vbcm", "ph1")]
    for index, (a, b, phase) in enumerate(switches):
        lower.append(mos("nmos", 2, 0.13, 1, b, phase, a))
        upper.append(mos("pmos", 4, 0.13, 1, b, gates[phase], a))
        if index % 6 == 5:
            lower.append(tap("ptap1", "vss"))
            upper.append(tap("ntap1", "vdd"))
    upper += [cmim(10, "outp", "cmfb"), cmim(10, "outn", "cmfb"),
              cmim(9.1, "ap", "ba"), cmim(9.1, "an", "ba"),
              cmim(9.1, "bp", "bb"), cmim(9.1, "bn", "bb")]

    # The phases sit at the channel's edges, next to their gates and behind a supply track from
    # the floating refresh plates, so their edges couple little into cmfb.
    return build("nowtel_cmfb", lower, upper,
                 ["outp", "outn", "cmfb", "vcm", "vbcm", "ph1", "ph1b", "ph2", "ph2b", "vdd", "vss"],
                 bottom=("ph1", "ph2", "vss"), top=("vdd", "ph1b", "ph2b"))


if __name__ == "__main__":
    folder = os.environ.get("LAYOUT_DIR", "build/layout")
    os.makedirs(folder, exist_ok=True)
    for make in (cmfb,):
        top = make()
        top.write(os.path.join(folder, top.name + ".gds"))
