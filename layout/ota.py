#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
TEXTS = {"met2": (69, 5), "met3": (70, 5)}

# spacings in um
RAIL = 0.5
TRUNK = 1.0
GROUP_GAP = 2.0
DEVICE_GAP = 0.6
RUN = 24.0


class Sheet:
    """Boxes and labels in um on one cell; further sheets share the layout."""

    def __init__(self, name, layout=None):
        if not layout:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout, self.cell = layout, layout.create_cell(name)
        self.wells = []

    def well(self, net, x1, y1, x2, y2):
        """An n-well box, kept with its net for the junctions that the extraction leaves out."""
        self.box("nwell", x1, y1, x2, y2)
        self.wells.append((net, db.Box(*(round(v * 200) * 5 for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))))

    def box(self, layer, x1, y1, x2, y2):
        x1, x2, y1, y2 = sorted((x1, x2)) + sorted((y1, y2))
        self.shapes(layer).insert(db.Box(*(round(v * 200) * 5 for v in (x1, y1, x2, y2))))

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXTS[layer])).insert(db.Text(name, round(x * 200) * 5, round(y * 200) * 5))

    def place(self, other, x, y, mirrored=False):
        turn = db.Trans.M90 if mirrored else db.Trans.R0
        trans = db.Trans(turn, round(x * 200) * 5, round(y * 200) * 5)
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))
        self.wells += [(net, box.transformed(trans)) for net, box in other.wells]

    def well_table(self):
        """Drawn area (um2) and perimeter (um) of the merged n-wells of each net."""
        nets = {}
        for net, box in self.wells:
            nets.setdefault(net, db.Region()).insert(box)
        scale = self.layout.dbu
        return {net: (region.merged().area() * scale ** 2, region.merged().perimeter() * scale)
                for net, region in nets.items()}

    def write(self, path):
        self.cell.flatten(True)
        self.shapes("boundary").insert(self.cell.bbox())
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# contacts and vias

def spread(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high - size - (count - 1) * pitch) / 2
    return [start + k * pitch for k in range(count)]


def column(sheet, x, y1, y2):
    """licon, li, mcon and met1 up a diffusion or tap stripe centred on x."""
    licons = spread(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for y in licons:
        sheet.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
    low, high = licons[0] - 0.085, licons[-1] + 0.255
    sheet.box("li", x - 0.085, low, x + 0.085, high)
    mcons = spread(low, high, 0.17, 0.36)
    for y in mcons:
        sheet.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    sheet.box("met1", x - 0.13, mcons[0] - 0.06, x + 0.13, mcons[-1] + 0.23)
    return mcons[-1] + 0.23


def via1(sheet, x, y):
    sheet.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    sheet.box("met1", x - 0.13, y - 0.175, x + 0.13, y + 0.175)


def via2(sheet, x, y):
    sheet.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    sheet.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(sheet, x, y):
    sheet.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    sheet.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# transistors

def mos(sheet, x, y, w, l, columns, gate, dummy=None):
    """A row of fingers on one diffusion from its lower left corner (x, y), with the gates joined
    above it. With dummy (a net), a dummy finger stands on a diffusion of its own at each end with
    all its terminals on that net. Returns the pins (net, x, y of the met1 end) and the right edge."""
    pitch, left, pins = l + 0.28, x, []
    if dummy:
        pins += tied(sheet, x, y, w, l, dummy, True)
        x += l + 0.84
    fingers = len(columns) - 1
    right = x + 0.29 + fingers * pitch
    sheet.box("diff", x, y, right, y + w)
    for k, net in enumerate(columns):
        pins.append((net, x + 0.145 + k * pitch, column(sheet, x + 0.145 + k * pitch, y, y + w)))

    # gates, and a poly bar with its contacts above the diffusion
    bar = y + w + 0.3
    centres = [x + 0.285 + k * pitch + l / 2 for k in range(fingers)]
    for centre in centres:
        sheet.box("poly", centre - l / 2, y - 0.13, centre + l / 2, bar + 0.22)
        sheet.box("licon", centre - 0.085, bar, centre + 0.085, bar + 0.17)
    sheet.box("poly", min(centres[0] - 0.165, x + 0.285), bar - 0.05, max(centres[-1] + 0.165, right - 0.285), bar + 0.22)
    sheet.box("npc", centres[0] - 0.185, bar - 0.1, centres[-1] + 0.185, bar + 0.27)
    sheet.box("li", left - 0.385, bar, centres[-1] + 0.165, bar + 0.17)
    sheet.box("mcon", left - 0.385, bar, left - 0.215, bar + 0.17)
    sheet.box("met1", left - 0.43, bar - 0.06, left - 0.17, bar + 0.23)
    pins.append((gate, left - 0.3, bar + 0.23))
    if dummy:
        pins += tied(sheet, right + 0.27, y, w, l, dummy, False)
        right += l + 0.84
    return pins, right


def tied(sheet, x, y, w, l, net, outer_left):
    """One finger with its gate tied below the diffusion to its outer column."""
    sheet.box("diff", x, y, x + l + 0.57, y + w)
    ends = (x + 0.145, x + l + 0.425)
    centre = x + 0.285 + l / 2
    sheet.box("poly", centre - l / 2, y - 0.3, centre + l / 2, y + w + 0.13)
    sheet.box("poly", centre - 0.135, y - 0.63, centre + 0.135, y - 0.3)
    sheet.box("licon", centre - 0.085, y - 0.55, centre + 0.085, y - 0.38)
    sheet.box("npc", centre - 0.185, y - 0.65, centre + 0.185, y - 0.28)
    outer = ends[0] if outer_left else ends[1]
    sheet.box("li", min(centre, outer) - 0.165, y - 0.635, max(centre, outer) + 0.165, y - 0.38)
    sheet.box("li", outer - 0.085, y - 0.635, outer + 0.085, y + 0.2)
    return [(net, end, column(sheet, end, y, y + w)) for end in ends]


def tap(sheet, x, y, h):
    sheet.box("tap", x - 0.205, y, x + 0.205, y + h)
    return column(sheet, x, y, y + h)


def group(sheet, x, y, kind, bulk, parts):
    """Devices of one well (or of the substrate) side by side, parts given as (w, l, columns, gate, dummies).
    A tap stands at each end and between runs of fingers, to keep every diffusion within the
    latch-up distance of a tap. Returns the pins and the right edge."""
    height = max(part[0] for part in parts)
    runs, run, length = [], [], 0.0
    for w, l, columns, gate, dummies in parts:
        fingers = len(columns) - 1
        pieces = -(-fingers // max(1, int((RUN - 0.57 - dummies * (2 * l + 1.68)) / (l + 0.28))))
        size = -(-fingers // pieces)
        for k in range(0, fingers, size):
            span = 0.57 + min(size, fingers - k) * (l + 0.28) + dummies * (2 * l + 1.68)
            if run and length + span > RUN:
                runs.append(run)
                run, length = [], 0.0
            run.append((w, l, columns[k:k + size + 1], gate, dummies))
            length += span + DEVICE_GAP
    runs.append(run)

    body, contact = ("psdm", "nsdm") if kind.startswith("p") else ("nsdm", "psdm")
    pins, taps, left = [], [x + 0.205], x
    for run in runs:
        start = x = taps[-1] + 0.75
        for w, l, columns, gate, dummies in run:
            found, right = mos(sheet, x, y, w, l, columns, gate, dummies and bulk)
            pins += found
            x = right + DEVICE_GAP
        sheet.box(body, start - 0.125, y - 0.125, right + 0.125, y + height + 0.125)
        taps.append(right + 0.55)
    for tx in taps:
        pins.append((bulk, tx, tap(sheet, tx, y, height)))
        sheet.box(contact, tx - 0.33, y - 0.125, tx + 0.33, y + height + 0.125)
    margin = max(0.18, (0.84 - height) / 2)
    if kind.startswith("p"):
        sheet.well(bulk, left - 0.18, y - margin, taps[-1] + 0.385, y + height + margin)
    if kind.endswith("lvt"):
        sheet.box("lvtn", left + 0.78, y - 0.18, taps[-1] - 0.37, y + height + 0.18)
    return pins, taps[-1] + 0.205


# pseudo-resistor chains

ROW_GAP = 0.47
BAR = 0.44


def substages(path):
    """A chain's stages split into sub-stages of at most a run of fingers, bottom up, as (lower net,
    upper net, w, l, fingers gated by the lower net, fingers gated by the upper net). A stage is split
    into an odd number of them, alternately flipped, so that the next stage starts on its far net."""
    found = []
    for near, far, (model, w, l, fingers) in path:
        size = max(1, int((RUN - 0.29) / (l + 0.28)))
        count = -(-max(fingers.values()) // size)
        count += 1 - count % 2
        for k in range(count):
            lower, upper = (near, far) if k % 2 == 0 else (far, near)
            found.append((lower, upper, w, l, *(fingers[net] * (k + 1) // count - fingers[net] * k // count
                                                for net in (lower, upper))))
    return found


def stack(sheet, x, y, path):
    """One chain as a stack of sub-stages from its lower left corner (x, y), the bulk end at the
    bottom. A sub-stage is two rows of fingers on diffusion columns that alternate between its two
    nets, the lower row gated by the lower net and the upper row by the upper one. Between
    sub-stages a poly bar joins the gates of the rows on either side of it, and an li strip over it
    joins the columns of that net and meets the bar at a contact beyond the right end of the rows.
    Strips of the bulk net run on to the taps at both ends. The strips of every other net are joined
    by a met1 strap, at the left end for every second net along the chain and at the right end for
    the rest, so that the straps of consecutive nets never meet. Returns the pin of the far end, the
    right edge of the diffusion and the top of the last row."""
    found = substages(path)
    right = x + 0.29 + max(max(low, high) * (l + 0.28) for _, _, _, l, low, high in found)
    order = {net: k for k, net in enumerate([path[0][0]] + [far for _, far, _ in path])}
    bars = [(y, found[0][0])]

    zone = y
    for lower, upper, w, l, low, high in found:
        pitch, bottom = l + 0.28, zone + BAR
        rows = ((bottom, low), (bottom + w + ROW_GAP, high))
        top = rows[1][0] + w
        for number, (row, count) in enumerate(rows):
            sheet.box("diff", x, row, x + 0.29 + count * pitch, row + w)
            low_end, high_end = (zone + 0.13, row + w + 0.13) if number == 0 else (row - 0.13, top + 0.31)
            for k in range(count):
                sheet.box("poly", x + 0.285 + k * pitch, low_end, x + 0.285 + k * pitch + l, high_end)
        for k in range(max(low, high) + 1):
            cx, net = x + 0.145 + k * pitch, (lower, upper)[k % 2]
            ends = [zone + 0.135] if net == lower else [top + 0.305]
            for row, count in rows:
                if k <= count:
                    for ly in spread(row + 0.125, row + w - 0.125, 0.17, 0.34):
                        sheet.box("licon", cx - 0.085, ly, cx + 0.085, ly + 0.17)
                        ends += [ly - 0.085, ly + 0.255]
            sheet.box("li", cx - 0.085, min(ends), cx + 0.085, max(ends))
        zone = top
        bars.append((zone, upper))

    # bars, strips and straps
    straps = {}
    for zone, net in bars:
        sheet.box("poly", x + 0.285, zone + 0.13, right + 0.53, zone + 0.31)
        sheet.box("poly", right + 0.2, zone + 0.085, right + 0.53, zone + 0.355)
        sheet.box("licon", right + 0.28, zone + 0.135, right + 0.45, zone + 0.305)
        sheet.box("npc", right + 0.18, zone + 0.035, right + 0.55, zone + 0.405)
        if order[net] == 0:
            sheet.box("li", x - 0.835, zone + 0.135, right + 0.985, zone + 0.305)
            continue
        sx = x - 0.17 if order[net] % 2 == 0 else right + 0.03
        sheet.box("li", min(sx - 0.085, x + 0.06), zone + 0.135, right + 0.53, zone + 0.305)
        sheet.box("mcon", sx - 0.085, zone + 0.135, sx + 0.085, zone + 0.305)
        straps.setdefault(net, []).append((sx, zone))
    sheet.box("li", x - 0.835, y + 0.135, x - 0.665, y + BAR + 0.3)
    for net, ends in straps.items():
        sx = ends[0][0]
        sheet.box("met1", sx - 0.13, ends[0][1] + 0.075, sx + 0.13, ends[-1][1] + BAR)
    far = bars[-1][1]
    return (far, straps[far][0][0], zone + BAR), right, zone


def chain(sheet, x, y, kind, bulk, paths):
    """Chains side by side in one well, with a tap at each end and between them. Returns the pins
    and the right edge."""
    pins, taps, tops = [], [x + 0.205], []
    for path in paths:
        pin, right, top = stack(sheet, taps[-1] + 0.75, y, path)
        pins.append(pin)
        sheet.box("psdm", taps[-1] + 0.625, y + BAR - 0.125, right + 0.125, top + 0.125)
        taps.append(right + 0.9)
        tops.append(top)
    bottom, top = y + BAR, max(tops)
    for tx in taps:
        pins.append((bulk, tx, tap(sheet, tx, bottom, top - bottom)))
        sheet.box("nsdm", tx - 0.33, bottom - 0.125, tx + 0.33, top + 0.125)
    sheet.well(bulk, x - 0.18, bottom - 0.18, taps[-1] + 0.385, top + 0.18)
    return pins, taps[-1] + 0.205


def chains():
    """Every cut-off device (gate on its source) of the table, one well of chains for each bulk net.
    A chain runs from the bulk net through stages of fingers across the same two nets."""
    wells = {}
    for name, (model, w, l, fingers, drain, gate, source, bulk) in TABLE.items():
        if gate != source:
            continue
        if model != "pfet_01v8":
            raise ValueError(f"{name}: chains are drawn for pfet_01v8 only")
        stages = wells.setdefault(bulk, {})
        size, counts = stages.setdefault(frozenset((drain, source)), ((model, w / fingers, l), {}))
        if size != (model, w / fingers, l):
            raise ValueError(f"{name}: fingers of one stage must have one size")
        counts[gate] = counts.get(gate, 0) + fingers

    groups = []
    for bulk, stages in wells.items():
        paths = []
        while stages:
            net, path = bulk, []
            while (key := next((key for key in stages if net in key), None)):
                (size, counts), (far,) = stages.pop(key), key - {net}
                path.append((net, far, (*size, {net: counts.get(net, 0), far: counts.get(far, 0)})))
                net = far
            if not path:
                raise ValueError(f"a chain in the well of {bulk} does not start at {bulk}")
            paths.append(path)
        groups.append(("chain", bulk, paths))
    return groups


def chain_width(paths):
    return 0.41 + sum(1.94 + max(max(low, high) * (l + 0.28) for _, _, _, l, low, high in substages(path))
                      for path in paths)


# capacitors

def mim(sheet, x, y, size, net=None):
    """A cap_mim_m3_1 unit with its capm corner at (x, y). Its met3 plate reaches 0.6 um below the
    capm for the vias of the bottom plate. The top plate is contacted by one row of via3 under a
    narrow met4 strip, because Magic counts met4 over capm as met4 to met3 overlap. A dummy (no net)
    has its plates shorted by a met4 tab."""
    sheet.box("capm", x, y, x + size, y + size)
    sheet.box("met3", x - 0.14, y - 0.6, x + size + 0.14, y + size + 0.14)
    if net:
        for vx in spread(x + 0.14, x + size - 0.14, 0.2, 3.0):
            sheet.box("via3", vx, y + size - 0.34, vx + 0.2, y + size - 0.14)
    else:
        sheet.box("via3", x + 0.4, y + 0.2, x + 0.6, y + 0.4)
        sheet.box("via3", x + 0.4, y - 0.5, x + 0.6, y - 0.3)
        sheet.box("met4", x + 0.335, y - 0.565, x + 0.665, y + 0.465)


def mim_array(sheet, x, y, size, grid, dummies, bottom):
    """Unit capacitors on a grid (top row first) of (top net, bottom net), or None for a dummy.
    Leads run down to y = bottom: met4 from each top plate net, in the gap right of its first
    column, and met2 from each unit's bottom plate. Returns the leads as (net, x, layer)."""
    rows, cols = len(grid), len(grid[0])
    step_x, step_y = size + 1.53, size + 1.99

    def corner(r, c):
        return x + c * step_x, y + (rows - 1 - r) * step_y

    leads, plates = [], {}
    for r, row in enumerate(grid):
        for c, unit in enumerate(row):
            ux, uy = corner(r, c)
            mim(sheet, ux, uy, size, unit and unit[0])
            if unit:
                plates.setdefault(unit[0], []).append((r, c))
                lx = ux + 1.0 + 1.0 * r
                via2(sheet, lx, uy - 0.37)
                sheet.box("met2", lx - 0.15, bottom, lx + 0.15, uy - 0.37)
                leads.append((unit[1], lx, "met2"))

    # dummy plates merge into one ring, tapped at its lower left
    real = [corner(r, c) for r, row in enumerate(grid) for c, unit in enumerate(row) if unit]
    if len(real) < rows * cols:
        ring = db.Region(db.Box(*(round(v * 1000) for v in (x - 0.14, y - 0.6, x + (cols - 1) * step_x + size + 0.14,
                                                               y + (rows - 1) * step_y + size + 0.14))))
        hole = db.Box(*(round(v * 1000) for v in (min(p[0] for p in real) - 1.39, min(p[1] for p in real) - 1.85,
                                                  max(p[0] for p in real) + size + 1.39, max(p[1] for p in real) + size + 1.39)))
        ring -= db.Region(hole)
        sheet.shapes("met3").insert(ring)
        lx = x + 2.0
        via2(sheet, lx, y - 0.37)
        sheet.box("met2", lx - 0.15, bottom, lx + 0.15, y - 0.37)
        leads.append((dummies, lx, "met2"))

    # top plates of one net: a strip along each unit's top edge, out to one lead
    for net, units in plates.items():
        lx = corner(0, min(c for _, c in units))[0] + size + 0.765
        for r, c in units:
            ux, uy = corner(r, c)
            sheet.box("met4", min(ux, lx - 0.25), uy + size - 0.405, max(ux + size, lx + 0.25), uy + size - 0.075)
        sheet.box("met4", lx - 0.25, bottom, lx + 0.25, corner(min(units)[0], 0)[1] + size - 0.075)
        leads.append((net, lx, "met4"))
    return leads


# floorplan

def build(name, rows, arrays, ports):
    """Rows of device groups from the bottom up, each with a channel of met2 rails above it, the
    capacitor arrays above the rows, and met3 trunks that join a net's rails across rows and to
    the capacitor leads. A rail runs from its net's first pin or trunk to its last."""
    sheet, drawn = Sheet(name), []
    for number, row in enumerate(rows):
        part, x, pins = Sheet(f"row{number}", sheet.layout), 0.0, []
        for kind, bulk, parts in row:
            found, x = (chain if kind == "chain" else group)(part, x, 0.0, kind, bulk, parts)
            pins += found
            x += GROUP_GAP
        drawn.append((part, pins, x - GROUP_GAP))
    spans = [len(array[1][0]) * (array[0] + 1.53) + 1.47 for array in arrays]
    width = max(max(row[2] for row in drawn), sum(spans))

    # capacitor arrays, whose leads fix the place of their nets' trunks; a mirrored array is drawn
    # as the mirror image of its grid, leads and all
    band, leads, x = Sheet("capacitors", sheet.layout), [], (width - sum(spans)) / 2 + 1.5
    for number, ((size, grid, dummies, mirrored), span) in enumerate(zip(arrays, spans)):
        array, extent = Sheet(f"array{number}", sheet.layout), span - 3.0
        found = mim_array(array, 0.0, 2.1, size, grid, dummies, 0.0)
        band.place(array, x + extent if mirrored else x, 0.0, mirrored)
        leads += [(net, x + extent - lx if mirrored else x + lx, layer) for net, lx, layer in found]
        x += span
    pins = [[(net, px + (width - right) / 2, py) for net, px, py in found] for _, found, right in drawn]
    rows_of = {}
    for number, found in enumerate(pins):
        for net, px, _ in found:
            rows_of.setdefault(net, {}).setdefault(number, []).append(px)
    trunks = {}
    for net, lx, _ in leads:
        trunks.setdefault(net, []).append(lx)
    taken = [lead[1] for lead in leads]
    for net in sorted(rows_of, key=lambda net: -len(rows_of[net])):
        if len(rows_of[net]) > 1 and net not in trunks:
            xs = [px for found in rows_of[net].values() for px in found]
            slots = [1.0 + k * TRUNK for k in range(int(width / TRUNK) - 1)]
            slot = min((s for s in slots if all(abs(s - t) >= TRUNK for t in taken)), key=lambda s: abs(s - sum(xs) / len(xs)))
            trunks[net] = [slot]
            taken.append(slot)

    # rows and their channels; rails share a track where they do not overlap
    y, rails = 0.0, {}
    for (part, _, right), found in zip(drawn, pins):
        sheet.place(part, (width - right) / 2, y)
        top = y + max(pin[2] for pin in found) + 0.6
        reach, tracks, level = {}, [], {}
        for net, px, _ in found:
            xs = [px, *reach.get(net, ()), *trunks.get(net, ())]
            reach[net] = (min(xs), max(xs))
        for net in sorted(reach, key=lambda net: reach[net]):
            left, right = reach[net][0] - 0.3, reach[net][1] + 0.3
            k = next((k for k, end in enumerate(tracks) if end + 0.5 < left), len(tracks))
            tracks[k:k + 1] = [right]
            level[net] = top + k * RAIL
            sheet.box("met2", left, level[net] - 0.15, right, level[net] + 0.15)
            rails.setdefault(net, []).append((level[net], left))
        for net, px, py in found:
            sheet.box("met1", px - 0.13, y + py - 0.05, px + 0.13, level[net] + 0.175)
            via1(sheet, px, level[net])
        y = top + len(tracks) * RAIL + 1.0

    # trunks down from the capacitor leads, or from a net's top rail, to its lowest rail
    sheet.place(band, 0.0, y)
    for net, lx, layer in leads:
        (via2 if layer == "met2" else via3)(sheet, lx, y)
    for net, xs in trunks.items():
        levels = [ry for ry, _ in rails.get(net, [])]
        high = y if any(lead[0] == net for lead in leads) else max(levels)
        for tx in xs:
            sheet.box("met3", tx - 0.2, min(levels, default=high - 2.0) - 0.2, tx + 0.2, high + 0.2)
            for ry in levels:
                via2(sheet, tx, ry)

    for port in ports:
        if port in rails:
            ry, left = min(rails[port])
            sheet.text("met2", port, left + 0.2, ry)
        else:
            sheet.text("met3", port, trunks[port][0], y - 1.0)
    return sheet


# the ota: name, model, w, l, fingers, drain, gate, source, bulk (um)

def pseudo(name, a, b, fingers=176, pairs=8):
    """Anti-parallel pairs of cut-off pfets in series from a to b, the first half of the pairs in
    the well of a and the rest in the well of b."""
    chain, devices = [a, *(f"{name}{k}" for k in range(1, pairs)), b], []
    for k in range(pairs):
        near, far, bulk = chain[k], chain[k + 1], a if k < pairs // 2 else b
        devices += [(f"{name}a{k + 1}", "pfet_01v8", 0.42 * fingers, 0.3, fingers, far, near, near, bulk),
                    (f"{name}b{k + 1}", "pfet_01v8", 0.42 * fingers, 0.3, fingers, near, far, far, bulk)]
    return devices


DEVICES = [
    ("xm1", "pfet_01v8", 69.3, 0.15, 126, "d1", "vb", "s1", "bp"),
    ("xm2", "pfet_01v8", 69.3, 0.15, 126, "d2", "vb", "s2", "bn"),
    ("xg1", "pfet_01v8", 138.6, 0.15, 252, "mid", "vb", "s1", "vcm"),
    ("xg2", "pfet_01v8", 138.6, 0.15, 252, "mid", "vb", "s2", "vcm"),
    ("xr", "pfet_01v8", 23.1, 0.15, 42, "dr", "vb", "sr", "vcm"),
    ("xda", "pfet_01v8", 46.2, 0.15, 84, "cx", "vb", "ta", "outp"),
    ("xdb", "pfet_01v8", 46.2, 0.15, 84, "cmo", "vb", "ta", "vcm"),
    ("xdc", "pfet_01v8", 46.2, 0.15, 84, "cx", "vb", "tc", "outn"),
    ("xdd", "pfet_01v8", 46.2, 0.15, 84, "cmo", "vb", "tc", "vcm"),
    ("xibt", "pfet_01v8_lvt", 230.4, 8, 12, "ib", "ib", "wib", "vdd"),
    ("xibb", "pfet_01v8_lvt", 76.8, 8, 4, "wib", "ib", "vdd", "vdd"),
    ("xt1t", "pfet_01v8_lvt", 172.8, 8, 9, "s1", "ib", "wt1", "vdd"),
    ("xt1b", "pfet_01v8_lvt", 57.6, 8, 3, "wt1", "ib", "vdd", "vdd"),
    ("xt2t", "pfet_01v8_lvt", 172.8, 8, 9, "s2", "ib", "wt2", "vdd"),
    ("xt2b", "pfet_01v8_lvt", 57.6, 8, 3, "wt2", "ib", "vdd", "vdd"),
    ("xrst", "pfet_01v8_lvt", 57.6, 8, 3, "sr", "ib", "wrs", "vdd"),
    ("xrsb", "pfet_01v8_lvt", 19.2, 8, 1, "wrs", "ib", "vdd", "vdd"),
    ("xvbt", "pfet_01v8_lvt", 57.6, 8, 3, "vb", "ib", "wvb", "vdd"),
    ("xvbb", "pfet_01v8_lvt", 19.2, 8, 1, "wvb", "ib", "vdd", "vdd"),
    ("xtat", "pfet_01v8_lvt", 230.4, 8, 12, "ta", "ib", "wta", "vdd"),
    ("xtab", "pfet_01v8_lvt", 76.8, 8, 4, "wta", "ib", "vdd", "vdd"),
    ("xtct", "pfet_01v8_lvt", 230.4, 8, 12, "tc", "ib", "wtc", "vdd"),
    ("xtcb", "pfet_01v8_lvt", 76.8, 8, 4, "wtc", "ib", "vdd", "vdd"),
    ("xp1t", "pfet_01v8_lvt", 172.8, 8, 9, "p1", "p1", "wp1", "vdd"),
    ("xp1b", "pfet_01v8_lvt", 57.6, 8, 3, "wp1", "p1", "vdd", "vdd"),
    ("xp2t", "pfet_01v8_lvt", 172.8, 8, 9, "p2", "p2", "wp2", "vdd"),
    ("xp2b", "pfet_01v8_lvt", 57.6, 8, 3, "wp2", "p2", "vdd", "vdd"),
    ("xopt", "pfet_01v8_lvt", 317.4, 8, 18, "outp", "p2", "wop", "vdd"),
    ("xopb", "pfet_01v8_lvt", 52.9, 8, 3, "wop", "p2", "vdd", "vdd"),
    ("xont", "pfet_01v8_lvt", 317.4, 8, 18, "outn", "p1", "won", "vdd"),
    ("xonb", "pfet_01v8_lvt", 52.9, 8, 3, "won", "p1", "vdd", "vdd"),
    ("xfpt", "pfet_01v8_lvt", 105.6, 8, 6, "outp", "ib", "wfp", "vdd"),
    ("xfpb", "pfet_01v8_lvt", 17.6, 8, 1, "wfp", "ib", "vdd", "vdd"),
    ("xfnt", "pfet_01v8_lvt", 105.6, 8, 6, "outn", "ib", "wfn", "vdd"),
    ("xfnb", "pfet_01v8_lvt", 17.6, 8, 1, "wfn", "ib", "vdd", "vdd"),
    ("xrdt", "nfet_01v8_lvt", 117, 4, 6, "dr", "dr", "wrd", "vss"),
    ("xrdb", "nfet_01v8_lvt", 39, 4, 2, "wrd", "dr", "vss", "vss"),
    ("xna", "nfet_01v8_lvt", 2.7, 9, 1, "vb", "sr", "vss", "vss"),
    ("xn1t", "nfet_01v8_lvt", 351, 4, 18, "d1", "d1", "wn1", "vss"),
    ("xn1b", "nfet_01v8_lvt", 117, 4, 6, "wn1", "d1", "vss", "vss"),
    ("xn2t", "nfet_01v8_lvt", 351, 4, 18, "d2", "d2", "wn2", "vss"),
    ("xn2b", "nfet_01v8_lvt", 117, 4, 6, "wn2", "d2", "vss", "vss"),
    ("xq1t", "nfet_01v8_lvt", 118.8, 4, 6, "p1", "d1", "wq1", "vss"),
    ("xq1b", "nfet_01v8_lvt", 356.4, 4, 18, "wq1", "d1", "vss", "vss"),
    ("xq2t", "nfet_01v8_lvt", 118.8, 4, 6, "p2", "d2", "wq2", "vss"),
    ("xq2b", "nfet_01v8_lvt", 356.4, 4, 18, "wq2", "d2", "vss", "vss"),
    ("xspt", "nfet_01v8_lvt", 1350, 1.5, 68, "outp", "d1", "wsp", "vss"),
    ("xspb", "nfet_01v8_lvt", 98, 4, 5, "wsp", "d1", "vss", "vss"),
    ("xsnt", "nfet_01v8_lvt", 1350, 1.5, 68, "outn", "d2", "wsn", "vss"),
    ("xsnb", "nfet_01v8_lvt", 98, 4, 5, "wsn", "d2", "vss", "vss"),
    ("xkpt", "nfet_01v8_lvt", 450, 1.5, 23, "outp", "cmi", "wkp", "vss"),
    ("xkpb", "nfet_01v8_lvt", 32.7, 4, 2, "wkp", "cmi", "vss", "vss"),
    ("xknt", "nfet_01v8_lvt", 450, 1.5, 23, "outn", "cmi", "wkn", "vss"),
    ("xknb", "nfet_01v8_lvt", 32.7, 4, 2, "wkn", "cmi", "vss", "vss"),
    ("xcxt", "nfet_01v8_lvt", 468, 4, 24, "cx", "cx", "wcx", "vss"),
    ("xcxb", "nfet_01v8_lvt", 156, 4, 8, "wcx", "cx", "vss", "vss"),
    ("xcot", "nfet_01v8_lvt", 117, 4, 6, "cmo", "cmo", "wco", "vss"),
    ("xcob", "nfet_01v8_lvt", 39, 4, 2, "wco", "cmo", "vss", "vss"),
    ("xcft", "nfet_01v8_lvt", 351, 4, 18, "cmo", "dr", "wcf", "vss"),
    ("xcfb", "nfet_01v8_lvt", 117, 4, 6, "wcf", "dr", "vss", "vss"),
    *pseudo("xrp1a", "in1p", "bp"), *pseudo("xrp1b", "in1p", "bp"), *pseudo("xrp2", "in2p", "bp"), *pseudo("xrp3", "in3p", "bp"),
    *pseudo("xrn1a", "in1n", "bn"), *pseudo("xrn1b", "in1n", "bn"), *pseudo("xrn2", "in2n", "bn"), *pseudo("xrn3", "in3n", "bn"),
]
TABLE = {device[0]: device[1:] for device in DEVICES}

# summing dividers: 2.47 pF units, each side's four inside a ring of dummies, the n side mirrored
UNIT = 35.0
P_SIDE = [[None] * 4, [None, ("bp", "in1p"), ("bp", "in2p"), None], [None, ("bp", "in3p"), ("bp", "in1p"), None], [None] * 4]
N_SIDE = [[unit and (unit[0].replace("bp", "bn"), unit[1][:-1] + "n") for unit in row] for row in P_SIDE]
ARRAYS = [(UNIT, P_SIDE, "vss", False), (UNIT, N_SIDE, "vss", True), (15.0, [[("vb", "vss")]], "vss", False)]

PORTS = "in1p in1n in2p in2n in3p in3n outp outn bp bn cmo cmi vcm ib vdd vss".split()
WIDTH = 300.0


def part(name, share=1, piece=0, dummies=False):
    """The fingers of one device, or its piece-th share of them."""
    model, w, l, fingers, drain, gate, source, bulk = TABLE[name]
    count = fingers * (piece + 1) // share - fingers * piece // share
    return w / fingers, l, [(source, drain)[k % 2] for k in range(count + 1)], gate, dummies


def well(*names, share=1, piece=0, dummies=False):
    model, bulk = TABLE[names[0]][0], TABLE[names[0]][-1]
    return model.replace("_01v8", ""), bulk, [part(name, share, piece, dummies) for name in names]


def fill(groups, width=WIDTH):
    """Chain wells in as few rows of about width as they need, of even length."""
    lengths = [chain_width(group[2]) for group in groups]
    total = sum(lengths) + GROUP_GAP * (len(groups) - 1)
    share = total / -(-total // width)
    rows, row, x = [], [], 0.0
    for group, length in zip(groups, lengths):
        if row and x + length / 2 > share:
            rows.append(row)
            row, x = [], 0.0
        row.append(group)
        x += length + GROUP_GAP
    return rows + [row]


def centroid(row):
    """Row 0 or 1 of the input pair, ABBA over BAAB, each side in four wells, and the degeneration likewise."""
    order = ("1", "2", "2", "1") if row == 0 else ("2", "1", "1", "2")
    pieces = [2 * row + order[:k].count(side) for k, side in enumerate(order)]
    inputs = [well(f"xm{side}", share=4, piece=piece, dummies=True) for side, piece in zip(order, pieces)]
    return [*inputs, ("pfet", "vcm", [part(f"xg{side}", 4, piece, True) for side, piece in zip(order, pieces)])]


# rows from the bottom: nmos mirrors with the cmfb pairs beside them, pmos mirrors and bias, the
# input pair in two rows of ABBA with the degeneration beside it, and the pseudo-resistors
FLOORPLAN = [
    [well("xspt", "xspb"), well("xn1t", "xn1b")],
    [well("xsnt", "xsnb"), well("xn2t", "xn2b")],
    [well("xkpt", "xkpb", "xq1t", "xq1b", "xq2b", "xq2t", "xknb", "xknt")],
    [well("xda", dummies=True), well("xdb", "xdd", "xr", dummies=True), well("xdc", dummies=True),
     well("xcot", "xcob", "xrdt", "xrdb", "xna")],
    [well("xcxt", "xcxb", "xcft", "xcfb")],
    [well("xopt", "xopb", "xonb", "xont")],
    [well("xfpt", "xfpb", "xp1t", "xp1b", "xp2b", "xp2t", "xfnb", "xfnt")],
    [well("xt1t", "xt1b", "xt2b", "xt2t", "xrst", "xrsb")],
    [well("xibt", "xibb", "xvbt", "xvbb")],
    [well("xtat", "xtab", "xtct", "xtcb")],
    centroid(0),
    centroid(1),
    *fill(chains()),
]

# Magic extracts each n-well's area term alone, so the junctions go in at the level above the ota,
# on its ports, as whole ps2nw diodes at the drawn area and perimeter of each net; layout/reduce.py
# takes the area term back out of the extracted netlist, so that it is not counted twice
WELLS_COMMAND = "python3 layout/ota.py --wells cells/ota_wells.sp"


def wells_netlist(table):
    inner = sorted(set(table) - set(PORTS))
    if inner:
        raise ValueError(f"wells on nets that are not ports, which no diode would reach: {', '.join(inner)}")
    nets = [net for net in PORTS if net in table]
    lines = [f"* generated by `{WELLS_COMMAND}` from the n-wells that the layout draws",
             f".subckt ota_wells {' '.join(PORTS)}"]
    for net in nets:
        area, perimeter = table[net]
        lines.append(f"dw{net} vss {net} sky130_fd_pr__model__parasitic__diode_ps2nw area={area:.6g} pj={perimeter:.6g}"
                     f" $ the merged n-wells of {net} as drawn")
    return "\n".join(lines + [".ends ota_wells"]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 layout/ota.py")
    parser.add_argument("gds", nargs="?", default="build/gds/ota.gds")
    parser.add_argument("--wells", help="also write the n-well junctions of each port net here")
    options = parser.parse_args(argv)
    sheet = build("ota", FLOORPLAN, ARRAYS, PORTS)
    sheet.write(Path(options.gds))
    if options.wells:
        Path(options.wells).write_text(wells_netlist(sheet.well_table()))


if __name__ == "__main__":
    main(sys.argv[1:])
