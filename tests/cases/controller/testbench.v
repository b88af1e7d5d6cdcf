// The controller's rotation bench in Icarus Verilog (RTL and routed gate netlist alike): clk rises
// every 1000 ns from 500 ns; rst_n falls at 1 ps (the RTL's reset acts on that edge;
// the transistor bench holds it low from the start) and is released at 1250 ns; sel is
// printed at each sampling instant as "SAMPLE <ns> <rst_n> <sel bits>".
`timescale 1ns/1ps
module odemux_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b1;
  wire [3:0] sel;
  odemux_controller dut (.clk(clk), .rst_n(rst_n), .sel(sel));
  initial begin
    #(500);
    forever begin
      clk = 1'b1;
      #(500);
      clk = 1'b0;
      #(500);
    end
  end
  initial begin
    #0.001 rst_n = 1'b0;
    #(1250 - 0.001) rst_n = 1'b1;
  end
  initial begin
    #(250.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(500.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(350.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(300.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(600.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(550.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    #(450.000000) $display("SAMPLE %0t %b %b", $realtime, rst_n, sel);
    $finish;
  end
endmodule
