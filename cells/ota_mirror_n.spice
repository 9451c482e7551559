* ota_mirror_n, written by python3 -m hasmo layout from build/design/ota.json
.subckt ota_mirror_n da db g s vss
XMA da g s vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB db g s vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota_mirror_n
