* Threshold mismatch of one HV MOS: two equal devices, each diode-connected on the same current,
* {{runs}} Monte Carlo runs of the mismatch section (run i draws with seed {{seed}} + i). The
* spread of their gate-voltage difference is sigma(dVT) at this size and bias.
.lib cornerMOShv.lib {{mos}}
.temp {{temp}}
.option num_threads=1

I1 0 g1 DC {{current}}
I2 0 g2 DC {{current}}
XM1 g1 g1 0 0 {{model}} w={{w}}u l={{l}}u ng={{ng}} m=1 mm_ok=1
XM2 g2 g2 0 0 {{model}} w={{w}}u l={{l}}u ng={{ng}} m=1 mm_ok=1

.control
let run = 0
let dv = vector({{runs}})
while run < {{runs}}
  let seed = {{seed}} + run
  setseed $&seed
  reset
  op
  let dv[run] = v(g1) - v(g2)
  let run = run + 1
end
wrdata mismatch.dat dv
let sigma = sqrt(mean(dv * dv) - mean(dv) ^ 2)
echo RESULT sigma $&sigma
quit
.endc
.end
