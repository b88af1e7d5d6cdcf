* The OTA's open-loop gain with the channel's switch off: both input resistors grounded (the
* shunts), so the inputs sit near vref R1/(R1+R2) while out holds vref. R2's far end reaches inn
* through a 1e12 H choke and sits on 1 F to ground: the DC operating point is the difference
* amplifier's, and at 1 Hz the loop is open with R2 still loading out. A 1 V AC source behind R3
* drives inp; gain = v(out) / (v(inp) - v(inn)).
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
R1 inn 0 10000
R2 out fb 50000
Cservo fb 0 1
Lservo fb inn 1e12
Vdrive drive 0 DC 0 AC 1
R3 drive inp 10000
R4 inp ref 50000

.control
op
let v_out = v(out)
let v_inp = v(inp)
let v_inn = v(inn)
echo RESULT v_out $&v_out
echo RESULT v_inp $&v_inp
echo RESULT v_inn $&v_inn
ac lin 1 1 1
let gain_db = db(v(out) / (v(inp) - v(inn)))
echo RESULT gain_db $&gain_db
quit
.endc
.end
