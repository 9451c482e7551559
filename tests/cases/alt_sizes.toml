# Second sizes for every cell generator, far from the first cut: the shortest gate,
# odd finger counts on separate diffusion, a narrow PMOS and a tall, narrow capacitor.
# `make layout` draws them with the suffix _alt, and signoff/ota.toml lists them.

[ota_pair]
w = 1.68
l = 0.15
fingers = 4

[ota_mirror_n]
w = 1.26
l = 0.15
fingers = 3
unit = 1

[ota_mirror_p]
w = 6.0
l = 0.3
fingers = 6
unit = 2

[ota_cc]
w = 8.0
l = 30.0
