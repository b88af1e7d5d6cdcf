* Monte Carlo offset, the independent way: per run, the closed-loop DC transfer of dc_tf.cir and
* the differential input at which out crosses vref (vd = 2 Vdp). Same runs, seeds and draws as
* mc_op.cir: the DUT's devices are the only ones that draw.
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let null = vector({{runs}} + 1)
while run < {{runs}}
  let seed = {{seed}} + {{first}} + run
  setseed $&seed
  reset
  dc Vdp {{half_start}} {{half_stop}} {{half_step}}
  meas dc crossing when v(out)={{vref}}
  let null[run] = 2 * crossing
  let run = run + 1
end
let k = 0
while k < {{runs}}
  let value = null[k]
  echo RESULT null_$&k $&value
  let k = k + 1
end
quit
.endc
.end
