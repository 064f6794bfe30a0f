`timescale 1ns / 1fs

// Model frequency over code, temperature and supply, from the closed form
// that the model bench checks against the event run at every code
module model_grid_tb;

  logic       lp = 1'b0;
  logic [6:0] trim = 7'd0;
  logic       c1, c2, done1, done2;

  fogtick_osc u_osc (
    .lp(lp), .trim(trim),
    .chg1(1'b0), .chg2(1'b0), .rst1(1'b1), .rst2(1'b1), .clr1(1'b1), .clr2(1'b1),
    .pre1(1'b0), .pre2(1'b0), .dis1(1'b0), .dis2(1'b0), .sel1(1'b0), .sel2(1'b0),
    .ext1(1'b0), .ext2(1'b0), .c1(c1), .c2(c2), .done1(done1), .done2(done2)
  );

  string params, out;
  int    handle, best;
  real   error, best_error, corner_temp, corner_vdd;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out=");
    u_osc.load(params);
    corner_temp = u_osc.value_plain[0];
    corner_vdd  = u_osc.value_plain[1];

    // every code at every condition
    handle = $fopen({out, "_grid.csv"}, "w");
    if (handle == 0) $fatal(1, "cannot write %s_grid.csv", out);
    $fdisplay(handle, "code,temp_c,vdd_v,frequency_hz");
    for (int code = 0; code < 128; code++)
      for (int t = 0; t <= 70; t += 5)
        for (int v = 0; v < 3; v++) begin
          u_osc.temp_c = t;
          u_osc.vdd_v  = v == 0 ? 1.4 : v == 1 ? 1.8 : 1.95;
          $fdisplay(handle, "%0d,%0d,%.3f,%.4f", code, t, u_osc.vdd_v, 1.0 / u_osc.period_at(code));
        end
    $fclose(handle);

    // calibrated code at the corner
    u_osc.temp_c = corner_temp;
    u_osc.vdd_v  = corner_vdd;
    best_error = 1e9;
    for (int code = 0; code < 128; code++) begin
      error = 1.0 / u_osc.period_at(code) - 32768.0;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    $display("calibrated_code = %0d", best);

    handle = $fopen({out, "_code.csv"}, "w");
    $fdisplay(handle, "code,frequency_hz");
    for (int code = 0; code < 128; code++)
      $fdisplay(handle, "%0d,%.4f", code, 1.0 / u_osc.period_at(code));
    $fclose(handle);

    handle = $fopen({out, "_temp.csv"}, "w");
    $fdisplay(handle, "temp_c,frequency_hz,code");
    for (int t = 0; t <= 70; t++) begin
      u_osc.temp_c = t;
      $fdisplay(handle, "%0d,%.4f,%0d", t, 1.0 / u_osc.period_at(best), best);
    end
    $fclose(handle);

    u_osc.temp_c = corner_temp;
    handle = $fopen({out, "_supply.csv"}, "w");
    $fdisplay(handle, "vdd_v,frequency_hz,code");
    for (int v = 0; v <= 55; v++) begin
      u_osc.vdd_v = 1.4 + 0.01 * v;
      $fdisplay(handle, "%.2f,%.4f,%0d", u_osc.vdd_v, 1.0 / u_osc.period_at(best), best);
    end
    $fclose(handle);
    $finish;
  end

endmodule
