* ota boost at rest: unity-gain follower at 0.9 V, CL 3 pF, the drain current of each boost output over the tail current of M5
vdd vdd 0 {vdd}
vss vss 0 0
vin inp 0 dc 0.9
cl out 0 3p
xdut inp out out vdd vss ota

.control
set num_threads=1
op

* the outputs and their models come from .spiceinit, which the configuration of python3 -m
* hasmo boost-rest sets from the topology. Without them no boost_rest is printed.
if $?boost_outputs
  let tail = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
  let shown = tail * 1e6
  echo "i_m5_ua = $&shown"

  let total = 0
  let index = 1
  repeat $#boost_outputs
    set output = $boost_outputs[$&index]
    set model = $boost_models[$&index]
    let current = abs(@m.xdut.x{$output}.m{$model}[id])
    let total = total + current
    let shown = current * 1e6
    echo "i_{$output}_ua = $&shown"
    let index = index + 1
  end

  let ratio = total / tail
  echo "boost_rest = $&ratio"
else
  echo "no boost outputs: boost_outputs and boost_models are not set"
end
.endc
.end
