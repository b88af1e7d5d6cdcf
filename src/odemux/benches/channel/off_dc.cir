* The channel with its switch held off (en = 0, en_b = VDD), inputs at the common mode: the
* output's distance from vref.
{{setup}}
{{inputs}}
Ven en 0 DC 0
Venb en_b 0 DC {{vdd}}
{{dut}}

.control
op
let off_level = v(out) - {{vref}}
echo RESULT off_level $&off_level
quit
.endc
.end
