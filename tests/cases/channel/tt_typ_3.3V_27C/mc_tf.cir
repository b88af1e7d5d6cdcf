* Monte Carlo offset, the independent way: per run, two points of the closed-loop DC transfer of
* dc_tf.cir (vd = 2 Vdp = -2 h and +2 h, each an operating point) and the differential input at
* which the line through them crosses vref. Operating points, not a dc sweep: a sweep can settle
* on the rppd's spurious pinched solution, which the operating point's own start avoids. Same
* runs, seeds and draws as mc_op.cir: the DUT's devices are the only ones that draw.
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
let low = vector(40 + 1)
let high = vector(40 + 1)
let null = vector(40 + 1)
while run < 40
  let seed = 1216 + 0 + run
  setseed $&seed
  reset
  alter vdp dc=-0.005
  op
  let low[run] = v(out) - 1.65
  alter vdp dc=0.005
  op
  let high[run] = v(out) - 1.65
* vectors made before the first analysis live in the constant plot, which every plot sees
  let null[run] = 2 * (-0.005 - low[run] * 2 * 0.005 / (high[run] - low[run]))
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
