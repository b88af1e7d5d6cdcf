* Loop gain of the OTA in unity-gain feedback by double injection (Middlebrook): a 0 V source
* between out and inn (DC 0 keeps the loop closed) and a 0 A current source into inn. Run 1
* injects voltage: Tv = -v(out)/v(inn). Run 2 injects current: Ti = -i(Vprb)/(1 + i(Vprb)).
* The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), formed from both files.
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Ibias ibias 0 DC 2e-05
Vref ref 0 DC 1.65
RL out ref 10000
CL out ref 1e-11
Xdut inp inn out vdd vss ibias odemux_ota
Vin inp 0 DC 1.65
Vprb out inn DC 0 AC 1
Iprb 0 inn DC 0 AC 0

.control
ac dec 50 1 1000000000
let tv = -v(out) / v(inn)
wrdata probe_v.dat tv
alter @vprb[acmag]=0
alter @iprb[acmag]=1
ac dec 50 1 1000000000
let ti = -i(Vprb) / (1 + i(Vprb))
wrdata probe_i.dat ti
quit
.endc
.end
