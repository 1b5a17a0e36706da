SITES = 5

WN, WP = 0.74, 1.12

# The two fingers share the Y drain, with their contact columns 0.86 um apart (the least that keeps
# them Cnt.b apart), so that the Y strap rises between the gate contacts. A joins the two gate
# columns on the lower underpass, under that strap.
LEFT = 0.77
RIGHT = LEFT + 0.86
HALF = 0.08

DEVICES = [
    dict(name="MN1", type="sg13_lv_nmos", w=WN, x=LEFT),
    dict(name="MN2", type="sg13_lv_nmos", w=WN, x=RIGHT),
    dict(name="MP1", type="sg13_lv_pmos", w=WP, x=LEFT),
    dict(name="MP2", type="sg13_lv_pmos", w=WP, x=RIGHT),
]


def draw(c):
    gate_n = c.device("MN1").gate_pad()
    gate_p = c.device("MP1").gate_pad()

    # sources to the rails
    c.to_rails("1", 0)
    c.to_rails("2", 1)

    # shared drain
    for kind in ("MN", "MP"):
        left, right = c.device(kind + "1"), c.device(kind + "2")
        c.activ(left.active[2], left.active[1], right.active[0], left.active[3])
        pad_left, pad_right = left.sd_pad(1), right.sd_pad(0)
        c.metal1(pad_left[0], pad_left[1], pad_right[2], pad_left[3])

    # output strap
    middle = round((LEFT + RIGHT) / 2, 3)
    drain_n = c.device("MN1").sd_pad(1)
    drain_p = c.device("MP1").sd_pad(1)
    c.pin("Y", middle - 0.10, drain_n[1], middle + 0.10, drain_p[3])

    # input on both gate columns
    c.pin("A", LEFT - HALF, gate_n[1], LEFT + HALF, gate_p[3])
    c.strap(RIGHT, gate_n[1], gate_p[3])
    c.tunnel(0, LEFT, RIGHT, [LEFT, RIGHT])
