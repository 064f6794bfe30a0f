// Hand-placed kit cells for the reset nets and the outputs of the phase
// control. Synthesis gets the kit cell itself, so abc can neither merge nor
// restructure it.
module fogtick_ctrl_keep_and2 (
  input  logic a,
  input  logic b,
  output logic y
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and2_1 u_cell (.A(a), .B(b), .X(y));
`else
  assign y = a & b;
`endif

endmodule

module fogtick_ctrl_keep_and3 (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic y
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__and3_1 u_cell (.A(a), .B(b), .C(c), .X(y));
`else
  assign y = a & b & c;
`endif

endmodule

module fogtick_ctrl_keep_nand3 (
  input  logic a,
  input  logic b,
  input  logic c,
  output logic y
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__nand3_1 u_cell (.A(a), .B(b), .C(c), .Y(y));
`else
  assign y = ~(a & b & c);
`endif

endmodule

module fogtick_ctrl_keep_or2 (
  input  logic a,
  input  logic b,
  output logic y
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__or2_1 u_cell (.A(a), .B(b), .X(y));
`else
  assign y = a | b;
`endif

endmodule

module fogtick_ctrl_keep_nor2 (
  input  logic a,
  input  logic b,
  output logic y
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__nor2_1 u_cell (.A(a), .B(b), .Y(y));
`else
  assign y = ~(a | b);
`endif

endmodule

// Flip-flop with both asynchronous set and reset; set wins, as in the kit cell
module fogtick_ctrl_keep_dfbbp (
  input  logic clk,
  input  logic d,
  input  logic set_n,
  input  logic reset_n,
  output logic q
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__dfbbp_1 u_cell (
    .CLK(clk), .D(d), .SET_B(set_n), .RESET_B(reset_n), .Q(q), .Q_N()
  );
`else
  always_ff @(posedge clk or negedge set_n or negedge reset_n)
    if (!set_n)        q <= 1'b1;
    else if (!reset_n) q <= 1'b0;
    else               q <= d;
`endif

endmodule

// Flip-flops with both outputs, so that the two sides of one event leave the
// cell together: an output that must rise before another one falls takes Q_N
// while the other is reset through Q.
module fogtick_ctrl_keep_dfsbp (
  input  logic clk,
  input  logic d,
  input  logic set_n,
  output logic q,
  output logic q_n
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__dfsbp_1 u_cell (.CLK(clk), .D(d), .SET_B(set_n), .Q(q), .Q_N(q_n));
`else
  always_ff @(posedge clk or negedge set_n)
    if (!set_n) q <= 1'b1;
    else        q <= d;

  assign q_n = ~q;
`endif

endmodule

module fogtick_ctrl_keep_dfrbp (
  input  logic clk,
  input  logic d,
  input  logic reset_n,
  output logic q,
  output logic q_n
);

`ifdef SYNTHESIS
  (* keep, dont_touch = "true" *)
  sky130_fd_sc_hd__dfrbp_1 u_cell (.CLK(clk), .D(d), .RESET_B(reset_n), .Q(q), .Q_N(q_n));
`else
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) q <= 1'b0;
    else          q <= d;

  assign q_n = ~q;
`endif

endmodule
