* ota_mirror_p, written by python3 -m hasmo layout from build/design/ota.json
.subckt ota_mirror_p da db g s vdd
XMA da g s vdd sky130_fd_pr__pfet_01v8 W=80 L=4 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
XMB db g s vdd sky130_fd_pr__pfet_01v8 W=80 L=4 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
.ends ota_mirror_p
