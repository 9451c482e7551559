* ota_mirror_n, written by python3 -m hasmo layout from tests/cases/first_cut_sizes.toml
.subckt ota_mirror_n da db g s vss
XMA da g s vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=4
XMB db g s vss sky130_fd_pr__nfet_01v8 W=4 L=1.5 nf=4
.ends ota_mirror_n
