* The off-state gain again, from a DC transfer: inn held at the off state's level, R2 from out to
* it (the same load as in off_ac.cir), inp moved across its off-state level. The slope where out
* crosses its off-state level is the gain, found by halving the input range, one operating point
* per halving (bisection in benches.py).
{{setup}}
Vinn inn 0 DC {{v_inn}}
R2 out inn {{r_fb}}
Vbase base 0 DC {{v_inp}}
Vin inp base DC 0

.control
{{bisection}}
echo RESULT slope $&slope
quit
.endc
.end
