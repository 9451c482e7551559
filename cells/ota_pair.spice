* ota_pair, written by python3 -m hasmo layout from tests/cases/first_cut_sizes.toml
.subckt ota_pair inp inn d1 d2 tail vdd vss
XM1 d1 inp tail tail sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8
XM2 d2 inn tail tail sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8
.ends ota_pair
