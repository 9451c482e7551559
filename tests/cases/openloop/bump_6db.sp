* the loop of two_pole.sp plus a resonant path of gain 2 at 134 MHz, which lifts the gain
* 6 dB over 0 dB there, so the gain crosses 0 dB three times
.subckt ota inp inn out vdd vss
xloop inp inn out loop gain=1e4 pole1=1e3 pole2=19e6 centre=134e6 quality=1.5 bump=2
.ends ota
