"""Bias layout"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from layout.kit import (IMPLANTS, VIA1, VIA2, WiredCanvas, cap_mim_m3_1, mos_device, res_high_po,  # noqa: E402
                        schematic_devices, tap_strip)

GDS = pathlib.Path("build/gds/aurim_bias.gds")
NETLIST = pathlib.Path("spice/aurim_bias.spice")

# Every length below is in nm. Rows run from the bottom up, each row's devices left to right, with the
# row's kind and widest finger. The beta multiplier's copies sit A A B A A between dummies, and its
# resistors in one row between dummies, at the right end of the row of N2's copies.
ROWS = (
    ("nfet", 12000, ("XDUMMY_N1_LEFT", "XN1A", "XN1B", "XN2", "XN1C", "XN1D", "XDUMMY_N1_RIGHT")),
    ("nfet", 12000, ("XB1", "XQ3", "XS3", "XA5", "XE1", "XV1", "XV2",
                     "XDUMMY_R_LEFT", "XR1", "XR2", "XR3", "XR4", "XDUMMY_R_RIGHT")),
    ("pfet", 8000, ("XK5", "XW1", "XG1", "XP1", "XP2", "XE2", "XA1", "XA7", "XF1", "XT1", "XT2")),
    ("pfet", 4000, ("XS1", "XS2", "XK1", "XK2", "XG2", "XI1P", "XI2P", "XS4", "XD1", "XD4", "XD5", "XQ1", "XQ2",
                    "XK4", "XK6", "XK7", "XK11", "XE4", "XE3", "XW4", "XW6", "XW7", "XW8", "XW9", "XA2", "XA9",
                    "XA10", "XA11", "XRDY2")),
    ("nfet", 4000, ("XI1N", "XI2N", "XS5", "XS6", "XD2", "XD3", "XK3", "XK8", "XK9", "XK10", "XK12", "XW2", "XW3",
                    "XW5", "XW10", "XW11", "XW12", "XA3", "XA4", "XA6", "XA8", "XE5", "XRDY1")),
)

# Capacitors at the right end over the rows, as (column from the right, bottom edge)
CAPACITORS = ("XC4", "XC1", "XC2", "XC3")
CAPACITOR_PLACES = {"XC4": (0, 2000), "XC1": (0, 30000), "XC2": (1, 34000), "XC3": (1, 42500)}
CAPACITOR_GAP = 3500
TAB = 2200

# Row geometry, upwards from the diffusions' bottom edge
TAP = (-910, -500)
IMPLANT_SPLIT = -250
DEVICE_GAP = 300
CHANNEL_GAP = 500
TRACK_PITCH = 560
TRACK_GAP = 600
ROW_GAP = 400

# Resistors: lower heads 0.5 um above the row, bodies at a fixed pitch, 2 um from the transistors
RESISTOR_LIFT = 500
RESISTOR_HEAD = 2080
RESISTOR_PITCH = 2500
RESISTOR_GAP = 2000
LEG = (500, 900)

# Rail trunks left of the rows, and the risers of the other nets over the rows, clear of the capacitors
TRUNKS = {"VSS": -1500, "VDDA": -2500}
TRUNK_HALF = 300
RISER_PITCH = 1000
RISER_CLEARANCE = 1500

# Bias lines whose ripple the array and the fold copy into LOAD, each on the top of its channels between two
# tracks of the rail that it must follow, and with no riser beside its own
QUIET = {"VCASN": "VSS", "VCASP": "VDDA"}

PORTS = ("PD", "TRACK", "VCASN", "VCASP", "IBIAS", "PD_BUF", "PD_B", "CLAMP", "RDY", "SENSE", "VBP", "HOLD",
         "VDDA", "VSS")


def devices():
    """Devices of the schematic as {name: (model, nets, width, length)}, sizes in nm."""
    return schematic_devices(NETLIST)


def via_stack(canvas, net, x, y1, y2, from_met1):
    """Drop a line's end at y1..y2 onto the met3 trunk centred at x."""
    middle = (y1 + y2) // 2
    canvas.on(net)
    if from_met1:
        canvas.cuts("via", x - 200, middle - 75, x + 200, middle + 75, VIA1)
    canvas.box("met2", x - 285, middle - 160, x + 285, middle + 160)
    canvas.cuts("via2", x - 100, middle - 100, x + 100, middle + 100, VIA2)

def terminal_nets(model, nets):
    """A device's nets without its body: a transistor's drain, gate and source, a resistor's ends, a capacitor's plates."""
    return nets[:2] if "res_high_po" in model else nets[:3]


# Transistors

def finger_split(width, widest):
    """Finger count and finger width, on the 5 nm grid, of a device."""
    count = math.ceil(width / widest)
    return count, round(width / count / 5) * 5


def transistor(canvas, name, kind, entry, widest, x, y):
    """Draw one device with its label; returns its terminals as (net, met1 box, is_gate) and its right edge."""
    model, nets, width, length = entry
    if kind not in model:
        raise ValueError(f"{name} is a {model}, not a {kind}")
    drain, gate, source = nets[:3]
    count, finger = finger_split(width, widest)
    columns, gate_box, right = mos_device(canvas.on(source), kind, x, y, count, finger, length)
    canvas.label(name, (x + right) // 2, y + finger // 2, "text")
    terminals = []
    for source_box, drain_box in columns:
        terminals += [(source, source_box, False), (drain, drain_box, False)]
    terminals.append((gate, gate_box, True))
    for net, box, _ in terminals:
        canvas.retag(box, net)
    return terminals, right


# Resistors

def resistor_group(canvas, names, table, rail, x, y, rail_top):
    """Draw a row of res_high_po bodies with their labels, joined head to head in met1.

    Each body is turned so that the net that it shares with its left neighbour sits on the same level.
    Heads on the rail's net go down to it, or round a dummy at the group's end by a leg; the other
    nets that leave the group are returned as (net, met1 box, False).
    """
    levels = {"lower": [], "upper": []}
    previous = None
    for index, name in enumerate(names):
        model, nets, width, length = table[name]
        if "res_high_po" not in model:
            raise ValueError(f"{name} is a {model}, not a res_high_po")
        low, high = nets[1], nets[0]
        if previous and (high == previous[0] or low == previous[1]):
            low, high = high, low
        body_x = x + index * RESISTOR_PITCH
        lower, upper = res_high_po(canvas.on(None), body_x, y + RESISTOR_LIFT + RESISTOR_HEAD, width, length,
                                   RESISTOR_HEAD)
        canvas.label(name, body_x + width // 2, y + RESISTOR_LIFT + RESISTOR_HEAD + length // 2, "text")
        canvas.retag(lower, low)
        canvas.retag(upper, high)
        levels["lower"].append((low, lower))
        levels["upper"].append((high, upper))
        previous = (low, high)

    # Join equal neighbours on each level
    uses = {}
    for model, nets, *_ in table.values():
        for net in terminal_nets(model, nets):
            uses[net] = uses.get(net, 0) + 1
    leaving = []
    last = len(names) - 1
    for level, heads in levels.items():
        start = 0
        while start <= last:
            end = start
            while end < last and heads[end + 1][0] == heads[start][0]:
                end += 1
            net = heads[start][0]
            first, final = heads[start][1], heads[end][1]
            bar = (first[0], first[1], final[2], first[1] + 600) if level == "lower" else \
                (first[0], final[3] - 600, final[2], final[3])
            canvas.on(net).box("met1", *bar)
            ends = end - start + 1
            if net == rail and level == "lower":
                for _, head in heads[start:end + 1]:
                    canvas.box("met1", head[0], rail_top - 100, head[2], head[1] + 100)
            elif net == rail and start == 0:
                canvas.box("met1", x - LEG[1], bar[1], bar[2], bar[3])
                canvas.box("met1", x - LEG[1], rail_top - 100, x - LEG[0], bar[3])
            elif net == rail and end == last:
                edge = x + last * RESISTOR_PITCH + table[names[last]][2]
                canvas.box("met1", bar[0], bar[1], edge + LEG[1], bar[3])
                canvas.box("met1", edge + LEG[0], rail_top - 100, edge + LEG[1], bar[3])
            elif uses[net] > ends:
                if level == "lower":
                    raise ValueError(f"{net} leaves the resistors from a lower head")
                leaving.append((net, first, False))
            start = end + 1
    right = x + last * RESISTOR_PITCH + table[names[last]][2] + LEG[1]
    return leaving, right


# Rows

def place_row(canvas, kind, widest, names, table, y):
    """Draw one row's devices, tap strip, implant and well from y; returns its terminals and its rail."""
    rail = "VDDA" if kind == "pfet" else "VSS"
    terminals = []
    x = 0
    mos_right = 0
    resistors = [name for name in names if "res_high_po" in table[name][0]]
    for name in names:
        if name in resistors:
            continue
        found, x = transistor(canvas, name, kind, table[name], widest, x, y)
        terminals += found
        mos_right = x
        x += DEVICE_GAP
    right = mos_right
    if resistors:
        leaving, right = resistor_group(canvas, resistors, table, rail, mos_right + RESISTOR_GAP + LEG[1], y,
                                        y + TAP[1] - 120)
        terminals += leaving

    # Tap strip, implant and well
    tap = tap_strip(canvas.on(rail), kind, 0, right, y + TAP[0], y + TAP[1])
    canvas.box(IMPLANTS[kind][0], -125, y + IMPLANT_SPLIT, mos_right + 125, y + widest + 125)
    if kind == "pfet":
        canvas.box("nwell", -400, y + TAP[0] - 400, right + 400, y + widest + 400)

    # Terminals on the rail straight down to it
    channel = []
    for net, box, _ in terminals:
        if net == rail:
            canvas.on(net).box("met1", box[0], tap[3] - 100, box[2], box[1] + 100)
        else:
            channel.append((net, box))
    return channel, (rail, tap), right


def channel_slots(spans):
    """Give each net's span a track, the lowest whose other spans end a track gap before it begins."""
    slots = []
    landing = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(slots):
            if end + TRACK_GAP <= low:
                slots[index] = high
                landing[net] = index
                break
        else:
            slots.append(high)
            landing[net] = len(slots) - 1
    return landing, len(slots)


def draw_channel(canvas, channel, y, widest, risers):
    """Draw the tracks above a row and the stubs up to them; returns the channel's top and the risers' landings."""
    spans = {}
    for net, box in channel:
        middle = (box[0] + box[2]) // 2
        low, high = spans.get(net, (middle - 300, middle + 300))
        spans[net] = (min(low, middle - 300), max(high, middle + 300))
    for net, (low, high) in spans.items():
        if net in risers:
            spans[net] = (min(low, risers[net] - 300), max(high, risers[net] + 300))
    quiet = [net for net in QUIET if net in spans]
    landing, count = channel_slots({net: span for net, span in spans.items() if net not in quiet})
    shields = []
    for net in quiet:
        shields += [(QUIET[net], count, spans[net][1]), (QUIET[net], count + 2, spans[net][1])]
        landing[net] = count + 1
        count += 3
    base = y + widest + 480 + CHANNEL_GAP
    centres = {net: base + index * TRACK_PITCH + TRACK_PITCH // 2 for net, index in landing.items()}

    # Stubs, tracks and the drops onto the risers
    for net, box in channel:
        middle = (box[0] + box[2]) // 2
        canvas.on(net).box("met1", box[0], box[1], box[2], centres[net] + 160)
        canvas.cuts("via", middle - 75, centres[net] - 75, middle + 75, centres[net] + 75, VIA1)
    landings = []
    for net, (low, high) in spans.items():
        canvas.on(net).box("met2", low, centres[net] - 150, high, centres[net] + 150)
        if net in risers:
            via_stack(canvas, net, risers[net], centres[net] - 150, centres[net] + 150, False)
            landings.append((net, centres[net]))

    # Shields out to their rails' trunks
    for rail, index, high in shields:
        centre = base + index * TRACK_PITCH + TRACK_PITCH // 2
        canvas.on(rail).box("met2", TRUNKS[rail] - 300, centre - 150, high + 300, centre + 150)
        via_stack(canvas, rail, TRUNKS[rail], centre - 150, centre + 150, False)
        landings.append((rail, centre))
    return base + count * TRACK_PITCH, landings


# Risers

def riser_nets(row_channels, table):
    """Nets that leave their row, as {net: (first row, last row)}: the ports run to the top, the capacitors' over every row."""
    rows = {}
    for index, channel in enumerate(row_channels):
        for net, _ in channel:
            low, high = rows.get(net, (index, index))
            rows[net] = (min(low, index), max(high, index))
    top = len(ROWS)
    found = {}
    for net, (low, high) in rows.items():
        if net in PORTS:
            found[net] = (low, top)
        elif high > low:
            found[net] = (low, high)
    for name in CAPACITORS:
        net = table[name][1][0]
        found[net] = (0, top)
    return found


def plan_risers(row_channels, table, limit):
    """Give each net that leaves its row a met3 riser on the column nearest its terminals' median that is free over its rows."""
    wanted = riser_nets(row_channels, table)
    places = {}
    for channel in row_channels:
        for net, box in channel:
            places.setdefault(net, []).append((box[0] + box[2]) // 2)
    columns = {}
    risers = {}
    last = limit // RISER_PITCH
    order = sorted(wanted.items(), key=lambda item: (item[0] not in QUIET, item[1][0] - item[1][1], item[0]))
    for net, (low, high) in order:
        xs = sorted(places[net])
        ideal = round(xs[len(xs) // 2] / RISER_PITCH)
        near = (-1, 0, 1) if net in QUIET else (0,)
        for column in sorted(range(1, last), key=lambda column: (abs(column - ideal), column)):
            if all(high < other_low or other_high < low
                   for step in near for other_low, other_high in columns.get(column + step, [])):
                for step in near:
                    columns.setdefault(column + step, []).append((low, high))
                risers[net] = column * RISER_PITCH
                break
        else:
            raise ValueError(f"no free column for the riser of {net}")
    return risers


# Capacitors

def capacitors(canvas, table, right, risers, reach):
    """Draw the MIM capacitors in two columns at the right end over the rows, each plate strapped in met4.

    The top plate's strap runs to its net's riser, the bottom plate's to its rail's trunk through a met3 tab
    beside the capacitor, so that no other met3 comes near it. A capacitor in the left column lies clear of
    the straps of the right column's capacitors.
    """
    top_edge = 0
    for name in CAPACITORS:
        model, nets, width, length = table[name]
        top_net, bottom_net = nets[:2]
        x, y = capacitor_corner(name, table, right)
        top, bottom = cap_mim_m3_1(canvas.on(bottom_net), x, y, width, length)
        canvas.retag(top, top_net, "met4")
        canvas.label(name, x + width // 2, y + length // 2, "text")

        # Bottom plate tab and its strap
        tab_y = (y + 500, y + 1500)
        canvas.box("met3", bottom[0] - TAB, tab_y[0], bottom[0] + 100, tab_y[1])
        canvas.cuts("via3", bottom[0] - TAB + 200, tab_y[0] + 200, bottom[0] - TAB + 600, tab_y[1] - 200, (200, 200))
        strap(canvas, bottom_net, TRUNKS[bottom_net], bottom[0] - TAB + 700, tab_y)
        reach[bottom_net].append(sum(tab_y) // 2)

        # Top plate strap
        top_y = (y + 2000, y + 2600)
        strap(canvas, top_net, risers[top_net], top[0] + 1000, top_y)
        reach[top_net].append(sum(top_y) // 2)
        top_edge = max(top_edge, bottom[3])
    print(f"drew {len(CAPACITORS)} MIM capacitors at the right end")
    return top_edge


def capacitor_corner(name, table, right):
    """Lower left corner of a capacitor's capm."""
    column, y = CAPACITOR_PLACES[name]
    widest = max(table[other][2] for other, (other_column, _) in CAPACITOR_PLACES.items() if other_column == 0)
    edge = right - 500 if column == 0 else right - 500 - widest - CAPACITOR_GAP
    return edge - table[name][2], y


def strap(canvas, net, x, end, span):
    """A met4 strap from end left to the met3 line centred at x, with its via3 onto it."""
    canvas.on(net).box("met4", x - TRUNK_HALF, span[0], end, span[1])
    middle = sum(span) // 2
    canvas.cuts("via3", x - 250, middle - 200, x + 250, middle + 200, (200, 200))


def draw():
    canvas = WiredCanvas("aurim_bias")
    table = devices()
    placed = {name for _, _, names in ROWS for name in names} | set(CAPACITORS)
    if placed != set(table):
        raise ValueError(f"devices that no row places: {sorted(set(table) - placed)}, "
                         f"names that the netlist lacks: {sorted(placed - set(table))}")

    # Place every row once on a scratch canvas, to find its terminals and the risers' columns
    scratch = WiredCanvas("scratch")
    placements = [place_row(scratch, kind, widest, names, table, 0) for kind, widest, names in ROWS]
    right = max(row_right for _, _, row_right in placements)
    capacitor_left = min(capacitor_corner(name, table, right)[0] for name in CAPACITORS) - 500 - TAB
    risers = plan_risers([channel for channel, _, _ in placements], table, capacitor_left - RISER_CLEARANCE)
    reach = {net: [] for net in list(risers) + list(TRUNKS)}

    # Rows from the bottom up
    y = -TAP[0]
    for kind, widest, names in ROWS:
        channel, (rail, tap), _ = place_row(canvas, kind, widest, names, table, y)
        top, landings = draw_channel(canvas, channel, y, widest, risers)
        for net, centre in landings:
            reach[net].append(centre)
        canvas.on(rail).box("met1", TRUNKS[rail] - 300, tap[1] - 100, tap[0], tap[3] + 100)
        via_stack(canvas, rail, TRUNKS[rail], tap[1], tap[3], True)
        reach[rail].append((tap[1] + tap[3]) // 2)
        y = top + ROW_GAP - TAP[0]
    print(f"drew {len(placed) - len(CAPACITORS)} devices in {len(ROWS)} rows")

    # Capacitors, then the risers and trunks, with the ports on the top edge
    top = max(y + TAP[0], capacitors(canvas, table, right, risers, reach))
    lines = dict(TRUNKS, **risers)
    for net, x in lines.items():
        low = min(reach[net]) - 400
        high = top if net in PORTS else max(reach[net]) + 400
        canvas.on(net).box("met3", x - TRUNK_HALF, low, x + TRUNK_HALF, high)
        if net in PORTS:
            canvas.label(net, x, top - 300, "met3_label")
    print(f"drew {len(risers)} risers and {len(TRUNKS)} trunks")
    return canvas


if __name__ == "__main__":
    canvas = draw()
    canvas.check_shorts()
    canvas.write(GDS)
