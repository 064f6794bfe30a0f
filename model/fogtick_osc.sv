`timescale 1ns / 1fs

// Real-number event model of the Fogtick analog core, seen from the pins that
// face fogtick_ctrl. Each side keeps its ramp and hold-node voltages as reals
// that move linearly between events, and a comparator output changes one delay
// after the computed crossing of its inputs, so the compensation and the half
// period come out of the same sequence as on silicon. Parameters are read by
// load(), which also sets temp_c and vdd_v to the file's corner, and are
// interpolated over temperature and supply. period(), frequency()
// and compensation_share() give the settled values at the present code and
// period_at(code) at any code, in closed form. The compensation share that
// the benches report is measured on the events instead, because the closed
// form leaves out the release that waits for the other side's ramp start.
module fogtick_osc (
  input  logic       lp,
  input  logic [6:0] trim,
  input  logic       chg1,
  input  logic       chg2,
  input  logic       rst1,
  input  logic       rst2,
  input  logic       clr1,
  input  logic       clr2,
  input  logic       pre1,
  input  logic       pre2,
  input  logic       dis1,
  input  logic       dis2,
  input  logic       sel1,
  input  logic       sel2,
  input  logic       ext1,
  input  logic       ext2,
  output logic       c1,
  output logic       c2,
  output logic       done1,
  output logic       done2
);

  // Conditions, set hierarchically by a testbench
  real temp_c = 27.0;
  real vdd_v  = 1.8;

  // Delays and timer lengths are stored at this reference current
  localparam real IREF_NOM = 100e-9;
  localparam real VOLT_EPS = 1e-9;
  // done falls a gate delay after ext, as the sampler's inverters do; at zero
  // delay it lands in the same Icarus time step as the phase flip-flops that
  // made ext fall, and the run then depends on the order of the source files
  localparam real TIMER_RESET = 2.0;

  // Parameter table, by index
  localparam int NPARAM = 36;
  localparam int P_CORNER_TEMP = 0, P_CORNER_VDD = 1, P_C_RAMP = 2, P_C_HOLD = 3;
  localparam int P_RAMP_RESIDUE = 4, P_HOLD_STEP = 5, P_R_FIXED = 6, P_R_SEG0 = 7;
  localparam int P_VREF_REF = 14, P_VREF_SLOPE = 15, P_THR_RATIO = 16, P_THR_RATIO_SLOPE = 17;
  localparam int P_KRAMP = 18, P_KRAMP_SLOPE = 19, P_KDIS = 20, P_KPRE = 21;
  localparam int P_RISE_CLOCK = 22, P_RISE_COMP = 23, P_FALL_CLOCK = 24, P_FALL_COMP = 25;
  localparam int P_RISE_CLOCK_LP = 26, P_RISE_COMP_LP = 27, P_FALL_CLOCK_LP = 28;
  localparam int P_FALL_COMP_LP = 29, P_TIMER = 30;
  localparam int P_C_RAMP_SCALE = 31, P_RESIDUE_SHIFT = 32, P_HOLD_STEP_SHIFT = 33;
  localparam int P_PRE_KICK = 34, P_DIS_KICK = 35;
  localparam int FIRST_TEMP = 6, FIRST_BOTH = 14;

  string param_name[NPARAM] = '{
    "corner_temp", "corner_vdd", "c_ramp", "c_hold", "ramp_residue", "hold_step",
    "r_fixed", "r_seg0", "r_seg1", "r_seg2", "r_seg3", "r_seg4", "r_seg5", "r_seg6",
    "vref_ref", "vref_slope", "thr_ratio", "thr_ratio_slope", "kramp", "kramp_slope",
    "kdis", "kpre", "rise_clock", "rise_comp", "fall_clock", "fall_comp",
    "rise_clock_lp", "rise_comp_lp", "fall_clock_lp", "fall_comp_lp", "timer",
    "c_ramp_scale", "ramp_residue_shift", "hold_step_shift", "pre_kick", "dis_kick"};
  string temp_suffix[3] = '{"t0", "t27", "t70"};
  string vdd_suffix[3]  = '{"v1p4", "v1p8", "v1p95"};
  real   temp_point[3]  = '{0.0, 27.0, 70.0};
  real   vdd_point[3]   = '{1.4, 1.8, 1.95};

  real value_plain[NPARAM];
  real value_temp[NPARAM][3];
  real value_vdd[NPARAM][3];
  bit  loaded = 1'b0;
  event reload;

  // Operating point
  real r_total, i_ref, v_ref, v_thr, i_ramp, i_dis, i_pre;
  real t_rise_clock, t_rise_comp, t_fall_clock, t_fall_comp, t_timer;
  real c_ramp, c_hold, ramp_residue, hold_step, pre_kick, dis_kick;

  // Side state
  real ramp_v[2], hold_v[2], last_t;
  bit  ideal[2];
  int  compare_gen[2];
  int  timer_gen[2];
  int  wake_gen;

  // Parameter file
  // A name is bare for a value at the file's corner, NAME.tT for the resistor
  // at T (C), and both NAME.tT and NAME.vV for the rest. The ramp and hold
  // terms at the corner are bare, so that a testbench can scale c_ramp, and
  // the *_scale and *_shift entries carry them to other conditions.
  task automatic load(input string path);
    int    fd, count, dot, index, point;
    string line, name, base, suffix;
    real   value;
    real   fresh_plain[NPARAM];
    real   fresh_temp[NPARAM][3];
    real   fresh_vdd[NPARAM][3];
    bit    got_plain[NPARAM];
    bit    got_temp[NPARAM][3];
    bit    got_vdd[NPARAM][3];

    foreach (got_plain[i]) begin
      got_plain[i] = 1'b0;
      for (int j = 0; j < 3; j++) begin
        got_temp[i][j] = 1'b0;
        got_vdd[i][j]  = 1'b0;
      end
    end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fogtick_osc: cannot read %s", path);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0) continue;
      if (line[0] == "#" || line[0] == 8'd10 || line[0] == 8'd13) continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "fogtick_osc: %s: unreadable line: %s", path, line);

      dot = -1;
      for (int k = 0; k < name.len(); k++) if (name[k] == ".") dot = k;
      base   = name;
      suffix = "";
      if (dot >= 0) begin
        base   = name.substr(0, dot - 1);
        suffix = name.substr(dot + 1, name.len() - 1);
      end
      index = -1;
      for (int k = 0; k < NPARAM; k++) if (param_name[k] == base) index = k;
      point = -1;
      if (index < 0) $fatal(1, "fogtick_osc: %s: unknown parameter %s", path, name);

      if (index < FIRST_TEMP) begin
        if (dot >= 0) $fatal(1, "fogtick_osc: %s: unknown parameter %s", path, name);
        fresh_plain[index] = value;
        got_plain[index] = 1'b1;
      end else begin
        for (int j = 0; j < 3; j++) if (suffix == temp_suffix[j]) point = j;
        if (point >= 0) begin
          fresh_temp[index][point] = value;
          got_temp[index][point] = 1'b1;
        end else begin
          for (int j = 0; j < 3; j++) if (suffix == vdd_suffix[j]) point = j;
          if (point < 0 || index < FIRST_BOTH)
            $fatal(1, "fogtick_osc: %s: unknown parameter %s", path, name);
          fresh_vdd[index][point] = value;
          got_vdd[index][point] = 1'b1;
        end
      end
    end
    $fclose(fd);

    for (int i = 0; i < NPARAM; i++) begin
      if (i < FIRST_TEMP && !got_plain[i])
        $fatal(1, "fogtick_osc: %s: missing %s", path, param_name[i]);
      for (int j = 0; j < 3; j++) begin
        if (i >= FIRST_TEMP && !got_temp[i][j])
          $fatal(1, "fogtick_osc: %s: missing %s.%s", path, param_name[i], temp_suffix[j]);
        if (i >= FIRST_BOTH && !got_vdd[i][j])
          $fatal(1, "fogtick_osc: %s: missing %s.%s", path, param_name[i], vdd_suffix[j]);
      end
    end

    for (int i = 0; i < NPARAM; i++) begin
      value_plain[i] = fresh_plain[i];
      for (int j = 0; j < 3; j++) begin
        value_temp[i][j] = fresh_temp[i][j];
        value_vdd[i][j]  = fresh_vdd[i][j];
      end
    end
    // start at the file's own corner
    temp_c = value_plain[P_CORNER_TEMP];
    vdd_v  = value_plain[P_CORNER_VDD];
    loaded = 1'b1;
    -> reload;
  endtask

  // Piecewise-linear in three points, extrapolated from the end segments
  function automatic real interpolate(real x, real x0, real x1, real x2, real y0, real y1, real y2);
    if (x <= x1) return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
  endfunction

  function automatic real along_temp(int index, real temp);
    return interpolate(temp, temp_point[0], temp_point[1], temp_point[2],
      value_temp[index][0], value_temp[index][1], value_temp[index][2]);
  endfunction

  function automatic real along_vdd(int index, real vdd);
    return interpolate(vdd, vdd_point[0], vdd_point[1], vdd_point[2],
      value_vdd[index][0], value_vdd[index][1], value_vdd[index][2]);
  endfunction

  // The temperature points are taken at the corner's supply and the supply
  // points at the corner's temperature, and the two offsets add.
  function automatic real at_conditions(int index);
    return along_temp(index, temp_c) + along_vdd(index, vdd_v)
         - along_temp(index, value_plain[P_CORNER_TEMP]);
  endfunction

  // Trim resistor
  function automatic real resistance(logic [6:0] code);
    real r;
    r = along_temp(P_R_FIXED, temp_c);
    for (int k = 0; k < 7; k++)
      if (code[k]) r += along_temp(P_R_SEG0 + k, temp_c);
    return r;
  endfunction

  // V_ref is a V_gs at I_ref = V_ref/R, solved by fixed-point iteration
  function automatic real solve_iref(real r);
    real i, vref, v0, slope;
    v0    = at_conditions(P_VREF_REF);
    slope = at_conditions(P_VREF_SLOPE);
    i = 0.45 / r;
    for (int n = 0; n < 40; n++) begin
      vref = v0 + slope * $ln(i / IREF_NOM);
      i = vref / r;
    end
    return i;
  endfunction

  function automatic real delay_at(int index, real current);
    return at_conditions(index) * IREF_NOM / current;
  endfunction

  function automatic void operating_point_at(logic [6:0] code);
    real lnratio;
    r_total = resistance(code);
    i_ref   = solve_iref(r_total);
    lnratio = $ln(i_ref / IREF_NOM);
    v_ref   = i_ref * r_total;
    v_thr   = v_ref * (at_conditions(P_THR_RATIO) + at_conditions(P_THR_RATIO_SLOPE) * lnratio);
    i_ramp  = i_ref * (at_conditions(P_KRAMP) + at_conditions(P_KRAMP_SLOPE) * lnratio);
    i_dis   = i_ref * at_conditions(P_KDIS);
    i_pre   = i_ref * at_conditions(P_KPRE);
    c_ramp  = value_plain[P_C_RAMP] * at_conditions(P_C_RAMP_SCALE);
    c_hold  = value_plain[P_C_HOLD];
    ramp_residue = value_plain[P_RAMP_RESIDUE] + at_conditions(P_RESIDUE_SHIFT);
    hold_step    = value_plain[P_HOLD_STEP] + at_conditions(P_HOLD_STEP_SHIFT);
    pre_kick     = at_conditions(P_PRE_KICK);
    dis_kick     = at_conditions(P_DIS_KICK);
    t_rise_clock = delay_at(lp ? P_RISE_CLOCK_LP : P_RISE_CLOCK, i_ref);
    t_rise_comp  = delay_at(lp ? P_RISE_COMP_LP : P_RISE_COMP, i_ref);
    t_fall_clock = delay_at(lp ? P_FALL_CLOCK_LP : P_FALL_CLOCK, i_ref);
    t_fall_comp  = delay_at(lp ? P_FALL_COMP_LP : P_FALL_COMP, i_ref);
    t_timer      = delay_at(P_TIMER, i_ref);
  endfunction

  function automatic void operating_point();
    operating_point_at(trim);
  endfunction

  // Settled period at a code and the present conditions, in seconds. The hold
  // node stops one compensation-mode rise delay after it crosses V_thr, and
  // the ramp ends one clock-mode rise delay after it reaches the held value.
  function automatic real period_at(logic [6:0] code);
    real v_comp, t_half;
    operating_point_at(code);
    v_comp = v_thr - i_dis / c_hold * t_rise_comp + hold_step;
    t_half = c_ramp * (v_comp - ramp_residue) / i_ramp + t_rise_clock;
    operating_point();
    return 2.0 * t_half;
  endfunction

  function automatic real period();
    return period_at(trim);
  endfunction

  function automatic real frequency();
    return 1.0 / period();
  endfunction

  // Share of the half period that one compensation takes from the start of
  // its precharge to the hold: the precharge from V_comp, the overshoot of the
  // fall delay and the timer at four times the discharge slope, its discharge
  // and the rise. The wait for the other comparator's fall that releases the
  // side is left out, because a testbench that needs it adds t_fall_clock.
  function automatic real compensation_share_at(logic [6:0] code);
    real v_comp, t_climb, t_over, top, t_comp;
    operating_point_at(code);
    v_comp  = v_thr - i_dis / c_hold * t_rise_comp + hold_step;
    t_climb = (v_thr - v_comp - pre_kick) * c_hold / i_pre;
    if (t_climb < 0.0) t_climb = 0.0;
    t_over  = t_fall_comp + t_timer;
    top     = v_comp + pre_kick + i_pre / c_hold * (t_climb + t_over) + dis_kick;
    t_comp  = t_climb + t_over + (top - v_thr) * c_hold / i_dis + t_rise_comp;
    return t_comp / (period_at(code) / 2.0);
  endfunction

  function automatic real compensation_share();
    return compensation_share_at(trim);
  endfunction

  // Node rates
  function automatic real ramp_rate(int side);
    if (side == 0) return (!rst1 && chg1) ? i_ramp / c_ramp : 0.0;
    return (!rst2 && chg2) ? i_ramp / c_ramp : 0.0;
  endfunction

  function automatic real hold_rate(int side);
    logic clr, pre, dis;
    real  current;
    clr = side == 0 ? clr1 : clr2;
    pre = side == 0 ? pre1 : pre2;
    dis = side == 0 ? dis1 : dis2;
    if (clr) return 0.0;
    current = (pre ? i_pre : 0.0) - (dis ? i_dis : 0.0);
    return current / c_hold;
  endfunction

  function automatic real plus_input(int side);
    logic sel;
    sel = side == 0 ? sel1 : sel2;
    return sel ? ramp_v[side] : v_thr;
  endfunction

  function automatic real plus_rate(int side);
    logic sel;
    sel = side == 0 ? sel1 : sel2;
    return sel ? ramp_rate(side) : 0.0;
  endfunction

  // Move both sides to the present time at the rates of the last interval
  real rate_ramp[2], rate_hold[2];

  task automatic advance();
    real now, dt;
    now = $realtime * 1e-9;
    dt  = now - last_t;
    for (int s = 0; s < 2; s++) begin
      ramp_v[s] += rate_ramp[s] * dt;
      hold_v[s] += rate_hold[s] * dt;
      if (ramp_v[s] > vdd_v) ramp_v[s] = vdd_v;
      if (hold_v[s] > vdd_v) hold_v[s] = vdd_v;
      if (hold_v[s] < 0.0)   hold_v[s] = 0.0;
    end
    last_t = now;
  endtask

  // Pending events carry a generation number, and a newer one cancels them
  int  arrive1 = 0, arrive2 = 0, wake = 0, timer1 = 0, timer2 = 0;
  bit  pending_value[2];

  task automatic drive_output(int side, bit value, real delay);
    compare_gen[side]++;
    pending_value[side] = value;
    if (side == 0) arrive1 <= #(delay * 1e9) compare_gen[0];
    else           arrive2 <= #(delay * 1e9) compare_gen[1];
  endtask

  always @(arrive1) if (arrive1 == compare_gen[0]) c1 = pending_value[0];
  always @(arrive2) if (arrive2 == compare_gen[1]) c2 = pending_value[1];

  // Recompute rates and the next crossing after any change
  task automatic update();
    real diff, rate, next_dt, dt;
    logic sel;

    if (!loaded) return;
    advance();
    operating_point();

    for (int s = 0; s < 2; s++) begin
      if ((s == 0 && rst1) || (s == 1 && rst2)) ramp_v[s] = ramp_residue;
      if ((s == 0 && clr1) || (s == 1 && clr2)) hold_v[s] = 0.0;
      rate_ramp[s] = ramp_rate(s);
      rate_hold[s] = hold_rate(s);
    end

    next_dt = -1.0;
    for (int s = 0; s < 2; s++) begin
      sel  = s == 0 ? sel1 : sel2;
      diff = plus_input(s) - hold_v[s];
      rate = plus_rate(s) - rate_hold[s];
      if (ideal[s] && (diff < -VOLT_EPS || (diff <= VOLT_EPS && rate < 0.0))) begin
        ideal[s] = 1'b0;
        drive_output(s, 1'b0, sel ? t_fall_clock : t_fall_comp);
      end else if (!ideal[s] && (diff > VOLT_EPS || (diff >= -VOLT_EPS && rate > 0.0))) begin
        ideal[s] = 1'b1;
        drive_output(s, 1'b1, sel ? t_rise_clock : t_rise_comp);
      end
      if (ideal[s] && rate < 0.0) dt = diff / -rate;
      else if (!ideal[s] && rate > 0.0) dt = -diff / rate;
      else dt = -1.0;
      if (dt >= 0.0 && (next_dt < 0.0 || dt < next_dt)) next_dt = dt;
    end

    wake_gen++;
    if (next_dt >= 0.0) wake <= #(next_dt * 1e9) wake_gen;
  endtask

  always @(wake) if (wake == wake_gen) update();

  // Switch controls, conditions and code
  always @(chg1 or chg2 or rst1 or rst2 or clr1 or clr2 or pre1 or pre2 or dis1 or dis2
           or sel1 or sel2 or lp or trim or reload)
    update();

  // The held value steps by the channel charge of the opening discharge switch
  always @(negedge dis1) if (loaded) begin update(); hold_v[0] += hold_step; update(); end
  always @(negedge dis2) if (loaded) begin update(); hold_v[1] += hold_step; update(); end

  // The hold also steps when its precharge source or its discharge sink is
  // switched on. Both steps are fitted on the core, because the comparator
  // run's precharge starts from a cleared hold.
  always @(posedge pre1) if (loaded) begin update(); hold_v[0] += pre_kick; update(); end
  always @(posedge pre2) if (loaded) begin update(); hold_v[1] += pre_kick; update(); end
  always @(posedge dis1) if (loaded) begin update(); hold_v[0] += dis_kick; update(); end
  always @(posedge dis2) if (loaded) begin update(); hold_v[1] += dis_kick; update(); end

  real seen_temp = 27.0, seen_vdd = 1.8;
  always #(1000.0) if (loaded && (temp_c != seen_temp || vdd_v != seen_vdd)) begin
    seen_temp = temp_c;
    seen_vdd  = vdd_v;
    update();
  end

  // Precharge timers
  task automatic start_timer(int side);
    timer_gen[side]++;
    if (side == 0 ? !ext1 : !ext2) begin
      if (side == 0) done1 <= #(TIMER_RESET) 1'b0;
      else           done2 <= #(TIMER_RESET) 1'b0;
    end else if (loaded) begin
      operating_point();
      if (side == 0) timer1 <= #(t_timer * 1e9) timer_gen[0];
      else           timer2 <= #(t_timer * 1e9) timer_gen[1];
    end
  endtask

  always @(ext1) start_timer(0);
  always @(ext2) start_timer(1);
  always @(timer1) if (timer1 == timer_gen[0] && ext1 === 1'b1) done1 = 1'b1;
  always @(timer2) if (timer2 == timer_gen[1] && ext2 === 1'b1) done2 = 1'b1;

  // Power-up: holds cleared, ramps empty, comparators low
  initial begin
    ramp_v = '{0.0, 0.0};
    hold_v = '{0.0, 0.0};
    rate_ramp = '{0.0, 0.0};
    rate_hold = '{0.0, 0.0};
    ideal  = '{1'b0, 1'b0};
    last_t = 0.0;
    c1 = 1'b0;
    c2 = 1'b0;
    done1 = 1'b0;
    done2 = 1'b0;
  end

endmodule
