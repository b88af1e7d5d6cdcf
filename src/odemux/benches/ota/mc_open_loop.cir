* Monte Carlo offset, way 2: the open-loop transfer of dc_tf.cir per run; the offset is the input
* at which out crosses vref, sign turned to match the follower's error. Same runs and seeds as
* mc_follower.cir, and the same draws: the DUT's devices are the only ones that draw. The crossing
* is found by halving the input range, one operating point per halving (bisection in benches.py).
{{setup}}
Vinn inn 0 DC {{vcm}}
Vbase base 0 DC {{vcm}}
Vin inp base DC 0

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let offset = vector({{runs}} + 1)
while run < {{runs}}
  let seed = {{seed}} + {{first}} + run
  setseed $&seed
  reset
{{bisection}}
  let offset[run] = -crossing
  let run = run + 1
end
let k = 0
while k < {{runs}}
  let value = offset[k]
  echo RESULT offset_$&k $&value
  let k = k + 1
end
quit
.endc
.end
