SITES = 4

DEVICES = [
    dict(name="MN1", type="sg13_lv_nmos", w=0.74, x=0.83),
    dict(name="MP1", type="sg13_lv_pmos", w=1.12, x=0.83),
]


def draw(c):
    rows = c.rows()
    n, p = c.device("MN1"), c.device("MP1")

    # sources to the rails
    source_n, source_p = n.sd_pad(0), p.sd_pad(0)
    c.metal1(source_n[0], rows["vss"], source_n[2], source_n[3])
    c.metal1(source_p[0], source_p[1], source_p[2], rows["vdd"])

    # input strap from the NMOS gate contact to the PMOS gate contact
    gate_n, gate_p = n.gate_pad(), p.gate_pad()
    c.pin("A", gate_n[0], gate_n[1], gate_n[2], gate_p[3])

    # output strap, clear of the gate contacts
    drain_n, drain_p = n.sd_pad(1), p.sd_pad(1)
    c.pin("Y", gate_n[2] + 0.18, drain_n[1], gate_n[2] + 0.38, drain_p[3])
