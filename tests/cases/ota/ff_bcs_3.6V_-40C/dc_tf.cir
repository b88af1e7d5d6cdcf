* Open-loop DC transfer: inn held at the common mode, inp swept finely across it. The input at
* which out crosses vref is the offset (with its sign turned: the follower's error), the slope
* there the DC gain. Two passes: a coarse sweep finds the crossing, a fine one within a coarse
* step either side of it gives the data. Writes out against v(inp).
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
Vinn inn 0 DC 1.65
Vin inp 0 DC 1.65

.control
dc Vin 1.62 1.68 0.001
meas dc coarse when v(out)=1.65
let lo = coarse - 0.001
let hi = coarse + 0.001
dc Vin $&lo $&hi 1e-05
wrdata dc_tf.dat v(out)
quit
.endc
.end
