* Mismatch of one rppd unit: two equal resistors w={{w}}u l={{l}}u (b=0), each across 1 V, {{runs}}
* Monte Carlo runs of the resistor library's mismatch section (run i draws with seed {{seed}} + i).
* The spread of their relative difference is sqrt(2) times one unit's relative sigma.
.lib cornerRES.lib {{res}}
.temp {{temp}}
.option num_threads=1
.option rshunt=1e12

V1 a 0 DC 1
V2 b 0 DC 1
XR1 a 0 0 rppd w={{w}}u l={{l}}u b=0 m=1 mm_ok=1
XR2 b 0 0 rppd w={{w}}u l={{l}}u b=0 m=1 mm_ok=1

.control
let run = 0
let dr = vector({{runs}})
while run < {{runs}}
  let seed = {{seed}} + run
  setseed $&seed
  reset
  op
  let dr[run] = 2 * (i(V2) - i(V1)) / (i(V1) + i(V2))
  let run = run + 1
end
let sigma_unit = sqrt(mean(dr * dr) - mean(dr) ^ 2) / sqrt(2)
echo RESULT sigma_unit $&sigma_unit
quit
.endc
.end
