* cgm_bias, written by python3 -m hasmo netlist from the sized design
.subckt cgm_bias vdd vss vbn vbp vbnt vbnm vbpc
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMN2 n2d vbn rs vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
XMN2C vbp vbnt n2d vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMPT vbnt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPM vbnm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMNP vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=15 ad=17.4 as=17.4 pd=128.7 ps=128.7
XMDT vbnt vbnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDM vbnm vbnm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_1 su_msu1_1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_2 su_msu1_2 vss su_msu1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_3 su_msu1_3 vss su_msu1_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_4 su_msu1_4 vss su_msu1_3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_5 su_msu1_5 vss su_msu1_4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_6 su_msu1_6 vss su_msu1_5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_7 su_msu1_7 vss su_msu1_6 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_8 su_msu1_8 vss su_msu1_7 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_9 su_msu1_9 vss su_msu1_8 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_10 su_msu1_10 vss su_msu1_9 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_11 su_msu1_11 vss su_msu1_10 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_12 su_msu1_12 vss su_msu1_11 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_13 su_msu1_13 vss su_msu1_12 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_14 su_msu1_14 vss su_msu1_13 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_15 su_msu1_15 vss su_msu1_14 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU1_16 su vss su_msu1_15 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSU2 su vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12
XMSU3 vbp su vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB rs vss vss sky130_fd_pr__res_high_po w=1.41 l=48.43
.ends cgm_bias
