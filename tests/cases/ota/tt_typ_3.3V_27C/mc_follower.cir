* Monte Carlo offset, way 1: the unity-gain follower's output error at the common mode. Runs
* 0 to 0 + 40 - 1 of the Monte Carlo; run i draws with seed 1216 + i.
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
Vin inp 0 DC 1.65
Vfb out inn DC 0

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let offset = vector(40 + 1)
while run < 40
  let seed = 1216 + 0 + run
  setseed $&seed
  reset
  op
  let offset[run] = v(out) - 1.65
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
