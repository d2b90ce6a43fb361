"""PMOS fold layout"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from aurim import fold_fingers  # noqa: E402
from layout.kit import (GATE_PAD, IMPLANTS, LICON, MCON, VIA1, VIA2, WiredCanvas, cap_mim_m3_1,  # noqa: E402
                        finger_pitch, mos_device, mos_finger, schematic_devices, tap_strip)

GDS = pathlib.Path("build/gds/aurim_fold.gds")
NETLIST = pathlib.Path("spice/aurim_fold.spice")

# Every length below is in nm. Main finger (column, row) has its diffusion's lower left corner at (column, row) times
# the pitch. Even columns are mirrored, so that drains face drains and sources face sources: a drain beside a
# source couples PB to VDDA, which the output cascode passes into LOAD.
MAIN_WIDTH = round(fold_fingers.WIDTH * 1000)
MAIN_LENGTH = round(fold_fingers.LENGTH * 1000)
MAIN_PITCH = finger_pitch(MAIN_LENGTH)
ROW_PITCH = MAIN_WIDTH + 2200
MAIN_RIGHT = fold_fingers.COLUMNS * MAIN_PITCH - 270
TOP = fold_fingers.ROWS * ROW_PITCH

# Main row, upwards from the tap strip under it
TAP = (-910, -500)
RAIL = (-1000, -450)
IMPLANT_SPLIT = -250
DRAIN_TRACKS = {"PA": (11000, 11800), "PB": (13200, 14000)}
HEAD_CONTACT = (MAIN_WIDTH + 300, MAIN_WIDTH + 470)
GATE_TOP = MAIN_WIDTH + 550
X_BUS = (MAIN_WIDTH + 200, MAIN_WIDTH + 800)
BOTTOM = TAP[0] - 400

# Trunks left of the mains, left to right; X runs between two VDDA shields
RIGHT_TRUNKS = ("VDDA", "X", "VDDA_RIGHT", "PA", "PB")
TRUNK_PITCH = 1200
TRUNK_HALF = 300
MAIN_GAP = 1500

# Junction replicas of the cancellation branch, as many as the netlist holds
REPLICAS = sum(1 for line in NETLIST.read_text().splitlines() if line.startswith("XCX"))

# Small devices in rows from the top down, each row's devices left to right, with their kind and widest finger.
# Those on X sit at the right ends of the top two rows, so that X's tracks stay short and few stubs cross them.
SMALL_ROWS = (
    ("pfet", 5500, ("XCO", "XRC", "XPC", "XHS2", "XHWP", "XSW", "XCD")),
    ("nfet", 5500, ("XHI1", "XHB5", "XHB3", "XHB4", "XHP1", "XHP5", "XHR2", "XHR3", "XHA1", "XHA2", "XHA3", "XHS1", "XHW")),
    ("pfet", 5500, ("XHI2", "XHB1", "XHB2", "XHP2", "XHP4", "XHR0")),
    ("pfet", 5500, ("XHP3", "XHR1")),
    ("nfet", 12000, tuple(f"XCX{index}" for index in range(REPLICAS))),
)
SMALL_TOP = 106500
DEVICE_GAP = 300
CHANNEL_GAP = 500
TRACK_PITCH = 560
ROW_GAP = 400
COLUMN_GAP = 1500

# The LOAD filter lies under the left trunks' ends, over no other net: Magic couples its top plate through the
# bottom plate to whatever lies below, and VDDA there would reach LOAD.
MIM_SIDE = 50000
PLATE_SPACE = 1700
SPACING = {"met1": 140, "met2": 140, "met3": 300}
PORTS = ("X", "LOAD", "VCASP", "PD_B", "VBP", "HOLD", "VDDA", "VSS")


def devices():
    """Devices of the fold's schematic other than the mains, as {name: (model, nets, width, length)}, sizes in nm."""
    return schematic_devices(NETLIST, r"X(MD|MO|DUMMY)_")


def via_stack(canvas, net, x, y1, y2, from_met1):
    """Drop a line's end at y1..y2 onto the met3 trunk centred at x.

    A drop that comes within 0.5 um of another on the same trunk joins it in metal and leaves out the
    cuts that it shares, since two cut arrays that close would merge.
    """
    canvas.on(net)
    middle = (y1 + y2) // 2
    near = [(height, lower) for other, height, lower in canvas.drops if other == x and abs(middle - height) < 500]
    low, high = (min(middle, near[0][0]), max(middle, near[0][0])) if near else (middle, middle)
    if from_met1 and near and near[0][1]:
        canvas.box("met1", x - 285, low - 160, x + 285, high + 160)
    elif from_met1:
        canvas.cuts("via", x - 200, middle - 75, x + 200, middle + 75, VIA1)
    canvas.box("met2", x - 285, low - 160, x + 285, high + 160)
    if not near:
        canvas.cuts("via2", x - 100, middle - 100, x + 100, middle + 100, VIA2)
    canvas.drops.append((x, middle, from_met1))


# Mains

def main_finger(canvas, finger, x, y, mirrored):
    """Draw one main finger with its head contacts, its label and its drain's via; returns the drain's centre."""
    gate = x + 300
    track = DRAIN_TRACKS.get(finger.drain)
    metal = (y + track[0] - 100, y + track[1] + 100) if track else None
    source, drain = mos_finger(canvas.on("VDDA"), "pfet", x, y, MAIN_WIDTH, MAIN_LENGTH, y + GATE_TOP, mirrored, metal)
    canvas.label(finger.name, gate + MAIN_LENGTH // 2, y + MAIN_WIDTH // 2, "text")

    # Head contacts under the X bus; a dummy's head goes to its source in li1
    canvas.cuts("licon", gate + 80, y + HEAD_CONTACT[0], gate + MAIN_LENGTH - 80, y + HEAD_CONTACT[1], LICON)
    canvas.box("li1", gate + 80, y + HEAD_CONTACT[0] - 80, gate + MAIN_LENGTH - 80, y + GATE_TOP)
    canvas.box("npc", gate - 20, y + HEAD_CONTACT[0] - 100, gate + MAIN_LENGTH + 20, y + HEAD_CONTACT[1] + 100)
    if finger.side == "DUMMY":
        middle = (source[0] + source[2]) // 2
        canvas.box("li1", min(middle - 85, gate + MAIN_LENGTH // 2), y + MAIN_WIDTH - 300,
                   max(middle + 85, gate + MAIN_LENGTH // 2), y + GATE_TOP)
    else:
        canvas.cuts("mcon", gate + 80, y + HEAD_CONTACT[0], gate + MAIN_LENGTH - 80, y + HEAD_CONTACT[1], MCON)

    # Source down to the rail, and a dummy's drain too; an active drain onto its side's track
    canvas.box("met1", source[0], y + RAIL[1] - 100, source[2], source[1] + 100)
    if finger.side == "DUMMY":
        canvas.box("met1", drain[0], y + RAIL[1] - 100, drain[2], drain[1] + 100)
        return None
    canvas.retag(drain, finger.drain)
    low, high = DRAIN_TRACKS[finger.drain]
    middle = (drain[0] + drain[2]) // 2
    canvas.on(finger.drain).cuts("via", middle - 75, y + low + 85, middle + 75, y + high - 85, VIA1)
    return middle


def mains(canvas, trunks):
    """The rows of main fingers with their tap rails, X buses and drain tracks."""
    slots = {fold_fingers.placement(finger): finger for finger in fold_fingers.fingers()}
    for row in range(fold_fingers.ROWS + 1):
        y = row * ROW_PITCH

        # Tap strip and rail under each row and over the top one
        tap_strip(canvas.on("VDDA"), "pfet", -400, MAIN_RIGHT + 400, y + TAP[0], y + TAP[1])
        canvas.box("met1", trunks["VDDA"] - 300, y + RAIL[0], MAIN_RIGHT + 400, y + RAIL[1])
        for trunk in ("VDDA", "VDDA_RIGHT"):
            via_stack(canvas, "VDDA", trunks[trunk], y + RAIL[0], y + RAIL[1], True)
        if row == fold_fingers.ROWS:
            break

        # Fingers in their slots
        canvas.box("psdm", -125, y + IMPLANT_SPLIT, MAIN_RIGHT + 125, y + MAIN_WIDTH + 125)
        drains = {"PA": [], "PB": []}
        active = []
        for (column, finger_row), finger in sorted(slots.items()):
            if finger_row != row:
                continue
            middle = main_finger(canvas, finger, column * MAIN_PITCH, y, mirrored=column % 2 == 0)
            if middle is not None:
                drains[finger.drain].append(middle)
                active.append(column)

        # X bus over the active heads, out to the X trunk
        canvas.on("X").box("met1", trunks["X"] - 300, y + X_BUS[0], max(active) * MAIN_PITCH + 300 + MAIN_LENGTH, y + X_BUS[1])
        via_stack(canvas, "X", trunks["X"], y + X_BUS[0], y + X_BUS[1], True)

        # Drain tracks out to their trunks
        for net, middles in drains.items():
            low, high = DRAIN_TRACKS[net]
            canvas.on(net).box("met2", trunks[net] - 300, y + low, max(middles) + 300, y + high)
            via_stack(canvas, net, trunks[net], y + low, y + high, False)

    # Wells under the rows and under X's trunk, so that X sees VDDA below it, joined under the rails.
    # Keep the well from under PA and PB: their coupling to VDDA reaches LOAD, and to VSS less so.
    low, high = TAP[0] - 400, TOP + TAP[1] + 400
    canvas.box("nwell", -800, low, MAIN_RIGHT + 800, high)
    canvas.box("nwell", trunks["VDDA"] - 1000, low, trunks["VDDA_RIGHT"] + 1000, high)
    for row in range(fold_fingers.ROWS + 1):
        y = row * ROW_PITCH
        canvas.box("nwell", trunks["VDDA_RIGHT"], y + TAP[0] - 400, 0, y + TAP[1] + 400)
    print(f"drew {len(slots)} main fingers in {fold_fingers.ROWS} rows at a pitch of "
          f"{MAIN_PITCH / 1000:g} x {ROW_PITCH / 1000:g} um")


# Small devices

def finger_split(width, widest):
    """Finger count and finger width, on the 5 nm grid, of a device."""
    count = math.ceil(width / widest)
    return count, round(width / count / 5) * 5


def row_width(names, widest, table):
    total = 0
    for name in names:
        _, _, width, length = table[name]
        count, _ = finger_split(width, widest)
        total += GATE_PAD + count * finger_pitch(length) - 270 + DEVICE_GAP
    return total - DEVICE_GAP


def track_order(nets):
    """A channel's nets from the bottom: LOAD, X between two VDDA shields, then the rest by name.

    LOAD's device sits at the left end of its row and X's at the right end, so neither net's stubs
    cross another net's track.
    """
    rest = sorted(set(nets) - {"LOAD", "X", "VDDA"})
    first = ["LOAD"] if "LOAD" in nets else []
    if "X" in nets:
        return first + ["VDDA", "X", "VDDA"] + rest
    return first + (["VDDA"] if "VDDA" in nets else []) + rest


def small_row(canvas, kind, widest, names, table, left, y):
    """Draw a row of devices from left with their diffusions from y; returns the terminals as (net, met1 box)."""
    terminals = []
    x = left
    for name in names:
        model, nets, width, length = table[name]
        if kind not in model:
            raise ValueError(f"{name} is a {model}, not a {kind}")
        drain, gate, source = nets[:3]
        count, finger = finger_split(width, widest)
        columns, gate_box, right = mos_device(canvas.on(source), kind, x, y, count, finger, length)
        for source_box, drain_box in columns:
            terminals += [(source, source_box), (drain, drain_box)]
        terminals.append((gate, gate_box))
        x = right + DEVICE_GAP
    for net, box in terminals:
        canvas.retag(box, net)
    return terminals


def small_devices(canvas, table, left):
    """Draw the rows of small devices from the top down, each under its channel; returns the tracks and the rails."""
    tracks, rails = [], []
    top = SMALL_TOP
    for kind, widest, names in SMALL_ROWS:
        order = track_order({net for name in names for net in table[name][1][:3]})
        channel = widest + 480 + CHANNEL_GAP
        y = top - channel - len(order) * TRACK_PITCH
        terminals = small_row(canvas, kind, widest, names, table, left, y)
        right = left + row_width(names, widest, table)

        # Stubs up to each terminal's track, the lowest track of a net that has two
        centres = [y + channel + index * TRACK_PITCH + TRACK_PITCH // 2 for index in range(len(order))]
        landing = {}
        for index, net in enumerate(order):
            landing.setdefault(net, centres[index])
        for net, box in terminals:
            middle = (box[0] + box[2]) // 2
            canvas.on(net).box("met1", box[0], box[1], box[2], landing[net] + 160)
            canvas.cuts("via", middle - 75, landing[net] - 75, middle + 75, landing[net] + 75, VIA1)

        # Span each track over its terminals, and a shield over X's
        spans = {net: [(box[0] + box[2]) // 2 for other, box in terminals if other == net] for net in order}
        for index, net in enumerate(order):
            xs = spans[net] + (spans["X"] if net == "VDDA" and "X" in spans else [])
            tracks.append((net, centres[index], min(xs) - 300, max(xs) + 300))

        # Tap strip, implants and well
        body = "VDDA" if kind == "pfet" else "VSS"
        rail = tap_strip(canvas.on(body), kind, left, right, y + TAP[0], y + TAP[1])
        canvas.box(IMPLANTS[kind][0], left - 125, y + IMPLANT_SPLIT, right + 125, y + widest + 125)
        if kind == "pfet":
            canvas.box("nwell", left - 400, y + TAP[0] - 400, right + 400, y + widest + 400)
        rails.append((body, rail, right))
        top = y + TAP[0] - ROW_GAP

    placed = {name for _, _, names in SMALL_ROWS for name in names}
    missing = set(table) - placed - {"XCF"}
    if missing:
        raise ValueError(f"devices that no row places: {sorted(missing)}")
    print(f"drew {len(placed)} small devices in {len(SMALL_ROWS)} rows")
    return tracks, rails


# Trunks, filter and ports

def left_trunk_nets(tracks):
    """Nets of the trunks left of the small devices, from the right: LOAD between VSS and HOLD, then the rest by name."""
    nets = {net for net, *_ in tracks} - set(RIGHT_TRUNKS) | set(PORTS) - {"X", "VDDA"}
    quiet = ["VSS", "LOAD", "HOLD"]
    return quiet + sorted(nets - set(quiet))


def trunk_spans(canvas, trunks, reach):
    """Draw each trunk over the heights that it joins, and on to the edge for a port: X at the bottom, the rest at the top."""
    for net, x in trunks.items():
        low, high = min(reach[net]) - 400, max(reach[net]) + 400
        if net in PORTS:
            edge = BOTTOM if net == "X" else TOP
            low, high = min(low, edge), max(high, edge)
            canvas.label(net, x, edge, "met3_label")
        canvas.on(net.replace("_RIGHT", "")).box("met3", x - TRUNK_HALF, low, x + TRUNK_HALF, high)


def filter_capacitor(canvas, trunks, reach):
    """The LOAD filter under the left trunks' ends, its plates strapped up to the LOAD and VSS trunks.

    Other met3 keeps 1.7 um from the capacitor, as both decks ask, so the bottom plate reaches VSS
    through a via2 in its margin and met2, and the LOAD trunk is carried down to 1.7 um above it.
    """
    left_nets = [net for net in trunks if net not in RIGHT_TRUNKS]
    top = min(min(reach[net]) for net in left_nets) - 400 - PLATE_SPACE
    x = min(trunks[net] for net in left_nets) - TRUNK_HALF + 500
    plate, _ = cap_mim_m3_1(canvas.on("VSS"), x, top - MIM_SIDE, MIM_SIDE, MIM_SIDE)

    # Bottom plate up to the lowest VSS drop
    vss = trunks["VSS"]
    canvas.cuts("via2", vss - 250, top + 150, vss + 250, top + 350, VIA2)
    canvas.box("met2", vss - 285, top + 50, vss + 285, min(reach["VSS"]))

    # Top plate up to the LOAD trunk's new end
    load = trunks["LOAD"]
    end = top + PLATE_SPACE + 400
    canvas.on("LOAD").box("met4", load - 300, plate[3] - 1000, load + 300, end + 400)
    canvas.cuts("via3", load - 250, end - 200, load + 250, end + 200, (200, 200))
    reach["LOAD"].append(end)


def shield_above(canvas, trunks, low):
    """Cover the X trunk with VDDA on met4, held by both VDDA trunks."""
    x1, x2 = trunks["VDDA"] - TRUNK_HALF, trunks["VDDA_RIGHT"] + TRUNK_HALF
    canvas.box("met4", x1, low, x2, TOP)
    for net in ("VDDA", "VDDA_RIGHT"):
        for y in (low + 100, TOP - 600):
            canvas.cuts("via3", trunks[net] - 200, y + 100, trunks[net] + 200, y + 500, (200, 200))


def draw():
    canvas = WiredCanvas("aurim_fold", SPACING)
    canvas.drops = []
    table = devices()

    # Trunks right of the small devices, and the devices' left edge
    trunks = {net: -MAIN_GAP - (len(RIGHT_TRUNKS) - 1 - index) * TRUNK_PITCH for index, net in enumerate(RIGHT_TRUNKS)}
    widest_row = max(row_width(names, widest, table) for _, widest, names in SMALL_ROWS)
    left = trunks["VDDA"] - 2 * COLUMN_GAP - widest_row

    mains(canvas, trunks)
    tracks, rails = small_devices(canvas, table, left)

    # Carry the well under X's tracks from the top two rows' ends to the trunks
    ends = max(right for _, _, right in rails[:2]) + 1000
    canvas.box("nwell", ends, rails[1][1][1] + 1000, trunks["VDDA"], SMALL_TOP)
    for index, net in enumerate(left_trunk_nets(tracks)):
        trunks[net] = left - COLUMN_GAP - index * TRUNK_PITCH

    # Tracks and rails out to their trunks
    reach = {net: [] for net in trunks}
    for row in range(fold_fingers.ROWS + 1):
        reach["VDDA"].append(row * ROW_PITCH + sum(RAIL) // 2)
        reach["VDDA_RIGHT"].append(row * ROW_PITCH + sum(RAIL) // 2)
    reach["VDDA_RIGHT"].append(TOP)
    for row in range(fold_fingers.ROWS):
        reach["X"].append(row * ROW_PITCH + sum(X_BUS) // 2)
        for net, track in DRAIN_TRACKS.items():
            reach[net].append(row * ROW_PITCH + sum(track) // 2)
    for net, centre, x1, x2 in tracks:
        x1, x2 = (x1, trunks[net] + 300) if net in RIGHT_TRUNKS else (trunks[net] - 300, x2)
        canvas.on(net).box("met2", x1, centre - 150, x2, centre + 150)
        via_stack(canvas, net, trunks[net], centre - 150, centre + 150, False)
        reach[net].append(centre)
    for net, rail, right in rails:
        x1, x2 = (rail[0], trunks["VDDA"] + 300) if net == "VDDA" else (trunks["VSS"] - 300, rail[2])
        canvas.on(net).box("met1", x1, rail[1] - 100, x2, rail[3] + 100)
        via_stack(canvas, net, trunks[net], rail[1], rail[3], True)
        reach[net].append((rail[1] + rail[3]) // 2)

    # Filter, trunks and the shield over X
    filter_capacitor(canvas, trunks, reach)
    trunk_spans(canvas, trunks, reach)
    shield_above(canvas, trunks, BOTTOM)
    return canvas


if __name__ == "__main__":
    fold_fingers.check()
    canvas = draw()
    canvas.check_shorts()
    canvas.write(GDS)
