* ota distortion: gain -1 amplifier, non-inverting input at 0.9 V, 0.5 V amplitude 5 MHz sine about 0.9 V, CL 3 pF
.param frequency=5meg resistor=10k
.csparam frequency={frequency}
vdd vdd 0 {vdd}
vss vss 0 0

vcm cm 0 dc 0.9
vin in 0 dc 0.9 sin(0.9 0.5 {frequency})
* the network of the slew bench: its pole with the input capacitance near 130 MHz
rin in inn {resistor}
rfb inn out {resistor}
cl out 0 3p
xdut cm inn out vdd vss ota

.control
let period = 1 / frequency
let step = period / 200
let start = 5 * period
let stop = 10 * period
tran $&step $&stop $&start $&step

* fourier reads the last period of the run and leaves thd11 in percent
fourier $&frequency v(out)
let thd_fourier = 20 * log10(thd11 / 100)
echo "thd_fourier_db = $&thd_fourier"

* the solver's own time points drift off the grid, so the settled periods are resampled at the step
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata distortion.txt v(out)
.endc
.end
