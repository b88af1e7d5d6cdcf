* SwitchPair on-resistance, DC: each leg carries a 10 mV drop centred on the common-mode level
* `cm`, swept over the input range; Ron = 10 mV / I. Gates on (en = VDD, en_b = 0).
.lib cornerMOShv.lib mos_ff
.temp -40
.option num_threads=1
.include dut.spice

Vcm  cm   0    DC 1.65
Vip  inp  cm   DC 5m
Vop  outp cm   DC -5m
Vin  inn  cm   DC 5m
Von  outn cm   DC -5m
Ven  en   0    DC 3.6
Venb en_b 0    DC 0
Xdut inp inn outp outn en en_b 0 odemux_switch

.control
dc Vcm 1.45 1.85 0.05
let ron_p = 10m / abs(i(Vip))
let ron_n = 10m / abs(i(Vin))
wrdata ron_dc.dat ron_p ron_n
let ron_max = max(vecmax(ron_p), vecmax(ron_n))
echo RESULT ron_max $&ron_max
quit
.endc
.end
