// The phase control has no clock of its own. Every flip-flop is clocked by a
// comparator output, a precharge timer or a gate of flip-flop outputs, and
// live holds the state flip-flops in reset after rst_n, a restart or a late
// compensation until the clear is over. The half-period end and the hold of
// the compensating side each pass through one flip-flop and one matched stage,
// so the logic delay cancels together with the comparator delay.
module fogtick_ctrl_phase (
  input  logic rst_n,
  input  logic restart,
  input  logic c1,
  input  logic c2,
  input  logic done1,
  input  logic done2,
  output logic chg1,
  output logic chg2,
  output logic rst1,
  output logic rst2,
  output logic clr1,
  output logic clr2,
  output logic pre1,
  output logic pre2,
  output logic dis1,
  output logic dis2,
  output logic sel1,
  output logic sel2,
  output logic ext1,
  output logic ext2,
  output logic clk_out
);

  logic armed, arm_clock, arm_reset_n;
  logic run, both_held;
  logic phase1, phase2;
  logic hold1, hold2;
  logic discharge1, discharge2;
  logic discharge1_reset_n, discharge2_reset_n;
  logic late1_request, late2_request, late1_acknowledge, late2_acknowledge;
  logic live;
  logic open1, open2;
  logic ramp1, ramp2;

  // Start sequence
  // The clear keeps ext1 and ext2 high, so the timers give both a minimum
  // clear time and a clean edge to arm on when c1 and c2 are already high.
  assign arm_clock   = done1 & done2 & c1 & c2;
  assign arm_reset_n = rst_n & ~restart;

  always_ff @(posedge arm_clock or negedge arm_reset_n)
    if (!arm_reset_n) armed <= 1'b0;
    else              armed <= 1'b1;

  // Late compensation
  // The other side's ramp has ended while this side is still open. Each late
  // event toggles a request flip-flop and the next arm edge copies it into an
  // acknowledge flip-flop, so the restart holds until the clear is over and
  // no reset loop is needed.
  always_ff @(posedge c2 or negedge rst_n)
    if (!rst_n) late1_request <= 1'b0;
    else        late1_request <= late1_request ^ (ramp2 & open1);

  always_ff @(posedge c1 or negedge rst_n)
    if (!rst_n) late2_request <= 1'b0;
    else        late2_request <= late2_request ^ (ramp1 & open2);

  always_ff @(posedge arm_clock or negedge rst_n)
    if (!rst_n) begin
      late1_acknowledge <= 1'b0;
      late2_acknowledge <= 1'b0;
    end else begin
      late1_acknowledge <= late1_request;
      late2_acknowledge <= late2_request;
    end

  assign live = armed & ~(late1_request ^ late1_acknowledge)
                      & ~(late2_request ^ late2_acknowledge);

  assign clr1 = ~live;
  assign clr2 = ~live;

  assign both_held = ~open1 & ~open2;

  always_ff @(posedge both_held or negedge live)
    if (!live) run <= 1'b0;
    else       run <= 1'b1;

  // Phase pair
  // Side 1 ramps while phase1 equals phase2. Each side toggles its own
  // flip-flop at the end of its ramp, so clk_out never glitches.
  always_ff @(posedge c1 or negedge live)
    if (!live)    phase1 <= 1'b0;
    else if (run) phase1 <= ~phase2;

  always_ff @(posedge c2 or negedge live)
    if (!live)    phase2 <= 1'b0;
    else if (run) phase2 <= phase1;

  assign clk_out = phase1 ^ phase2;

  // Compensation of side 1
  // hold1 copies phase1 at the hold, so side 1 is open (not held) from the end
  // of its ramp until c1 rises at the end of the discharge. It starts open.
  assign discharge1_reset_n = live & ~ramp1;

  always_ff @(posedge done1 or negedge discharge1_reset_n)
    if (!discharge1_reset_n) discharge1 <= 1'b0;
    else                     discharge1 <= 1'b1;

  always_ff @(posedge c1 or negedge live)
    if (!live)           hold1 <= 1'b1;
    else if (discharge1) hold1 <= phase1;

  assign open1 = hold1 ^ phase1;
  assign pre1  = live & open1 & ~discharge1;
  assign ext1  = (rst_n & ~live) | (pre1 & ~c1);

  // Compensation of side 2
  assign discharge2_reset_n = live & ~ramp2;

  always_ff @(posedge done2 or negedge discharge2_reset_n)
    if (!discharge2_reset_n) discharge2 <= 1'b0;
    else                     discharge2 <= 1'b1;

  always_ff @(posedge c2 or negedge live)
    if (!live)           hold2 <= 1'b0;
    else if (discharge2) hold2 <= ~phase2;

  assign open2 = ~(hold2 ^ phase2);
  assign pre2  = live & open2 & ~discharge2;
  assign ext2  = (rst_n & ~live) | (pre2 & ~c2);

  // Matched outputs
  fogtick_ctrl_match #(.INVERT(1'b1)) u_ramp1 (
    .enable(run), .a(phase1), .b(phase2), .y(ramp1), .y_n(rst1)
  );

  fogtick_ctrl_match #(.INVERT(1'b0)) u_ramp2 (
    .enable(run), .a(phase1), .b(phase2), .y(ramp2), .y_n(rst2)
  );

  fogtick_ctrl_match #(.INVERT(1'b0)) u_dis1 (
    .enable(discharge1), .a(hold1), .b(phase1), .y(dis1), .y_n()
  );

  fogtick_ctrl_match #(.INVERT(1'b1)) u_dis2 (
    .enable(discharge2), .a(hold2), .b(phase2), .y(dis2), .y_n()
  );

  assign chg1 = ramp1;
  assign chg2 = ramp2;
  assign sel1 = ramp1;
  assign sel2 = ramp2;

endmodule
