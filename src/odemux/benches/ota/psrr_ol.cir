* PSRR again, from open-loop gains at {{freq}} Hz with the follower's operating point held by a
* DC-only feedback (as in ol_ac.cir): the differential gain over the gain from vdd (then vss).
{{setup}}
Vin inp 0 DC {{vcm}} AC 1
Lservo out inn 1e12
Cservo inn 0 1

.control
let a_dm = vector(1)
ac lin 1 {{freq}} {{freq}}
let a_dm[0] = mag(v(out))
alter @vin[acmag]=0
alter @vdd[acmag]=1
ac lin 1 {{freq}} {{freq}}
let psrr_pos = db(a_dm / mag(v(out)))
echo RESULT psrr_pos $&psrr_pos
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 {{freq}} {{freq}}
let psrr_neg = db(a_dm / mag(v(out)))
echo RESULT psrr_neg $&psrr_neg
quit
.endc
.end
