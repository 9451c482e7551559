* ota_mirror_p, written by python3 -m hasmo layout from tests/cases/first_cut_sizes.toml
.subckt ota_mirror_p da db g s vdd
XMA da g s vdd sky130_fd_pr__pfet_01v8 W=16 L=1.5 nf=4
XMB db g s vdd sky130_fd_pr__pfet_01v8 W=16 L=1.5 nf=4
.ends ota_mirror_p
