"""Load resistor layout"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from layout.kit import Canvas, contact_row, res_high_po  # noqa: E402

GDS = pathlib.Path("build/gds/aurim_load.gds")

# Every length below is in nm. Body i's marker starts at (i times the pitch, 0), dummies at both ends.
WIDTH = 1000
LENGTH = 2140
HEAD = 2080
PITCH = 2500
BODIES = 6

# Series joins on the two head tracks, as (track, net, first body, last body)
JOINS = (
    ("lower", "VSS", 0, 0), ("lower", "N1", 1, 2), ("lower", "N3", 3, 4), ("lower", "VSS", 5, 5),
    ("upper", "VSS", 0, 0), ("upper", "N2", 2, 3), ("upper", "VSS", 4, 5),
)
TOP_BODY = 1
TRACKS = {"lower": (-1400, -600), "upper": (LENGTH + 600, LENGTH + 1400)}

# VSS legs beside the dummies, the tap strip under the row and the TOP pad above it
LEFT_LEG = (-900, -500)
RIGHT_LEG = ((BODIES - 1) * PITCH + WIDTH + 400, (BODIES - 1) * PITCH + WIDTH + 800)
STRIP = (LEFT_LEG[0] - 300, RIGHT_LEG[1] + 300)
TAP = (-3330, -2870)
TAP_CONTACT = (-3185, -3015)
STRIP_METAL = (-3300, -2900)
TOP_PAD = (LENGTH + HEAD + 400, LENGTH + HEAD + 1000)


def check_joins():
    """Refuse a join table that leaves a head open or joins a net twice on one head."""
    heads = {(track, body) for track, _, first, last in JOINS for body in range(first, last + 1)}
    wanted = {(track, body) for track in TRACKS for body in range(BODIES)} - {("upper", TOP_BODY)}
    if heads != wanted or sum(last - first + 1 for _, _, first, last in JOINS) != len(wanted):
        raise ValueError(f"the joins cover heads {sorted(heads)}, not every head but TOP's once")


def draw():
    canvas = Canvas("aurim_load")

    # Bodies in one row
    ends = [res_high_po(canvas, body * PITCH, 0, WIDTH, LENGTH, HEAD) for body in range(BODIES)]
    print(f"drew {BODIES} res_high_po bodies of {WIDTH / 1000:g} x {LENGTH / 1000:g} um at a pitch of {PITCH / 1000:g} um")

    # Join the heads on their tracks, the end runs out to the VSS legs
    for track, net, first, last in JOINS:
        low, high = TRACKS[track]
        side = 0 if track == "lower" else 1
        x1, x2 = ends[first][side][0], ends[last][side][2]
        if first == 0:
            x1 = LEFT_LEG[0]
        if last == BODIES - 1:
            x2 = RIGHT_LEG[1]
        canvas.box("met1", x1, low, x2, high)
        if net != "VSS":
            canvas.label(net, (x1 + x2) // 2, (low + high) // 2)

    # Tap strip with its VSS legs
    canvas.box("tap", STRIP[0], TAP[0], STRIP[1], TAP[1])
    canvas.box("psdm", STRIP[0] - 125, TAP[0] - 125, STRIP[1] + 125, TAP[1] + 125)
    contact_row(canvas, STRIP[0] + 120, STRIP[1] - 120, TAP_CONTACT)
    canvas.box("met1", STRIP[0] + 40, STRIP_METAL[0], STRIP[1] - 40, STRIP_METAL[1])
    for leg in (LEFT_LEG, RIGHT_LEG):
        canvas.box("met1", leg[0], STRIP_METAL[0], leg[1], TRACKS["upper"][1])
    canvas.label("VSS", (STRIP[0] + STRIP[1]) // 2, (STRIP_METAL[0] + STRIP_METAL[1]) // 2)

    # TOP pad above its head
    x1, _, x2, y2 = ends[TOP_BODY][1]
    middle = (x1 + x2) // 2
    canvas.box("met1", x1, y2 - 200, x2, TOP_PAD[0])
    canvas.box("met1", middle - 300, TOP_PAD[0], middle + 300, TOP_PAD[1])
    canvas.label("TOP", middle, (TOP_PAD[0] + TOP_PAD[1]) // 2)
    return canvas


if __name__ == "__main__":
    check_joins()
    canvas = draw()
    canvas.write(GDS)
