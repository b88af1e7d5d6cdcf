* The controller's reset release against one clock edge, transistor level, at fast: rst_n rises
* (edge 1.66667e-10 s) 1e-09 s before clk does (at 1.5e-09 s; negative: after it); the outputs
* 2e-09 s after the edge tell whether the edge moved the ring (another slot alone) or not (slot 0 alone).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option num_threads=1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include dut.spice
Vdd VDD 0 DC 1.32
Vss VSS 0 DC 0
Vclk clk 0 PWL(0 0 1.41667e-09 0 1.58333e-09 1.32)
Vrst rst_n 0 PWL(0 0 4.16667e-10 0 5.83333e-10 1.32)
Xdut clk rst_n sel_0 sel_1 sel_2 sel_3 VDD VSS odemux_controller
.control
tran 2e-11 3.5e-09
meas tran s0 find v(sel_0) at=3.5e-09
echo RESULT s0 $&s0
meas tran s1 find v(sel_1) at=3.5e-09
echo RESULT s1 $&s1
meas tran s2 find v(sel_2) at=3.5e-09
echo RESULT s2 $&s2
meas tran s3 find v(sel_3) at=3.5e-09
echo RESULT s3 $&s3
quit
.endc
.end
