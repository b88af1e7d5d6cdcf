* Distortion at the swing: the gain -5 difference amplifier of swing_dc.cir driven by a 1000 Hz
* differential sine sized for 1 V at the output. Writes out against time.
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
Vcm cm 0 DC 1.65
Vdp srcp cm DC 0 SIN(0 0.1 1000)
Edn srcn cm srcp cm -1
R1 srcp inn 10000
R2 out inn 50000
R3 srcn inp 10000
R4 inp ref 50000

.control
tran 2u 4m 0 2u
wrdata thd.dat v(out)
quit
.endc
.end
