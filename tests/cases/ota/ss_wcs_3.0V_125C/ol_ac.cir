* Open-loop gain of the OTA: an AC source on inp at the common mode; inn follows out through a
* 1e12 H choke with 1 F to ground, so the operating point is the unity-gain follower's while the
* loop is open at every frequency measured (its corner lies near 1e-7 Hz). Writes out/in.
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
Vin inp 0 DC 1.65 AC 1
Lservo out inn 1e12
Cservo inn 0 1

.control
ac dec 50 1 1000000000
wrdata ol_ac.dat v(out)
quit
.endc
.end
