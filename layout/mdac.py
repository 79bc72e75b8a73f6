import os
import pya

GRID = 0.005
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
    """Distinct boxes of one layer, left to right; the PMOS PCell draws some twice."""
    boxes = {}
    for shape in variant.each_shape(layer[name]):
        found = shape.dbbox()
        boxes[(round(found.left, 3), round(found.bottom, 3), round(found.right, 3))] = found
    return [boxes[key] for key in sorted(boxes)]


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
# Each draws itself at (x, y) and gives its extent, its terminals as (net, metal, y, x_low,
# x_high), where a stub may land anywhere from x_low to x_high, and the NWell it needs.

def mos(kind, w, l, ng, d, g, s, well=None, span=3.9):
    def draw(cell, x, y):
        variant = pcell(cell, kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)
        finger = w / ng
        width = max(variant.dbbox().right, span)
        gates = shapes_of(variant, "poly")
        strips = [b for b in shapes_of(variant, "m1") if b.height() > 0.5 * finger]
        strips = sorted({(round(b.left, 3), round(b.right, 3)) for b in strips})

        # gates joined above the active; on short fingers both bars move out to clear the Metal2 bar
        top = y + finger
        above = max(0.335, 0.555 - finger / 2)
        below = max(0.325, 0.555 - finger / 2)
        centres = [x + (b.left + b.right) / 2 for b in gates[:ng]]
        box(cell, "poly", min(x + gates[0].left, centres[0] - 0.15), top + 0.18,
            max(x + gates[ng - 1].right, centres[-1] + 0.15), top + above + 0.15)
        for centre in centres:
            square(cell, "cont", centre, top + above, 0.16)
        box(cell, "m1", x, top + above - 0.145, x + width, top + above + 0.145)

        # even strips to a Metal1 bar below, odd strips to a Metal2 bar across the middle
        middle = y + finger / 2
        for index, (left, right) in enumerate(strips):
            if index % 2 == 0:
                box(cell, "m1", x + left, y - below + 0.145, x + right, y)
            else:
                centre = x + (left + right) / 2
                box(cell, "m1", centre - 0.145, middle - 0.2, centre + 0.145, middle + 0.2)
                square(cell, "v1", centre, middle, 0.19)
        box(cell, "m1", x, y - below - 0.145, x + width, y - below + 0.145)
        box(cell, "m2", x, middle - WIRE / 2, x + width, middle + WIRE / 2)

        terminals = [(g, 1, top + above, x + 0.25, x + width - 0.25),
                     (s, 1, y - below, x + 0.25, x + width - 0.25),
                     (d, 2, middle, x + 0.25, x + width - 0.25)]
        well_box = (x - 0.31, y - 0.31, x + variant.dbbox().right + 0.31, top + 0.31)
        return (x, y - below - 0.225, x + width, top + above + 0.215), terminals, well_box
    return draw, kind == "pmos" and (well or "vdd")


def pair(kind, w, l, pattern, a, b, s, well=None):
    """Two devices with a common source, their fingers in the order of `pattern`.

    a and b are (drain, gate). Every other strip is a source, so a drain strip always lies
    between two fingers of one device. A's gates are contacted above the active, B's below.
    """
    def draw(cell, x, y):
        ng = len(pattern)
        variant = pcell(cell, kind, x, y, w=f"{w * ng}u", l=f"{l}u", ng=ng)
        top = y + w
        width = max(variant.dbbox().right, 7.5)
        gates = shapes_of(variant, "poly")[:ng]
        strips = sorted({(round(b.left, 3), round(b.right, 3))
                         for b in shapes_of(variant, "m1") if b.height() > 0.5 * w})

        # gate contacts, one poly bar a run of fingers of one device
        start = 0
        for index in range(1, ng + 1):
            if index < ng and pattern[index] == pattern[start]:
                continue
            centres = [x + (g.left + g.right) / 2 for g in gates[start:index]]
            low, high = (top + 0.18, top + 0.48) if pattern[start] == "A" else (y - 0.48, y - 0.18)
            box(cell, "poly", min(x + gates[start].left, centres[0] - 0.15), low,
                max(x + gates[index - 1].right, centres[-1] + 0.15), high)
            for centre in centres:
                square(cell, "cont", centre, (low + high) / 2, 0.16)
            start = index
        box(cell, "m1", x, top + 0.19, x + width, top + 0.48)
        box(cell, "m1", x, y - 0.48, x + width, y - 0.19)

        # sources on the middle Metal2 bar, A's drains above it and B's below, as far apart as the
        # finger allows, since the bars of the fold nodes run the whole pair
        apart = min(1.5, w / 2 - 0.6)
        rails = {"S": y + w / 2, "A": y + w / 2 + apart, "B": y + w / 2 - apart}
        for index, (left, right) in enumerate(strips):
            if index % 2:
                owner = "S"
            else:
                owners = {pattern[f] for f in (index - 1, index) if 0 <= f < ng}
                if len(owners) != 1:
                    raise ValueError(f"pattern {pattern}: strip {index} between two devices")
                owner = owners.pop()
            square(cell, "m1", x + (left + right) / 2, rails[owner], 0.29)
            square(cell, "v1", x + (left + right) / 2, rails[owner], 0.19)
        for level in rails.values():
            box(cell, "m2", x, level - WIRE / 2, x + width, level + WIRE / 2)

        low, high = x + 0.25, x + width - 0.25
        # the source stub runs between the two drain stubs, so the fold nodes do not face each other
        terminals = [(a[1], 1, top + 0.335, low, high), (b[1], 1, y - 0.335, low, high),
                     (a[0], 2, rails["A"], low, high), (s, 2, rails["S"], low, high),
                     (b[0], 2, rails["B"], low, high)]
        well_box = (x - 0.31, y - 0.31, x + variant.dbbox().right + 0.31, top + 0.31)
        return (x, y - 0.55, x + width, top + 0.55), terminals, well_box
    return draw, kind == "pmos" and (well or "vdd")


def bar(w, l, a, b):
    """An rsil bar standing upright, a at its foot and b at its head, each end on a Metal1 strip
    across the element so that the two stubs find columns of their own."""
    def draw(cell, x, y):
        width, left = 3.6, x + 1.8 - w / 2
        pcell(cell, "rsil", left, y + 0.53, w=f"{w}u", l=f"{l}u")
        foot, head = y + 0.33, y + 0.53 + l + 0.2
        for level in (foot, head):
            box(cell, "m1", x, level - 0.2, x + width, level + 0.2)
        terminals = [(a, 1, foot, x + 0.25, x + width - 0.25), (b, 1, head, x + 0.25, x + width - 0.25)]
        return (x, y, x + width, head + 0.33), terminals, None
    return draw, None


def spacer(width):
    def draw(cell, x, y):
        return (x, y, x + width, y + 0.1), [], None
    return draw, None


def sub(name, nets):
    """An instance of a drawn subcell, its exposed ports renamed by `nets`."""
    def draw(cell, x, y):
        child = ly.cell(ly.cell_by_name(name))
        outline = child.dbbox()
        dx, dy = snap(x - outline.left), snap(y - outline.bottom)
        cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(dx, dy)))
        terminals = [(nets[net], 4, level + dy, low + dx, high + dx) for net, level, low, high in PORTS[name]]
        return (x, y, x + outline.width(), y + outline.height()), terminals, None
    return draw, None


def array(size, columns, dummy):
    """Unit capacitors in a grid, each column's plates on Metal3 lanes at its right.

    columns holds, per column, the top-plate net and the bottom-plate nets from the lowest row
    up; a None unit is a dummy, both plates on `dummy`. Lanes end below the grid, where the
    stubs to the channel start. The dummy lane lies between the top-plate lane and the
    bottom-plate ones, so the lanes add no capacitance across the units.
    """
    pitch_x, pitch_y = 18.0, 16.8

    def draw(cell, x, y):
        lanes = {}
        rows = len(columns[0][1])
        for index, (top_net, bottoms) in enumerate(columns):
            x0 = x + index * pitch_x
            order = [top_net, dummy] + sorted({net for net in bottoms if net})
            for row, bottom_net in enumerate(bottoms):
                left, base = x0 + 0.6, y + 4.8 + row * pitch_y
                pcell(cell, "cmim", left, base, w=f"{size}u", l=f"{size}u")
                box(cell, "m6", left + 0.14, base - 4.4, left + 2.74, base + 1.0)
                box(cell, "m5", left + size - 2.0, base - 2.6, left + size + 0.6, base - 0.6)
                plates = [(bottom_net and top_net, 6, base - 3.5, left + 1.44),
                          (bottom_net, 5, base - 2.0, left + size - 0.4)]
                for net, metal, level, spot in plates:
                    net = net or dummy
                    lane = x0 + 12.0 + 1.2 * order.index(net)
                    for cut in range(4, metal):
                        square(cell, f"v{cut}", spot, level, CUT[cut])
                    if metal == 6:
                        square(cell, "m5", spot, level, PAD[5])
                    square(cell, "m4", spot, level, 0.4)
                    box(cell, "m4", spot, level - WIRE / 2, lane + 0.2, level + WIRE / 2)
                    square(cell, "v3", lane, level, 0.19)
                    lanes.setdefault((lane, net), []).append(level)
        foot = y + 0.4
        for (lane, net), levels in lanes.items():
            box(cell, "m3", lane - WIRE / 2, foot - 0.2, lane + WIRE / 2, max(levels) + 0.2)
        terminals = [(net, 3, foot, lane, lane) for (lane, net) in sorted(lanes)]
        top = y + 4.8 + (rows - 1) * pitch_y + size + 0.6
        return (x, y, x + len(columns) * pitch_x, top), terminals, None
    return draw, None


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
# Elements sit in two rows around a channel of Metal4 tracks, one track a net. Every terminal
# reaches its track on a straight Metal3 stub. Stubs of the lower row use the even columns and
# stubs of the upper row the odd ones, so the two never meet in the channel.

PORTS = {}  # exposed port tracks of each subcell built so far


def build(name, lower, upper, ports, bottom=(), top=(), exposed=()):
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
    nets += [port for port in ports if port not in nets]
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

    # tracks and port labels; a subcell's ports run on into a gap on its right, kept free for
    # the stubs of the cell above it
    right = max(max(columns) for columns in reach.values()) + 1.2
    gap = (right, right + 1.2 * (len(exposed) + 1))
    PORTS[name] = [(net, track[net], gap[0] + 0.3, gap[1] - 0.3) for net in exposed]
    for net, columns in reach.items():
        wire = track[net]
        end = gap[1] if net in exposed else max(columns) + 0.5
        box(cell, "m4", min(columns) - 0.5, wire - WIRE / 2, end, wire + WIRE / 2)
        if net in ports:
            x = min(columns) - 0.5
            box(cell, "m4pin", x, wire - WIRE / 2, x + 0.5, wire + WIRE / 2)
            cell.shapes(layer["m4text"]).insert(pya.DText(net, snap(x + 0.25), snap(wire)))

    # a port that no device uses still gets its labelled piece of track
    for net in ports:
        if net not in reach:
            wire = track[net]
            box(cell, "m4", -2.0, wire - WIRE / 2, -1.0, wire + WIRE / 2)
            box(cell, "m4pin", -2.0, wire - WIRE / 2, -1.0, wire + WIRE / 2)
            cell.shapes(layer["m4text"]).insert(pya.DText(net, snap(-1.5), snap(wire)))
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


# NOWTEL_OTA

def ota():
    def p(w, l, ng, d, g, s, well=None):
        return mos("pmos", w, l, ng, d, g, s, well)

    def n(w, l, ng, d, g, s):
        return mos("nmos", w, l, ng, d, g, s)

    # Large devices are split so that every active lies within 20 um of a tap (LU.a, LU.b). The
    # input and booster pairs sit above the fold sinks and the cascodes beside them, so that the
    # fold tracks stay short.
    upper = [
        # input pair in a well on its source
        tap("ntap1", "tail"),
        pair("pmos", 5, 0.3, "A" + "BBAA" * 5 + "BBA", ("foldn", "inp"), ("foldp", "inn"), "tail", "tail"),
        tap("ntap1", "tail"),
        pair("pmos", 5, 0.3, "A" + "BBAA" * 5 + "BBA", ("foldn", "inp"), ("foldp", "inn"), "tail", "tail"),
        tap("ntap1", "tail"), spacer(4),

        # nmos booster pairs, each in a well on its tail
        tap("ntap1", "tbp"),
        pair("pmos", 4, 1, "AB", ("dbp", "vbnc"), ("bnp", "foldp"), "tbp", "tbp"), spacer(4),
        tap("ntap1", "tbn"),
        pair("pmos", 4, 1, "AB", ("dbn", "vbnc"), ("bnn", "foldn"), "tbn", "tbn"), spacer(4),

        tap("ntap1", "vdd"),
        p(24, 0.13, 6, "tail", "pd", "tm"), tap("ntap1", "vdd"),
        p(44, 1, 11, "tm", "vbp", "vdd"), tap("ntap1", "vdd"),
        p(44, 1, 11, "tm", "vbp", "vdd"), tap("ntap1", "vdd"),
        p(44, 1, 11, "tm", "vbp", "vdd"), tap("ntap1", "vdd"),
        p(110, 0.5, 22, "srcp", "cmfb", "vdd"), tap("ntap1", "vdd"),
        p(110, 0.5, 22, "srcp", "cmfb", "vdd"), tap("ntap1", "vdd"),
        p(80, 0.4, 16, "outp", "gpp", "srcp"), tap("ntap1", "vdd"),
        p(80, 0.4, 16, "outn", "gpn", "srcn"), tap("ntap1", "vdd"),
        p(110, 0.5, 22, "srcn", "cmfb", "vdd"), tap("ntap1", "vdd"),
        p(110, 0.5, 22, "srcn", "cmfb", "vdd"), tap("ntap1", "vdd"),
        p(4, 1, 1, "vbl", "vbp", "vdd"), p(16, 1, 4, "tbp", "vbp", "vdd"), p(16, 1, 4, "tbn", "vbp", "vdd"),
        tap("ntap1", "vdd"),
        p(16, 1, 1, "dpp", "dpp", "vdd"), p(16, 1, 1, "hpp", "dpp", "vdd"),
        p(16, 1, 1, "dpn", "dpn", "vdd"), p(16, 1, 1, "hpn", "dpn", "vdd"),
        tap("ntap1", "vdd"),
        p(1, 1, 1, "cmfb", "pdb", "vdd"), p(0.5, 1, 1, "gpp", "pdb", "vdd"),
        p(0.5, 1, 1, "gpn", "pdb", "vdd"), p(1.12, 0.13, 1, "pdb", "pd", "vdd"),
        tap("ntap1", "vdd"),
    ]
    sinks = []
    for _ in range(6):
        sinks += [pair("nmos", 5, 0.75, "A" + "BBAA" * 4 + "BBA", ("foldp", "vbl"), ("foldn", "vbl"), "vss"),
                  tap("ptap1", "vss")]
    lower = [
        tap("ptap1", "vss"), *sinks,
        n(100, 0.5, 20, "outp", "gnp", "foldp"), tap("ptap1", "vss"),
        n(100, 0.5, 20, "outn", "gnn", "foldn"), tap("ptap1", "vss"),
        n(9, 0.5, 2, "vbl", "gnp", "yr"), n(9, 0.5, 2, "vbl", "gnn", "yr"), n(10, 0.75, 2, "yr", "vbl", "vss"),
        tap("ptap1", "vss"),
        n(4, 3, 1, "dbp", "dbp", "vss"), n(4, 3, 1, "bnp", "dbp", "vss"),
        n(4, 3, 1, "dbn", "dbn", "vss"), n(4, 3, 1, "bnn", "dbn", "vss"),
        tap("ptap1", "vss"), bar(1, 2, "bnp", "gnp"), bar(1, 2, "bnn", "gnn"), tap("ptap1", "vss"),
        n(1, 1, 1, "tpp", "vbn", "csp"), n(1, 0.5, 1, "dpp", "vbpc", "tpp"), n(1, 0.5, 1, "hpp", "srcp", "tpp"),
        n(4, 0.5, 1, "vdd", "hpp", "bpp"), n(2, 1, 1, "bpp", "vbn", "csp"), n(4, 0.13, 1, "csp", "pdb", "vss"),
        tap("ptap1", "vss"), bar(1, 2, "bpp", "gpp"), tap("ptap1", "vss"),
        n(1, 1, 1, "tpn", "vbn", "csn"), n(1, 0.5, 1, "dpn", "vbpc", "tpn"), n(1, 0.5, 1, "hpn", "srcn", "tpn"),
        n(4, 0.5, 1, "vdd", "hpn", "bpn"), n(2, 1, 1, "bpn", "vbn", "csn"), n(4, 0.13, 1, "csn", "pdb", "vss"),
        tap("ptap1", "vss"), bar(1, 2, "bpn", "gpn"), tap("ptap1", "vss"),
        n(1, 0.13, 1, "vbl", "pd", "vss"), n(0.5, 0.13, 1, "gnp", "pd", "vss"), n(0.5, 0.13, 1, "gnn", "pd", "vss"),
        n(0.74, 0.13, 1, "pdb", "pd", "vss"),
        tap("ptap1", "vss"),
        cmim(5.7, "hpp", "vss"), cmim(5.7, "hpn", "vss"),
    ]
    # The fold tracks lie at the channel's lower edge with a free track beside each, since their
    # capacitance sets the OTA's second pole.
    return build("nowtel_ota", lower, upper,
                 ["inp", "inn", "outp", "outn", "cmfb", "vbn", "vbnc", "vbp", "vbpc", "pd", "vdd", "vss"],
                 bottom=("foldp", None, "foldn", None))


# NOWTEL_CAPARRAY

def devices(path):
    """MOS lines of a schematic as (name, nets, model, w, l)."""
    found = []
    for line in open(path):
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("XM"):
            size = dict(word.split("=") for word in words[6:])
            found.append((words[0], words[1:5], words[5], float(size["w"].rstrip("u")),
                          float(size["l"].rstrip("u"))))
    return found


def bootswitch():
    lower, upper = [tap("ptap1", "vss")], []
    wells = {}
    for name, (d, g, s, bulk), model, w, l in devices("spice/nowtel_bootswitch.sp"):
        if model.endswith("nmos"):
            lower.append(mos("nmos", w, l, 1, d, g, s))
            if len(lower) % 4 == 0:
                lower.append(tap("ptap1", "vss"))
        else:
            wells.setdefault(bulk, []).append(mos("pmos", w, l, 1, d, g, s, bulk))
    for bulk, group in wells.items():
        upper += [tap("ntap1", bulk), *group, spacer(4)]
    upper.append(cmim(8, "top", "bot"))
    return build("nowtel_bootswitch", lower, upper, [],
                 top=("in", "out", "on", "vdd", "vss"), exposed=("in", "out", "on", "vdd", "vss"))


def caparray():
    bootswitch()

    # common centroid: each side's columns mirror about the middle, and in the second column of a
    # side Csa and Csb change places
    sides = ["ap", "an", "bp", "bn", "bn", "bp", "an", "ap"]
    columns, seen = [(None, [None] * 6)], set()
    for side in sides:
        order = ["cf", "csb", "csa", "cf"] if side in seen else ["cf", "csa", "csb", "cf"]
        seen.add(side)
        columns.append((f"top_{side}", [None] + [f"{net}_{side}" for net in order] + [None]))
    columns.append((None, [None] * 6))
    upper = [array(9.13, columns, "vss"), spacer(2), tap("ntap1", "vdd")]
    lower = [tap("ptap1", "vss")]

    for count, (name, (d, g, s, bulk), model, w, l) in enumerate(devices("spice/nowtel_caparray.sp")):
        if model.endswith("nmos"):
            lower.append(mos("nmos", w, l, 1, d, g, s))
            if len(lower) % 4 == 0:
                lower.append(tap("ptap1", "vss"))
        else:
            upper.append(mos("pmos", w, l, 1, d, g, s))
            if len(upper) % 4 == 0:
                upper.append(tap("ntap1", "vdd"))
    upper += [tap("ntap1", "vdd"), spacer(2)]
    lower += [tap("ptap1", "vss"), spacer(2)]

    switches = [line.split() for line in open("spice/nowtel_caparray.sp")
                if line.split() and line.split()[-1] == "nowtel_bootswitch"]
    for index, words in enumerate(switches):
        nets = dict(zip(["in", "out", "on", "vdd", "vss"], words[1:6]))
        (lower if index % 2 else upper).extend([sub("nowtel_bootswitch", nets), spacer(2)])

    ports = open("spice/nowtel_caparray.sp").read().split(".subckt nowtel_caparray")[1]
    ports = ports.split("\n\n")[0].replace("+", " ").split()

    # The summing tracks lie at the channel's lower edge, next to their switches, and the plate
    # tracks at its upper edge, next to the array, each beside a quiet track. A long stub beside
    # one of theirs adds to Cs or Cf unequally and moves the gain off 2.
    return build("nowtel_caparray", lower, upper, ports,
                 bottom=("sump", "vss", "sumn", "vcmi"),
                 top=("vdd", "top_ap", "refp", "top_an", "refn", "top_bp", "vcm", "top_bn"))


if __name__ == "__main__":
    folder = os.environ.get("LAYOUT_DIR", "build/layout")
    os.makedirs(folder, exist_ok=True)
    for make in (cmfb, ota, caparray):
        top = make()
        top.write(os.path.join(folder, top.name + ".gds"))
