"""Layout of the Khomet core: both metering stages and their common-centroid MIM array."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parent.parent

# Capacitor array, north row first: O is a CO unit (T over B), M a CM unit (S over vss),
# X a dummy with both plates on vss, D a CM unit whose bottom plate is the port dr.
ARRAY = """
X X X X X X
X D M M M X
X M O O M X
X M O O M X
X M M M M X
X X X X X X
"""
ROLES = {"O": ("t", "b"), "M": ("s", "vss"), "D": ("s", "dr"), "X": ("vss", "vss")}

# Device row, west to east: device, then its left, gate and right nets; taps and well groups
# between them. TMR sits beside TM2 in the same orientation for the threshold match.
ROW = [
    ("ptap", "vss"),
    ("TP1", "vss", "kp1", "s"),
    ("TM1", "s", "ramp", "t"),
    ("ptap", "vss"),
    ("TB", "vss", "kb", "b"),
    ("TBR", "b", "kc", "n"),
    ("TBH", "n", "kh_f_b", "m"),
    ("TD", "d", "kd", "vss"),
    ("ptap", "vss"),
    ("well", "vdd"),
    ("TH", "vdd", "kh_b", "s"),
    ("TR", "vs", "kr_b", "t"),
    ("TP2", "vdd", "kp2_b", "x"),
    ("ntap", "vdd"),
    ("well", "vb"),
    ("ntap", "vb"),
    ("TMR", "vb", "m", "m"),
    ("well", "x"),
    ("TM2", "x", "b", "d"),
    ("ntap", "x"),
]

# Bus tracks on Metal2, north first; ports run to the west edge and carry their labels.
# T, S and B each have a quiet track on both sides, because S jumps to vdd at the hold.
PORTS = ["ramp", "vs", "vb", "t", "s", "b", "x", "kp1", "kh_b", "kh_f_b", "kr_b", "kc", "kb", "kp2_b", "kd",
         "vdd", "vss", "dr"]
TRACKS = ["t", "vss", "s", "vdd", "b", "vb", "dr", "x", "d", "m", "n", "ramp", "vs", "kp1", "kh_b",
          "kh_f_b", "kr_b", "kc", "kb", "kp2_b", "kd"]

# layers
ACTIV, GATPOLY, NWELL, TGO = (1, 0), (5, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

# geometry, um
GAP = 5.0            # between MIM units; a 2 um TopMetal1 trunk keeps 1.64 um from both plates
MARGIN = 3.0         # vss Metal5 around the array, under the dummies' vias
TRUNK = 2.0
GUARD = 2.0          # vss ring around CO on TopMetal1, 1.78 um from the plates
GUARD_SPACE = 1.8    # from the ring's open ends to T's trunk
SPACE_M5 = 0.6       # wide Metal5 spacing
STRAP = 4.0
TRACK_PITCH, TRACK_WIDTH = 1.0, 0.5
RISER = 0.3
DEVICE_SPACE = 2.0
GROUP_SPACE = 3.5

SCALE = {"u": 1.0, "n": 1e-3}


def microns(value):
    return float(value[:-1]) * SCALE[value[-1]]


def block_sizes():
    """w and l of every device in the core's block files, which LVS compares."""
    sizes = {}
    for name in ("th_inv", "ref_gen", "out_pmos", "cap_array"):
        for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            params = dict(field.split("=") for field in fields if "=" in field)
            model = next(field for field in fields if "=" not in field and field.startswith(("sg13", "cap")))
            sizes[fields[0][1:]] = (model, params["w"], params["l"])
    return sizes


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.cells = {}
        self.pins = []       # (x, y, net): Metal3 risers from a device or tap up to the bus
        self.drops = []      # (x, y, net): Metal4 drops from the array down to the bus

    # drawing helpers
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.cells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def via(self, bottom, top, x, y, columns=2, rows=2):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns,
                                 "vn_rows": rows}, x, y)

    def label(self, layer, net, x, y):
        index = self.layout.layer(layer[0], 25)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(x, y)))

    # capacitor array
    def draw_array(self, sizes, x0, y0):
        rows = [line.split() for line in ARRAY.strip().splitlines()]
        unit = microns(sizes["CO1"][1])
        pitch = unit + GAP
        count = len(rows)
        width = len(rows[0])

        def corner(r, c):
            return x0 + MARGIN + c * pitch, y0 + MARGIN + (count - 1 - r) * pitch

        top_nets, bottom_nets = {}, {}
        for r, row in enumerate(rows):
            for c, role in enumerate(row):
                x, y = corner(r, c)
                self.pcell("cmim", {"w": sizes["CO1"][1], "l": sizes["CO1"][2]}, x, y)
                top_nets[r, c], bottom_nets[r, c] = ROLES[role]

        # exits: each signal net leaves south through the channel between two columns
        # nearest its lowest units, one net a layer in each channel
        exits = []
        taken = set()
        for net, layer, nets in [(n, TOPMETAL1, top_nets) for n in ("t", "s")] + \
                                [(n, METAL5, bottom_nets) for n in ("b", "dr")]:
            cells = [key for key, value in nets.items() if value == net]
            if not cells:
                continue
            lowest = max(r for r, _ in cells)
            centre = sum(c for r, c in cells if r == lowest) / sum(1 for r, _ in cells if r == lowest)
            channels = sorted(range(1, width), key=lambda k: (abs(k - 0.5 - centre), k))
            channel = next(k for k in channels if (k, layer) not in taken)
            taken.add((channel, layer))
            exits.append((net, layer, channel, lowest))

        def plate(r, c, layer):
            x, y = corner(r, c)
            inset = 0.28 if layer == TOPMETAL1 else -0.6
            return x + inset, y + inset, x + unit - inset, y + unit - inset

        def crossed(r, c, layer, net):
            # a strap across channel c (between columns c-1 and c) in row r meets another net's trunk
            return any(channel == c and layer == trunk_layer and other != net and r >= lowest
                       for other, trunk_layer, channel, lowest in exits)

        # straps between neighbours of one net; the bottom plates of a group close up whole
        for (r, c), net in top_nets.items():
            if net == "vss":
                continue
            xc, yc = corner(r, c)
            for dr, dc in ((0, 1), (1, 0)):
                if top_nets.get((r + dr, c + dc)) != net:
                    continue
                if dc and crossed(r, c + 1, TOPMETAL1, net):
                    continue
                a, b = plate(r, c, TOPMETAL1), plate(r + dr, c + dc, TOPMETAL1)
                if dc:
                    self.box(TOPMETAL1, a[2] - 0.5, yc + unit / 2 - STRAP / 2, b[0] + 0.5, yc + unit / 2 + STRAP / 2)
                else:
                    self.box(TOPMETAL1, xc + unit / 2 - STRAP / 2, b[3] - 0.5, xc + unit / 2 + STRAP / 2, a[1] + 0.5)

        # vss guard ring on TopMetal1 in the gaps around CO, open only where T's trunk leaves.
        # S jumps by up to 3 V at the hold, and the plates' edges coupled it into T.
        rows_t = [r for (r, _), net in top_nets.items() if net == "t"]
        columns_t = [c for (_, c), net in top_nets.items() if net == "t"]
        west = corner(0, min(columns_t))[0] - GAP / 2
        east = corner(0, max(columns_t))[0] + unit + GAP / 2
        south = corner(max(rows_t), 0)[1] - GAP / 2
        north = corner(min(rows_t), 0)[1] + unit + GAP / 2
        half = GUARD / 2
        guard = [(west - half, south - half, west + half, north + half),
                 (east - half, south - half, east + half, north + half),
                 (west - half, north - half, east + half, north + half)]
        left = west - half
        for net, layer, channel, lowest in sorted(exits, key=lambda entry: entry[2]):
            if net == "t":
                trunk = corner(0, channel)[0] - GAP / 2
                guard.append((left, south - half, trunk - TRUNK / 2 - GUARD_SPACE, south + half))
                left = trunk + TRUNK / 2 + GUARD_SPACE
        guard.append((left, south - half, east + half, south + half))
        for x1, y1, x2, y2 in guard:
            self.box(TOPMETAL1, x1, y1, x2, y2)
            xv, yv = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(TOPVIA1, xv - 0.21, yv - 0.21, xv + 0.21, yv + 0.21)

        signal_metal5 = []

        def metal5(x1, y1, x2, y2):
            self.box(METAL5, x1, y1, x2, y2)
            signal_metal5.append(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

        for (r, c), net in bottom_nets.items():
            if net == "vss":
                continue
            a = plate(r, c, METAL5)
            signal_metal5.append(db.DBox(*a))
            east, south = bottom_nets.get((r, c + 1)), bottom_nets.get((r + 1, c))
            if east == net:
                metal5(a[2], a[1], plate(r, c + 1, METAL5)[0], a[3])
            if south == net:
                metal5(a[0], plate(r + 1, c, METAL5)[3], a[2], a[1])
            if east == south == bottom_nets.get((r + 1, c + 1)) == net:
                metal5(a[2], plate(r + 1, c, METAL5)[3], plate(r, c + 1, METAL5)[0], a[1])

        # trunks down the channels, then via stacks to Metal4 below the array
        for net, layer, channel, lowest in exits:
            xc = corner(0, channel)[0] - GAP / 2
            yc = corner(lowest, channel)[1] + unit / 2
            nets = top_nets if layer == TOPMETAL1 else bottom_nets
            draw = metal5 if layer == METAL5 else lambda *box: self.box(TOPMETAL1, *box)
            for side in (channel - 1, channel):
                if nets[lowest, side] == net:
                    p = plate(lowest, side, layer)
                    edge = p[2] - 0.5 if side < channel else p[0] + 0.5
                    draw(edge, yc - STRAP / 2, xc, yc + STRAP / 2)
            if layer == TOPMETAL1:
                draw(xc - TRUNK / 2, yc + STRAP / 2, xc + TRUNK / 2, y0 - 8.0)
                self.via("Metal4", "TopMetal1", xc, y0 - 8.0)
                self.drops.append((xc, y0 - 8.0, net))
            else:
                # a Metal5 exit steps west so that its via stack clears the TopMetal1 one
                xd = xc - 3.0
                draw(xc - TRUNK / 2, yc + STRAP / 2, xc + TRUNK / 2, y0 - 2.0)
                draw(xd - TRUNK / 2, y0 - 2.0 - TRUNK, xc + TRUNK / 2, y0 - 2.0)
                draw(xd - TRUNK / 2, y0 - 2.0, xd + TRUNK / 2, y0 - 5.0)
                self.via("Metal4", "Metal5", xd, y0 - 5.0)
                self.drops.append((xd, y0 - 5.0, net))

        # vss sheet on Metal5 under the CM units and dummies, clear of every other bottom plate
        east = x0 + 2 * MARGIN + width * pitch - GAP
        north = y0 + 2 * MARGIN + count * pitch - GAP
        dbu = self.layout.dbu
        sheet = db.Region(db.DBox(x0, y0, east, north).to_itype(dbu))
        keep_out = db.Region([box.to_itype(dbu) for box in signal_metal5]).merged()
        sheet -= keep_out.sized(int(round(SPACE_M5 / dbu)))
        self.top.shapes(self.layout.layer(*METAL5)).insert(sheet)
        for x in (x0 + 1.0, east - 1.0):
            self.via("Metal4", "Metal5", x, y0 + 1.0)
            self.drops.append((x, y0 + 1.0, "vss"))

        # dummies: top plate down to the sheet through a TopVia1 beside the MIM
        for (r, c), net in top_nets.items():
            if net != "vss":
                continue
            x, y = corner(r, c)
            mid = unit / 2
            if r == count - 1:
                tab, via = (x + mid - 1, y + 0.5, x + mid + 1, y - 1.6), (x + mid, y - 0.9)
            elif r == 0:
                tab, via = (x + mid - 1, y + unit - 0.5, x + mid + 1, y + unit + 1.6), (x + mid, y + unit + 0.9)
            elif c == 0:
                tab, via = (x + 0.5, y + mid - 1, x - 1.6, y + mid + 1), (x - 0.9, y + mid)
            else:
                tab, via = (x + unit - 0.5, y + mid - 1, x + unit + 1.6, y + mid + 1), (x + unit + 0.9, y + mid)
            self.box(TOPMETAL1, *tab)
            self.box(TOPVIA1, via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)

    # device row
    def draw_mos(self, name, sizes, left, gate, right, x, y_top):
        model, w, l = sizes[name]
        kind = "nmosHV" if "nmos" in model else "pmosHV"
        width, length = microns(w), microns(l)
        y = y_top - width
        self.pcell(kind, {"w": w, "l": l}, x, y)
        active = 2 * 0.34 + length
        for net, xs in ((left, x + 0.15), (right, x + active - 0.15)):
            self.contact(xs, y_top - 0.35, net)

        # nmosHV and pmosHV draw no gate contact: poly out below the channel, then east on Metal3
        xg, yg = x + 0.34 + length / 2, y - 0.5
        self.box(GATPOLY, xg - length / 2, yg, xg + length / 2, y - 0.1)
        self.via("GatPoly", "Metal3", xg, yg)
        lane = x + active + 0.6
        self.box(METAL3, xg, yg - RISER / 2, lane + RISER / 2, yg + RISER / 2)
        self.pins.append((lane, yg, gate))
        return x + active + 0.6 + RISER / 2, (x - 0.62, y - 0.62, x + active + 0.62, y_top + 0.62)

    def draw_tap(self, kind, net, x, y_top):
        self.pcell(kind + "1", {"w": "1u", "l": "1u"}, x, y_top - 1.0)
        self.contact(x + 0.5, y_top - 0.5, net)
        # the well reaches 1.3 um past an ntap, so its buried layer lies inside the one
        # that the DRC deck derives from the well, and the two never leave a sliver
        return x + 1.0, (x - 1.3, y_top - 2.3, x + 2.3, y_top + 1.3)

    def contact(self, x, y, net):
        # a one-column stack; its Metal2 alone is under the minimum area
        self.via("Metal1", "Metal3", x, y, 1, 2)
        self.box(METAL2, x - 0.13, y - 0.35, x + 0.13, y + 0.35)
        self.pins.append((x, y, net))

    def draw_row(self, sizes, x0, y_top):
        x = x0
        wells = {}
        well = None
        for entry in ROW:
            kind = entry[0]
            if kind == "well":
                well = entry[1]
                x += GROUP_SPACE
                continue
            if kind in ("ptap", "ntap"):
                if kind == "ptap":
                    well = None
                x += DEVICE_SPACE
                x, extent = self.draw_tap(kind, entry[1], x, y_top)
            else:
                x += DEVICE_SPACE
                x, extent = self.draw_mos(kind, sizes, *entry[1:], x, y_top)
            if well:
                box = wells.get(well, extent)
                wells[well] = (min(box[0], extent[0]), min(box[1], extent[1]),
                               max(box[2], extent[2]), max(box[3], extent[3]))
        for box in wells.values():
            self.box(NWELL, *box)
        return x

    # bus
    def draw_bus(self, x0, y0):
        track_y = {net: y0 + (len(TRACKS) - 1 - i) * TRACK_PITCH for i, net in enumerate(TRACKS)}
        reach = {}
        for x, y, net in self.pins:
            self.box(METAL3, x - RISER / 2, y, x + RISER / 2, track_y[net])
            self.via("Metal2", "Metal3", x, track_y[net], 1, 1)

        # the array's drops land clear of every riser, since their stacks pass through Metal3
        ends = list(self.pins)
        for x, y, net in self.drops:
            landing = x
            while any(abs(landing - pin) < 1.0 for pin, _, _ in self.pins):
                landing += 0.5
            yt = track_y[net]
            self.box(METAL4, x - RISER / 2, y, x + RISER / 2, yt - RISER / 2)
            self.box(METAL4, min(x, landing) - RISER / 2, yt - RISER / 2, max(x, landing) + RISER / 2, yt + RISER / 2)
            self.via("Metal2", "Metal4", landing, yt, 1, 1)
            self.box(METAL3, landing - 0.15, yt - 0.3, landing + 0.15, yt + 0.3)
            ends.append((landing, yt, net))

        for x, _, net in ends:
            xs = reach.setdefault(net, [x, x])
            xs[0], xs[1] = min(xs[0], x), max(xs[1], x)
        for net, (west, east) in reach.items():
            if net in PORTS:
                west = x0
            self.box(METAL2, west - 0.3, track_y[net] - TRACK_WIDTH / 2, east + 0.3, track_y[net] + TRACK_WIDTH / 2)
            if net in PORTS:
                self.label(METAL2, net, x0 + 0.2, track_y[net])
        for net in PORTS:
            if net not in reach and net != "dr":
                raise SystemExit(f"core.py: port {net} is not drawn")


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/core.gds")
    sizes = block_sizes()
    core = Core()

    y_top = 10.0
    core.draw_row(sizes, 0.0, y_top)
    bus_y = y_top + 2.0
    array_y = bus_y + len(TRACKS) * TRACK_PITCH + 5.0
    core.draw_array(sizes, 0.0, array_y)
    core.draw_bus(0.0, bus_y)

    # one thick-oxide region over the whole device row
    row = core.region(ACTIV).bbox().to_dtype(core.layout.dbu)
    core.box(TGO, row.left - 1.0, row.bottom - 1.5, row.right + 1.0, row.top + 1.0)

    output.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(output))


if __name__ == "__main__":
    main()
