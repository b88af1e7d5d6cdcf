* Monte Carlo offset, the independent way: per run, two points of the closed-loop DC transfer of
* dc_tf.cir (vd = 2 Vdp = -2 h and +2 h, each an operating point) and the differential input at
* which the line through them crosses vref. Operating points, not a dc sweep: a sweep can settle
* on the rppd's spurious pinched solution, which the operating point's own start avoids. Same
* runs, seeds and draws as mc_op.cir: the DUT's devices are the only ones that draw.
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let low = vector({{runs}} + 1)
let high = vector({{runs}} + 1)
let null = vector({{runs}} + 1)
while run < {{runs}}
  let seed = {{seed}} + {{first}} + run
  setseed $&seed
  reset
  alter vdp dc=-{{half}}
  op
  let low[run] = v(out) - {{vref}}
  alter vdp dc={{half}}
  op
  let high[run] = v(out) - {{vref}}
* vectors made before the first analysis live in the constant plot, which every plot sees
  let null[run] = 2 * (-{{half}} - low[run] * 2 * {{half}} / (high[run] - low[run]))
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
