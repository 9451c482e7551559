* ota operating point as a unity-gain follower at 0.9 V, CL 3 pF
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc 0.9
cl out 0 3p
xdut inp out out vdd vss ota

.control
op
let power = -i(vdd) * v(vdd) * 1e6
let offset = (v(out) - v(inp)) * 1e3
echo "power_uw = $&power"
echo "vos_mv = $&offset"
.endc
.end
