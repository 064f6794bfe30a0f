// The phase control has no clock of its own. Every flip-flop is clocked by a
// comparator (c1, c2) or a timer (done1, done2), and every reset is a
// flip-flop output or one kept kit gate of them, so no clock or reset net can
// carry a pulse made by skew between gate inputs. A timer's done stays high
// until a later, separate event ends it. Reset and a late compensation start
// the same sequence: both holds are cleared for two timer lengths, the side
// that is not next to ramp compensates first, then the other one, which then
// ramps.
module fogtick_ctrl_phase (
  input  logic rst_n,
  input  logic restart_n,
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

  logic reset_n, clear_n;
  logic late1, late2, late1_taken_n, late2_taken_n, late1_taken, late2_taken, late2_step;
  logic late1_active, late2_active;
  logic clear_end1, clear_end2, second1, second2, run1, run2, run, live;
  logic enable1, enable2;
  logic phase1, phase2, turn1, turn2, ramping1, ramping2, clock;
  logic cross1, cross2, toggle1, toggle2, base1, base2, skip1, skip2;
  logic start1_timer, start1_hold, start2_timer, start2_hold, start1, start2;
  logic skip1_timer, skip1_hold, skip2_timer, skip2_hold;
  logic discharging1, discharging2, held1, held2, precharging1, precharging2;
  logic hold1_set, hold1_free, hold2_set, hold2_free, release1, release2;
  logic ramped1, ramped2;
  logic hold1_now, hold2_now;
  logic ramp1, ramp2, discharge1, discharge2;
  logic ext1_restart, ext2_restart, ext1_gated, ext2_gated;
  logic ext1_clear, ext2_clear, ext1_cleared, ext2_cleared;

  // Resets
  // reset_n holds everything. clear_n restarts the compensations and the
  // sequence but keeps the phase pair, so the side whose turn it was ramps next.
  fogtick_ctrl_keep_and2 u_reset (.a(rst_n), .b(restart_n), .y(reset_n));
  fogtick_ctrl_keep_nor2 u_clear (.a(late1), .b(late2), .y(clear_n));

  // Late compensation
  // late1 is side 1 still open when side 2's ramp ends, and late2 the mirror
  // case. c1 rising at the end of side 1's compensation can come within a
  // gate delay of that c2 edge, so late1 is the only flip-flop that reads
  // held1 there, and the rest of the sequence follows from its output. Reset
  // sets late1, so power-up runs the late1 sequence. Each is taken back on
  // the first done of the other side's timer, which runs during the clear,
  // and may be set again after that timer's next done.
  fogtick_ctrl_keep_dfbbp u_late1 (
    .clk(c2), .d(late1 | (run & held2 & ~held1)), .set_n(reset_n), .reset_n(late1_taken_n),
    .q(late1)
  );

  always_ff @(posedge c1 or negedge late2_taken_n)
    if (!late2_taken_n) late2 <= 1'b0;
    else                late2 <= late2 | (run & held1 & ~held2);

  fogtick_ctrl_keep_dfsbp u_late1_taken (
    .clk(done2), .d(~late1), .set_n(reset_n), .q(late1_taken_n), .q_n(late1_taken)
  );

  fogtick_ctrl_keep_dfrbp u_late2_taken (
    .clk(done1), .d(~late2), .reset_n(reset_n), .q(late2_taken_n), .q_n(late2_taken)
  );

  // A sequence is active from its late flip-flop to the end of its taken
  // flip-flop. Each kept gate sees taken rise one cell before late falls, so
  // it does not drop at that step. late2_taken is also high from reset to the
  // first done1, which belongs to the late1 sequence, so it is masked there.
  fogtick_ctrl_keep_or2 u_late1_active (.a(late1), .b(late1_taken), .y(late1_active));
  fogtick_ctrl_keep_or2 u_late2_active (.a(late2), .b(late2_taken), .y(late2_active));

  assign late2_step = late2_taken & ~late1_active;

  // Start sequence
  // late1: timer 2 runs, then timer 1 (late1_taken), then side 2 compensates
  // (clear_end1), then side 1 (second2), then side 1 ramps (run1).
  // late2 is the same with the sides swapped.
  assign hold1_now = enable1 & discharging1 & ~held1;
  assign hold2_now = enable2 & discharging2 & ~held2;

  always_ff @(posedge done1 or negedge clear_n)
    if (!clear_n) clear_end1 <= 1'b0;
    else          clear_end1 <= clear_end1 | late1_taken;

  always_ff @(posedge done2 or negedge clear_n)
    if (!clear_n) clear_end2 <= 1'b0;
    else          clear_end2 <= clear_end2 | late2_step;

  always_ff @(posedge c2 or negedge clear_n)
    if (!clear_n) second2 <= 1'b0;
    else          second2 <= second2 | (clear_end1 & hold2_now);

  always_ff @(posedge c1 or negedge clear_n)
    if (!clear_n) second1 <= 1'b0;
    else          second1 <= second1 | (clear_end2 & hold1_now);

  always_ff @(posedge c1 or negedge clear_n)
    if (!clear_n) run1 <= 1'b0;
    else          run1 <= run1 | (second2 & hold1_now);

  always_ff @(posedge c2 or negedge clear_n)
    if (!clear_n) run2 <= 1'b0;
    else          run2 <= run2 | (second1 & hold2_now);

  assign run     = run1 | run2;
  assign live    = clear_end1 | clear_end2;
  assign enable1 = second2 | clear_end2;
  assign enable2 = clear_end1 | second1;

  // First compensation after a clear
  // It begins with precharge if its comparator is high and with the discharge
  // if it is low. Each begin event sets exactly one of a start and a skip
  // flip-flop, so precharge and discharge cannot both move at the begin.
  always_ff @(posedge done2 or negedge clear_n)
    if (!clear_n) begin
      start1_timer <= 1'b0;
      skip1_timer  <= 1'b0;
    end else begin
      start1_timer <= start1_timer | (late2_step & ~clear_end2 & c1);
      skip1_timer  <= skip1_timer | (late2_step & ~clear_end2 & ~c1);
    end

  always_ff @(posedge c2 or negedge clear_n)
    if (!clear_n) begin
      start1_hold <= 1'b0;
      skip1_hold  <= 1'b0;
    end else begin
      start1_hold <= start1_hold | (clear_end1 & hold2_now & ~second2 & c1);
      skip1_hold  <= skip1_hold | (clear_end1 & hold2_now & ~second2 & ~c1);
    end

  always_ff @(posedge done1 or negedge clear_n)
    if (!clear_n) begin
      start2_timer <= 1'b0;
      skip2_timer  <= 1'b0;
    end else begin
      start2_timer <= start2_timer | (late1_taken & ~clear_end1 & c2);
      skip2_timer  <= skip2_timer | (late1_taken & ~clear_end1 & ~c2);
    end

  always_ff @(posedge c1 or negedge clear_n)
    if (!clear_n) begin
      start2_hold <= 1'b0;
      skip2_hold  <= 1'b0;
    end else begin
      start2_hold <= start2_hold | (clear_end2 & hold1_now & ~second1 & c2);
      skip2_hold  <= skip2_hold | (clear_end2 & hold1_now & ~second1 & ~c2);
    end

  // A skip lasts until its side's first ramp starts. Ending it at run would
  // drop discharging on the same edge that raises held, and pre would pulse
  // if held came later.
  always_ff @(negedge c1 or negedge clear_n)
    if (!clear_n) ramped1 <= 1'b0;
    else          ramped1 <= ramped1 | ramping1;

  always_ff @(negedge c2 or negedge clear_n)
    if (!clear_n) ramped2 <= 1'b0;
    else          ramped2 <= ramped2 | ramping2;

  assign start1 = start1_timer | start1_hold | run;
  assign start2 = start2_timer | start2_hold | run;
  assign skip1  = (skip1_timer | skip1_hold) & ~ramped1;
  assign skip2  = (skip2_timer | skip2_hold) & ~ramped2;

  // Phase pair
  // Side 1 ramps while phase1 equals phase2. A side toggles its own flip-flop
  // at the end of its ramp, so clk_out never glitches.
  assign turn1    = ~(phase1 ^ phase2);
  assign turn2    = phase1 ^ phase2;
  assign ramping1 = run & turn1 & held1;
  assign ramping2 = run & turn2 & held2;

  always_ff @(posedge c1 or negedge reset_n)
    if (!reset_n) phase1 <= 1'b0;
    else          phase1 <= ramping1 ? ~phase2 : phase1;

  always_ff @(posedge c2 or negedge reset_n)
    if (!reset_n) phase2 <= 1'b0;
    else          phase2 <= ramping2 ? phase1 : phase2;

  // Reset moves both phase flip-flops, so clk_out passes a kept gate on reset_n.
  assign clock = phase1 ^ phase2;

  fogtick_ctrl_keep_and2 u_clock (.a(reset_n), .b(clock), .y(clk_out));

  // Compensation of side 1
  // Each side steps through four states, one bit at a time: precharge
  // (held1 and discharging1 low), discharge, held, ramping. After its ramp
  // the side stays held until side 2's ramp starts, which begins the next
  // precharge. If side 2 is late, late2 restarts the sequence instead.
  // cross1 starts the timer when c1 falls and stays up until c1 falls at the
  // start of the next ramp, so that event ends done1.
  // Some data inputs move just after their own clock edge through a
  // flip-flop of the same clock (hold1_now after hold1_set, for one). Those
  // are ordinary same-clock paths for the flow's hold check, not races.
  assign discharging1 = (toggle1 ^ base1) | skip1;
  assign precharging1 = enable1 & start1 & ~held1 & ~discharging1;

  always_ff @(negedge c1 or negedge clear_n)
    if (!clear_n) cross1 <= 1'b0;
    else          cross1 <= precharging1;

  always_ff @(posedge done1 or negedge clear_n)
    if (!clear_n) toggle1 <= 1'b0;
    else          toggle1 <= (enable1 & cross1) ? ~base1 : toggle1;

  always_ff @(negedge c1 or negedge clear_n)
    if (!clear_n) base1 <= 1'b0;
    else          base1 <= held1 ? toggle1 : base1;

  // held1 is the parity of two flip-flops, so each event moves one of them.
  // c1 rising sets it at the end of the compensation. Once side 1 has ramped
  // (discharging1 low again), it is released when c2 falls at the start of
  // side 2's ramp, not at the end of side 1's own ramp, because whether
  // side 2 had held by then is decided by late2 alone.
  assign held1    = hold1_set ^ hold1_free;
  assign release1 = ramping2 & held1 & ~discharging1;

  always_ff @(posedge c1 or negedge clear_n)
    if (!clear_n) hold1_set <= 1'b0;
    else          hold1_set <= hold1_now ? ~hold1_free : hold1_set;

  always_ff @(negedge c2 or negedge clear_n)
    if (!clear_n) hold1_free <= 1'b0;
    else          hold1_free <= release1 ? hold1_set : hold1_free;

  // Compensation of side 2
  assign discharging2 = (toggle2 ^ base2) | skip2;
  assign precharging2 = enable2 & start2 & ~held2 & ~discharging2;

  always_ff @(negedge c2 or negedge clear_n)
    if (!clear_n) cross2 <= 1'b0;
    else          cross2 <= precharging2;

  always_ff @(posedge done2 or negedge clear_n)
    if (!clear_n) toggle2 <= 1'b0;
    else          toggle2 <= (enable2 & cross2) ? ~base2 : toggle2;

  always_ff @(negedge c2 or negedge clear_n)
    if (!clear_n) base2 <= 1'b0;
    else          base2 <= held2 ? toggle2 : base2;

  assign held2    = hold2_set ^ hold2_free;
  assign release2 = ramping1 & held2 & ~discharging2;

  always_ff @(posedge c2 or negedge clear_n)
    if (!clear_n) hold2_set <= 1'b0;
    else          hold2_set <= hold2_now ? ~hold2_free : hold2_set;

  always_ff @(negedge c1 or negedge clear_n)
    if (!clear_n) hold2_free <= 1'b0;
    else          hold2_free <= release2 ? hold2_set : hold2_free;

  // Timer starts
  // The clear runs one timer at a time, each ended by the next event of the
  // sequence, never by its own done.
  assign ext1_restart = (late1_taken | clear_end1) & ~second2;
  assign ext2_restart = (late2_step | clear_end2) & ~second1;

  assign ext1_clear = late2_active & ~late1_active & ~clear_end2;
  assign ext2_clear = late1_active & ~clear_end1;

  assign ext1 = cross1 | ext1_gated | ext1_cleared;
  assign ext2 = cross2 | ext2_gated | ext2_cleared;

  // Gated outputs
  // reset_n and clear_n each change before any flip-flop they reset, so a
  // kept gate with both on its inputs holds its output still while those
  // resets settle. The clear timers take reset_n alone, because clear_n is
  // low while they run.
  fogtick_ctrl_keep_and3 u_ext1 (.a(reset_n), .b(clear_n), .c(ext1_restart), .y(ext1_gated));
  fogtick_ctrl_keep_and3 u_ext2 (.a(reset_n), .b(clear_n), .c(ext2_restart), .y(ext2_gated));
  fogtick_ctrl_keep_and2 u_ext1_clear (.a(reset_n), .b(ext1_clear), .y(ext1_cleared));
  fogtick_ctrl_keep_and2 u_ext2_clear (.a(reset_n), .b(ext2_clear), .y(ext2_cleared));
  fogtick_ctrl_keep_and3 u_pre1 (.a(reset_n), .b(clear_n), .c(precharging1), .y(pre1));
  fogtick_ctrl_keep_and3 u_pre2 (.a(reset_n), .b(clear_n), .c(precharging2), .y(pre2));

  // Matched outputs
  // The hold and the next ramp start each pass one flip-flop, one match stage
  // and one gate.
  fogtick_ctrl_match #(.INVERT(1'b1)) u_ramp1 (
    .enable(run & held1), .a(phase1), .b(phase2), .y(ramp1), .y_n()
  );

  fogtick_ctrl_match #(.INVERT(1'b0)) u_ramp2 (
    .enable(run & held2), .a(phase1), .b(phase2), .y(ramp2), .y_n()
  );

  fogtick_ctrl_match #(.INVERT(1'b1)) u_dis1 (
    .enable(enable1 & discharging1), .a(hold1_set), .b(hold1_free), .y(discharge1), .y_n()
  );

  fogtick_ctrl_match #(.INVERT(1'b1)) u_dis2 (
    .enable(enable2 & discharging2), .a(hold2_set), .b(hold2_free), .y(discharge2), .y_n()
  );

  fogtick_ctrl_keep_and3 u_chg1 (.a(reset_n), .b(clear_n), .c(ramp1), .y(chg1));
  fogtick_ctrl_keep_and3 u_chg2 (.a(reset_n), .b(clear_n), .c(ramp2), .y(chg2));
  fogtick_ctrl_keep_nand3 u_rst1 (.a(reset_n), .b(clear_n), .c(ramp1), .y(rst1));
  fogtick_ctrl_keep_nand3 u_rst2 (.a(reset_n), .b(clear_n), .c(ramp2), .y(rst2));
  fogtick_ctrl_keep_and3 u_dis1_gate (.a(reset_n), .b(clear_n), .c(discharge1), .y(dis1));
  fogtick_ctrl_keep_and3 u_dis2_gate (.a(reset_n), .b(clear_n), .c(discharge2), .y(dis2));

  assign sel1 = chg1;
  assign sel2 = chg2;
  assign clr1 = ~live;
  assign clr2 = ~live;

endmodule
