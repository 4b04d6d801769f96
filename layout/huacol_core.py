# Huacol comparator and trim layout

import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met2_label": (69, 5), "met2_pin": (69, 16),
}

# Drawing constants (um)
GRID = 0.005
END_SD = 0.33
INNER_SD = 0.31
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRIPE = 0.26
TAP_GAP = 0.40
TAP_WIDTH = 0.41
GATE_LEFT = 0.50
BAR_GAP = 0.20
BAR_HEIGHT = 0.33
DEVICE_GAP = 0.15
WELL_GAP = 1.90
TYPE_GAP = 0.30
ROW_FOOT = 0.50
ROW_HEAD = 0.40
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.14
CHANNEL_MARGIN = 0.35
SPINE_PITCH = 0.80
SPINE_WIDTH = 0.40


def snap(value):
    return round(value / GRID) * GRID


# Netlist reading

def read_subckt(path):
    """Return (name, ports, devices) of the one subcircuit in a SPICE file."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$", 1)[0].rstrip()
            if not text or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    name, ports, devices = None, [], []
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head.startswith("x"):
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            nets = [w for w in words[1:] if "=" not in w]
            model = nets.pop()
            devices.append({"name": words[0], "model": model, "nets": nets,
                            "w": float(params.get("w", 0)), "l": float(params.get("l", 0))})
        else:
            sys.exit(f"layout: cannot draw the line '{line}' of {path}")
    if name is None:
        sys.exit(f"layout: no subcircuit in {path}")
    return name, ports, devices


# Shapes

class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        scale = 1 / self.layout.dbu
        box = db.Box(round(snap(min(x0, x1)) * scale), round(snap(min(y0, y1)) * scale),
                     round(snap(max(x0, x1)) * scale), round(snap(max(y0, y1)) * scale))
        self.cell.shapes(self.index[layer]).insert(box)

    def clear(self, layer, x0, y0, x1, y1):
        """Erase the shapes of a layer that lie wholly inside a box."""
        scale = 1 / self.layout.dbu
        area = db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale))
        shapes = self.cell.shapes(self.index[layer])
        for shape in [shape for shape in shapes.each() if area.contains(shape.bbox().p1)
                      and area.contains(shape.bbox().p2)]:
            shapes.erase(shape)

    def label(self, layer, x, y, text):
        scale = 1 / self.layout.dbu
        self.cell.shapes(self.index[layer]).insert(
            db.Text(text, db.Trans(round(snap(x) * scale), round(snap(y) * scale))))


def contact_column(pitch, low, high, size=CONTACT):
    """Centres of a column of cuts that fits between low and high."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    span = size + (count - 1) * pitch
    start = snap(low + (high - low - span) / 2)
    return [start + size / 2 + index * pitch for index in range(count)]


class Pin:
    def __init__(self, net, x, top, layer="met1", low=None, below=False):
        self.net, self.x, self.top, self.layer, self.low = net, x, top, layer, low
        self.below = below


def stripe(cell, x, y0, y1, pins, net):
    """Contact a diffusion or tap stripe up to metal 1, and add its pin."""
    centres = contact_column(LICON_PITCH, y0 + 0.06, y1 - 0.06)
    for yc in centres:
        cell.box("licon", x - CONTACT / 2, yc - CONTACT / 2, x + CONTACT / 2, yc + CONTACT / 2)
    li_low = centres[0] - CONTACT / 2 - 0.08
    li_high = centres[-1] + CONTACT / 2 + 0.08
    if li_high - li_low < 0.40:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - 0.20, middle + 0.20
    cell.box("li", x - CONTACT / 2, li_low, x + CONTACT / 2, li_high)
    # Land metal 1 at the top end only, and let li1 carry the current along the finger
    mcons = contact_column(MCON_PITCH, max(li_low, li_high - 0.45), li_high)
    for yc in mcons:
        cell.box("mcon", x - CONTACT / 2, yc - CONTACT / 2, x + CONTACT / 2, yc + CONTACT / 2)
    pins.append(Pin(net, x, mcons[0] - CONTACT / 2 - 0.06, low=li_low))


def finger_plan(width, fingers):
    """Finger count and finger width on the grid for a drawn width."""
    while True:
        finger = snap(width / fingers)
        if abs(finger * fingers - width) <= 0.002 * width:
            return fingers, finger
        fingers += 1


def sd_centres(x, fingers, length):
    centres = [x + END_SD / 2]
    position = x + END_SD
    for index in range(fingers):
        position += length
        last = index == fingers - 1
        centres.append(position + (END_SD if last else INNER_SD) / 2)
        position += INNER_SD
    return centres


def draw_mos(cell, device, share, fingers, x, y, pins, dummy_net=None, tap=True):
    """Draw a MOS, diffusion's lower left corner at (x, y), with a body tap on its right."""
    drain, gate, source, body = device["nets"]
    if dummy_net:
        drain = gate = source = body = dummy_net
    model = device["model"]
    is_p = "pfet" in model
    length = device["l"]
    fingers, finger = finger_plan(device["w"] * share, fingers)
    width = 2 * END_SD + fingers * length + (fingers - 1) * INNER_SD
    top = y + finger

    # Diffusion and implants
    cell.box("diff", x, y, x + width, top)
    cell.box("psdm" if is_p else "nsdm", x - 0.2, y - 0.2, x + width + 0.2, top + 0.2)
    if "lvt" in model:
        cell.box("lvtn", x - 0.2, y - 0.25, x + width + 0.2, top + 0.25)

    # Gates and their bar
    bar_low = top + BAR_GAP
    bar_high = bar_low + BAR_HEIGHT
    gate_x = x + END_SD
    for index in range(fingers):
        cell.box("poly", gate_x, y - 0.15, gate_x + length, bar_high)
        gate_x += length + INNER_SD
    cell.box("poly", x - GATE_LEFT, bar_low, gate_x - INNER_SD, bar_high)
    contact_x = x - GATE_LEFT + 0.12 + CONTACT / 2
    contact_y = (bar_low + bar_high) / 2
    half = CONTACT / 2
    cell.box("licon", contact_x - half, contact_y - half, contact_x + half, contact_y + half)
    cell.box("npc", contact_x - half - 0.1, contact_y - half - 0.1,
             contact_x + half + 0.1, contact_y + half + 0.1)
    cell.box("li", contact_x - half - 0.08, contact_y - half - 0.08,
             contact_x + half + 0.08, contact_y + half + 0.08)
    cell.box("mcon", contact_x - half, contact_y - half, contact_x + half, contact_y + half)
    pins.append(Pin(gate, contact_x, contact_y - half - 0.06, low=contact_y - half - 0.08))

    # Source and drain stripes, source first
    for index, centre in enumerate(sd_centres(x, fingers, length)):
        stripe(cell, centre, y, top, pins, source if index % 2 == 0 else drain)

    if not tap:
        return {"left": x - GATE_LEFT, "right": x + width + 0.2, "top": bar_high}

    # Body tap
    tap_x = x + width + TAP_GAP
    tap_top = y + max(finger, 0.42)
    cell.box("tap", tap_x, y, tap_x + TAP_WIDTH, tap_top)
    cell.box("nsdm" if is_p else "psdm", x + width + 0.2, y - 0.2,
             tap_x + TAP_WIDTH + 0.2, tap_top + 0.2)
    stripe(cell, tap_x + TAP_WIDTH / 2, y, tap_top, pins, body)
    return {"left": x - GATE_LEFT, "right": tap_x + TAP_WIDTH + 0.2, "top": max(bar_high, tap_top)}


def draw_mim(cell, device, x, y, pins):
    """Draw a cap_mim_m3_1 with its lower left corner at (x, y) and two met3 legs below it."""
    top_net, bottom_net = device["nets"]
    width, length = device["w"], device["l"]

    # Plates and top contacts
    cell.box("capm", x, y, x + width, y + length)
    cell.box("met3", x - 0.3, y - 0.3, x + width + 0.3, y + length + 0.3)
    cell.box("met4", x, y, x + width, y + length)
    for xc in contact_column(1.0, x + 0.5, x + width - 0.5, 0.2):
        for yc in contact_column(1.0, y + 0.5, y + length - 0.5, 0.2):
            cell.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    # Bottom plate leg
    leg_x = x + width * 0.25
    cell.box("met3", leg_x - 0.2, y - 3.0, leg_x + 0.2, y)
    pins.append(Pin(bottom_net, leg_x, y - 3.0, "met3"))

    # Top plate leg through a met3 pad clear of the bottom plate
    leg_x = x + width * 0.75
    pad_top = y - 0.3 - 1.5
    cell.box("met4", leg_x - 0.5, pad_top - 0.5, leg_x + 0.5, y)
    cell.box("via3", leg_x - 0.1, pad_top - 0.35, leg_x + 0.1, pad_top - 0.15)
    cell.box("met3", leg_x - 0.2, pad_top - 3.0, leg_x + 0.2, pad_top)
    pins.append(Pin(top_net, leg_x, pad_top - 3.0, "met3"))
    return x + width + 0.3


# Placement

def expand(rows, devices):
    """Resolve placement items to (device, share, dummy net, well tag), and check
    that every device of the netlist is drawn exactly once."""
    by_name = {device["name"]: device for device in devices}
    drawn = {name: 0.0 for name in by_name}
    resolved = []
    for row in rows:
        if row["kind"] == "latch":
            for device in row["devices"].values():
                drawn[device["name"]] += 1.0
            resolved.append(row)
            continue
        if row["kind"] == "tiles":
            for group in row["groups"]:
                devices_drawn = list(group["switch"].values()) + [group["left_member"]]
                devices_drawn += [group["right_member"]] if group["right_member"] else []
                for device in devices_drawn:
                    drawn[device["name"]] += 1.0
            resolved.append(row)
            continue
        items = []
        for item in row["items"]:
            if item == "|":
                items.append(WELL_GAP)
                continue
            well = None
            if "@" in item:
                item, well = item.split("@")
            dummy = item.startswith("dummy:")
            name = item[6:] if dummy else item
            share = 1.0
            if "/" in name:
                name, parts = name.split("/")
                share = 1.0 / int(parts)
            if name not in by_name:
                print(f"layout: {name} is in the placement but not in the netlist, skipped")
                continue
            device = by_name[name]
            if not dummy:
                drawn[name] += share
            items.append((device, share, device["nets"][3] if dummy else None, well))
        resolved.append(dict(row, items=items))

    # Append what the table does not place to the last row of its kind
    for name, amount in drawn.items():
        device = by_name[name]
        if device["model"].startswith("sky130_fd_pr__cap_mim"):
            continue
        if abs(amount - 1.0) > 1e-6 and amount > 0:
            sys.exit(f"layout: {name} is drawn {amount:.2f} times")
        if amount == 0:
            kind = "p" if "pfet" in device["model"] else "n"
            row = [row for row in resolved if row["kind"] == kind][-1]
            print(f"layout: {name} has no place in the table, appended to a {kind} row")
            row["items"] += [WELL_GAP, (device, 1.0, None, None)]
    return resolved


def draw_row(cell, row, number, y, wells):
    """Draw one row of devices from its lower edge y, and return its pins and top."""
    pins = []
    base = y + ROW_FOOT
    x = GATE_LEFT
    previous = None
    group = 0
    row_top = base

    # Plan every device first, so that all diffusions of the row end at one height
    plans = []
    widths = {item[0]["name"]: item[0]["w"] for item in row["items"] if not isinstance(item, float)}
    for item in row["items"]:
        if isinstance(item, float):
            plans.append(None)
            continue
        device, share, dummy_net, tag = item
        limit = row["finger"]

        # Draw a mirror's output in fingers of its diode's width
        if device["name"] in row.get("match", {}):
            limit = widths[row["match"][device["name"]]]
        fingers = max(1, math.ceil(device["w"] * share / limit - 1e-9))
        count, finger = finger_plan(device["w"] * share, fingers)
        width = 2 * END_SD + count * device["l"] + (count - 1) * INNER_SD
        is_p = "pfet" in device["model"]
        key = (tag or dummy_net or device["nets"][3]) if is_p else "n"
        plans.append({"fingers": fingers, "finger": finger, "width": width, "key": key})
    ceiling = max(plan["finger"] for plan in plans if plan)
    keys = [plan["key"] if plan else None for plan in plans] + [None]

    last_tap = x
    for position, item in enumerate(row["items"]):
        if isinstance(item, float):
            x += item
            previous = None
            group += 1
            continue
        device, share, dummy_net, tag = item
        plan = plans[position]
        body = dummy_net or device["nets"][3]
        well = tag or (f"{number}:{group}:{body}" if "pfet" in device["model"] else None)
        if previous != well and not tag and well:
            group += 1
            well = f"{number}:{group}:{body}"
        if previous and well and previous != well:
            x += WELL_GAP - DEVICE_GAP
        elif previous != well and position > 0:
            x += TYPE_GAP

        # Tap the last device of a run, and any device after which the next would end
        # more than 12 um from the last tap, which keeps every diffusion within LU.2 and LU.3
        if position == 0 or keys[position - 1] != keys[position]:
            last_tap = x
        following = plans[position + 1] if position + 1 < len(plans) else None
        reach = x + plan["width"] + 2.5 + (following["width"] if following else 0)
        tap = keys[position + 1] != keys[position] or reach - last_tap > 12.0
        bottom = base + ceiling - plan["finger"]
        shape = draw_mos(cell, device, share, plan["fingers"], x, bottom, pins, dummy_net, tap)
        if tap:
            last_tap = shape["right"]
        if well:
            box = wells.setdefault(well, [shape["left"], bottom, shape["right"], bottom])
            box[0] = min(box[0], shape["left"])
            box[1] = min(box[1], bottom)
            box[2] = max(box[2], shape["right"])
            box[3] = max(box[3], shape["top"])
        previous = well
        row_top = max(row_top, shape["top"])
        x = shape["right"] + DEVICE_GAP + GATE_LEFT

    # Join a rail net's stripes by li1 below the row and send one of them to the channel, so
    # that their many stripes do not cross the tracks above. The row may name the end stripe
    # to keep, which puts the riser next to the rail's spine.
    for net in row.get("rail", ()):
        joined = sorted((pin for pin in pins if pin.net == net), key=lambda pin: pin.x)
        if len(joined) < 2:
            continue
        rail_y = base - 0.32
        cell.box("li", joined[0].x - CONTACT / 2, rail_y - CONTACT / 2,
                 joined[-1].x + CONTACT / 2, rail_y + CONTACT / 2)
        for pin in joined:
            cell.box("li", pin.x - CONTACT / 2, rail_y, pin.x + CONTACT / 2, pin.low + 0.01)
        kept = {"left": joined[0], "right": joined[-1]}.get(row.get("keep", {}).get(net),
                                                            joined[len(joined) // 2])
        for pin in joined:
            if pin is not kept:
                cell.clear("mcon", pin.x - 0.1, pin.top, pin.x + 0.1, pin.top + 0.7)
        pins = [pin for pin in pins if pin.net != net or pin is kept]
    return pins, row_top, x


def draw_any(cell, row, number, y, wells):
    if row["kind"] == "tiles":
        return draw_switch_array(cell, row, y)
    if row["kind"] == "latch":
        return draw_latch(cell, row, y)
    return draw_row(cell, row, number, y, wells) + ([],)


def place_spines(channel_pins, twins, legs, tile_rows=(), drops=()):
    """Give each net found in more than one channel a met3 spine near the middle of its pins."""
    found = {}
    for index, pins in enumerate(channel_pins):
        nets = {pin.net for pin in pins}
        for net in nets:
            found.setdefault(net, set()).add(index)

    spine_x, blocked = {}, []
    last = len(channel_pins) - 1

    # Keep a spine clear only of what shares its channels, so that a short spine stays near
    # its own pins
    def reach_of(nets):
        indices = [index for net in nets for index in found[net]]
        return min(indices), max(indices)

    # A spine that passes a tile row keeps to the tile's ends, clear of its inner lines
    tiles = [(index, min(pin.x for pin in pins) + 0.1, max(pin.x for pin in pins) - 0.1)
             for index, pins in enumerate(channel_pins) if index in tile_rows and pins]

    def crosses(x, span):
        return any(span[0] < index <= span[1] and low < x < high for index, low, high in tiles)

    def meets(first, second):
        return first[0] <= second[1] and second[0] <= first[1]

    def free(x, span, reach=SPINE_PITCH):
        return (x > 0 and all(abs(x - other) >= reach for net, other in spine_x.items()
                              if meets(span, reach_of((net,))))
                and all(abs(x - centre) >= 4 * SPINE_PITCH for centre, other in blocked
                        if meets(span, other))
                and (not meets(span, (last, last)) or all(abs(x - leg) >= 2.0 for leg in legs))
                and all(abs(x - drop) >= 0.8 for drop, index in drops if meets(span, (index, index))))

    def middle(nets):
        xs = sorted(pin.x for pins in channel_pins for pin in pins if pin.net in nets)
        return snap(xs[len(xs) // 2])

    # Set the spines of a twin pair side by side
    for first, second in twins:
        if len(found.get(first, ())) < 2 or len(found.get(second, ())) < 2:
            continue
        wanted = middle((first, second))
        span = reach_of((first, second))
        for step in range(400):
            x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            if free(x, span, 4 * SPINE_PITCH) and free(x - SPINE_PITCH, span) \
                    and free(x + SPINE_PITCH, span):
                spine_x[first], spine_x[second] = x - SPINE_PITCH, x + SPINE_PITCH
                blocked.append((x, span))
                break
        else:
            sys.exit(f"layout: no room for the spines of {first} and {second}")
    for net in sorted(found, key=lambda n: (-len(found[n]), n)):
        if len(found[net]) < 2 or net in spine_x:
            continue
        wanted = middle((net,))
        span = reach_of((net,))
        own = [pin.x for pins in channel_pins for pin in pins if pin.net == net]
        for step in range(400):
            x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            clear = all(abs(x - other) <= 0.3 or abs(x - other) >= 0.5 for other in own)
            if free(x, span) and clear and not crosses(x, span):
                spine_x[net] = x
                break
        else:
            sys.exit(f"layout: no room for the spine of {net}")
    return spine_x


def pack_tracks(pins, twins, spine_x, flip=False):
    """Assign each net of a channel one met2 segment, nets that do not overlap sharing a track."""
    nets = {pin.net for pin in pins}
    spans = {}
    for net in nets:
        xs = [pin.x for pin in pins if pin.net == net] + ([spine_x[net]] if net in spine_x else [])
        low, high = min(xs) - 0.3, max(xs) + 0.3
        spans[net] = [low, max(high, low + 1.0)]

    def fits(net, row):
        return all(spans[net][0] > spans[other][1] + 0.4 or spans[net][1] < spans[other][0] - 0.4
                   for other in row)

    def pack(group, rows, start, key=lambda n: (spans[n][0], n)):
        for net in sorted(group, key=key):
            for row in rows[start:]:
                if fits(net, row):
                    row.append(net)
                    break
            else:
                rows.append([net])

    # Nets with more stripes than any twin go lowest, so that their many stripes cross no twin,
    # and among them the most stripes lowest of all
    pairs = [pair for pair in twins if pair[0] in nets and pair[1] in nets]
    counts = {net: sum(pin.net == net for pin in pins) for net in nets}
    most = max([counts[net] for pair in pairs for net in pair] or [len(pins)])
    rows = []
    crowded = [net for net in nets if counts[net] > most and net not in {n for pair in pairs for n in pair}]
    pack(crowded, rows, 0, lambda n: (-counts[n], spans[n][0], n))

    # Twin pairs next, with a free track on each side of each member. Their order alternates
    # from channel to channel, so that what one member gains in one the other gains in the next.
    for first, second in pairs:
        union = [min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1])]
        spans[first] = spans[second] = union
    placed = {net for pair in pairs for net in pair} | set(crowded)
    for first, second in pairs:
        if flip:
            first, second = second, first
        rows += [[], [first], [], [], [second], []]

    # Pack the rest by left edge, nets fed from below first and met3 legs from above last
    below = [net for net in nets - placed if any(p.net == net and p.layer == "met1" for p in pins)]
    above = sorted(nets - placed - set(below))
    for group in (below, above):
        pack(group, rows, len(rows))
    return rows, spans


def build(layout, name, devices, rows, caps, ports, twins=()):
    cell = Cell(layout, name)
    rows = expand(rows, devices)
    by_name = {device["name"]: device for device in devices}

    # Find every pin's place first on a scratch cell, since pins do not move with the row height
    scratch = Cell(db.Layout(), "scratch")
    drafts = [draw_any(scratch, row, number, 0.0, {})[0] for number, row in enumerate(rows)]
    below = [[pin for pin in pins if pin.below] for pins in drafts[1:]] + [[]]
    channel_pins = [[pin for pin in pins if not pin.below] + below[number]
                    for number, pins in enumerate(drafts)]
    legs = []
    x = 1.0
    for cap in caps:
        x = draw_mim(scratch, by_name[cap], x, 0.0, legs) + 3.0
    channel_pins[-1] += legs
    tile_rows = [number for number, row in enumerate(rows) if row["kind"] in ("latch", "tiles")]
    drops = [(pin.x, number) for number, pins in enumerate(below) for pin in pins]
    spine_x = place_spines(channel_pins, twins, [leg.x for leg in legs], tile_rows, drops)

    # Draw the device rows, each with its channel above
    channels = []
    labels = []
    wells = {}
    y = 0.0
    right_edge = 0.0
    for number, row in enumerate(rows):
        pins, row_top, x, found = draw_any(cell, row, number, y, wells)
        labels += found

        # Pins that a row sends down join the channel below, which is drawn already
        if number > 0:
            for draft, pin in zip(below[number - 1], [pin for pin in pins if pin.below]):
                draft.top = pin.top
        pins = [pin for pin in pins if not pin.below] + below[number]
        right_edge = max(right_edge, x)
        if number == len(rows) - 1:
            pins += legs
        tracks, spans = pack_tracks(pins, twins, spine_x, number % 2 == 1)
        low = row_top + ROW_HEAD
        centres = [low + CHANNEL_MARGIN + TRACK_WIDTH / 2 + order * TRACK_PITCH
                   for order in range(len(tracks))]
        y = low + 2 * CHANNEL_MARGIN + len(tracks) * TRACK_PITCH
        channels.append({"pins": pins, "tracks": tracks, "spans": spans, "centres": centres})

    # Draw the wells
    for x0, y0, x1, y1 in wells.values():
        cell.box("nwell", x0 - 0.1, y0 - 0.35, x1 + 0.1, y1 + 0.1)

    # Draw the hold capacitors above the last channel, with their legs reaching down to it
    top_edge = y
    if caps:
        cap_y = y + 5.0
        x = 1.0
        drawn = []
        for cap in caps:
            x = draw_mim(cell, by_name[cap], x, cap_y, drawn) + 3.0
        for leg, pin in zip(legs, drawn):
            leg.top = pin.top
        right_edge = max(right_edge, x)
        top_edge = cap_y + max(by_name[cap]["l"] for cap in caps) + 0.3

    # Route every channel on its met2 segments
    partner = {a: b for a, b in twins} | {b: a for a, b in twins}
    track_y = {}
    for index, channel in enumerate(channels):
        where = {}
        for row, centre in zip(channel["tracks"], channel["centres"]):
            for net in row:
                where.setdefault(net, []).append(centre)
        for net, ys in where.items():
            track_y.setdefault(net, []).extend((index, centre) for centre in ys)
            low, high = channel["spans"][net]
            for centre in ys:
                cell.box("met2", low, centre - TRACK_WIDTH / 2, high, centre + TRACK_WIDTH / 2)
            centre = ys[0]
            # A twin's stripes reach the higher of the two twins' tracks, so that both carry
            # the same first metal and each crosses the other's track
            reach = max(centre, where[partner[net]][0]) if where.get(partner.get(net)) else centre
            for pin in channel["pins"]:
                if pin.net != net:
                    continue
                if pin.layer == "met1":
                    cell.box("met1", pin.x - STRIPE / 2, pin.top, pin.x + STRIPE / 2, reach + 0.16)
                    cell.box("via1", pin.x - 0.075, centre - 0.075, pin.x + 0.075, centre + 0.075)
                    cell.box("met2", pin.x - 0.16, centre - 0.13, pin.x + 0.16, centre + 0.13)
                else:
                    cell.box("met3", pin.x - 0.2, centre - 0.2, pin.x + 0.2, pin.top + 0.01)
                    cell.box("via2", pin.x - 0.1, centre - 0.1, pin.x + 0.1, centre + 0.1)
                    cell.box("met2", pin.x - 0.185, centre - 0.14, pin.x + 0.185, centre + 0.14)

    # Join the segments of a net with its spine, twins over the same height
    for net, x in spine_x.items():
        ys = [centre for index, centre in track_y[net]]
        reach = ys + ([centre for index, centre in track_y[partner[net]]] if net in partner else [])
        cell.box("met3", x - SPINE_WIDTH / 2, min(reach) - 0.2, x + SPINE_WIDTH / 2, max(reach) + 0.2)
        for yc in ys:
            cell.box("via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
            cell.box("met2", x - 0.185, yc - 0.14, x + 0.185, yc + 0.14)

    # Label the ports on their first segment, or where the row that holds them put them
    for net, x, yc in labels:
        cell.label("met1_label", x, yc, net)
        cell.box("met1_pin", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
    for port in ports:
        if any(net == port for net, x, yc in labels):
            continue
        matches = [net for net in track_y if net.lower() == port.lower()]
        if not matches:
            sys.exit(f"layout: port {port} of {name} has no wire")
        net = matches[0]
        index, centre = track_y[net][0]
        x = channels[index]["spans"][net][0] + 0.3
        cell.label("met2_label", x, centre, port)
        cell.box("met2_pin", x - 0.1, centre - 0.1, x + 0.1, centre + 0.1)

    width = max([right_edge] + [x + 1.0 for x in spine_x.values()])
    count = sum(len(row) for c in channels for row in c["tracks"])
    print(f"layout: {name} drawn, {width:.1f} um by {top_edge:.1f} um, "
          f"{len(devices)} devices, {count} segments, {len(spine_x)} spines")
    return cell


# Trim switch array

STACK_GAP = 0.40
TAP_COLUMN = 1.70
TAP_EVERY = 3
BUS_WIDTH = 0.14
LINE_WIDTH = 0.23
POLY_PAD = 0.135
LI_PAD = 0.175
BUS_REACH = 0.55
BUS_GAP = 1.10
BUS_STUB = 0.60


def square(cell, layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    cell.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def poly_contact(cell, x, y):
    """Contact a poly pad up to metal 1 at (x, y)."""
    square(cell, "poly", x, y, POLY_PAD, 0.165)
    square(cell, "licon", x, y, CONTACT / 2)
    square(cell, "li", x, y, CONTACT / 2, LI_PAD)
    square(cell, "mcon", x, y, CONTACT / 2)
    square(cell, "met1", x, y, 0.145, 0.115)


def via_stack(cell, x, y):
    """A via1 with the metal 1 and metal 2 landings it needs."""
    square(cell, "met1", x, y, 0.16, 0.13)
    square(cell, "via1", x, y, 0.075)
    square(cell, "met2", x, y, 0.13, 0.16)


def column(cell, x, diffusions, low, high):
    """Contact every diffusion of a column and join them with one li1 stripe from low to high."""
    for bottom, top in diffusions:
        for yc in contact_column(LICON_PITCH, bottom + 0.06, top - 0.06):
            square(cell, "licon", x, yc, CONTACT / 2)
    cell.box("li", x - CONTACT / 2, low, x + CONTACT / 2, high)


def switch_groups(devices):
    """Read each transmission-gate group from its switch names, and check its connections
    against the tile, which joins member, D node and gate in one fixed pattern."""
    by_name = {device["name"]: device for device in devices}
    groups = {}
    for device in devices:
        match = re.fullmatch(r"(XSW.*)([A-D])([NP])", device["name"])
        if match:
            groups.setdefault(match.group(1), {})[match.group(2) + match.group(3)] = device
    members = {device["nets"][1]: device for device in devices
               if not re.fullmatch(r"XSW.*[A-D][NP]", device["name"]) and device["nets"][0] == "VSS"
               and device["nets"][2] == "VSS"}
    result = []
    for prefix, switch in groups.items():
        if len(switch) != 8:
            sys.exit(f"layout: group {prefix} has {len(switch)} switches, not 8")
        left, bit, first = switch["AN"]["nets"][:3]
        right = switch["CN"]["nets"][0]
        bit_n = switch["AP"]["nets"][1]
        second = switch["BN"]["nets"][2]
        wanted = {"AN": (left, bit, first), "DN": (right, bit_n, first),
                  "BN": (left, bit_n, second), "CN": (right, bit, second),
                  "AP": (left, bit_n, first), "DP": (right, bit, first),
                  "BP": (left, bit, second), "CP": (right, bit_n, second)}
        for key, nets in wanted.items():
            if tuple(switch[key]["nets"][:3]) != nets:
                sys.exit(f"layout: {switch[key]['name']} does not fit the switch tile")
        if left not in members:
            sys.exit(f"layout: group {prefix} has no member on {left}")
        result.append({"name": prefix, "switch": switch, "left": left, "right": right,
                       "bit": bit, "bit_n": bit_n, "first": first, "second": second,
                       "left_member": members[left], "right_member": members.get(right)})
    for kind in "NP":
        for key in ("w", "l", "model"):
            if len({group["switch"][side + kind][key] for group in result for side in "ABCD"}) != 1:
                sys.exit(f"layout: the switch tile needs one {key} for every {kind} switch")
    return result


def draw_switch_array(cell, row, y0):
    """Draw the switch groups as one row of tiles above the D1 and D2 buses.

    Each tile holds two stacks of two switches sharing their D diffusion, NMOS below and PMOS
    above, with every column of the stack on one net. Return the pins for the channel above,
    the top edge, the right edge and the labels of the buses."""
    groups = row["groups"]
    first = groups[0]["switch"]
    length_n, length_p = first["AN"]["l"], first["AP"]["l"]
    wide = max(length_n, length_p)
    stack = 2 * END_SD + 2 * wide + INNER_SD
    tile = 0.525 + 2 * stack + STACK_GAP + 0.535
    width_n, width_p = first["AN"]["w"], first["AP"]["w"]
    width_m = max(group["left_member"]["w"] for group in groups)
    pins, labels = [], []

    # Heights, from the buses up
    n_low = y0 + 0.30 + BUS_REACH + BUS_GAP
    n_high = n_low + width_n
    bars = [n_high + 0.20 + index * 0.55 for index in range(4)]
    p_low = bars[3] + 0.33 + 0.20
    p_high = p_low + width_p
    bus_first, bus_second = n_low - BUS_REACH - BUS_GAP, n_low - BUS_REACH
    line_y = [bar + 0.165 for bar in bars]
    join_left, join_right = p_high + 0.53, p_high + 1.08
    well_p = (p_low - 0.18, max(p_high + 0.18, p_low + 0.84))
    m_low = max(well_p[1] + 1.27 + 0.18, join_right + 0.40)
    well_m_low = m_low - 0.18
    m_high = m_low + width_m
    rail = m_high + 0.45
    pin_y = rail + 0.45
    top = pin_y + 0.16

    # Tiles and tap columns from the left
    places, taps = [], []
    x = 0.3
    for index, group in enumerate(groups):
        places.append(x)
        x += tile
        if index % TAP_EVERY == 1 and index < len(groups) - 1:
            taps.append(x)
            x += TAP_COLUMN
    right = x

    # Buses
    for net, yc in ((groups[0]["first"], bus_first), (groups[0]["second"], bus_second)):
        cell.box("met1", 0.3, yc - BUS_WIDTH / 2, right, yc + BUS_WIDTH / 2)
        labels.append((net, 0.6, yc))

    # Wells, a rail on VSS and the members' implant
    cell.box("nwell", 0.0, well_p[0], right + 0.3, well_p[1])
    cell.box("nwell", 0.0, well_m_low, right + 0.3, m_high + 0.18)
    cell.box("li", 0.3, rail - CONTACT / 2, right, rail + CONTACT / 2)

    # Runs of tiles on one bit, whose gate lines join
    runs = []
    for index, group in enumerate(groups):
        if runs and runs[-1]["bit"] == group["bit"]:
            runs[-1]["tiles"].append(index)
        else:
            runs.append({"bit": group["bit"], "bit_n": group["bit_n"], "tiles": [index]})

    edges = []
    for index, group in enumerate(groups):
        tx = places[index]
        stacks = (tx + 0.525, tx + 0.525 + stack + STACK_GAP)
        xl, xr = tx + 0.35, stacks[1] + stack + 0.175
        xm = stacks[0] + stack + STACK_GAP / 2
        columns = []
        for sx in stacks:
            columns += [sx + END_SD / 2, sx + END_SD + wide + INNER_SD / 2, sx + stack - END_SD / 2]
        nets = [group["left"], group["first"], group["right"],
                group["left"], group["second"], group["right"]]

        # Diffusions and implants, the shorter gates of a row next to the D column
        for sx in stacks:
            cell.box("diff", sx, n_low, sx + stack, n_high)
            cell.box("diff", sx, p_low, sx + stack, p_high)
        cell.box("nsdm", tx + 0.2, n_low - 0.2, tx + tile - 0.2, n_high + 0.2)
        cell.box("psdm", tx + 0.2, p_low - 0.2, tx + tile - 0.2, p_high + 0.2)
        for kind, low, high in (("N", n_low, n_high), ("P", p_low, p_high)):
            if "lvt" in first["A" + kind]["model"]:
                cell.box("lvtn", stacks[0] - 0.2, low - 0.25, stacks[1] + stack + 0.2, high + 0.25)
        gates = {}
        for kind, length in (("N", length_n), ("P", length_p)):
            gates[kind] = [middle + offset for middle in (columns[1], columns[4])
                           for offset in (-INNER_SD / 2 - length, INNER_SD / 2)]

        # Gates, joined by bars in the gap: the inner pair of each row and the outer pair
        for index in range(4):
            is_outer = index in (0, 3)
            gx = gates["N"][index]
            cell.box("poly", gx, n_low - 0.13, gx + length_n, bars[1 if is_outer else 0] + 0.33)
            gx = gates["P"][index]
            cell.box("poly", gx, bars[2 if is_outer else 3], gx + length_p, p_high + 0.13)
        cell.box("poly", gates["N"][1], bars[0], gates["N"][2] + length_n, bars[0] + 0.33)
        cell.box("poly", gates["P"][1], bars[3], gates["P"][2] + length_p, bars[3] + 0.33)
        for number in (1, 2):
            cell.box("poly", xl - POLY_PAD, bars[number], xr + POLY_PAD, bars[number] + 0.33)
        for xc, number in ((xm, 0), (xl, 1), (xr, 1), (xl, 2), (xr, 2), (xm, 3)):
            poly_contact(cell, xc, line_y[number])
        for xc in (xl, xr):
            cell.box("npc", xc - 0.185, line_y[1] - 0.185, xc + 0.185, line_y[2] + 0.185)
        for number in (0, 3):
            square(cell, "npc", xm, line_y[number], 0.185)

        # Columns: D nodes down to their bus, members up past both joins. The D2 column runs on
        # past its bus, because D2 otherwise carried 0.4 fF less than D1, whose bus is lower.
        for position, (xc, net) in enumerate(zip(columns, nets)):
            diffusions = [(n_low, n_high), (p_low, p_high)]
            if net == group["first"]:
                column(cell, xc, diffusions, bus_first - 0.165, p_high + 0.02)
                square(cell, "mcon", xc, bus_first, CONTACT / 2)
                square(cell, "met1", xc, bus_first, 0.145, 0.115)
            elif net == group["second"]:
                column(cell, xc, diffusions, bus_second - 0.165 - BUS_STUB, p_high + 0.02)
                square(cell, "mcon", xc, bus_second, CONTACT / 2)
                square(cell, "met1", xc, bus_second, 0.145, 0.115)
            else:
                column(cell, xc, diffusions, n_low + 0.06 - 0.08, join_right + 0.165)
                square(cell, "mcon", xc, join_left if net == group["left"] else join_right,
                       CONTACT / 2)
        cell.box("met1", columns[0] - 0.145, join_left - 0.115, columns[3] + 0.145, join_left + 0.115)
        cell.box("met1", columns[2] - 0.145, join_right - 0.115, columns[5] + 0.145, join_right + 0.115)

        # Members above their stacks, an empty node getting the gate wiring without diffusion.
        # Both gates start from the lower join, so that the two nodes of a pair carry the same
        # poly and differ only by their gate length.
        for xc, pad_y, device in ((columns[1], join_left, group["left_member"]),
                                  (columns[4], join_right, group["right_member"])):
            ghost = device is None
            device = device or group["left_member"]
            length = device["l"]
            gate_left = snap(xc - length / 2)
            gate_top = m_low if ghost else m_low + device["w"] + 0.13
            cell.box("poly", gate_left, join_left - 0.165, gate_left + length, gate_top)
            square(cell, "licon", xc, pad_y, CONTACT / 2)
            square(cell, "npc", xc, pad_y, 0.185)
            square(cell, "li", xc, pad_y, 0.165)
            square(cell, "mcon", xc, pad_y, CONTACT / 2)
            if ghost:
                continue
            cell.box("diff", gate_left - END_SD, m_low, gate_left + length + END_SD, m_low + device["w"])
            for sx in (gate_left - END_SD / 2, gate_left + length + END_SD / 2):
                column(cell, sx, [(m_low, m_low + device["w"])], m_low + 0.06 - 0.08,
                       rail + CONTACT / 2)
        cell.box("psdm", tx + 0.2, m_low - 0.2, tx + tile - 0.2, m_high + 0.2)
        edges.append((xl, xr))

    # Gate lines of each run, joined by a metal 2 riser at each end that also leaves for the channel
    for run in runs:
        low = edges[run["tiles"][0]][0]
        high = edges[run["tiles"][-1]][1]
        for yc in line_y:
            cell.box("met1", low - 0.145, yc - LINE_WIDTH / 2, high + 0.145, yc + LINE_WIDTH / 2)
        for xc, net, numbers in ((low, run["bit_n"], (0, 2)), (high, run["bit"], (1, 3))):
            for number in numbers:
                via_stack(cell, xc, line_y[number])
            cell.box("met2", xc - 0.13, line_y[numbers[0]] - 0.16, xc + 0.13, pin_y + 0.16)
            via_stack(cell, xc, pin_y)
            pins.append(Pin(net, xc, pin_y - 0.13))

    # Tap columns: the substrate and the members' well on VSS, the switches' well on VDD18
    for tx in taps:
        vss_x, vdd_x = tx + 0.655, tx + 1.255
        for bottom, kind in ((n_low, "psdm"), (m_low, "nsdm")):
            cell.box("tap", vss_x - TAP_WIDTH / 2, bottom, vss_x + TAP_WIDTH / 2, bottom + 0.42)
            cell.box(kind, vss_x - TAP_WIDTH / 2 - 0.2, bottom - 0.2, vss_x + TAP_WIDTH / 2 + 0.2,
                     bottom + 0.62)
        column(cell, vss_x, [(n_low, n_low + 0.42), (m_low, m_low + 0.42)], n_low - 0.02,
               rail + CONTACT / 2)
        square(cell, "mcon", vss_x, rail, CONTACT / 2)
        square(cell, "met1", vss_x, rail, 0.145, 0.2)
        pins.append(Pin("VSS", vss_x, rail - 0.2))
        cell.box("tap", vdd_x - TAP_WIDTH / 2, p_low, vdd_x + TAP_WIDTH / 2, p_low + 0.42)
        cell.box("nsdm", vdd_x - TAP_WIDTH / 2 - 0.2, p_low - 0.2, vdd_x + TAP_WIDTH / 2 + 0.2,
                 p_low + 0.62)
        column(cell, vdd_x, [(p_low, p_low + 0.42)], p_low - 0.02, p_low + 0.75)
        square(cell, "mcon", vdd_x, p_low + 0.6, CONTACT / 2)
        via_stack(cell, vdd_x, p_low + 0.6)
        cell.box("met2", vdd_x - 0.13, p_low + 0.44, vdd_x + 0.13, pin_y + 0.16)
        via_stack(cell, vdd_x, pin_y)
        pins.append(Pin("VDD18", vdd_x, pin_y - 0.13))
    return pins, top, right, labels


# Latch tile

def latch_devices(devices):
    """Find the latch, its output resets and its D-node resets, and check their connections
    against the tile."""
    by_name = {device["name"]: device for device in devices}
    names = ("XMN1", "XMN2", "XMP1", "XMP2", "XMA", "XMB", "XRSTP", "XRSTN")
    if any(name not in by_name for name in names):
        sys.exit("layout: the latch tile needs " + ", ".join(names))
    found = {name[1:]: by_name[name] for name in names}
    outp, outn, vss = found["MN1"]["nets"][:3]
    first, second = found["MP1"]["nets"][2], found["MP2"]["nets"][2]
    clock = found["MA"]["nets"][1]
    wanted = {"MN1": [outp, outn, vss, vss], "MN2": [outn, outp, vss, vss],
              "MP1": [outp, outn, first, first], "MP2": [outn, outp, second, second],
              "MA": [outp, clock, first, vss], "MB": [outn, clock, second, vss],
              "RSTP": [outp, clock, vss, vss], "RSTN": [outn, clock, vss, vss]}
    for key, nets in wanted.items():
        if found[key]["nets"] != nets:
            sys.exit(f"layout: X{key} does not fit the latch tile")
    if len({found[key]["w"] for key in ("MN1", "MN2", "MA", "MB", "RSTP", "RSTN")}) != 1:
        sys.exit("layout: the latch tile needs one width for every NMOS")
    if len({found[key]["l"] for key in ("MA", "MB", "RSTP", "RSTN")}) != 1:
        sys.exit("layout: the latch tile needs one length for the clocked NMOS")
    if found["MP1"]["w"] != found["MP2"]["w"] or found["MN1"]["l"] != found["MN2"]["l"] \
            or found["MP1"]["l"] != found["MP2"]["l"]:
        sys.exit("layout: the latch pairs must match")
    nets = {"outp": outp, "outn": outn, "vss": vss, "first": first, "second": second,
            "clock": clock}
    return {"kind": "latch", "devices": found, "nets": nets}


def draw_latch(cell, row, y0):
    """Draw the latch as one tile: two cross-coupled inverter pairs with their PMOS in wells on
    D1 and D2, and at each end a chain of the four clocked NMOS halves.

    Every half has its mirror image across the tile's centre, and OUTP and OUTN run on two
    metal 1 lines in the gap between the NMOS and the PMOS. Return the pins (the clock's for the
    channel below, the others for the channel above), the top edge, the right edge and the
    labels of the outputs."""
    found, nets = row["devices"], row["nets"]
    width_n = found["MN1"]["w"] / 2
    width_p = found["MP1"]["w"] / 2
    length_n, length_p = found["MN1"]["l"], found["MP1"]["l"]
    length_c = found["MA"]["l"]
    pins, labels = [], []

    # Heights, from the VSS line up
    vss_y = y0 + 0.30
    bar = y0 + 0.60
    n_low = bar + 0.53
    n_high = n_low + width_n
    low_line, high_line = n_high + 0.45, n_high + 1.00
    line_y = {nets["outp"]: low_line, nets["outn"]: high_line}
    p_low = n_high + 1.45
    p_high = p_low + width_p
    join_y = p_high + 0.35
    pin_y = p_high + 0.75
    top = pin_y + 0.2

    def pin_column(xc, net, low):
        column(cell, xc, [], low, pin_y + 0.165)
        square(cell, "mcon", xc, pin_y, CONTACT / 2)
        square(cell, "met1", xc, pin_y, 0.145, 0.2)
        pins.append(Pin(net, xc, pin_y - 0.2))

    def riser(xc, net, low):
        via_stack(cell, xc, low)
        cell.box("met2", xc - 0.13, low - 0.16, xc + 0.13, pin_y + 0.16)
        via_stack(cell, xc, pin_y)
        pins.append(Pin(net, xc, pin_y - 0.13))

    def substrate_tap(xc):
        cell.box("tap", xc - TAP_WIDTH / 2, n_low, xc + TAP_WIDTH / 2, n_low + 0.42)
        cell.box("psdm", xc - TAP_WIDTH / 2 - 0.2, n_low - 0.2, xc + TAP_WIDTH / 2 + 0.2, n_low + 0.62)
        column(cell, xc, [(n_low, n_low + 0.42)], vss_y - 0.165, n_low + 0.44)
        square(cell, "mcon", xc, vss_y, CONTACT / 2)
        riser(xc, nets["vss"], vss_y)

    def chain(x, contact_right):
        """The clocked halves MA, RSTP, RSTN and MB sharing one diffusion, gates on one bar, with
        the bar's contact at the tile's outer end. Both chains keep one order, D1 on the left,
        as the exchange of sides in the mirror half asks."""
        order = [nets["first"], nets["outp"], nets["vss"], nets["outn"], nets["second"]]
        end = x + 2 * END_SD + 4 * length_c + 3 * INNER_SD
        cell.box("diff", x, n_low, end, n_high)
        gates = [x + END_SD + index * (length_c + INNER_SD) for index in range(4)]
        centres = [x + END_SD / 2] + [gx + length_c + INNER_SD / 2 for gx in gates[:3]] + [end - END_SD / 2]
        for gx in gates:
            cell.box("poly", gx, bar, gx + length_c, n_high + 0.13)
        contact_x = end + 0.6 if contact_right else x - 0.6
        cell.box("poly", min(gates[0], contact_x - POLY_PAD), bar,
                 max(gates[-1] + length_c, contact_x + POLY_PAD), bar + 0.33)
        poly_contact(cell, contact_x, bar + 0.165)
        square(cell, "npc", contact_x, bar + 0.165, 0.185)

        # Take the clock down to the channel below, which is next to the gate bar
        via_stack(cell, contact_x, bar + 0.165)
        square(cell, "met2", contact_x, bar + 0.165, 0.185, 0.14)
        square(cell, "via2", contact_x, bar + 0.165, 0.1)
        pins.append(Pin(nets["clock"], contact_x, bar + 0.165 + 0.19, "met3", below=True))
        for xc, net in zip(centres, order):
            if net == nets["vss"]:
                column(cell, xc, [(n_low, n_high)], vss_y - 0.165, n_high + 0.02)
                square(cell, "mcon", xc, vss_y, CONTACT / 2)
            elif net in line_y:
                column(cell, xc, [(n_low, n_high)], n_low - 0.02, max(line_y.values()) + 0.165)
                square(cell, "mcon", xc, line_y[net], CONTACT / 2)
            else:
                column(cell, xc, [(n_low, n_high)], n_low - 0.02, pin_y + 0.165)
                pin_column(xc, net, n_low - 0.02)
        return end

    def inverter(x, output, gate_net, supply, flip):
        """One half of a latch inverter: PMOS over NMOS on one gate, the output column shared."""
        p_end = x + 2 * END_SD + length_p
        if flip:
            out_x, gate_x, supply_x = x + END_SD / 2, x + END_SD, x + END_SD + length_p + END_SD / 2
            n_gate = gate_x
            pad_x = gate_x + length_p + 0.135
        else:
            supply_x, gate_x, out_x = x + END_SD / 2, x + END_SD, x + END_SD + length_p + END_SD / 2
            n_gate = gate_x + length_p - length_n
            pad_x = gate_x - 0.135
        n_start = x if flip else x + length_p - length_n
        cell.box("diff", x, p_low, p_end, p_high)
        cell.box("psdm", x - 0.125, p_low - 0.125, p_end + 0.125, p_high + 0.125)
        if "lvt" in found["MP1"]["model"]:
            cell.box("lvtn", x - 0.2, p_low - 0.25, p_end + 0.2, p_high + 0.25)
        cell.box("diff", n_start, n_low, n_start + 2 * END_SD + length_n, n_high)
        n_supply_x = (n_start + 2 * END_SD + length_n - END_SD / 2) if flip else n_start + END_SD / 2
        pad_y = line_y[gate_net]
        cell.box("poly", n_gate, n_low - 0.13, n_gate + length_n, pad_y + 0.165)
        cell.box("poly", gate_x, pad_y - 0.165, gate_x + length_p, p_high + 0.13)
        cell.box("poly", pad_x - POLY_PAD, pad_y - 0.165, pad_x + POLY_PAD, pad_y + 0.165)
        poly_contact(cell, pad_x, pad_y)
        square(cell, "npc", pad_x, pad_y, 0.185)
        column(cell, out_x, [(n_low, n_high), (p_low, p_high)], n_low - 0.02, p_high + 0.02)
        square(cell, "mcon", out_x, line_y[output], CONTACT / 2)
        column(cell, n_supply_x, [(n_low, n_high)], vss_y - 0.165, n_high + 0.02)
        square(cell, "mcon", n_supply_x, vss_y, CONTACT / 2)
        column(cell, supply_x, [(p_low, p_high)], p_low - 0.02, join_y + 0.085)
        return p_end, supply_x

    def well_tap(xc, supply_x):
        cell.box("tap", xc - TAP_WIDTH / 2, p_low, xc + TAP_WIDTH / 2, p_low + 0.42)
        cell.box("nsdm", xc - TAP_WIDTH / 2 - 0.2, p_low - 0.2, xc + TAP_WIDTH / 2 + 0.2, p_low + 0.62)
        column(cell, xc, [(p_low, p_low + 0.42)], p_low - 0.02, join_y + 0.085)
        cell.box("li", min(xc, supply_x) - CONTACT / 2, join_y - 0.085,
                 max(xc, supply_x) + CONTACT / 2, join_y + 0.085)

    def half(x, output, gate, well, flip, tap_left):
        """One inverter half with its well tap on one side; return the right edge of its well."""
        if tap_left:
            tap_x = x + TAP_WIDTH / 2
            end, supply = inverter(x + TAP_WIDTH + 0.4, output, gate, well, flip)
        else:
            end, supply = inverter(x, output, gate, well, flip)
            tap_x = end + 0.4 + TAP_WIDTH / 2
            end = tap_x + TAP_WIDTH / 2
        well_tap(tap_x, supply)
        pin_column(supply, well, join_y)
        return end

    # Left end: substrate tap, clocked chain, then the pair halves A B A B. The right half is the
    # left half's mirror image with the sides exchanged, so D1 and OUTP see what D2 and OUTN see.
    # The mirror image A B B A, with the B halves inside, put 0.15 fF more between D1 and OUTP
    # than between D2 and OUTN, which read as 1.7 mV of trip at 27 C (core bench, extracted).
    x = 0.5
    substrate_tap(x)
    line_start = x + 1.2
    x = chain(line_start, False) + 0.6

    # Inverter halves, each in its own well with its tap at the tile's outer side
    a_side = (nets["outp"], nets["outn"], nets["first"])
    b_side = (nets["outn"], nets["outp"], nets["second"])
    halves = [(a_side, False, False), (b_side, True, False), (a_side, False, True), (b_side, True, True)]
    well_gap = 0.18 + 1.27 + 0.18
    wells = []
    for index, (side, flip, tap_left) in enumerate(halves):
        if index == 2:
            # Swap the output lines at the centre, so that each output spends half its length on each
            twist = x - 0.18 - 1.27 / 2
            line_y = {nets["outp"]: high_line, nets["outn"]: low_line}
        end = half(x, *side, flip, tap_left)
        wells.append((x, end))
        x = end + well_gap
    x = end + 0.6

    x = chain(x, True) + 1.2
    substrate_tap(x)
    right = x + 0.5

    # Wells, implants, the VSS line and the output lines
    for low, high in wells:
        cell.box("nwell", low - 0.18, p_low - 0.18, high + 0.18, p_high + 0.18)
    cell.box("nsdm", 1.05, n_low - 0.2, right - 1.05, n_high + 0.2)
    cell.box("met1", 0.3, vss_y - 0.115, right, vss_y + 0.115)
    line_end = right - line_start + 0.5
    cell.box("met1", line_start, low_line - 0.115, twist - 0.6, low_line + 0.115)
    cell.box("met1", line_start, high_line - 0.115, twist + 0.115, high_line + 0.115)
    cell.box("met1", twist - 0.115, low_line - 0.115, line_end, low_line + 0.115)
    cell.box("met1", twist + 0.6, high_line - 0.115, line_end, high_line + 0.115)
    cell.box("met1", twist - 0.115, low_line - 0.115, twist + 0.115, high_line + 0.115)
    via_stack(cell, twist - 0.6, low_line)
    via_stack(cell, twist + 0.6, high_line)
    cell.box("met2", twist - 0.73, low_line - 0.16, twist - 0.47, high_line + 0.13)
    cell.box("met2", twist - 0.73, high_line - 0.13, twist + 0.73, high_line + 0.13)
    labels.append((nets["outp"], line_start + 0.5, low_line))
    labels.append((nets["outn"], line_start + 0.5, high_line))
    return pins, top, right, labels


# Placement tables, rows from the bottom

def comparator_rows(devices):
    """Rows of the comparator, which name every device, so the netlist only sizes them."""
    quad_a = [["XINP1", "XRAMPP1", "XRAMPP2", "XINP2"], ["XRAMPP3", "XINP3", "XINP4", "XRAMPP4"]]
    quad_b = [["XINN1", "XRAMPN1", "XRAMPN2", "XINN2"], ["XRAMPN3", "XINN3", "XINN4", "XRAMPN4"]]
    rows = [
        {"kind": "n", "finger": 4.0, "items": [
            "XCLKBN", "XCLKDN", "XCLKEN", "XSRPN", "XDRPN", "XDRNN", "XSRNN"]},
        {"kind": "p", "finger": 5.0, "items": [
            "XCLKBP", "XCLKDP", "XCLKEP", "XSRPP", "XDRPP", "XDRNP", "XSRNP",
            "XTAILA/2", "XTAILA/2", "XSWA", "XKEEPA", "XKEEPB", "XSWB", "XTAILB/2", "XTAILB/2",
            "XBIAS", "XBIASCAP"],
         "match": {"XTAILA": "XBIAS", "XTAILB": "XBIAS"}},
        latch_devices(devices),
    ]
    for level in range(2):
        items = ["dummy:XINP1@A"] + [f"{name}@A" for name in quad_a[level]] + ["dummy:XINP1@A", "|"]
        items += ["dummy:XINN1@B"] + [f"{name}@B" for name in quad_b[level]] + ["dummy:XINN1@B"]
        rows.append({"kind": "p", "finger": 4.0, "items": items, "rail": ["source_a", "source_b"],
                     "keep": {"source_a": "right", "source_b": "left"}})
    return rows


def trim_rows(devices):
    """Rows of the trim array: the switch tiles with their members at the bottom, then the
    control inverters, NMOS and PMOS."""
    groups = switch_groups(devices)
    placed = {device["name"] for group in groups for device in group["switch"].values()}
    placed |= {group["left_member"]["name"] for group in groups}
    placed |= {group["right_member"]["name"] for group in groups if group["right_member"]}
    control = [device for device in devices if device["name"] not in placed]
    table = [{"kind": "tiles", "groups": groups},
             {"kind": "n", "finger": 2.0, "items": [d["name"] for d in control if "nfet" in d["model"]]},
             {"kind": "p", "finger": 2.0, "items": [d["name"] for d in control if "pfet" in d["model"]]}]
    return table


TWINS = {"comparator": [("D1", "D2"), ("ramp_p", "ramp_n"), ("INP", "INN")], "trim": []}


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, table in (("comparator", comparator_rows), ("trim", trim_rows)):
        source = os.path.join(ROOT, "spice", f"{name}.spice")
        subckt, ports, devices = read_subckt(source)
        rows = table(devices)
        caps = [d["name"] for d in devices if d["model"].startswith("sky130_fd_pr__cap_mim")]
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout, subckt, devices, rows, caps, ports, TWINS[name])
        layout.write(os.path.join(OUT, f"{name}.gds"))
        print(f"layout: wrote build/layout/{name}.gds")


if __name__ == "__main__":
    main()
