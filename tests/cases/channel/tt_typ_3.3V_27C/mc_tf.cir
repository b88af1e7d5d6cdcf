* Monte Carlo offset, the independent way: per run, the closed-loop DC transfer of dc_tf.cir and
* the differential input at which out crosses vref (vd = 2 Vdp). Same runs, seeds and draws as
* mc_op.cir: the DUT's devices are the only ones that draw.
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.temp 27
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.3 AC 0
Vss vss 0 DC 0 AC 0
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
let null = vector(40 + 1)
while run < 40
  let seed = 1216 + 0 + run
  setseed $&seed
  reset
  dc Vdp -0.005 0.005 5e-06
  meas dc crossing when v(out)=1.65
  let null[run] = 2 * crossing
  let run = run + 1
end
let k = 0
while k < 40
  let value = null[k]
  echo RESULT null_$&k $&value
  let k = k + 1
end
quit
.endc
.end
