import os

import pya

OUTPUT = os.environ.get("LNA_GDS", "build/layout/lna_core.gds")
GRID = 0.005

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
BOUNDARY = layout.layer(189, 4)

# ground stacks and the surroundings of rf routes are marked here until the plane is drawn, then the marks are
# cleared
GROUND_MARK = layout.layer(67, 200)
RF_MARK = layout.layer(67, 201)
RF_CLEARANCE = 3.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut: metal below, metal above, size, space, enclosure
CUTS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.29, 0.05),
    "Via2": ("Metal2", "Metal3", 0.19, 0.29, 0.05),
    "Via3": ("Metal3", "Metal4", 0.19, 0.29, 0.05),
    "Via4": ("Metal4", "Metal5", 0.19, 0.29, 0.05),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.42),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.9, 1.06, 0.5),
}


# drawing

def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def rect(cell, layer, area):
    cell.shapes(LAYER[layer]).insert(area)
    return area


def cut_array(cell, layer, area, size=0.19, space=0.29):
    columns = max(1, int((area.width() + space + 1e-6) // (size + space)))
    rows = max(1, int((area.height() + space + 1e-6) // (size + space)))
    x0 = snap(area.center().x - (columns * size + (columns - 1) * space) / 2)
    y0 = snap(area.center().y - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            rect(cell, layer, box(x, y, x + size, y + size))


def via(cell, cut, area):
    below, above, size, space, enclosure = CUTS[cut]
    rect(cell, below, area)
    rect(cell, above, area)
    cut_array(cell, cut, area.enlarged(-enclosure), size, space)


def stack(cell, area, bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for below, above in zip(levels, levels[1:]):
        cut = next(name for name, value in CUTS.items() if value[:2] == (below, above))
        via(cell, cut, area)


def rf_stack(cell, x, y, bottom):
    """Vias from bottom to TopMetal2 on the smallest pads that hold them, to keep an rf node's fringe low."""
    levels = METALS[METALS.index(bottom):]
    sizes = {"TopMetal1": 2.0, "TopMetal2": 2.0}
    x, y = snap(x), snap(y)
    for level in levels:
        half = sizes.get(level, 0.8) / 2
        rect(cell, level, box(x - half, y - half, x + half, y + half))
    for below, above in zip(levels, levels[1:]):
        cut = next(name for name, value in CUTS.items() if value[:2] == (below, above))
        size = CUTS[cut][2]
        half = 0.35 if size < 0.4 else size / 2
        cut_array(cell, cut, box(x - half, y - half, x + half, y + half), size, CUTS[cut][3])
    return box(x - 1.0, y - 1.0, x + 1.0, y + 1.0)


def contacts(cell, area):
    rect(cell, "Metal1", area)
    cut_array(cell, "Cont", area.enlarged(-0.07), 0.16, 0.2)


def label_ports(cell, ports):
    for name, (area, layer) in ports.items():
        number, _ = LAYERS[layer]
        cell.shapes(layout.layer(number, 2)).insert(area)
        cell.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(area.center())))


def label_nets(cell, nets):
    """Text alone, no pin: names inner nets where no matched LVS lends them its names."""
    for name, (area, layer) in nets.items():
        number, _ = LAYERS[layer]
        cell.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans(area.center())))


def device(kind, **parameters):
    return layout.create_cell(kind, "SG13_dev", parameters)


def place(parent, child, x=0.0, y=0.0, rotation=0, mirror=False):
    return parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))


def place_in(parent, child, frame, x, y, rotation):
    """Place child at (x, y) of the frame of an instance already placed."""
    local = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
    return parent.insert(pya.DCellInstArray(child.cell_index(), frame.dcplx_trans * local))


def moved(ports, instance):
    return {net: (area.transformed(instance.dcplx_trans), layer) for net, (area, layer) in ports.items()}


def pins(instance, layer):
    number, _ = LAYERS[layer]
    child = layout.cell(instance.cell_index)
    found = [shape.dbbox().transformed(instance.dcplx_trans) for shape in child.shapes(layout.layer(number, 2)).each()]
    return sorted(found, key=lambda area: (round(area.left, 3), round(area.bottom, 3)))


def npn_pins(instance):
    """Collector and base strips and the emitter's Metal2 of a placed npn13G2."""
    strips = sorted(pins(instance, "Metal1"), key=lambda area: area.center().y)
    child = layout.cell(instance.cell_index)
    emitter = child.dbbox_per_layer(LAYER["Metal2"]).transformed(instance.dcplx_trans)
    base, collector = strips[0], strips[-1]
    if collector.center().y < emitter.center().y:
        base, collector = collector, base
    return collector, base, emitter


# ground

def ground_stack(cell, area, bottom):
    stack(cell, area, bottom, "Metal5")
    cell.shapes(GROUND_MARK).insert(area)


def substrate_tie(cell, x, y):
    place(cell, device("ptap1", w="1.5u", l="1.5u"), x, y)
    ground_stack(cell, box(x + 0.1, y + 0.1, x + 1.4, y + 1.4), "Metal1")


def ground_plane(cell, area):
    """Metal5 over area, cleared by 0.6 um around every Metal5 shape that is not ground and around the rf routes."""
    every = pya.Region(cell.begin_shapes_rec(LAYER["Metal5"]))
    grounded = pya.Region(cell.begin_shapes_rec(GROUND_MARK))
    frame = area.to_itype(layout.dbu)
    plane = pya.Region(frame) - (every - grounded).sized(600) - pya.Region(cell.begin_shapes_rec(RF_MARK))

    # holes on a 14 um grid keep every solid piece under the 30 um that needs slits
    holes = pya.Region()
    pitch = 14000
    for x in range(frame.left + pitch // 2, frame.right, pitch):
        for y in range(frame.bottom + pitch // 2, frame.top, pitch):
            holes.insert(pya.Box(x - 500, y - 500, x + 500, y + 500))
    plane -= holes.not_interacting(grounded.sized(800))
    plane = plane.sized(-150).sized(150)
    cell.shapes(LAYER["Metal5"]).insert(plane)
    layout.clear_layer(GROUND_MARK)
    layout.clear_layer(RF_MARK)


# tracks

def tracks(cell, spans):
    """Metal3 tracks where given, net: (left, bottom, right, top)."""
    return {net: rect(cell, "Metal3", box(*span)) for net, span in spans.items()}


def stub(cell, track, x, y, layer="Metal2", width=0.26):
    """From (x, y) across a track to its far edge, with a column of cuts on the track."""
    far = track.top if y < track.bottom else track.bottom
    rect(cell, layer, box(x - width / 2, y, x + width / 2, far))
    cut = "Via2" if layer == "Metal2" else "Via3"
    cut_array(cell, cut, box(x - 0.095, track.bottom + 0.055, x + 0.095, track.top - 0.055))


def riser(cell, x, bottom, top, width=0.3):
    return rect(cell, "Metal4", box(x - width / 2, bottom, x + width / 2, top))


def tie(cell, riser, track):
    cut_array(cell, "Via3", box(riser.left + 0.055, track.bottom + 0.055, riser.right - 0.055, track.top - 0.055))


def draw_risers(cell, lines, channels, draw=riser):
    """Metal4 risers where given, net: (x, bottom, top), each tied to its own net's tracks."""
    drawn = {net: draw(cell, *line) for net, line in lines.items()}
    for channel in channels:
        for net, track in channel.items():
            if net in drawn:
                tie(cell, drawn[net], track)
    return drawn


def ground_riser(cell, x, bottom, top, width=0.3):
    """Metal4 between two risers, tied to the plane over its whole length."""
    area = box(x - width / 2, bottom, x + width / 2, top)
    ground_stack(cell, area, "Metal4")
    return area


def stitch(cell, track, lefts):
    """Ground stacks 1.5 um long on a grounded track, one from each left edge."""
    stacks = [box(left, track.bottom, left + 1.5, track.top) for left in lefts]
    for area in stacks:
        ground_stack(cell, area, "Metal3")
    return stacks


# rows

def mos_row(cell, specs, x, edge, gate_tracks, strip_tracks, gap=1.2):
    """HV MOS side by side, PMOS up from edge and NMOS down from it, gates toward edge.

    specs: (name, kind, w, l, ng, drain, gate, source, gate contact side) each.
    """
    for _, kind, width, length, fingers, drain, gate, source, side in specs:
        child = device(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        up = kind.startswith("pmos")
        instance = place(cell, child, x, edge if up else edge - width / fingers)
        strips = sorted((shape.dbbox().transformed(instance.dcplx_trans)
                         for shape in child.shapes(LAYER["Metal1"]).each()), key=lambda area: area.left)
        gates = sorted((shape.dbbox().transformed(instance.dcplx_trans)
                        for shape in child.shapes(LAYER["GatPoly"]).each()), key=lambda area: area.left)

        # gate bar and its contact
        sign = -1 if up else 1
        bar_near, bar_far = edge + sign * 0.35, edge + sign * 0.65
        left, right = gates[0].left, gates[-1].right
        if side == "left":
            left -= 0.6
        elif side == "right":
            right += 0.6
        for poly in gates:
            rect(cell, "GatPoly", box(poly.left, edge + sign * 0.18, poly.right, bar_far))
        rect(cell, "GatPoly", box(left, bar_near, right, bar_far))
        centre = {"left": left + 0.15, "right": right - 0.15}.get(side, (left + right) / 2)
        middle = (bar_near + bar_far) / 2
        contacts(cell, box(centre - 0.15, middle - 0.15, centre + 0.15, middle + 0.15))
        if up:
            cut_array(cell, "Via1", box(centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095))
            stub(cell, gate_tracks[gate], centre, middle + 0.15)
        else:
            # nmos gates rise on Metal4, so that they never meet a pmos gate on Metal2
            stack(cell, box(centre - 0.25, middle - 0.15, centre + 0.25, middle + 0.15), "Metal1", "Metal4")
            stub(cell, gate_tracks[gate], centre, middle - 0.15, "Metal4", 0.3)

        # sources and drains
        for index, strip in enumerate(strips):
            end = strip.top if up else strip.bottom
            inner = end + sign * 0.3
            centre = strip.center().x
            rect(cell, "Metal1", box(centre - 0.15, inner, centre + 0.15, end))
            cut_array(cell, "Via1", box(centre - 0.095, min(inner, end) + 0.055, centre + 0.095, max(inner, end) - 0.055))
            rect(cell, "Metal2", box(centre - 0.13, inner, centre + 0.13, end))
            stub(cell, strip_tracks[source if index % 2 == 0 else drain], centre, inner)
        x = instance.dbbox().right + gap
    return x


def well_tie(cell, x, edge, track):
    tie = place(cell, device("ntap1", w="1u", l="1u"), x, edge)
    metal = tie.dbbox_per_layer(LAYER["Metal1"])
    centre = metal.center().x
    cut_array(cell, "Via1", box(centre - 0.095, metal.top - 0.3, centre + 0.095, metal.top - 0.11))
    rect(cell, "Metal2", box(centre - 0.13, metal.top - 0.36, centre + 0.13, metal.top))
    stub(cell, track, centre, metal.top - 0.36)
    return tie.dbbox().right + 1.0


def substrate_row_tie(cell, x, edge, track):
    tie = place(cell, device("ptap1", w="1u", l="1u"), x, edge - 1.0)
    metal = tie.dbbox_per_layer(LAYER["Metal1"])
    centre = metal.center().x
    cut_array(cell, "Via1", box(centre - 0.095, metal.bottom + 0.11, centre + 0.095, metal.bottom + 0.3))
    rect(cell, "Metal2", box(centre - 0.13, metal.bottom, centre + 0.13, metal.bottom + 0.36))
    stub(cell, track, centre, metal.bottom + 0.36)
    return tie.dbbox().right + 1.0


def resistor_row(cell, specs, x, edge, below, above, gap=1.6):
    """Upright rppd above edge, each end on Metal4 to the tracks below or above.

    specs: (name, w, l, segments, first net, second net) each. Both ends of an even number of
    segments are at the bottom.
    """
    for _, width, length, segments, first, second in specs:
        child = device("rppd", w=f"{width:g}u", l=f"{length / segments:g}u", NumberOfSegments=segments,
                       SegmentSpacing=f"{width + 1.5:g}u")
        instance = place(cell, child, x, edge + 0.65)
        ends = pins(instance, "Metal1")
        low = min(end.bottom for end in ends)
        bottoms = sorted((end for end in ends if abs(end.bottom - low) < 0.01), key=lambda end: end.left)
        if segments % 2 == 0:
            terminals = [(bottoms[0], first, below), (bottoms[-1], second, below)]
        else:
            last = max((end for end in ends if end.bottom > low + 0.01), key=lambda end: end.left)
            terminals = [(bottoms[0], first, below), (last, second, above)]
        for end, net, side in terminals:
            outward = -0.25 if side is below else 0.25
            pad = box(end.left, end.bottom + min(outward, 0), end.right, end.top + max(outward, 0))
            stack(cell, pad, "Metal1", "Metal4")
            start = pad.top if side is below else pad.bottom
            stub(cell, side[net], end.center().x, start, layer="Metal4", width=min(end.width() - 0.1, 2.0))
        x = instance.dbbox().right + gap
    return x


def ptat_grid(cell, pattern, slot, row_pitch, diode_nx, output_nx, channels):
    """Diodes (1) and output devices (2) of the PTAT core on a grid. channels: the tracks under each row and over
    the last."""
    for row, kinds in enumerate(pattern):
        for column, kind in enumerate(kinds):
            nx = diode_nx if kind == 1 else output_nx
            centre = (column + 0.5) * slot
            instance = place(cell, device("npn13G2", Nx=nx), centre - 0.925 * (nx - 1), row * row_pitch)
            collector, base, emitter = npn_pins(instance)
            above, below = channels[row + 1], channels[row]

            # collector up, base down, both at the ends of their strips
            drop = rect(cell, "Metal2", box(collector.left, collector.bottom + 0.02, collector.left + 0.6, collector.top))
            cut_array(cell, "Via1", drop.enlarged(-0.05, -0.005))
            net = "ptat_base" if kind == 1 else "mirror_gate"
            stub(cell, above[net], collector.left + 0.3, collector.bottom + 0.02)
            drop = rect(cell, "Metal2", box(base.right - 0.6, base.bottom, base.right, base.top - 0.005))
            cut_array(cell, "Via1", drop.enlarged(-0.05, -0.02))
            stub(cell, below["ptat_base"], base.right - 0.3, base.top - 0.005)

            # emitter
            if kind == 1:
                ground = box(emitter.right + 2.7, emitter.bottom, emitter.right + 4.2, emitter.top)
                rect(cell, "Metal2", box(emitter.right, emitter.bottom, ground.right, emitter.top))
                ground_stack(cell, ground, "Metal2")
            else:
                tap = box(emitter.center().x - 1.0, emitter.bottom, emitter.center().x + 1.0, emitter.top)
                stack(cell, tap, "Metal2", "Metal4")
                stub(cell, below["ptat_emitter"], tap.center().x, tap.top, layer="Metal4", width=tap.width())


# leaf cells

def rf_clear(cell, area, margin=RF_CLEARANCE):
    cell.shapes(RF_MARK).insert(area.enlarged(margin))


def stage(name, nx, rb_length, rbr_length):
    """Returns the cell, its ports and the site of the damping resistor (near end x, top, centre of the base pad)."""
    cell = layout.create_cell(name)
    q1 = place(cell, device("npn13G2", Nx=nx), 0, 0)
    q2 = place(cell, device("npn13G2", Nx=nx), 0, 6.21)
    qr = place(cell, device("npn13G2", Nx=1), -10.5, 0)
    q1_collector, q1_base, q1_emitter = npn_pins(q1)
    q2_collector, q2_base, q2_emitter = npn_pins(q2)
    qr_collector, qr_base, qr_emitter = npn_pins(qr)
    top = q2.dbbox().top + 0.5
    damping_x = q2.dbbox().right + 0.61
    bottom = top - 20.6

    # mid node
    cut_array(cell, "Via1", q1_collector.enlarged(-0.05))
    mid = rect(cell, "Metal2", box(q1_collector.left, q1_collector.bottom, q1_collector.right, q2_emitter.top))

    # input: stack under the middle of the base strip, lane up the left side
    lane_x = -3.0
    middle = q1_base.center().x
    rect(cell, "Metal1", box(middle - 0.4, q1_base.bottom - 1.3, middle + 0.4, q1_base.top))
    input_pad = rf_stack(cell, middle, q1_base.bottom - 0.9, "Metal1")
    rect(cell, "TopMetal2", box(lane_x - 1.0, input_pad.bottom, input_pad.right, input_pad.top))
    input_lane = rect(cell, "TopMetal2", box(lane_x - 1.0, input_pad.bottom, lane_x + 1.0, top))
    rf_clear(cell, box(lane_x - 1.0, input_pad.bottom, input_pad.right, input_pad.top))
    rf_clear(cell, input_lane)

    # output: stack on the middle of the collector strip, straight up
    # the strip is widened and strapped on the side away from the emitter plate, so that the metal2 that carries the
    # collector current stays 0.4 um from the plate
    collector = q2_collector
    strip = rect(cell, "Metal1", box(collector.left, collector.bottom, collector.right, collector.top + 0.75))
    collector_strap = rect(cell, "Metal2", box(strip.left, collector.bottom + 0.15, strip.right, strip.top))
    cut_array(cell, "Via1", collector_strap.enlarged(-0.05))
    output_pad = rf_stack(cell, collector_strap.center().x, collector_strap.center().y, "Metal2")
    output_lane = rect(cell, "TopMetal2", box(output_pad.left, output_pad.bottom, output_pad.right, top))
    rf_clear(cell, output_lane)

    # emitters to ground beside their devices
    ground = box(q1_emitter.right + 0.25, q1_emitter.bottom, q1_emitter.right + 1.75, q1_emitter.top)
    rect(cell, "Metal2", box(q1_emitter.right, q1_emitter.bottom, ground.right, q1_emitter.top))
    ground_stack(cell, ground, "Metal2")
    reference_ground = box(qr_emitter.left - 1.7, qr_emitter.bottom, qr_emitter.left - 0.2, qr_emitter.top)
    rect(cell, "Metal2", box(reference_ground.left, qr_emitter.bottom, qr_emitter.left, qr_emitter.top))
    ground_stack(cell, reference_ground, "Metal2")
    substrate_tie(cell, reference_ground.left, qr.dbbox().top + 0.4)

    # cascode base: wide pad from the base strip to a strap along the damping resistor
    strap = box(ground.right + 0.25, bottom, damping_x - 0.06, top - 0.22)
    pad = box(q2_emitter.right + 0.25, q1_collector.top + 0.25, strap.right, q2_base.top)
    # the base strip is widened under the mid node's plate, which is the return path, to cut its inductance
    rect(cell, "Metal1", box(q2_base.left, q2_base.top - 1.45, pad.left + 0.2, q2_base.top))
    for layer in ("Metal1", "Metal2", "Metal3"):
        rect(cell, layer, pad)
        rect(cell, layer, strap)
    inner = box(pad.left, pad.bottom, strap.left - 0.3, pad.top).enlarged(-0.05)
    cut_array(cell, "Via1", inner)
    cut_array(cell, "Via2", inner)
    cut_array(cell, "Via1", box(damping_x - 0.43, bottom + 0.05, damping_x - 0.13, strap.top - 0.05))
    cut_array(cell, "Via2", strap.enlarged(-0.05))

    # cascode base feed from the vcas pad, under q1 beside the strap
    feed_x = strap.left - 0.93
    feed = place(cell, device("rppd", w="0.5u", l="1.67u"), feed_x, q1.dbbox().bottom - 1.27, 1)
    feed_vcas, feed_base = sorted(pins(feed, "Metal1"), key=lambda area: area.left)
    rect(cell, "Metal1", box(feed_base.left, feed_base.bottom, strap.left + 0.1, feed_base.top))
    vcas_pad = box(feed_vcas.left - 0.3, feed_vcas.bottom - 0.16, feed_vcas.right, feed_vcas.top + 0.16)
    stack(cell, vcas_pad, "Metal1", "Metal3")

    # base feed under q1, both ends of rb below the input stack
    rb = place(cell, device("rppd", w="0.5u", l=f"{rb_length / 2:g}u", NumberOfSegments=2), q1_base.center().x - 0.28,
               q1.dbbox().bottom - 3.1, 1)
    rb_ends = [end for end in pins(rb, "Metal1") if end.right > q1_base.center().x]
    rb_vb, rb_in = sorted(rb_ends, key=lambda area: area.top)
    rect(cell, "Metal1", box(rb_in.left, rb_in.bottom, rb_in.right, input_pad.center().y))
    via(cell, "Via1", rb_vb)

    # mirror reference feed at the far left
    rbr_segment = rbr_length / 4
    rbr_x = qr.dbbox().left - 7.6
    rbr = place(cell, device("rppd", w="0.5u", l=f"{rbr_segment:g}u", NumberOfSegments=4), rbr_x,
                top - 0.9 - rbr_segment)
    foot = min(end.bottom for end in pins(rbr, "Metal1"))
    feet = sorted((end for end in pins(rbr, "Metal1") if end.bottom < foot + 0.01), key=lambda area: area.left)
    rbr_vb, rbr_bref = feet[0], feet[-1]
    bref_x = qr.dbbox().left - 0.45
    rect(cell, "Metal1", box(rbr_bref.left, rbr_bref.bottom, bref_x, rbr_bref.top))
    rect(cell, "Metal1", box(bref_x - 0.3, rbr_bref.bottom, bref_x, qr_base.top))
    rect(cell, "Metal1", box(bref_x - 0.3, qr_base.bottom, qr_base.right, qr_base.top))
    via(cell, "Via1", rbr_vb)

    # vb bus along the foot
    bus_top = min(rbr_vb.bottom, rb_vb.bottom) - 0.1
    vb_bus = rect(cell, "Metal2", box(rbr_vb.left, bus_top - 0.6, rb_vb.right, bus_top))
    rect(cell, "Metal2", box(rbr_vb.left, bus_top - 0.6, rbr_vb.right, rbr_vb.top))
    rect(cell, "Metal2", box(rb_vb.left, bus_top - 0.6, rb_vb.right, rb_vb.top))
    cut_array(cell, "Via1", qr_collector.enlarged(-0.05))
    drop_x = qr_collector.right + 0.75
    rect(cell, "Metal2", box(qr_collector.left, qr_collector.bottom, drop_x + 0.3, qr_collector.top))
    rect(cell, "Metal2", box(drop_x, bus_top - 0.6, drop_x + 0.3, qr_collector.top))

    ports = {"in": (input_lane, "TopMetal2"), "out": (output_lane, "TopMetal2"), "vcas": (vcas_pad, "Metal3"),
             "vb": (vb_bus, "Metal2"), "gnd": (ground, "Metal5"), "cb": (strap, "Metal3")}
    label_ports(cell, ports)
    # mid is a pin of the schematic alone, labelled in the top cell
    ports["mid"] = (mid, "Metal2")
    return cell, ports, (damping_x, top - 0.2, pad.center().y)


def lna_stage1():
    return stage("lna_stage1", nx=3, rb_length=21.07, rbr_length=63.76)


def lna_stage2():
    return stage("lna_stage2", nx=5, rb_length=16.8, rbr_length=85.08)


def lna_switch():
    cell = layout.create_cell("lna_switch")
    q1 = place(cell, device("npn13G2", Nx=10), 0, 0)
    collector, base, emitter = npn_pins(q1)
    top = q1.dbbox().top + 0.5

    # emitter up from its middle only
    rf = rf_stack(cell, emitter.center().x, emitter.center().y, "Metal2")
    rf = rect(cell, "TopMetal2", box(rf.left, rf.bottom, rf.right, top))
    rf_clear(cell, rf)
    rf_clear(cell, box(emitter.left, base.bottom, emitter.right, collector.top), 0.25)

    # collector to ground at both ends, on metal1 alone and clear of the emitter plate
    grounds = []
    for end, outward in ((collector.left, -1), (collector.right, 1)):
        near, far = end + outward * 1.5, end + outward * 3.0
        rect(cell, "Metal1", box(end, collector.bottom, far, collector.top))
        ground = rect(cell, "Metal1", box(near, collector.bottom - 0.6, far, collector.top + 0.6))
        cut_array(cell, "Via1", ground.enlarged(-0.05))
        ground_stack(cell, ground, "Metal1")
        grounds.append(ground)
    substrate_tie(cell, grounds[0].left - 2.0, collector.bottom - 0.6)

    # base resistor from drv
    rb = place(cell, device("rppd", w="1u", l="12u"), base.left + 0.43, q1.dbbox().bottom - 0.6, 3)
    rb_base, rb_drive = sorted(pins(rb, "Metal1"), key=lambda area: area.left)
    rect(cell, "Metal1", box(rb_base.left, rb_base.bottom, rb_base.right, base.top))
    via(cell, "Via1", rb_drive)
    drive = rect(cell, "Metal2", box(rb_drive.left, rb_drive.bottom, rb_drive.right + 0.3, rb_drive.top))

    ports = {"rf": (rf, "TopMetal2"), "drv": (drive, "Metal2"), "gnd": (grounds[1], "Metal5")}
    label_ports(cell, ports)
    return cell, ports


def lna_driver():
    cell = layout.create_cell("lna_driver")
    # name, kind, w, l, ng, drain, gate, source, gate contact side
    low_side = [
        ("MP1", "pmosHV", 4, 0.4, 1, "en_bar", "en", "vddl", "right"),
        ("MP2", "pmosHV", 4, 0.4, 1, "band_bar", "band", "vddl", "right"),
    ]
    high_side = [
        ("MP3", "pmosHV", 0.5, 1, 1, "shift_en_n", "shift_en_p", "vcc", "right"),
        ("MP4", "pmosHV", 0.5, 1, 1, "shift_en_p", "shift_en_n", "vcc", "right"),
        ("MP5", "pmosHV", 2, 0.4, 1, "enh", "shift_en_n", "vcc", "right"),
        ("MP6", "pmosHV", 8, 0.4, 2, "enhb", "enh", "vcc", "right"),
        ("MP7", "pmosHV", 0.5, 1, 1, "shift_drv_n", "shift_drv_p", "vcc", "right"),
        ("MP8", "pmosHV", 0.5, 1, 1, "shift_drv_p", "shift_drv_n", "vcc", "right"),
        ("MP9", "pmosHV", 2, 0.4, 1, "drv_stage", "shift_drv_n", "vcc", "right"),
        ("MP10", "pmosHV", 12, 0.4, 2, "drv_gate", "drv_stage", "vcc", "right"),
        ("MP11", "pmosHV", 120, 0.4, 12, "drv", "drv_gate", "vcc", "right"),
        ("MP12", "pmosHV", 0.3, 20, 1, "shift_en_n", "vddl", "vcc", "right"),
        ("MP13", "pmosHV", 0.3, 20, 1, "shift_drv_n", "vddl", "vcc", "right"),
    ]
    pull_downs = [
        ("MN1", "nmosHV", 2, 0.45, 1, "en_bar", "en", "gnd", "left"),
        ("MN2", "nmosHV", 2, 0.45, 1, "band_bar", "band", "gnd", "left"),
        ("MN3", "nmosHV", 4, 0.45, 1, "shift_en_n", "en", "gnd", "left"),
        ("MN4", "nmosHV", 4, 0.45, 1, "shift_en_p", "en_bar", "gnd", "left"),
        ("MN5", "nmosHV", 1, 0.45, 1, "enh", "shift_en_n", "gnd", "left"),
        ("MN6", "nmosHV", 4, 0.45, 1, "enhb", "enh", "gnd", "left"),
        ("MN7", "nmosHV", 8, 0.45, 2, "shift_drv_n", "en", "shift_drv_mid", "left"),
        ("MN8", "nmosHV", 8, 0.45, 2, "shift_drv_mid", "band", "gnd", "left"),
        ("MN9", "nmosHV", 4, 0.45, 1, "shift_drv_p", "en_bar", "gnd", "left"),
        ("MN10", "nmosHV", 4, 0.45, 1, "shift_drv_p", "band_bar", "gnd", "left"),
        ("MN11", "nmosHV", 1, 0.45, 1, "drv_stage", "shift_drv_n", "gnd", "left"),
        ("MN12", "nmosHV", 6, 0.45, 1, "drv_gate", "drv_stage", "gnd", "left"),
        ("MN13", "nmosHV", 4, 0.45, 1, "drv", "drv_gate", "gnd", "left"),
        ("MN14", "nmosHV", 0.3, 10, 1, "en", "vddl", "gnd", "left"),
        ("MN15", "nmosHV", 0.3, 10, 1, "band", "vddl", "gnd", "left"),
    ]
    tallest_p = max(spec[2] / spec[4] for spec in low_side + high_side)
    p_edge = 10.4

    # tracks, net: (left, bottom, right, top)
    middle = tracks(cell, {
        "en": (1.72, 1.0, 103.94, 1.3),
        "band": (4.32, 1.7, 104.74, 2.0),
        "en_bar": (9.52, 2.4, 105.54, 2.7),
        "band_bar": (28.81, 3.1, 106.34, 3.4),
        "shift_en_n": (12.12, 3.8, 107.14, 4.1),
        "shift_en_p": (14.47, 4.5, 107.94, 4.8),
        "enh": (14.72, 5.2, 108.74, 5.5),
        "shift_drv_n": (31.41, 5.9, 110.34, 6.2),
        "shift_drv_p": (28.05, 6.6, 111.14, 6.9),
        "drv_stage": (34.01, 7.3, 111.94, 7.6),
        "drv_gate": (36.61, 8.0, 112.74, 8.3),
        "vddl": (39.21, 8.7, 114.34, 9.0),
    })
    top = tracks(cell, {
        "en_bar": (2.97, 21.2, 105.54, 21.5),
        "band_bar": (5.87, 21.9, 106.34, 22.2),
        "shift_en_n": (14.21, 22.6, 107.14, 22.9),
        "shift_en_p": (17.71, 23.3, 107.94, 23.6),
        "enh": (20.61, 24.0, 108.74, 24.3),
        "enhb": (23.51, 24.7, 109.54, 25.0),
        "shift_drv_n": (27.79, 25.4, 110.34, 25.7),
        "shift_drv_p": (31.29, 26.1, 111.14, 26.4),
        "drv_stage": (34.19, 26.8, 111.94, 27.1),
        "drv_gate": (37.09, 27.5, 112.74, 27.8),
        "drv": (40.77, 28.2, 113.54, 28.5),
        "vddl": (0.3, 28.9, 114.34, 29.9),
        "vcc": (10.94, 30.3, 115.14, 31.3),
    })
    bottom = tracks(cell, {
        "en_bar": (2.81, -7.1, 105.54, -6.8),
        "band_bar": (5.41, -7.8, 106.34, -7.5),
        "shift_en_n": (8.01, -8.5, 107.14, -8.2),
        "shift_en_p": (10.61, -9.2, 107.94, -8.9),
        "enh": (13.21, -9.9, 108.74, -9.6),
        "enhb": (15.81, -10.6, 109.54, -10.3),
        "shift_drv_n": (20.44, -11.3, 110.34, -11.0),
        "shift_drv_p": (27.3, -12.0, 111.14, -11.7),
        "drv_stage": (32.5, -12.7, 111.94, -12.4),
        "drv_gate": (35.1, -13.4, 112.74, -13.1),
        "drv": (37.7, -14.1, 113.54, -13.8),
        "shift_drv_mid": (19.61, -14.8, 24.27, -14.5),
        "en": (49.85, -15.5, 103.94, -15.2),
        "band": (62.0, -16.2, 104.74, -15.9),
        "gnd": (0.3, -17.6, 66.55, -16.6),
    })

    # risers at the right edge, net: (x, bottom, top)
    risers = draw_risers(cell, {
        "en": (103.74, -15.5, 1.3),
        "band": (104.54, -16.2, 2.0),
        "en_bar": (105.34, -7.1, 21.5),
        "band_bar": (106.14, -7.8, 22.2),
        "shift_en_n": (106.94, -8.5, 22.9),
        "shift_en_p": (107.74, -9.2, 23.6),
        "enh": (108.54, -9.9, 24.3),
        "enhb": (109.34, -10.6, 25.0),
        "shift_drv_n": (110.14, -11.3, 25.7),
        "shift_drv_p": (110.94, -12.0, 26.4),
        "drv_stage": (111.74, -12.7, 27.1),
        "drv_gate": (112.54, -13.4, 27.8),
        "drv": (113.34, -14.1, 28.5),
        "vddl": (114.14, 8.7, 29.9),
        "vcc": (114.94, 30.3, 31.3),
    }, (middle, top, bottom))

    # pmos, one well for each supply
    x = well_tie(cell, 0.0, p_edge, top["vddl"])
    x = mos_row(cell, low_side, x, p_edge, middle, top)
    rect(cell, "NWell", box(-0.62, p_edge - 0.9, x - 0.58, p_edge + tallest_p + 0.62))
    start = x = x + 2.6
    x = well_tie(cell, x, p_edge, top["vcc"])
    x = mos_row(cell, high_side[:-2], x, p_edge, middle, top)
    x = well_tie(cell, x, p_edge, top["vcc"])
    # the long vcc defaults each get a tie on both sides, for the latch-up rule
    for default in high_side[-2:]:
        x = mos_row(cell, [default], x, p_edge, middle, top)
        x = well_tie(cell, x, p_edge, top["vcc"])
    rect(cell, "NWell", box(start - 0.62, p_edge - 0.9, x - 0.38, p_edge + tallest_p + 0.62))

    # nmos
    x = substrate_row_tie(cell, 0.0, 0.0, bottom["gnd"])
    x = mos_row(cell, pull_downs[:6], x, 0.0, middle, bottom)
    x = substrate_row_tie(cell, x, 0.0, bottom["gnd"])
    x = mos_row(cell, pull_downs[6:-2], x, 0.0, middle, bottom)
    # the long pull-downs each get a tie after them, so that every part of their 10.7 um active
    # is within 20 um of a tie (LU.b, which the kit's deck judges per device)
    for default in pull_downs[-2:]:
        x = mos_row(cell, [default], x, 0.0, middle, bottom)
        x = substrate_row_tie(cell, x, 0.0, bottom["gnd"])
    rect(cell, "ThickGateOx", cell.dbbox_per_layer(LAYER["Activ"]).enlarged(0.5))

    ground = stitch(cell, bottom["gnd"], [0.5 + 6.0 * step for step in range(11)])
    ports = {net: (risers[net], "Metal4") for net in ("band", "en", "vddl", "vcc", "drv", "enh", "enhb")}
    ports["gnd"] = (ground[0], "Metal5")
    label_ports(cell, ports)
    return cell, ports


def lna_bias():
    cell = layout.create_cell("lna_bias")
    # name, kind, w, l, ng, drain, gate, source, gate contact side
    switches = [
        ("MP1", "pmosHV", 8, 0.4, 1, "core_top", "enhb", "vcc", "right"),
        ("MP3", "pmosHV", 2, 0.4, 1, "mirror_gate", "enh", "vcc", "right"),
    ]
    mirror_unit = (4, 0.5)
    mirror = {"D": ("MP2", "mirror_gate", "diode_source"),
              "A": ("MP4", "vb1", "output1_source"),
              "B": ("MP5", "vb2", "output2_source")}
    # 32 A, 32 B and 2 D, mirrored about the middle so that all three share one centroid
    half = "".join("D" if offset == 1 else "B" if offset % 2 == 0 else "A" for offset in range(33, 0, -1))
    mirror_order = half + half[::-1]
    branch_switches = [
        ("MP6", "pmosHV", 2, 0.4, 1, "reference1_top", "enhb", "vcc", "right"),
        ("MP7", "pmosHV", 2, 0.4, 1, "reference2_top", "enhb", "vcc", "right"),
        ("MP8", "pmosHV", 40, 0.4, 4, "divider1_top", "enhb", "vcc", "right"),
        ("MP9", "pmosHV", 40, 0.4, 4, "divider2_top", "enhb", "vcc", "right"),
    ]
    clamps = [
        ("MN1", "nmosHV", 1, 0.45, 1, "vb1", "enhb", "gnd", "right"),
        ("MN2", "nmosHV", 1, 0.45, 1, "vb2", "enhb", "gnd", "right"),
        ("MN3", "nmosHV", 1, 0.45, 1, "vcas1", "enhb", "gnd", "right"),
        ("MN4", "nmosHV", 1, 0.45, 1, "vcas2", "enhb", "gnd", "right"),
        ("MN5", "nmosHV", 1, 0.45, 1, "ptat_base", "enhb", "gnd", "right"),
    ]
    # name, w, l, segments, first net, second net
    resistors = [
        ("RD", 2, 24.81, 2, "diode_source", "vcc"),
        ("RS1", 6.5, 4.82, 1, "output1_source", "vcc"),
        ("RS2", 6.5, 4.82, 1, "output2_source", "vcc"),
        ("R1", 0.5, 28, 2, "core_top", "ptat_base"),
        ("R9", 0.5, 120, 6, "ptat_base", "ptat_emitter"),
        ("R2", 2, 7.075, 1, "ptat_emitter", "gnd"),
        ("R3", 0.5, 99.48, 6, "reference1_top", "vb1"),
        ("R4", 0.5, 99.48, 6, "reference2_top", "vb2"),
        ("R5", 1, 7.39, 1, "divider1_top", "vcas1"),
        ("R6", 1, 43.26, 2, "vcas1", "gnd"),
        ("R7", 1, 7.39, 1, "divider2_top", "vcas2"),
        ("R8", 1, 43.26, 2, "vcas2", "gnd"),
    ]
    # Q1a to Q1d (1) about the centre of Q2a to Q2p (2)
    ptat_pattern = [[2, 2, 2, 2, 2], [2, 1, 2, 1, 2], [2, 1, 2, 1, 2], [2, 2, 2, 2, 2]]
    ptat_slot, ptat_row_pitch = 15.0, 9.6
    tallest = max(mirror_unit[0], max(spec[2] / spec[4] for spec in switches + branch_switches))
    n_edge, p_edge, r_edge = 43.65, 47.75, 74.55

    # tracks, net: (left, bottom, right, top), one channel under each ptat row and one over the last
    grid = [tracks(cell, spans) for spans in (
        {"ptat_base": (11.675, -4.95, 172.96, -4.65), "ptat_emitter": (7.3, -4.25, 174.56, -3.95)},
        {"mirror_gate": (2.975, 3.95, 173.76, 4.25), "ptat_base": (11.675, 4.65, 172.96, 4.95),
         "ptat_emitter": (7.3, 5.35, 174.56, 5.65)},
        {"mirror_gate": (2.975, 13.55, 173.76, 13.85), "ptat_base": (11.675, 14.25, 172.96, 14.55),
         "ptat_emitter": (7.3, 14.95, 174.56, 15.25)},
        {"mirror_gate": (2.975, 23.15, 173.76, 23.45), "ptat_base": (11.675, 23.85, 172.96, 24.15),
         "ptat_emitter": (7.3, 24.55, 174.56, 24.85)},
        {"mirror_gate": (2.975, 32.75, 173.76, 33.05)},
    )]
    # grounded shields run between the bias lines of the two stages
    lower = tracks(cell, {
        "gnd": (146.06, 35.25, 161.49, 36.25),
        "ptat_base": (158.97, 36.65, 172.96, 36.95),
        "vcas2": (156.37, 37.35, 181.76, 37.65),
        "shield3": (153.57, 38.05, 180.91, 38.35),
        "vcas1": (153.77, 38.75, 180.16, 39.05),
        "shield2": (150.97, 39.45, 179.31, 39.75),
        "vb2": (151.17, 40.15, 178.56, 40.45),
        "shield1": (148.37, 40.85, 177.71, 41.15),
        "vb1": (148.57, 41.55, 176.96, 41.85),
    })
    middle = tracks(cell, {
        "enhb": (5.23, 44.65, 176.16, 44.95),
        "enh": (8.13, 45.35, 175.36, 45.65),
        "mirror_gate": (10.43, 46.05, 173.76, 46.35),
    })
    upper = tracks(cell, {
        "vcc": (2.3, 58.55, 182.56, 59.55),
        "core_top": (4.97, 59.95, 28.35, 60.25),
        "ptat_base": (29.95, 60.65, 172.96, 60.95),
        "mirror_gate": (7.87, 61.35, 173.76, 61.65),
        "diode_source": (4.8, 62.05, 83.11, 62.35),
        "output1_source": (9.99, 62.75, 151.59, 63.05),
        "output2_source": (11.99, 63.45, 149.59, 63.75),
        "vb1": (10.87, 64.15, 176.96, 64.45),
        "shield1": (10.67, 64.85, 177.71, 65.15),
        "vb2": (12.87, 65.55, 178.56, 65.85),
        "shield2": (12.67, 66.25, 179.31, 66.55),
        "reference1_top": (48.35, 66.95, 154.37, 67.25),
        "reference2_top": (60.65, 67.65, 157.27, 67.95),
        "divider1_top": (73.2, 68.35, 161.73, 68.65),
        "divider2_top": (81.3, 69.05, 166.97, 69.35),
        "ptat_emitter": (42.25, 69.75, 174.56, 70.05),
        "vcas1": (76.0, 70.45, 180.16, 70.75),
        "shield3": (75.8, 71.15, 180.91, 71.45),
        "vcas2": (84.1, 71.85, 181.76, 72.15),
        "gnd": (78.5, 72.55, 89.4, 73.55),
    })
    roof = tracks(cell, {
        "vcc": (14.35, 98.03, 182.56, 99.03),
        "vcas1": (73.2, 99.43, 180.16, 99.73),
        "shield3": (73.0, 100.13, 180.91, 100.43),
        "vcas2": (81.3, 100.83, 181.76, 101.13),
        "gnd": (45.3, 101.53, 48.45, 102.53),
    })
    channels = grid + [lower, middle, upper, roof]

    # risers at the right edge, net: (x, bottom, top)
    risers = draw_risers(cell, {
        "ptat_base": (172.76, -4.95, 60.95),
        "mirror_gate": (173.56, 3.95, 61.65),
        "ptat_emitter": (174.36, -4.25, 70.05),
        "enh": (175.16, 45.35, 46.35),
        "enhb": (175.96, 44.65, 45.65),
        "vb1": (176.76, 41.55, 64.45),
        "vb2": (178.36, 40.15, 65.85),
        "vcas1": (179.96, 38.75, 99.73),
        "vcas2": (181.56, 37.35, 101.13),
        "vcc": (182.36, 58.55, 99.03),
    }, channels)
    grounds = draw_risers(cell, {
        "shield1": (177.56, 40.85, 65.15),
        "shield2": (179.16, 39.45, 66.55),
        "shield3": (180.76, 38.05, 100.43),
    }, channels, ground_riser)

    # ground stacks on the grounded tracks, each clear of the metal4 stubs and risers that cross its track
    ground = stitch(cell, lower["gnd"], [146.26, 154.26])
    stitch(cell, upper["gnd"], [87.7])
    stitch(cell, roof["gnd"], [46.75])
    stitch(cell, lower["shield1"], [148.57 + 4.0 * step for step in range(6)])
    stitch(cell, lower["shield2"], [151.17 + 4.0 * step for step in range(5)])
    stitch(cell, lower["shield3"], [153.77 + 4.0 * step for step in range(5)])
    between = [15.87, 24.37, 33.12, 37.12, 49.12, 53.12, 61.37, 65.37]
    stitch(cell, upper["shield1"], [10.87] + between + [87.62 + 4.0 * step for step in range(21)])
    stitch(cell, upper["shield2"], between + [87.62 + 4.0 * step for step in range(21)])
    stitch(cell, upper["shield3"], [87.75 + 4.0 * step for step in range(21)])
    stitch(cell, roof["shield3"], [74.2, 78.2] + [82.45 + 4.0 * step for step in range(12)]
           + [130.7 + 4.0 * step for step in range(11)])

    # ptat core
    ptat_grid(cell, ptat_pattern, ptat_slot, ptat_row_pitch, 1, 5, grid)

    # pmos, all in the vcc well
    units = [(f"{mirror[key][0]}_{index}", "pmosHV", *mirror_unit, 1, mirror[key][1], "mirror_gate", mirror[key][2],
              "centre") for index, key in enumerate(mirror_order)]
    x = well_tie(cell, 2.0, p_edge, upper["vcc"])
    x = mos_row(cell, switches, x, p_edge, middle, upper)
    # well ties split the mirror into six groups of 11, so that its pattern keeps the centre
    for group in range(6):
        x = mos_row(cell, units[11 * group:11 * group + 11], x, p_edge, middle, upper, 0.2)
        if group < 5:
            x = well_tie(cell, x, p_edge, upper["vcc"])
    x = mos_row(cell, branch_switches, x, p_edge, middle, upper)
    x = well_tie(cell, x, p_edge, upper["vcc"])
    well = rect(cell, "NWell", box(1.38, p_edge - 0.9, x - 0.38, p_edge + tallest + 0.62))

    # nmos clamps under the branch switches
    x = substrate_row_tie(cell, x - 26.0, n_edge, lower["gnd"])
    x = mos_row(cell, clamps, x, n_edge, middle, lower)
    substrate_row_tie(cell, x, n_edge, lower["gnd"])
    rect(cell, "ThickGateOx", (cell.dbbox_per_layer(LAYER["ThickGateOx"]) + well).enlarged(0.6))

    # resistors over the pmos
    resistor_row(cell, resistors, 4.0, r_edge, upper, roof)

    ports = {net: (risers[net], "Metal4") for net in ("enh", "enhb", "vcc", "vb1", "vb2", "vcas1", "vcas2")}
    ports["gnd"] = (ground[0], "Metal5")
    label_ports(cell, ports)
    return cell, ports, grounds


# core

def damping(core, stage, site, strap):
    """The damping rppd in two halves, upright on either side of the bypass pad, with an outer base strap.

    strap is the stage's own base strap in the core. Returns the pad and the part of it level with the base pad,
    which the caller stacks to the top metal at the core edge.
    """
    x, top, centre = site

    def local(area):
        return area.transformed(stage.dcplx_trans)

    # one 40 um resistor along the strap would carry base current 33 um down from the base pad. two 20 um
    # halves on either side of the pad keep that run within 14 um
    for offset in (0.0, 2.36):
        place_in(core, device("rppd", w="20u", l="0.5u"), stage, x + offset, top, 270)
    pad = box(x + 0.63, top - 19.98, x + 2.23, top - 0.02)
    # only the part as tall as the capacitor rises to the top metal. the rest stays under the plane to keep the
    # pad's own capacitance, which adds to the bypass, low
    tongue = box(pad.center().x - 1.0, centre - 4.0, pad.center().x + 1.0, centre + 4.0)

    # outer strap, joined to the stage's strap across the pad above and below the tongue
    inner = strap.transformed(stage.dcplx_trans.inverted())
    outer = box(x + 2.92, inner.bottom, x + 3.895, inner.top)
    for layer in ("Metal1", "Metal2", "Metal3"):
        rect(core, layer, local(outer))
    cut_array(core, "Via1", local(box(x + 2.99, outer.bottom + 0.05, x + 3.29, outer.top - 0.05)))
    cut_array(core, "Via2", local(outer.enlarged(-0.05)))
    rungs = (box(inner.left, tongue.bottom - 2.4, outer.right, tongue.bottom - 0.4),
             box(inner.left, tongue.top + 0.4, outer.right, min(tongue.top + 2.4, inner.top)))
    for rung in rungs:
        rect(core, "Metal4", local(rung))
        for side in (inner, outer):
            cut_array(core, "Via3", local(box(side.left, rung.bottom, side.right, rung.top).enlarged(-0.05)))
    return local(pad), local(tongue)


def extent(cell):
    """Bounding box of the drawn layers, without the marks."""
    area = pya.DBox()
    for index in LAYER.values():
        area += cell.dbbox_per_layer(index)
    return area


def jumper(cell, left, right, y, width=0.3):
    for x in (left, right):
        cut_array(cell, "Via3", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
    return rect(cell, "Metal3", box(left - 0.15, y - width / 2, right + 0.15, y + width / 2))


def lna_core():
    core = layout.create_cell("lna_core")
    stage1, stage1_ports, site1 = lna_stage1()
    stage2, stage2_ports, site2 = lna_stage2()
    switch, switch_ports = lna_switch()
    driver, driver_ports = lna_driver()
    bias, bias_ports, bias_shields = lna_bias()

    # bias and driver below, the rf cells along the top edge
    # stage 1 is mirrored so that both bypass ports lie on the side edges
    x5 = place(core, bias, -bias.dbbox().left, -bias.dbbox().bottom)
    x4 = place(core, driver, x5.dbbox().right + 3.0 + driver.dbbox().right, -driver.dbbox().bottom, 2, True)
    width = x4.dbbox().right
    band = 116.38
    height = band + max(extent(cell).height() for cell in (stage1, stage2, switch))
    # the bypass stacks stand 2.6 um in from the side edges, with the outer base straps between, so that the
    # ground plane reaches the edge beside them
    x1 = place(core, stage1, site1[0] + 5.03, height - extent(stage1).top, 2, True)
    x2 = place(core, stage2, width - site2[0] - 5.03, height - extent(stage2).top)
    x3 = place(core, switch, width / 2 - extent(switch).center().x, height - extent(switch).top)
    stage1_ports, stage2_ports = moved(stage1_ports, x1), moved(stage2_ports, x2)
    bias_shields = {net: area.transformed(x5.dcplx_trans) for net, area in bias_shields.items()}
    switch_ports, driver_ports, bias_ports = moved(switch_ports, x3), moved(driver_ports, x4), moved(bias_ports, x5)

    # cascode base bypass ports
    cb1, tongue1 = damping(core, x1, site1, stage1_ports["cb"][0])
    cb2, tongue2 = damping(core, x2, site2, stage2_ports["cb"][0])
    stack(core, cb1, "Metal1", "Metal3")
    stack(core, cb2, "Metal1", "Metal3")
    stack(core, tongue1, "Metal3", "TopMetal2")
    stack(core, tongue2, "Metal3", "TopMetal2")

    # top metal out over the plane to the edge, where a capacitor joins it above and the plane below
    edges = []
    for pad, edge in ((tongue1, 0.0), (tongue2, width)):
        for layer in ("TopMetal1", "TopMetal2"):
            rect(core, layer, box(edge, pad.bottom, pad.center().x, pad.top))
        edges.append(box(edge, pad.bottom, edge + (2.0 if edge < pad.left else -2.0), pad.top))

    # enable lines cross at rows of the ptat core, where the bias cell has no tracks
    probes = {}
    for net, y in (("enh", 9.6), ("enhb", 7.05)):
        y += x5.dcplx_trans.disp.y
        near, _ = bias_ports[net]
        far, _ = driver_ports[net]
        probes[net] = (riser(core, near.center().x, y - 0.15, near.top), "Metal4")
        jumper(core, near.center().x, far.center().x, y)

    # supplies and logic pins at the bottom edge
    bias_vcc, _ = bias_ports["vcc"]
    driver_vcc, _ = driver_ports["vcc"]
    column = (x5.dbbox().right + x4.dbbox().left) / 2
    vcc = riser(core, column, 0.0, bias_vcc.bottom + 3.5, 1.5)
    jumper(core, bias_vcc.center().x, column, bias_vcc.bottom + 3.0)
    rect(core, "Metal3", box(vcc.left, driver_vcc.bottom, driver_vcc.center().x + 0.15, driver_vcc.top))
    for left, right in ((column - 0.5, column + 0.5), (driver_vcc.center().x - 0.095, driver_vcc.center().x + 0.095)):
        cut_array(core, "Via3", box(left, driver_vcc.bottom + 0.05, right, driver_vcc.top - 0.05))
    ports = {"vcc": (box(vcc.left, 0.0, vcc.right, 1.0), "Metal4")}
    for net in ("vddl", "en", "band"):
        area, _ = driver_ports[net]
        line = riser(core, area.center().x, 0.0, area.top)
        ports[net] = (box(line.left, 0.0, line.right, 1.0), "Metal4")

    # bias lines and drv under the rf cells, net: (left, bottom, right, top)
    # the bias shields go on up to a ground track between the two stages' lines, and another keeps drv apart
    channel = tracks(core, {
        "vcas2": (180.91, 108.48, 291.975, 108.78),
        "vb2": (177.71, 109.18, 288.23, 109.48),
        "shield_stages": (176.96, 109.88, 180.46, 110.18),
        "vcas1": (8.895, 110.58, 179.71, 110.88),
        "vb1": (33.62, 111.28, 176.51, 111.58),
        "shield_drv": (154.31, 111.98, 187.61, 112.28),
        "drv": (154.81, 112.68, 187.11, 112.98),
    })
    for net in ("vb1", "vb2", "vcas1", "vcas2", "drv"):
        area, _ = driver_ports[net] if net == "drv" else bias_ports[net]
        line = riser(core, area.center().x, area.top - 0.5, channel[net].top)
        tie(core, line, channel[net])
        probes[net] = (line, "Metal4")
    for suffix, stage_ports in (("1", stage1_ports), ("2", stage2_ports)):
        bus, _ = stage_ports["vb"]
        drop = box(bus.right - 0.6, bus.bottom, bus.right, bus.top)
        stack(core, drop, "Metal2", "Metal4")
        stub(core, channel["vb" + suffix], drop.center().x, drop.bottom, "Metal4", 0.6)
        pad, _ = stage_ports["vcas"]
        stack(core, pad, "Metal3", "Metal4")
        stub(core, channel["vcas" + suffix], pad.center().x, pad.bottom, "Metal4", 0.6)
    drive, _ = switch_ports["drv"]
    stack(core, drive, "Metal2", "Metal4")
    stub(core, channel["drv"], drive.center().x, drive.bottom, "Metal4", 0.6)
    shields = channel["shield_stages"]
    for area in bias_shields.values():
        # cuts keep clear of the riser's own below, so that the two arrays never merge
        tie(core, riser(core, area.center().x, area.top - 0.5, shields.top), shields)
        ground_riser(core, area.center().x, area.top + 0.4, shields.bottom - 0.4)
    stitch(core, channel["shield_drv"], [155.76, 159.76, 163.76, 167.76, 171.76, 181.76])

    # rf ports at the top edge, bypass ports along the side edges
    for net, (area, _) in (("in1", stage1_ports["in"]), ("a", stage1_ports["out"]), ("w", switch_ports["rf"]),
                           ("in2", stage2_ports["in"]), ("b", stage2_ports["out"])):
        ports[net] = (box(area.left, height - 2.0, area.right, height), "TopMetal2")
    ports["cb1"] = (edges[0], "TopMetal2")
    ports["cb2"] = (edges[1], "TopMetal2")
    ports["gnd"] = (box(width - 20.0, 0.0, width - 10.0, 2.0), "Metal5")
    label_ports(core, ports)

    # inner nets that the testbenches probe
    probes["mid1"], probes["mid2"] = stage1_ports["mid"], stage2_ports["mid"]
    probes["base1"], probes["base2"] = stage1_ports["cb"], stage2_ports["cb"]
    label_nets(core, probes)
    core.shapes(BOUNDARY).insert(box(0.0, 0.0, width, height))
    return core


def main():
    core = lna_core()
    ground_plane(core, core.dbbox_per_layer(BOUNDARY))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


main()
