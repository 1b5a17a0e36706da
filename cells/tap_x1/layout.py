SITES = 2
RING = "column"
CLASS = "CORE WELLTAP"
DEVICES = []

# contact rows up each tap column, between the rail contacts and the inner-stripe contacts
P_ROWS = [0.40, 0.76, 1.12, 1.48]
N_ROWS = [3.05, 3.41, 3.77, 4.13, 4.49]


def draw(c):
    rows = c.rows()
    pad_w, pad_h = c.template["contacts"]["inner_pad"]
    for x in c.inner_contact_x():
        for y in P_ROWS + N_ROWS:
            c.contact(x, y)
        p_pad_top = (rows["p_inner"][0] + rows["p_inner"][1]) / 2 + pad_h / 2
        n_pad_bottom = (rows["n_inner"][0] + rows["n_inner"][1]) / 2 - pad_h / 2
        c.metal1(x - pad_w / 2, rows["vss"], x + pad_w / 2, p_pad_top)
        c.metal1(x - pad_w / 2, n_pad_bottom, x + pad_w / 2, rows["vdd"])
