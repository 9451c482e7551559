* ota noise: open loop as in openloop (loop closed at DC through 1 GH), output noise from 1 kHz to 10 GHz referred to the input through the dc gain
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc 0.9 ac 1
lfb out inn 1g
cfb inn 0 1
cl out 0 3p
xdut inp inn out vdd vss ota

.control
ac lin 1 1 1
let gain = abs(v(out))
* a vector stays behind in its own plot, so the gain crosses over as a variable
set gain = "$&gain"

* sqrnoise gives the integral as power (V^2) rather than its root
set sqrnoise
noise v(out) vin dec 20 1k 10g
setplot noise2
let vn = sqrt(onoise_total) / $gain * 1e6
echo "dc gain $gain, output noise $&onoise_total V^2"
echo "vn_uvrms = $&vn"
.endc
.end
