* Monte Carlo of the channel's DC levels: per run, switch on (en = VDD) with both inputs at the
* common mode, then switch off (en = 0, en_b = VDD); v(out) - vref of each. Runs 0 to
* 0 + 40 - 1; run i draws with seed 1216 + i (reset re-draws, alter does not).
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Vref vref 0 DC 1.65
Vcm cm 0 DC 1.65
Vdp inp cm DC 0 AC 0
Edn inn cm inp cm -1
Ven en 0 DC 3.3
Venb en_b 0 DC 0
Ibias ibias 0 DC 2e-05
RL out vref 10000
CL out vref 1e-11
Xdut inp inn en en_b vref out vdd vss ibias odemux_channel

.control
* one element more than the runs: ngspice makes vector(1) a scalar, which cannot be indexed
let run = 0
let on = vector(40 + 1)
let off = vector(40 + 1)
while run < 40
  let seed = 1216 + 0 + run
  setseed $&seed
  reset
  op
  let on[run] = v(out) - 1.65
  alter ven dc=0
  alter venb dc=3.3
  op
  let off[run] = v(out) - 1.65
  let run = run + 1
end
let k = 0
while k < 40
  let value = on[k]
  echo RESULT on_$&k $&value
  let value = off[k]
  echo RESULT off_$&k $&value
  let k = k + 1
end
quit
.endc
.end
