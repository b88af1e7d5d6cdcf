* The controller's input capacitance, transistor level, at fast: clk ramps from 0 to 1.32 V
* in 1e-09 s (rst_n held low otherwise, clk low); the charge its source delivers over the ramp
* and the 2e-09 s after it, over the swing, is the pin's capacitance.
.lib cornerMOSlv.lib mos_ff
.temp -40
.option num_threads=1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include dut.spice
Vdd VDD 0 DC 1.32
Vss VSS 0 DC 0
Vclk clk 0 PWL(0 0 1e-09 0 2e-09 1.32)
Vrst rst_n 0 DC 0
Xdut clk rst_n sel_0 sel_1 sel_2 sel_3 VDD VSS odemux_controller
.control
tran 5p 4e-09
meas tran charge integ i(Vclk) from=1e-09 to=4e-09
echo RESULT charge $&charge
quit
.endc
.end
