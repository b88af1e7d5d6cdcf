// The controller's rotation bench in Icarus Verilog (RTL and routed gate netlist alike): clk rises
// every {{period}} ns from {{first_edge}} ns; rst_n falls at 1 ps (the RTL's reset acts on that edge;
// the transistor bench holds it low from the start) and is released at {{release}} ns; sel is
// printed at each sampling instant as "SAMPLE <ns> <rst_n> <sel bits>".
`timescale 1ns/1ps
module odemux_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b1;
  wire [{{last}}:0] sel;
  {{top}} dut (.clk(clk), .rst_n(rst_n), .sel(sel));
  initial begin
    #({{first_edge}});
    forever begin
      clk = 1'b1;
      #({{high}});
      clk = 1'b0;
      #({{low}});
    end
  end
  initial begin
    #0.001 rst_n = 1'b0;
    #({{release}} - 0.001) rst_n = 1'b1;
  end
  initial begin
{{samples}}
    $finish;
  end
endmodule
