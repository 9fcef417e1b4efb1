import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python"), str(Path(__file__).parent)]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401
from layout_rules import tie_distance, wide_spacing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "ammof_mocca_core"

ACTIV, GATPOLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
PSD = (14, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {M2: (10, 25), M3: (30, 25), M4: (50, 25)}

# PITCHES (um)
GAP = 1.0             # active to active inside a row
ISLAND_GAP = 3.5      # between PMOS in wells of their own (NW.b1 1.8 um plus both 0.62 um margins)
TRACK = 0.9           # channel track pitch, 0.3 um Metal3 lines
SPINE = 1.0           # Metal4 spine pitch, 0.3 um lines
TIE_DROP = 1.4        # row base to the top of its tie strip

# DEVICES FROM THE SCHEMATIC
# Sizes and nets come from the subcircuit itself, so the drawing cannot drift from it.
def read_devices():
    devices = {}
    for line in (ROOT / "spice" / f"{CELL}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and re.fullmatch(r"x\w+", words[0]) and words[5].startswith("sg13_hv_"):
            size = dict(word.split("=") for word in words[6:])
            devices[words[0]] = dict(d=words[1], g=words[2], s=words[3], b=words[4],
                                     w=float(size["w"][:-1]), l=float(size["l"][:-1]))
    return devices


DEVICES = read_devices()

# FLOORPLAN
# A row lists its devices left to right. A name with "/" is drawn drain left, otherwise source left.
# "dummy" is a unit with every terminal on the row's supply, as are the netlist's xdummy devices. Each inner
# list of tracks shares one Metal3 line in the channel above the row, so only nets with no common span share it.
LATIN = [("ref", "out", "dummy"), ("out", "dummy", "ref"), ("dummy", "ref", "out")]


def centroid_row(index, ref, out, ref_cascode, out_cascode, dummy_size):
    units = {"ref": f"/{ref}{index}", "out": f"/{out}{index}", "dummy": ("dummy", *dummy_size)}
    return [f"/{ref_cascode}{index}", ("dummy", *dummy_size), *(units[slot] for slot in LATIN[index - 1]),
            ("dummy", *dummy_size), f"{out_cascode}{index}"]


ROWS = [
    dict(kind="n", devices=["xdummy_ia1", "xmi1b", "xmi1a", "xmic1", "xmi2b", "xmi2a", "xmic2"],
         tracks=[["is1", "ia1", "is2", "ia2"], ["VBN"], ["VBNC"], ["P2"]]),
    dict(kind="n", devices=["xdummy_ia3", "xmi3b", "xmi3a", "xmic3", "xmi4b", "xmi4a", "xmic4", "xmih4"],
         tracks=[["is3", "ia3", "is4", "ia4", "ih4"], ["VBN"], ["VBNC"], ["P2"], ["IAHI"]]),
    dict(kind="p", island=True, devices=["xms2", "xmab", "xmbb"],
         tracks=[["P1"], ["P2"], ["A"], ["SA"], ["B"], ["SB"]]),
    dict(kind="p", devices=["xsp2", "xsp1", "xms1", "xspa", "xmaa", "xmac", "xmbc", "xmba", "xspb"],
         tracks=[["P2"], ["EN"], ["P1"], ["A"], ["SA"], ["SB"], ["B"]]),
    dict(kind="n", devices=["xsnb", *centroid_row(1, "xmdb", "xmob", "xmdbc", "xmobc", (0.4, 5.3))],
         tracks=[["db1"], ["ob1"], ["ENB"], ["SB"], ["VBNC"], ["N1"]]),
    dict(kind="n", devices=[*centroid_row(2, "xmdb", "xmob", "xmdbc", "xmobc", (0.4, 5.3)), "xmosb2"],
         tracks=[["db2", "sb2"], ["ob2"], ["SB"], ["VBNC"], ["N1"], ["NTHIRDB"]]),
    dict(kind="n", devices=[*centroid_row(3, "xmdb", "xmob", "xmdbc", "xmobc", (0.4, 5.3)), "xmosb3"],
         tracks=[["db3", "sb3"], ["ob3"], ["SB"], ["VBNC"], ["N1"], ["NTHIRDB"]]),
    dict(kind="n", devices=["xsna", "/xmdac1", "/xmdac2", "/xmdac3", "/xmqac1", "/xmqac2", "xmsq2", "/xmqac3",
                            "xmsq3", "xdummy_sa1", "/xmda1", "xmqa2", "xmqa1", "/xmda2", "xmqa3", "/xmda3",
                            "xdummy_sa2"],
         tracks=[["sq2", "sq3"], ["da1"], ["da2"], ["da3"], ["qa1"], ["qa2"], ["qa3"], ["ENB"], ["SA"], ["VBNC"],
                 ["PA"], ["NTHIRDB"]]),
    dict(kind="p", devices=[*centroid_row(1, "xmpa", "xmoa", "xmpac", "xmoac", (0.8, 2.65)), "xsppa"],
         tracks=[["pa1"], ["oa1"], ["PA"], ["VBPC"], ["N1"], ["EN"]]),
    dict(kind="p", devices=centroid_row(2, "xmpa", "xmoa", "xmpac", "xmoac", (0.8, 2.65)),
         tracks=[["pa2"], ["oa2"], ["PA"], ["VBPC"], ["N1"]]),
    dict(kind="p", devices=centroid_row(3, "xmpa", "xmoa", "xmpac", "xmoac", (0.8, 2.65)),
         tracks=[["pa3"], ["oa3"], ["PA"], ["VBPC"], ["N1"]]),
]

# Signal spines run on Metal4 left of the rows, the supply spines on wide Metal2 further left.
SPINES = ["VBN", "IAHI", "P2", "P1", "A", "B", "SA", "SB", "EN", "ENB", "VBNC", "N1", "NTHIRDB", "PA", "VBPC",
          "IAHIB", "NTHIRD", "VBP"]
SUPPLY = {"n": "VSS", "p": "VDDA"}
SUPPLY_X = {"VSS": (-23.0, -21.0), "VDDA": (-26.5, -24.5)}
PROBES = {"P1", "P2", "SA", "SB", "PA", "ia1"}


# DRAWING HELPERS
class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, layer, x, y):
        self.square(layer, x, y, 0.095)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def pcell(self, name, x, y, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell


def snap(value):
    return round(value / 0.005) * 0.005


def main(gds):
    sheet = Sheet()
    spine_x = {}
    placed = []          # (row, name, kind, x, y, w, l)
    base = 0.0
    channels = []

    # DEVICES AND TIES, ROW BY ROW
    for index, row in enumerate(ROWS):
        supply = SUPPLY[row["kind"]]
        gap = ISLAND_GAP if row.get("island") else GAP
        height = max(entry_size(entry)[0] for entry in row["devices"])
        x = 0.0
        terminals = []
        for entry in row["devices"]:
            w, l = entry_size(entry)
            if isinstance(entry, tuple):
                name, left, gate, right, bulk = "dummy", supply, supply, supply, supply
            else:
                name = entry.lstrip("/")
                device = DEVICES[name]
                left, right = (device["d"], device["s"]) if entry.startswith("/") else (device["s"], device["d"])
                gate, bulk = device["g"], device["b"]
            generator = "nmosHV" if row["kind"] == "n" else "pmosHV"
            sheet.pcell(generator, x, base, w=f"{w}u", l=f"{l}u", ng=1)
            placed.append((index, name, row["kind"], x, base, w, l))
            xl, xg, xr = x + 0.15, snap(x + 0.34 + l / 2), x + l + 0.53

            # gate contact above the device
            sheet.box(GATPOLY, x + 0.34, base + w, x + 0.34 + l, base + w + 0.62)
            sheet.square(CONT, xg, base + w + 0.40, 0.08)
            sheet.box(M1, xg - 0.145, base + w + 0.23, xg + 0.145, base + w + 0.57)

            # drain and source, each down to the tie or up to the channel
            for net, xt in ((left, xl), (right, xr)):
                if net == supply:
                    sheet.box(M1, xt - 0.13, base - TIE_DROP - 0.3, xt + 0.13, base + 0.3)
                else:
                    sheet.box(M1, xt - 0.145, base + w - 0.29, xt + 0.145, base + w)
                    terminals.append((net, xt, base + w - 0.145))
                if row.get("island") and net == bulk:
                    sheet.box(M1, xt - 0.13, base - TIE_DROP - 0.3, xt + 0.13, base + 0.3)
            if gate == supply:
                sheet.box(M1, xl - 0.13, base + w - 0.29, xl + 0.13, base + w + 0.57)
                sheet.box(M1, xl - 0.13, base + w + 0.23, xg + 0.145, base + w + 0.57)
            else:
                terminals.append((gate, xg, base + w + 0.40))

            # a well of its own, tied to the source
            if row.get("island"):
                sheet.pcell("ntap1", x, base - TIE_DROP - 1.0, w=f"{snap(l + 0.68)}u", l="1u")
                sheet.box(NWELL, x - 0.62, base - TIE_DROP - 1.24, x + l + 1.30, base + w + 0.62)
            x += snap(l + 0.68 + gap)
        right_end = x - gap

        # thick oxide over the whole row, gate pads included
        sheet.box(TGO, -0.62, base - 0.62, right_end + 0.62, base + height + 0.96)

        # row tie strip, wired to its supply spine on Metal1
        if not row.get("island"):
            generator = "ptap1" if row["kind"] == "n" else "ntap1"
            tie_x0, tie_x1 = -0.5, snap(right_end + 0.5)
            sheet.pcell(generator, tie_x0, base - TIE_DROP - 1.0, w=f"{snap(tie_x1 - tie_x0)}u", l="1u")
            spine = SUPPLY_X[supply]
            sheet.box(M1, spine[0], base - TIE_DROP - 0.92, tie_x0 + 0.5, base - TIE_DROP - 0.08)
            for column in range(int((spine[1] - spine[0]) / 0.5)):
                for level in (0.27, 0.73):
                    sheet.via(V1, spine[0] + 0.25 + 0.5 * column, base - TIE_DROP - 1.0 + level)

        # channel above the row
        first = snap(base + height + 1.3)
        tracks = {}
        for slot, nets in enumerate(row["tracks"]):
            for net in nets:
                tracks[net] = first + slot * TRACK
        missing = {net for net, _, _ in terminals} - set(tracks)
        if missing:
            raise RuntimeError(f"row {index}: no track for {sorted(missing)}")
        channels.append((index, tracks, terminals, row))
        top = first + (len(row["tracks"]) - 1) * TRACK + 0.15
        base = snap(top + 1.0 + TIE_DROP + 1.0)

    # EVERY NETLIST DEVICE EXACTLY ONCE
    names = [name for _, name, *_ in placed if name != "dummy"]
    unplaced = sorted(set(DEVICES) - set(names))
    twice = sorted({name for name in names if names.count(name) > 1})
    if unplaced or twice:
        raise RuntimeError(f"not placed: {unplaced}, placed twice: {twice}")

    # SPINES
    for slot, net in enumerate(SPINES):
        spine_x[net] = snap(-2.0 - slot * SPINE)

    # TRACKS, DROPS AND VIAS
    spans = {}
    for index, tracks, terminals, row in channels:
        for net, y in tracks.items():
            xs = [xt for name, xt, _ in terminals if name == net]
            if not xs:
                raise RuntimeError(f"row {index}: track {net} has no terminal")
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            if net in spine_x:
                x0 = spine_x[net] - 0.15
                sheet.via(V3, spine_x[net], y)
                spans.setdefault(net, []).append(y)
            elif len(xs) < 2:
                raise RuntimeError(f"row {index}: local net {net} has one terminal")
            for other, y_other in tracks.items():
                if other != net and y_other == y:
                    others = [xt for name, xt, _ in terminals if name == other]
                    if min(others) - 0.15 < x1 + 0.5 and max(others) + 0.15 > x0 - 0.5:
                        raise RuntimeError(f"row {index}: {net} and {other} overlap on one track")
            sheet.box(M3, x0, y - 0.15, x1, y + 0.15)
            if net in PROBES and net not in spine_x:
                sheet.label(M3, net, (x0 + x1) / 2, y)
        for net, xt, yt in terminals:
            y = tracks[net]
            sheet.via(V1, xt, yt)
            sheet.box(M2, xt - 0.145, yt - 0.145, xt + 0.145, y + 0.145)
            sheet.via(V2, xt, y)

    for net, x in spine_x.items():
        ys = spans.get(net, [])
        y0, y1 = (min(ys), max(ys)) if ys else (-2.0, -2.0)
        if y1 - y0 < 1.0:
            y1 = y0 + 1.0
        sheet.box(M4, x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)
        sheet.label(M4, net, x, y0)

    # SUPPLY SPINES
    height = base
    for net, (x0, x1) in SUPPLY_X.items():
        sheet.box(M2, x0, -TIE_DROP - 1.0 - 1.0, x1, height)
        sheet.label(M2, net, (x0 + x1) / 2, -TIE_DROP - 1.5)

    # WELLS
    wells(sheet, placed)

    sheet.layout.write(str(gds))
    report(sheet)


def entry_size(entry):
    if isinstance(entry, tuple):
        return entry[1], entry[2]
    device = DEVICES[entry.lstrip("/")]
    return device["w"], device["l"]


def wells(sheet, placed):
    """One NWell over each run of PMOS rows on VDDA, from the lowest tie to the top of the last devices."""
    bases = {}
    for index, _, _, x, y, w, l in placed:
        low, high, right = bases.get(index, (y, y + w, 0.0))
        bases[index] = (low, max(high, y + w), max(right, x + l + 0.68))
    group = []
    for index, row in enumerate(ROWS + [dict(kind="n")]):
        if row["kind"] == "p" and not row.get("island"):
            group.append(bases[index])
            continue
        if group:
            sheet.box(NWELL, -1.1, group[0][0] - TIE_DROP - 1.5, max(right for *_, right in group) + 1.1,
                      group[-1][1] + 0.62)
        group = []


# OWN RULE FIGURES
def report(sheet):
    layout, top = sheet.layout, sheet.top

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    def boxes(found):
        return [(b.left * 0.001, b.bottom * 0.001, b.right * 0.001, b.top * 0.001)
                for b in found.decompose_trapezoids_to_region().each() for b in [b.bbox()]]

    wells_region = region(NWELL)
    n_plus = region(ACTIV) - region(PSD) - wells_region
    ties = ((region(ACTIV) & region(PSD)) - wells_region - region(GATPOLY)).interacting(region(CONT))
    if n_plus.is_empty():
        raise RuntimeError("no N+ area found outside the wells")
    print(f"LU.b: largest distance from N+ outside a well to a substrate tie = "
          f"{tie_distance(boxes(n_plus), boxes(ties)):.2f} um (rule 20 um)")

    rules = [("Metal1", M1, 0.3, 1.0, 0.22), ("Metal2", M2, 0.39, 1.0, 0.24), ("Metal3", M3, 0.39, 1.0, 0.24),
             ("Metal4", M4, 0.39, 1.0, 0.24)]
    rules += [(name, layer, 10.0, 10.0, 0.6) for name, layer, *_ in rules]
    for name, layer, width, run, rule in rules:
        shapes = [boxes(db.Region(polygon)) for polygon in region(layer).each()]
        space = wide_spacing(shapes, width, run)
        shown = "no wide line" if space is None else f"{space:.3f} um"
        print(f"{name} wider than {width:g} um over a run above {run:g} um: least space {shown} (rule {rule:g} um)")
    print("TopMetal2 wider than 5 um over a run above 50 um: not drawn (rule 5 um)")


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout" / f"{CELL}.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    main(target)
