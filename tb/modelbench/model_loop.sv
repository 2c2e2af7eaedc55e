// Model closed around the logic, one scenario a run
`timescale 1ps/1ps

module model_loop;

  logic       \ref  = 1'b0;
  logic       rst_n = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] a, b;
  logic       pd_en, hold, locked, lol, cal_fail;
  logic [1:0] preset;
  logic       vc_lo, vc_hi, early, lock_err, tc;

  mdll_model model (.\ref (\ref ), .a(a), .b(b), .pd_en(pd_en), .hold(hold), .preset(preset),
                    .vc_lo(vc_lo), .vc_hi(vc_hi), .early(early), .lock_err(lock_err), .tc(tc));

  mdll_ctrl ctrl (.\ref (\ref ), .rst_n(rst_n), .vc_lo(vc_lo), .vc_hi(vc_hi), .early(early),
                  .lock_err(lock_err), .tc(tc), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
                  .reg_we(reg_we), .reg_rdata(reg_rdata), .a(a), .b(b), .pd_en(pd_en),
                  .preset(preset), .hold(hold), .locked(locked), .lol(lol), .cal_fail(cal_fail));

  // scenario settings
  string  trace_path, event_kind;
  real    fref_mhz, temp, vc0, event_value, event_ns, ramp_us, period_ps;
  integer mode, code, cycles, event_after, fd, n, lock_cycle, event_cycle, ramp_cycles;

  // one reference period, whole ps
  task automatic cycle();
    integer p;
    p = $rtoi(period_ps + 0.5);
    \ref  = 1'b1;
    #(p / 2);
    \ref  = 1'b0;
    #(p - p / 2);
  endtask

  // register write, launched after a falling edge
  task automatic write_reg(input logic [2:0] addr, input logic [7:0] data);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    cycle();
    reg_we = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "model_loop.trace";
    if (!$value$plusargs("fref_mhz=%f", fref_mhz)) fref_mhz = 250.0;
    if (!$value$plusargs("temp=%f", temp)) temp = 25.0;
    if (!$value$plusargs("mode=%d", mode)) mode = 1;
    if (!$value$plusargs("code=%d", code)) code = -1;
    if (!$value$plusargs("vc0=%f", vc0)) vc0 = -1.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 4000;
    if (!$value$plusargs("event=%s", event_kind)) event_kind = "none";
    if (!$value$plusargs("event_value=%f", event_value)) event_value = 0.0;
    if (!$value$plusargs("event_after=%d", event_after)) event_after = 300;
    if (!$value$plusargs("event_ns=%f", event_ns)) event_ns = 50.0;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 0.0;
    fd = $fopen(trace_path, "w");
    if (fd == 0) begin
      $display("model_loop: FATAL cannot open %s", trace_path);
      $finish(2);
    end
    period_ps = 1.0e6 / fref_mhz;
    model.temp_c = temp;

    // reset, then the mode (and the code in override)
    repeat (3) cycle();
    #(1) rst_n = 1'b1;
    repeat (3) cycle();
    write_reg(3'd0, 8'(mode));
    if (code >= 0) write_reg(3'd1, 8'(code));
    if (vc0 >= 0.0) model.set_vc(vc0);
    $fwrite(fd, "# start %0t\n", $time);

    lock_cycle = -1;
    event_cycle = -1;
    ramp_cycles = $rtoi(ramp_us * fref_mhz);
    for (n = 0; n < cycles; n++) begin
      cycle();
      $fwrite(fd, "%0t %.3f %.6f %0d %0b %0b %0b %.3f %.2f\n", $time, model.err_ps, model.vc,
              model.code, locked, lol, cal_fail, model.t_out_ps, model.temp_c);
      if (lock_cycle < 0 && locked) lock_cycle = n;

      // the event, a fixed count of cycles after the first lock
      if (lock_cycle >= 0 && event_cycle < 0 && n == lock_cycle + event_after && event_kind != "none") begin
        event_cycle = n;
        $fwrite(fd, "# event %0t\n", $time);
        if (event_kind == "vc") fork model.force_vc(event_value, event_ns); join_none
        else if (event_kind == "stop") fork model.stop_ring(event_ns); join_none
        else if (event_kind == "fref") period_ps = 1.0e6 / event_value;
        else if (event_kind == "temp") model.temp_c = event_value;
        else if (event_kind != "ramp") begin
          $display("model_loop: FATAL unknown event %s", event_kind);
          $finish(2);
        end
      end
      if (event_kind == "ramp" && event_cycle >= 0 && n - event_cycle <= ramp_cycles)
        model.temp_c = temp + (event_value - temp) * (n - event_cycle) / ramp_cycles;
    end
    $fwrite(fd, "# end %0t\n", $time);
    $fclose(fd);
    $display("model_loop: done, %0d cycles", cycles);
    $finish;
  end

endmodule
