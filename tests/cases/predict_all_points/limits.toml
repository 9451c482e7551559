kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "gbw"
figure = "openloop.gbw_mhz"
min = 10
unit = "MHz"
at = {vdd = [1.62, 1.98], temp = [27]}

[[spec]]
name = "slew_rate"
figure = "slew.sr_vus"
min = 30
unit = "V/us"
at = {vdd = [1.62, 1.98], temp = [27]}

[[spec]]
name = "psrr_vdd"
figure = "rejection.psrr_vdd_db"
min = 80
unit = "dB"
at = {vdd = [1.62, 1.98], temp = [27]}

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10
unit = "us"
at = {vdd = [1.62, 1.98], temp = [27]}

[[spec]]
name = "psrr_vdd_mismatch"
figure = "rejection.psrr_vdd_db"
min = 80
unit = "dB"
samples = 2
