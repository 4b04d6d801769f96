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
    "met2_label": (69, 5), "met2_pin": (69, 16),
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
TRACK_WIDTH = 0.30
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
        elif head.startswith("c") and line.split()[0].upper().startswith("CW"):
            continue
        else:
            sys.exit(f"layout: cannot draw the line '{line}' of {path}")
    if name is None:
        sys.exit(f"layout: no subcircuit in {path}")
    return name, ports, devices


def write_lvs_copy(path, target):
    """Copy a schematic without its wire-estimate capacitors, which a drawn cell replaces."""
    with open(path) as handle:
        kept = [line for line in handle if not re.match(r"^\s*CW", line, re.I)]
    with open(target, "w") as handle:
        handle.writelines(kept)


# Shapes

class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.mirror = None

    def mx(self, x):
        return x if self.mirror is None else self.mirror - x

    def box(self, layer, x0, y0, x1, y1):
        scale = 1 / self.layout.dbu
        x0, x1 = self.mx(x0), self.mx(x1)
        box = db.Box(round(snap(min(x0, x1)) * scale), round(snap(min(y0, y1)) * scale),
                     round(snap(max(x0, x1)) * scale), round(snap(max(y0, y1)) * scale))
        self.cell.shapes(self.index[layer]).insert(box)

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
    def __init__(self, net, x, top, layer="met1"):
        self.net, self.x, self.top, self.layer = net, x, top, layer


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
    pins.append(Pin(net, cell.mx(x), mcons[0] - CONTACT / 2 - 0.06))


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


def draw_mos(cell, device, share, fingers, x, y, pins, dummy_net=None, tap=True, mirror=False):
    """Draw a MOS, diffusion's lower left corner at (x, y), with a body tap on its right.

    A mirrored device keeps the same footprint with its gate contact and tap on the other side.
    """
    drain, gate, source, body = device["nets"]
    if dummy_net:
        drain = gate = source = body = dummy_net
    model = device["model"]
    is_p = "pfet" in model
    length = device["l"]
    fingers, finger = finger_plan(device["w"] * share, fingers)
    width = 2 * END_SD + fingers * length + (fingers - 1) * INNER_SD
    top = y + finger
    right = x + width + (TAP_GAP + TAP_WIDTH + 0.2 if tap else 0.2)
    if mirror:
        cell.mirror = (x - GATE_LEFT) + right

    # Diffusion and implants, which a ghost leaves out
    ghost = device.get("ghost", False)
    if not ghost:
        cell.box("diff", x, y, x + width, top)
        cell.box("psdm" if is_p else "nsdm", x - 0.2, y - 0.2, x + width + 0.2, top + 0.2)
    if "lvt" in model and not ghost:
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
    pins.append(Pin(gate, cell.mx(contact_x), contact_y - half - 0.06))

    # Source and drain stripes, source first
    for index, centre in enumerate(sd_centres(x, fingers, length) if not ghost else []):
        stripe(cell, centre, y, top, pins, source if index % 2 == 0 else drain)

    if not tap:
        cell.mirror = None
        return {"left": x - GATE_LEFT, "right": x + width + 0.2, "top": bar_high}

    # Body tap
    tap_x = x + width + TAP_GAP
    tap_top = y + max(finger, 0.42)
    cell.box("tap", tap_x, y, tap_x + TAP_WIDTH, tap_top)
    cell.box("nsdm" if is_p else "psdm", x + width + 0.2, y - 0.2,
             tap_x + TAP_WIDTH + 0.2, tap_top + 0.2)
    stripe(cell, tap_x + TAP_WIDTH / 2, y, tap_top, pins, body)
    cell.mirror = None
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
    """Resolve placement items to (device, share, dummy net, well tag, mirrored), and check
    that every device of the netlist is drawn exactly once."""
    by_name = {device["name"]: device for device in devices}
    drawn = {name: 0.0 for name in by_name}
    resolved = []
    for row in rows:
        items = []
        for item in row["items"]:
            if item == "|":
                items.append(WELL_GAP)
                continue
            well = None
            mirror = item.endswith("~")
            item = item.rstrip("~")
            if "@" in item:
                item, well = item.split("@")
            dummy = item.startswith("dummy:")
            ghost = item.startswith("ghost:")
            name = item[6:] if dummy or ghost else item
            if ghost:
                name, node = name.split("=")
            share = 1.0
            if "/" in name:
                name, parts = name.split("/")
                share = 1.0 / int(parts)
            if name not in by_name:
                print(f"layout: {name} is in the placement but not in the netlist, skipped")
                continue
            device = by_name[name]
            if ghost:
                drain, gate, source, body = device["nets"]
                device = dict(device, nets=[drain, node, source, body], ghost=True)
            elif not dummy:
                drawn[name] += share
            items.append((device, share, device["nets"][3] if dummy else None, well, mirror))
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
            row["items"] += [WELL_GAP, (device, 1.0, None, None, False)]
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
    for item in row["items"]:
        if isinstance(item, float):
            plans.append(None)
            continue
        device, share, dummy_net, tag, mirror = item
        fingers = max(1, math.ceil(device["w"] * share / row["finger"] - 1e-9))
        count, finger = finger_plan(device["w"] * share, fingers)
        width = 2 * END_SD + count * device["l"] + (count - 1) * INNER_SD
        is_p = "pfet" in device["model"]
        key = (tag or dummy_net or device["nets"][3]) if is_p else "n"
        plans.append({"fingers": fingers, "finger": finger, "width": width, "key": key,
                      "mirror": mirror})
    ceiling = max(plan["finger"] for plan in plans if plan)
    keys = [plan["key"] if plan else None for plan in plans] + [None]

    last_tap = x
    for position, item in enumerate(row["items"]):
        if isinstance(item, float):
            x += item
            previous = None
            group += 1
            continue
        device, share, dummy_net, tag, mirror = item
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

        # Part two gate ends or two taps that face each other, where the orientation changes
        before = plans[position - 1] if position > 0 else None
        if before and before["mirror"] != mirror:
            x += 0.45 if before["mirror"] else 0.25

        # Tap the last device of a run, and any device after which the next would end
        # more than 12 um from the last tap, which keeps every diffusion within LU.2 and LU.3
        if position == 0 or keys[position - 1] != keys[position]:
            last_tap = x
        following = plans[position + 1] if position + 1 < len(plans) else None
        reach = x + plan["width"] + 2.5 + (following["width"] if following else 0)
        tap = keys[position + 1] != keys[position] or reach - last_tap > 12.0

        # Tap a mirrored device where its run starts instead, so a mirrored group matches its original
        if mirror:
            tap = before is None or keys[position - 1] != keys[position] or not before["mirror"]
        elif following and following["mirror"] and keys[position + 1] == keys[position]:
            tap = True
        bottom = base + ceiling - plan["finger"]
        shape = draw_mos(cell, device, share, plan["fingers"], x, bottom, pins, dummy_net, tap, mirror)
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
    return pins, row_top, x


def place_spines(channel_pins, twins, legs, middles):
    """Give each net found in more than one channel a met3 spine near the middle of its pins."""
    found = {}
    for index, pins in enumerate(channel_pins):
        nets = {pin.net for pin in pins}
        for net in nets:
            found.setdefault(net, set()).add(index)

    spine_x, blocked = {}, []

    def free(x, reach=SPINE_PITCH):
        return (x > 0 and all(abs(x - other) >= reach for other in spine_x.values())
                and all(abs(x - centre) >= 4 * SPINE_PITCH for centre in blocked)
                and all(abs(x - leg) >= 2.0 for leg in legs))

    def middle(nets):
        xs = sorted(pin.x for pins in channel_pins for pin in pins if pin.net in nets)
        return snap(xs[len(xs) // 2])

    # Set the spines of a twin pair side by side, with nothing between them but their middle net
    for first, second in twins:
        if len(found.get(first, ())) < 2 or len(found.get(second, ())) < 2:
            continue
        wanted = middle((first, second))
        for step in range(400):
            x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            if free(x, 4 * SPINE_PITCH) and free(x - SPINE_PITCH) and free(x + SPINE_PITCH):
                spine_x[first], spine_x[second] = x - SPINE_PITCH, x + SPINE_PITCH
                blocked.append(x)
                between = middles.get((first, second))
                if between and len(found.get(between, ())) > 1 and between not in spine_x:
                    spine_x[between] = x
                break
        else:
            sys.exit(f"layout: no room for the spines of {first} and {second}")
    for net in sorted(found, key=lambda n: (-len(found[n]), n)):
        if len(found[net]) < 2 or net in spine_x:
            continue
        wanted = middle((net,))
        for step in range(400):
            x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            if free(x):
                spine_x[net] = x
                break
        else:
            sys.exit(f"layout: no room for the spine of {net}")
    return spine_x


def pack_tracks(pins, twins, spine_x, mates=(), flip=False, middles=None):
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

    # Keep both members of a mirrored pair on one track at the bottom, so that they have the
    # same neighbours and short stripes
    rows = []
    placed = set()
    for first, second in mates:
        if first not in nets or second not in nets:
            continue
        for row in rows:
            if fits(first, row) and fits(second, row + [first]):
                row += [first, second]
                break
        else:
            rows.append([first, second])
        placed |= {first, second}

    # Twin pairs next, with a free track on each side of each member. Their order alternates
    # from channel to channel, so that what one member gains in one the other gains in the next.
    pairs = [pair for pair in twins if pair[0] in nets and pair[1] in nets]
    for first, second in pairs:
        union = [min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1])]
        spans[first] = spans[second] = union
    placed |= {net for pair in pairs for net in pair}
    for first, second in pairs:
        if flip:
            first, second = second, first

        # Run a net that kicks both members, such as their reset clock, exactly between them
        middle = (middles or {}).get((first, second)) or (middles or {}).get((second, first))
        if middle in nets and middle not in placed:
            placed.add(middle)
            rows += [[], [first], [], [middle], [], [second], []]
        else:
            rows += [[], [first], [], [], [second], []]

    # Pack the rest by left edge, nets fed from below first and met3 legs from above last
    below = [net for net in nets - placed if any(p.net == net and p.layer == "met1" for p in pins)]
    above = sorted(nets - placed - set(below))
    for group in (below, above):
        start = len(rows)
        for net in sorted(group, key=lambda n: (spans[n][0], n)):
            for row in rows[start:]:
                if fits(net, row):
                    row.append(net)
                    break
            else:
                rows.append([net])
    return rows, spans


def build(layout, name, devices, rows, caps, ports, twins=(), mates=(), middles=None):
    cell = Cell(layout, name)
    rows = expand(rows, devices)
    by_name = {device["name"]: device for device in devices}

    # Find every pin's place first on a scratch cell, since pins do not move with the row height
    scratch = Cell(db.Layout(), "scratch")
    channel_pins = [draw_row(scratch, row, number, 0.0, {})[0] for number, row in enumerate(rows)]
    legs = []
    x = 1.0
    for cap in caps:
        x = draw_mim(scratch, by_name[cap], x, 0.0, legs) + 3.0
    channel_pins[-1] += legs
    spine_x = place_spines(channel_pins, twins, [leg.x for leg in legs], middles or {})

    # Draw the device rows, each with its channel above
    channels = []
    wells = {}
    y = 0.0
    right_edge = 0.0
    for number, row in enumerate(rows):
        pins, row_top, x = draw_row(cell, row, number, y, wells)
        right_edge = max(right_edge, x)
        if number == len(rows) - 1:
            pins += legs
        tracks, spans = pack_tracks(pins, twins, spine_x, mates, number % 2 == 1, middles)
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
            for pin in channel["pins"]:
                if pin.net != net:
                    continue
                if pin.layer == "met1":
                    cell.box("met1", pin.x - STRIPE / 2, pin.top, pin.x + STRIPE / 2, centre + 0.16)
                    cell.box("via1", pin.x - 0.075, centre - 0.075, pin.x + 0.075, centre + 0.075)
                else:
                    cell.box("met3", pin.x - 0.2, centre - 0.2, pin.x + 0.2, pin.top + 0.01)
                    cell.box("via2", pin.x - 0.1, centre - 0.1, pin.x + 0.1, centre + 0.1)

    # Join the segments of a net with its spine, twins over the same height
    for net, x in spine_x.items():
        ys = [centre for index, centre in track_y[net]]
        reach = ys + ([centre for index, centre in track_y[partner[net]]] if net in partner else [])
        cell.box("met3", x - SPINE_WIDTH / 2, min(reach) - 0.2, x + SPINE_WIDTH / 2, max(reach) + 0.2)
        for yc in ys:
            cell.box("via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)

    # Label the ports on their first segment
    for port in ports:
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


# Placement tables, rows from the bottom

def comparator_rows(devices):
    """Rows of the comparator, which name every device, so the netlist only sizes them."""
    quad_a = [["XINP1", "XRAMPP1", "XRAMPP2", "XINP2"], ["XRAMPP3", "XINP3", "XINP4", "XRAMPP4"]]
    quad_b = [["XINN1", "XRAMPN1", "XRAMPN2", "XINN2"], ["XRAMPN3", "XINN3", "XINN4", "XRAMPN4"]]
    latch = [["XMP1/2", "XMP2/2", "XMN1/2", "XMN2/2", "XMA/2", "XMB/2", "XRSTP/2", "XRSTN/2"],
             ["XMP2/2", "XMP1/2", "XMN2/2", "XMN1/2", "XMB/2", "XMA/2", "XRSTN/2", "XRSTP/2"]]
    rows = [
        {"kind": "n", "finger": 4.0, "items": [
            "XCLKBN", "XCLKDN", "XCLKEN", "XSRPN", "XDRPN", "XDRNN", "XSRNN"]},
        {"kind": "p", "finger": 5.0, "items": [
            "XCLKBP", "XCLKDP", "XCLKEP", "XSRPP", "XDRPP", "XDRNP", "XSRNP",
            "XBIAS", "XBIASCAP", "XTAILA", "XTAILB", "XSWA", "XSWB", "XKEEPA", "XKEEPB"]},
    ]
    for level in range(2):
        items = ["dummy:XINP1@A"] + [f"{name}@A" for name in quad_a[level]] + ["dummy:XINP1@A", "|"]
        items += latch[level] + ["|"]
        items += ["dummy:XINN1@B"] + [f"{name}@B" for name in quad_b[level]] + ["dummy:XINN1@B"]
        rows.append({"kind": "p", "finger": 4.0, "items": items})
    return rows, []


def trim_rows(devices):
    """Rows of the trim array, built from the switch names, which end in a side (A to D) and
    a type (N or P) after the name of their group."""
    by_name = {device["name"]: device for device in devices}
    groups = {}
    for device in devices:
        match = re.fullmatch(r"(XSW.*)([A-D])([NP])", device["name"])
        if match:
            groups.setdefault(match.group(1), {})[match.group(2) + match.group(3)] = device["name"]
    member = {device["nets"][1]: device["name"] for device in devices
              if device["name"] not in {name for group in groups.values() for name in group.values()}}

    # Mirror each group about the line between its members, with the NMOS switches next to the
    # members, whose wells are on VSS, and the PMOS switches outside
    rows, mates = [], []
    for switches in groups.values():
        left_net = by_name[switches["AN"]]["nets"][0]
        right_net = by_name[switches["CN"]]["nets"][0]
        left = [switches[key] for key in ("AP", "BP", "AN", "BN") if key in switches]
        left += [member[left_net]] if left_net in member else []
        right = [member[right_net]] if right_net in member else []

        # Give an empty node the gate wiring of the member it stands against, drawn without
        # diffusion, so that a swung member's step is its gate alone
        if not right and left_net in member:
            right = [f"ghost:{member[left_net]}={right_net}"]
        right += [switches[key] for key in ("CN", "DN", "CP", "DP") if key in switches]
        rows.append(left + [name + "~" for name in right])
        mates.append((left_net, right_net))

    # Four rows of groups, so that the twin order alternates evenly
    size = math.ceil(len(rows) / 4)
    placed = {name.rstrip("~") for items in rows for name in items if not name.startswith("ghost:")}
    control = [device for device in devices if device["name"] not in placed]
    table = [{"kind": "n", "finger": 2.0, "items": [d["name"] for d in control if "nfet" in d["model"]]},
             {"kind": "p", "finger": 2.0, "items": [d["name"] for d in control if "pfet" in d["model"]]}]
    for start in range(0, len(rows), size):
        table.append({"kind": "p", "finger": 2.0,
                      "items": [name for items in rows[start:start + size] for name in items]})
    return table, mates


TWINS = {"comparator": [("OUTP", "OUTN"), ("D1", "D2"), ("ramp_p", "ramp_n")], "trim": [("D1", "D2")]}
MIDDLES = {"comparator": {("OUTP", "OUTN"): "clkb"}, "trim": {}}


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, table in (("comparator", comparator_rows), ("trim", trim_rows)):
        source = os.path.join(ROOT, "spice", f"{name}.spice")
        subckt, ports, devices = read_subckt(source)
        rows, mates = table(devices)
        caps = [d["name"] for d in devices if d["model"].startswith("sky130_fd_pr__cap_mim")]
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout, subckt, devices, rows, caps, ports, TWINS[name], mates, MIDDLES[name])
        layout.write(os.path.join(OUT, f"{name}.gds"))
        write_lvs_copy(source, os.path.join(OUT, f"{name}.spice"))
        print(f"layout: wrote build/layout/{name}.gds")


if __name__ == "__main__":
    main()
