* Monte Carlo offset, way 2: the open-loop transfer of dc_tf.cir per run; the offset is the input
* at which out crosses vref, sign turned to match the follower's error. Same runs and seeds as
* mc_follower.cir, and the same draws: the DUT's devices are the only ones that draw. The crossing
* is found by halving the input range, one operating point per halving (bisection in benches.py).
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Ibias ibias 0 DC 2e-05
Vref ref 0 DC 1.65
RL out ref 10000
CL out ref 1e-11
Xdut inp inn out vdd vss ibias odemux_ota
Vinn inn 0 DC 1.65
Vbase base 0 DC 1.65
Vin inp base DC 0

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let offset = vector(40 + 1)
while run < 40
  let seed = 1216 + 0 + run
  setseed $&seed
  reset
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
  let offset[run] = -crossing
  let run = run + 1
end
let k = 0
while k < 40
  let value = offset[k]
  echo RESULT offset_$&k $&value
  let k = k + 1
end
quit
.endc
.end
