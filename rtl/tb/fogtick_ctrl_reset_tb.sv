// Reset test: every flip-flop and latch starts unknown, and reset alone must make every output known
`timescale 1ns / 1ps

module fogtick_ctrl_reset_tb;

  logic       rst_n;
  logic       ref_clk;
  logic       trim_load;
  logic [6:0] trim_in;
  logic       c1, c2, done1, done2;
  logic       chg1, chg2, rst1, rst2, clr1, clr2, pre1, pre2, dis1, dis2, sel1, sel2, ext1, ext2;
  logic       clk_out, cal_done, cal_err;
  logic [6:0] trim;

  fogtick_ctrl dut (.*);

  logic [23:0] outputs, unknown;

  assign outputs = {chg1, chg2, rst1, rst2, clr1, clr2, pre1, pre2, dis1, dis2, sel1, sel2,
                    ext1, ext2, clk_out, cal_done, cal_err, trim};

  function automatic logic [23:0] unknown_bits(input logic [23:0] value);
    logic [23:0] bits;
    for (int k = 0; k < 24; k++) bits[k] = (value[k] !== 1'b0 && value[k] !== 1'b1);
    return bits;
  endfunction

  // Inputs as the core gives them at reset: holds cleared, so each comparator
  // reads high once the bias is up and low before, and both timers idle.
  // Each case is its own run, because the state must start unknown.
  logic strap, comparators;
  logic [23:0] unknown_start;

  initial begin
    if (!$value$plusargs("strap=%b", strap)) $fatal(1, "no +strap=");
    if (!$value$plusargs("comparators=%b", comparators)) $fatal(1, "no +comparators=");
    unknown = '0;
    rst_n = 1'bx;
    ref_clk = 1'b0;
    trim_load = strap;
    trim_in = 7'd54;
    c1 = comparators;
    c2 = comparators;
    done1 = 1'b0;
    done2 = 1'b0;
    #5 unknown_start = unknown_bits(outputs);
    #5 rst_n = 1'b0;
    #1000 unknown |= unknown_bits(outputs);
    rst_n = 1'b1;
    #100 unknown |= unknown_bits(outputs);
    $display("unknown_start = %b", unknown_start);
    $display("unknown_after = %b", unknown);
    $finish(0);
  end

endmodule
