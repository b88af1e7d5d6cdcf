* Loop gain of the channel's own loop (beta = R1/(R1 + R2) with the rppd parasitics) by double
* injection: the loop variant of the channel has R2's output end on pin fb; a 0 V source between
* out and fb (DC 0 keeps the loop closed) and a 0 A current source into fb. Switch on, inputs at
* the common mode. Tv = -v(out)/v(fb); Ti = -i(Vprb)/(1 + i(Vprb)); T = (Tv Ti - 1)/(Tv + Ti + 2).
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}
Vprb out fb DC 0 AC 1
Iprb 0 fb DC 0 AC 0

.control
ac dec {{points_per_decade}} {{f_start}} {{f_stop}}
let tv = -v(out) / v(fb)
wrdata probe_v.dat tv
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec {{points_per_decade}} {{f_start}} {{f_stop}}
let ti = -i(Vprb) / (1 + i(Vprb))
wrdata probe_i.dat ti
quit
.endc
.end
