SITES = 25
INNER_CONTACT_SITES = [0, 4, 14, 24]

WN, WP = 0.74, 1.12
# the storage devices, narrower than the drivers and the transmission gates so that a write wins
WN_S, WP_S = 0.30, 0.42
PITCH = 0.51
HALF = 0.08

# Left to right: the inverters driving DN and DI from D on one strip; then one strip with the enable
# inverter (G to GB), the inverter driving DP from DI, and the access and storage columns of X1 and X2;
# the strip of X3 and X4, whose last contact carries DN's strap from the NMOS to the PMOS pad; and the
# output inverter, with Q at its left. A node strip holds, on each half, the columns
# access, storage, storage, access: the storage pair shares its supply contact, and each node's drain
# lies between its access and its storage column, 0.86 um apart (the least that keeps the two contacts
# Cnt.b apart) so that the drain strap escapes upwards. DP escapes the same way between its driver and
# the first access column.
WIDE = 0.86
STRIP = (0, WIDE, WIDE + PITCH, 2 * WIDE + PITCH)

# gate columns; the breaks at sites 4 and 14 hold inner-stripe contacts clear of every strap
DRIVE_DN = 0.765
DRIVE_DI = DRIVE_DN + PITCH
ENABLE = 2.965
DRIVE_DP = ENABLE + PITCH
NODES = {"12": round(DRIVE_DP + WIDE, 3), "34": 7.585}
OUT = 10.96

# end straps: 0.39 um from the gate column, the least that keeps Metal1 space to its gate pad; DN's
# is 0.415 um from the last access column, clear of the turned via pad on its PMOS gate
ESCAPE = 0.39
ESCAPE_DN = 0.415

# Metal2 lines. In the middle band: X1, X3, X2, X4 and, on the PMOS gate-contact row, GB, whose enable
# inverter reaches the first access column on X4's height left of X4's line; G runs on the lower
# underpass. In the device zones: DN and DP, each on both halves, because each joins its NMOS and PMOS
# pads at one strap only, DP's beside its driver and DN's at the end of the X3 X4 strip.
Y_X1, Y_X3, Y_X2, Y_X4, Y_GB = 1.44, 1.85, 2.67, 3.15, 3.64
Y_DN_N, Y_DP_N, Y_DP_P, Y_DN_P = 0.545, 0.955, 4.25, 4.66

# the underpass contact's Metal1 reaches 0.13 um past the track: half the contact and a 0.05 end
CONTACT_REACH = 0.13

# GB's straps on the access columns run down to here from the PMOS gate pads, for the Metal1 area
GB_STRAP = 3.20

# Metal1 links inside a node strip, between the inner stripes: the lower one joins a storage column's
# NMOS gate to the next node's drain, the upper one a drain to the next storage column's PMOS gate
LOCAL_LEFT = {"lower": (2.175, 2.335), "upper": (2.515, 2.675)}
LOCAL_RIGHT = {"lower": (1.78, 1.94), "upper": (2.12, 2.28)}


def strip_x(pair):
    return [round(NODES[pair] + dx, 3) for dx in STRIP]


def devices():
    x12, x34 = strip_x("12"), strip_x("34")
    columns = [("DN", DRIVE_DN, WN, WP), ("DI", DRIVE_DI, WN, WP), ("GB", ENABLE, WN, WP),
               ("DP", DRIVE_DP, WN, WP),
               ("A1", x12[0], WN, WP), ("1", x12[1], WN_S, WP_S), ("2", x12[2], WN_S, WP_S),
               ("A2", x12[3], WN, WP),
               ("A3", x34[0], WN, WP), ("3", x34[1], WN_S, WP_S), ("4", x34[2], WN_S, WP_S),
               ("A4", x34[3], WN, WP),
               ("Q", OUT, WN, WP)]
    out = []
    for name, x, wn, wp in columns:
        out.append(dict(name="MN" + name, type="sg13_lv_nmos", w=wn, x=x))
        out.append(dict(name="MP" + name, type="sg13_lv_pmos", w=wp, x=x))
    return out


DEVICES = devices()


def draw(c):
    gate_n = c.device("MNA1").gate_pad()
    gate_p = c.device("MPA1").gate_pad()
    gate_low, gate_high = gate_n[1], gate_p[3]

    vertical, pads, to_rails, escape = c.strap, c.pads, c.to_rails, c.escape

    def merge_drain(left, right):
        """Joins the right contact of one column to the left contact of the next across a drain, with
        the Activ and the Metal1 as high as the narrower device, and a strap between the columns."""
        for device in ("MN", "MP"):
            a = c.device(device + left).active
            b = c.device(device + right).active
            c.activ(a[2], max(a[1], b[1]), b[0], min(a[3], b[3]))
            pa = c.device(device + left).sd_pad(1)
            pb = c.device(device + right).sd_pad(0)
            c.metal1(pa[0], max(pa[1], pb[1]), pb[2], min(pa[3], pb[3]))
        x = round((c.device("MN" + left).gate_x[0] + c.device("MN" + right).gate_x[0]) / 2, 3)
        n = c.device("MN" + left).sd_pad(1)
        p = c.device("MP" + left).sd_pad(1)
        vertical(x, n[1], p[3])
        return x

    def fill(x, y1, y2):
        half = c.template["metal2"]["metal1_pad"][0] / 2
        c.metal1(x - half, y1, x + half, y2)

    def link(x1, x2, band):
        c.metal1(x1 - HALF, band[0], x2 + HALF, band[1])

    def lower(name, x, top):
        """From a storage column's NMOS gate pad up to top."""
        vertical(x, c.device("MN" + name).gate_pad()[1], top)

    def upper(name, x, bottom):
        """From a storage column's PMOS gate pad down to bottom."""
        vertical(x, bottom, c.device("MP" + name).gate_pad()[3])

    # DN and DI drivers: DN at the left end, the shared supply, DI at the right end; both gates on D,
    # joined in the two gate-contact rows, with the pin strap over the supply between them. DN's pads
    # here take only the vias of its Metal2 lines.
    to_rails("DN", 1)
    di_x = round(DRIVE_DI + ESCAPE, 3)
    escape(di_x, *pads("DI", 1))
    for device in ("MN", "MP"):
        left = c.device(device + "DN").gate_pad()
        right = c.device(device + "DI").gate_pad()
        c.metal1(left[0], left[1], right[2], right[3])
    d_x = round((DRIVE_DN + DRIVE_DI) / 2, 3)
    c.pin("D", d_x - HALF, gate_low, d_x + HALF, gate_high)
    c.node("DI", di_x, c.tunnel_y(0))

    # enable inverter: GB at the left, the supply shared with DP's driver; DI reaches DP's driver on the
    # upper underpass under the G pin
    to_rails("GB", 1)
    gb_x = round(ENABLE - ESCAPE, 3)
    escape(gb_x, *pads("GB", 0))
    c.pin("G", ENABLE - HALF, gate_low, ENABLE + HALF, gate_high)
    c.node("GB", gb_x, c.tunnel_y(0))
    vertical(DRIVE_DP, gate_low, gate_high)
    c.tunnel(1, di_x, DRIVE_DP, [di_x, DRIVE_DP])
    dp_x = merge_drain("DP", "A1")
    c.node("DP", dp_x, c.tunnel_y(0))

    x12, x34 = strip_x("12"), strip_x("34")
    access = [x12[0], x12[3], x34[0], x34[3]]

    # node strips: supply between the storage columns, node drains escaping between the columns
    drains = {}
    for names, nodes in ((("A1", "1", "2", "A2"), ("X1", "X2")), (("A3", "3", "4", "A4"), ("X3", "X4"))):
        to_rails(names[1], 1)
        for (left, right), node in zip(((names[0], names[1]), (names[2], names[3])), nodes):
            drains[node] = merge_drain(left, right)
            c.node(node, drains[node], c.tunnel_y(1))

    # access columns: G from the NMOS gate up to its contact on the lower underpass; GB takes its via
    # on the PMOS gate pad, whose strap reaches down far enough to hold the Metal1 area
    for x in access:
        vertical(x, gate_low, c.tunnel_y(0) + CONTACT_REACH)
        vertical(x, GB_STRAP, gate_high)
    c.tunnel(0, ENABLE, x34[3], [ENABLE] + access)

    # In each strip, the NMOS gate of the first storage column (the second node) and the second node's
    # drain meet on the lower link, and the first node's drain and the PMOS gate of the second storage
    # column (the first node) on the upper link. The other two storage gates go to Metal2: in the X1 X2
    # strip MN2's (X3) and MP1's (X4), in the X3 X4 strip MN4's (X1) and MP3's (X2).
    strips = (("1", "2", "X1", "X2", LOCAL_LEFT, Y_X3, Y_X4), ("3", "4", "X3", "X4", LOCAL_RIGHT, Y_X1, Y_X2))
    for (first, second, node_a, node_b, local, y_lower, y_upper), xs in zip(strips, (x12, x34)):
        sa, sb = xs[1], xs[2]
        lower(first, sa, local["lower"][1])
        link(sa, drains[node_b], local["lower"])
        upper(second, sb, local["upper"][0])
        link(drains[node_a], sb, local["upper"])
        lower(second, sb, y_lower)
        upper(first, sa, y_upper)
    s1, s2 = x12[1], x12[2]
    s3, s4 = x34[1], x34[2]

    # close the notches between a drain's via pad and its pad or link below or above
    fill(drains["X1"], c.device("MNA1").sd_pad(1)[3], Y_X1)
    fill(drains["X3"], Y_X3, LOCAL_RIGHT["upper"][0])

    # DN's strap at the right end of the X3 X4 strip
    dn_x = round(x34[3] + ESCAPE_DN, 3)
    escape(dn_x, *pads("A4", 1))
    c.node("DN", dn_x, c.tunnel_y(0))

    # output inverter: Q at the left, supply at the right end
    to_rails("Q", 1)
    vertical(OUT, gate_low, gate_high)
    n_q, p_q = pads("Q", 0)
    q_x = round(OUT - ESCAPE, 3)
    for pad in (n_q, p_q):
        c.metal1(q_x - HALF, pad[1], pad[2], pad[3])
    c.pin("Q", q_x - HALF, n_q[1], q_x + HALF, p_q[3])

    # Metal2 in the middle band
    c.metal2_net(Y_X1, [drains["X1"], s4])
    c.metal2_net(Y_X3, [s2, drains["X3"]])
    c.metal2_net(Y_X2, [drains["X2"], s3])
    c.metal2_net(Y_X4, [s1, drains["X4"], OUT])
    vertical(access[0], Y_X4, GB_STRAP)
    c.metal2_net(Y_X4, [gb_x, access[0]])
    c.metal2_net(Y_GB, access, turned=access)

    # DN and DP in the device zones, on the NMOS and on the PMOS pads
    def centre(pad):
        return round((pad[0] + pad[2]) / 2, 3)

    dn_xs = [centre(pads(column, index)[0]) for column, index in (("DN", 0), ("A2", 1), ("A4", 1))]
    dp_xs = [dp_x, centre(pads("A3", 0)[0])]
    c.metal2_net(Y_DN_N, dn_xs)
    c.metal2_net(Y_DN_P, dn_xs)
    c.metal2_net(Y_DP_N, dp_xs)
    c.metal2_net(Y_DP_P, dp_xs)
