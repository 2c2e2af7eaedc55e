// Lamtic logic testbench
`timescale 1ps/1ps

module mdll_tb #(
  parameter bit OVERRIDE_RESET = 1'b0,  // compile the logic in override from reset
  parameter int CODE_START     = 31     // its code after reset
);

  // bounds the checks use
  localparam real LOCK_US       = 2.0;    // lock within this time of reset or of an event
  localparam int  LOL_GRACE     = 12;     // cycles locked may stay high with the error beyond T_out/4
  localparam int  HOLD_CYCLES   = 512;    // cycles a lock is watched once it is up
  localparam int  FAIL_CYCLES   = 2000;   // cycles watched after cal_fail, and in the offset cases
  localparam int  CAL_CYCLES    = 400;    // longest calibration, park to closing
  localparam real CMP_SIGMA_V   = 0.009;  // comparator offset sigma
  localparam real TC_SPREAD_PS  = 50.0;   // tc toggles within this of ref's rise
  localparam real EDGE_MARGIN   = 0.02;   // end-code references sit this far inside the range
  localparam real NOFIT_MARGIN  = 0.10;   // no-fit references sit this far outside it
  localparam real F_NOFIT_LOW   = 100.0;  // MHz, a reference no code can reach, below the range
  localparam real F_NOFIT_HIGH  = 600.0;  // MHz, above it
  localparam real TRACK_FAST    = 5.0e-5; // reference ramp a cycle until vc leaves the window
  localparam real TRACK_SLOW    = 1.0e-5; // and after, about half the tracker's rate
  localparam int  TRACK_STEPS   = 3;      // code steps each way
  localparam int  TRACK_CYCLES  = 40000;  // longest ramp
  localparam int  TRACK_WAIT    = 256;    // least cycles between code steps
  localparam int  N_WINDOW      = 8;      // cycles outside the window before lol
  localparam int  LOL_SPAN      = 8;      // lock_err in LOL_ERRS of LOL_SPAN cycles raises lol
  localparam int  LOL_ERRS      = 4;
  localparam int  N_LOCK        = 64;     // clean cycles before locked
  localparam int  ACQ_ERR_CYCLES = 100;   // cycles of lock_err driven into acquisition (of 128)
  localparam real MAX_SIM_US    = 400.0;  // watchdog
  localparam real MID_BAND_V    = 0.005;  // the trips case starts this close to vm
  localparam int  SETTLE_CYCLES = 64;     // cycles after a code step before the error is judged
  localparam real STOP_US       = 1.0;    // reference held low in the stopped-reference case
  localparam real CAUSE_NS      = 200.0;  // ring stopped or vc held at a rail into the search (relock f, g, h)
  localparam int  LOL_AFTER_REF = 8;      // cycles after ref returns within which lol must rise
  localparam int  N_ACQ         = 128;    // acquisition register after reset
  localparam int  ACQ_SHORT     = 24;     // written in the acquisition-register case

  // reference clock, period settable at any rising edge
  real  period_ps = 4000.0;
  logic ref_clk = 1'b0;
  bit   ref_on  = 1'b1;

  always begin : clock
    int high, low;
    high = $rtoi(period_ps / 2.0 + 0.5);
    low  = $rtoi(period_ps + 0.5) - high;
    #(low)  ref_clk = ref_on;
    #(high) ref_clk = 1'b0;
  end

  // logic and model
  logic       rst_n;
  logic [2:0] reg_addr  = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we    = 1'b0;
  wire  [7:0] reg_rdata;
  wire  [4:0] a, b;
  wire  [1:0] preset;
  wire        pd_en, hold, locked, lol, cal_fail;
  wire        vc_lo, vc_hi, early, lock_err, tc_model;
  logic       tc_bench = 1'b0;
  logic       tc_from_bench = 1'b0;
  wire        tc = tc_from_bench ? tc_bench : tc_model;
  logic       lock_err_bench = 1'b0;
  logic       lock_err_from_bench = 1'b0;
  wire        lock_err_logic = lock_err_from_bench ? lock_err_bench : lock_err;

  mdll_ctrl #(
    .MODE_RESET(OVERRIDE_RESET ? 2'b11 : 2'b01),
    .CODE_RESET(OVERRIDE_RESET ? 6'(CODE_START) : 6'd0)
  ) dut (
    .\ref (ref_clk), .rst_n, .vc_lo, .vc_hi, .early, .lock_err(lock_err_logic), .tc,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .a, .b, .pd_en, .preset, .hold, .locked, .lol, .cal_fail
  );

  mdll_model model (
    .\ref (ref_clk), .a, .b, .pd_en, .hold, .preset,
    .vc_lo, .vc_hi, .early, .lock_err, .tc(tc_model)
  );

  // register addresses and status bits
  localparam logic [2:0] ADDR_MODE   = 3'd0;
  localparam logic [2:0] ADDR_CODE   = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_STEPS  = 3'd3;
  localparam logic [2:0] ADDR_RELOCK = 3'd4;
  localparam logic [2:0] ADDR_ACQ    = 3'd5;
  localparam logic [7:0] MODE_TRACK    = 8'h01;
  localparam logic [7:0] MODE_OVERRIDE = 8'h02;

  // failure count and reporting
  string case_name = "";
  int    failures  = 0;
  int    printed   = 0;

  function automatic real now_us();
    return $realtime / 1.0e6;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (printed < 25) $display("  FAIL at %0.3f us: %s", now_us(), what);
    else if (printed == 25) $display("  (further failures not printed)");
    printed++;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) fail(what);
  endtask

  function automatic real t_out_ps();
    return period_ps / 16.0;
  endfunction

  function automatic real abs_real(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic bit err_inside();
    return abs_real(model.err_ps) < t_out_ps() / 4.0;
  endfunction

  function automatic int code_now();
    return a + b;
  endfunction

  // assertion: no unknown output from the first reset on
  bit reset_seen = 1'b0;
  int unknown_cycles = 0;

  always @(negedge rst_n) reset_seen = 1'b1;

  logic [25:0] outputs_now;

  always @(ref_clk) if (reset_seen) begin
    #1;
    outputs_now = {reg_rdata, a, b, preset, pd_en, hold, locked, lol, cal_fail};
    if ($isunknown(outputs_now)) begin
      if (unknown_cycles == 0)
        fail($sformatf("unknown on an output: rdata %b a %b b %b preset %b pd_en %b hold %b flags %b%b%b",
                       reg_rdata, a, b, preset, pd_en, hold, locked, lol, cal_fail));
      unknown_cycles++;
    end
  end

  // assertion: controls of the analog blocks change only while ref is low
  always @(a or b or hold or pd_en or preset)
    if (reset_seen && rst_n === 1'b1 && ref_clk !== 1'b0)
      fail("code, hold, pd_en or preset changed while ref was high");

  // assertion: banks consistent with A = ceil(k/2), B = floor(k/2)
  always @(negedge ref_clk) if (reset_seen) begin
    #2;
    if (!$isunknown({a, b}) && !(a >= b && a - b <= 1))
      fail($sformatf("bank codes a = %0d, b = %0d are no line code", a, b));
  end

  // assertion: the detector runs with no preset, and starts one cycle after the launch
  realtime hold_fell = 0;
  always @(negedge hold) hold_fell = $realtime;

  always @(posedge pd_en) if (reset_seen && rst_n === 1'b1) begin
    check(abs_real($realtime - hold_fell - period_ps) <= 2.0,
          $sformatf("pd_en rose %0.0f ps after hold fell, not one reference period",
                    $realtime - hold_fell));
    check(hold === 1'b0, "pd_en rose with hold high");
  end

  always @(negedge ref_clk) if (reset_seen && rst_n === 1'b1) begin
    #2;
    if (pd_en === 1'b1 && preset !== 2'b00) fail("pd_en high while vc is preset");
  end

  // assertion: locked never stays up with the error beyond a quarter output period
  int  bad_locked = 0;
  bit  events_on  = 1'b1;

  always @(negedge ref_clk) if (reset_seen && rst_n === 1'b1 && events_on) begin
    if (locked === 1'b1 && !err_inside()) begin
      bad_locked++;
      if (bad_locked == LOL_GRACE + 1)
        fail($sformatf("locked high for %0d cycles with the error at %0.1f ps (bound %0.1f ps)",
                       bad_locked, model.err_ps, t_out_ps() / 4.0));
    end else bad_locked = 0;
  end

  // counts of lol and of closings (pd_en rising)
  int lol_rises = 0;
  int closings  = 0;
  always @(posedge lol) if (reset_seen) lol_rises++;
  always @(posedge pd_en) if (reset_seen) closings++;

  // watchdog
  initial begin
    #(MAX_SIM_US * 1.0e6);
    fail($sformatf("simulation passed %0.0f us", MAX_SIM_US));
    finish_case();
  end

  // ---------------------------------------------------------------- helpers

  task automatic cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic reg_write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    reg_addr  = ADDR_STATUS;
  endtask

  task automatic reg_read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #10 data = reg_rdata;
    reg_addr = ADDR_STATUS;
  endtask

  // set the model's knobs to the case's start
  task automatic defaults(input real f_mhz, input real temp_c);
    period_ps             = 1.0e6 / f_mhz;
    model.temp_c          = temp_c;
    model.tc_lag_ps       = 0.0;
    model.cmp_offset_lo_v = 0.0;
    model.cmp_offset_hi_v = 0.0;
    tc_from_bench         = 1'b0;
    lock_err_from_bench   = 1'b0;
  endtask

  task automatic reset_logic();
    @(negedge ref_clk);
    #(period_ps / 5.0) rst_n = 1'b0;
    cycles(4);
    #(period_ps / 3.0) rst_n = 1'b1;
  endtask

  // wait for locked or cal_fail, at most timeout_us
  task automatic wait_lock(input real timeout_us, output bit ok, output real took_us);
    realtime start;
    start = $realtime;
    ok = 1'b0;
    while (($realtime - start) < timeout_us * 1.0e6 && !ok && cal_fail !== 1'b1) begin
      @(negedge ref_clk);
      ok = (locked === 1'b1);
    end
    took_us = ($realtime - start) / 1.0e6;
  endtask

  // watch a lock: locked up, no lol, error inside T_out/4 and lock_err low every cycle
  task automatic hold_lock(input int n, input string what);
    int bad_err, bad_flag, errs;
    real worst;
    bad_err = 0; bad_flag = 0; errs = 0; worst = 0.0;
    repeat (n) begin
      @(negedge ref_clk);
      if (locked !== 1'b1 || lol !== 1'b0 || cal_fail !== 1'b0) bad_flag++;
      if (!err_inside()) bad_err++;
      if (lock_err === 1'b1) errs++;
      if (abs_real(model.err_ps) > worst) worst = abs_real(model.err_ps);
    end
    check(bad_flag == 0, $sformatf("%s: flags left lock in %0d of %0d cycles", what, bad_flag, n));
    check(bad_err == 0, $sformatf("%s: error beyond T_out/4 in %0d of %0d cycles", what, bad_err, n));
    check(errs == 0, $sformatf("%s: lock_err high in %0d of %0d cycles", what, errs, n));
    $display("  %s: held %0d cycles, worst error %0.1f ps (bound %0.1f ps), k = %0d, vc = %0.3f V",
             what, n, worst, t_out_ps() / 4.0, code_now(), model.vc);
  endtask

  // cold start to lock, then hold it; returns the code
  task automatic cold_start(input string what, input logic [7:0] mode, output int k);
    logic [7:0] data;
    bit ok;
    real took;
    int relocks0;
    reset_logic();
    if (mode != MODE_TRACK) begin
      // the reset synchroniser holds the registers for two more cycles
      cycles(2);
      reg_write(ADDR_MODE, mode);
      reg_read(ADDR_MODE, data);
      check(data == mode, $sformatf("%s: mode reads %02h after writing %02h", what, data, mode));
    end
    relocks0 = lol_rises;
    wait_lock(LOCK_US, ok, took);
    check(ok, $sformatf("%s: no lock within %0.1f us of reset (cal_fail %b, k = %0d)",
                        what, LOCK_US, cal_fail, code_now()));
    check(cal_fail === 1'b0, $sformatf("%s: cal_fail raised", what));
    check(lol_rises == relocks0, $sformatf("%s: lol during the cold start", what));
    k = code_now();
    if (ok) begin
      $display("  %s: locked %0.3f us after reset at k = %0d", what, took, k);
      hold_lock(HOLD_CYCLES, what);
    end
  endtask

  // calibrate only: closing reached (pd_en) or cal_fail
  task automatic calibrate(input real f_mhz, output bit failed, output int k);
    int n;
    period_ps = 1.0e6 / f_mhz;
    reset_logic();
    n = 0;
    while (pd_en !== 1'b1 && cal_fail !== 1'b1 && n < CAL_CYCLES) begin
      @(negedge ref_clk);
      n++;
    end
    failed = (cal_fail === 1'b1);
    k = code_now();
    if (n >= CAL_CYCLES) fail($sformatf("calibration at %0.2f MHz neither closed nor failed", f_mhz));
  endtask

  // the highest (or lowest) reference that calibration accepts, by bisection
  task automatic range_edge(input bit high_end, output real f_edge, output bit found);
    real f_ok, f_bad, f_mid;
    bit failed;
    int k;
    f_ok  = 250.0;
    f_bad = high_end ? F_NOFIT_HIGH : F_NOFIT_LOW;
    calibrate(f_ok, failed, k);
    found = !failed;
    calibrate(f_bad, failed, k);
    found = found && failed;
    if (found) begin
      repeat (14) begin
        f_mid = 0.5 * (f_ok + f_bad);
        calibrate(f_mid, failed, k);
        if (failed) f_bad = f_mid;
        else f_ok = f_mid;
      end
    end
    f_edge = f_ok;
    check(found, $sformatf("no edge of the range between 250 and %0.0f MHz", f_bad));
    if (high_end) $display("  range edge: calibration accepts up to %0.2f MHz, fails at %0.2f MHz",
                           f_ok, f_bad);
    else $display("  range edge: calibration accepts down to %0.2f MHz, fails at %0.2f MHz",
                  f_ok, f_bad);
  endtask

  // an event while locked: the lock must be back within LOCK_US, then hold
  task automatic relock_after(input string what, input realtime t_event, input int relocks0);
    realtime last_bad;
    bit ok_now;
    int closings0;
    closings0 = closings;
    last_bad = t_event;
    while ($realtime - t_event < (LOCK_US + 1.0) * 1.0e6) begin
      @(negedge ref_clk);
      ok_now = (locked === 1'b1) && err_inside();
      if (!ok_now) last_bad = $realtime;
    end
    $display("  %s: back in lock %0.3f us after the event (lol raised %0d times, %0d closings, k = %0d)",
             what, (last_bad - t_event) / 1.0e6 + period_ps / 1.0e6, lol_rises - relocks0,
             closings - closings0, code_now());
    check(closings - closings0 <= 1, $sformatf("%s: closed %0d times", what, closings - closings0));
    check((last_bad - t_event) / 1.0e6 <= LOCK_US - period_ps / 1.0e6,
          $sformatf("%s: not back in lock within %0.1f us", what, LOCK_US));
    check(cal_fail === 1'b0, $sformatf("%s: cal_fail raised", what));
    hold_lock(HOLD_CYCLES, what);
  endtask

  // ------------------------------------------------------------------ cases

  task automatic case_reset();
    logic [7:0] data;
    int k;
    bit ok;
    real took;
    defaults(250.0, 25.0);

    // reset values of the registers
    reset_logic();
    cycles(2);
    reg_read(ADDR_MODE, data);
    check(data == MODE_TRACK, $sformatf("mode reads %02h after reset", data));
    reg_read(ADDR_STEPS, data);
    check(data == 8'd0, "step count not zero after reset");
    reg_read(ADDR_RELOCK, data);
    check(data == 8'd0, "relock count not zero after reset");

    // reset in the middle of calibration, between edges of ref
    cycles(23);
    #(period_ps * 0.37) rst_n = 1'b0;
    #1;
    check(hold === 1'b1 && pd_en === 1'b0 && preset === 2'b01,
          $sformatf("controls after reset: hold %b pd_en %b preset %b", hold, pd_en, preset));
    check(locked === 1'b0 && lol === 1'b0 && cal_fail === 1'b0, "status flags after reset");
    check(a === 5'd0 && b === 5'd0, "code after reset");
    cycles(3);
    #(period_ps * 0.61) rst_n = 1'b1;
    wait_lock(LOCK_US, ok, took);
    check(ok, "no lock after a reset in calibration");
    $display("  reset in calibration: locked %0.3f us after release", took);

    // reset while locked
    cycles(100);
    #(period_ps * 0.83) rst_n = 1'b0;
    #1;
    check(hold === 1'b1 && pd_en === 1'b0 && locked === 1'b0, "reset while locked left the loop closed");
    cycles(5);
    #(period_ps * 0.12) rst_n = 1'b1;
    wait_lock(LOCK_US, ok, took);
    check(ok, "no lock after a reset while locked");
    $display("  reset while locked: locked %0.3f us after release", took);
    hold_lock(HOLD_CYCLES, "after the second reset");
  endtask

  task automatic case_cold(input real f_mhz);
    int k;
    defaults(f_mhz, 25.0);
    cold_start($sformatf("cold start at %0.0f MHz", f_mhz), MODE_TRACK, k);
  endtask

  task automatic case_nofit();
    real f_low, f_high;
    bit found_low, found_high;
    range_edge(1'b1, f_high, found_high);
    range_edge(1'b0, f_low, found_low);
    if (found_high) nofit_at(f_high * (1.0 + NOFIT_MARGIN));
    if (found_low)  nofit_at(f_low * (1.0 - NOFIT_MARGIN));
  endtask

  task automatic nofit_at(input real f_mhz);
    bit ok, ever_locked, ever_pd;
    real took;
    int relocks0, code0, moved;
    defaults(f_mhz, 25.0);
    relocks0 = lol_rises;
    reset_logic();
    wait_lock(LOCK_US, ok, took);
    check(cal_fail === 1'b1, $sformatf("no fit at %0.2f MHz: cal_fail not raised", f_mhz));
    check(!ok, $sformatf("no fit at %0.2f MHz: locked", f_mhz));

    // parked for good: no lock, no retry, no code change
    ever_locked = 1'b0; ever_pd = 1'b0; moved = 0;
    code0 = code_now();
    repeat (FAIL_CYCLES) begin
      @(negedge ref_clk);
      ever_locked |= (locked === 1'b1);
      ever_pd     |= (pd_en === 1'b1 || hold !== 1'b1);
      if (code_now() != code0) moved++;
    end
    check(cal_fail === 1'b1, "cal_fail dropped");
    check(!ever_locked, "locked rose after cal_fail");
    check(!ever_pd, "the loop was released after cal_fail");
    check(moved == 0, "the code moved after cal_fail");
    check(lol_rises == relocks0, "lol after cal_fail");
    $display("  no fit at %0.2f MHz: cal_fail %b %0.3f us after reset, k = %0d, parked for %0d cycles",
             f_mhz, cal_fail, took, code0, FAIL_CYCLES);
  endtask

  // the preset that was applied while hold was last high
  logic [1:0] preset_before_release = 2'b00;
  always @(negedge hold) preset_before_release = preset;

  // R2-1: references that end the search at an end code
  task automatic case_end_codes();
    real f_low, f_high;
    bit found_low, found_high;
    range_edge(1'b1, f_high, found_high);
    range_edge(1'b0, f_low, found_low);
    if (found_high) end_code_at(f_high * (1.0 - EDGE_MARGIN), 0);
    if (found_low)  end_code_at(f_low * (1.0 + EDGE_MARGIN), 62);
  endtask

  task automatic end_code_at(input real f_mhz, input int k_end);
    bit ok;
    real took;
    int relocks0, closings0;
    logic [1:0] close_preset;
    string what;
    what = $sformatf("end code %0d at %0.2f MHz", k_end, f_mhz);
    defaults(f_mhz, 25.0);
    relocks0 = lol_rises;
    closings0 = closings;
    reset_logic();
    @(posedge pd_en or posedge cal_fail);
    close_preset = preset_before_release;
    check(cal_fail === 1'b0, $sformatf("%s: cal_fail raised", what));
    check(code_now() == k_end, $sformatf("%s: search ended at k = %0d", what, code_now()));
    check(close_preset == (k_end == 0 ? 2'b11 : 2'b01),
          $sformatf("%s: closed from preset %b", what, close_preset));
    wait_lock(LOCK_US, ok, took);
    check(ok, $sformatf("%s: no lock", what));
    cycles(2 * HOLD_CYCLES);
    check(lol_rises == relocks0, $sformatf("%s: restarted (lol) before or after lock", what));
    check(closings - closings0 == 1, $sformatf("%s: closed %0d times", what, closings - closings0));
    $display("  %s: closed from preset %b, locked %0.3f us after reset", what, close_preset, took);
    if (ok) hold_lock(HOLD_CYCLES, what);
  endtask

  // R3-1: a 3 sigma comparator offset either way at the edges of the range
  task automatic case_offsets();
    real f_low, f_high;
    bit found_low, found_high;
    range_edge(1'b1, f_high, found_high);
    range_edge(1'b0, f_low, found_low);
    if (found_high) begin
      offset_at(f_high * (1.0 - EDGE_MARGIN), 3.0 * CMP_SIGMA_V);
      offset_at(f_high * (1.0 - EDGE_MARGIN), -3.0 * CMP_SIGMA_V);
    end
    if (found_low) begin
      offset_at(f_low * (1.0 + EDGE_MARGIN), 3.0 * CMP_SIGMA_V);
      offset_at(f_low * (1.0 + EDGE_MARGIN), -3.0 * CMP_SIGMA_V);
    end
  endtask

  task automatic offset_at(input real f_mhz, input real offset_v);
    bit ok, locked_seen;
    real took;
    int relocks0, closings0;
    string what, outcome;
    what = $sformatf("offset %+0.0f mV at %0.2f MHz", offset_v * 1.0e3, f_mhz);
    defaults(f_mhz, 25.0);
    model.cmp_offset_lo_v = offset_v;
    model.cmp_offset_hi_v = offset_v;
    relocks0 = lol_rises;
    closings0 = closings;
    reset_logic();
    wait_lock(LOCK_US, ok, took);
    locked_seen = ok;
    cycles(FAIL_CYCLES);
    check(closings - closings0 <= 1, $sformatf("%s: closed %0d times", what, closings - closings0));
    check(locked_seen || cal_fail === 1'b1, $sformatf("%s: neither locked nor cal_fail", what));
    check(lol_rises == relocks0, $sformatf("%s: cycled (lol raised %0d times)", what, lol_rises - relocks0));
    check(!locked_seen || locked === 1'b1, $sformatf("%s: lost lock", what));
    if (locked_seen) outcome = "locked";
    else if (cal_fail === 1'b1) outcome = "cal_fail";
    else outcome = "neither lock nor cal_fail";
    $display("  %s: %s, k = %0d, lol raised %0d times over %0d cycles", what, outcome,
             code_now(), lol_rises - relocks0, FAIL_CYCLES);
  endtask

  // tracker: the reference ramped until vc leaves the window, then slowly on
  task automatic case_track();
    int k;
    defaults(250.0, 25.0);
    cold_start("track: start", MODE_TRACK, k);
    track_ramp(+1.0);
    defaults(250.0, 25.0);
    cold_start("track: start", MODE_TRACK, k);
    track_ramp(-1.0);
  endtask

  task automatic track_ramp(input real sign);
    int k0, k_prev, steps, wrong, close, relocks0, count0, n, since;
    logic [7:0] data;
    real rate;
    string what;
    what = sign > 0.0 ? "track: reference ramped up" : "track: reference ramped down";
    k0 = code_now();
    k_prev = k0;
    steps = 0; wrong = 0; close = 0; n = 0; since = 0;
    relocks0 = lol_rises;
    reg_read(ADDR_STEPS, data);
    count0 = data;
    while (steps < TRACK_STEPS && n < TRACK_CYCLES) begin
      @(posedge ref_clk);
      rate = (vc_hi === 1'b1 || vc_lo === 1'b1) ? TRACK_SLOW : TRACK_FAST;
      period_ps = period_ps * (1.0 - sign * rate);
      n++;
      since++;
      #1;
      if (code_now() != k_prev) begin
        if (code_now() - k_prev != (sign > 0.0 ? -1 : 1)) wrong++;
        if (steps > 0 && since < TRACK_WAIT) close++;
        steps++;
        since = 0;
        k_prev = code_now();
      end
    end
    reg_read(ADDR_STEPS, data);
    check(steps >= TRACK_STEPS, $sformatf("%s: %0d code steps in %0d cycles", what, steps, n));
    check(wrong == 0, $sformatf("%s: %0d steps of the wrong size or sign", what, wrong));
    check(close == 0, $sformatf("%s: %0d steps less than %0d cycles apart", what, close, TRACK_WAIT));
    check(data - count0 == steps, $sformatf("%s: step count reads %0d, %0d steps seen", what,
                                            data - count0, steps));
    check(lol_rises == relocks0, $sformatf("%s: lol raised", what));
    $display("  %s to %0.1f MHz: %0d steps, k %0d -> %0d, lol raised %0d times", what,
             1.0e6 / period_ps, steps, k0, code_now(), lol_rises - relocks0);
    hold_lock(HOLD_CYCLES, what);
  endtask

  // the window conditions of loss of lock: any code in fallback only, the end codes with tracking
  task automatic case_windows();
    int k;
    real f_low, f_high;
    bit found_low, found_high;
    range_edge(1'b1, f_high, found_high);
    range_edge(1'b0, f_low, found_low);
    defaults(250.0, 25.0);
    cold_start("windows: fallback only", 8'h00, k);
    window_ramp("windows: fallback only, reference ramped up", +1.0, 1'b0, f_low, f_high);
    defaults(250.0, 25.0);
    cold_start("windows: fallback only", 8'h00, k);
    window_ramp("windows: fallback only, reference ramped down", -1.0, 1'b0, f_low, f_high);
    if (found_high) begin
      defaults(f_high * (1.0 - EDGE_MARGIN), 25.0);
      cold_start("windows: end code 0", MODE_TRACK, k);
      window_ramp("windows: k = 0, reference ramped up", +1.0, 1'b1, f_low, f_high);
    end
    if (found_low) begin
      defaults(f_low * (1.0 + EDGE_MARGIN), 25.0);
      cold_start("windows: end code 62", MODE_TRACK, k);
      window_ramp("windows: k = 62, reference ramped down", -1.0, 1'b1, f_low, f_high);
    end
  endtask

  // ramp the reference until lol, then check what raised it and what followed
  // The comparators' window reaches past the line's range at its low end, so a
  // ramp can leave it where no code fits; calibration must then fail, not relock.
  task automatic window_ramp(input string what, input real sign, input bit end_code,
                             input real f_low, input real f_high);
    int k0, n, outside, relocks0;
    bit ok;
    real took;
    realtime t_lol;
    k0 = code_now();
    n = 0; outside = 0;
    relocks0 = lol_rises;
    while (lol !== 1'b1 && n < TRACK_CYCLES) begin
      @(posedge ref_clk);
      period_ps = period_ps * (1.0 - sign * TRACK_FAST);
      n++;
      if (code_now() != k0) break;
      outside = (sign > 0.0 ? vc_hi : vc_lo) === 1'b1 ? outside + 1 : 0;
    end
    t_lol = $realtime;
    check(lol === 1'b1, $sformatf("%s: no lol after %0d cycles", what, n));
    check(code_now() == k0, $sformatf("%s: the code stepped from %0d to %0d", what, k0, code_now()));
    check(outside >= N_WINDOW, $sformatf("%s: lol after %0d cycles outside the window", what, outside));
    $display("  %s to %0.2f MHz: lol after %0d cycles outside the window at k = %0d",
             what, 1.0e6 / period_ps, outside, k0);
    if (end_code || 1.0e6 / period_ps < f_low || 1.0e6 / period_ps > f_high) begin
      // beyond the line's reach: calibration must fail, once
      wait_lock(LOCK_US, ok, took);
      cycles(FAIL_CYCLES);
      check(cal_fail === 1'b1 && locked !== 1'b1, $sformatf("%s: no cal_fail after lol", what));
      check(lol_rises - relocks0 == 1, $sformatf("%s: lol raised %0d times", what, lol_rises - relocks0));
      $display("  %s: cal_fail %b, lol raised %0d times in %0d cycles", what, cal_fail,
               lol_rises - relocks0, FAIL_CYCLES);
    end else relock_after(what, t_lol, relocks0);
  endtask

  // fallback relock after each event of the relock row
  task automatic case_relock(input string event_name);
    int k, relocks0;
    realtime t_event;
    logic [7:0] data;
    defaults(250.0, event_name == "e" ? -40.0 : 25.0);
    cold_start($sformatf("relock %s: start", event_name), event_name == "e" ? 8'h00 : MODE_TRACK, k);
    relocks0 = lol_rises;
    @(posedge ref_clk);
    #(period_ps / 3.0);
    t_event = $realtime;
    if      (event_name == "a") model.force_vc(0.0, 50.0);
    else if (event_name == "b") model.force_vc(model.vdd, 50.0);
    else if (event_name == "c") period_ps = 1.0e6 / 200.0;
    else if (event_name == "d") period_ps = 1.0e6 / 300.0;
    else if (event_name == "e") model.temp_c = 125.0;
    else if (event_name == "f") fork model.stop_ring(CAUSE_NS); join_none
    else if (event_name == "g") fork model.force_vc(0.0, CAUSE_NS); join_none
    else if (event_name == "h") fork model.force_vc(model.vdd, CAUSE_NS); join_none
    else fail("unknown relock event");
    relock_after($sformatf("relock %s", event_name), t_event, relocks0);
    reg_read(ADDR_RELOCK, data);
    check(data == lol_rises - relocks0, $sformatf("relock count reads %0d, lol rose %0d times",
                                                  data, lol_rises - relocks0));
  endtask

  // bench tc: toggles at each rise of ref plus a random offset within the spread
  bit tc_jitter_on = 1'b0;
  int tc_seed = 7;

  always @(negedge ref_clk) if (tc_jitter_on) begin
    int high, low;
    real offset;
    high   = $rtoi(period_ps / 2.0 + 0.5);
    low    = $rtoi(period_ps + 0.5) - high;
    offset = ($unsigned($random(tc_seed)) % 1001) / 10.0 - TC_SPREAD_PS;
    #(low + offset) tc_bench = ~tc_bench;
  end

  // R2-2: tc toggling within 50 ps of ref's rise raises no lol; a stopped tc does
  task automatic case_tc();
    int k, relocks0, n;
    real lag;
    defaults(250.0, 25.0);
    cold_start("tc: start", MODE_TRACK, k);
    relocks0 = lol_rises;

    // the model's own tc, its lag stepped over the spread
    lag = -TC_SPREAD_PS;
    while (lag <= TC_SPREAD_PS) begin
      model.tc_lag_ps = lag;
      cycles(64);
      lag = lag + 10.0;
    end
    model.tc_lag_ps = 0.0;
    check(lol_rises == relocks0, "tc: lol with the model's tc lag swept over +-50 ps");
    hold_lock(64, "tc: model lag swept");

    // the bench's tc, a random offset each cycle
    @(negedge ref_clk);
    tc_bench = tc_model;
    tc_from_bench = 1'b1;
    tc_jitter_on = 1'b1;
    hold_lock(HOLD_CYCLES, "tc: random +-50 ps");
    check(lol_rises == relocks0, "tc: lol with tc jittered by +-50 ps");

    // a tc that stops must raise lol within a few cycles
    tc_jitter_on = 1'b0;
    cycles(2);
    n = 0;
    while (lol !== 1'b1 && n < 8) begin
      @(posedge ref_clk);
      n++;
    end
    check(lol === 1'b1, "tc: a stopped tc raised no lol");
    $display("  tc: stopped tc raised lol after %0d cycles", n + 2);
    tc_from_bench = 1'b0;
  endtask

  // releases of hold in override, each without a preset
  bit watch_override = 1'b0;
  int releases = 0;

  always @(negedge hold) if (watch_override) begin
    releases++;
    if (preset !== 2'b00) fail("override: preset applied in override");
  end

  // lock and loss-of-lock counts, with lock_err driven by the bench
  task automatic case_lock_rules();
    int k, n, relocks0, quiet;
    bit restarted, early_lock;
    defaults(250.0, 25.0);
    cold_start("lock rules: start", MODE_TRACK, k);
    relocks0 = lol_rises;

    // 3 of every 8 cycles must not raise lol
    lock_err_from_bench = 1'b1;
    drive_lock_err(8'b0010_0101, 50 * LOL_SPAN);
    check(lol_rises == relocks0 && locked === 1'b1,
          $sformatf("lock rules: lol with lock_err in %0d of %0d cycles", LOL_ERRS - 1, LOL_SPAN));

    // 4 of every 8 must, within the span and the synchroniser
    n = 0;
    while (lol !== 1'b1 && n < 4 * LOL_SPAN) begin
      drive_lock_err(8'b0101_0101, 1);
      n++;
    end
    check(lol === 1'b1 && locked === 1'b0,
          $sformatf("lock rules: no lol with lock_err in %0d of %0d cycles", LOL_ERRS, LOL_SPAN));
    check(n <= LOL_SPAN + 3, $sformatf("lock rules: lol %0d cycles after lock_err began", n));
    $display("  lock rules: no lol at %0d of %0d, lol %0d cycles into %0d of %0d", LOL_ERRS - 1,
             LOL_SPAN, n, LOL_ERRS, LOL_SPAN);

    // lock_err through most of acquisition restarts nothing and holds off locked
    lock_err_bench = 1'b0;
    @(posedge pd_en);
    restarted = 1'b0; early_lock = 1'b0;
    relocks0 = lol_rises;
    repeat (ACQ_ERR_CYCLES) begin
      drive_lock_err(8'hff, 1);
      restarted  |= (pd_en !== 1'b1 || hold !== 1'b0);
      early_lock |= (locked === 1'b1);
    end
    quiet = 0;
    while (locked !== 1'b1 && quiet < 4 * N_LOCK) begin
      drive_lock_err(8'h00, 1);
      restarted |= (pd_en !== 1'b1 || hold !== 1'b0);
      quiet++;
    end
    lock_err_from_bench = 1'b0;
    check(!restarted && lol_rises == relocks0, "lock rules: lock_err in acquisition restarted the loop");
    check(!early_lock, "lock rules: locked while lock_err was high");
    check(quiet >= N_LOCK && quiet <= N_LOCK + 3,
          $sformatf("lock rules: locked %0d cycles after lock_err cleared, not %0d", quiet, N_LOCK));
    $display("  lock rules: lock_err for %0d cycles of acquisition, no restart, locked %0d cycles after",
             ACQ_ERR_CYCLES, quiet);
    hold_lock(HOLD_CYCLES, "lock rules: after acquisition");
  endtask

  int lock_err_phase = 0;

  task automatic drive_lock_err(input logic [7:0] pattern, input int n);
    repeat (n) begin
      @(posedge ref_clk);
      #100 lock_err_bench = pattern[lock_err_phase % 8];
      lock_err_phase++;
    end
  endtask

  // loss of lock in override closes again from wherever vc was left
  task automatic case_override_relock();
    int k;
    defaults(300.0, 25.0);
    cold_start("override relock: start", MODE_TRACK, k);
    override_relock("override relock: tracking on", MODE_TRACK | MODE_OVERRIDE, k);
    defaults(250.0, 25.0);
    cold_start("override relock: start", MODE_TRACK, k);
    override_relock("override relock: fallback only", MODE_OVERRIDE, k);
  endtask

  task automatic override_relock(input string what, input logic [7:0] mode, input int k);
    bit ok;
    real took;
    int relocks0;
    realtime t_event;
    reg_write(ADDR_MODE, mode);
    wait_lock(LOCK_US, ok, took);
    check(ok, $sformatf("%s: no lock in override", what));
    cycles(N_LOCK);
    relocks0 = lol_rises;
    @(posedge ref_clk);
    #(period_ps / 3.0);
    t_event = $realtime;
    model.force_vc(model.vdd, 50.0);
    relock_after($sformatf("%s, vc forced to the supply at k = %0d", what, k), t_event, relocks0);
    check(lol_rises - relocks0 == 1, $sformatf("%s: lol raised %0d times", what, lol_rises - relocks0));
    check(code_now() == k, $sformatf("%s: the code moved from %0d to %0d", what, k, code_now()));
  endtask

  // code override: no search, a code write while locked
  task automatic case_override();
    int k, relocks0;
    logic [7:0] data;
    bit ok;
    real took;
    defaults(250.0, 25.0);
    cold_start("override: start", MODE_TRACK, k);

    // a code write outside override is ignored
    reg_write(ADDR_CODE, 8'(k + 5));
    reg_read(ADDR_CODE, data);
    check(data == k, $sformatf("override: code write outside override changed the code to %0d", data));

    // enter override: one closing, no search, vc left where it is
    releases = 0;
    watch_override = 1'b1;
    reg_write(ADDR_MODE, MODE_TRACK | MODE_OVERRIDE);
    wait_lock(LOCK_US, ok, took);
    watch_override = 1'b0;
    check(ok, "override: no lock after entering override");
    check(releases == 1, $sformatf("override: hold released %0d times", releases));
    check(code_now() == k, $sformatf("override: k = %0d, the code register held %0d", code_now(), k));
    reg_read(ADDR_MODE, data);
    check(data == (MODE_TRACK | MODE_OVERRIDE), $sformatf("override: mode reads %02h", data));
    $display("  override: locked %0.3f us after the mode write at k = %0d", took, code_now());
    relocks0 = lol_rises;

    // code writes of one LSB while locked
    override_step(k < 62 ? k + 1 : k - 1);
    override_step(k);
    override_step(k > 0 ? k - 1 : k + 1);
    check(lol_rises == relocks0, "override: lol after a code write");
  endtask

  task automatic override_step(input int k_new);
    logic [7:0] data;
    @(negedge ref_clk);
    reg_addr  = ADDR_CODE;
    reg_wdata = 8'(k_new);
    reg_we    = 1'b1;
    @(posedge ref_clk);
    #1 check(code_now() != k_new, "override: code reached the banks before the falling edge");
    @(negedge ref_clk);
    reg_we = 1'b0;
    #1 check(code_now() == k_new, $sformatf("override: banks at k = %0d after writing %0d",
                                            code_now(), k_new));
    reg_read(ADDR_CODE, data);
    check(data == k_new, $sformatf("override: code reads %0d after writing %0d", data, k_new));
    hold_lock(HOLD_CYCLES, $sformatf("override: code written to %0d", k_new));
  endtask

  // override from reset, as a mixed-signal deck starts the logic
  task automatic case_override_reset();
    bit ok;
    real took;
    logic [7:0] data;
    defaults(250.0, 25.0);
    releases = 0;
    watch_override = 1'b1;
    reset_logic();
    check(preset === 2'b00 && hold === 1'b1, "override reset: preset applied or hold low in reset");
    check(code_now() == CODE_START, $sformatf("override reset: k = %0d in reset", code_now()));
    wait_lock(LOCK_US, ok, took);
    watch_override = 1'b0;
    check(ok, "override reset: no lock");
    check(releases == 1, $sformatf("override reset: hold released %0d times", releases));
    reg_read(ADDR_MODE, data);
    check(data == (MODE_TRACK | MODE_OVERRIDE), $sformatf("override reset: mode reads %02h", data));
    $display("  override reset: locked %0.3f us after reset at k = %0d (code after reset %0d)",
             took, code_now(), CODE_START);
    if (ok) hold_lock(HOLD_CYCLES, "override reset");
  endtask

  // R4-3: from mid-window to each trip by a slow drift; single-LSB steps, no lol, and the
  // error at every cycle within half the lock detector's threshold
  task automatic case_trips();
    trip_start(-1.0);
    trip_drift(-1.0);
    trip_start(+1.0);
    trip_drift(+1.0);
  endtask

  // start at 250 MHz, or 10 MHz further at a time until the code has room for the steps
  task automatic trip_start(input real sign);
    int k;
    real f_mhz;
    f_mhz = 250.0;
    defaults(f_mhz, 25.0);
    cold_start("trips: start", MODE_TRACK, k);
    while ((sign > 0.0 ? k <= TRACK_STEPS + 1 : k >= 62 - TRACK_STEPS - 1) && f_mhz > 200.0 && f_mhz < 300.0) begin
      f_mhz = f_mhz - sign * 10.0;
      defaults(f_mhz, 25.0);
      cold_start($sformatf("trips: start at %0.0f MHz, k = %0d had no room", f_mhz, k), MODE_TRACK, k);
    end
  endtask

  task automatic trip_drift(input real sign);
    int k0, k_prev, steps, wrong, relocks0, n, n_mid, since;
    real vm, worst, worst_half, v_far, rate;
    bit seen_trip;
    string what;
    what = sign > 0.0 ? "trips: drift to the high trip" : "trips: drift to the low trip";
    vm = model.tap(1);

    // centre vc on vm, the reference moved at the slow rate
    n_mid = 0;
    while (abs_real(model.vc - vm) > MID_BAND_V && n_mid < TRACK_CYCLES) begin
      @(posedge ref_clk);
      period_ps = period_ps * (1.0 + (model.vc > vm ? 1.0 : -1.0) * TRACK_SLOW);
      n_mid++;
    end
    check(n_mid < TRACK_CYCLES, $sformatf("%s: vc not brought to vm (%0.4f V)", what, model.vc));
    k0 = code_now();
    k_prev = k0;
    $display("  %s: from vc = %0.4f V (vm %0.4f V) at k = %0d, %0.2f MHz", what, model.vc, vm, k0,
             1.0e6 / period_ps);

    // drift until the code has stepped TRACK_STEPS times
    steps = 0; wrong = 0; n = 0; worst = 0.0; worst_half = 0.0; seen_trip = 1'b0;
    v_far = model.vc;
    relocks0 = lol_rises;
    since = SETTLE_CYCLES;
    while (steps < TRACK_STEPS && n < TRACK_CYCLES) begin
      @(posedge ref_clk);
      rate = (vc_hi === 1'b1 || vc_lo === 1'b1) ? TRACK_SLOW : TRACK_FAST;
      period_ps = period_ps * (1.0 - sign * rate);
      n++;
      since++;
      #1;
      seen_trip |= (sign > 0.0 ? vc_hi : vc_lo) === 1'b1;
      if (sign > 0.0 ? model.vc > v_far : model.vc < v_far) v_far = model.vc;

      // judge the static error only once a code step has settled
      if (since >= SETTLE_CYCLES && abs_real(model.err_ps) > worst) begin
        worst = abs_real(model.err_ps);
        worst_half = worst / (0.5 * model.tau_ps);
      end
      if (code_now() != k_prev) begin
        if (code_now() - k_prev != (sign > 0.0 ? -1 : 1)) wrong++;
        steps++;
        since = 0;
        k_prev = code_now();
      end
    end
    check(seen_trip, $sformatf("%s: the comparator never tripped", what));
    check(steps >= TRACK_STEPS, $sformatf("%s: %0d code steps in %0d cycles", what, steps, n));
    check(wrong == 0, $sformatf("%s: %0d steps of the wrong size or sign", what, wrong));
    check(lol_rises == relocks0, $sformatf("%s: lol raised", what));
    check(worst_half <= 1.0, $sformatf("%s: error reached %0.2f of half the threshold", what, worst_half));
    $display("  %s to %0.2f MHz: %0d steps, k %0d -> %0d, vc reached %0.4f V, worst error %0.1f ps (%0.2f of half the threshold), lol raised %0d times",
             what, 1.0e6 / period_ps, steps, k0, code_now(), v_far, worst, worst_half, lol_rises - relocks0);
    hold_lock(HOLD_CYCLES, what);
  endtask

  // R4-6: the logic runs on ref, so a stopped reference leaves locked high and lol low
  // until ref returns; lol then follows within a few cycles and the fallback relocks
  task automatic case_ref_stop();
    int k, relocks0, n, dropped;
    realtime t_back;
    defaults(250.0, 25.0);
    cold_start("ref stop: start", MODE_TRACK, k);
    relocks0 = lol_rises;
    @(negedge ref_clk);
    ref_on = 1'b0;
    dropped = 0;
    repeat ($rtoi(STOP_US * 1.0e6 / 1000.0)) begin
      #1000;
      if (locked !== 1'b1 || lol !== 1'b0) dropped++;
    end
    ref_on = 1'b1;
    check(dropped == 0, $sformatf("ref stop: flags changed in %0d ns of the stop", dropped));
    $display("  ref stop: reference held low %0.1f us, locked %b and lol %b throughout", STOP_US,
             dropped == 0, lol);
    @(posedge ref_clk);
    t_back = $realtime;
    n = 0;
    while (lol !== 1'b1 && n < 4 * LOL_AFTER_REF) begin
      @(negedge ref_clk);
      n++;
    end
    check(lol === 1'b1 && n <= LOL_AFTER_REF,
          $sformatf("ref stop: lol %0d cycles after ref returned, bound %0d", n, LOL_AFTER_REF));
    $display("  ref stop: lol %0d cycles after ref returned", n);
    relock_after("ref stop", t_back, relocks0);
  endtask

  // acquisition register: 128 after reset, read back, 0 reads as 1, and a short length
  // arms loss of lock early
  task automatic case_acq_length();
    logic [7:0] data;
    int k, n, relocks0;
    defaults(250.0, 25.0);
    reset_logic();
    cycles(2);
    reg_read(ADDR_ACQ, data);
    check(data == N_ACQ, $sformatf("acquisition: reads %0d after reset, not %0d", data, N_ACQ));
    reg_write(ADDR_ACQ, 8'd0);
    reg_read(ADDR_ACQ, data);
    check(data == 8'd1, $sformatf("acquisition: a write of 0 reads %0d, not 1", data));
    reg_write(ADDR_ACQ, 8'(ACQ_SHORT));
    reg_read(ADDR_ACQ, data);
    check(data == ACQ_SHORT, $sformatf("acquisition: reads %0d after writing %0d", data, ACQ_SHORT));
    $display("  acquisition: %0d after reset, 0 reads 1, %0d read back", N_ACQ, ACQ_SHORT);

    // lock_err from closing on: lol after about ACQ_SHORT cycles, far inside the default
    relocks0 = lol_rises;
    lock_err_from_bench = 1'b1;
    lock_err_bench = 1'b0;
    @(posedge pd_en);
    n = 0;
    while (lol !== 1'b1 && n < N_ACQ) begin
      drive_lock_err(8'hff, 1);
      n++;
    end
    lock_err_from_bench = 1'b0;
    check(lol_rises - relocks0 == 1 && n >= ACQ_SHORT && n <= ACQ_SHORT + LOL_SPAN + 3,
          $sformatf("acquisition: lol %0d cycles after closing with %0d written", n, ACQ_SHORT));
    $display("  acquisition: lock_err from closing raised lol %0d cycles after it with %0d written",
             n, ACQ_SHORT);

    // the length survives the fallback and holds until reset
    reg_read(ADDR_ACQ, data);
    check(data == ACQ_SHORT, $sformatf("acquisition: reads %0d after the fallback", data));
    reset_logic();
    cycles(2);
    reg_read(ADDR_ACQ, data);
    check(data == N_ACQ, $sformatf("acquisition: reads %0d after a second reset", data));
  endtask

  // ------------------------------------------------------------------- main

  task automatic finish_case();
    $display("case %s done: %0d failed checks", case_name, failures);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("no +case= given");
      $finish;
    end
    rst_n = 1'bx;
    #100 rst_n = 1'b0;
    if (OVERRIDE_RESET != (case_name == "override_reset")) begin
      fail($sformatf("case %s needs the other compile (OVERRIDE_RESET = %0d)", case_name, OVERRIDE_RESET));
      finish_case();
    end
    if      (case_name == "reset")     case_reset();
    else if (case_name == "cold_200")  case_cold(200.0);
    else if (case_name == "cold_250")  case_cold(250.0);
    else if (case_name == "cold_300")  case_cold(300.0);
    else if (case_name == "nofit")     case_nofit();
    else if (case_name == "end_codes") case_end_codes();
    else if (case_name == "offsets")   case_offsets();
    else if (case_name == "track")     case_track();
    else if (case_name == "trips")     case_trips();
    else if (case_name == "ref_stop")  case_ref_stop();
    else if (case_name == "acq_length") case_acq_length();
    else if (case_name == "windows")   case_windows();
    else if (case_name == "relock_a")  case_relock("a");
    else if (case_name == "relock_b")  case_relock("b");
    else if (case_name == "relock_c")  case_relock("c");
    else if (case_name == "relock_d")  case_relock("d");
    else if (case_name == "relock_e")  case_relock("e");
    else if (case_name == "relock_f")  case_relock("f");
    else if (case_name == "relock_g")  case_relock("g");
    else if (case_name == "relock_h")  case_relock("h");
    else if (case_name == "tc")        case_tc();
    else if (case_name == "override")  case_override();
    else if (case_name == "lock_rules") case_lock_rules();
    else if (case_name == "override_relock") case_override_relock();
    else if (case_name == "override_reset") case_override_reset();
    else begin
      $display("unknown case %s", case_name);
      $finish;
    end
    finish_case();
  end

endmodule
