SITES = 7

WN, WP = 0.74, 1.12
PITCH = 0.51

# One strip on each half: Y drain, A, the supply shared with the output inverter, its first finger,
# the X drain, its second finger, supply. The fingers' contact columns are 0.86 um apart across the
# X drain (the least that keeps them Cnt.b apart), so that the X strap rises between the gate
# contacts. Y runs on the lower underpass from its drain strap to both output gate columns.
INPUT = 1.20
FIRST = INPUT + PITCH
SECOND = FIRST + 0.86
ESCAPE = 0.39
HALF = 0.08

DEVICES = [
    dict(name="MN1", type="sg13_lv_nmos", w=WN, x=INPUT),
    dict(name="MN2", type="sg13_lv_nmos", w=WN, x=FIRST),
    dict(name="MN3", type="sg13_lv_nmos", w=WN, x=SECOND),
    dict(name="MP1", type="sg13_lv_pmos", w=WP, x=INPUT),
    dict(name="MP2", type="sg13_lv_pmos", w=WP, x=FIRST),
    dict(name="MP3", type="sg13_lv_pmos", w=WP, x=SECOND),
]


def draw(c):
    gate_n = c.device("MN1").gate_pad()
    gate_p = c.device("MP1").gate_pad()

    # supplies
    c.to_rails("1", 1)
    c.to_rails("3", 1)

    # input
    c.pin("A", INPUT - HALF, gate_n[1], INPUT + HALF, gate_p[3])

    # Y on the lower underpass
    y_x = round(INPUT - ESCAPE, 3)
    c.escape(y_x, *c.pads("1", 0))
    c.strap(FIRST, gate_n[1], gate_p[3])
    c.strap(SECOND, gate_n[1], gate_p[3])
    c.tunnel(0, y_x, SECOND, [y_x, FIRST, SECOND])

    # shared X drain
    for kind in ("MN", "MP"):
        left, right = c.device(kind + "2"), c.device(kind + "3")
        c.activ(left.active[2], left.active[1], right.active[0], left.active[3])
        pad_left, pad_right = left.sd_pad(1), right.sd_pad(0)
        c.metal1(pad_left[0], pad_left[1], pad_right[2], pad_left[3])
    middle = round((FIRST + SECOND) / 2, 3)
    drain_n = c.device("MN2").sd_pad(1)
    drain_p = c.device("MP2").sd_pad(1)
    c.pin("X", middle - 0.10, drain_n[1], middle + 0.10, drain_p[3])
