# ----------------------------------------------------------------------------
# steering_array.py          Layout of the 50-cell steering array
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/steering_array.py [-rd output=PATH]

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_steering_array as generator  # noqa: E402

# ---------------------------------------------------------------- layers
ACTIV, CONT, PSD = (1, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
PAD = {1: (0.41, 0.41), 2: (0.41, 0.41), 3: (0.41, 0.41), 4: (0.41, 0.41),
       5: (0.62, 1.26), 6: (1.9, 1.9)}  # lower and upper metal of each via

# ---------------------------------------------------------------- geometry, um
PITCH_X = 6.7                    # kit npn13G2 cell, abutted
ROW_PITCH = (7.56, 6.66)         # dummy to output (mirrored), output to dump
CELL_HEIGHT = 21.33
GAP = 1.0                        # substrate tap row between device rows
CHANNEL = 2.0                    # line spine between the halves
BOTTOM, TOP = 3.33, 3.78         # device centre to its cell edges

# local y of a cell row, from the dummy's centre
Y_OUT, Y_DUMP = ROW_PITCH[0], ROW_PITCH[0] + ROW_PITCH[1]
Y_STACK = 3.78                   # collector via stacks, midway between emitters
Y_HIGH, Y_LOW = 6.0, 2.4         # collector trunks, Metal5
Y_CP, Y_CN = 7.8, 13.95          # emitter trunks, over the emitters and clear of the lines
EMITTER_METAL = (4, 5)           # cp, cn
Y_VDD = 16.7                     # dump collector rail, Metal1, 1 um wide
EMITTER_TRUNK = 0.4              # about 1 mA/um at the spine tap
COLLECTOR_TRUNK = 0.4
Y_FINGER = 8.9                   # top of the compensation fingers, Metal3
TRACK_0, TRACK_PITCH, TRACK_WIDTH = 8.81, 0.44, 0.2
SPINE_OUT, SPINE_IN = 7.0, 3.4   # spine tracks from the centre: op and on, cp and cn
Y_CROSS = 18.0                   # cp and cn swap sides in row 2, clear of Metal5

SEGMENTS = len(generator.SEGMENT_CELLS)
ORDER = generator.cell_order()
COLUMNS = generator.COLUMNS
ROWS = len(ORDER) // COLUMNS

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("steering_array")
kit = db.Layout()
kit.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def layer(spec):
    return layout.layer(*spec)


def box(spec, x0, y0, x1, y1):
    grid = 0.005
    snap = [round(v / grid) * grid for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
    top.shapes(layer(spec)).insert(db.DBox(*snap))


def via(level, x, y):
    """One via of the given level with its pads on both metals."""
    half = VIA_SIZE[level] / 2
    box(VIA[level], x - half, y - half, x + half, y + half)
    for metal, size in zip((level, level + 1), PAD[level]):
        box(METAL[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def line_via(x, y):
    """Via1 from a base jog onto a line track, with no pad beyond the track."""
    half = VIA_SIZE[1] / 2
    box(VIA[1], x - half, y - half, x + half, y + half)
    box(METAL[2], x - 0.25, y - TRACK_WIDTH / 2, x + 0.25, y + TRACK_WIDTH / 2)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def label(metal, text, x, y):
    number = METAL[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    box((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ---------------------------------------------------------------- placement
def column_x(index):
    """Centre of device column index, 0 and 21 being the ring."""
    x = PITCH_X / 2 + PITCH_X * index
    return x + CHANNEL if index > COLUMNS else x


def row_base(row):
    """Bottom edge of cell row, the ring's bottom row being -1."""
    return BOTTOM + TOP + GAP + row * (CELL_HEIGHT + GAP)


def device_rows(row):
    """Centre y and mirroring of the three device rows of a cell row."""
    y0 = row_base(row) + BOTTOM
    return ((y0, False), (y0 + Y_OUT, True), (y0 + Y_DUMP, False))


COLUMN_COUNT = 2 * COLUMNS + 2
WIDTH = PITCH_X * COLUMN_COUNT + CHANNEL
RING_TOP_Y = row_base(ROWS) + BOTTOM
HEIGHT = RING_TOP_Y + TOP
CENTRE_X = PITCH_X * (COLUMNS + 1) + CHANNEL / 2


def place(x, y, mirror_y, mirror_x):
    rotation = 2 if mirror_x else 0
    flip = mirror_y != mirror_x
    top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(rotation, flip, x, y)))


def local(x, y, sx, sy):
    """Box helper in a device's own frame, mirrored as the device is."""
    def draw(spec, x0, y0, x1, y1):
        box(spec, x + sx * x0, y + sy * y0, x + sx * x1, y + sy * y1)
    return draw


def tie_to_vss(x, y, mirror_y, side):
    """Short a ring dummy's base, emitter and collector on Metal1 toward side."""
    sy = -1 if mirror_y else 1
    draw = local(x, y, side, sy)
    draw(METAL[1], -0.3, -1.02, 0.3, -0.785)
    draw(METAL[1], 0.9, -1.26, 2.45, -1.02)
    draw(METAL[1], 0.9, 1.01, 2.45, 1.25)
    draw(METAL[1], 2.15, -1.26, 2.45, 1.25)


cells = {}
for position, segment in enumerate(ORDER):
    cells[generator.fold(position, len(ORDER))] = segment

for row in range(ROWS):
    for column in range(COLUMNS):
        for side in (0, 1):
            index = 1 + 2 * column + side
            for y, mirror_y in device_rows(row):
                place(column_x(index), y, mirror_y, side == 1)
    for y, mirror_y in device_rows(row):
        for index, side in ((0, -1), (COLUMN_COUNT - 1, 1)):
            place(column_x(index), y, mirror_y, False)
            tie_to_vss(column_x(index), y, mirror_y, side)

# ---------------------------------------------------------------- dummy ring, top and bottom
for y in (BOTTOM, RING_TOP_Y):
    for index in range(COLUMN_COUNT):
        place(column_x(index), y, False, False)
        if index in (0, COLUMN_COUNT - 1):
            tie_to_vss(column_x(index), y, False, -1 if index == 0 else 1)
            continue
        x = column_x(index)
        tie_to_vss(x, y, False, 1)
        if y == BOTTOM:
            box(METAL[1], x + 2.15, y, x + 2.45, y + TOP + GAP / 2 + 0.18)
        else:
            box(METAL[1], x + 2.15, y - BOTTOM - GAP / 2 - 0.18, x + 2.45, y)

# ---------------------------------------------------------------- substrate taps and vss
gaps = [row_base(row) - GAP / 2 for row in range(ROWS + 1)]
for y in gaps:
    box(PSD, 0, y - GAP / 2, WIDTH, y + GAP / 2)
    box(ACTIV, 0.3, y - 0.18, WIDTH - 0.3, y + 0.18)
    box(METAL[1], 0.3, y - 0.18, WIDTH - 0.3, y + 0.18)
    x = 0.6
    while x < WIDTH - 0.6:
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x += 1.0
for x in (column_x(0) - 2.3, column_x(COLUMN_COUNT - 1) + 2.3):
    box(METAL[1], x - 0.15, 0.3, x + 0.15, HEIGHT - 0.3)
label(1, "vss", column_x(0) - 2.3, HEIGHT / 2)

# ---------------------------------------------------------------- vdd side straps, Metal4
for x in (column_x(0), column_x(COLUMN_COUNT - 1)):
    box(METAL[4], x - 1.5, row_base(0), x + 1.5, row_base(ROWS - 1) + CELL_HEIGHT)
label(4, "vdd", column_x(0), row_base(ROWS // 2) + BOTTOM + Y_VDD)

# ---------------------------------------------------------------- steering cells
spine_x = [CENTRE_X + TRACK_PITCH * (line - SEGMENTS + 0.5) for line in range(2 * SEGMENTS)]
spine_top = [0.0] * (2 * SEGMENTS)
p_ends = (column_x(1) - 0.3, column_x(COLUMN_COUNT - 3) + 0.3)
n_ends = (column_x(2) - 0.3, column_x(COLUMN_COUNT - 2) + 0.3)


def track_y(line):
    return TRACK_0 + TRACK_PITCH * line + TRACK_WIDTH / 2


for row in range(ROWS):
    (y_dummy, _), (y_out, _), (y_dump, _) = device_rows(row)
    reach = {}

    for column in range(COLUMNS):
        segment = cells[(column, row)]
        for side in (0, 1):
            index = 1 + 2 * column + side
            x = column_x(index)
            outer = -1 if side == 0 else 1
            left_half = index <= COLUMNS

            # collectors of the output and its dummy, to the trunk
            box(METAL[1], x - 0.15, y_dummy + 1.01, x + 0.15, y_out - 1.01)
            high = (side == 0) == left_half
            stack(x, y_dummy + Y_STACK, 1, 5)
            trunk_y = y_dummy + (Y_HIGH if high else Y_LOW)
            box(METAL[5], x - 0.3, y_dummy + Y_STACK, x + 0.3, trunk_y)

            # emitters of the output and the dump, to cp or cn
            via(2, x, y_out)
            via(2, x, y_dump)
            box(METAL[3], x - 0.25, y_out, x + 0.25, y_dump)
            stack(x, y_dummy + (Y_CP, Y_CN)[side], 3, EMITTER_METAL[side])

            # Where the other output's trunk is the upper one, it drops a finger
            # beside this emitter strap, so that op couples to cn as much as the
            # output devices couple it to cp. Each half holds one side's fingers.
            if not high:
                finger_x = x - 0.75 * outer
                stack(finger_x, y_dummy + Y_HIGH, 3, 5)
                box(METAL[3], finger_x - 0.1, y_dummy + Y_HIGH, finger_x + 0.1, y_dummy + Y_FINGER)
                box(METAL[3], x - 0.49 * outer, y_dummy + Y_OUT - 0.4, finger_x + 0.1 * outer,
                    y_dummy + Y_FINGER)

            # dump collector to the vdd rail
            box(METAL[1], x - 0.3, y_dump + 1.01, x + 0.3, y_dummy + Y_VDD)

            # dummy emitter to its base
            box(METAL[1], x - 0.3, y_dummy - 1.02, x + 0.3, y_dummy - 0.785)

            # output base to so, outer side
            so_y = y_dummy + track_y(segment)
            xs = x + 1.6 * outer
            box(METAL[1], x, y_out + 1.02, xs + 0.15 * outer, y_out + 1.26)
            box(METAL[1], xs - 0.15, y_out + 1.02, xs + 0.15, so_y + 0.2)
            line_via(xs, so_y)

            # dump and dummy bases to sd, one jog a cell between its two devices
            sd_y = y_dummy + track_y(SEGMENTS + segment)
            xd = x - PITCH_X / 2 * outer
            box(METAL[1], x, y_dummy - 1.26, xd - 0.15 * outer, y_dummy - 1.02)
            box(METAL[1], x, y_dump - 1.26, xd - 0.15 * outer, y_dump - 1.02)
            if side == 0:
                box(METAL[1], xd - 0.15, y_dummy - 1.26, xd + 0.15, y_dump - 1.02)
                line_via(xd, sd_y)

            for line, xv in ((segment, xs), (SEGMENTS + segment, xd)):
                low, high_x = reach.get(line, (spine_x[line], spine_x[line]))
                reach[line] = (min(low, xv), max(high_x, xv))

    # line tracks, Metal2, each reaching only its own cells
    for line, (low, high_x) in reach.items():
        y = y_dummy + track_y(line)
        box(METAL[2], low - 0.2, y - TRACK_WIDTH / 2, high_x + 0.2, y + TRACK_WIDTH / 2)
        half = VIA_SIZE[2] / 2
        box(VIA[2], spine_x[line] - half, y - half, spine_x[line] + half, y + half)
        spine_top[line] = max(spine_top[line], y + 0.2)

    # collector trunks, Metal5, op and on crossed at the spine
    y_high, y_low = y_dummy + Y_HIGH, y_dummy + Y_LOW
    half = COLLECTOR_TRUNK / 2
    box(METAL[5], p_ends[0], y_high - half, CENTRE_X + 0.5, y_high + half)
    box(METAL[5], CENTRE_X - 0.5, y_low - half, CENTRE_X + 0.5, y_high + half)
    box(METAL[5], CENTRE_X - 0.5, y_low - half, p_ends[1], y_low + half)
    box(METAL[5], n_ends[0], y_low - half, CENTRE_X - 1.2, y_low + half)
    box(METAL[5], CENTRE_X + 1.2, y_high - half, n_ends[1], y_high + half)
    via(4, CENTRE_X - 1.5, y_low)
    via(4, CENTRE_X + 1.5, y_high)
    box(METAL[4], CENTRE_X - 1.75, y_low - 0.25, CENTRE_X + 1.75, y_low + 0.25)
    box(METAL[4], CENTRE_X + 1.25, y_low - 0.25, CENTRE_X + 1.75, y_high + 0.25)

    # Emitter trunks. Both run the whole row, past the last column of their own
    # side, so that op and on couple alike to each. cn runs on Metal5, where it
    # carries less wiring, but cp is kept on Metal4, because on Metal5 it coupled
    # 0.5 to 1.9 fF more to op than to on and raised the codes' excess over
    # their cell ratios.
    half = EMITTER_TRUNK / 2
    for y, metal in zip((y_dummy + Y_CP, y_dummy + Y_CN), EMITTER_METAL):
        box(METAL[metal], p_ends[0], y - half, n_ends[1], y + half)

    # vdd rail, Metal1, up to the side straps
    y = y_dummy + Y_VDD
    box(METAL[1], column_x(0), y - 0.5, column_x(COLUMN_COUNT - 1), y + 0.5)
    for x in (column_x(0), column_x(COLUMN_COUNT - 1)):
        stack(x, y, 1, 4)

    # spine taps: op left, on right, on TopMetal2; cp and cn on TopMetal1
    stack(CENTRE_X - SPINE_OUT, y_high, 5, 7)
    stack(CENTRE_X + SPINE_OUT, y_high, 5, 7)
    swapped = y_dummy + Y_CP > row_base(2) + BOTTOM + Y_CROSS
    cp_x = CENTRE_X + (SPINE_IN if swapped else -SPINE_IN)
    stack(cp_x, y_dummy + Y_CP, EMITTER_METAL[0], 6)
    stack(2 * CENTRE_X - cp_x, y_dummy + Y_CN, EMITTER_METAL[1], 6)

# ---------------------------------------------------------------- spine
first_high = device_rows(0)[0][0] + Y_HIGH
last_cp = device_rows(ROWS - 1)[0][0] + Y_CN + 0.95
for sign in (-1, 1):
    box(METAL[7], CENTRE_X + sign * (SPINE_OUT - 1.0), first_high - 0.95,
        CENTRE_X + sign * (SPINE_OUT + 1.0), HEIGHT)

# cp and cn swap sides once, so each output trunk couples to both alike
cross = row_base(2) + BOTTOM + Y_CROSS
near, far = SPINE_IN - 0.82, SPINE_IN + 0.82
box(METAL[6], CENTRE_X + near, 0, CENTRE_X + far, cross + 0.82)
box(METAL[6], CENTRE_X - far, cross - 0.82, CENTRE_X + far, cross + 0.82)
box(METAL[6], CENTRE_X - far, cross - 0.82, CENTRE_X - near, last_cp)
box(METAL[6], CENTRE_X - far, 0, CENTRE_X - near, cross - 2.46)
box(METAL[6], CENTRE_X + near, cross + 2.46, CENTRE_X + far, last_cp)
via(5, CENTRE_X - SPINE_IN, cross - 3.09)
via(5, CENTRE_X + SPINE_IN, cross + 3.09)
box(METAL[5], CENTRE_X - SPINE_IN - 0.31, cross - 3.4, CENTRE_X + SPINE_IN + 0.31, cross - 2.78)
box(METAL[5], CENTRE_X + SPINE_IN - 0.31, cross - 3.4, CENTRE_X + SPINE_IN + 0.31, cross + 3.4)

for line, x in enumerate(spine_x):
    box(METAL[3], x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, spine_top[line])

# ---------------------------------------------------------------- ports
label(6, "cp", CENTRE_X - SPINE_IN, 1.0)
label(6, "cn", CENTRE_X + SPINE_IN, 1.0)
label(7, "op", CENTRE_X - SPINE_OUT, HEIGHT - 1.0)
label(7, "on", CENTRE_X + SPINE_OUT, HEIGHT - 1.0)
for segment in range(SEGMENTS):
    label(3, f"so{segment}", spine_x[segment], 0.5)
    label(3, f"sd{segment}", spine_x[SEGMENTS + segment], 0.5)

output = globals().get("output") or os.path.join(ROOT, "build/layout/steering_array.gds")
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
print(f"wrote {output}: {WIDTH:.2f} x {HEIGHT:.2f} um")
