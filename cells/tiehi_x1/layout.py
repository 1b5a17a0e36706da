SITES = 5
CLASS = "CORE TIEHIGH"

# the two NMOS devices share the n diffusion; with one contact column on it (gates 0.51 apart) the strap
# to the diode's gate would not keep the Metal1 space, so the gates are 0.85 apart with a column for each
DIODE, KEEPER = 0.775, 1.625
DRIVER = 1.21

DEVICES = [
    dict(name="MN2", type="sg13_lv_nmos", w=0.74, x=DIODE),
    dict(name="MN1", type="sg13_lv_nmos", w=0.74, x=KEEPER),
    dict(name="MP1", type="sg13_lv_pmos", w=1.12, x=DRIVER),
]

HALF = 0.08


def draw(c):
    rows = c.rows()
    diode, keeper, driver = c.device("MN2"), c.device("MN1"), c.device("MP1")

    # sources to the rails
    for pad in (diode.sd_pad(0), keeper.sd_pad(1)):
        c.metal1(pad[0], rows["vss"], pad[2], pad[3])
    source = driver.sd_pad(0)
    c.metal1(source[0], source[1], source[2], rows["vdd"])

    # n: the shared diffusion, the diode's gate and the driver's gate
    c.activ(diode.active[2], diode.active[1], keeper.active[0], diode.active[3])
    left, right = diode.sd_pad(1), keeper.sd_pad(0)
    c.metal1(left[0], left[1], right[2], left[3])
    diode_gate, driver_gate = diode.gate_pad(), driver.gate_pad()
    c.metal1(DRIVER - HALF, left[1], DRIVER + HALF, driver_gate[3])
    c.metal1(diode_gate[0], diode_gate[1], DRIVER + HALF, diode_gate[3])
    c.node("n", DRIVER, (rows["p_inner"][1] + rows["n_inner"][0]) / 2)

    # HI: the driver's drain and the keeper's gate, clear of the driver's gate contact; the strap covers
    # the routing track at x = 1.68
    keeper_gate, drain = keeper.gate_pad(), driver.sd_pad(1)
    c.pin("HI", driver_gate[2] + 0.18, keeper_gate[1], driver_gate[2] + 0.38, drain[3])
