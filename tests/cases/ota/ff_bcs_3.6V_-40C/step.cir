* Small step in unity-gain feedback: inp steps by 0.01 V at 100 ns (1 ns edges). The
* overshoot gives the damping of the closed loop. Writes out against time.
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
Vin inp 0 DC 1.65 PULSE(1.65 1.66 100n 1n 1n 1 2)
Vfb out inn DC 0

.control
tran 0.5n 1.5u 0 0.5n
wrdata step.dat v(out)
quit
.endc
.end
