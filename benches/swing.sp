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
* under the sign-off's ngbehavior=hsa every point of this sweep falls back to gmin stepping,
* so the step is kept at 5 mV; the sweep reaches past both rails at 1.98 V
dc vin -0.2 1.8 5m
let gain = deriv(v(out))
let distance = abs(v(out) - 0.9)

* gain at the point nearest 0.9 V, the reference for the 1 % window
let nearest = distance eq vecmin(distance)
let centre = mean(gain * nearest) / mean(nearest)

* edge halfway between the last point inside the window and the first outside
let outside = abs(gain / centre - 1) gt 0.01
let first = vecmin(distance + 10 * (1 - outside))
let last = vecmax(distance * (1 - outside) * (distance lt first))
let width = first + last
echo "vout_pp = $&width"
.endc
.end
