* Monte Carlo offset, way 2: the open-loop transfer of dc_tf.cir per run; the offset is the input
* at which out crosses vref, sign turned to match the follower's error. Same runs and seeds as
* mc_follower.cir, and the same draws: the DUT's devices are the only ones that draw. The crossing
* is found by halving the input range {{bisections}} times, one operating point per halving (a DC
* sweep starts with a direct Newton iteration, which can settle on the rppd's pinched-off point:
* see the set-up's noopiter).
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
  let lo = {{sweep_start}}
  let hi = {{sweep_stop}}
  let halving = 0
  while halving < {{bisections}}
    let mid = (lo + hi) / 2
    alter Vin dc = $&mid
    op
    if v(out) < {{vref}}
      let lo = mid
    else
      let hi = mid
    end
    destroy
    let halving = halving + 1
  end
  let offset[run] = {{vcm}} - (lo + hi) / 2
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
