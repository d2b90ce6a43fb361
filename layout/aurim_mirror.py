"""Ratio mirror array layout"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from aurim import pattern  # noqa: E402
from layout.kit import LICON, MCON, VIA1, VIA2, Canvas, contact_row  # noqa: E402

GDS = pathlib.Path("build/gds/aurim_mirror.gds")

# Every length below is in nm. A unit stack's origin is the centre of its middle contact, at the slot times the pitch.
PITCH_X = 14000
PITCH_Y = 8500
UNIT_WIDTH = 12000
GAP_X = PITCH_X // 2
OUTER_COLUMN = max(abs(x) for x, _ in pattern.ring())
OUTER_ROW = max(abs(y) for _, y in pattern.ring())

# Unit stack, upwards from the tap
TAP = (-4180, -3770)
TAP_CONTACT = (-4060, -3890)
IMPLANT_SPLIT = -3635
DIFFUSION = (-3500, 1000)
SOURCE_CONTACT = (-3440, -3270)
BOTTOM_GATE = (-3200, -200)
MIDDLE_CONTACT = (-85, 85)
CASCODE_GATE = (200, 700)
DRAIN_CONTACT = (770, 940)
FINGER_HALF = 500
DRAIN_METAL_HALF = 500

# Row lines and the channel above the drains
VSS_RAIL = (-4090, -3240)
BOTTOM_STRAP = (-2100, -1300)
BOTTOM_GATE_CONTACTS = ((-1985, -1815), (-1585, -1415))
CASCODE_STRAP = (300, 580)
CASCODE_GATE_CONTACT = (365, 535)
TRACKS = {"near": (1500, 1800), "shield": (2300, 2600), "far": (3100, 3400)}
ROW_END = OUTER_COLUMN * PITCH_X + GAP_X + 300

# Trunks, the clamp and the port pads
LEFT_TRUNKS = {"VSS": -ROW_END - 4200, "SENSE": -ROW_END - 7200, "VCASN": -ROW_END - 10200}
TRUNK_HALF = 500
OUT_LINK = (GAP_X - 200, GAP_X + 200)
TRACK_PAD = (ROW_END + 1300, ROW_END + 2200)
CLAMP_Y = -OUTER_ROW * PITCH_Y - 5000



def target_track(drain, row):
    """Channel track that a stack's drain finger lands on."""
    if drain == "OUT":
        return "far"
    if drain == "VSS" and row in pattern.ROWS:
        return "shield"
    return "near"


def unit_stack(canvas, kind, slot, drain, units):
    """Draw one unit stack at its slot: tap, source, bottom gate, middle node with its label, cascode gate, drain."""
    ox, oy = slot[0] * PITCH_X, slot[1] * PITCH_Y
    half = int(UNIT_WIDTH * units) // 2

    # Diffusion and implants
    canvas.box("diff", ox - half, oy + DIFFUSION[0], ox + half, oy + DIFFUSION[1])
    canvas.box("nsdm", ox - half - 125, oy + IMPLANT_SPLIT, ox + half + 125, oy + DIFFUSION[1] + 125)

    # Tap strip, full width for every unit
    canvas.box("tap", ox - UNIT_WIDTH // 2, oy + TAP[0], ox + UNIT_WIDTH // 2, oy + TAP[1])
    canvas.box("psdm", ox - UNIT_WIDTH // 2 - 125, oy + TAP[0] - 125, ox + UNIT_WIDTH // 2 + 125, oy + IMPLANT_SPLIT)

    # Join source and tap in li1 under the row's VSS rail
    sx1, _, sx2, _ = canvas.cuts("licon", ox - half + 60, oy + SOURCE_CONTACT[0], ox + half - 60, oy + SOURCE_CONTACT[1], LICON)
    tx1, _, tx2, _ = canvas.cuts("licon", ox - UNIT_WIDTH // 2 + 120, oy + TAP_CONTACT[0], ox + UNIT_WIDTH // 2 - 120, oy + TAP_CONTACT[1], LICON)
    left, right = min(sx1, tx1) - 80, max(sx2, tx2) + 80
    canvas.box("li1", left, oy + TAP_CONTACT[0], right, oy + SOURCE_CONTACT[1])
    canvas.cuts("mcon", sx1 - 80, oy + SOURCE_CONTACT[0], sx2 + 80, oy + SOURCE_CONTACT[1], MCON)
    canvas.cuts("mcon", tx1 - 80, oy + TAP_CONTACT[0], tx2 + 80, oy + TAP_CONTACT[1], MCON)

    # Middle node with its net's label at the stack's origin
    contact_row(canvas, ox - half + 60, ox + half - 60, (oy + MIDDLE_CONTACT[0], oy + MIDDLE_CONTACT[1]))
    canvas.label(pattern.middle_net(kind, slot), ox, oy)

    # Drain and its finger to the channel
    contact_row(canvas, ox - half + 60, ox + half - 60, (oy + DRAIN_CONTACT[0], oy + DRAIN_CONTACT[1]),
                (ox - DRAIN_METAL_HALF, ox + DRAIN_METAL_HALF))
    low, high = TRACKS[target_track(drain, slot[1])]
    canvas.box("met1", ox - FINGER_HALF, oy + DRAIN_CONTACT[0] - 30, ox + FINGER_HALF, oy + high)
    canvas.cuts("via", ox - FINGER_HALF + 85, oy + low, ox + FINGER_HALF - 85, oy + high, VIA1)
    return ox


def via_stack(canvas, x, y1, y2, from_met1):
    """Drop a line's end at y1..y2 onto the met3 trunk centred at x."""
    if from_met1:
        canvas.cuts("via", x - 300, y1 + 55, x + 300, y2 - 55, VIA1)
        y1, y2 = min(y1, (y1 + y2) // 2 - 200), max(y2, (y1 + y2) // 2 + 200)
        canvas.box("met2", x - 450, y1, x + 450, y2)
    canvas.cuts("via2", x - 350, y1 + 40, x + 350, y2 - 40, VIA2)


def gate_contacts(canvas, x, oy):
    """Contact both gate lines at a gap between units, under their straps."""
    for low, high in BOTTOM_GATE_CONTACTS + (CASCODE_GATE_CONTACT,):
        canvas.box("licon", x - 85, oy + low, x + 85, oy + high)
        canvas.box("mcon", x - 85, oy + low, x + 85, oy + high)
    for low, high in ((BOTTOM_GATE_CONTACTS[0][0], BOTTOM_GATE_CONTACTS[-1][1]), CASCODE_GATE_CONTACT):
        canvas.box("npc", x - 185, oy + low - 100, x + 185, oy + high + 100)
        canvas.box("li1", x - 165, oy + low, x + 165, oy + high)


def left_line(canvas, layer, net, y):
    """A row line from its net's left trunk to the row's end, with the stack onto the trunk."""
    trunk = LEFT_TRUNKS[net]
    canvas.box(layer, trunk - 450, y[0], ROW_END, y[1])
    via_stack(canvas, trunk, y[0], y[1], layer == "met1")


def track_segments(fingers, row):
    """Segments of each channel track of a row, as (track, net, x1, x2)."""
    segments = []
    for track in TRACKS:
        if track == "shield" or row not in pattern.ROWS:
            segments.append((track, "VSS", LEFT_TRUNKS["VSS"] - 450, ROW_END))
            continue
        for net in sorted({net for name, net, _ in fingers if name == track}):
            xs = [x for name, other, x in fingers if name == track and other == net]
            x1, x2 = min(xs) - FINGER_HALF, max(xs) + FINGER_HALF
            if net in LEFT_TRUNKS:
                x1 = LEFT_TRUNKS[net] - 450
            elif net == "TRACK":
                x2 = TRACK_PAD[1]
            segments.append((track, net, x1, x2))

    # Refuse two nets that share a stretch of one track
    for track in TRACKS:
        spans = sorted((x1, x2, net) for name, net, x1, x2 in segments if name == track)
        for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
            if start - end < 400:
                raise ValueError(f"row {row}: {net} and {other} meet on the {track} track")
    return segments


def row(canvas, row_index, fingers):
    """Gate lines, straps, VSS rail and channel tracks of one row."""
    oy = row_index * PITCH_Y
    bottom_net, cascode_net = pattern.row_lines(row_index)
    last_gap = OUTER_COLUMN * PITCH_X + GAP_X

    # Gate lines across the row, contacted at every gap
    canvas.box("poly", -ROW_END, oy + BOTTOM_GATE[0], ROW_END, oy + BOTTOM_GATE[1])
    canvas.box("poly", -ROW_END, oy + CASCODE_GATE[0], ROW_END, oy + CASCODE_GATE[1])
    for x in range(-last_gap, last_gap + 1, PITCH_X):
        gate_contacts(canvas, x, oy)

    # Straps and rail to the left trunks
    left_line(canvas, "met1", bottom_net, (oy + BOTTOM_STRAP[0], oy + BOTTOM_STRAP[1]))
    left_line(canvas, "met1", cascode_net, (oy + CASCODE_STRAP[0], oy + CASCODE_STRAP[1]))
    left_line(canvas, "met1", "VSS", (oy + VSS_RAIL[0], oy + VSS_RAIL[1]))

    # Channel tracks
    for track, net, x1, x2 in track_segments(fingers, row_index):
        low, high = TRACKS[track]
        canvas.box("met2", x1, oy + low, x2, oy + high)
        if net in LEFT_TRUNKS:
            via_stack(canvas, LEFT_TRUNKS[net], oy + low, oy + high, False)
        if net == "OUT":
            if not (x1 < OUT_LINK[0] and OUT_LINK[1] < x2):
                raise ValueError(f"row {row_index}: the OUT link misses the OUT track")
            canvas.cuts("via2", OUT_LINK[0], oy + low + 40, OUT_LINK[1], oy + high - 40, VIA2)
        if net == "TRACK":
            canvas.box("met1", TRACK_PAD[0], oy + low - 100, TRACK_PAD[1], oy + high + 100)
            canvas.cuts("via", TRACK_PAD[0] + 85, oy + low, TRACK_PAD[1] - 85, oy + high, VIA1)
            canvas.label("TRACK", (TRACK_PAD[0] + TRACK_PAD[1]) // 2, oy + (low + high) // 2)


def clamp(canvas):
    """The sense clamp under the left trunks: W 1 L 0.5, gate up to the CLAMP pad, with its own tap."""
    x, y = (LEFT_TRUNKS["VSS"] + LEFT_TRUNKS["SENSE"]) // 2, CLAMP_Y
    gate = (x - 250, x + 250)
    drain = (gate[0] - 240, gate[0] - 70)
    source = (gate[1] + 70, gate[1] + 240)

    # Device, implants and tap
    canvas.box("diff", drain[0] - 60, y - 500, source[1] + 60, y + 500)
    canvas.box("nsdm", drain[0] - 185, y - 635, source[1] + 185, y + 625)
    canvas.box("tap", x - 800, y - 1180, x + 800, y - 770)
    canvas.box("psdm", x - 925, y - 1305, x + 925, y - 635)
    canvas.box("poly", gate[0], y - 630, gate[1], y + 1200)

    # Drain and source contacts, source joined to the tap in li1
    for low, high in (drain, source):
        canvas.cuts("licon", low, y - 340, high, y + 340, LICON)
        canvas.box("mcon", low, y - 85, high, y + 85)
    canvas.box("li1", drain[0], y - 420, drain[1], y + 420)
    canvas.box("li1", source[0], y - 1060, source[1], y + 420)
    canvas.cuts("licon", x - 680, y - 1060, x + 680, y - 890, LICON)
    canvas.box("li1", x - 760, y - 1060, x + 760, y - 890)

    # Leads onto the trunks
    canvas.box("met1", LEFT_TRUNKS["SENSE"] - 450, y - 200, drain[1] + 30, y + 200)
    canvas.box("met1", source[0] - 30, y - 200, LEFT_TRUNKS["VSS"] + 450, y + 200)
    via_stack(canvas, LEFT_TRUNKS["SENSE"], y - 200, y + 200, True)
    via_stack(canvas, LEFT_TRUNKS["VSS"], y - 200, y + 200, True)

    # Gate contact and the CLAMP pad
    canvas.box("licon", x - 85, y + 865, x + 85, y + 1035)
    canvas.box("npc", x - 185, y + 765, x + 185, y + 1135)
    canvas.box("li1", x - 85, y + 785, x + 85, y + 1115)
    canvas.box("mcon", x - 85, y + 865, x + 85, y + 1035)
    canvas.box("met1", LEFT_TRUNKS["VCASN"] - 2500, y + 835, x + 145, y + 1065)
    canvas.label("CLAMP", LEFT_TRUNKS["VCASN"] - 2000, y + 950)


def trunks(canvas):
    """Vertical trunks on the left, the OUT link and the port labels."""
    spans = {
        "VSS": (CLAMP_Y - 400, OUTER_ROW * PITCH_Y + TRACKS["far"][1] + 100),
        "SENSE": (CLAMP_Y - 400, max(pattern.ROWS) * PITCH_Y + TRACKS["near"][1] + 100),
        "VCASN": (min(pattern.ROWS) * PITCH_Y + CASCODE_STRAP[0] - 300, max(pattern.ROWS) * PITCH_Y + CASCODE_STRAP[1] + 300),
    }
    for net, x in LEFT_TRUNKS.items():
        canvas.box("met3", x - TRUNK_HALF, spans[net][0], x + TRUNK_HALF, spans[net][1])

    # Name the left nets on their row 0 lines, between the trunks
    canvas.label("VSS", LEFT_TRUNKS["VSS"] + 1500, VSS_RAIL[0] // 2 + VSS_RAIL[1] // 2)
    canvas.label("SENSE", (LEFT_TRUNKS["VSS"] + LEFT_TRUNKS["SENSE"]) // 2, (BOTTOM_STRAP[0] + BOTTOM_STRAP[1]) // 2)
    canvas.label("VCASN", (LEFT_TRUNKS["SENSE"] + LEFT_TRUNKS["VCASN"]) // 2, (CASCODE_STRAP[0] + CASCODE_STRAP[1]) // 2)

    # Join the OUT tracks in met3 across the rows, so that no track runs further than its last output unit
    low = min(pattern.ROWS) * PITCH_Y + TRACKS["far"][0]
    top = OUTER_ROW * PITCH_Y + TRACKS["far"][1] + 800
    canvas.box("met3", OUT_LINK[0], low - 100, OUT_LINK[1], top + 700)
    for layer in ("met2", "met1"):
        canvas.box(layer, GAP_X - 400, top, GAP_X + 400, top + 700)
    canvas.cuts("via2", OUT_LINK[0], top + 100, OUT_LINK[1], top + 600, VIA2)
    canvas.cuts("via", GAP_X - 300, top + 100, GAP_X + 300, top + 600, VIA1)
    canvas.label("OUT", GAP_X, top + 350)


def draw():
    canvas = Canvas("aurim_mirror")

    # Unit stacks
    fingers = {}
    for kind, slot, drain, units in pattern.units():
        x = unit_stack(canvas, kind, slot, drain, units)
        fingers.setdefault(slot[1], []).append((target_track(drain, slot[1]), drain, x))
    print(f"drew {len(pattern.units())} unit stacks at a pitch of {PITCH_X / 1000:g} x {PITCH_Y / 1000:g} um")

    # Rows, trunks and clamp
    for row_index in sorted(fingers):
        row(canvas, row_index, fingers[row_index])
    trunks(canvas)
    clamp(canvas)
    return canvas


if __name__ == "__main__":
    pattern.check()
    canvas = draw()
    canvas.write(GDS)
