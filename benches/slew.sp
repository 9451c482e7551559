* ota slew: gain -1 amplifier stepping swing (1 V) about 0.9 V and back, and unity-gain follower stepping rise (0.5 V) up from 0.9 V and back, CL 3 pF each
.param delay=100n half=1u resistor=10k swing=1 rise=0.5
.csparam delay={delay}
.csparam half={half}
.csparam swing={swing}
.csparam rise={rise}
vdd vdd 0 {vdd}
vss vss 0 0

* gain -1 amplifier
* with about 0.25 pF on inn (the gates of M2 and MA2 at tt), 10 kOhm puts the pole of the
* network near 130 MHz, over ten times the crossing of this loop (half the GBW), where 50 kOhm
* put it near 26 MHz; the 20 kOhm network draws 50 uA from out while the output sits 1 V from
* the input, 15 % of the 330 uA of M7 and M6
vcm cm 0 dc 0.9
vin in 0 dc {0.9 + swing / 2} pulse({0.9 + swing / 2} {0.9 - swing / 2} {delay} 1n 1n {half - 1n} {2 * half})
rin in inn_inverting {resistor}
rfb inn_inverting out_inverting {resistor}
cinv out_inverting 0 3p
xinv cm inn_inverting out_inverting vdd vss ota

* follower
vlift lift 0 dc 0.9 pulse(0.9 {0.9 + rise} {delay} 1n 1n {half - 1n} {2 * half})
cfol out_follower 0 3p
xfol lift out_follower out_follower vdd vss ota

.control
set band = 0.05
set overshoot = 0.1

let start = delay
let length = half
let stop = start + 2 * length
let step = length / 4000
tran $&step $&stop 0 $&step

* where each output should come to rest
let target_inverting = 2 * v(cm) - v(in)
let target_follower = v(lift)

let windows = 0
let flaws = 0
let slowest = 1e12
let latest = 0
* each slope scaled to the default steps, 1 V and 0.5 V, for a run with smaller ones
let scale_inverting = 1 / swing
let scale_follower = 0.5 / rise
let scaled = 1e12

foreach circuit inverting follower
  foreach edge 1 2
    let begin = start + ($edge - 1) * length
    let end = begin + length
    meas tran level find v(out_$circuit) at=$&begin
    meas tran final find v(out_$circuit) at=$&end
    meas tran low find target_$circuit at=$&begin
    meas tran high find target_$circuit at=$&end
    let size = abs(high - low)
    let reached = abs(final - high) lt $band * size

    if reached
      let ten = level + 0.1 * (final - level)
      let ninety = level + 0.9 * (final - level)
      meas tran t10 when v(out_$circuit)=$&ten cross=1 from=$&begin to=$&end
      meas tran t90 when v(out_$circuit)=$&ninety cross=1 from=$&begin to=$&end
      meas tran top max v(out_$circuit) from=$&begin to=$&end
      meas tran bottom min v(out_$circuit) from=$&begin to=$&end
      let slope = 0.8 * abs(final - level) / (t90 - t10) / 1e6
      let beyond = (final gt level) * (top - final) + (final lt level) * (final - bottom)
      let outside = (abs(v(out_$circuit) - final) gt $band * size) * (time ge begin) * (time le end)
      let settled = (vecmax(outside * time) - begin) * 1e9
    else
      * still moving at the next edge, so the whole window counts; each line uses reached so
      * that a failed measure leaves the values out instead of reading 0
      let slope = 0 * reached
      let beyond = 0 * reached
      let settled = length * 1e9 + 0 * reached
    end

    let flawed = (reached eq 0) + (beyond gt $overshoot * size)
    echo "$circuit edge $edge: $&slope V/us, settled in $&settled ns, overshoot $&beyond V"

    * a failed measure leaves a vector out, so this window is not counted
    let windows = windows + 1 + 0 * (level + final + low + high + slope + beyond + settled)
    let flaws = flaws + flawed
    let slowest = (slowest + slope - abs(slowest - slope)) / 2
    let scaled = (scaled + slope * scale_$circuit - abs(scaled - slope * scale_$circuit)) / 2
    let latest = (latest + settled + abs(latest - settled)) / 2
    unlet level final low high size reached ten ninety t10 t90 top bottom slope beyond outside settled flawed
  end
end

if windows eq 4
  let rate = slowest * (flaws eq 0)
  echo "sr_vus = $&rate"
  echo "settle_ns = $&latest"
  echo "sr_scaled_vus = $&scaled"
else
  echo "slew: only $&windows of 4 edges measured"
end
.endc
.end
