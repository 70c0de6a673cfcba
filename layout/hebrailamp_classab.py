import math
import klayout.db as kdb

# SIZES
# Device: (total width um, length um, fingers), as in the schematic.
SIZES = {
    'MOP': (400, 0.4, 50),
    'MON': (190, 0.5, 19),
    'MABP': (60, 0.5, 6),
    'MABN': (20, 0.5, 2),
    'MFP': (60, 0.5, 6),
    'MFN': (20, 0.5, 2),
    'MDP1': (8, 0.4, 1),
    'MDP2': (12, 0.5, 1),
    'MDPS': (10, 2, 1),
    'MDN1': (3.75, 0.5, 1),
    'MDN2': (4, 0.5, 1),
    'MDNS': (10, 2, 1),
    'MDN1F': (7, 2, 1),
    'MDN2F': (4, 0.5, 1),
    'MDNSF': (10, 2, 1),
    'MCN': (3, 1, 1),
    'MCNS': (3.4, 4, 1),
    'MCP': (3, 1, 1),
    'MCPS': (3.4, 4, 1),
    'MSP': (0.5, 0.4, 1),
    'MSN': (0.5, 0.5, 1),
    'MRD': (0.5, 0.5, 1),
    'MSD': (1, 0.5, 2),
    'MSM': (2, 0.5, 4),
    'MRF': (0.5, 0.5, 1),
    'MRFD': (0.5, 0.5, 1),
    'MRP': (11, 0.5, 22),
    'MCPD': (0.5, 0.4, 1),
    'MCLP': (6, 0.4, 2),
    'MRN': (11, 0.5, 22),
    'MEN': (8, 0.5, 1),
    'MENM': (8, 0.5, 1),
    'MCND': (0.5, 0.5, 1),
    'MCLN': (5, 0.5, 1),
    'MSGP': (0.5, 0.5, 1),
    'MSGN': (0.5, 0.5, 1),
    'MSDP': (0.5, 0.5, 1),
    'MSDN': (0.5, 0.5, 1),
    'MSDF': (0.5, 0.5, 1),
}

# Net widths of the metal that carries the output current
POWER = {'out': 4.0, 'vddo': 4.0, 'vsso': 4.0}
PORTS = ['vdd', 'vss', 'vddo', 'vsso', 'enable', 'enb', 'blim', 'bp', 'bn', 'flp', 'fln', 'gp', 'gn', 'out']

# RULES (um)
VIA = 0.19
VIA_PITCH = 0.48              # 0.29 space, the larger array spacing
SIGNAL = 0.5                  # Metal3 drops and Metal4 lines
SPACE = 0.6                   # between nets on Metal2 to Metal4, above every wide-metal space
BAND = 0.3                    # least Metal2 band that holds a row of Via1
GAP = 4.0                     # diffusion islands in one well or in the substrate
WELL_GAP = 3.7                # islands in wells of different nets: nBuLay of the ties 3.2 apart (NBL.c)
TAP_RISE = 1.4                # tap strip above the tallest finger of a row

layout = kdb.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('hebrailamp_classab')

LAYERS = {
    'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0), 'tgo': (44, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0), 'v3': (49, 0),
    'm4': (50, 0), 'm4pin': (50, 2), 'm4text': (50, 25), 'v4': (66, 0),
    'm5': (67, 0), 'm5pin': (67, 2), 'm5text': (67, 25),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pieces = []                   # (net, Metal2 box, preferred x of its drop)


def grid(value):
    return round(value * 200) / 200


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(kdb.DBox(grid(x0), grid(y0), grid(x1), grid(y1)))


vias = {}                     # layer: via centres in nm


def via_array(name, x0, y0, x1, y1, margin=0.06):
    nx = max(1, int((x1 - x0 - 2 * margin - VIA) / VIA_PITCH) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - VIA) / VIA_PITCH) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            x = grid(cx + (i - (nx - 1) / 2) * VIA_PITCH)
            y = grid(cy + (j - (ny - 1) / 2) * VIA_PITCH)
            vias.setdefault(name, []).append((round(x * 1000), round(y * 1000)))


def place_vias():
    """Arrays that overlap on one net would break the via spacing: keep the first of each clash."""
    reach = round(VIA_PITCH * 1000)
    for name, centres in vias.items():
        kept = {}
        for x, y in centres:
            key = (x // reach, y // reach)
            near = [kept_xy for dx in (-1, 0, 1) for dy in (-1, 0, 1)
                    for kept_xy in kept.get((key[0] + dx, key[1] + dy), [])]
            if any(abs(x - kx) < reach and abs(y - ky) < reach for kx, ky in near):
                continue
            kept.setdefault(key, []).append((x, y))
            half = round(VIA * 500)
            top.shapes(layer[name]).insert(kdb.Box(x - half, y - half, x + half, y + half))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, 'SG13_dev', params)
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))


def snap(value):
    return round(value / 0.01) * 0.01


# ISLANDS
class Island:
    """One PCell row of fingers: cols holds the net of each diffusion column, gates the net of
    each finger (None for a dummy, tied to the columns on both sides)."""

    def __init__(self, kind, wf, l, cols, gates, well=None, bands=None):
        self.kind, self.wf, self.l = kind, snap(wf), l
        self.cols, self.gates, self.well = cols, gates, well
        self.bands = bands or list(dict.fromkeys(cols))
        self.pitch = 0.38 + l
        self.width = 0.3 + len(gates) * self.pitch

        # A finger too narrow for its bands puts them above the diffusion, on longer Metal1 columns.
        count = len(self.bands)
        self.inside = (self.wf - 0.4 - (count - 1) * SPACE) / count >= BAND
        self.height = self.wf if self.inside else self.wf + 0.3 + count * BAND + (count - 1) * SPACE + 0.1
        assert self.inside or all(self.gates), 'a narrow island has no dummies'

    def draw(self, x0, yb, ext_left, ext_right):
        ng, wf, l, pitch = len(self.gates), self.wf, self.l, self.pitch
        name = 'pmosHV' if self.kind == 'p' else 'nmosHV'
        pcell(name, {'w': f'{snap(wf * ng):.3f}u', 'l': f'{l}u', 'ng': str(ng)}, x0, yb)
        col_x = [x0 + 0.15 + i * pitch for i in range(ng + 1)]
        poly_x = [x0 + 0.34 + i * pitch for i in range(ng)]
        x1 = x0 + self.width

        # source and drain bands
        count = len(self.bands)
        if self.inside:
            height, base = (wf - 0.4 - (count - 1) * SPACE) / count, yb + 0.2
        else:
            height, base = BAND, yb + wf + 0.3
        for cx in col_x:
            rect('m1', cx - 0.14, yb, cx + 0.14, yb + self.height)
        for index, net in enumerate(self.bands):
            y0 = base + index * (height + SPACE)
            y1 = y0 + height
            for cx, col_net in zip(col_x, self.cols):
                if col_net == net:
                    via_array('v1', cx - 0.14, y0, cx + 0.14, y1, margin=0.045)
            left = x0 - (ext_left if index == 0 else 0)
            right = x1 + (ext_right if index == count - 1 else 0)
            rect('m2', left, y0, right, y1)
            prefer = left if index == 0 else right if index == count - 1 else (left + right) / 2
            pieces.append((net, kdb.DBox(left, y0, right, y1), prefer))

        # gate bar below the fingers
        real = [i for i, net in enumerate(self.gates) if net]
        gate_nets = {self.gates[i] for i in real}
        assert len(gate_nets) == 1, gate_nets
        bar_left = x0 if real[0] == 0 else poly_x[real[0] - 1] + l + 0.25
        bar_right = x1 if real[-1] == ng - 1 else poly_x[real[-1] + 1] - 0.25
        rect('poly', bar_left, yb - 0.68, bar_right, yb - 0.18)
        via_x0, via_x1 = bar_left + 0.08, bar_right - 0.08
        contacts = max(1, int((via_x1 - via_x0 - 0.16) / 0.36) + 1)
        for k in range(contacts):
            cx = (via_x0 + via_x1) / 2 + (k - (contacts - 1) / 2) * 0.36
            rect('cont', cx - 0.08, yb - 0.52, cx + 0.08, yb - 0.36)
        rect('m1', bar_left, yb - 0.64, bar_right, yb - 0.24)
        via_array('v1', bar_left, yb - 0.64, bar_right, yb - 0.24, margin=0.05)
        left, right = bar_left - ext_left, bar_right + ext_right
        rect('m2', left, yb - 0.64, right, yb - 0.24)
        pieces.append((gate_nets.pop(), kdb.DBox(left, yb - 0.64, right, yb - 0.24), (left + right) / 2))

        # dummy fingers: gate tied over the top to both neighbouring columns
        for i, net in enumerate(self.gates):
            if net:
                continue
            assert self.cols[i] == self.cols[i + 1]
            px = poly_x[i]
            rect('poly', px, yb + wf, px + l, yb + wf + 0.63)
            rect('cont', px + l / 2 - 0.08, yb + wf + 0.4, px + l / 2 + 0.08, yb + wf + 0.56)
            rect('m1', col_x[i] - 0.14, yb + wf - 0.3, col_x[i + 1] + 0.14, yb + wf + 0.66)
        return x1


def split(total, parts):
    base = total // parts
    return [base + (1 if k < total - base * parts else 0) for k in range(parts)]


def fingers(count, net_a, net_b):
    return [net_a if i % 2 == 0 else net_b for i in range(count + 1)]


def device(name, kind, d, g, s, well=None):
    w, l, ng = SIZES[name]
    return Island(kind, w / ng, l, fingers(ng, s, d), [g] * ng, well, [s, d])


def pair_islands(name_a, name_b, kind, nets_a, nets_b, wells=(None, None)):
    """ABBA islands of two devices, each split in two mirrored halves, dummies at the ends."""
    islands = []
    for index, (name, (d, g, s), well) in enumerate(
            [(name_a, nets_a, wells[0]), (name_b, nets_b, wells[1]),
             (name_b, nets_b, wells[1]), (name_a, nets_a, wells[0])]):
        w, l, ng = SIZES[name]
        count = math.ceil(ng / 2)
        cols, gates = fingers(count, s, d), [g] * count
        if index >= 2:
            cols = cols[::-1]
        if index == 0:
            cols, gates = [cols[0]] + cols, [None] + gates
        if index == 3:
            cols, gates = cols + [cols[-1]], gates + [None]
        islands.append(Island(kind, w / (2 * count), l, cols, gates, well, [s, d]))
    return islands


def output_halves(name, kind, d, g, s, well, inner):
    w, l, ng = SIZES[name]
    left, right = split(ng, 2)
    return ([Island(kind, w / ng, l, fingers(left, s, d), [g] * left, well, [s, d])] + inner +
            [Island(kind, w / ng, l, fingers(right, s, d), [g] * right, well, [s, d])])


def family(kind, gate, source, members):
    """One island of unit fingers on one gate: the first member's single drain at the left end, the
    others taking shared drain columns in turn, and an odd finger count ending at the right."""
    first, rest = members[0], members[1:]
    l = SIZES[first[0]][1]
    shared = []
    for name, drain in rest:
        ng = SIZES[name][2]
        shared += [drain] * (ng // 2)
    ends = [drain for name, drain in rest if SIZES[name][2] % 2]
    assert SIZES[first[0]][2] == 1 and len(ends) <= 1
    order = []
    for index in range(len(shared)):
        pick = shared[index // 2] if index % 2 == 0 else shared[len(shared) - 1 - index // 2]
        order.append(pick)
    cols = [first[1], source]
    for drain in order:
        cols += [drain, source]
    cols += ends
    ng = len(cols) - 1
    return Island(kind, SIZES[first[0]][0], l, cols, [gate] * ng, None,
                  [source] + list(dict.fromkeys(cols[:1] + order + ends)))


# ROWS
def row_gaps(islands, kind):
    return [WELL_GAP if kind == 'p' and a.well != b.well else GAP for a, b in zip(islands, islands[1:])]


def row_width(islands, kind):
    return sum(island.width for island in islands) + sum(row_gaps(islands, kind))


def draw_row(islands, yb, kind, x):
    gaps = row_gaps(islands, kind)
    extents = []
    for index, island in enumerate(islands):
        ext_left = gaps[index - 1] / 2 - SPACE / 2 if index > 0 else 1.0
        ext_right = gaps[index] / 2 - SPACE / 2 if index < len(gaps) else 1.0
        x1 = island.draw(x, yb, ext_left, ext_right)
        extents.append((x, x1))
        if index < len(gaps):
            x = x1 + gaps[index]
    tallest = max(island.height for island in islands)
    tap_y = yb + tallest + TAP_RISE
    row_x0, row_x1 = extents[0][0], extents[-1][1]
    rect('tgo', row_x0 - 0.62, yb - 1.0, row_x1 + 0.62, yb + tallest + 1.0)

    # taps: one strip across an NMOS row, one per well in a PMOS row
    groups = []
    for island, (x0, x1) in zip(islands, extents):
        if groups and kind == 'p' and groups[-1][0] == island.well:
            groups[-1][2] = x1
        else:
            groups.append([island.well, x0, x1])
    if kind == 'n':
        groups = [['vss', row_x0, row_x1]]
    for net, x0, x1 in groups:
        tap = 'ntap1' if kind == 'p' else 'ptap1'
        pcell(tap, {'w': f'{snap(x1 - x0):.3f}u', 'l': '1u'}, x0, tap_y)
        via_array('v1', x0 + 0.2, tap_y + 0.25, x1 - 0.2, tap_y + 0.75, margin=0.05)
        rect('m2', x0 + 0.08, tap_y + 0.17, x1 - 0.08, tap_y + 0.83)
        pieces.append((net, kdb.DBox(x0 + 0.08, tap_y + 0.17, x1 - 0.08, tap_y + 0.83), (x0 + x1) / 2))
        if kind == 'p':
            rect('nwell', x0 - 0.62, yb - 0.62, x1 + 0.62, tap_y + 1.62)
    row_spans.append((yb - 0.7, tap_y + 1.0))
    return tap_y + 1.0


# FLOORPLAN
# Bottom to top: MON with its loop device, its sense copy and the gn switch inside; the small
# NMOS of the loops; the NMOS of the current limit and the stack switches; the PMOS of the same;
# the small PMOS of the loops; MOP with the same kinds of devices inside. Each limit compares on
# a node (cp, cn) whose devices sit together in the two middle rows, because the capacitance there
# sets the limit's overshoot; the sense copies' drains (sp, sn) end in diodes and may run long.
row_n1 = output_halves('MON', 'n', 'out', 'gn', 'vsso', None,
                       [device('MDN1', 'n', 'dn1', 'dn1', 'vss'), device('MSN', 'n', 'sn', 'gn', 'vsso'),
                        device('MSGN', 'n', 'gn', 'enb', 'vsso')])
row_n2 = (pair_islands('MABN', 'MFN', 'n', ('gp', 'dn2', 'gn'), ('flp', 'dn2f', 'fln')) +
          [device('MDN2', 'n', 'dn2', 'dn2', 'dn1'), device('MDPS', 'n', 'dp2', 'bn', 'vss'),
           device('MDN1F', 'n', 'dn1f', 'dn1f', 'vss'), device('MDN2F', 'n', 'dn2f', 'dn2f', 'dn1f'),
           device('MCN', 'n', 'dn2', 'out', 'cns'), device('MCNS', 'n', 'cns', 'bn', 'vss')])
row_n3 = [device('MSDN', 'n', 'dn2', 'enb', 'vss'),
          device('MSDF', 'n', 'dn2f', 'enb', 'vss'),
          device('MSM', 'n', 'cp', 'sp', 'vss'),
          device('MSD', 'n', 'sp', 'sp', 'vss'),
          family('n', 'blim', 'vss', [('MRD', 'blim'), ('MRF', 'rf')]),
          device('MRN', 'n', 'cn', 'blim', 'vss'),
          device('MCND', 'n', 'cn', 'cn', 'vss'),
          device('MCLN', 'n', 'gn', 'cn', 'vss')]
row_p3 = [device('MSDP', 'p', 'dp2', 'enable', 'vdd', 'vdd'),
          device('MRFD', 'p', 'rf', 'rf', 'vdd', 'vdd'),
          device('MRP', 'p', 'cp', 'rf', 'vdd', 'vdd'),
          device('MCPD', 'p', 'cp', 'cp', 'vdd', 'vdd'),
          device('MCLP', 'p', 'gp', 'cp', 'vdd', 'vdd'),
          device('MENM', 'p', 'cn', 'sn', 'vdd', 'vdd'),
          device('MEN', 'p', 'sn', 'sn', 'vdd', 'vdd')]
row_p2 = ([device('MDP2', 'p', 'dp2', 'dp2', 'dp1', 'dp1')] +
          pair_islands('MABP', 'MFP', 'p', ('gn', 'dp2', 'gp'), ('fln', 'dp2', 'flp'), ('gp', 'flp')) +
          [device('MDNS', 'p', 'dn2', 'bp', 'vdd', 'vdd'), device('MDNSF', 'p', 'dn2f', 'bp', 'vdd', 'vdd'),
           device('MCP', 'p', 'dn2', 'out', 'cps', 'vdd'), device('MCPS', 'p', 'cps', 'bp', 'vdd', 'vdd')])
row_p1 = output_halves('MOP', 'p', 'out', 'gp', 'vddo', 'vddo',
                       [device('MDP1', 'p', 'dp1', 'dp1', 'vdd', 'vdd'), device('MSP', 'p', 'sp', 'gp', 'vddo', 'vddo'),
                        device('MSGP', 'p', 'gp', 'enable', 'vddo', 'vddo')])

# Metal4 lines run in the channels between rows.
CHANNEL = 6.0
rows = [(row_n1, 'n'), (row_n2, 'n'), (row_n3, 'n'), (row_p3, 'p'), (row_p2, 'p'), (row_p1, 'p')]
span = max(row_width(islands, kind) for islands, kind in rows)
row_spans = []
y = 0.0
for islands, kind in rows:
    y = draw_row(islands, y, kind, (span - row_width(islands, kind)) / 2) + CHANNEL
edges = [row_spans[0][0] - CHANNEL] + [edge for row in row_spans for edge in row] + [row_spans[-1][1] + CHANNEL]
channels = [(edges[k] + 0.3, edges[k + 1] - 0.3) for k in range(0, len(edges), 2)]


# ROUTING
# Every Metal2 piece drops on Metal3 to one Metal4 line of its net.
def width(net):
    return POWER.get(net, SIGNAL)


def clear(box, boxes, own=()):
    for other in own:
        if not box.overlaps(other) and box.enlarged(0.3, 0.3).overlaps(other):
            return False
    for other in boxes:
        space = 0.3 if min(box.width(), box.height()) <= 1 and min(other.width(), other.height()) <= 1 else SPACE
        if box.enlarged(space - 1e-4, space - 1e-4).overlaps(other):
            return False
    return True


nets, prefer = {}, {}
for net, box, x in pieces:
    nets.setdefault(net, []).append(box)
    prefer[box] = x
fixed_lines, fixed_drops = [], []

# The output crosses the middle rows on Metal5: one strip on each side joins a MOP half to the
# MON half below it, and a bar joins the two strips.
# The correction devices' gates join the output on a Metal4 line of their own, which reaches
# across to the nearer strip.
out_pieces = nets.pop('out')
outer_rows = (row_spans[0], row_spans[-1])
outer = [box for box in out_pieces if any(low <= box.bottom <= high for low, high in outer_rows)]
mon_left, mon_right, mop_left, mop_right = outer
nets['out_gate'] = [box for box in out_pieces if box not in outer]
all_pieces = [('out_gate' if net == 'out' and box in nets['out_gate'] else net, box)
              for net, box, _ in pieces]


def crossings(net, yc):
    """How much of other nets' Metal2 the drops to a line at yc would cross, each piece
    weighted by the share of the dropping piece that it shadows."""
    cost = 0.0
    for piece in nets[net]:
        y0, y1 = min(piece.top, yc), max(piece.bottom, yc)
        for other, box in all_pieces:
            if other != net and box.top > y0 and box.bottom < y1:
                shadow = min(piece.right, box.right) - max(piece.left, box.left)
                if shadow > 0:
                    cost += shadow / piece.width()
    return cost


strips = []
for low, high in [(mon_left, mop_left), (mon_right, mop_right)]:
    x0, x1 = max(low.left, high.left), min(low.right, high.right)
    xc, half = (x0 + x1) / 2, min(POWER['out'], x1 - x0 - 0.2) / 2
    for piece in (low, high):
        box = kdb.DBox(xc - half, piece.bottom, xc + half, piece.top)
        for name in ('v2', 'v3', 'v4'):
            via_array(name, box.left, box.bottom, box.right, box.top)
        rect('m3', box.left, box.bottom, box.right, box.top)
        rect('m4', box.left, box.bottom, box.right, box.top)
        fixed_drops.append(('out', box))
        fixed_lines.append(box)
    strips.append(kdb.DBox(xc - half, low.bottom, xc + half, high.top))
bar_y = (strips[0].bottom + strips[0].top) / 2
bar = kdb.DBox(strips[0].left, bar_y - POWER['out'] / 2, strips[1].right, bar_y + POWER['out'] / 2)
for box in strips + [bar]:
    rect('m5', box.left, box.bottom, box.right, box.top)
rect('m5pin', bar.left, bar.bottom, bar.right, bar.top)
top.shapes(layer['m5text']).insert(kdb.DText('out', kdb.DTrans(bar.center().x, bar.center().y)))


def route_net(net, line_boxes, drops):
    """Line and drops of one net, or None where no channel height lets every drop through."""
    boxes = nets[net]
    x0, x1 = min(b.left for b in boxes), max(b.right for b in boxes)
    if net in straps:
        x0, x1 = min(x0, straps[net].left), max(x1, straps[net].right)
    half = width(net) / 2
    for yc in heights[net]:
        line = kdb.DBox(x0, yc - half, x1, yc + half)
        if not clear(line, line_boxes):
            continue
        placed = []
        others = [box for other, box in drops if other != net]
        # long drops first, because they cross the most pieces of other nets
        for piece in sorted(boxes, key=lambda b: -abs(yc - b.center().y)):
            # a small device's piece of a power net takes a drop of half its width
            span = min(width(net), piece.width() - 0.1, max(SIGNAL, piece.width() / 2))
            low, high = piece.left + span / 2 + 0.05, piece.right - span / 2 - 0.05
            candidates = [low + k * 0.05 for k in range(int((high - low) / 0.05) + 1)] or [piece.center().x]
            candidates.sort(key=lambda x: abs(x - prefer[piece]))
            y0, y1 = min(piece.bottom, line.bottom), max(piece.top, line.top)
            for xc in candidates:
                box = kdb.DBox(xc - span / 2, y0, xc + span / 2, y1)
                if clear(box, others, [drop for drop, _ in placed]):
                    placed.append((box, piece))
                    break
            else:
                break
        else:
            left = min(box.left for box, _ in placed)
            right = max(box.right for box, _ in placed)
            if right - left < 2.0:
                left, right = (left + right) / 2 - 1.0, (left + right) / 2 + 1.0
            if net in straps:
                left, right = min(left, straps[net].left), max(right, straps[net].right)
            return kdb.DBox(left, line.bottom, right, line.top), placed
    return None


# STRAPS
# A net whose line reaches across to a Metal5 strip of the output and meets it through Via4.
gate_x = sum(b.center().x for b in nets['out_gate']) / len(nets['out_gate'])
straps = {'out_gate': min(strips, key=lambda strip: abs(strip.center().x - gate_x))}

heights = {}
for net, boxes in nets.items():
    target = sum(b.center().y for b in boxes) / len(boxes)
    half = width(net) / 2
    options = [low + half + k * 0.05 for low, high in channels for k in range(int((high - low - 2 * half) / 0.05) + 1)]
    heights[net] = sorted(options, key=lambda yc: (round(crossings(net, yc), 1), abs(yc - target)))

# A net that finds no way is moved to the front and the routing starts again.
order = sorted(nets, key=lambda n: (-width(n), n))
for attempt in range(100):
    line_boxes, drops, routes = list(fixed_lines), list(fixed_drops), {}
    for net in order:
        route = route_net(net, line_boxes, drops)
        if route is None:
            order.remove(net)
            order.insert(0, net)
            break
        routes[net] = route
        line_boxes.append(route[0])
        drops.extend((net, box) for box, _ in route[1])
    else:
        break
else:
    raise RuntimeError(f'no routing after {attempt + 1} orders')

for net, (line, placed) in routes.items():
    rect('m4', line.left, line.bottom, line.right, line.top)
    for box, piece in placed:
        rect('m3', box.left, box.bottom, box.right, box.top)
        via_array('v2', box.left, piece.bottom, box.right, piece.top)
        via_array('v3', box.left, line.bottom, box.right, line.top)
    if net in straps:
        via_array('v4', max(line.left, straps[net].left), line.bottom,
                  min(line.right, straps[net].right), line.top)
    if net in PORTS:
        rect('m4pin', line.left, line.bottom, line.right, line.top)
        top.shapes(layer['m4text']).insert(kdb.DText(net, kdb.DTrans(line.center().x, line.center().y)))

missing = set(PORTS) - set(routes) - {'out'}
assert not missing, missing

place_vias()
bbox = top.dbbox()
print(f'hebrailamp_classab: {bbox.width():.2f} x {bbox.height():.2f} um')
layout.write(out)
