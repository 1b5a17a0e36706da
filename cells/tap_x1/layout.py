SITES = 2
RING = "column"
CLASS = "CORE WELLTAP"
DEVICES = []


def contact_rows(low, high, pitch):
    """Contact centres between two contacted rows, at most one pitch apart and at least one pitch from each."""
    count = int((high - low) / pitch + 1e-9) - 1
    step = (high - low) / (count + 1)
    return [round((low + step * (index + 1)) / 0.01) * 0.01 for index in range(count)]


def draw(c):
    rows = c.rows()
    pitch = 0.36
    pad_w, pad_h = c.template["contacts"]["inner_pad"]
    p_mid = sum(rows["p_inner"]) / 2
    n_mid = sum(rows["n_inner"]) / 2
    for x in c.inner_contact_x():
        for y in contact_rows(rows["vss"], p_mid, pitch) + contact_rows(n_mid, rows["vdd"], pitch):
            c.contact(x, y)
        c.metal1(x - pad_w / 2, rows["vss"], x + pad_w / 2, p_mid + pad_h / 2)
        c.metal1(x - pad_w / 2, n_mid - pad_h / 2, x + pad_w / 2, rows["vdd"])
