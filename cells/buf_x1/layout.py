SITES = 6

# The input and the output inverter lie on strips of their own, each with its supply at the left.
# The gates are 1.035 um apart, so that the Y stub from the input drain keeps Metal1 space to the
# output inverter's supply pad.
INPUT = 0.775
OUTPUT = INPUT + 1.035
HALF = 0.08

DEVICES = [
    dict(name="MN1", type="sg13_lv_nmos", w=0.37, x=INPUT),
    dict(name="MP1", type="sg13_lv_pmos", w=0.56, x=INPUT),
    dict(name="MN2", type="sg13_lv_nmos", w=0.74, x=OUTPUT),
    dict(name="MP2", type="sg13_lv_pmos", w=1.12, x=OUTPUT),
]


def draw(c):
    # supplies
    c.to_rails("1", 0)
    c.to_rails("2", 0)

    # input
    c.pin("A", INPUT - HALF, c.device("MN1").gate_pad()[1], INPUT + HALF, c.device("MP1").gate_pad()[3])

    # Y from the input drains to the output gates
    gate_n = c.device("MN2").gate_pad()
    gate_p = c.device("MP2").gate_pad()
    stub = c.device("MN1").gate_pad()[2] + 0.18
    drain_n = c.device("MN1").sd_pad(1)
    drain_p = c.device("MP1").sd_pad(1)
    c.metal1(stub, drain_n[1], stub + 2 * HALF, gate_n[3])
    c.metal1(stub, gate_n[1], gate_n[2], gate_n[3])
    c.metal1(stub, gate_p[1], stub + 2 * HALF, drain_p[3])
    c.metal1(stub, gate_p[1], gate_p[2], gate_p[3])
    c.strap(OUTPUT, gate_n[1], gate_p[3])

    # output strap, clear of the gate contacts
    output_n = c.device("MN2").sd_pad(1)
    output_p = c.device("MP2").sd_pad(1)
    c.pin("X", gate_n[2] + 0.18, output_n[1], gate_n[2] + 0.38, output_p[3])
