* The controller's input capacitance, transistor level, at {{corner}}: {{pin}} ramps from 0 to {{vdd}} V
* in {{ramp}} s (rst_n held low otherwise, clk low); the charge its source delivers over the ramp
* and the {{settle}} s after it, over the swing, is the pin's capacitance.
.lib cornerMOSlv.lib {{mos}}
.temp {{temp}}
.option num_threads=1
.include {{cells}}
.include dut.spice
Vdd VDD 0 DC {{vdd}}
Vss VSS 0 DC 0
Vclk clk 0 {{clk_source}}
Vrst rst_n 0 {{rst_source}}
Xdut clk rst_n {{outputs}} VDD VSS {{top}}
.control
tran {{tstep}} {{tstop}}
meas tran charge integ i({{source}}) from={{start}} to={{tstop}}
echo RESULT charge $&charge
quit
.endc
.end
