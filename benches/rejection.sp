* ota rejection: follower opened at DC through 1 GH, 1 Hz signals on the inputs and on each supply, CL 3 pF
vdd vdd 0 {vdd} ac 0
vss vss 0 0 ac 0
vin inp 0 dc 0.9 ac 1
vfar far 0 dc 0 ac 0
lfb out inn 1g
cfb inn far 1
cl out 0 3p
xdut inp inn out vdd vss ota

.control
* differential, inn held by the 1 F
ac lin 1 1 1
set differential = $curplot

* common mode, the same source on both inputs
alter vfar acmag = 1
ac lin 1 1 1
set common = $curplot

* each supply alone
alter vin acmag = 0
alter vfar acmag = 0
alter vdd acmag = 1
ac lin 1 1 1
set positive = $curplot

alter vdd acmag = 0
alter vss acmag = 1
ac lin 1 1 1
set negative = $curplot

let adm = mag({$differential}.v(out))
let cmrr = db(adm / mag({$common}.v(out)))
let psrr_vdd = db(adm / mag({$positive}.v(out)))
let psrr_vss = db(adm / mag({$negative}.v(out)))
echo "cmrr_db = $&cmrr"
echo "psrr_vdd_db = $&psrr_vdd"
echo "psrr_vss_db = $&psrr_vss"

* signed gains at 1 Hz, real and imaginary parts, for the spread of the samples
let differential_re = real({$differential}.v(out))
let differential_im = imag({$differential}.v(out))
let common_re = real({$common}.v(out))
let common_im = imag({$common}.v(out))
let vdd_re = real({$positive}.v(out))
let vdd_im = imag({$positive}.v(out))
let vss_re = real({$negative}.v(out))
let vss_im = imag({$negative}.v(out))
echo "differential_re = $&differential_re"
echo "differential_im = $&differential_im"
echo "common_re = $&common_re"
echo "common_im = $&common_im"
echo "vdd_re = $&vdd_re"
echo "vdd_im = $&vdd_im"
echo "vss_re = $&vss_re"
echo "vss_im = $&vss_im"
.endc
.end
