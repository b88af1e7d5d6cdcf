* The channel's loop opened by a choke (the independent check of probe.cir): R2's output end (pin
* fb of the loop variant) follows out through 1e12 H at DC and is driven through 1 F at AC, so the
* operating point is the closed loop's while T = -v(out)/v(fb) at every frequency measured. Then,
* with the drive off, the open-loop supply gains at 1000 Hz (1 V AC on vdd, then on vss).
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3.6 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Vref vref 0 DC 1.65
Vcm cm 0 DC 1.65
Vdp inp cm DC 0 AC 0
Edn inn cm inp cm -1
Ven en 0 DC 3.6
Venb en_b 0 DC 0
Ibias ibias 0 DC 2e-05
RL out vref 10000
CL out vref 1e-11
Xdut inp inn en en_b vref out vdd vss ibias fb odemux_channel_loop
Lbrk out fb 1e12
Cbrk fb drv 1
Vdrv drv 0 DC 0 AC 1

.control
ac dec 50 10 1000000000
let t_ol = -v(out) / v(fb)
wrdata loop_ol.dat t_ol
ac lin 1 1000 1000
let t_re = real(-v(out) / v(fb))
let t_im = imag(-v(out) / v(fb))
echo RESULT t_re $&t_re
echo RESULT t_im $&t_im
alter @vdrv[acmag]=0
alter @vdd[acmag]=1
ac lin 1 1000 1000
let supply_pos = mag(v(out))
echo RESULT supply_pos $&supply_pos
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 1000 1000
let supply_neg = mag(v(out))
echo RESULT supply_neg $&supply_neg
quit
.endc
.end
