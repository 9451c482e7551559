* closed loop of a chosen damping whose first integrator is limited to current over cap
.subckt second_order target out current=40u cap=1p unity=200meg damping=0.7
.param gm={6.283185307179586 * unity * cap}
.param tau={1 / (4 * 6.283185307179586 * unity * damping * damping)}
bslew 0 integrator i = min(max({gm} * (v(target) - v(out)), -{current}), {current})
cint integrator 0 {cap}
epole drive 0 integrator 0 1
rpole drive lag 1k
cpole lag 0 {tau / 1k}
eout out 0 lag 0 1
.ends second_order
