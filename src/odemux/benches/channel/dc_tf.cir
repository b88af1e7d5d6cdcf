* Closed-loop DC transfer of the channel, switch on: the differential input vd = v(inp) - v(inn)
* = 2 Vdp swept around the common mode. Writes out and the supply current against Vdp.
{{setup}}
{{inputs}}
Ven en 0 DC {{vdd}}
Venb en_b 0 DC 0
{{dut}}

.control
dc Vdp {{half_start}} {{half_stop}} {{half_step}}
let idd = -i(Vdd)
wrdata dc_tf.dat v(out) idd
quit
.endc
.end
