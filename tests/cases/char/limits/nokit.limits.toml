kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/esguard_typ_1p20V_25C.lib"]
