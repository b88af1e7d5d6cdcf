* Output swing in the gain -5 difference amplifier (bench resistors: test equipment). The
* differential input vd = v(srcp) - v(srcn) = 2 Vdp is swept around the common mode; R1 and R2
* go to inn, R3 and R4 to inp with R4 returned to the 1.65 V reference. Writes out and the
* supply current against Vdp.
{{setup}}
Vcm cm 0 DC {{vcm}}
Vdp srcp cm DC 0
Edn srcn cm srcp cm -1
R1 srcp inn {{r_in}}
R2 out inn {{r_fb}}
R3 srcn inp {{r_in}}
R4 inp ref {{r_fb}}

.control
dc Vdp {{half_start}} {{half_stop}} {{half_step}}
let idd = -i(Vdd)
wrdata swing_dc.dat v(out) idd
quit
.endc
.end
