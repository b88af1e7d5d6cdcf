// odemux_controller: one-hot ring counter of 4 slots; sel[k] is high during slot k.
// rst_n (active low) loads slot 0; each rising clk moves the high bit to the next slot.
module odemux_controller (
  input  wire clk,
  input  wire rst_n,
  output wire [3:0] sel
);
  reg [3:0] slot;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) slot <= 4'd1;
    else        slot <= {slot[2:0], slot[3]};
  assign sel = slot;
endmodule
