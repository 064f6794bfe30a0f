// Latch-based clock gate for the reference domain
module fogtick_ctrl_clock_gate (
  input  logic rst_n,
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  always_latch
    if (!rst_n)   enable_latched = 1'b0;
    else if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;

endmodule
