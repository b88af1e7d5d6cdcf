* PSRR again, from open-loop gains at 1000 Hz with the follower's operating point held by a
* DC-only feedback (as in ol_ac.cir): the differential gain over the gain from vdd (then vss).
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
let a_dm = vector(1)
ac lin 1 1000 1000
let a_dm[0] = mag(v(out))
alter @vin[acmag]=0
alter @vdd[acmag]=1
ac lin 1 1000 1000
let psrr_pos = db(a_dm / mag(v(out)))
echo RESULT psrr_pos $&psrr_pos
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 1000 1000
let psrr_neg = db(a_dm / mag(v(out)))
echo RESULT psrr_neg $&psrr_neg
quit
.endc
.end
