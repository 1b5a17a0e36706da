SITES = 1
RING = "column"
CLASS = "CORE SPACER"
DEVICES = []


def draw(c):
    pass
