"""Draw the matched core blocks (arnbg_qarray, arnbg_rnet, arnbg_squarer) from the IHP PCells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

ROOT = Path(__file__).resolve().parent.parent

ACTIV, GATPOLY, CONT, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

GRID = 0.005
TRACK_PITCH = 1.0
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One top cell with its own shapes, PCell instances and wiring."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.variants = {}
        self.pins = []
        self.spines = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def place(self, name, params, x, y):
        # IHP PCells must be built one variant at a time, so each variant is made once
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        variant = self.variants[key]
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return variant

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def pin(self, x, y, net, channel):
        """A terminal at (x, y) on Metal1, joined by a vertical stub to its net's track in a channel."""
        self.pins.append((snap(x), snap(y), net, channel))

    def route(self, channels, spine_right, ports, extra_spines=()):
        """Tracks on Metal2, stubs and spines on Metal1.

        channels maps a channel name to (y of its first track, +1 or -1 for the
        direction in which further tracks are stacked). Nets with tracks in more
        than one channel get a vertical spine left of spine_right."""
        nets_by_channel = {}
        for x, y, net, channel in self.pins:
            nets_by_channel.setdefault(channel, {}).setdefault(net, []).append(x)

        channel_count = {}
        for nets in nets_by_channel.values():
            for net in nets:
                channel_count[net] = channel_count.get(net, 0) + 1
        spine_nets = sorted(net for net, count in channel_count.items() if count > 1)
        spine_nets += [net for net in extra_spines if net not in spine_nets]
        for index, net in enumerate(spine_nets):
            self.spines[net] = snap(spine_right - index * TRACK_PITCH)

        # pack tracks: nets without a spine share a track where their spans leave a gap
        track_y = {}
        for channel, nets in nets_by_channel.items():
            first, direction = channels[channel]
            spans = []
            for net, xs in nets.items():
                left = self.spines.get(net, min(xs))
                spans.append((left - 0.3, max(xs) + 0.3, net))
            ends = []
            for left, right, net in sorted(spans):
                for index, end in enumerate(ends):
                    if end + 1.0 < left:
                        ends[index] = right
                        break
                else:
                    index = len(ends)
                    ends.append(right)
                y = snap(first + direction * index * TRACK_PITCH)
                track_y[channel, net] = y
                self.box(METAL2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

        for x, y, net, channel in self.pins:
            target = track_y[channel, net]
            self.box(METAL1, x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, target)
            self.via1(x, target)

        for net, x in self.spines.items():
            ys = [y for (channel, name), y in track_y.items() if name == net]
            self.box(METAL1, x - STUB_WIDTH / 2, min(ys) - 0.2, x + STUB_WIDTH / 2, max(ys) + 0.2)
            for y in ys:
                self.via1(x, y)

        for net in ports:
            if net in self.spines:
                ys = [y for (channel, name), y in track_y.items() if name == net]
                self.label(METAL1, net, self.spines[net], (min(ys) + max(ys)) / 2)
            else:
                channel, y = next((c, y) for (c, name), y in track_y.items() if name == net)
                x = min(px for px, py, name, ch in self.pins if name == net and ch == channel)
                self.label(METAL2, net, x, y)


# arnbg_qarray

NPN = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
NPN_PITCH_X = 7.2
NPN_PITCH_Y = 7.8
SITE_GAP = 2.4


def draw_qarray(layout):
    block = Block(layout, "arnbg_qarray")
    # sites of 3 x 3 instances, with a ring of dummies around the array
    places = range(-1, 10)
    columns = {c: c * NPN_PITCH_X + (c // 3) * SITE_GAP for c in places}
    rows = {r: r * NPN_PITCH_Y for r in places}

    # Q1 fills the centre site, Q2 the eight around it
    for r, y in rows.items():
        for c, x in columns.items():
            block.place("npn13G2", NPN, x, y)
            if r in (-1, 9) or c in (-1, 9):
                # dummy: collector, base and emitter shorted on Metal1
                block.box(METAL1, x - 0.35, y - 1.26, x + 0.35, y + 1.25)
                continue
            net = "a" if (r // 3, c // 3) == (1, 1) else "b2"
            # collector bar on top, base bar below; both go to the same net
            block.pin(x + 0.45, y + 1.13, net, f"above{r}")
            block.pin(x - 0.45, y - 1.14, net, f"below{r}")

    # substrate ties between the sites and between the array and its dummies
    middle = (NPN_PITCH_X + SITE_GAP) / 2 - 0.5
    tie_xs = [columns[c] + middle for c in (-1, 2, 5, 8)]
    bottom, top = rows[-1] - 4.0, rows[9] + 4.5
    for x in tie_xs:
        block.place("ptap1", {"w": "1u", "l": f"{top - bottom:.3f}u"}, x, bottom)

    # emitters: one Metal1 line a row, joined to the ties, which are vss
    left, right = columns[-1] - 0.35, columns[9] + 0.35
    for y in rows.values():
        block.box(METAL1, left, y - 0.3, right, y + 0.3)

    channels = {}
    for r in range(9):
        channels[f"above{r}"] = (rows[r] + 2.0, +1)
        channels[f"below{r}"] = (rows[r] - 2.0, -1)
    block.route(channels, spine_right=left - 3.4, ports=["a", "b2"])
    block.label(METAL1, "vss", tie_xs[-1] + 0.5, (bottom + top) / 2)
    return block


# arnbg_rnet

RES_PITCH = 2.4


def read_resistors(path):
    """(name, node 1, node 2, l in um) for every rppd of the schematic, in order."""
    resistors = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "rppd" in fields:
            length = re.search(r"\bl=([\d.]+)u", line)
            if not length:
                raise SystemExit(f"{path}: no l= in '{line}'")
            resistors.append((fields[0], fields[1], fields[2], float(length.group(1))))
    return resistors


def draw_rnet(layout, schematic):
    block = Block(layout, "arnbg_rnet")
    resistors = {name: (n1, n2, length) for name, n1, n2, length in read_resistors(schematic)}

    def chain(prefix):
        units = [name for name in resistors if name == prefix or name.startswith(prefix + "_")]
        if not units:
            raise SystemExit(f"{schematic}: no resistor {prefix}")
        return units

    # Common-centroid row: the half below runs from the outside in and is mirrored, so
    # R1A, R1B, R3 and each switched leg share the row's centre. R1A and R1B stand as
    # ABBA around R3 in each half. The always-on leg and its three short segments have
    # one unit each and fill the middle, which puts the leg half a pitch off the centre.
    half = ["xr2l3", "xr2l4", "xr2l3", "xr2l5", "xr2l3", "xr2l4", "xr2l3",
            "xr1a", "xr1b", "xr3", "xr1b", "xr1a"]
    middle = ["xr2s1", "xr2s0", "xr2f", "xr2s2"]
    groups = half + middle + half[::-1]
    for prefix in dict.fromkeys(groups):
        if len(chain(prefix)) != groups.count(prefix):
            raise SystemExit(f"{schematic}: {prefix} has {len(chain(prefix))} units, "
                             f"the row has {groups.count(prefix)} places")
    units = {prefix: iter(chain(prefix)) for prefix in groups}
    order = ["dummy_a"] + [next(units[prefix]) for prefix in groups] + ["dummy_b"]
    unplaced = set(resistors) - set(order)
    if unplaced:
        raise SystemExit(f"{schematic}: no place in the row for {', '.join(sorted(unplaced))}")
    dummy_length = {"dummy_a": resistors[order[1]][2], "dummy_b": resistors[order[-2]][2]}

    # Every unit stands on y = 0. Units are visited in netlist order, whatever their
    # place, and a unit keeps the side that its first node already has, so a chain
    # with an even count of units starts and ends at the bottom.
    place = {name: index for index, name in enumerate(order)}
    side = {}
    tallest = 0.0
    for name in ["dummy_a", "dummy_b", *resistors]:
        x = place[name] * RES_PITCH
        if name.startswith("dummy"):
            length, low, high = dummy_length[name], "vss", "vss"
        else:
            n1, n2, length = resistors[name]
            low, high = (n2, n1) if side.get(n1) == "top" else (n1, n2)
            side.setdefault(low, "bottom")
            side.setdefault(high, "top")
        block.place("rppd", {"w": "1u", "l": f"{length:g}u", "b": 0}, x, 0)
        block.pin(x + 0.5, -0.28, low, "bottom")
        block.pin(x + 0.5, length + 0.28, high, "top")
        tallest = max(tallest, length)

    # substrate ties at both ends of the row
    for x in (-3.0, len(order) * RES_PITCH + 0.6):
        block.place("ptap1", {"w": "1u", "l": f"{tallest:g}u"}, x, 0)
        block.pin(x + 0.5, tallest / 2, "vss", "bottom")

    channels = {"bottom": (-2.0, -1), "top": (tallest + 2.0, +1)}
    block.route(channels, spine_right=-4.5,
                ports=["a", "b", "b2", "s0", "s1", "s2", "l3", "l4", "l5", "vref", "vss"])
    return block


# arnbg_squarer

def read_mos(path):
    """Instances of sg13_hv MOS devices, grouped by name without the _N suffix."""
    groups = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        if fields[5] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        sizes = dict(re.findall(r"\b([wl])=([\d.]+)u", line))
        if set(sizes) != {"w", "l"} or "m=" in line:
            raise SystemExit(f"{path}: cannot read '{line}'")
        base = re.sub(r"_\d+$", "", fields[0])
        groups.setdefault(base, []).append({
            "name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
            "body": fields[4], "pmos": fields[5] == "sg13_hv_pmos",
            "w": float(sizes["w"]), "l": float(sizes["l"])})
    return groups


def interleave(first, second):
    """ABABA: the larger group on the outside, so both centroids fall in the middle."""
    if len(second) > len(first):
        first, second = second, first
    order = []
    for index in range(len(first)):
        order.append(first[index])
        if index < len(second):
            order.append(second[index])
    return order


def draw_mos(block, device, x, y, row):
    """One sg13_hv device with its gate contacted below and its own tie."""
    w, length = device["w"], device["l"]
    tie = "ntap1" if device["pmos"] else "ptap1"

    # A device wider than long and over 17 um long gets a second tie on its
    # left, so no part of its channel is more than 20 um from a tie (LU.b).
    if w > length > 17.0:
        block.place(tie, {"w": "1u", "l": f"{w:g}u"}, x, y)
        block.pin(x + 0.5, y + w / 2, device["body"], f"above{row}")
        x += 2.6
    pcell = "pmosHV" if device["pmos"] else "nmosHV"
    block.place(pcell, {"w": f"{w:g}u", "l": f"{length:g}u", "ng": 1}, x, y)
    gate_left, gate_right = x + 0.34, x + 0.34 + length
    centre = (gate_left + gate_right) / 2

    # gate contacts on a poly extension below the channel
    block.box(GATPOLY, gate_left, y - 0.76, gate_right, y - 0.1)
    count = max(1, min(6, int((length - 0.3) / 0.36)))
    first = centre - (count - 1) * 0.18
    for index in range(count):
        cx = first + index * 0.36
        block.box(CONT, cx - 0.08, y - 0.62, cx + 0.08, y - 0.46)
    block.box(METAL1, first - 0.15, y - 0.69, first + (count - 1) * 0.36 + 0.15, y - 0.39)
    block.pin(centre, y - 0.54, device["gate"], f"below{row}")

    # source on the left strip, drain on the right
    block.pin(x + 0.15, y + w / 2, device["source"], f"above{row}")
    block.pin(x + length + 0.53, y + w / 2, device["drain"], f"above{row}")

    # The tie runs along the longer side, so that every part of the channel is
    # well within 20 um of it (LU.a and LU.b).
    if length >= w:
        tie_left, tie_right = x + 1.0, x + length - 0.3
        block.place(tie, {"w": f"{tie_right - tie_left:g}u", "l": "1u"}, tie_left, y + w + 1.0)
        block.pin(centre, y + w + 1.5, device["body"], f"above{row}")
        right, top = x + length + 0.95, y + w + 2.0
    else:
        tie_left = x + length + 1.6
        block.place(tie, {"w": "1u", "l": f"{w:g}u"}, tie_left, y)
        block.pin(tie_left + 0.5, y + w / 2, device["body"], f"above{row}")
        right, top = tie_left + 1.0, y + w

    if device["pmos"]:
        # each PMOS has a well of its own, tied to its body net
        right += 0.8
        block.box(NWELL, x - 0.8, y - 1.2, right, top + 0.8)
        block.box(THICKOX, x - 0.8, y - 1.2, right, top + 0.8)
    else:
        block.box(THICKOX, x - 0.27, y - 1.0, x + length + 0.95, y + w + 0.52)
    return right


def draw_squarer(layout, schematic):
    block = Block(layout, "arnbg_squarer")
    groups = read_mos(schematic)
    for name in ("xnib", "xnbias", "xni2b", "xnsink", "xpa", "xpb", "xpc", "xpd", "xpcopy", "xpcas",
                 "xnf", "xnfs", "xpfd"):
        if name not in groups:
            raise SystemExit(f"{schematic}: no device {name}")

    # The loop sums VGS(a) + VGS(b) against VGS(c) + VGS(d). Each pair sits on a
    # diagonal of the 2 x 2 group, so a linear gradient cancels in the loop.
    rows = [
        interleave(groups["xnib"], groups["xnbias"]),
        interleave(groups["xni2b"], groups["xnsink"]),
        groups["xpa"] + groups["xpc"],
        groups["xpd"] + groups["xpb"],
        groups["xpcopy"] + groups["xpcas"],
        groups["xnf"] + groups["xnfs"],
        groups["xpfd"],
    ]

    channels = {}
    y = 0.0
    for row, devices in enumerate(rows):
        height = max(device["w"] for device in devices)
        below = sorted({device["gate"] for device in devices})
        above = sorted({device[key] for device in devices for key in ("source", "drain", "body")})
        y += 1.5 + len(below) * TRACK_PITCH
        channels[f"below{row}"] = (y - 1.6, -1)
        x = 0.0
        for device in devices:
            x = draw_mos(block, device, x, y, row) + 2.6
        top = y + height + 2.8
        channels[f"above{row}"] = (top, +1)
        y = top + len(above) * TRACK_PITCH + 0.6

    block.route(channels, spine_right=-3.0, ports=["vdd", "vss", "ib", "iin", "i2b", "isq"],
                extra_spines=["vdd", "vss", "ib", "iin", "i2b", "isq"])
    return block


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        parser.exit(1, f"core.py: cannot make {out}: {error.strerror}\n")
    if not os.access(out, os.W_OK):
        parser.exit(1, f"core.py: cannot write to {out}\n")

    layout = db.Layout()
    layout.dbu = 0.001
    blocks = [
        draw_qarray(layout),
        draw_rnet(layout, ROOT / "design/arnbg_rnet.spice"),
        draw_squarer(layout, ROOT / "design/arnbg_squarer.spice"),
    ]

    for block in blocks:
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        options.add_cell(block.cell.cell_index())
        path = out / f"{block.cell.name}.gds"
        layout.write(str(path), options)
        box = block.cell.dbbox()
        print(f"{block.cell.name}: {box.width():.1f} x {box.height():.1f} um, {path}")


if __name__ == "__main__":
    main()
