import json
import math
import os
import subprocess
from pathlib import Path

import gdstk

root = Path(__file__).resolve().parent.parent
build = root / "build" / "layout"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, METAL5, TOPMETAL1 = (49, 0), (50, 0), (67, 0), (126, 0)
TEXT = {METAL1: (8, 25), METAL3: (30, 25)}

# one kit pcell per call, in the kit's python
PCELL = """
import json, os, sys
base = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [base, base + "/pycell4klayout-api/source/python"]
import klayout.db
import sg13g2_pycell_lib
kind, params, name, path = sys.argv[1], json.loads(sys.argv[2]), sys.argv[3], sys.argv[4]
layout = klayout.db.Layout()
top = layout.create_cell(name)
device = layout.create_cell(kind, "SG13_dev", params)
top.insert(klayout.db.CellInstArray(device.cell_index(), klayout.db.Trans()))
top.flatten(True)
layout.write(path)
"""

library = gdstk.Library("slosar")
pcells = {}


def pcell(kind, **params):
    name = kind + "".join(f"_{key}{value}" for key, value in params.items()).replace(".", "p")
    if name not in pcells:
        path = build / "pcells" / f"{name}.gds"
        if not path.exists():
            # Give the kit's library a TMPDIR of its own, since it writes its preprocessed modules there
            # under fixed names.
            path.parent.mkdir(parents=True, exist_ok=True)
            (build / "tmp").mkdir(exist_ok=True)
            environment = os.environ | {"TMPDIR": str(build / "tmp")}
            values = {key: f"{value}u" if isinstance(value, float) else value for key, value in params.items()}
            subprocess.run([os.environ["PYTHON_EXE"], "-c", PCELL, kind, json.dumps(values), name, str(path)],
                           env=environment, check=True)
        pcells[name] = gdstk.read_gds(path).cells[0]
        library.add(pcells[name])
    return pcells[name]


def schematic(name):
    devices = {}
    for line in (root / "circuits" / f"{name}.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            size = {key: float(value.rstrip("u")) for key, value in (word.split("=") for word in words if "=" in word)
                    if key in ("w", "l", "ng")}
            devices[words[0]] = (nets[:-1], nets[-1], size)
    return devices


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def contacts(cell, x0, x1, y):
    x0, x1 = x0 + 0.1, x1 - 0.1
    count = int((x1 - x0 - 0.16) // 0.36) + 1
    start = round(((x0 + x1) / 2 - (count - 1) * 0.18) / 0.005) * 0.005
    for n in range(count):
        box(cell, CONT, start + 0.36 * n - 0.08, y - 0.08, start + 0.36 * n + 0.08, y + 0.08)


def shapes(device, layer):
    return [polygon.bounding_box() for polygon in device.polygons if (polygon.layer, polygon.datatype) == layer]


def substrate(cell, right, columns):
    # substrate tie and vss rail
    box(cell, METAL1, 0, 0, right, 0.6)
    box(cell, ACTIV, 0.3, 0.12, right - 0.3, 0.48)
    box(cell, PSD, 0.2, 0.02, right - 0.2, 0.58)
    contacts(cell, 0.3, right - 0.3, 0.3)
    for x, far in columns:
        box(cell, METAL1, x - 0.08, 0.3, x + 0.08, far)
    cell.add(gdstk.Label("vss", (0.3, 0.3), layer=TEXT[METAL1][0], texttype=TEXT[METAL1][1]))


def detector():
    cell = library.new_cell("detector")
    devices = schematic("detector")

    # rows and channel, tracks from the nmos row up
    tracks = ["cross", "out2", "prec_b", "prec", "drive", "casc", "out1", "vref", "tail", "vcap", "bias_p", "idet"]
    nmos_top = 3.0
    track_y = {net: nmos_top + 0.9 + 0.42 * n for n, net in enumerate(tracks)}
    pmos_bottom = track_y[tracks[-1]] + 0.9
    tail_tap_y = pmos_bottom + 2.5 + 0.6
    tap_y = tail_tap_y + 0.82
    gap = 0.5

    pins, links, rails = [], {}, {}

    def place(x, kind, w, l, ng, columns, gates, side, up):
        device = pcell(kind, w=w, l=l, ng=ng)
        activ = shapes(device, ACTIV)
        left, bottom = min(low[0] for low, _ in activ), min(low[1] for low, _ in activ)
        right, top = max(high[0] for _, high in activ), max(high[1] for _, high in activ)
        y = pmos_bottom - bottom if side == "p" else nmos_top - top
        cell.add(gdstk.Reference(device, (x - left, y)))
        sign = 1 if side == "p" else -1
        edge = pmos_bottom if side == "p" else nmos_top
        metal = sorted({tuple(round(value, 3) for value in (*low, *high)) for low, high in shapes(device, METAL1)})
        poly = sorted({(round(low[0], 3), round(high[0], 3)) for low, high in shapes(device, POLY)})
        assert len(metal) == len(columns) and len(poly) == len(gates), (kind, w, l, ng)
        for (x0, y0, x1, y1), net in zip(metal, columns):
            centre = x - left + (x0 + x1) / 2
            far = y + (y1 if side == "p" else y0)
            if net == up:
                rails.setdefault(net, []).append((centre, far))
            if net in track_y:
                # Make the via pad 0.45 um long, since a 0.3 um finger's column alone is under the metal1 minimum area.
                pins.append((net, centre, edge + sign * 0.145, side))
                box(cell, METAL1, centre - 0.105, edge, centre + 0.105, edge + sign * 0.45)
            elif net != up:
                links.setdefault(net, []).append((centre, edge + sign * 0.25, side))
        runs = {}
        for (x0, x1), net in zip(poly, gates):
            runs.setdefault(net, []).append((x - left + x0, x - left + x1))
        for net, fingers in runs.items():
            for x0, x1 in fingers:
                box(cell, POLY, x0, edge, x1, edge - sign * 0.45)
            if len(fingers) > 1:
                box(cell, POLY, fingers[0][0], edge - sign * 0.15, fingers[-1][1], edge - sign * 0.45)
            centre = sum(fingers[len(fingers) // 2]) / 2
            box(cell, CONT, centre - 0.08, edge - sign * 0.22, centre + 0.08, edge - sign * 0.38)
            box(cell, METAL1, centre - 0.155, edge - sign * 0.145, centre + 0.155, edge - sign * 0.455)
            if net in track_y:
                pins.append((net, centre, edge - sign * 0.30, side))
            else:
                links.setdefault(net, []).append((centre, edge - sign * 0.30, "gate"))
        return x - left + right

    def row(names, x, kind, up):
        last = None
        for name in names:
            abut, flip = name.startswith("+"), name.startswith("~")
            nets, _, size = devices[name.lstrip("+~")]
            drain, gate, source, _ = nets
            ng = int(size.get("ng", 1))
            columns = [source if n % 2 == 0 else drain for n in range(ng + 1)]
            if flip or (abut and columns[0] != last):
                columns = columns[::-1]
            assert not abut or columns[0] == last, name
            x = x - 0.30 if abut else x + gap
            x = place(x, kind, size["w"], size["l"], ng, columns, [gate] * ng, kind[0], up)
            last = columns[-1]
        return x

    # bias and tail source on vdd
    start = 0.8
    bias_right = row(["xprec_p", "xbias_off", "xbias_on", "xdiode", "xcasc_src", "xtail"], start - gap, "pmos", "vdd")

    # input pair in common centroid, on a well of its own
    # Extend the tail well 1.5 um past the pair, so that its edge moves the threshold of the outer fingers little.
    well_left = bias_right + 0.31 + 1.8
    pair = well_left + 1.5
    size = devices["xin_cap"][2]
    assert devices["xin_ref"][2] == size
    halves = ((["drive", "tail", "out1"], ["vcap", "vref"]), (["out1", "tail", "drive"], ["vref", "vcap"]))
    pair_right = pair - gap
    for columns, gates in halves:
        pair_right = place(pair_right + gap, "pmos", size["w"], size["l"], 2, columns, gates, "p", "tail")
    well_right = pair_right + 1.5

    # second stage and output on vdd
    logic = well_right + 1.8 + 0.31
    logic_right = row(["xload", "xhold2", "xnor_p1", "+xnor_p2"], logic - gap, "pmos", "vdd")

    # nmos on vss, each part under its pmos
    row(["xprec_n", "~xcasc_top", "+xcasc_bot"], start - gap, "nmos", "vss")
    stage = ["xtail_off", "xhold1", "xdrive_off", "~xcasc_d", "~xmirror_d", "+xmirror_o", "xcasc_o"]
    row(stage, (pair + pair_right) / 2 - 7.0 - gap, "nmos", "vss")
    output = row(["xgain", "xnor_n1", "+xnor_n2"], logic - gap, "nmos", "vss")
    stack = output + 0.85
    right = max(stack + 0.85, logic_right + 0.31)

    # local wires in metal1, gate links on the nmos row only
    for net, ends in links.items():
        gates = [end for end in ends if end[2] == "gate"]
        columns = [end for end in ends if end[2] != "gate"]
        if len(columns) > 1 and columns[0][0] != columns[-1][0]:
            box(cell, METAL1, columns[0][0], columns[0][1] - 0.15, columns[-1][0], columns[0][1] + 0.15)
        for x, y, _ in gates:
            near = min(columns, key=lambda end: abs(end[0] - x))[0]
            box(cell, METAL1, near - 0.08, nmos_top - 0.1, near + 0.08, y + 0.155)
            box(cell, METAL1, near - 0.08, y - 0.155, x, y + 0.155)

    # Run nmos stubs on metal2 and pmos stubs on metal4 to the tracks on metal3, so that stubs from
    # the two rows never meet.
    for net, x, y, side in pins:
        end = track_y[net]
        vias = [VIA1, VIA2, VIA3] if side == "p" else [VIA1]
        for layer in vias:
            box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if side == "p":
            box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.575)
            box(cell, METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.575)
        box(cell, METAL4 if side == "p" else METAL2, x - 0.1, y + (0.145 if side == "p" else -0.145),
            x + 0.1, end - (0.145 if side == "p" else -0.145))
        box(cell, VIA3 if side == "p" else VIA2, x - 0.095, end - 0.095, x + 0.095, end + 0.095)
    ends = {net: [x for other, x, _, _ in pins if other == net] for net in tracks}
    ends["cross"].append(stack)
    for net in ("prec", "idet"):
        ends[net].append(0.145)
    for net, y in track_y.items():
        box(cell, METAL3, min(ends[net]) - 0.145, y - 0.1, max(ends[net]) + 0.145, y + 0.1)
    for net in ("prec", "idet"):
        cell.add(gdstk.Label(net, (0.2, track_y[net]), layer=TEXT[METAL3][0], texttype=TEXT[METAL3][1]))
    for net in ("vcap", "vref", "cross"):
        cell.add(gdstk.Label(net, (max(ends[net]), track_y[net]), layer=TEXT[METAL3][0], texttype=TEXT[METAL3][1]))

    substrate(cell, right, rails["vss"])

    # well ties and rails, the vdd rail passing over the tail well
    box(cell, METAL1, 0, tap_y - 0.12, right, tap_y + 0.48)
    wells = (("vdd", 0, start, bias_right, 2.0, tap_y), ("tail", well_left, pair, pair_right, 2.5, tail_tap_y),
             ("vdd", logic - 0.31, logic, logic_right, 2.0, tap_y))
    for net, x0, first, last, height, y in wells:
        x1 = last + 0.31 if net == "vdd" else well_right
        box(cell, METAL1, x0 + 0.3, y - 0.12, x1 - 0.3, y + 0.48)
        box(cell, ACTIV, x0 + 0.3, y, x1 - 0.3, y + 0.36)
        contacts(cell, x0 + 0.3, x1 - 0.3, y + 0.18)
        box(cell, NWELL, x0, pmos_bottom - 0.31, x1, y + 0.66)
        box(cell, PSD, first - 0.18, pmos_bottom - 0.3, last + 0.18, pmos_bottom + height + 0.3)
    for net, y in (("vdd", tap_y), ("tail", tail_tap_y)):
        for x, far in rails[net]:
            box(cell, METAL1, x - 0.08, far, x + 0.08, y + 0.18)
    cell.add(gdstk.Label("vdd", (0.6, tap_y + 0.18), layer=TEXT[METAL1][0], texttype=TEXT[METAL1][1]))

    # cross capacitor over the output nmos, top plate down to metal3 at the end of its track
    capacitor = devices["xcross_cap"][2]
    plate = pcell("cmim", w=capacitor["w"], l=capacitor["l"])
    via_top = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    via_bottom = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    cell.add(gdstk.Reference(via_top, (stack, track_y["cross"] - 0.5)))
    box(cell, METAL3, stack - 0.35, track_y["cross"] - 0.5, stack + 0.35, track_y["cross"] + 0.1)
    origin = (stack - 1.25 - 4.2, 0.6)
    cell.add(gdstk.Reference(plate, origin))
    cell.add(gdstk.Reference(via_bottom, (origin[0] + 1.8, 0.31)))
    box(cell, TOPMETAL1, origin[0] + 0.54, track_y["cross"] - 1.32, stack + 0.82, track_y["cross"] + 0.32)

    # idet filter above the vdd rail, top plate on vdd as in the schematic
    # bottom plate down to the idet track left of the first pmos
    size = devices["xidet_filter"][2]
    plate = pcell("cmim", w=size["w"], l=size["l"])
    via_plate = pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    via_rail = pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    filter_origin = (-0.8, tap_y + 0.45)
    cell.add(gdstk.Reference(plate, filter_origin))
    cell.add(gdstk.Reference(via_plate, (0.0, track_y["idet"])))
    box(cell, METAL3, -0.35, track_y["idet"] - 0.1, 0.145, track_y["idet"] + 0.1)
    box(cell, METAL5, -0.35, track_y["idet"], 0.35, filter_origin[1])
    landing = right - 0.9
    assert landing - 0.35 > filter_origin[0] + size["w"] + 0.6 + 0.21
    cell.add(gdstk.Reference(via_rail, (landing, tap_y + 0.18)))
    box(cell, TOPMETAL1, filter_origin[0] + size["w"] - 1.8, tap_y - 0.64, landing + 0.82, tap_y + 2.3)
    return cell


def bias():
    cell = library.new_cell("bias")
    devices = schematic("bias")

    # rows and channel, tracks from the nmos row up
    # Keep the output legs' nets, which swing as a leg switches, below the sinks and away from the bias nets.
    # Leave a free slot on each side of a landing track, since the kit's via stack has a 0.61 um metal3 pad.
    tracks = ["ich", None, "iramp", "ichs_drain", "ichl_drain", "ramp_drain", "pre_s", "pre_l", "ichs_off", "ichl_off",
              "ichs_on", "ichl_on", "ichs_source", "ichl_source", "ramp_source", "idet", "itimer", "icomp",
              "detector_tail", "timer_tail", "comparator_tail",
              "mirror", "pcascode_tail", "nbias", "ncascode", "degenerated", None, "start", None, "pbias", None,
              "pcascode"]
    nmos_top = 2.4
    track_y = {net: nmos_top + 0.9 + 0.42 * n for n, net in enumerate(tracks) if net}
    pmos_bottom = track_y["pcascode"] + 0.9
    height = 4.0
    tap_y = pmos_bottom + height + 0.8
    gap = 0.5

    pins, rails, drawn = set(), {}, {}

    def place(x, kind, size, ng, columns, gate):
        finger = size["w"] / size.get("ng", 1)
        device = pcell(kind, w=round(finger * ng, 3), l=size["l"], ng=ng)
        activ = shapes(device, ACTIV)
        left, bottom = min(low[0] for low, _ in activ), min(low[1] for low, _ in activ)
        right, top = max(high[0] for _, high in activ), max(high[1] for _, high in activ)
        side, rail = ("p", "vdd") if kind == "pmos" else ("n", "vss")
        sign = 1 if side == "p" else -1
        edge = pmos_bottom if side == "p" else nmos_top
        y = edge - bottom if side == "p" else edge - top
        cell.add(gdstk.Reference(device, (x - left, y)))
        metal = sorted({tuple(round(value, 3) for value in (*low, *high)) for low, high in shapes(device, METAL1)})
        poly = sorted({(round(low[0], 3), round(high[0], 3)) for low, high in shapes(device, POLY)})
        assert len(metal) == len(columns) and len(poly) == ng, (kind, size, ng)
        for (x0, y0, x1, y1), net in zip(metal, columns):
            centre = x - left + (x0 + x1) / 2
            if net == rail:
                rails.setdefault(net, []).append((centre, y + (y1 if side == "p" else y0)))
            else:
                pins.add((net, centre, edge + sign * 0.145, side))
                box(cell, METAL1, centre - 0.105, edge, centre + 0.105, edge + sign * 0.45)
        fingers = [(x - left + x0, x - left + x1) for x0, x1 in poly]
        for x0, x1 in fingers:
            box(cell, POLY, x0, edge, x1, edge - sign * 0.55)
        centre = sum(fingers[len(fingers) // 2]) / 2
        end = x - left + right
        if size["l"] < 0.3:
            # Take a short gate's contact out past the device, since its pad and stub would meet the columns' own.
            centre = end + 0.45
            end = centre + 0.2
        box(cell, POLY, min(fingers[0][0], centre - 0.15), edge - sign * 0.25, max(fingers[-1][1], centre + 0.15),
            edge - sign * 0.55)
        box(cell, CONT, centre - 0.08, edge - sign * 0.32, centre + 0.08, edge - sign * 0.48)
        box(cell, METAL1, centre - 0.155, edge - sign * 0.245, centre + 0.155, edge - sign * 0.555)
        pins.add((gate, centre, edge - sign * 0.40, side))
        return end

    def part(name, ng, first="s", abut=False):
        (drain, gate, source, _), _, size = devices[name]
        gate = "nbias" if gate == "mirror_gate" else gate
        drawn[name] = drawn.get(name, 0) + ng
        order = [source, drain] if first == "s" else [drain, source]
        return size, ng, [order[n % 2] for n in range(ng + 1)], gate, abut

    def inverter(kind, output, gate, first, abut=False):
        rail = "vdd" if kind == "pmos" else "vss"
        size = devices["xp" if kind == "pmos" else "xn"][2]
        return size, 1, [output, rail] if first == "d" else [rail, output], gate, abut

    def row(x, kind, parts):
        last = None
        for size, ng, columns, gate, abut in parts:
            assert not abut or columns[0] == last
            x = place(x - 0.30 if abut else x + gap, kind, size, ng, columns, gate)
            last = columns[-1]
        return x

    # pmos row, output legs, cascode bias and start-up first
    start = 0.8
    left = row(start - gap, "pmos", [
        inverter("pmos", "ichs_off", "pre_s", "d"), inverter("pmos", "ichs_on", "ichs_off", "s", True),
        part("xichs_cascode", 1, "d"), part("xichl_cascode", 5, "d"), part("xramp_cascode", 1, "d"),
        inverter("pmos", "ichl_on", "ichl_off", "d"), inverter("pmos", "ichl_off", "pre_l", "s", True),
        part("xpcascode", 1, "d"), part("xstart", 1), part("xrelease", 1)])

    # landings, kept clear of pmos stubs
    # Space them 3.3 and 4.5 um apart, since TopMetal1 needs 1.64 um and the filters' plates meet between the last two.
    landing = {"start": left + 1.5}
    landing["pbias"] = landing["start"] + 3.3
    landing["pcascode"] = landing["pbias"] + 4.5
    descent = landing["pcascode"] + 1.0

    # beta multiplier and output mirrors in one row, symmetric about the reference
    mirrors = [part("xichl_mirror", 20), part("xramp_mirror", 5), part("xdegenerated", 6), part("xichs_mirror", 5),
               part("xdegenerated", 6), part("xreference", 3), part("xdegenerated", 6), part("xichs_mirror", 5, "d"),
               part("xdegenerated", 6), part("xramp_mirror", 5, "d"), part("xichl_mirror", 20, "d")]
    pmos_right = row(descent + 1.0, "pmos", mirrors)

    # nmos row, switches under their legs, then sinks grouped with the diode in the middle
    row(start - gap, "nmos", [
        inverter("nmos", "ichs_off", "pre_s", "d"), inverter("nmos", "ichs_on", "ichs_off", "s", True),
        part("xichs_switch", 1), part("xichl_switch", 1), part("xramp_switch", 1),
        inverter("nmos", "ichl_on", "ichl_off", "d"), inverter("nmos", "ichl_off", "pre_l", "s", True)])
    nmos_right = row(descent + 1.0, "nmos", [
        part("xdetector_cascode", 2), part("xtimer_cascode", 2),
        part("xmirror_cascode", 1), part("xpcascode_sink", 1, "d"), part("xdetector_sink", 2, "s", True),
        part("xdiode", 1, "s", True), part("xmirror", 1, "d"), part("xtimer_sink", 2, "s", True),
        part("xcomparator_sink", 2, "s", True), part("xdiode_cascode", 1), part("xpcascode_cascode", 1),
        part("xcomparator_cascode", 2)])
    for name, count in drawn.items():
        assert count == devices[name][2].get("ng", 1), name

    # stubs, nmos on metal2 and pmos on metal4, to the tracks on metal3
    for net, x, y, side in sorted(pins):
        end = track_y[net]
        if side == "p":
            for layer in (VIA1, VIA2, VIA3):
                box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.575)
            box(cell, METAL3, x - 0.1, y - 0.145, x + 0.1, y + 0.575)
            box(cell, METAL4, x - 0.1, y + 0.145, x + 0.1, end - 0.145)
            box(cell, VIA3, x - 0.095, end - 0.095, x + 0.095, end + 0.095)
        else:
            box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, end + 0.145)
            box(cell, VIA2, x - 0.095, end - 0.095, x + 0.095, end + 0.095)
    ends = {net: [x for other, x, _, _ in pins if other == net] for net in track_y}
    for net, x in landing.items():
        ends[net].append(x)
    ends["degenerated"].append(descent)
    for net in ("ich", "iramp", "pre_s", "pre_l"):
        ends[net].append(0.145)
    for net, y in track_y.items():
        low = min(ends[net]) - 0.145
        box(cell, METAL3, low, y - 0.1, max(max(ends[net]) + 0.145, low + 0.8), y + 0.1)
    for net in ("ich", "iramp", "pre_s", "pre_l", "idet", "itimer", "icomp"):
        cell.add(gdstk.Label(net, (min(ends[net]), track_y[net]), layer=TEXT[METAL3][0], texttype=TEXT[METAL3][1]))
    right = max(pmos_right, nmos_right) + 0.5

    substrate(cell, right, rails["vss"])

    # one well, one pSD and the well tie under the vdd rail
    # Draw the rail 0.62 um high, so that the filters' via stacks on it leave no metal1 notch.
    box(cell, METAL1, 0, tap_y - 0.13, right, tap_y + 0.49)
    box(cell, ACTIV, 0.3, tap_y, right - 0.3, tap_y + 0.36)
    contacts(cell, 0.3, right - 0.3, tap_y + 0.18)
    box(cell, NWELL, 0, pmos_bottom - 0.31, right, tap_y + 0.66)
    box(cell, PSD, start - 0.18, pmos_bottom - 0.3, pmos_right + 0.18, pmos_bottom + height + 0.3)
    for x, far in rails["vdd"]:
        box(cell, METAL1, x - 0.08, far, x + 0.08, tap_y + 0.18)
    cell.add(gdstk.Label("vdd", (0.6, tap_y + 0.18), layer=TEXT[METAL1][0], texttype=TEXT[METAL1][1]))

    # filters above the vdd rail, each top plate straight down to a via stack on its track
    via_top = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    via_bottom = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)

    def capacitor(name):
        size = devices[name][2]
        plate = pcell("cmim", w=size["w"], l=size["l"])
        inset = shapes(plate, TOPMETAL1)[0][0][0]
        return plate, size["w"], inset

    plate, width, inset = capacitor("xfilter")
    filter_origin = (landing["pbias"] + 0.82 - width + inset, tap_y + 0.45)
    assert filter_origin[0] > 0.6
    cell.add(gdstk.Reference(plate, filter_origin))
    cell.add(gdstk.Reference(via_bottom, (filter_origin[0] + 1.0, tap_y + 0.18)))
    plate, width, inset = capacitor("xpcascode_filter")
    cascode_origin = (landing["pcascode"] - 0.82 - inset, tap_y + 0.45)
    cell.add(gdstk.Reference(plate, cascode_origin))
    cell.add(gdstk.Reference(via_bottom, (cascode_origin[0] + width - 1.0, tap_y + 0.18)))
    for net in ("pbias", "pcascode"):
        box(cell, TOPMETAL1, landing[net] - 0.82, track_y[net], landing[net] + 0.82, tap_y + 1.5)
    cascode_right = cascode_origin[0] + width + 0.6

    # hold capacitor over the empty part of the nmos row, bottom plate on the vss rail
    plate, width, inset = capacitor("xhold")
    hold_origin = (landing["start"] - 0.82 - inset - 0.05, 0.6)
    cell.add(gdstk.Reference(plate, hold_origin))
    cell.add(gdstk.Reference(via_bottom, (hold_origin[0] + width - 1.5, 0.31)))
    box(cell, TOPMETAL1, landing["start"] - 0.82, hold_origin[1] + width / 2, landing["start"] + 0.82,
        track_y["start"])
    for net, x in landing.items():
        cell.add(gdstk.Reference(via_top, (x, track_y[net])))

    # resistor segments across the top, a shorted dummy at each end
    size = devices["xresistor1"][2]
    chain = [name for name in devices if name.startswith("xresistor")]
    assert len(chain) == 23 and all(devices[name][2] == size for name in chain)
    segment = pcell("rppd", w=size["w"], l=size["l"], b=0)
    # the pcell runs along y, turned a quarter to run along x
    low, high = segment.bounding_box()
    origin = cascode_right + 1.0 + high[1]
    bottom = tap_y + 0.66 + 1.2 - low[0]
    # Keep 1.35 um between segments, since their SalBlock needs 0.42 um of space.
    rows = [bottom + 1.35 * k for k in range(25)]
    for y in rows:
        cell.add(gdstk.Reference(segment, (origin, y), rotation=math.pi / 2))
    ends = sorted(((low[1] + high[1]) / 2, (low[0] + high[0]) / 2) for low, high in shapes(segment, METAL1))
    east, west = origin - ends[0][0], origin - ends[1][0]
    pad = [y + ends[0][1] for y in rows]
    for k in range(1, 23):
        x = west if k % 2 else east
        box(cell, METAL1, x - 0.15, pad[k], x + 0.15, pad[k + 1])

    # first segment and the lower dummy on the vdd rail
    box(cell, METAL1, west - 0.15, tap_y + 0.18, west + 0.15, pad[0])
    box(cell, METAL1, east - 0.15, tap_y + 0.18, east + 0.15, pad[1])

    # upper dummy shorted along its body and strapped on metal2 to the lower one
    box(cell, METAL1, west - 0.15, rows[24] + 0.1, east + 0.15, rows[24] + 0.4)
    for y in (pad[0], pad[24]):
        box(cell, VIA1, east - 0.095, y - 0.095, east + 0.095, y + 0.095)
    box(cell, METAL2, east - 0.1, pad[0] - 0.145, east + 0.1, pad[24] + 0.145)

    # last segment down to the degenerated track on metal4, beside the landings
    y = pad[23]
    for layer in (VIA1, VIA2, VIA3):
        box(cell, layer, west - 0.095, y - 0.095, west + 0.095, y + 0.095)
    for layer in (METAL2, METAL3):
        box(cell, layer, west - 0.19, y - 0.19, west + 0.19, y + 0.19)
    box(cell, METAL4, descent - 0.1, y - 0.1, west + 0.145, y + 0.1)
    box(cell, METAL4, descent - 0.1, track_y["degenerated"] - 0.145, descent + 0.1, y + 0.1)
    box(cell, VIA3, descent - 0.095, track_y["degenerated"] - 0.095, descent + 0.095, track_y["degenerated"] + 0.095)
    return cell


if __name__ == "__main__":
    build.mkdir(parents=True, exist_ok=True)
    detector()
    library.write_gds(build / "detector.gds")
    top = bias()
    single = gdstk.Library("slosar")
    single.add(top, *top.dependencies(True))
    single.write_gds(build / "bias.gds")
