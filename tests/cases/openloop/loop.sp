* open-loop gain of two poles plus a resonant path through two tuned circuits of unit peak
.subckt loop inp inn out gain=1e4 pole1=1k pole2=19meg centre=134meg quality=1.5 bump=0
.param turn=6.283185307179586
.param tuned_l={1k / (turn * centre * quality)}
.param tuned_c={quality / (turn * centre * 1k)}

* two poles
gfirst 0 first inp inn {gain / 1k}
rfirst first 0 1k
cfirst first 0 {1 / (turn * pole1 * 1k)}
esecond drive 0 first 0 1
rsecond drive second 1k
csecond second 0 {1 / (turn * pole2 * 1k)}

* resonant path
gtune1 0 tune1 inp inn 1m
rtune1 tune1 0 1k
ltune1 tune1 0 {tuned_l}
ctune1 tune1 0 {tuned_c}
gtune2 0 tune2 tune1 0 1m
rtune2 tune2 0 1k
ltune2 tune2 0 {tuned_l}
ctune2 tune2 0 {tuned_c}

bout out 0 v = v(second) + {bump} * v(tune2)
.ends loop
