* Distortion at the swing: the gain -5 difference amplifier of swing_dc.cir driven by a {{freq}} Hz
* differential sine sized for {{out_amp}} V at the output. Writes out against time.
{{setup}}
Vcm cm 0 DC {{vcm}}
Vdp srcp cm DC 0 SIN(0 {{half_amp}} {{freq}})
Edn srcn cm srcp cm -1
R1 srcp inn {{r_in}}
R2 out inn {{r_fb}}
R3 srcn inp {{r_in}}
R4 inp ref {{r_fb}}

.control
tran {{tstep}} {{tstop}} 0 {{tstep}}
wrdata thd.dat v(out)
quit
.endc
.end
