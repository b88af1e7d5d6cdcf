* The off level again, from a transient (the independent check of off_dc.cir): switch held off
* while the antenna tone ({{amplitude}} V differential at {{tone}} Hz) drives the inputs; out is
* written on a uniform time grid for a fit of its mean and of any tone over whole periods.
{{setup}}
Vcm cm 0 DC {{vcm}}
Vdp inp cm DC 0 SIN(0 {{half_amp}} {{tone}})
Edn inn cm inp cm -1
Ven en 0 DC 0
Venb en_b 0 DC {{vdd}}
{{dut}}

.control
tran {{tstep}} {{tstop}}
linearize v(out)
wrdata off_tran.dat v(out)
quit
.endc
.end
