SITES = 40
INNER_CONTACT_SITES = [0, 8, 18, 28, 31, 39]

WN, WP = 0.74, 1.12
PITCH = 0.51
HALF = 0.08

# a stage is one strip per half with gate columns in1 in2 in2 o o in1 Y, left to right; the two o
# columns are 0.96 apart so that the Y drain between them escapes upwards and its underpass contact
# clears the o contacts on the other track by 0.48
STAGE_GATES = (0, PITCH, 2 * PITCH, 3 * PITCH, 3 * PITCH + 0.96, 4 * PITCH + 0.96, 5 * PITCH + 0.96)
ESCAPE = 0.48
ESCAPE_LEFT = 0.39

# gate columns of INV1 and INV2 and the first column of each stage, chosen so that CLK, D and Q sit on
# routing tracks and the inner-stripe contacts at sites 8, 18, 28 and 31 fall in the gaps between straps
INV = 1.20
STAGES = {"A": 3.12, "Q": 8.25, "B": 14.55}

# the output inverter MNQ8 and MPQ8, on a strip of its own right of the output stage with Q at its left,
# so that Q's strap lies on a routing track between QF's strap and the inverter's gate
OUT = STAGES["Q"] + STAGE_GATES[6] + 1.35

# x of the strap joining the two in2 columns, from the stage's first column, beside the gap that is
# kept for the stage's inner-stripe contact
JOIN = {"A": 0.50, "Q": 1.05, "B": 1.00}

# Metal2 lines in the gap between the inner stripes, clear of the inner-stripe contacts
Y_D, Y_CKB, Y_B = 2.07, 2.52, 2.93


def stage_x(stage):
    return [round(STAGES[stage] + dx, 3) for dx in STAGE_GATES]


def devices():
    columns = [("1", INV), ("2", INV + PITCH)]
    for stage in STAGES:
        columns += [(f"{stage}{index + 1}", x) for index, x in enumerate(stage_x(stage))]
    columns.append(("Q8", OUT))
    out = []
    for name, x in columns:
        out.append(dict(name="MN" + name, type="sg13_lv_nmos", w=WN, x=x))
        out.append(dict(name="MP" + name, type="sg13_lv_pmos", w=WP, x=x))
    return out


DEVICES = devices()


def draw(c):
    gate_n = c.device("MN1").gate_pad()
    gate_p = c.device("MP1").gate_pad()
    gate_low, gate_high = gate_n[1], gate_p[3]

    vertical, pads, to_rails, escape = c.strap, c.pads, c.to_rails, c.escape

    def gate_strap(x):
        vertical(x, gate_low, gate_high)

    # clock inverters: CKB drain at the left, VSS and VDD shared, CK drain at the right
    inv2 = INV + PITCH
    ckb_x = INV - ESCAPE_LEFT
    ck_x = inv2 + ESCAPE
    to_rails("1", 1)
    escape(ckb_x, *pads("1", 0))
    escape(ck_x, *pads("2", 1))
    c.pin("CLK", INV - HALF, gate_low, INV + HALF, gate_high)
    gate_strap(inv2)
    c.tunnel(0, ckb_x, inv2, [ckb_x, inv2])
    c.node("CKB", ckb_x, c.tunnel_y(0))
    c.node("CK", ck_x, c.tunnel_y(1))

    outputs = {}
    joins = {}
    for stage in STAGES:
        x = stage_x(stage)

        def name(column):
            return f"{stage}{column + 1}"

        # the two VSS and VDD columns to the rails
        to_rails(name(1), 1)
        to_rails(name(5), 1)

        # in1 columns and the o columns as plain straps
        for column in (0, 3, 4, 5, 6):
            gate_strap(x[column])

        # in2 columns joined in both gate rows, with one strap between them
        join = round(x[0] + JOIN[stage], 3)
        for device in ("MN", "MP"):
            left = c.device(device + name(1)).gate_pad()
            right = c.device(device + name(2)).gate_pad()
            c.metal1(left[0], left[1], right[2], right[3])
        gate_strap(join)
        joins[stage] = join

        # inner node Y: left drain, middle drain and the inverter gate on the lower underpass
        inner_left = round(x[0] - ESCAPE_LEFT, 3)
        inner_middle = round(x[3] + ESCAPE, 3)
        escape(inner_left, *pads(name(0), 0))
        n_left, p_left = pads(name(3), 1)
        n_right, p_right = pads(name(4), 0)
        for device in ("MN", "MP"):
            left = c.device(device + name(3)).active
            right = c.device(device + name(4)).active
            c.activ(left[2], left[1], right[0], left[3])
        c.metal1(n_left[0], n_left[1], n_right[2], n_left[3])
        c.metal1(p_left[0], p_left[1], p_right[2], p_left[3])
        vertical(inner_middle, n_left[1], p_left[3])
        c.tunnel(0, inner_left, x[6], [inner_left, inner_middle, x[6]])
        c.node("Y" + stage, inner_middle, (c.tunnel_y(0) + c.tunnel_y(1)) / 2)

        # stage output: inverter drain at the right end
        out_x = round(x[6] + ESCAPE, 3)
        escape(out_x, *pads(name(6), 1))
        outputs[stage] = out_x

    a, q, b = (stage_x(stage) for stage in ("A", "Q", "B"))

    # CK from INV2 to LA's in2 strap, on the upper underpass under LA's Y and D straps
    c.tunnel(1, ck_x, joins["A"], [ck_x, joins["A"]])

    # A: LA's feedback columns, its drain, and the output stage's in2 strap
    c.tunnel(1, a[3], joins["Q"], [a[3], a[4], outputs["A"], joins["Q"]])
    c.node("A", outputs["A"], c.tunnel_y(1))

    # QF and B: each stage's feedback columns and its drain
    c.tunnel(1, q[3], outputs["Q"], [q[3], q[4], outputs["Q"]])
    c.node("QF", outputs["Q"], c.tunnel_y(1))
    c.tunnel(1, b[3], outputs["B"], [b[3], b[4], outputs["B"]])
    c.node("B", outputs["B"], c.tunnel_y(1))

    # output inverter: gate on YQ's underpass, Q at the left drain, supplies to the rails
    out_x = round(OUT - ESCAPE_LEFT, 3)
    gate_strap(OUT)
    c.tunnel(0, q[6], OUT, [OUT])
    to_rails("Q8", 1)
    escape(out_x, *pads("Q8", 0))
    n_q, p_q = pads("Q8", 0)
    c.pin("Q", out_x - HALF, n_q[1], out_x + HALF, p_q[3])

    # D: the pin on LA's first column, and the in1 columns of LA and LB in Metal2
    c.pin("D", a[0] - HALF, gate_low, a[0] + HALF, gate_high)
    c.metal2_net(Y_D, [a[0], a[5], b[0], b[5]])

    # CKB from INV2's gate strap to LB's in2 strap, and B from LB's o column to the output stage's in1
    # columns
    c.metal2_net(Y_CKB, [inv2, joins["B"]])
    c.metal2_net(Y_B, [q[0], q[5], b[4]])
