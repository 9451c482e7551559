* ota open loop: loop closed at DC through 1 GH, input common mode 0.9 V, CL 3 pF
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc 0.9 ac 1
lfb out inn 1g
cfb inn 0 1
cl out 0 3p
xdut inp inn out vdd vss ota

.control
ac dec 40 0.01 10g
meas ac adm find vdb(out) at=1
meas ac unity when vdb(out)=0 fall=1
let phase = cph(v(out)) * 180 / pi
meas ac lag find phase when vdb(out)=0 fall=last
meas ac start find phase at=0.01
* the path from inp does not invert, so its phase at DC is a whole number of turns
let turns = floor(start / 360 + 0.5)
let gbw = unity / 1e6
let margin = 180 + lag - 360 * turns

* 0 dB crossings, counted as changes of side between adjacent points
* ngspice has no sum, so the mean of the changes is scaled back to a count. The count is taken
* from vectors because a measure of a second crossing would fail on every plain loop and void
* its run.
let above = vdb(out) gt 0
let points = length(above)
let changes = abs(above[1, points - 1] - above[0, points - 2])
let crossings = nint(mean(changes) * (points - 1))
echo "0 dB crossings of the loop gain: $&crossings"

* a gain that comes back above 0 dB can ring whatever the margin at a crossing, so such a
* loop reads 0. The product keeps a failed measure of lag from reading 0.
if crossings ne 1
  let margin = 0 * abs(margin)
end

echo "adm_db = $&adm"
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&margin"
.endc
.end
