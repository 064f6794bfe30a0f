// Known pulses and clock-to-data offsets for the gate-level monitors
`timescale 1ns / 1ps

module gate_monitor_bench;

  real  width, rise_offset, fall_offset;
  logic net = 1'b0, clk = 1'b0, data = 1'b0;

  fogtick_gate_pulse_monitor #(.NAME("net")) pulse (.net(net));
  fogtick_gate_edge_monitor #(.NAME("rising")) rising (.clk(clk), .pins(data));
  fogtick_gate_edge_monitor #(.NAME("falling"), .FALLING(1'b1)) falling (.clk(clk), .pins(data));

  // Each offset is the data change relative to the clock edge, negative for a change before it.
  initial begin
    if (!$value$plusargs("width=%f", width)) width = 0.0;
    if (!$value$plusargs("rise=%f", rise_offset)) rise_offset = 50.0;
    if (!$value$plusargs("fall=%f", fall_offset)) fall_offset = 50.0;

    #100;
    if (width > 0.0) begin
      net = 1'b1;
      #(width) net = 1'b0;
    end

    #(100.0 - width);
    fork
      #10 clk = 1'b1;
      #(10.0 + rise_offset) data = ~data;
    join

    #(100.0 - rise_offset);
    fork
      #10 clk = 1'b0;
      #(10.0 + fall_offset) data = ~data;
    join

    #100;
    $display("bench finished");
    $finish(0);
  end

endmodule
