* Unity-gain follower at the common mode: supply current at the operating point, then PSRR+ and
* PSRR- at {{freq}} Hz: a 1 V AC source on vdd, then on vss (both return to true ground 0, as do
* the bias sink and the load); PSRR = -20 log |v(out)|.
{{setup}}
Vin inp 0 DC {{vcm}}
Vfb out inn DC 0

.control
op
let supply_current = -i(Vdd)
let v_out = v(out)
echo RESULT supply_current $&supply_current
echo RESULT v_out $&v_out
alter @vdd[acmag]=1
ac lin 1 {{freq}} {{freq}}
let psrr_pos = -db(v(out))
echo RESULT psrr_pos $&psrr_pos
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 {{freq}} {{freq}}
let psrr_neg = -db(v(out))
echo RESULT psrr_neg $&psrr_neg
quit
.endc
.end
