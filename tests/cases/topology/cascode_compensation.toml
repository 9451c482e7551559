# Folded-cascode OTA with cascode compensation: Cc from the output to the source of M14
# (m2n), so it feeds back through the mirror cascode, and no zero resistor. A route for the
# tests of hasmo/sizing/topology.py; it is not sized.

first_stage = "o1"
output = "out"

# devices whose current comes from vdd at the quiescent point, the boost tail aside
supply_branches = ["MP1", "MP2", "MPT", "MPM", "MDP", "M9", "M10", "M7", "MSU1"]

[ports]
ota = ["inp", "inn", "out", "vdd", "vss"]
cgm_bias = ["vdd", "vss", "vbn", "vbp", "vbnt", "vbnm", "vbpc"]

[devices.cgm_bias]
# beta multiplier
MP2 = { drain = "vbp", gate = "vbp", source = "vdd", body = "vdd" }
MN2 = { drain = "vbp", gate = "vbn", source = "rs", body = "vss" }
MP1 = { drain = "vbn", gate = "vbp", source = "vdd", body = "vdd" }
MN1 = { drain = "vbn", gate = "vbn", source = "vss", body = "vss" }
# cascode lines
MPT = { drain = "vbnt", gate = "vbp", source = "vdd", body = "vdd" }
MDT = { drain = "vbnt", gate = "vbnt", source = "vss", body = "vss" }
MPM = { drain = "vbnm", gate = "vbp", source = "vdd", body = "vdd" }
MDM = { drain = "vbnm", gate = "vbnm", source = "vss", body = "vss" }
MNP = { drain = "vbpc", gate = "vbn", source = "vss", body = "vss" }
MDP = { drain = "vbpc", gate = "vbpc", source = "vdd", body = "vdd" }
# start-up
MSU1 = { drain = "su", gate = "vss", source = "vdd", body = "vdd" }
MSU2 = { drain = "su", gate = "vbn", source = "vss", body = "vss" }
MSU3 = { drain = "vbp", gate = "su", source = "vss", body = "vss" }

[devices.ota]
# tail and pair; the pair sits in its own p-well on the tail
M5 = { drain = "t1", gate = "vbn", source = "vss", body = "vss" }
M5c = { drain = "tail", gate = "vbnt", source = "t1", body = "vss" }
M1 = { drain = "fb", gate = "inp", source = "tail", body = "tail" }
M2 = { drain = "fa", gate = "inn", source = "tail", body = "tail" }
# folding sources, PMOS cascodes in their own n-wells, NMOS mirror
M9 = { drain = "fa", gate = "vbp", source = "vdd", body = "vdd" }
M10 = { drain = "fb", gate = "vbp", source = "vdd", body = "vdd" }
M11 = { drain = "x", gate = "vbpc", source = "fa", body = "fa" }
M12 = { drain = "o1", gate = "vbpc", source = "fb", body = "fb" }
M13 = { drain = "x", gate = "vbnm", source = "m1n", body = "vss" }
M14 = { drain = "o1", gate = "vbnm", source = "m2n", body = "vss" }
M15 = { drain = "m1n", gate = "x", source = "vss", body = "vss" }
M16 = { drain = "m2n", gate = "x", source = "vss", body = "vss" }
# second stage
M6 = { drain = "out", gate = "o1", source = "vss", body = "vss" }
M7 = { drain = "out", gate = "vbp", source = "vdd", body = "vdd" }
# slew boost
MAT = { drain = "at", gate = "vbn", source = "vss", body = "vss" }
MA1 = { drain = "a1", gate = "inp", source = "at", body = "vss" }
MA2 = { drain = "a2", gate = "inn", source = "at", body = "vss" }
MS1 = { drain = "a1", gate = "vbp", source = "vdd", body = "vdd" }
MS2 = { drain = "a2", gate = "vbp", source = "vdd", body = "vdd" }
MD1 = { drain = "a1", gate = "a1", source = "vdd", body = "vdd" }
MD2 = { drain = "a2", gate = "a2", source = "vdd", body = "vdd" }
MO1 = { drain = "nd", gate = "a1", source = "vdd", body = "vdd" }
MND = { drain = "nd", gate = "nd", source = "vss", body = "vss" }
MNO = { drain = "o1", gate = "nd", source = "vss", body = "vss" }
MO2 = { drain = "o1", gate = "a2", source = "vdd", body = "vdd" }

[resistors.cgm_bias]
RB = ["rs", "vss"]

# Cc from the output to the low-impedance source of the mirror cascode
[compensation]
cc = ["out", "m2n"]

# the node that each boost output drives
[boost]
MO2 = "o1"
MNO = "o1"

# matched cells that cells/ota.spice instantiates in place of their devices, with the node
# on each port of the drawn cell and the ports on the two drains
[cells.ota_pair]
instance = "Xpair"
devices = ["M1", "M2"]
ports = { inp = "inp", inn = "inn", d1 = "fb", d2 = "fa", tail = "tail", vdd = "vdd", vss = "vss" }
drains = ["d1", "d2"]

[cells.ota_mirror_p]
instance = "Xfold"
devices = ["M9", "M10"]
ports = { da = "fa", db = "fb", g = "vbp", s = "vdd", vdd = "vdd" }
drains = ["da", "db"]

[cells.ota_mirror_n]
instance = "Xmirror"
devices = ["M15", "M16"]
ports = { da = "m1n", db = "m2n", g = "x", s = "vss", vss = "vss" }
drains = ["da", "db"]
