# First-cut sizes of the matched cells, taken from the budget of the plan and chosen
# without the sizing tool, which replaces them once it is built.
# Widths are the total of each device in um; fingers count each device's gates.

[ota_pair]
# M1 and M2: 6.3 uA each near gm/ID = 15
w = 8.0
l = 0.5
fingers = 8

[ota_mirror_n]
# M15 and M16, the lower devices of the NMOS cascode mirror, about 10 uA each
w = 4.0
l = 1.5
fingers = 4

[ota_mirror_p]
# M9 and M10, the folding sources, 1.3 times the tail each at low gm/ID
w = 16.0
l = 1.5
fingers = 4

[ota_cc]
# Cc near 1 pF at 2 fF/um2
w = 22.0
l = 22.0
