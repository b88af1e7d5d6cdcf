* Characterisation of sg13_hv_nmos in the triode region for switch sizing.
* The source sits at the switch's input level (body at 0 V, so the body effect is included);
* a 10 mV drain step gives the channel conductance gds = Id/Vds as the gate sweeps.
.lib cornerMOShv.lib {{mos}}
.temp {{temp}}
.option num_threads=1

Vs  s 0 DC {{vsource}}
Vd  d s DC 10m
Vg  g 0 DC {{vsource}}
XM  d g s 0 sg13_hv_nmos w={{w}}u l={{l}}u ng=1 m=1

.control
dc Vg {{vg_start}} {{vg_stop}} 0.01
let gds = -i(Vd) / 10m
wrdata gds.dat gds
let points = length(gds)
echo RESULT points $&points
quit
.endc
.end
