* The channel with its switch on and both inputs at the common mode: supply current and output
* level at the operating point; closed-loop gain at {{freq}} Hz (1 V differential AC: 0.5 V on
* inp, its mirror on inn); then PSRR+ and PSRR- at {{freq}} Hz, 1 V AC on vdd, then on vss
* (every source returns to true ground 0); PSRR = -20 log |v(out)|.
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}

.control
op
let supply_current = -i(Vdd)
let v_out = v(out)
echo RESULT supply_current $&supply_current
echo RESULT v_out $&v_out
ac lin 1 {{freq}} {{freq}}
let gain = mag(v(out))
let gain_phase = 180 / pi * ph(v(out))
echo RESULT gain $&gain
echo RESULT gain_phase $&gain_phase
alter @vdp[acmag]=0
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
