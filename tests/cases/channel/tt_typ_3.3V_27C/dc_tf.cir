* Closed-loop DC transfer of the channel, switch on: the differential input vd = v(inp) - v(inn)
* = 2 Vdp swept around the common mode. Writes out and the supply current against Vdp.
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
Vdp inp cm DC 0 AC 0
Edn inn cm inp cm -1
Ven en 0 DC 3.3
Venb en_b 0 DC 0
Ibias ibias 0 DC 2e-05
RL out vref 10000
CL out vref 1e-11
Xdut inp inn en en_b vref out vdd vss ibias odemux_channel

.control
dc Vdp -0.05 0.05 0.0005
let idd = -i(Vdd)
wrdata dc_tf.dat v(out) idd
quit
.endc
.end
