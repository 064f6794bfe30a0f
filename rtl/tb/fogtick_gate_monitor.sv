// Monitors for the gate-level run of fogtick_ctrl
`timescale 1ns / 1ps

// Any pulse on a clock, set or reset net narrower than MIN_WIDTH
module fogtick_gate_pulse_monitor #(
  parameter string NAME      = "net",
  parameter real   MIN_WIDTH = 2.0
) (
  input logic net
);

  real  last_change = -1.0;
  logic last_value;

  initial last_value = net;

  always @(net)
    if ((net === 1'b0 || net === 1'b1) && net !== last_value) begin
      if ((last_value === 1'b0 || last_value === 1'b1) && $realtime - last_change < MIN_WIDTH)
        $display("MONITOR pulse %s width %0.3f ns at %0.3f ns", NAME, $realtime - last_change,
                 $realtime);
      last_change = $realtime;
      last_value  = net;
    end

endmodule

// Any change of a flip-flop's data, set or reset pins within WINDOW of its active clock edge
module fogtick_gate_edge_monitor #(
  parameter string NAME    = "flop",
  parameter bit    FALLING = 1'b0,
  parameter int    WIDTH   = 1,
  parameter real   WINDOW  = 1.0
) (
  input logic             clk,
  input logic [WIDTH-1:0] pins
);

  real  last_edge   = -1.0e9;
  real  last_change = -1.0e9;
  logic last_clk;

  initial last_clk = clk;

  always @(clk) begin
    if (last_clk === (FALLING ? 1'b1 : 1'b0) && clk === (FALLING ? 1'b0 : 1'b1)) begin
      if ($realtime - last_change < WINDOW)
        $display("MONITOR setup %s %0.3f ns before the edge at %0.3f ns", NAME,
                 $realtime - last_change, $realtime);
      last_edge = $realtime;
    end
    last_clk = clk;
  end

  always @(pins) begin
    if ($realtime - last_edge < WINDOW)
      $display("MONITOR hold %s %0.3f ns after the edge at %0.3f ns", NAME,
               $realtime - last_edge, $realtime);
    last_change = $realtime;
  end

endmodule
