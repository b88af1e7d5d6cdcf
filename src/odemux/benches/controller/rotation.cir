* The controller's rotation bench, transistor level: {{top}} (dut.spice: the routed gate netlist on
* the kit's cell netlists with the flow's net capacitances) at {{corner}}. clk rises every {{period}} s
* from {{first_edge}} s with {{edge}} s edges, rst_n (low from the start) is released at {{release}} s,
* each sel is loaded by {{load}} F. Ideal sources are test equipment.
.lib cornerMOSlv.lib {{mos}}
.temp {{temp}}
.option num_threads=1
.include {{cells}}
.include dut.spice
Vdd VDD 0 DC {{vdd}}
Vss VSS 0 DC 0
Vclk clk 0 PULSE(0 {{vdd}} {{clk_start}} {{edge}} {{edge}} {{high}} {{period}})
Vrst rst_n 0 PWL(0 0 {{release_start}} 0 {{release_end}} {{vdd}})
Xdut clk rst_n {{outputs}} VDD VSS {{top}}
{{loads}}
.control
save v(clk) v(rst_n) {{vectors}} {{probes}}
tran {{tstep}} {{tstop}}
wrdata rotation.dat v(clk) v(rst_n) {{vectors}} {{probes}}
quit
.endc
.end
