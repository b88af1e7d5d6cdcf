* The controller's rotation bench, transistor level: odemux_controller (dut.spice: the routed gate netlist on
* the kit's cell netlists with the flow's net capacitances) at slow. clk rises every 1e-06 s
* from 5e-07 s with 1.66667e-10 s edges, rst_n (low from the start) is released at 1.25e-06 s,
* each sel is loaded by 1e-14 F. Ideal sources are test equipment.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option num_threads=1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include dut.spice
Vdd VDD 0 DC 1.08
Vss VSS 0 DC 0
Vclk clk 0 PULSE(0 1.08 4.99917e-07 1.66667e-10 1.66667e-10 4.99833e-07 1e-06)
Vrst rst_n 0 PWL(0 0 1.24992e-06 0 1.25008e-06 1.08)
Xdut clk rst_n sel_0 sel_1 sel_2 sel_3 VDD VSS odemux_controller
Cload0 sel_0 0 1e-14
Cload1 sel_1 0 1e-14
Cload2 sel_2 0 1e-14
Cload3 sel_3 0 1e-14
.control
save v(clk) v(rst_n) v(sel_0) v(sel_1) v(sel_2) v(sel_3) 
tran 5e-09 9.5e-06
wrdata rotation.dat v(clk) v(rst_n) v(sel_0) v(sel_1) v(sel_2) v(sel_3) 
quit
.endc
.end
