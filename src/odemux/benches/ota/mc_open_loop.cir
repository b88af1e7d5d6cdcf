* Monte Carlo offset, way 2: the open-loop transfer of dc_tf.cir per run; the offset is the input
* at which out crosses vref (found in two passes, as there), sign turned to match the follower's error. Same runs and seeds as
* mc_follower.cir, and the same draws: the DUT's devices are the only ones that draw.
{{setup}}
Vinn inn 0 DC {{vcm}}
Vin inp 0 DC {{vcm}}

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let offset = vector({{runs}} + 1)
while run < {{runs}}
  let seed = {{seed}} + {{first}} + run
  setseed $&seed
  reset
  dc Vin {{sweep_start}} {{sweep_stop}} {{coarse_step}}
  meas dc coarse when v(out)={{vref}}
  let lo = coarse - {{coarse_step}}
  let hi = coarse + {{coarse_step}}
  dc Vin $&lo $&hi {{sweep_step}}
  meas dc crossing when v(out)={{vref}}
  let offset[run] = {{vcm}} - crossing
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
