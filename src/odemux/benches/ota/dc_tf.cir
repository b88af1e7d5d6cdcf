* Open-loop DC transfer: inn held at the common mode, inp swept finely across it. The input at
* which out crosses vref is the offset (with its sign turned: the follower's error), the slope
* there the DC gain. Two passes: a coarse sweep finds the crossing, a fine one within a coarse
* step either side of it gives the data. Writes out against v(inp).
{{setup}}
Vinn inn 0 DC {{vcm}}
Vin inp 0 DC {{vcm}}

.control
dc Vin {{sweep_start}} {{sweep_stop}} {{coarse_step}}
meas dc coarse when v(out)={{vref}}
let lo = coarse - {{coarse_step}}
let hi = coarse + {{coarse_step}}
dc Vin $&lo $&hi {{sweep_step}}
wrdata dc_tf.dat v(out)
quit
.endc
.end
