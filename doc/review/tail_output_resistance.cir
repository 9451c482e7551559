* output resistance of a weak-inversion tail at 12.6 uA against its drain voltage
* study deck of the review of the first cells, finding 1; run as
*   sed "s|PDK_ROOT|$PDK_ROOT|" tail_output_resistance.cir > run.cir && ngspice -b run.cir
* the finding quotes W = 300 um and L = 3 um at tt and 27 C; edit the corner, temperature and size lines to repeat it
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
vd d 0 0.15
vg g 0 0.5
xm d g 0 0 sky130_fd_pr__nfet_01v8 W=300 L=3 nf=1
.control
set num_threads=1
dc vg 0.2 1.0 0.0005
let id = -i(vd)
meas dc vgq when id=12.6e-6
alter vg dc = $&vgq
dc vd 0.05 0.4 0.005
let id = -i(vd)
let r = 1/deriv(id)
meas dc r100 find r at=0.10
meas dc r125 find r at=0.125
meas dc r150 find r at=0.15
meas dc r200 find r at=0.20
meas dc r300 find r at=0.30
meas dc r250 find r at=0.25
.endc
.end
