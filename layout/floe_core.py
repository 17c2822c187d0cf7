# floe_core layout
import json
import math
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")

ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIA = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)

# rhigh strips split from each divider leg
MAIN_SPLIT = 2
READY_SPLIT = 2
STRIP_GAP = 1.2


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def snap(value):
    return round(value / 0.005) * 0.005


def via_array(cell, layer, x0, y0, x1, y1, size, space, inset):
    x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
    columns = max(1, int((x1 - x0 - size) / (size + space)) + 1)
    rows = max(1, int((y1 - y0 - size) / (size + space)) + 1)
    x_start = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    y_start = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x_start + column * (size + space)
            y = y_start + row * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def vias(cell, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over the box, vias between."""
    for level in range(bottom, top + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in range(bottom, top):
        if level == M5:
            via_array(cell, VIA[level], x0, y0, x1, y1, 0.42, 0.42, 0.42)
        else:
            via_array(cell, VIA[level], x0, y0, x1, y1, 0.19, 0.29, 0.06)


def polygons_on(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


class Kit:
    """Kit device cells drawn by the PCells of SG13_dev."""

    def __init__(self):
        self.requests = {}
        self.cells = {}

    def mos(self, kind, w_um, l_um, ng):
        name = f"{kind}_w{w_um:g}_l{l_um:g}_ng{ng}".replace(".", "p")
        pcell = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}[kind]
        self.requests[name] = {"pcell": pcell, "values": {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "ng": str(ng)}}
        return name

    def rhigh(self, w_um, l_um):
        name = f"rhigh_w{w_um:g}_l{l_um:g}".replace(".", "p")
        self.requests[name] = {"pcell": "rhigh", "values": {"w": f"{w_um:g}u", "l": f"{l_um:g}u"}}
        return name

    def cmim(self, w_um, l_um):
        name = f"cmim_w{w_um:g}_l{l_um:g}".replace(".", "p")
        self.requests[name] = {"pcell": "cmim", "values": {"w": f"{w_um:g}u", "l": f"{l_um:g}u"}}
        return name

    def cell(self, name):
        # a size requested after the last build draws every requested cell again
        if name not in self.cells:
            self.build()
        return self.cells[name]

    def build(self):
        os.makedirs(BUILD, exist_ok=True)
        requests_path = os.path.join(BUILD, "kit_cells.json")
        gds_path = os.path.join(BUILD, "kit_cells.gds")
        with open(requests_path, "w") as handle:
            json.dump(self.requests, handle, indent=1)
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, os.path.join(ROOT, "layout", "kit_cells.py"), requests_path, gds_path],
                       check=True, env=env)
        for cell in gdstk.read_gds(gds_path).cells:
            self.cells.setdefault(cell.name, cell)
        print(f"read {len(self.cells)} kit cells from {os.path.relpath(gds_path, ROOT)}", flush=True)


class Mos:
    """A placed multi-finger MOS with its gate bars and source/drain straps on Metal2."""

    def __init__(self, cell, kit, name, x, y, gates=("top",), even_band="upper"):
        device = kit.cell(name)
        cell.add(gdstk.Reference(device, (x, y)))
        (ax0, ay0), (ax1, ay1) = gdstk.Cell("bbox").add(*polygons_on(device, ACTIV)).bounding_box()
        self.x0, self.x1, self.y0, self.y1 = x + ax0, x + ax1, y + ay0, y + ay1
        h = ay1 - ay0
        stripes = sorted(x + (p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2
                         for p in polygons_on(device, METAL[M1]) if p.bounding_box()[1][1] - p.bounding_box()[0][1] >= h - 1e-3)
        fingers = sorted((x + p.bounding_box()[0][0], x + p.bounding_box()[1][0]) for p in polygons_on(device, GATPOLY))

        # source/drain straps
        upper = (snap(self.y0 + h / 2 + 0.15), snap(self.y1 - 0.06))
        lower = (snap(self.y0 + 0.06), snap(self.y0 + h / 2 - 0.15))
        bands = {"even": upper if even_band == "upper" else lower, "odd": lower if even_band == "upper" else upper}
        self.band = {}
        for parity, group in (("even", stripes[0::2]), ("odd", stripes[1::2])):
            yb0, yb1 = bands[parity]
            for xc in group:
                rect(cell, METAL[M1], xc - 0.135, yb0, xc + 0.135, yb1)
                via_array(cell, VIA[M1], xc - 0.135, yb0, xc + 0.135, yb1, 0.19, 0.29, 0.06)
            box = [group[0] - 0.25, yb0, group[-1] + 0.25, yb1]
            rect(cell, METAL[M2], *box)
            self.band[parity] = box

        # gate bars at one or both ends, poly to Metal2
        self.gate = {}
        centres = [(a + b) / 2 for a, b in fingers]
        grow = {"top": 0.0, "bottom": 0.0}
        for end in gates:
            sign, edge = (1, self.y1) if end == "top" else (-1, self.y0)

            def span(near, far):
                return sorted((edge + sign * near, edge + sign * far))

            rect(cell, GATPOLY, fingers[0][0], span(0.10, 0.64)[0], fingers[-1][1], span(0.10, 0.64)[1])
            for xc in centres:
                rect(cell, CONT, xc - 0.08, span(0.33, 0.49)[0], xc + 0.08, span(0.33, 0.49)[1])
                rect(cell, VIA[M1], xc - 0.095, span(0.315, 0.505)[0], xc + 0.095, span(0.315, 0.505)[1])
            rect(cell, METAL[M1], centres[0] - 0.2, span(0.27, 0.55)[0], centres[-1] + 0.2, span(0.27, 0.55)[1])
            box = [centres[0] - 0.25, span(0.26, 0.56)[0], centres[-1] + 0.25, span(0.26, 0.56)[1]]
            rect(cell, METAL[M2], *box)
            self.gate[end] = box
            grow[end] = 0.64

        rect(cell, TGO, self.x0 - 0.62, self.y0 - 0.62 - grow["bottom"], self.x1 + 0.62, self.y1 + 0.62 + grow["top"])
        self.bottom = self.y0 - grow["bottom"]

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2


def extend(cell, box, x):
    """Stretch a Metal2 strap sideways to reach x."""
    rect(cell, METAL[M2], min(box[0], x), box[1], max(box[2], x), box[3])


def drop(cell, x, y_from, y_to, width=0.5):
    """A Metal3 vertical from one Metal2 strap to another, with a via at each end."""
    rect(cell, METAL[M3], x - width / 2, min(y_from, y_to) - 0.25, x + width / 2, max(y_from, y_to) + 0.25)
    for y in (y_from, y_to):
        via_array(cell, VIA[M2], x - width / 2, y - 0.25, x + width / 2, y + 0.25, 0.19, 0.29, 0.06)


def mid(box):
    return (box[1] + box[3]) / 2


def tap_strip(cell, x0, x1, y, substrate, stack_x=(), top=M4):
    """A tap 1 um tall from x0 to x1 at y, stacked up to top at each x of stack_x."""
    rect(cell, ACTIV, x0, y + 0.2, x1, y + 0.8)
    rect(cell, METAL[M1], x0, y + 0.1, x1, y + 0.9)
    if substrate:
        rect(cell, PSD, x0 - 0.18, y + 0.02, x1 + 0.18, y + 0.98)
    count = int((x1 - x0 - 0.3) / 0.36)
    start = snap((x0 + x1 - count * 0.36 + 0.2) / 2)
    for index in range(count):
        rect(cell, CONT, start + index * 0.36, y + 0.42, start + index * 0.36 + 0.16, y + 0.58)
    for xc in stack_x:
        vias(cell, xc - 0.4, y + 0.1, xc + 0.4, y + 0.9, M1, top)


def spread(x0, x1, keep_out, every=6.0):
    """Stack positions along a tap, clear of the Metal3 that crosses it."""
    count = max(1, int((x1 - x0) / every))
    positions = [x0 + (index + 0.5) * (x1 - x0) / count for index in range(count)]
    return [x for x in positions if all(abs(x - k) > 1.6 for k in keep_out)]


def sizes():
    data = json.load(open(os.path.join(ROOT, "design", "sizes.json")))
    devices = {}
    for device in data["devices"]:
        devices.setdefault(device["block"], {})[device["instance"]] = device
    return devices


def request_cells(kit, devices):
    for block in ("floe_pswitch", "floe_driver", "floe_bodybias", "floe_comparator"):
        for device in devices[block].values():
            if device["type"].startswith("sg13_hv"):
                kit.mos(device["type"], device["w_um"], device["l_um"], device["ng"])
            elif device["type"] == "cap_cmim":
                kit.cmim(device["w_um"], device["l_um"])
    for leg in divider_legs(devices).values():
        kit.rhigh(leg["w"], leg["segment"])


def divider_legs(devices):
    comparator = devices["floe_comparator"]
    top, bottom, aux = comparator["Xmain_top"], comparator["Xmain_bottom"], comparator["Xaux"]
    # aux strips about as long as the top leg, an even count so both ends of the leg are on the lower side
    aux_split = 2 * max(1, round(aux["l_um"] / (2 * top["l_um"])))
    legs = {
        "top": {"w": top["w_um"], "count": MAIN_SPLIT, "length": top["l_um"]},
        "bottom": {"w": bottom["w_um"], "count": MAIN_SPLIT, "length": bottom["l_um"]},
        "aux": {"w": aux["w_um"], "count": aux_split, "length": aux["l_um"]},
    }
    for leg in legs.values():
        leg["segment"] = snap(leg["length"] / leg["count"])
    legs["dummy"] = {"w": top["w_um"], "count": 2, "segment": legs["top"]["segment"]}
    return legs


# blocks of one half, x from the outer edge (0) towards the centre line

def placed(kit, device):
    return kit.mos(device["type"], device["w_um"], device["l_um"], device["ng"])


def device_width(kit, name):
    (x0, _), (x1, _) = gdstk.Cell("bbox").add(*polygons_on(kit.cell(name), ACTIV)).bounding_box()
    return x1 - x0


def band_x(box):
    return (box[0] + box[2]) / 2


def pswitch_block(cell, kit, devices, x, y):
    # drain (VOUT) strap below, source (IN) strap above, gate bars at both ends
    switch = Mos(cell, kit, placed(kit, devices["floe_pswitch"]["Xswitch"]), x, y,
                 gates=("top", "bottom"), even_band="lower")

    # join both gate bars at both ends of the fingers
    for side in (switch.x0 - 1.0, switch.x1 + 1.0):
        for end in ("top", "bottom"):
            extend(cell, switch.gate[end], side - 0.3)
            extend(cell, switch.gate[end], side + 0.3)
        drop(cell, side, mid(switch.gate["bottom"]), mid(switch.gate["top"]))
    return switch


def bodybias_block(cell, kit, devices, switch, y):
    pair = devices["floe_bodybias"]
    name_out, name_in = placed(kit, pair["Xwell_from_out"]), placed(kit, pair["Xwell_from_in"])
    outer = Mos(cell, kit, name_out, switch.x0 - 2.5 - device_width(kit, name_out), y, gates=("top",))
    inner = Mos(cell, kit, name_in, outer.x0 - 2.5 - device_width(kit, name_in), y, gates=("bottom",))

    # well: both upper straps
    extend(cell, inner.band["even"], outer.band["even"][0])

    # VOUT: switch drain, from_out source, from_in gate
    extend(cell, outer.band["odd"], switch.band["even"][0])
    extend(cell, inner.gate["bottom"], band_x(outer.band["odd"]) + 0.3)
    drop(cell, band_x(outer.band["odd"]), mid(inner.gate["bottom"]), mid(outer.band["odd"]))

    # IN: switch source, from_out gate, from_in source
    extend(cell, outer.gate["top"], switch.band["odd"][0] + 0.5)
    extend(cell, outer.gate["top"], inner.x0 - 0.1)
    drop(cell, band_x(inner.band["odd"]), mid(inner.band["odd"]), mid(outer.gate["top"]))
    return inner, outer


def driver_stages(devices):
    """The comparator inverter, then the driver's inverter stages, as (pMOS, nMOS) pairs.

    Stage 3 is a NAND and a NOR with the enables, drawn with the low-supply logic, so the row leaves a slot
    for its two outputs before stage 4."""
    driver = devices["floe_driver"]
    comparator = devices["floe_comparator"]
    stages = [(comparator["Xinv_p"], comparator["Xinv_n"])]
    for index in (1, 2, 4):
        stages.append((driver[f"Xstage{index}_p"], driver[f"Xstage{index}_n"]))
    return stages


def source_drop(cell, band, bus_y, width):
    xc = band_x(band)
    rect(cell, METAL[M3], xc - width / 2, min(band[1], bus_y - 0.3), xc + width / 2, max(band[3], bus_y + 0.3))
    via_array(cell, VIA[M2], xc - width / 2, band[1], xc + width / 2, band[3], 0.19, 0.29, 0.06)
    via_array(cell, VIA[M3], xc - width / 2, bus_y - 0.3, xc + width / 2, bus_y + 0.3, 0.19, 0.29, 0.06)
    return xc


def driver_block(cell, kit, devices, x, p_top, n_bottom, buses):
    """Inverter and driver stages side by side, pMOS row below the nMOS row, each output on a Metal3 column.

    Before the last stage a slot holds the columns of its two gates (pgate, ngate), which stage 3 drives from
    above. Returns the stages and the x of every column that rises to the low-supply logic."""
    stages = []
    previous = None
    pairs = driver_stages(devices)
    rising = {}
    for index, (p_device, n_device) in enumerate(pairs):
        last = index == len(pairs) - 1
        if last:
            slot = {"pgate": snap(x + 0.2), "ngate": snap(x + 1.4)}
            x = snap(x + 3.0)
        p_h = p_device["w_um"] / p_device["ng"]
        p = Mos(cell, kit, placed(kit, p_device), x, p_top - p_h, gates=("top",), even_band="lower")
        n = Mos(cell, kit, placed(kit, n_device), x, n_bottom, gates=("bottom",), even_band="upper")
        column = snap(max(p.x1, n.x1) + 1.0)

        # output: both drains on the column
        extend(cell, p.band["odd"], column + 0.3)
        extend(cell, n.band["odd"], column + 0.3)
        drop(cell, column, mid(p.band["odd"]), mid(n.band["odd"]))

        # input from the previous column, or from the slot's gate columns
        sources = {"p": slot["pgate"], "n": slot["ngate"]} if last else {"p": previous, "n": previous}
        if previous is not None:
            for side, gate in (("p", p.gate["top"]), ("n", n.gate["bottom"])):
                extend(cell, gate, sources[side] - 0.3)
                drop(cell, sources[side], mid(gate), mid(gate))

        # sources: pMOS to VDD below, nMOS to VSSP above; the inverter's nMOS rises to its footer
        width = min(1.0, max(0.5, p.width / 3))
        p_drop = source_drop(cell, p.band["even"], buses["VDD"], width)
        if previous is None:
            n_drop = band_x(n.band["even"])
            via_array(cell, VIA[M2], n_drop - width / 2, n.band["even"][1], n_drop + width / 2, n.band["even"][3],
                      0.19, 0.29, 0.06)
            rect(cell, METAL[M3], n_drop - width / 2, n.band["even"][1], n_drop + width / 2, n.band["even"][3])
            rising["comparator_foot"] = (n_drop, mid(n.band["even"]))
            rising["compare"] = (column, mid(n.band["odd"]))
        else:
            n_drop = source_drop(cell, n.band["even"], buses["VSSP"], width)
        if index == 2:
            rising["driver_second"] = (column, mid(n.band["odd"]))
        if last:
            rising["gate"] = (column, mid(n.band["odd"]))
            rising["driver_pgate"] = (slot["pgate"], mid(p.gate["top"]))
            rising["driver_ngate"] = (slot["ngate"], mid(n.gate["bottom"]))
        stages.append({"p": p, "n": n, "column": column, "drops": (p_drop, n_drop)})
        previous = column
        x = column + 1.5
    return stages, rising


def divider_block(cell, kit, devices, x, y, columns):
    """Interdigitated rhigh strips of the main and auxiliary legs, dummies at both ends.

    columns maps external nets to the x of their Metal3 column; returns each lower net's track y and strip x."""
    legs = divider_legs(devices)
    half = max(1, legs["aux"]["count"] // 4)
    aux = [("aux", index) for index in range(legs["aux"]["count"])]
    order = ([("dummy", 0)] + aux[:half] + [("top", 0), ("bottom", 0)] + aux[half:-half]
             + [("bottom", 1), ("top", 1)] + aux[-half:] + [("dummy", 1)])

    # place the strips
    heads = {}
    strip_x = x
    for leg, index in order:
        spec = legs[leg]
        name = kit.rhigh(spec["w"], spec["segment"])
        cell.add(gdstk.Reference(kit.cell(name), (strip_x, y)))
        heads[(leg, index)] = (strip_x + spec["w"] / 2, y - 0.28, y + spec["segment"] + 0.28)
        strip_x += spec["w"] + STRIP_GAP

    # series chains: each leg enters at the lower end of its first strip
    entry = {"top": "IN", "bottom": "tap", "aux": "STATE"}
    leave = {"top": "tap", "bottom": "VSSA", "aux": "tap"}
    nets = {"lower": {}, "upper": {}}
    for leg in ("top", "bottom", "aux"):
        strips = [key for key in order if key[0] == leg]
        nets["lower"].setdefault(entry[leg], []).append(heads[strips[0]][0])
        for number, (first, second) in enumerate(zip(strips, strips[1:])):
            side = "upper" if number % 2 == 0 else "lower"
            nets[side][f"{leg}{number}"] = [heads[first][0], heads[second][0]]
        nets["lower"].setdefault(leave[leg], []).append(heads[strips[-1]][0])

    # tracks, packed greedily
    top_of = max(head[2] for head in heads.values())
    tracks = {}
    for side, sign, edge in (("lower", -1, y - 0.28), ("upper", 1, top_of)):
        levels = []
        for net, xs in sorted(nets[side].items(), key=lambda item: min(item[1] + [columns.get(item[0], 1e9)])):
            span = xs + ([columns[net]] if side == "lower" and net in columns else [])
            lo, hi = min(span) - 0.25, max(span) + 0.25
            level = next((i for i, end in enumerate(levels) if end < lo - 0.6), None)
            if level is None:
                levels.append(hi)
                level = len(levels) - 1
            else:
                levels[level] = hi
            track_y = snap(edge + sign * (1.0 + 0.75 * level))
            rect(cell, METAL[M2], lo, track_y - 0.15, hi, track_y + 0.15)
            for xc in xs:
                head_y = next(h[1] if side == "lower" else h[2] for h in heads.values() if abs(h[0] - xc) < 1e-6)
                rect(cell, METAL[M1], xc - 0.15, min(head_y, track_y), xc + 0.15, max(head_y, track_y))
                rect(cell, METAL[M1], xc - 0.15, track_y - 0.2, xc + 0.15, track_y + 0.2)
                rect(cell, VIA[M1], xc - 0.095, track_y - 0.095, xc + 0.095, track_y + 0.095)
            tracks[(side, net)] = track_y

    # dummies shorted over their bodies and tied to a substrate tap
    for key in (("dummy", 0), ("dummy", 1)):
        xc, y_low, y_high = heads[key]
        rect(cell, METAL[M1], xc - 0.15, y_low, xc + 0.15, y_high)
        # offset the tap from the strip's edge, not its centre line, because the PCell's SalBlock
        # reaches 0.2 um past the body and no tap contact may come within 0.2 um of it (Rhi.d)
        edge = legs["dummy"]["w"] / 2 + 1.35
        tap_x = xc - edge - 1.0 if key[1] == 0 else xc + edge
        tap_strip(cell, tap_x, tap_x + 1.0, y + 1.0, substrate=True)
        rect(cell, METAL[M1], min(tap_x + 0.5, xc), y + 1.35, max(tap_x + 0.5, xc), y + 1.65)
    lower = {net: (tracks[("lower", net)], xs) for net, xs in nets["lower"].items()}
    return lower




def caps_block(cell, kit, devices, x, y, kick_centre):
    comparator = devices["floe_comparator"]
    speedup, kick = comparator["Xspeedup"], comparator["Xkick"]
    cell.add(gdstk.Reference(kit.cell(kit.cmim(speedup["w_um"], speedup["l_um"])), (x, y)))
    kick_x = x + speedup["w_um"] - kick["w_um"]
    kick_y = snap(max(y + speedup["l_um"] + 2.0, kick_centre - kick["l_um"] / 2))
    cell.add(gdstk.Reference(kit.cell(kit.cmim(kick["w_um"], kick["l_um"])), (kick_x, kick_y)))

    # bottom plates (tap) joined on Metal5
    rect(cell, METAL[M5], kick_x, y + speedup["l_um"], x + speedup["w_um"], kick_y)
    return {"speedup": (x, y, x + speedup["w_um"], y + speedup["l_um"]),
            "kick": (kick_x, kick_y, kick_x + kick["w_um"], kick_y + kick["l_um"])}


def top_plate(cell, box, x_column, y):
    """TopMetal1 from a MIM top plate to a Metal3 column, through a Metal5 pad."""
    vias(cell, x_column - 0.65, y - 0.65, x_column + 0.65, y + 0.65, M3, M5)
    vias(cell, x_column - 0.82, y - 0.82, x_column + 0.82, y + 0.82, M5, TM1)
    rect(cell, METAL[TM1], box[2] - 1.0, y - 0.82, x_column, y + 0.82)


def column(cell, x, y0, y1, width=0.5):
    rect(cell, METAL[M3], x - width / 2, min(y0, y1) - 0.3, x + width / 2, max(y0, y1) + 0.3)


def land(cell, x, y, level, width=0.5, height=0.3):
    """A via array from level to level + 1 at (x, y)."""
    via_array(cell, VIA[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2, 0.19, 0.29, 0.0)


def half_block(kit, devices):
    cell = gdstk.Cell("floe_core_half")
    switch_device = devices["floe_pswitch"]["Xswitch"]
    switch_h = switch_device["w_um"] / switch_device["ng"]
    stages = driver_stages(devices)
    p_h = max(p["w_um"] / p["ng"] for p, _ in stages)
    n_h = max(n["w_um"] / n["ng"] for _, n in stages)
    speedup = devices["floe_comparator"]["Xspeedup"]

    # rows from the bottom: switch, pMOS, nMOS, divider
    y_switch = 2.0
    well_tap_y = y_switch + switch_h + 1.0
    vdd_tap_y = snap(well_tap_y + 1.0 + 0.24 + 1.8 + 0.24)
    p_top = snap(vdd_tap_y + 1.8 + p_h)
    n_bottom = snap(p_top + 3.6)
    vssp_tap_y = snap(n_bottom + n_h + 1.0)
    buses = {"VDD": vdd_tap_y + 0.5, "VSSP": vssp_tap_y + 0.5, "VSSA": vssp_tap_y + 2.4}

    # Metal3 columns between the capacitors and the rows
    cap_x = 1.5
    x_in = snap(cap_x + speedup["w_um"] + 2.4)
    x_state, x_tap = x_in + 1.4, x_in + 2.8
    x_rows = x_tap + 2.0

    print("placing the comparator inverter and the driver", flush=True)
    stages, rising = driver_block(cell, kit, devices, x_rows, p_top, n_bottom, buses)
    inverter, last = stages[0], stages[-1]
    rows_x0 = x_rows
    rows_x1 = last["column"] + 0.6

    print("placing the switch and the body bias", flush=True)
    switch_width = device_width(kit, placed(kit, switch_device))
    switch = pswitch_block(cell, kit, devices, snap(last["column"] + 3.0 - switch_width), y_switch)
    inner, outer = bodybias_block(cell, kit, devices, switch, y_switch)
    centre = snap(switch.x1 + 2.5)

    # stage 4 drives the switch gate from above
    drop(cell, last["column"], mid(last["n"].band["odd"]), mid(switch.gate["top"]))

    # switch well: ntap, tied to both upper straps of the body-bias pair
    well_x = snap(inner.x1 + 1.0)
    tap_strip(cell, inner.x0 - 0.5, switch.x1, well_tap_y, substrate=False, stack_x=[well_x], top=M3)
    column(cell, well_x, mid(outer.band["even"]), well_tap_y + 0.5)
    land(cell, well_x, mid(outer.band["even"]), M2, height=0.5)
    rect(cell, NWELL, inner.x0 - 1.0, switch.bottom - 1.0, switch.x1 + 0.62, well_tap_y + 1.24)

    # VOUT on Metal2 and Metal4 to the centre line, for the switch's peak current
    vout_box = switch.band["even"]
    extend(cell, vout_box, centre)
    rect(cell, METAL[M4], switch.x0, vout_box[1], centre, vout_box[3])
    for index in range(8):
        xc = switch.x0 + (index + 0.5) * switch.width / 8
        vias(cell, xc - 0.6, vout_box[1] + 0.1, xc + 0.6, vout_box[3] - 0.1, M2, M4)

    # VDD: pMOS well, ntap and bus
    p_drops = [stage["drops"][0] for stage in stages]
    n_drops = [stage["drops"][1] for stage in stages]
    rect(cell, NWELL, rows_x0 - 0.8, vdd_tap_y - 0.24, rows_x1, p_top + 1.3)
    tap_strip(cell, rows_x0 - 0.5, rows_x1 - 0.3, vdd_tap_y, substrate=False,
              stack_x=spread(rows_x0, rows_x1, p_drops + [last["column"]]))
    rect(cell, METAL[M4], rows_x0 - 0.5, vdd_tap_y, centre, vdd_tap_y + 1.0)

    # VSSP: ptap and bus, the only substrate tie of the rows; VSSA bus above
    tap_strip(cell, rows_x0 - 0.5, rows_x1 - 0.3, vssp_tap_y, substrate=True,
              stack_x=spread(rows_x0, rows_x1, n_drops + [x for x, _ in rising.values()]))
    rect(cell, METAL[M4], rows_x0 - 0.5, vssp_tap_y, centre, vssp_tap_y + 1.0)
    rect(cell, METAL[M4], 0.5, buses["VSSA"] - 0.4, centre, buses["VSSA"] + 0.4)

    # IN on Metal4 from the switch source strap towards the comparator
    in_box = switch.band["odd"]
    rect(cell, METAL[M4], x_in - 0.5, in_box[1], switch.x1, in_box[3])
    for index in range(8):
        xc = switch.x0 + (index + 0.5) * switch.width / 8
        vias(cell, xc - 0.6, in_box[1] + 0.1, xc + 0.6, in_box[3] - 0.1, M2, M4)

    print("placing the divider and the capacitors", flush=True)
    divider_y = buses["VSSA"] + 5.0
    tracks = divider_block(cell, kit, devices, 1.0, divider_y, {"IN": x_in, "STATE": x_state, "tap": x_tap})
    lowest = min(track for track, _ in tracks.values())
    if lowest < buses["VSSA"] + 1.0:
        raise SystemExit(f"divider tracks at {lowest:.2f} reach the VSSA bus at {buses['VSSA']:.2f}")
    state_y = p_top + 1.8
    caps = caps_block(cell, kit, devices, cap_x, y_switch, state_y)

    # IN column: switch source, top leg, speed-up top plate
    column(cell, x_in, mid(in_box), tracks["IN"][0])
    land(cell, x_in, mid(in_box), M3, height=0.6)
    land(cell, x_in, tracks["IN"][0], M2)
    top_plate(cell, caps["speedup"], x_in, mid(in_box) + 6.0)

    # STATE column: stage 1 output, aux leg, kick top plate
    state_column = stages[1]["column"]
    column(cell, x_state, state_y, tracks["STATE"][0])
    land(cell, x_state, tracks["STATE"][0], M2)
    rect(cell, METAL[M4], x_state - 0.25, state_y - 0.3, state_column + 0.25, state_y + 0.3)
    land(cell, state_column, state_y, M3, height=0.6)
    top_plate(cell, caps["kick"], x_state, state_y)

    # tap column: main and aux legs, inverter gates, bottom plates
    low = caps["speedup"][1] + 4.0
    column(cell, x_tap, low, tracks["tap"][0])
    land(cell, x_tap, tracks["tap"][0], M2)
    for gate in (inverter["p"].gate["top"], inverter["n"].gate["bottom"]):
        extend(cell, gate, x_tap - 0.3)
        land(cell, x_tap, mid(gate), M2)
    vias(cell, x_tap - 0.4, low - 0.4, x_tap + 0.4, low + 0.4, M3, M5)
    rect(cell, METAL[M5], caps["speedup"][2], low - 0.4, x_tap + 0.4, low + 0.4)

    # VSSA: bottom leg down to its bus
    vssa_track, vssa_xs = tracks["VSSA"]
    column(cell, vssa_xs[0], buses["VSSA"], vssa_track)
    land(cell, vssa_xs[0], vssa_track, M2)
    land(cell, vssa_xs[0], buses["VSSA"], M3, height=0.6)

    print("placing the low-supply logic", flush=True)
    divider_top = max(polygon.bounding_box()[1][1] for polygon in cell.polygons)
    upper = lowsupply_block(cell, kit, rising, x_in, tracks["IN"][0], snap(buses["VSSA"] + 2.6),
                            snap(divider_top + 2.5), centre)
    bus_y = {"VDD": buses["VDD"], "VSSA": buses["VSSA"], "VSSP": buses["VSSP"]}
    for net, xc in upper["risers"].items():
        rect(cell, METAL[M5], xc - 0.3, bus_y[net] - 0.3, xc + 0.3, upper["top"])
        land(cell, xc, bus_y[net], M4, width=0.3, height=0.19)

    ports = {"IN": (x_in - 0.5, in_box[1], x_in + 1.5, in_box[3], M4),
             "VOUT": (centre - 1.0, vout_box[1], centre, vout_box[3], M4),
             "VDD": (centre - 1.0, vdd_tap_y, centre, vdd_tap_y + 1.0, M4),
             "VSSP": (centre - 1.0, vssp_tap_y, centre, vssp_tap_y + 1.0, M4),
             "VSSA": (centre - 1.0, buses["VSSA"] - 0.4, centre, buses["VSSA"] + 0.4, M4)}
    return cell, centre, ports, upper


# rows of small devices, each terminal brought up on Metal3 to a Metal4 track of its net

NETLIST = os.path.join(ROOT, "netlist")
UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6, "f": 1e-9}


def number(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def subckt_devices(block, nets=None):
    """The devices of one leaf subcircuit, with its ports renamed to nets and inner nodes prefixed."""
    lines = open(os.path.join(NETLIST, f"{block}.sp")).read().splitlines()
    devices, ports, inside = [], [], False
    for line in lines:
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == block:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append({"instance": words[0], "model": nodes[-1], "nodes": nodes[:-1],
                            **{key: number(value) for key, value in values.items()}})
    if not ports:
        raise SystemExit(f"no subcircuit {block} in netlist/{block}.sp")
    rename = dict(zip(ports, nets or ports))
    prefix = block.replace("floe_", "") + "_"
    for device in devices:
        device["nodes"] = [rename.get(node, prefix + node) for node in device["nodes"]]
    return devices


def mos_cell(kit, device):
    return kit.mos(device["model"], device["w"], device["l"], int(device.get("ng", 1)))


class Track:
    def __init__(self, y, x0, x1):
        self.y, self.x0, self.x1 = y, x0, x1

    def box(self, level=M4):
        return (self.x0, self.y - 0.15, self.x1, self.y + 0.15, level)


def track_levels(spans, gap=1.2):
    """Greedy packing of net spans onto tracks; returns the level of each net."""
    levels, ends = {}, []
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
        level = next((index for index, end in enumerate(ends) if end < lo - gap), None)
        if level is None:
            ends.append(hi)
            level = len(ends) - 1
        else:
            ends[level] = hi
        levels[net] = level
    return levels


def clear_of(x, width, keep_out, margin=1.0):
    """The first x from x on where a span of width stays margin away from every keep-out column."""
    moved = True
    while moved:
        moved = False
        for column in keep_out:
            if x - margin < column - 1e-6 and column < x + width + margin:
                x, moved = snap(column + margin + 0.005), True
    return x


def device_row(cell, kit, devices, x0, y0, ends=None, keep_out=(), gap=1.6, pitch=0.8):
    """Small MOS side by side from x0 with their gate bars on top, and a channel of Metal4 tracks above.

    Each pMOS group of one bulk net gets its own n-well with an ntap at its left, and each nMOS group a
    ptap. ends maps a net to a list of (x, level): its track runs to each x, with a via down to a Metal3
    column (M3), up to a Metal5 riser (M5), or none (a track that meets another at x). Devices stay clear of every Metal3 column
    in keep_out. Returns the channel's track of every net and the row's extent."""
    stubs = []
    ends = ends or {}
    x = x0
    previous_bulk = None
    row_top = y0
    last_tap = x0
    wells = []
    for device in devices:
        kind = "p" if "pmos" in device["model"] else "n"
        drain, gate, source, bulk = device["nodes"]
        width = device_width(kit, mos_cell(kit, device)) + 1.2
        # a new tap where the group's last one would be out of latch-up reach (LU.a, LU.b: 20 um)
        if (kind, bulk) == previous_bulk and x + width - last_tap > 14.0:
            previous_bulk = None
            x += 2.6 if kind == "p" else 0.0
        if (kind, bulk) != previous_bulk:
            # tap of the group's bulk at its left
            if previous_bulk is not None:
                x += 1.2 if previous_bulk[0] == kind == "n" else 2.6
            x = clear_of(x, width + 2.8, keep_out, 1.6)
            tap_strip(cell, x, x + 1.0, y0, substrate=(kind == "n"), stack_x=[x + 0.5], top=M3)
            last_tap = x
            stubs.append((x + 0.5, y0 + 0.9, bulk, False))
            if kind == "p":
                wells.append([x - 0.8, y0 - 0.8, x + 1.0, y0 + 1.8])
            group_start = x - 0.8
            x += 1.0 + 1.0
            previous_bulk = (kind, bulk)
        else:
            x = clear_of(x, width, keep_out, 1.6 if kind == "p" else 1.0)
        mos = Mos(cell, kit, mos_cell(kit, device), x, y0, gates=("top",), even_band="lower")
        device["placed"] = mos
        stubs.append((mos.band["even"][0] + 0.25, mid(mos.band["even"]), source, True))
        stubs.append((mos.band["odd"][0] + 0.25, mid(mos.band["odd"]), drain, True))
        gate_x = mos.x1 + 0.75
        extend(cell, mos.gate["top"], gate_x + 0.25)
        stubs.append((gate_x, mid(mos.gate["top"]), gate, True))
        if kind == "p":
            wells[-1][2] = mos.x1 + 1.45
            wells[-1][3] = max(wells[-1][3], mos.y1 + 1.4)
        row_top = max(row_top, mos.y1 + 0.64)
        x = gate_x + gap
    x_end = x - gap + 0.6
    for well in wells:
        rect(cell, NWELL, *well)

    # channel tracks
    base = snap(row_top + 1.2)
    spans = {}
    for xc, _, net, _ in stubs:
        lo, hi = spans.get(net, (xc, xc))
        spans[net] = (min(lo, xc), max(hi, xc))
    for net, places in ends.items():
        for xc, _ in places:
            lo, hi = spans.get(net, (xc, xc))
            spans[net] = (min(lo, xc), max(hi, xc))
    levels = track_levels(spans)
    tracks = {}
    for net, (lo, hi) in spans.items():
        y = snap(base + pitch * levels[net])
        rect(cell, METAL[M4], lo - 0.3, y - 0.15, hi + 0.3, y + 0.15)
        tracks[net] = Track(y, lo - 0.3, hi + 0.3)
    for xc, y_from, net, on_metal2 in stubs:
        y = tracks[net].y
        rect(cell, METAL[M3], xc - 0.15, y_from - 0.15, xc + 0.15, y + 0.15)
        if on_metal2:
            land(cell, xc, y_from, M2, width=0.3, height=0.19)
        land(cell, xc, y, M3, width=0.3, height=0.19)
    for net, places in ends.items():
        for xc, level in places:
            if level is not None:
                land(cell, xc, tracks[net].y, min(level, M4), width=0.3, height=0.19)
    top = base + pitch * (max(levels.values()) + 1)
    return tracks, (x0, y0, x_end, top)


def device_rows(cell, kit, rows, x0, y0, pins=None, joins=None, risers=None, pin_pitch=0.8, row_gap=1.6):
    """Rows of small devices stacked from y0, left to right from x0.

    pins maps a net to a list of (x, y): Metal3 columns from y (above or below) through every track of the
    net. A net used in more than one row and not pinned gets a column of its own at x0. joins maps a net to
    the x where its tracks end against another block's, and risers a net to the x of a Metal5 riser.
    Returns the pins, the track of every net in each row and the block's extent."""
    pins = {net: list(places) for net, places in (pins or {}).items()}
    joins, risers = joins or {}, risers or {}
    used = [{node for device in row for node in device["nodes"]} for row in rows]
    shared = [net for net in sorted(set().union(*used))
              if sum(net in nets for nets in used) > 1 and net not in pins and net not in risers]
    for index, net in enumerate(shared):
        pins[net] = [(snap(x0 + pin_pitch * index), None)]
    x_rows = snap(x0 + pin_pitch * len(shared) + 1.0) if shared else x0

    # a column crosses the rows from its lowest to its highest, counting a start below or above the block
    crossed = {}
    for net, places in pins.items():
        rows_of = [index for index, nets in enumerate(used) if net in nets]
        if not rows_of:
            raise SystemExit(f"pin {net} is used by no row")
        low, high = min(rows_of), max(rows_of)
        for _, y_from in places:
            if y_from is not None:
                low, high = (0, high) if y_from < y0 else (low, len(rows) - 1)
        crossed[net] = (low, high)

    # rows, each with its channel
    y = y0
    reach = {}
    right = x_rows
    row_tracks = []
    for number, (row, nets) in enumerate(zip(rows, used)):
        keep_out = [x for net, places in pins.items() if crossed[net][0] <= number <= crossed[net][1]
                    for x, _ in places]
        ends = {}
        for net in nets:
            ends[net] = [(x, M3) for x, _ in pins.get(net, [])]
            if net in risers:
                ends[net].append((risers[net], M5))
            if net in joins:
                ends[net].append((joins[net], None))
        tracks, (_, _, x_end, top) = device_row(cell, kit, row, x_rows, y, ends=ends, keep_out=keep_out)
        row_tracks.append(tracks)
        print(f"row of {len(row)} devices: x {x_rows:.1f} to {x_end:.1f}, y {y:.1f} to {top:.1f}", flush=True)
        for net in nets & set(pins):
            low, high = reach.get(net, (tracks[net].y, tracks[net].y))
            reach[net] = (min(low, tracks[net].y), max(high, tracks[net].y))
        right = max(right, x_end)
        y = snap(top + row_gap)

    # pin columns
    for net, places in pins.items():
        if net not in reach:
            raise SystemExit(f"pin {net} is used by no row")
        for xc, y_from in places:
            low, high = reach[net]
            if y_from is not None:
                low, high = min(low, y_from), max(high, y_from)
            rect(cell, METAL[M3], xc - 0.15, low - 0.15, xc + 0.15, high + 0.15)
    return pins, row_tracks, (x0, y0, right, y)


# low-supply logic of one half, above the driver rows

HALF_NETS = {
    "floe_enable": ["IN", "OPP", "NREADY", "VDD", "VSSA", "VSSP", "en", "enb"],
    "floe_passgate": ["OPP", "gate", "en", "VAUX", "VDD", "VSSA", "VSSP"],
    "floe_comparator": ["IN", "VDD", "VSSA", "VSSP", "state", "compare", "en"],
    "floe_driver": ["compare", "VDD", "VSSP", "gate", "state", "en", "enb"],
    "floe_auxrail": ["IN", "OPP", "VAUX", "VSSP"],
}
HALF_ROWS = (
    (("floe_comparator", "Xfooter", 0), ("floe_comparator", "Xfooter", 1), ("floe_driver", "Xnand_en")),
    (("floe_driver", "Xnand_n"), ("floe_driver", "Xnor_n"), ("floe_driver", "Xnor_hold"),
     ("floe_passgate", "Xpass_n"), ("floe_enable", "Xsample_n"), ("floe_enable", "Xen_n"),
     ("floe_enable", "Xkeep_n"), ("floe_enable", "Xenb_n"), ("floe_passgate", "Xinvert_n")),
    (("floe_driver", "Xnand_p"), ("floe_driver", "Xnor_p"), ("floe_driver", "Xnor_en"),
     ("floe_driver", "Xnand_hold"), ("floe_comparator", "Xhold")),
    (("floe_enable", "Xsample_p"), ("floe_enable", "Xen_p"), ("floe_enable", "Xkeep_p"), ("floe_enable", "Xenb_p"),
     ("floe_passgate", "Xinvert_p"), ("floe_auxrail", "Xcharge_p"),
     ("floe_passgate", "Xpass_p"), ("floe_passgate", "Xwell_from_opp"), ("floe_passgate", "Xwell_from_vdd")),
)
# capacitors of one half: instance, top plate net, bottom plate net
HALF_MIMS = (("floe_passgate", "Xhold"), ("floe_auxrail", "Xhold_p"))


def half_devices():
    """The half's devices by (block, instance); the footer also in two halves, each within latch-up reach
    of a tap, which LVS merges back as parallel devices."""
    devices = {}
    for block, nets in HALF_NETS.items():
        for device in subckt_devices(block, nets):
            devices[(block, device["instance"])] = device
    footer = devices[("floe_comparator", "Xfooter")]
    for part in (0, 1):
        devices[("floe_comparator", "Xfooter", part)] = dict(footer, w=footer["w"] / 2, ng=footer["ng"] // 2)
    return devices


def request_half_cells(kit):
    devices = half_devices()
    for row in HALF_ROWS:
        for key in row:
            mos_cell(kit, devices[key])
    for key in HALF_MIMS:
        kit.cmim(devices[key]["w"], devices[key]["l"])
    for device in subckt_devices("floe_ready"):
        if device["model"].startswith("sg13_hv"):
            mos_cell(kit, device)
        elif device["model"] == "cap_cmim":
            kit.cmim(device["w"], device["l"])
        else:
            kit.rhigh(device["w"], snap(device["l"] / READY_SPLIT))


def mim_place(cell, kit, device, x, y):
    cell.add(gdstk.Reference(kit.cell(kit.cmim(device["w"], device["l"])), (x, y)))
    return (x, y, x + device["w"], y + device["l"])


def mim_top(cell, box, x_column, y):
    """TopMetal1 from a MIM top plate to a Metal3 column beside it, through a Metal5 pad."""
    vias(cell, x_column - 0.4, y - 0.4, x_column + 0.4, y + 0.4, M3, M5)
    vias(cell, x_column - 0.82, y - 0.82, x_column + 0.82, y + 0.82, M5, TM1)
    inner = box[0] + 1.5 if x_column < box[0] else box[2] - 1.5
    rect(cell, METAL[TM1], x_column, y - 0.82, inner, y + 0.82)


def mim_bottom(cell, box, x_column, y):
    """A Metal5 tab from a MIM bottom plate down to a Metal3 column below it."""
    rect(cell, METAL[M5], x_column - 0.4, y - 0.4, x_column + 0.4, box[1])
    vias(cell, x_column - 0.4, y - 0.4, x_column + 0.4, y + 0.4, M3, M5)


def lowsupply_block(cell, kit, rising, x_in, y_in, y_low, divider_top, centre):
    """The half's stage 3, enables, handover latch and pass gate in rows above the divider, and its two
    capacitors beside the divider, below the rows.

    Every net that comes up from below (the driver's nodes, IN, the capacitors) turns on Metal4 below the
    rows into a bundle of columns at their right end, so the rows are not broken up by them. Returns the
    risers' x and the y that the crossover of the inputs and the detector's NREADY reach."""
    devices = half_devices()
    rows = [[devices[key] for key in row] for row in HALF_ROWS]
    passes, reservoir = (devices[key] for key in HALF_MIMS)
    risers = {"VDD": snap(centre - 3.6), "VSSA": snap(centre - 4.8), "VSSP": snap(centre - 6.0)}

    # reservoir on the VSSP riser, pass-gate hold capacitor above it and further out
    reservoir_box = mim_place(cell, kit, reservoir, snap(risers["VSSP"] + 0.3 - 0.6 - reservoir["w"]), y_low)
    pass_box = mim_place(cell, kit, passes, snap(reservoir_box[0] - 15.0), snap(reservoir_box[3] + 4.2))
    if pass_box[0] < 39.0:
        raise SystemExit(f"the pass-gate capacitor reaches x = {pass_box[0]:.2f}, into the divider")
    rect(cell, METAL[M5], reservoir_box[2], y_low - 0.6, risers["VSSP"] + 0.3, reservoir_box[3] + 0.6)

    # VAUX: a tab of the pass capacitor's bottom plate meets the reservoir's top plate between them
    tab_y = snap(reservoir_box[3] + 1.8)
    x_vaux, x_top = snap(reservoir_box[0] + 3.0), snap(reservoir_box[0] + 6.0)
    rect(cell, METAL[M5], x_vaux - 0.4, tab_y - 0.82, x_top + 0.82, pass_box[1])
    vias(cell, x_vaux - 0.4, tab_y - 0.4, x_vaux + 0.4, tab_y + 0.4, M3, M5)
    vias(cell, x_top - 0.82, tab_y - 0.82, x_top + 0.82, tab_y + 0.82, M5, TM1)
    rect(cell, METAL[TM1], x_top - 0.82, reservoir_box[3] - 3.0, x_top + 0.82, tab_y + 0.82)
    x_pass = snap(pass_box[0] - 1.8)
    y_pass = snap((pass_box[1] + pass_box[3]) / 2)
    mim_top(cell, pass_box, x_pass, y_pass)

    # turns into the bundle
    sources = dict(rising)
    sources.update({"IN": (x_in, y_in), "passgate_PASS": (x_pass, y_pass), "VAUX": (x_vaux, tab_y)})
    jog_y0 = snap(pass_box[3] + 1.2)
    bundle_x0 = snap(risers["VSSP"] - 1.4 - 0.8 * len(sources))
    pins = {}
    for index, (net, (xc, y_from)) in enumerate(sorted(sources.items(), key=lambda item: item[1][0])):
        jog_y = snap(jog_y0 + 0.8 * index)
        bundle_x = snap(bundle_x0 + 0.8 * index)
        rect(cell, METAL[M3], xc - 0.15, min(y_from, jog_y) - 0.15, xc + 0.15, jog_y + 0.15)
        land(cell, xc, jog_y, M3, width=0.3, height=0.19)
        rect(cell, METAL[M4], min(xc, bundle_x) - 0.15, jog_y - 0.15, max(xc, bundle_x) + 0.15, jog_y + 0.15)
        land(cell, bundle_x, jog_y, M3, width=0.3, height=0.19)
        pins[net] = [(bundle_x, jog_y)]
    y_rows = snap(max(divider_top + 2.0, jog_y0 + 0.8 * len(sources) + 1.2))

    # rows, with the inputs' crossover and NREADY on columns at the centre line
    top_reach = 400.0
    pins["IN"].append((snap(centre - 1.2), top_reach))
    pins["OPP"] = [(snap(centre - 2.4), top_reach)]
    pins["NREADY"] = [(centre, top_reach)]
    placed_pins, row_tracks, (_, _, right, top) = device_rows(cell, kit, rows, 2.0, y_rows, pins=pins,
                                                              joins={"VAUX": centre}, risers=risers)
    if right > bundle_x0 - 1.0:
        raise SystemExit(f"low-supply rows reach x = {right:.2f}, into the bundle at {bundle_x0:.2f}")
    cross = snap(top + 1.0)
    cut_columns(cell, placed_pins, top_reach, {"IN": cross, "OPP": cross, "NREADY": snap(cross + 3.0)})
    return {"risers": risers, "top": top, "cross": cross, "nready": snap(cross + 3.0)}


def cut_columns(cell, pins, reach, ends):
    """Pin columns drawn up to the placeholder reach end at their own height instead."""
    for polygon in list(cell.polygons):
        if (polygon.layer, polygon.datatype) != METAL[M3]:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(y1 - (reach + 0.15)) > 1e-6:
            continue
        for net, places in pins.items():
            for x, y_from in places:
                if y_from == reach and abs((x0 + x1) / 2 - x) < 1e-6:
                    cell.remove(polygon)
                    rect(cell, METAL[M3], x0, y0, x1, ends[net] + 0.15)


# supply detector, in the top cell above the P half's rows

READY_NETS = ["VDD", "VSSA", "VSSP", "ready_out", "NREADY"]
READY_ROWS = (("Xn1", "Xshort", "Xready_n", "Xnready_n"), ("Xp1", "Xp2", "Xready_p", "Xnready_p"))


def resistor_bank(cell, kit, legs, x0, y0):
    """rhigh legs in series, each split into strips joined on Metal1 in turn at the bottom and the top.

    Returns each leg's start and end as (x, y) at a top head, with Metal1 to Metal3 stacked there."""
    pitch = legs[0]["w"] + STRIP_GAP
    heads = []
    strips = []
    for leg in legs:
        segment = snap(leg["l"] / READY_SPLIT)
        name = kit.rhigh(leg["w"], segment)
        for _ in range(READY_SPLIT):
            x = snap(x0 + pitch * len(strips))
            cell.add(gdstk.Reference(kit.cell(name), (x, y0)))
            strips.append((x, segment))
    bottom = y0 - 0.28
    top = y0 + strips[0][1] + 0.28
    for index in range(len(strips) - 1):
        y = bottom if index % 2 == 0 else top
        rect(cell, METAL[M1], strips[index][0] + 0.02, y - 0.13, strips[index + 1][0] + 0.48, y + 0.13)
    ends = {}
    for number, leg in enumerate(legs):
        first, last = strips[number * READY_SPLIT][0], strips[number * READY_SPLIT + READY_SPLIT - 1][0]
        ends[leg["nodes"][0]] = (first + 0.25, top)
        ends[leg["nodes"][1]] = (last + 0.25, top)
    return ends, (x0, y0, strips[-1][0] + legs[0]["w"], top + 0.15)


def detector_block(cell, kit, centre, y0, risers, nready_from):
    devices = {device["instance"]: device for device in subckt_devices("floe_ready", READY_NETS)}
    legs = [devices[f"Xleg{index}"] for index in range(1, 9)]
    bank_x = snap(centre + 1.5)
    ends, bank = resistor_bank(cell, kit, legs, bank_x, snap(y0 + 1.0))
    terminals = {net: ends[net] for net in ("ready_sense", "ready_tap", "VSSA")}
    for xc, y in terminals.values():
        vias(cell, xc - 0.4, y - 0.4, xc + 0.4, y + 0.4, M1, M3)

    # capacitors over the strips, each plate to a column that drops to its net's track
    filter_cap, kick = devices["Xfilter"], devices["Xkick"]
    filter_box = mim_place(cell, kit, filter_cap, snap(bank_x + 0.5), snap(bank[1] + 4.0))
    kick_box = mim_place(cell, kit, kick, snap(filter_box[2] + 2.0), snap(bank[1] + 4.0))
    y_stack = snap(bank[3] + 2.0)
    x_sense, _ = terminals["ready_sense"]
    x_vssa, _ = terminals["VSSA"]
    rect(cell, METAL[TM1], x_sense - 0.82, filter_box[1] + 2.0, x_sense + 0.82, y_stack + 0.82)
    rect(cell, METAL[TM1], x_sense - 0.82, filter_box[1] + 2.0, filter_box[0] + 2.0, filter_box[1] + 3.64)
    vias(cell, x_sense - 0.82, y_stack - 0.82, x_sense + 0.82, y_stack + 0.82, M5, TM1)
    vias(cell, x_sense - 0.4, y_stack - 0.4, x_sense + 0.4, y_stack + 0.4, M3, M5)
    rect(cell, METAL[M5], filter_box[2], filter_box[3] - 2.0, x_vssa + 0.4, filter_box[3] + 0.6)
    rect(cell, METAL[M5], x_vssa - 0.4, filter_box[3] - 2.0, x_vssa + 0.4, y_stack + 0.4)
    vias(cell, x_vssa - 0.4, y_stack - 0.4, x_vssa + 0.4, y_stack + 0.4, M3, M5)
    x_decide = snap(kick_box[0] + 1.0)
    x_nready = snap(kick_box[2] + 1.8)
    mim_bottom(cell, kick_box, x_decide, snap(kick_box[1] - 1.6))
    mim_top(cell, kick_box, x_nready, snap((kick_box[1] + kick_box[3]) / 2))
    rect(cell, METAL[M3], x_sense - 0.15, terminals["ready_sense"][1], x_sense + 0.15, y_stack)
    rect(cell, METAL[M3], x_vssa - 0.15, terminals["VSSA"][1], x_vssa + 0.15, y_stack)

    # transistor rows left of the risers, their tracks out to the strips and the capacitors
    rows = [[devices[name] for name in row] for row in READY_ROWS]
    pins = {"ready_sense": [(x_sense, terminals["ready_sense"][1])],
            "ready_tap": [terminals["ready_tap"]],
            "VSSA": [(x_vssa, terminals["VSSA"][1])],
            "ready_decide": [(x_decide, snap(kick_box[1] - 1.6))],
            "NREADY": [(x_nready, snap((kick_box[1] + kick_box[3]) / 2)), nready_from]}
    rows_x = snap(centre - 40.0)
    _, _, (_, _, right, top) = device_rows(cell, kit, rows, rows_x, y0, pins=pins, risers=risers)
    if right > risers["VSSP"] - 1.0:
        raise SystemExit(f"detector rows reach x = {right:.2f}, into the risers")
    return top


def crossover(cell, centre, y):
    """Each half's IN column to the other half's OPP column, the two links on Metal4 at two heights."""
    for sign in (-1, 1):
        x_in, x_opp = centre + sign * 1.2, centre - sign * 2.4
        y_link = snap(y + (1.0 if sign < 0 else 2.0))
        for xc in (x_in, x_opp):
            rect(cell, METAL[M3], xc - 0.15, y - 0.15, xc + 0.15, y_link + 0.15)
            land(cell, xc, y_link, M3, width=0.3, height=0.19)
        rect(cell, METAL[M4], min(x_in, x_opp) - 0.15, y_link - 0.15, max(x_in, x_opp) + 0.15, y_link + 0.15)


def label(cell, name, box):
    x0, y0, x1, y1, level = box
    layer, _ = METAL[level]
    rect(cell, (layer, 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=2))


def main():
    devices = sizes()
    kit = Kit()
    request_cells(kit, devices)
    request_half_cells(kit)
    print(f"drawing {len(kit.requests)} kit cells with the SG13_dev PCells", flush=True)
    kit.build()
    half, centre, ports, upper = half_block(kit, devices)

    # two halves mirrored about the centre line
    top = gdstk.Cell("floe_core")
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (2 * centre, 0), rotation=math.pi, x_reflection=True))

    # inputs crossed over, risers and NREADY up to the detector above the P half's rows
    crossover(top, centre, upper["cross"])
    print("placing the supply detector", flush=True)
    y_detector = snap(upper["nready"] + 2.0)
    rows_top = detector_block(top, kit, centre, y_detector, upper["risers"], (centre, upper["nready"]))
    for xc in upper["risers"].values():
        rect(top, METAL[M5], xc - 0.3, upper["top"] - 1.0, xc + 0.3, rows_top)

    # ports, on metal in the top cell
    label(top, "INP", ports["IN"])
    x0, y0, x1, y1, level = ports["IN"]
    label(top, "INN", (2 * centre - x1, y0, 2 * centre - x0, y1, level))
    for name in ("VOUT", "VDD", "VSSA", "VSSP"):
        label(top, name, ports[name])

    library = gdstk.Library("floe_core", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    path = os.path.join(BUILD, "floe_core.gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"floe_core: {width:.2f} um x {height:.2f} um, {width * height:.0f} um2, wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main()
