SITES = 15
INNER_CONTACT_SITES = [0, 8, 14]

WN, WP = 0.74, 1.12
PITCH = 0.51

# gate columns: Q0 A1 A2 B3 | gap | B4 Q5 Yg6 on both halves, with the PMOS output
# inverter's gate one pitch left of Q0
Q0 = 1.65
A1 = Q0 + PITCH
A2 = A1 + 2 * PITCH
B3 = A2 + PITCH
B4 = B3 + 1.20
Q5 = B4 + PITCH
YG = Q5 + PITCH
YG_P = Q0 - PITCH

DEVICES = [
    dict(name="MN1", type="sg13_lv_nmos", w=WN, x=Q0),
    dict(name="MN2", type="sg13_lv_nmos", w=WN, x=A1),
    dict(name="MN3", type="sg13_lv_nmos", w=WN, x=A2),
    dict(name="MN4", type="sg13_lv_nmos", w=WN, x=B3),
    dict(name="MN5", type="sg13_lv_nmos", w=WN, x=B4),
    dict(name="MN6", type="sg13_lv_nmos", w=WN, x=Q5),
    dict(name="MN7", type="sg13_lv_nmos", w=WN, x=YG),
    dict(name="MP7", type="sg13_lv_pmos", w=WP, x=YG_P),
    dict(name="MP1", type="sg13_lv_pmos", w=WP, x=Q0),
    dict(name="MP2", type="sg13_lv_pmos", w=WP, x=A1),
    dict(name="MP3", type="sg13_lv_pmos", w=WP, x=A2),
    dict(name="MP4", type="sg13_lv_pmos", w=WP, x=B3),
    dict(name="MP5", type="sg13_lv_pmos", w=WP, x=B4),
    dict(name="MP6", type="sg13_lv_pmos", w=WP, x=Q5),
]

HALF = 0.08
STUB = 0.05

# the B and Q straps are widened by 0.02 and 0.05 um so that each covers a routing track of the
# 0.48 um grid (x = 3.60 and 5.52); A's strap sits on the track at x = 2.16


def draw(c):
    rows = c.rows()
    d = {name: c.device(name) for name in ("MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7",
                                             "MP1", "MP2", "MP3", "MP4", "MP5", "MP6", "MP7")}
    y_t1, y_t2 = c.tunnel_y(0), c.tunnel_y(1)
    cont = c.template["contacts"]["size"] / 2
    n_pad = d["MN1"].sd_pad(0)
    p_pad = d["MP1"].sd_pad(0)
    n_gate = d["MN1"].gate_pad()
    p_gate = d["MP1"].gate_pad()
    n_lo, n_hi = n_pad[1], n_pad[3]
    p_lo, p_hi = p_pad[1], p_pad[3]

    def vertical(x, y1, y2, half=HALF):
        c.metal1(x - half, y1, x + half, y2)

    # sources to the rails
    for name, index in (("MN2", 1), ("MN3", 0), ("MN6", 1)):
        pad = d[name].sd_pad(index)
        c.metal1(pad[0], rows["vss"], pad[2], pad[3])
    for name, index in (("MP1", 0), ("MP4", 1), ("MP5", 0)):
        pad = d[name].sd_pad(index)
        c.metal1(pad[0], pad[1], pad[2], rows["vdd"])

    # A: both gate columns, joined in the NMOS gate-contact row
    c.pin("A", A1 - HALF, n_gate[1], A1 + HALF, p_gate[3])
    vertical(A2, n_gate[1], p_gate[3])
    c.metal1(A1 - 0.13, n_gate[1], A2 + 0.13, n_gate[3])

    # B: both gate columns, joined in the PMOS gate-contact row
    c.pin("B", B3 - HALF - 0.02, n_gate[1], B3 + HALF, p_gate[3])
    vertical(B4, n_gate[1], p_gate[3])
    c.metal1(B3 - 0.13, p_gate[1], B4 + 0.13, p_gate[3])

    # Q: gate columns Q0 and Q5, the two drains at the cell ends, all on the upper underpass
    vertical(Q0, n_gate[1], p_gate[3])
    c.pin("Q", Q5 - HALF, n_gate[1], Q5 + HALF + 0.05, p_gate[3])
    q5_contact = Q5 - 0.12
    c.metal1(q5_contact - cont - STUB, y_t2 - cont, Q5, y_t2 + cont)
    qd_p = d["MP7"].sd_pad(0)
    qd_p_x = YG_P - 0.47
    c.metal1(qd_p_x - HALF, qd_p[1], qd_p[2], qd_p[3])
    vertical(qd_p_x, y_t2 - cont - STUB, qd_p[3])
    qd_n = d["MN7"].sd_pad(1)
    qd_n_x = YG + 0.39
    c.metal1(qd_n[0], qd_n[1], qd_n_x + HALF, qd_n[3])
    vertical(qd_n_x, qd_n[1], y_t2 + cont + STUB)
    c.tunnel(1, qd_p_x, qd_n_x, [qd_p_x, Q0, q5_contact, qd_n_x])

    # Y: left drain and PMOS inverter gate, the two gap bridges, right drain and NMOS inverter gate,
    # all on the lower underpass
    y_left = d["MN1"].sd_pad(0)
    c.metal1(YG_P - HALF, y_left[1], y_left[2], y_left[3])
    vertical(YG_P, y_left[1], p_gate[3])
    left_p = d["MP2"].sd_pad(1)
    right_p = d["MP3"].sd_pad(0)
    gap_p = (A1 + A2) / 2
    c.metal1(left_p[0], left_p[1], right_p[2], left_p[1] + 0.30)
    vertical(gap_p, y_t1 - cont - STUB, left_p[1] + 0.30)
    left_n = d["MN4"].sd_pad(1)
    right_n = d["MN5"].sd_pad(0)
    gap_n = B3 + 0.80
    c.metal1(left_n[0], left_n[3] - 0.30, right_n[2], left_n[3])
    vertical(gap_n, left_n[3] - 0.30, y_t1 + cont + STUB)
    y_right = d["MP6"].sd_pad(1)
    y_right_x = Q5 + 0.39
    vertical(y_right_x, n_gate[1], y_right[3])
    c.tunnel(0, YG_P, y_right_x, [YG_P, gap_p, gap_n, y_right_x])
    c.node("Y", y_right_x, (y_t1 + y_t2) / 2)
