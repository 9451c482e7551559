* loop gain of 80 dB at DC with poles at 1 kHz and 19 MHz
.subckt ota inp inn out vdd vss
xloop inp inn out loop gain=1e4 pole1=1e3 pole2=19e6
.ends ota
