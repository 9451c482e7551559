* ota output swing: gain -1 amplifier, non-inverting input at 0.9 V, CL 3 pF, DC sweep of the input
vdd vdd 0 {vdd}
vss vss 0 0
vcm inp 0 dc 0.9
vin in 0 dc 0.9
rin in inn 1meg
rfb inn out 1meg
cl out 0 3p
xdut inp inn out vdd vss ota

.control
* the sweep runs past both rails so every edge is inside it
dc vin -0.3 2.1 0.5m
let gain = deriv(v(out))

* gain relative to its own value where out crosses 0.9 V, not to the ideal -1
meas dc centre find gain when v(out)=0.9
let outside = abs(gain / centre - 1) gt 0.01
let distance = abs(v(out) - 0.9)
let half = vecmin(distance + 10 * (1 - outside))
let width = 2 * half
echo "vout_pp = $&width"
.endc
.end
