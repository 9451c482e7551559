* ota_pair, written by python3 -m hasmo layout from build/design/ota.json
.subckt ota_pair inp inn d1 d2 tail vdd vss
XM1 d1 inp tail tail sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92
XM2 d2 inn tail tail sky130_fd_pr__nfet_01v8 W=48 L=1 nf=24 ad=13.92 as=13.92 pd=109.92 ps=109.92
.ends ota_pair
