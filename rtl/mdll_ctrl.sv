// Lamtic MDLL control logic
`timescale 1ps/1ps

module mdll_ctrl #(
  parameter int         K_MAX       = 62,    // highest line code
  parameter int         PARK_CYCLES = 4,     // hold cycles with code and preset applied before a launch
  parameter int         WINDOW_PARK = 20,    // the same for a window trial, whose preset steps vc by up to 0.25 vdd
  parameter int         N_ACQ       = 128,   // acquisition register after reset
  parameter int         N_LOCK      = 64,    // consecutive clean cycles that raise locked
  parameter int         LOL_SPAN    = 8,     // cycles looked at for lock_err
  parameter int         LOL_ERRS    = 4,     // lock_err cycles in the span that raise lol
  parameter int         N_WINDOW    = 8,     // cycles outside the window that raise lol
  parameter int         N_TRACK     = 8,     // cycles outside the window before a code step
  parameter int         TRACK_WAIT  = 256,   // cycles after a code step before the tracker looks again
  parameter logic [1:0] MODE_RESET  = 2'b01, // mode after reset: bit 0 tracking on, bit 1 code override
  parameter logic [5:0] CODE_RESET  = 6'd0   // code register after reset
) (
  input  logic       \ref ,
  input  logic       rst_n,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       early,
  input  logic       lock_err,
  input  logic       tc,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [4:0] a,
  output logic [4:0] b,
  output logic       pd_en,
  output logic [1:0] preset,
  output logic       hold,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

  // register map
  localparam logic [2:0] ADDR_MODE   = 3'd0;
  localparam logic [2:0] ADDR_CODE   = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_STEPS  = 3'd3;
  localparam logic [2:0] ADDR_RELOCK = 3'd4;
  localparam logic [2:0] ADDR_ACQ    = 3'd5;

  // preset encodings
  localparam logic [1:0] PRE_NONE = 2'b00;
  localparam logic [1:0] PRE_VM   = 2'b01;
  localparam logic [1:0] PRE_VL   = 2'b10;
  localparam logic [1:0] PRE_VH   = 2'b11;

  // trial timing in ref cycles from the trial's start
  localparam int T_RELEASE = PARK_CYCLES;    // hold falls on this cycle's falling edge
  localparam int T_CAPTURE = PARK_CYCLES + 4; // early's third flop loads at the end of this cycle
  localparam int T_DECIDE  = PARK_CYCLES + 5;
  localparam int W_RELEASE = WINDOW_PARK;     // the same for a window trial
  localparam int W_CAPTURE = WINDOW_PARK + 4;
  localparam int W_DECIDE  = WINDOW_PARK + 5;
  // tc's first toggle after a launch shows on tc_toggled 3 cycles after the release, or 4
  // when the ring's 16th rise comes over half a reference period after the reference edge
  localparam int T_RAN_FIRST = T_RELEASE + 3;
  localparam int W_RAN_FIRST = W_RELEASE + 3;

  typedef enum logic [2:0] {
    ST_PARK, ST_SEARCH, ST_WINDOW, ST_FAIL, ST_CLOSE, ST_ACQ, ST_RUN
  } state_t;

  state_t     state;
  logic [7:0] t;
  logic [2:0] bit_index;
  logic [5:0] kept;
  logic [5:0] code;
  logic       window_high;
  logic       early_trial;
  logic       trial_ran;     // tc toggled after this trial's launch
  logic       trial_calm;    // vc_lo and vc_hi low in every cycle of this trial
  logic       trial_again;   // the last trial was void: the next sound one runs again before it counts
  logic [7:0] acq_count;
  logic [7:0] acq_length;
  logic       acq_done;
  logic [7:0] lock_count;
  logic [LOL_SPAN-2:0] err_history;
  logic [7:0] window_count;
  logic [7:0] hi_count;
  logic [7:0] lo_count;
  logic [8:0] wait_count;
  logic [7:0] step_count;
  logic [7:0] relock_count;
  logic       track_on;
  logic       override;

  // reset: asserted asynchronously, released on ref
  logic [1:0] reset_sync;
  logic       rst_i_n;

  always_ff @(posedge \ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_i_n = reset_sync[1];

  // synchronise the analog flags
  logic [1:0] vc_lo_sync, vc_hi_sync, lock_err_sync, early_sync;
  logic       vc_lo_s, vc_hi_s, lock_err_s, early_s;

  always_ff @(posedge \ref or negedge rst_i_n)
    if (!rst_i_n) begin
      vc_lo_sync    <= 2'b00;
      vc_hi_sync    <= 2'b00;
      lock_err_sync <= 2'b00;
      early_sync    <= 2'b00;
    end else begin
      vc_lo_sync    <= {vc_lo_sync[0], vc_lo};
      vc_hi_sync    <= {vc_hi_sync[0], vc_hi};
      lock_err_sync <= {lock_err_sync[0], lock_err};
      early_sync    <= {early_sync[0], early};
    end

  assign vc_lo_s    = vc_lo_sync[1];
  assign vc_hi_s    = vc_hi_sync[1];
  assign lock_err_s = lock_err_sync[1];
  assign early_s    = early_sync[1];

  // sample tc on the falling edge of ref
  // In lock tc toggles a few tens of ps after the rising edge, so a sample there
  // is a race; the falling edge is half a reference period away from it.
  logic [2:0] tc_fall;
  logic       tc_toggled;

  always_ff @(negedge \ref or negedge rst_i_n)
    if (!rst_i_n) tc_fall <= 3'b000;
    else          tc_fall <= {tc_fall[1:0], tc};

  assign tc_toggled = tc_fall[2] ^ tc_fall[1];

  // trial code of the search
  logic [5:0] trial_code;
  logic       trial_skip;

  assign trial_code = kept | (6'd1 << bit_index);
  assign trial_skip = (trial_code > 6'(K_MAX));

  // trial soundness: the ring ran from its launch and vc stayed inside the comparators'
  // window (vl, vm and vh all lie inside it), else the trial runs again undecided
  logic in_trial, ran_window, trial_sound, trial_counts;

  assign in_trial     = (state == ST_SEARCH && !(t == '0 && trial_skip)) || state == ST_WINDOW;
  assign ran_window   = (state == ST_SEARCH) ? (t >= 8'(T_RAN_FIRST) && t <= 8'(T_CAPTURE))
                                             : (t >= 8'(W_RAN_FIRST) && t <= 8'(W_CAPTURE));
  assign trial_sound  = trial_ran && trial_calm && !vc_lo_s && !vc_hi_s;
  assign trial_counts = trial_sound && !trial_again;

  // loss-of-lock conditions
  logic [LOL_SPAN-1:0] err_span;
  logic [3:0]          err_total;
  logic                end_code_out;
  logic                window_out;
  logic                lol_event;

  assign err_span = {err_history, lock_err_s};

  always_comb begin
    err_total = '0;
    for (int i = 0; i < LOL_SPAN; i++) err_total = err_total + 4'(err_span[i]);
  end

  assign end_code_out = (code == 6'd0 && vc_hi_s) || (code == 6'(K_MAX) && vc_lo_s);
  assign window_out   = track_on ? end_code_out : (vc_hi_s || vc_lo_s);
  assign lol_event    = (state == ST_RUN) &&
                        (err_total >= 4'(LOL_ERRS) || !tc_toggled ||
                         (window_out && window_count == 8'(N_WINDOW - 1)));

  // register writes that act on the sequence
  logic       write_mode, write_code, restart;
  logic [5:0] write_value;

  assign write_mode  = reg_we && reg_addr == ADDR_MODE;
  assign write_code  = reg_we && reg_addr == ADDR_CODE && override;
  assign restart     = write_mode && reg_wdata[1] != override;
  assign write_value = (reg_wdata > 8'(K_MAX)) ? 6'(K_MAX) : reg_wdata[5:0];

  // end of acquisition
  // Compare with >= so that a length written below the running count ends the
  // acquisition on the next cycle instead of wrapping the counter.
  assign acq_done = (9'(acq_count) + 9'd1 >= 9'(acq_length));

  // sequencer
  always_ff @(posedge \ref or negedge rst_i_n)
    if (!rst_i_n) begin
      state        <= ST_PARK;
      t            <= '0;
      bit_index    <= 3'd5;
      kept         <= '0;
      code         <= CODE_RESET;
      window_high  <= 1'b0;
      early_trial  <= 1'b0;
      trial_ran    <= 1'b0;
      trial_calm   <= 1'b1;
      trial_again  <= 1'b0;
      acq_count    <= '0;
      acq_length   <= 8'(N_ACQ);
      lock_count   <= '0;
      err_history  <= '0;
      window_count <= '0;
      hi_count     <= '0;
      lo_count     <= '0;
      wait_count   <= '0;
      step_count   <= '0;
      relock_count <= '0;
      track_on     <= MODE_RESET[0];
      override     <= MODE_RESET[1];
      locked       <= 1'b0;
      lol          <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      // load early once a trial
      if ((state == ST_SEARCH && t == 8'(T_CAPTURE)) || (state == ST_WINDOW && t == 8'(W_CAPTURE)))
        early_trial <= early_s;

      // watch the trial: cleared at its start, so a trial run again is watched afresh
      if (in_trial && t == '0) begin
        trial_ran  <= 1'b0;
        trial_calm <= 1'b1;
      end else if (in_trial) begin
        if (ran_window && tc_toggled) trial_ran <= 1'b1;
        if (vc_lo_s || vc_hi_s)       trial_calm <= 1'b0;
      end

      case (state)
        ST_PARK: begin
          trial_again <= 1'b0;
          if (t == 8'(PARK_CYCLES - 1)) begin
            t <= '0;
            if (override) state <= ST_CLOSE;
            else begin
              state     <= ST_SEARCH;
              bit_index <= 3'd5;
              kept      <= '0;
            end
          end else t <= t + 8'd1;
        end

        // binary search, MSB first
        ST_SEARCH: begin
          if (t == '0 && trial_skip) begin
            if (bit_index == 3'd0) begin
              state       <= ST_WINDOW;
              code        <= kept;
              window_high <= 1'b0;
            end else bit_index <= bit_index - 3'd1;
          end else if (t == '0) begin
            code <= trial_code;
            t    <= 8'd1;
          end else if (t == 8'(T_DECIDE) && !trial_counts) begin
            // run the same trial again, once more after a void one
            t           <= '0;
            trial_again <= !trial_sound;
          end else if (t == 8'(T_DECIDE)) begin
            t <= '0;
            if (bit_index == 3'd0) begin
              state       <= ST_WINDOW;
              code        <= early_trial ? trial_code : kept;
              kept        <= early_trial ? trial_code : kept;
              window_high <= 1'b0;
            end else begin
              if (early_trial) kept <= trial_code;
              bit_index <= bit_index - 3'd1;
            end
          end else t <= t + 8'd1;
        end

        // window check: slow at vl, fast at vh
        ST_WINDOW: begin
          if (t == 8'(W_DECIDE) && !trial_counts) begin
            t           <= '0;
            trial_again <= !trial_sound;
          end else if (t == 8'(W_DECIDE)) begin
            t <= '0;
            if (early_trial != window_high) begin
              state    <= ST_FAIL;
              cal_fail <= 1'b1;
            end else if (window_high) state <= ST_CLOSE;
            else window_high <= 1'b1;
          end else t <= t + 8'd1;
        end

        ST_FAIL: ;

        // close from the fast side
        ST_CLOSE: begin
          if (t == 8'(T_RELEASE)) begin
            t            <= '0;
            state        <= ST_ACQ;
            acq_count    <= '0;
            lock_count   <= '0;
          end else t <= t + 8'd1;
        end

        ST_ACQ, ST_RUN: begin
          // lock count, running through acquisition too
          if (lock_err_s) lock_count <= '0;
          else if (lock_count == 8'(N_LOCK - 1)) begin
            locked <= 1'b1;
            lol    <= 1'b0;
          end else lock_count <= lock_count + 8'd1;

          if (state == ST_ACQ) begin
            if (acq_done) begin
              state        <= ST_RUN;
              err_history  <= '0;
              window_count <= '0;
              hi_count     <= '0;
              lo_count     <= '0;
              wait_count   <= '0;
            end else acq_count <= acq_count + 8'd1;
          end else if (lol_event) begin
            state        <= ST_PARK;
            t            <= '0;
            locked       <= 1'b0;
            lol          <= 1'b1;
            relock_count <= (relock_count == 8'hff) ? relock_count : relock_count + 8'd1;
          end else begin
            err_history  <= err_span[LOL_SPAN-2:0];
            window_count <= window_out ? window_count + 8'd1 : '0;

            // one-LSB tracker
            if (!track_on) begin
              hi_count <= '0;
              lo_count <= '0;
            end else if (wait_count != '0) begin
              wait_count <= wait_count - 9'd1;
              hi_count   <= '0;
              lo_count   <= '0;
            end else if (vc_hi_s && hi_count == 8'(N_TRACK - 1) && code != 6'd0) begin
              code       <= code - 6'd1;
              hi_count   <= '0;
              wait_count <= 9'(TRACK_WAIT);
              step_count <= (step_count == 8'hff) ? step_count : step_count + 8'd1;
            end else if (vc_lo_s && lo_count == 8'(N_TRACK - 1) && code != 6'(K_MAX)) begin
              code       <= code + 6'd1;
              lo_count   <= '0;
              wait_count <= 9'(TRACK_WAIT);
              step_count <= (step_count == 8'hff) ? step_count : step_count + 8'd1;
            end else begin
              hi_count <= (vc_hi_s && hi_count != 8'(N_TRACK - 1)) ? hi_count + 8'd1 :
                          (vc_hi_s ? hi_count : '0);
              lo_count <= (vc_lo_s && lo_count != 8'(N_TRACK - 1)) ? lo_count + 8'd1 :
                          (vc_lo_s ? lo_count : '0);
            end
          end
        end

        default: state <= ST_PARK;
      endcase

      // register block
      if (write_mode) begin
        track_on <= reg_wdata[0];
        override <= reg_wdata[1];
      end
      if (write_code) code <= write_value;
      if (reg_we && reg_addr == ADDR_STEPS)  step_count   <= '0;
      if (reg_we && reg_addr == ADDR_RELOCK) relock_count <= '0;
      if (reg_we && reg_addr == ADDR_ACQ)    acq_length   <= (reg_wdata == '0) ? 8'd1 : reg_wdata;

      // restart on a change of override
      if (restart) begin
        state    <= ST_PARK;
        t        <= '0;
        locked   <= 1'b0;
        cal_fail <= 1'b0;
      end
    end

  // analog controls, changed on the falling edge of ref
  logic       hold_next, pd_en_next;
  logic [1:0] preset_next;
  logic [1:0] close_preset;

  assign close_preset = override ? PRE_NONE : (kept == '0 ? PRE_VH : PRE_VM);

  always_comb begin
    hold_next   = 1'b1;
    pd_en_next  = 1'b0;
    preset_next = override ? PRE_NONE : PRE_VM;
    case (state)
      ST_SEARCH: hold_next = (t < 8'(T_RELEASE));
      ST_WINDOW: begin
        hold_next   = (t < 8'(W_RELEASE));
        preset_next = window_high ? PRE_VH : PRE_VL;
      end
      ST_CLOSE: begin
        hold_next   = (t < 8'(T_RELEASE));
        preset_next = close_preset;
      end
      ST_ACQ, ST_RUN: begin
        hold_next   = 1'b0;
        pd_en_next  = 1'b1;
        preset_next = PRE_NONE;
      end
      default: ;
    endcase
  end

  always_ff @(negedge \ref or negedge rst_i_n)
    if (!rst_i_n) begin
      hold   <= 1'b1;
      pd_en  <= 1'b0;
      preset <= MODE_RESET[1] ? PRE_NONE : PRE_VM;
      a      <= 5'((CODE_RESET + 6'd1) >> 1);
      b      <= 5'(CODE_RESET >> 1);
    end else begin
      hold   <= hold_next;
      pd_en  <= pd_en_next;
      preset <= preset_next;
      a      <= 5'((7'(code) + 7'd1) >> 1);
      b      <= code[5:1];
    end

  // register reads
  always_comb
    case (reg_addr)
      ADDR_MODE:   reg_rdata = {6'd0, override, track_on};
      ADDR_CODE:   reg_rdata = {2'd0, code};
      ADDR_STATUS: reg_rdata = {2'd0, vc_hi_s, vc_lo_s, pd_en, cal_fail, lol, locked};
      ADDR_STEPS:  reg_rdata = step_count;
      ADDR_RELOCK: reg_rdata = relock_count;
      ADDR_ACQ:    reg_rdata = acq_length;
      default:     reg_rdata = 8'd0;
    endcase

endmodule
