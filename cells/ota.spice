* ota, written by python3 -m hasmo netlist from the sized design
.subckt ota inp inn out vdd vss
Xbias vdd vss vbn vbp vbnt vbnm vbpc cgm_bias
Xpair inp inn fb fa tail vdd vss ota_pair
Xfold fa fb vbp vdd vdd ota_mirror_p
Xmirror m1n m2n x vss vss ota_mirror_n
XM5 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XM5c tail vbnt t1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM11 x vbpc fa fa sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM12 o1 vbpc fb fb sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM13 x vbnm m1n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM14 o1 vbnm m2n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=9 ad=10.44 as=10.44 pd=77.22 ps=77.22
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=792 l=2 nf=198 ad=229.68 as=229.68 pd=1698.84 ps=1698.84
XMAT at vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=20 ad=23.2 as=23.2 pd=171.6 ps=171.6
XMA1 a1 inp at vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMA2 a2 inn at vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMS1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMS2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMD1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1 nd a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 fb a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO m2n nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZ o1 z vss sky130_fd_pr__res_high_po w=1.41 l=8.86
Xcc z out ota_cc
.ends ota
