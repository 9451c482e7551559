* ota_cc, written by python3 -m hasmo layout from build/design/ota.json
.subckt ota_cc top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=21.41 L=21.41
.ends ota_cc
