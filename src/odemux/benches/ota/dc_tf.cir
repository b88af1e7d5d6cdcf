* Open-loop DC transfer around the common mode: the input at which out crosses vref (the offset)
* and the slope there (the DC gain), by halving the input range, one operating point per halving
* (bisection in benches.py).
{{setup}}
Vinn inn 0 DC {{vcm}}
Vbase base 0 DC {{vcm}}
Vin inp base DC 0

.control
{{bisection}}
let offset = -crossing
echo RESULT offset $&offset
echo RESULT slope $&slope
quit
.endc
.end
