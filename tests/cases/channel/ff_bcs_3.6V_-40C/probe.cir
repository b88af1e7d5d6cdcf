* Loop gain of the channel's own loop (beta = R1/(R1 + R2) with the rppd parasitics) by double
* injection: the loop variant of the channel has R2's output end on pin fb; a 0 V source between
* out and fb (DC 0 keeps the loop closed) and a 0 A current source into fb. Switch on, inputs at
* the common mode. Tv = -v(out)/v(fb); Ti = -i(Vprb)/(1 + i(Vprb)); T = (Tv Ti - 1)/(Tv + Ti + 2).
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.6 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Vref vref 0 DC 1.65
Vcm cm 0 DC 1.65
Vdp inp cm DC 0 AC 0
Edn inn cm inp cm -1
Ven en 0 DC 3.6
Venb en_b 0 DC 0
Ibias ibias 0 DC 2e-05
RL out vref 10000
CL out vref 1e-11
Xdut inp inn en en_b vref out vdd vss ibias fb odemux_channel_loop
Vprb out fb DC 0 AC 1
Iprb 0 fb DC 0 AC 0

.control
ac dec 50 10 1000000000
let tv = -v(out) / v(fb)
wrdata probe_v.dat tv
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec 50 10 1000000000
let ti = -i(Vprb) / (1 + i(Vprb))
wrdata probe_i.dat ti
quit
.endc
.end
