* The controller's reset release against one clock edge, transistor level, at {{corner}}: rst_n rises
* (edge {{edge}} s) {{lead}} s before clk does (at {{clk_edge}} s; negative: after it); the outputs
* {{settle}} s after the edge tell whether the edge moved the ring (another slot alone) or not (slot 0 alone).
.lib cornerMOSlv.lib {{mos}}
.temp {{temp}}
.option num_threads=1
.include {{cells}}
.include dut.spice
Vdd VDD 0 DC {{vdd}}
Vss VSS 0 DC 0
Vclk clk 0 PWL(0 0 {{clk_start}} 0 {{clk_end}} {{vdd}})
Vrst rst_n 0 PWL(0 0 {{rst_start}} 0 {{rst_end}} {{vdd}})
Xdut clk rst_n {{outputs}} VDD VSS {{top}}
.control
tran {{tstep}} {{tstop}}
{{measures}}
quit
.endc
.end
