* Monte Carlo offset, way 1: the unity-gain follower's output error at the common mode. Runs
* {{first}} to {{first}} + {{runs}} - 1 of the Monte Carlo; run i draws with seed {{seed}} + i.
{{setup}}
Vin inp 0 DC {{vcm}}
Vfb out inn DC 0

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let offset = vector({{runs}} + 1)
while run < {{runs}}
  let seed = {{seed}} + {{first}} + run
  setseed $&seed
  reset
  op
  let offset[run] = v(out) - {{vcm}}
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
