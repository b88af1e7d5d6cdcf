* rppd and cap_cmim at one corner: two rppd lengths at the width {{rw}} um (sheet per um of
* length and the heads follow from the difference), and two cmim squares (area and perimeter
* density follow). 1 V DC across each resistor; a 1 A AC current at 1 MHz into each capacitor.
.lib cornerRES.lib {{res}}
.lib cornerCAP.lib {{cap}}
.temp {{temp}}
.option num_threads=1
.option rshunt=1e12

Vr1 r1 0 DC 1
Vr2 r2 0 DC 1
XR1 r1 0 0 rppd w={{rw}}u l={{rl1}}u b=0 m=1
XR2 r2 0 0 rppd w={{rw}}u l={{rl2}}u b=0 m=1
Ic1 0 c1 DC 0 AC 1
Ic2 0 c2 DC 0 AC 1
Rc1 c1 0 1e15
Rc2 c2 0 1e15
XC1 c1 0 cap_cmim w={{cs1}}u l={{cs1}}u m=1
XC2 c2 0 cap_cmim w={{cs2}}u l={{cs2}}u m=1

.control
op
let r_short = -1 / i(Vr1)
let r_long = -1 / i(Vr2)
echo RESULT r_short $&r_short
echo RESULT r_long $&r_long
ac lin 1 1meg 1meg
let c_small = 1 / (2 * pi * 1e6 * mag(v(c1)))
let c_large = 1 / (2 * pi * 1e6 * mag(v(c2)))
echo RESULT c_small $&c_small
echo RESULT c_large $&c_large
quit
.endc
.end
