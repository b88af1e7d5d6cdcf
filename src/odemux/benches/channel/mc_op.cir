* Monte Carlo of the channel's DC levels: per run, switch on (en = VDD) with both inputs at the
* common mode, then switch off (en = 0, en_b = VDD); v(out) - vref of each. Runs {{first}} to
* {{first}} + {{runs}} - 1; run i draws with seed {{seed}} + i (reset re-draws, alter does not).
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let on = vector({{runs}} + 1)
let off = vector({{runs}} + 1)
while run < {{runs}}
  let seed = {{seed}} + {{first}} + run
  setseed $&seed
  reset
  op
  let on[run] = v(out) - {{vref}}
  alter ven dc=0
  alter venb dc={{vdd}}
  op
  let off[run] = v(out) - {{vref}}
  let run = run + 1
end
let k = 0
while k < {{runs}}
  let value = on[k]
  echo RESULT on_$&k $&value
  let value = off[k]
  echo RESULT off_$&k $&value
  let k = k + 1
end
quit
.endc
.end
