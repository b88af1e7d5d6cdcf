* The channel with its switch on and both inputs at the common mode: supply current and output
* level at the operating point; closed-loop gain at 1000 Hz (1 V differential AC: 0.5 V on
* inp, its mirror on inn); then PSRR+ and PSRR- at 1000 Hz, 1 V AC on vdd, then on vss
* (every source returns to true ground 0); PSRR = -20 log |v(out)|.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Vref vref 0 DC 1.65
Vcm cm 0 DC 1.65
Vdp inp cm DC 0 AC 0.5
Edn inn cm inp cm -1
Ven en 0 DC 3.3
Venb en_b 0 DC 0
Ibias ibias 0 DC 2e-05
RL out vref 10000
CL out vref 1e-11
Xdut inp inn en en_b vref out vdd vss ibias odemux_channel

.control
op
let supply_current = -i(Vdd)
let v_out = v(out)
echo RESULT supply_current $&supply_current
echo RESULT v_out $&v_out
ac lin 1 1000 1000
let gain = mag(v(out))
let gain_phase = 180 / pi * ph(v(out))
echo RESULT gain $&gain
echo RESULT gain_phase $&gain_phase
alter @vdp[acmag]=0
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
