* The off-state gain again, from a DC transfer: inn held at the off state's level, R2 from out to
* it (the same load as in off_ac.cir), inp swept finely across its off-state level. The slope
* where out crosses its off-state level is the gain. Two passes, as in dc_tf.cir (the crossing of
* the coarse pass is out's mid-supply level, whatever the off state's level).
{{setup}}
Vinn inn 0 DC {{v_inn}}
R2 out inn {{r_fb}}
Vin inp 0 DC {{v_inp}}

.control
dc Vin {{sweep_start}} {{sweep_stop}} {{coarse_step}}
meas dc coarse when v(out)={{vref}}
let lo = coarse - {{coarse_step}}
let hi = coarse + {{coarse_step}}
dc Vin $&lo $&hi {{sweep_step}}
wrdata off_dc.dat v(out)
quit
.endc
.end
