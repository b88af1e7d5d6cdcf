* Output swing in the gain -5 difference amplifier (bench resistors: test equipment). The
* differential input vd = v(srcp) - v(srcn) = 2 Vdp is swept around the common mode; R1 and R2
* go to inn, R3 and R4 to inp with R4 returned to the 1.65 V reference. Writes out and the
* supply current against Vdp.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Ibias ibias 0 DC 2e-05
Vref ref 0 DC 1.65
RL out ref 10000
CL out ref 1e-11
Xdut inp inn out vdd vss ibias odemux_ota
Vcm cm 0 DC 1.65
Vdp srcp cm DC 0
Edn srcn cm srcp cm -1
R1 srcp inn 10000
R2 out inn 50000
R3 srcn inp 10000
R4 inp ref 50000

.control
dc Vdp -0.25 0.25 0.001
let idd = -i(Vdd)
wrdata swing_dc.dat v(out) idd
quit
.endc
.end
