* Unity-gain follower at the common mode: supply current at the operating point, then PSRR+ and
* PSRR- at 1000 Hz: a 1 V AC source on vdd, then on vss (both return to true ground 0, as do
* the bias sink and the load); PSRR = -20 log |v(out)|.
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
Vin inp 0 DC 1.65
Vfb out inn DC 0

.control
op
let supply_current = -i(Vdd)
let v_out = v(out)
echo RESULT supply_current $&supply_current
echo RESULT v_out $&v_out
alter @vdd[acmag]=1
ac lin 1 1000 1000
let psrr_pos = -db(v(out))
echo RESULT psrr_pos $&psrr_pos
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 1000 1000
let psrr_neg = -db(v(out))
echo RESULT psrr_neg $&psrr_neg
quit
.endc
.end
