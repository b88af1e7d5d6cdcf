* The off-state gain again, from a DC transfer: inn held at the off state's level, R2 from out to
* it (the same load as in off_ac.cir), inp moved across its off-state level. The slope where out
* crosses its off-state level is the gain, found by halving the input range, one operating point
* per halving (bisection in benches.py).
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.6 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Ibias ibias 0 DC 2e-05
Vref ref 0 DC 1.65
RL out ref 10000
CL out ref 1e-11
Xdut inp inn out vdd vss ibias odemux_ota
Vinn inn 0 DC 0.275
R2 out inn 50000
Vbase base 0 DC 0.275
Vin inp base DC 0

.control
let lo = -0.03
let hi = 0.03
let mid = 0
let crossing = 0
let halving = 0
let out_lo = 0
let out_hi = 0
let slope = 0
while halving < 16
  let mid = (lo + hi) / 2
  alter Vin dc = $&mid
  op
  if v(out) < 1.65
    let lo = mid
  else
    let hi = mid
  end
  destroy
  let halving = halving + 1
end
let crossing = (lo + hi) / 2
let mid = crossing - 5e-06
alter Vin dc = $&mid
op
let out_lo = v(out)
destroy
let mid = crossing + 5e-06
alter Vin dc = $&mid
op
let out_hi = v(out)
destroy
let slope = (out_hi - out_lo) / 1e-05
echo RESULT slope $&slope
quit
.endc
.end
