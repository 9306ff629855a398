import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# sizes in um
# w is one finger's width, and fingers or a resistor's l count the whole device, which islands or segments share
TAIL = {"w": 2.0, "l": 2.0, "fingers": 6}
M1 = {"w": 10.0, "l": 3.0, "fingers": 10}
M2 = {"w": 10.0, "l": 1.0, "fingers": 8}
M3 = {"w": 10.0, "l": 1.0, "fingers": 8}
WELL_RESISTOR = {"w": 2.0, "l": 770.0, "segments": 20}
GAIN_RESISTOR = {"w": 2.0, "l": 147.0, "segments": 5}
MIRROR = {"w": 4.0, "l": 2.0, "fingers": 2}
SWITCH = {"w": 2.0, "l": 0.13, "fingers": 1}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

GRID = 0.005
TAP = 0.5
TRACK = 0.4
TRACK_PITCH = 1.0
STUB = 0.3
DEVICE_GAP = 0.6
RESISTOR_PITCH = 3.0

ROOT = Path(__file__).resolve().parent.parent


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def contact(cell, x, y):
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def vertical(cell, layer, x, y0, y1, width=STUB):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width=STUB):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def tap_ring(cell, x0, y0, x1, y1, substrate):
    # the box given is the ring's inner edge
    sides = [(x0 - TAP, y0 - TAP, x1 + TAP, y0), (x0 - TAP, y1, x1 + TAP, y1 + TAP),
             (x0 - TAP, y0, x0, y1), (x1, y0, x1 + TAP, y1)]
    for side in sides:
        rect(cell, ACTIV, *side)
        rect(cell, METAL1, *side)
        if substrate:
            rect(cell, PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    for y in (y0 - TAP / 2, y1 + TAP / 2):
        count = int((x1 - x0 + TAP) / 0.5)
        start = (x0 + x1) / 2 - (count - 1) * 0.25
        for index in range(count):
            contact(cell, start + 0.5 * index, y)
    for x in (x0 - TAP / 2, x1 + TAP / 2):
        count = int((y1 - y0 - 0.3) / 0.5)
        start = (y0 + y1) / 2 - (count - 1) * 0.25
        for index in range(count):
            contact(cell, x, start + 0.5 * index)


class Device:
    def __init__(self, cell, library_cell, x, y=0.0):
        cell.add(gdstk.Reference(library_cell, (snap(x), snap(y))))
        boxes = {}
        for polygon in library_cell.get_polygons():
            key = (polygon.layer, polygon.datatype)
            (bx0, by0), (bx1, by1) = polygon.bounding_box()
            boxes.setdefault(key, set()).add((round(bx0, 4), round(by0, 4), round(bx1, 4), round(by1, 4)))
        active = max(boxes[ACTIV], key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.left, self.bottom, self.right, self.top = (active[0] + x, active[1] + y,
                                                        active[2] + x, active[3] + y)
        self.width = active[2] - active[0]
        strips = sorted(box for box in boxes[METAL1] if box[3] - box[1] > 1.0)
        self.strips = [(box[0] + box[2]) / 2 + x for box in strips]
        fingers = sorted(box for box in boxes[GATPOLY] if box[1] < active[1] and box[3] > active[3])
        self.fingers = [((box[0] + x), (box[2] + x)) for box in fingers]

    def gate_pads(self, cell, above):
        centres = []
        for left, right in self.fingers:
            centre = (left + right) / 2
            left, right = min(left, centre - 0.15), max(right, centre + 0.15)
            if above:
                rect(cell, GATPOLY, left, self.top + 0.18, right, self.top + 0.62)
                contact(cell, centre, self.top + 0.46)
                rect(cell, METAL1, centre - 0.13, self.top + 0.33, centre + 0.13, self.top + 0.59)
            else:
                rect(cell, GATPOLY, left, self.bottom - 0.62, right, self.bottom - 0.18)
                contact(cell, centre, self.bottom - 0.46)
                rect(cell, METAL1, centre - 0.13, self.bottom - 0.59, centre + 0.13, self.bottom - 0.33)
            centres.append(centre)
        return centres

    def strip_to(self, cell, index, y):
        x = self.strips[index]
        rect(cell, METAL1, x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))


def gate_bar(cell, devices, above):
    fingers = [finger for device in devices for finger in device.fingers]
    top = max(device.top for device in devices)
    bottom = min(device.bottom for device in devices)
    y0, y1 = (top + 0.18, top + 0.58) if above else (bottom - 0.58, bottom - 0.18)
    rect(cell, GATPOLY, fingers[0][0], y0, fingers[-1][1], y1)
    centres = [(left + right) / 2 for left, right in fingers]
    for centre in centres:
        contact(cell, centre, (y0 + y1) / 2)
    middle = (y0 + y1) / 2
    rect(cell, METAL1, centres[0] - 0.13, middle - 0.13, centres[-1] + 0.13, middle + 0.13)
    return centres, middle


def dummy(cell, device, ring_y):
    above = ring_y > device.top
    centres = device.gate_pads(cell, above)
    for centre in centres:
        if above:
            rect(cell, METAL1, centre - 0.13, device.top + 0.33, centre + 0.13, ring_y)
        else:
            rect(cell, METAL1, centre - 0.13, ring_y, centre + 0.13, device.bottom - 0.33)
    for index in range(len(device.strips)):
        device.strip_to(cell, index, ring_y)


def pad_box(cell, layer, devices, margin_x, margin_y):
    rect(cell, layer, min(d.left for d in devices) - margin_x, min(d.bottom for d in devices) - margin_y,
         max(d.right for d in devices) + margin_x, max(d.top for d in devices) + margin_y)


def segment_length(resistor):
    return round(resistor["l"] / resistor["segments"], 2)


def mos(kind, size, fingers):
    return (kind, {"w": f"{size['w'] * fingers:g}u", "l": f"{size['l']:g}u", "ng": str(fingers)})


def build_devices(library_path):
    request = {
        "tail": mos("pmos", TAIL, TAIL["fingers"]),
        "tail_dummy": mos("pmos", TAIL, 1),
        "m1": mos("pmos", M1, M1["fingers"] // 2),
        "m1_dummy": mos("pmos", M1, 1),
        "m2": mos("pmos", M2, M2["fingers"] // 2),
        "m2_dummy": mos("pmos", M2, 1),
        "m3": mos("pmos", M3, M3["fingers"] // 2),
        "mirror": mos("nmos", MIRROR, 1),
        "switch": mos("nmos", SWITCH, SWITCH["fingers"]),
        "well_resistor": ("rppd", {"w": f"{WELL_RESISTOR['w']}u", "b": "0",
                                   "l": f"{segment_length(WELL_RESISTOR):.2f}u"}),
        "gain_resistor": ("rhigh", {"w": f"{GAIN_RESISTOR['w']}u", "b": "0",
                                    "l": f"{segment_length(GAIN_RESISTOR):.2f}u"}),
    }
    request_path = library_path.with_suffix(".json")
    request_path.write_text(json.dumps(request, indent=1))
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(request_path), str(library_path)],
                   check=True)
    library = gdstk.read_gds(str(library_path))
    return {cell.name: cell for cell in library.cells}


def bus(cell, strips, y):
    for strip in strips:
        via(cell, strip, y)
    horizontal(cell, METAL2, y, strips[0] - 0.145, strips[-1] + 0.145)


def island(devices):
    # half of one side's M1, M2 and M3 with their dummies, in a well and ntap ring of their own
    cell = gdstk.Cell("island")
    stubs_up, stubs_down = [], []

    x = 0.0
    parts = []
    for name in ("m1_dummy", "m1", "m3", "m2", "m2_dummy"):
        parts.append(Device(cell, devices[name], x))
        x = parts[-1].right + DEVICE_GAP
    left_dummy, m1, m3, m2, right_dummy = parts
    height = max(device.top for device in parts)

    ring = (left_dummy.left - 1.2, -1.4, right_dummy.right + 1.2, height + 1.6)
    tap_ring(cell, *ring, substrate=False)
    rect(cell, NWELL, ring[0] - TAP - 0.3, ring[1] - TAP - 0.3, ring[2] + TAP + 0.3, ring[3] + TAP + 0.3)
    pad_box(cell, PSD, parts, 0.18, 0.3)

    # dummies and the M2 sources on the well
    dummy(cell, left_dummy, ring[1])
    dummy(cell, right_dummy, ring[1])
    for index in range(1, len(m2.strips), 2):
        m2.strip_to(cell, index, ring[1])

    # gates on the input
    centres, gate_y = gate_bar(cell, [m1, m3, m2], above=True)
    gate_x = (m1.fingers[-2][0] + m1.fingers[-2][1]) / 2
    via(cell, gate_x, gate_y)
    stubs_up.append(("in", gate_x, gate_y))

    # M1 sources on the tail
    sources = m1.strips[0::2]
    bus(cell, sources, 0.8 * height)
    stubs_up.append(("tail", sources[len(sources) // 2], 0.8 * height))

    # drains of M1 and M3
    drains = m1.strips[1::2] + m3.strips[0::2]
    bus(cell, drains, 0.2 * height)
    stubs_down.append(("drain", m1.strips[1::2][len(m1.strips) // 4], 0.2 * height))

    # M2-M3 midpoints
    bus(cell, sorted(m3.strips[1::2] + m2.strips[0::2]), 0.5 * height)
    stubs_down.append(("middle", m2.strips[0], 0.5 * height))

    # well from the ring
    well_x = m1.strips[0] + 0.6 * (m1.strips[1] - m1.strips[0])
    via(cell, well_x, ring[1] - TAP / 2)
    stubs_down.append(("well", well_x, ring[1] - TAP / 2))

    outline = (ring[0] - TAP - 0.3, ring[1] - TAP - 0.3, ring[2] + TAP + 0.3, ring[3] + TAP + 0.3)
    return cell, outline, stubs_up, stubs_down


class Channel:
    # one Metal1 track a net, reached by Metal2 stubs

    def __init__(self, top_y, nets):
        self.nets = nets
        self.track_y = {net: top_y - TRACK_PITCH * index for index, net in enumerate(nets)}
        self.bottom = top_y - TRACK_PITCH * (len(nets) - 1)
        self.top = top_y
        self.spans = {net: [] for net in nets}

    def extend(self, net, x):
        self.spans[net].append(snap(x))

    def draw(self, cell):
        for net, xs in self.spans.items():
            if xs:
                horizontal(cell, METAL1, self.track_y[net], min(xs) - 0.2, max(xs) + 0.2, TRACK)


STUBS = []


def stub(cell, channel, net, x, y):
    track = channel.track_y[net]
    vertical(cell, METAL2, x, min(y, track) - 0.145, max(y, track) + 0.145)
    via(cell, x, track)
    channel.extend(net, x)
    STUBS.append((net, snap(x), min(y, track), max(y, track)))


def check_stubs():
    for index, (net, x, y0, y1) in enumerate(STUBS):
        for other, ox, oy0, oy1 in STUBS[index + 1:]:
            if net != other and abs(x - ox) < STUB + 0.21 and y0 < oy1 + 0.5 and oy0 < y1 + 0.5:
                raise SystemExit(f"stubs of {net} and {other} collide at x {x} and {ox}")


def label(cell, net, x, y):
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL1_TEXT[0], texttype=METAL1_TEXT[1]))


class Resistor:
    def __init__(self, cell, library_cell, x, y):
        cell.add(gdstk.Reference(library_cell, (snap(x), snap(y))))
        pads = sorted({tuple(round(v, 4) for v in polygon.bounding_box()[0] + polygon.bounding_box()[1])
                       for polygon in library_cell.get_polygons(layer=METAL1[0], datatype=METAL1[1])},
                      key=lambda box: box[1])
        self.x = x + (pads[0][0] + pads[0][2]) / 2
        self.left = x + pads[0][0]
        self.right = x + pads[0][2]
        self.bottom = y + (pads[0][1] + pads[0][3]) / 2
        self.top = y + (pads[-1][1] + pads[-1][3]) / 2

    def end(self, which):
        return self.top if which == "top" else self.bottom

    def tap(self, cell, which):
        sign = 1 if which == "top" else -1
        y = self.end(which)
        rect(cell, METAL1, self.x - 0.145, y, self.x + 0.145, y + sign * 0.7)
        via(cell, self.x, y + sign * 0.555)
        return y + sign * 0.555


def chain(cell, segments, first_end):
    # segments in series, joined at alternate ends
    end = "bottom" if first_end == "top" else "top"
    for this, following in zip(segments, segments[1:]):
        y = this.end(end)
        if abs(following.x - this.x) < RESISTOR_PITCH + 0.01:
            rect(cell, METAL1, this.right - 0.1, y - 0.15, following.left + 0.1, y + 0.15)
        else:
            y = this.tap(cell, end)
            following.tap(cell, end)
            horizontal(cell, METAL2, y, this.x, following.x)
        end = "top" if end == "bottom" else "bottom"
    return (segments[0], first_end), (segments[-1], end)


def main():
    gds_dir = ROOT / "build" / "gds"
    gds_dir.mkdir(parents=True, exist_ok=True)
    devices = build_devices(gds_dir / "ea_core_devices.gds")
    top = gdstk.Cell("ea_core")

    # mirror row, A B B A with a dummy at each end
    ring_bottom = -1.4
    order = ["dummy", "mir", "out1", "out1", "mir", "dummy"]
    width = Device(gdstk.Cell("probe"), devices["mirror"], 0).width
    x = -(len(order) * width + (len(order) - 1) * DEVICE_GAP) / 2
    mirror = []
    for role in order:
        mirror.append((role, Device(top, devices["mirror"], x)))
        x += width + DEVICE_GAP
    half = len(order) // 2
    for index, (role, device) in enumerate(mirror):
        if role == "dummy":
            dummy(top, device, ring_bottom)
        else:
            source = 0 if index < half else 1
            device.strip_to(top, source, ring_bottom)
    actives = [device for role, device in mirror if role != "dummy"]
    centres, mirror_gate_y = gate_bar(top, actives, above=True)
    for index, (role, device) in enumerate(mirror):
        if role == "mir":
            strip = device.strips[1 if index < half else 0]
            rect(top, METAL1, strip - 0.08, device.top - 0.01, strip + 0.08, mirror_gate_y)
    out1_drains = [device.strips[1 if index < half else 0]
                   for index, (role, device) in enumerate(mirror) if role == "out1"]
    mirror_out1_y = 0.5 * MIRROR["w"]
    for strip in out1_drains:
        via(top, strip, mirror_out1_y)
    horizontal(top, METAL2, mirror_out1_y, out1_drains[0], out1_drains[-1])
    mirror_top = mirror_gate_y + 0.13

    # gain switch beside the mirror, its source on the mirror's gate bar
    switch = Device(top, devices["switch"], mirror[-1][1].right + DEVICE_GAP + 1.0)
    switch.strip_to(top, 0, mirror_gate_y)
    rect(top, METAL1, centres[-1], mirror_gate_y - 0.13, switch.strips[0] + 0.08, mirror_gate_y + 0.13)
    switch_gate = switch.gate_pads(top, above=False)[0]
    rect(top, METAL1, switch_gate - 0.13, switch.bottom - 0.59, switch_gate + 1.5, switch.bottom - 0.33)
    label(top, "gain_on", switch_gate + 1.0, switch.bottom - 0.46)
    switch_drain_y = (switch.bottom + switch.top) / 2
    via(top, switch.strips[1], switch_drain_y)

    # channel between the resistors and the mirror
    lower = Channel(mirror_top + 1.0 + TRACK_PITCH * 3, ["vss", "gain_mid", "mir", "out1"])
    mir_x = centres[0]
    via(top, mir_x, mirror_gate_y)
    stub(top, lower, "mir", mir_x, mirror_gate_y)
    stub(top, lower, "out1", sum(out1_drains) / 2, mirror_out1_y)
    stub(top, lower, "gain_mid", switch.strips[1], switch_drain_y)

    # resistor row, the two well resistors interleaved A B B A with a dummy at each end
    pattern = ("ABBA" * (WELL_RESISTOR["segments"] // 2))
    slots = ["dummy"] + list(pattern) + ["dummy"]
    resistor_bottom = lower.top + 1.5
    bank_left = -len(slots) * RESISTOR_PITCH / 2
    bank = []
    for index, slot in enumerate(slots):
        x = bank_left + index * RESISTOR_PITCH + (RESISTOR_PITCH - WELL_RESISTOR["w"]) / 2
        bank.append((slot, Resistor(top, devices["well_resistor"], x, resistor_bottom + 0.43)))
    ends = {}
    for side in "AB":
        ends[side] = chain(top, [segment for slot, segment in bank if slot == side], "top")
    for slot, segment in bank:
        if slot == "dummy":
            vertical(top, METAL1, segment.x, segment.bottom, segment.top)
            vertical(top, METAL1, segment.x, lower.track_y["vss"], segment.bottom)
            lower.extend("vss", segment.x)

    # gain resistor beside the bank
    gain = []
    x = bank_left + len(slots) * RESISTOR_PITCH + (RESISTOR_PITCH - GAIN_RESISTOR["w"]) / 2
    for index in range(GAIN_RESISTOR["segments"]):
        gain.append(Resistor(top, devices["gain_resistor"], x, resistor_bottom + 0.43))
        x += RESISTOR_PITCH
    gain_ends = chain(top, gain, "top")
    resistor_top = max(segment.top for slot, segment in bank) + 0.45

    # channel between the inputs and the resistors
    middle = Channel(resistor_top + 1.5 + TRACK_PITCH * 6,
                     ["mir", "out1", "xr", "xf", "well_ref", "well_fb", "tail"])
    (first_a, _), (last_a, _) = ends["A"]
    (first_b, _), (last_b, _) = ends["B"]
    for segment, net in ((first_a, "tail"), (first_b, "tail"), (last_a, "well_ref"), (last_b, "well_fb")):
        stub(top, middle, net, segment.x, segment.tap(top, "top"))
    (gain_first, _), (gain_last, gain_last_end) = gain_ends
    stub(top, middle, "out1", gain_first.x, gain_first.tap(top, "top"))
    stub(top, lower, "gain_mid", gain_last.x, gain_last.tap(top, gain_last_end))

    # links from the lower channel past the resistor row
    left_link = bank_left - 1.5
    right_link = gain[-1].right + 1.5
    for net, x in (("mir", left_link), ("out1", right_link)):
        vertical(top, METAL2, x, lower.track_y[net] - 0.145, middle.track_y[net] + 0.145)
        via(top, x, lower.track_y[net])
        via(top, x, middle.track_y[net])
        lower.extend(net, x)
        middle.extend(net, x)

    # input row, islands ref fb fb ref, the right pair mirrored
    island_cell, outline, island_up, island_down = island(devices)
    island_width = outline[2] - outline[0]
    gap = 2.6
    origin_y = middle.top + 1.0 - outline[1]
    sides = ["ref", "fb", "fb", "ref"]
    lefts = [-2 * island_width - 1.5 * gap, -island_width - 0.5 * gap, 0.5 * gap, island_width + 1.5 * gap]
    placements = []
    for index, (side, left) in enumerate(zip(sides, lefts)):
        mirrored = index >= 2
        origin_x = left + outline[2] if mirrored else left - outline[0]
        top.add(gdstk.Reference(island_cell, (snap(origin_x), snap(origin_y)),
                                rotation=3.141592653589793 if mirrored else 0, x_reflection=mirrored))
        placements.append((side, origin_x, mirrored))
    island_top = origin_y + outline[3]

    upper = Channel(island_top + 1.0 + TRACK_PITCH * 2, ["tail", "in_ref", "in_fb"])
    names = {"ref": {"in": "in_ref", "drain": "mir", "middle": "xr", "well": "well_ref"},
             "fb": {"in": "in_fb", "drain": "out1", "middle": "xf", "well": "well_fb"}}
    for side, origin_x, mirrored in placements:
        for net, x, y in island_up:
            stub(top, upper, names[side].get(net, net), origin_x - x if mirrored else origin_x + x, origin_y + y)
        for net, x, y in island_down:
            stub(top, middle, names[side].get(net, net), origin_x - x if mirrored else origin_x + x, origin_y + y)

    # tail from the upper channel to the lower one, between the two fb islands
    vertical(top, METAL2, 0.0, middle.track_y["tail"] - 0.145, upper.track_y["tail"] + 0.145)
    via(top, 0.0, middle.track_y["tail"])
    via(top, 0.0, upper.track_y["tail"])
    middle.extend("tail", 0.0)
    upper.extend("tail", 0.0)

    # tail row in the vin well
    tail_bottom = upper.top + 2.6
    dummy_width = Device(gdstk.Cell("probe"), devices["tail_dummy"], 0).width
    tail_width = Device(gdstk.Cell("probe"), devices["tail"], 0).width
    x = -tail_width / 2 - DEVICE_GAP - dummy_width
    tail_left = Device(top, devices["tail_dummy"], x, tail_bottom)
    tail = Device(top, devices["tail"], -tail_width / 2, tail_bottom)
    tail_right = Device(top, devices["tail_dummy"], tail.right + DEVICE_GAP, tail_bottom)
    tail_parts = [tail_left, tail, tail_right]
    tail_ring = (tail_left.left - 1.2, tail_bottom - 1.4, tail_right.right + 1.2, tail.top + 1.4)
    tap_ring(top, *tail_ring, substrate=False)
    rect(top, NWELL, tail_ring[0] - TAP - 0.3, tail_ring[1] - TAP - 0.3,
         tail_ring[2] + TAP + 0.3, tail_ring[3] + TAP + 0.3)
    pad_box(top, PSD, tail_parts, 0.18, 0.3)
    dummy(top, tail_left, tail_ring[3])
    dummy(top, tail_right, tail_ring[3])
    for index in range(0, len(tail.strips), 2):
        tail.strip_to(top, index, tail_ring[3])
    pb_centres, pb_y = gate_bar(top, [tail], above=False)
    tail_drain_y = tail_bottom + 0.5 * TAIL["w"]
    drains = tail.strips[1::2]
    for strip in drains:
        via(top, strip, tail_drain_y)
    horizontal(top, METAL2, tail_drain_y, drains[0] - 0.145, drains[-1] + 0.145)
    stub(top, upper, "tail", drains[len(drains) // 2], tail_drain_y)
    label(top, "pb", pb_centres[0], pb_y)
    label(top, "vin", tail_ring[0] - TAP / 2, (tail_ring[1] + tail_ring[3]) / 2)

    # substrate ring around the core
    extent_left = min(lefts[0], left_link) - 3.0
    extent_right = max(lefts[-1] + island_width, right_link) + 3.0
    outer = (extent_left, ring_bottom, extent_right, tail_ring[3] + TAP + 3.0)
    tap_ring(top, *outer, substrate=True)
    lower.extend("vss", outer[0])
    lower.extend("vss", outer[2])
    label(top, "vss", outer[0] - TAP / 2, (outer[1] + outer[3]) / 2)

    for channel in (lower, middle, upper):
        channel.draw(top)
    for channel, nets in ((upper, ["tail", "in_ref", "in_fb"]), (middle, ["mir", "out1", "well_ref", "well_fb"])):
        for net in nets:
            label(top, net, min(channel.spans[net]), channel.track_y[net])
    check_stubs()

    library = gdstk.Library("ea_core")
    library.add(top.flatten())
    library.write_gds(str(gds_dir / "ea_core.gds"))
    (xmin, ymin), (xmax, ymax) = top.bounding_box()
    print(f"ea_core {xmax - xmin:.1f} um by {ymax - ymin:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
