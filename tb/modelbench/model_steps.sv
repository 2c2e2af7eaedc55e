// Model step responses from lock, one case a line
`timescale 1ps/1ps

module model_steps;

  logic       \ref  = 1'b0;
  logic [4:0] a = 5'd0, b = 5'd0;
  logic       pd_en = 1'b0, hold = 1'b1;
  logic [1:0] preset = 2'b00;
  logic       vc_lo, vc_hi, early, lock_err, tc;

  mdll_model model (.\ref (\ref ), .a(a), .b(b), .pd_en(pd_en), .hold(hold), .preset(preset),
                    .vc_lo(vc_lo), .vc_hi(vc_hi), .early(early), .lock_err(lock_err), .tc(tc));

  // one reference period, whole ps
  task automatic cycle(input integer period);
    \ref  = 1'b1;
    #(period / 2);
    \ref  = 1'b0;
    #(period - period / 2);
  endtask

  string  cases_path, out_path, line;
  integer fd_in, fd_out, got, id, k, settle, record, period, n;
  real    temp, vc0, tref, step_period, step_phase;

  initial begin
    if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("model_steps: FATAL +cases= and +out= are needed");
      $finish(2);
    end
    fd_in = $fopen(cases_path, "r");
    fd_out = $fopen(out_path, "w");
    if (fd_in == 0 || fd_out == 0) begin
      $display("model_steps: FATAL cannot open %s or %s", cases_path, out_path);
      $finish(2);
    end
    #1000;
    while (!$feof(fd_in)) begin
      line = "";
      got = $fgets(line, fd_in);
      if (got > 0 && line.substr(0, 0) != "#" &&
          $sscanf(line, "%d %f %d %f %f %d %f %f %d", id, temp, k, vc0, tref, settle,
                  step_period, step_phase, record) == 9) begin

        // park, set code, temperature and vc, then close
        hold = 1'b1;
        pd_en = 1'b0;
        a = 5'((k + 1) / 2);
        b = 5'(k / 2);
        model.temp_c = temp;
        period = $rtoi(tref + 0.5);
        repeat (2) cycle(period);
        model.set_vc(vc0);
        hold = 1'b0;
        cycle(period);
        pd_en = 1'b1;
        repeat (settle) cycle(period);

        // step the reference period, or its phase for one cycle
        for (n = -4; n < record; n++) begin
          if (n == 0) period = $rtoi(tref + step_period + 0.5);
          cycle((n == 0) ? period + $rtoi(step_phase + 0.5) : period);
          $fwrite(fd_out, "%0d %0d %.4f %.7f %.4f\n", id, n, model.err_ps, model.vc, model.t_out_ps);
        end
      end
    end
    $fclose(fd_out);
    $display("model_steps: done");
    $finish;
  end

endmodule
