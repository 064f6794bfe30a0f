// The search sets the trim code one bit per measurement, MSB first, from
// reference cycles counted over 16 oscillator periods, then compares the final
// code with its upper neighbour and keeps the one nearer 512. Its clock is
// ref_clk through a clock gate that closes at cal_done or under trim_load, so
// the reference is ignored from then on.
module fogtick_ctrl_search (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       trim_load,
  input  logic [6:0] trim_in,
  input  logic       osc,
  output logic       restart_n,
  output logic       cal_done,
  output logic       cal_err,
  output logic [6:0] trim
);

  localparam logic [11:0] TARGET       = 12'd512;
  localparam logic [11:0] TOLERANCE    = 12'd5;
  localparam logic [11:0] BIAS_WAIT    = 12'd256;
  localparam logic [4:0]  SETTLE_EDGES = 5'd2;
  localparam logic [4:0]  PERIODS      = 5'd16;
  localparam logic [6:0]  START_CODE   = 7'd64;
  localparam int          MISSING_BIT  = 6;

  typedef enum logic [1:0] {WAIT, SETTLE, COUNT, DONE} state_t;

  logic        load_strap, load;
  logic        gated_clk;
  logic        beat;
  logic [1:0]  beat_sync;
  logic        beat_last;
  logic [MISSING_BIT:0] idle_periods;
  logic        no_ref;
  logic [1:0]  no_ref_sync;

  state_t      state;
  logic [2:0]  sync;
  logic        osc_edge;
  logic [11:0] cycles;
  logic [11:0] gap;
  logic [4:0]  edges;
  logic [2:0]  bit_index;
  logic        neighbour;
  logic [6:0]  code;
  logic [6:0]  prev_code;
  logic [11:0] prev_count;
  logic        done_q, err_q;

  // Strap
  // trim_load is taken on the rising edge of rst_n. This flip-flop has no reset
  // because rst_n is its clock, and its output is ignored while rst_n is low.
  always_ff @(posedge rst_n)
    load_strap <= trim_load;

  assign load = load_strap & rst_n;

  fogtick_ctrl_clock_gate u_gate (
    .rst_n(rst_n), .clk(ref_clk), .enable(~load_strap & ~done_q), .gated_clk(gated_clk)
  );

  // Missing reference
  // Counted in oscillator periods because ref_clk may be absent. The
  // reference domain flips beat once per oscillator edge that it sees, and
  // every flip restarts the count, so the count runs for the whole search and
  // a reference that stops at any point raises no_ref after 64 periods.
  // done_q and load_strap change once, so a late sample costs one count.
  always_ff @(posedge osc or negedge rst_n)
    if (!rst_n) begin
      beat_sync    <= '0;
      beat_last    <= 1'b0;
      idle_periods <= '0;
    end else begin
      beat_sync <= {beat_sync[0], beat};
      beat_last <= beat_sync[1];
      if (load_strap || done_q || beat_sync[1] != beat_last)
        idle_periods <= '0;
      else if (!no_ref)
        idle_periods <= idle_periods + 1'b1;
    end

  assign no_ref = idle_periods[MISSING_BIT];

  // Measurement arithmetic
  logic [11:0] measured;
  logic        slow;
  logic [6:0]  decided;
  logic [11:0] distance_now, distance_prev;
  logic        take_now;
  logic [6:0]  best_code;
  logic [11:0] best_count;
  logic        in_tolerance;

  function automatic logic [11:0] distance(input logic [11:0] count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  always_comb begin
    measured      = cycles;
    slow          = measured > TARGET;
    decided       = code;
    decided[bit_index] = ~slow;
    distance_now  = distance(measured);
    distance_prev = distance(prev_count);
    take_now      = (distance_now < distance_prev) ||
                    (distance_now == distance_prev && code < prev_code);
    if (!neighbour || take_now) begin
      best_code  = code;
      best_count = measured;
    end else begin
      best_code  = prev_code;
      best_count = prev_count;
    end
    in_tolerance = distance(best_count) <= TOLERANCE;
  end

  // Reference domain
  assign osc_edge = sync[1] & ~sync[2];

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= WAIT;
      sync        <= '0;
      beat        <= 1'b0;
      no_ref_sync <= '0;
      cycles      <= '0;
      gap         <= '0;
      edges       <= '0;
      bit_index   <= 3'd6;
      neighbour   <= 1'b0;
      code        <= START_CODE;
      prev_code   <= '0;
      prev_count  <= '0;
      done_q      <= 1'b0;
      err_q       <= 1'b0;
    end else begin
      sync        <= {sync[1:0], osc};
      beat        <= beat ^ osc_edge;
      no_ref_sync <= {no_ref_sync[0], no_ref};
      gap         <= osc_edge ? 12'd0 : gap + 12'd1;

      if (no_ref_sync[1]) begin
        // Reference back after a gap: flag it and search again from the MSB
        err_q     <= 1'b1;
        state     <= WAIT;
        cycles    <= '0;
        bit_index <= 3'd6;
        neighbour <= 1'b0;
        code      <= START_CODE;
      end else if (&gap) begin
        // Oscillator stall
        err_q     <= 1'b1;
        state     <= WAIT;
        cycles    <= '0;
        gap       <= '0;
        bit_index <= 3'd6;
        neighbour <= 1'b0;
        code      <= START_CODE;
      end else begin
        case (state)
          WAIT: begin
            cycles <= cycles + 12'd1;
            if (cycles == BIAS_WAIT - 12'd1) begin
              state <= SETTLE;
              edges <= '0;
            end
          end

          SETTLE:
            if (osc_edge) begin
              if (edges == SETTLE_EDGES - 5'd1) begin
                state  <= COUNT;
                edges  <= '0;
                cycles <= 12'd1;
              end else begin
                edges <= edges + 5'd1;
              end
            end

          COUNT: begin
            if (!(&cycles))
              cycles <= cycles + 12'd1;
            if (osc_edge) begin
              edges <= edges + 5'd1;
              if (edges == PERIODS - 5'd1) begin
                edges <= '0;
                state <= SETTLE;
                if (!neighbour && bit_index != 3'd0) begin
                  // Next bit
                  code <= decided | (7'd1 << (bit_index - 3'd1));
                  bit_index <= bit_index - 3'd1;
                end else if (!neighbour && decided != 7'd127) begin
                  // Measure the other code of the final pair
                  prev_code  <= code;
                  prev_count <= measured;
                  code       <= slow ? decided : decided + 7'd1;
                  neighbour  <= 1'b1;
                end else if (in_tolerance) begin
                  code   <= best_code;
                  done_q <= 1'b1;
                  state  <= DONE;
                end else begin
                  err_q     <= 1'b1;
                  state     <= WAIT;
                  cycles    <= '0;
                  bit_index <= 3'd6;
                  neighbour <= 1'b0;
                  code      <= START_CODE;
                end
              end
            end
          end

          DONE: ;
        endcase
      end
    end

  // Restart
  // The phase control takes restart_n from the inverted output of this
  // flip-flop, straight into its reset gate.
  logic restart;

  fogtick_ctrl_keep_dfrbp u_restart (
    .clk(gated_clk), .d(&gap), .reset_n(rst_n), .q(restart), .q_n(restart_n)
  );

  // Outputs
  assign trim     = load ? trim_in : code;
  assign cal_done = load | done_q;
  assign cal_err  = ~load & ~done_q & (err_q | no_ref);

endmodule
