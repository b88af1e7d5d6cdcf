* The off level again, from a transient (the independent check of off_dc.cir): switch held off
* while the antenna tone (0.15 V differential at 12500 Hz) drives the inputs; out is
* written on a uniform time grid for a fit of its mean and of any tone over whole periods.
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.option num_threads=1
.include dut.spice
Vdd vdd 0 DC 3 AC 0
Vss vss 0 DC 0 AC 0
.option noopiter
Vref vref 0 DC 1.65
Vcm cm 0 DC 1.65
Vdp inp cm DC 0 SIN(0 0.075 12500)
Edn inn cm inp cm -1
Ven en 0 DC 0
Venb en_b 0 DC 3
Ibias ibias 0 DC 2e-05
RL out vref 10000
CL out vref 1e-11
Xdut inp inn en en_b vref out vdd vss ibias odemux_channel

.control
tran 2e-08 0.00024
linearize v(out)
wrdata off_tran.dat v(out)
quit
.endc
.end
