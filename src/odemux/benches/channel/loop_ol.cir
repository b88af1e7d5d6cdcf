* The channel's loop opened by a choke (the independent check of probe.cir): R2's output end (pin
* fb of the loop variant) follows out through 1e12 H at DC and is driven through 1 F at AC, so the
* operating point is the closed loop's while T = -v(out)/v(fb) at every frequency measured. Then,
* with the drive off, the open-loop supply gains at {{freq}} Hz (1 V AC on vdd, then on vss).
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}
Lbrk out fb 1e12
Cbrk fb drv 1
Vdrv drv 0 DC 0 AC 1

.control
ac dec {{points_per_decade}} {{f_start}} {{f_stop}}
let t_ol = -v(out) / v(fb)
wrdata loop_ol.dat t_ol
ac lin 1 {{freq}} {{freq}}
let t_re = real(-v(out) / v(fb))
let t_im = imag(-v(out) / v(fb))
echo RESULT t_re $&t_re
echo RESULT t_im $&t_im
alter @vdrv[acmag]=0
alter @vdd[acmag]=1
ac lin 1 {{freq}} {{freq}}
let supply_pos = mag(v(out))
echo RESULT supply_pos $&supply_pos
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 {{freq}} {{freq}}
let supply_neg = mag(v(out))
echo RESULT supply_neg $&supply_neg
quit
.endc
.end
