* ota_cc, written by python3 -m hasmo layout from tests/cases/first_cut_sizes.toml
.subckt ota_cc top bot
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends ota_cc
