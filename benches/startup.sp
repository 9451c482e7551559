* ota start-up from a supply ramp, unity-gain follower at 0.9 V, CL 3 pF
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0
vin inp 0 dc 0.9
cl out 0 3p
xdut inp out out vdd vss ota

* trapezoidal integration keeps the current that charged the supply's capacitance during the
* ramp alternating from step to step, up to 5 % of the supply current, so gear is used
.option method=gear

* with uic, ngspice starts a node at its nodeset, so the .ic holds vbn and vbp at 0 V
* for the ramps while the nodeset steers the operating point to the running state
.nodeset v(xdut.vbn)=0.63 v(xdut.vbp)=0.66
.ic v(xdut.vbn)=0 v(xdut.vbp)=0

.control
* the supply current stands for the bias current: every branch of the amplifier mirrors
* the generator, so it follows in proportion, and the bench's own source reads it on any
* netlist, where a window on vbn would be a few millivolts that move with the corner
set band = 0.05
* supply current at tt, 1.8 V, 27 C; a reference below half of it has missed the running state
set typical = 426e-6
set run = 50e-6

* running state
op
let reference = -i(vdd)
set reference = "$&reference"
echo "running supply current $reference A"
let started = reference gt $typical / 2
set started = "$&started"
set later = 0

foreach ramp 1e-6 1e-3
  alterparam ramp = $ramp
  reset
  let stop = $ramp + $run
  let step = $ramp / 100
  if step gt 100e-9
    let step = 100e-9
  end
  set stop = "$&stop"
  save vdd#branch
  tran $&step $stop 0 $&step uic

  * last sample outside the band after the ramp
  let deviation = abs(-i(vdd) / $reference - 1)
  let outside = (deviation gt $band) * (time ge $ramp)
  let last = vecmax(outside * time)
  let settled = last - $ramp
  if settled lt 0
    let settled = 0
  end

  * a current still outside at the end, or a generator that never ran, reads as the whole run
  if last ge time[length(time) - 1]
    let settled = $stop
  end
  if $started eq 0
    let settled = $stop
  end

  let settled = settled * 1e6
  if settled gt $later
    set later = "$&settled"
  end
  echo "ramp $ramp s: $&settled us"
end

echo "settle_us = $later"
.endc
.end
