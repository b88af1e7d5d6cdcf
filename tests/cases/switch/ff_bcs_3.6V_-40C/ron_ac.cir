* SwitchPair on-resistance, small-signal at 1 kHz: a 1 A AC current into each output while the
* input is held at the DC level 1.65; |v(out)| in volts is Ron in ohms. Independent of ron_dc.
.lib cornerMOShv.lib mos_ff
.temp -40
.option num_threads=1
.include dut.spice

Vip  inp  0    DC 1.65
Vin  inn  0    DC 1.65
Iop  0 outp    DC 0 AC 1
Ion  0 outn    DC 0 AC 1
Ven  en   0    DC 3.6
Venb en_b 0    DC 0
Xdut inp inn outp outn en en_b 0 odemux_switch

.control
ac lin 1 1k 1k
let ron_p = mag(v(outp))
let ron_n = mag(v(outn))
echo RESULT ron_p $&ron_p
echo RESULT ron_n $&ron_n
quit
.endc
.end
