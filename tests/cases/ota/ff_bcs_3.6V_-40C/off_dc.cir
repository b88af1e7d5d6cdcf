* The off-state gain again, from a DC transfer: inn held at the off state's level, R2 from out to
* it (the same load as in off_ac.cir), inp swept finely across its off-state level. The slope
* where out crosses its off-state level is the gain. Two passes, as in dc_tf.cir (the crossing of
* the coarse pass is out's mid-supply level, whatever the off state's level).
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.6 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Ibias ibias 0 DC 2e-05
Vref ref 0 DC 1.65
RL out ref 10000
CL out ref 1e-11
Xdut inp inn out vdd vss ibias odemux_ota
Vinn inn 0 DC 0.275
R2 out inn 50000
Vin inp 0 DC 0.275

.control
dc Vin 0.245 0.305 0.001
meas dc coarse when v(out)=1.65
let lo = coarse - 0.001
let hi = coarse + 0.001
dc Vin $&lo $&hi 1e-05
wrdata off_dc.dat v(out)
quit
.endc
.end
