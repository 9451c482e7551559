* the loop of two_pole.sp plus a resonant path of gain 0.95 at 134 MHz, which lifts the gain
* to 0.54 dB under 0 dB there, so the gain crosses 0 dB once
.subckt ota inp inn out vdd vss
xloop inp inn out loop gain=1e4 pole1=1e3 pole2=19e6 centre=134e6 quality=1.5 bump=0.95
.ends ota
