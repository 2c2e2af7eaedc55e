// Lamtic MDLL real-number model
`timescale 1ps/1ps

module mdll_model (
  input  logic       \ref ,
  input  logic [4:0] a,
  input  logic [4:0] b,
  input  logic       pd_en,
  input  logic       hold,
  input  logic [1:0] preset,
  output logic       vc_lo,
  output logic       vc_hi,
  output logic       early,
  output logic       lock_err,
  output logic       tc
);

  // bench knobs and probes
  real    temp_c = 25.0;
  real    vc = 0.0;
  real    err_ps = 0.0;
  real    tc_lag_ps = 0.0;
  real    cmp_offset_lo_v = 0.0;
  real    cmp_offset_hi_v = 0.0;
  real    t_out_ps = 0.0;
  real    tau_ps = 0.0;
  real    dvc = 0.0;
  integer code = 0;
  integer cycles = 0;
  integer slips = 0;
  bit     forced = 0;
  bit     stopped = 0;

  // fitted parameters, [0] cold end, [1] hot end
  real vdd, cf, carry_step, temp_cold, temp_hot;
  real vl_t[0:1], vm_t[0:1], vh_t[0:1];
  real lo_trip[0:1], lo_hyst[0:1], hi_trip[0:1], hi_hyst[0:1];
  real conv_vc[0:1][0:63], conv_i[0:1][0:63];
  real pump_vc[0:1][0:15], icp_up[0:1][0:15], icp_dn[0:1][0:15];
  real t_rst_up[0:1][0:15], t_rst_dn[0:1][0:15];
  real t_fix[0:1][0:62], k_line[0:1][0:62];
  real tau_ratio[0:1], t_tc[0:1], t_early[0:1];
  integer conv_n = 0, pump_n = 0, loaded = 0, timing_seen = 0;

  // read the parameter file
  task automatic load(input string path);
    integer fd, j, got;
    string line, name, base, index;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("mdll_model: FATAL cannot open parameter file %s", path);
      $finish(2);
    end
    while (!$feof(fd)) begin
      line = "";
      got = $fgets(line, fd);
      if (got > 0 && line.len() > 1 && line.substr(0, 0) != "#") begin
        if ($sscanf(line, "%s %f", name, value) != 2) begin
          $display("mdll_model: FATAL garbled parameter line: %s", line);
          $finish(2);
        end
        loaded = loaded + 1;

        // split a table entry, base.index
        base = name;
        j = -1;
        for (int c = 0; c < name.len(); c++)
          if (name.substr(c, c) == ".") begin
            base = name.substr(0, c - 1);
            index = name.substr(c + 1, name.len() - 1);
            j = index.atoi();
          end
        for (int s = 0; s < 2; s++) begin
          string tag;
          tag = s ? "hot" : "cold";
          if (j < 0) begin
            if (name == {"vl_", tag}) vl_t[s] = value;
            if (name == {"vm_", tag}) vm_t[s] = value;
            if (name == {"vh_", tag}) vh_t[s] = value;
            if (name == {"cmp_lo_trip_", tag}) lo_trip[s] = value;
            if (name == {"cmp_lo_hyst_", tag}) lo_hyst[s] = value;
            if (name == {"cmp_hi_trip_", tag}) hi_trip[s] = value;
            if (name == {"cmp_hi_hyst_", tag}) hi_hyst[s] = value;
            if (name == {"tau_ratio_", tag}) tau_ratio[s] = value;
            if (name == {"t_tc_", tag}) begin t_tc[s] = value; timing_seen++; end
            if (name == {"t_early_", tag}) begin t_early[s] = value; timing_seen++; end
          end else begin
            if (base == {"conv_vc_", tag}) conv_vc[s][j] = value;
            if (base == {"conv_i_", tag}) conv_i[s][j] = value;
            if (base == {"pump_vc_", tag}) pump_vc[s][j] = value;
            if (base == {"icp_up_", tag}) icp_up[s][j] = value;
            if (base == {"icp_dn_", tag}) icp_dn[s][j] = value;
            if (base == {"t_rst_up_", tag}) t_rst_up[s][j] = value;
            if (base == {"t_rst_dn_", tag}) t_rst_dn[s][j] = value;
            if (base == {"t_fix_", tag}) t_fix[s][j] = value;
            if (base == {"k_line_", tag}) k_line[s][j] = value;
          end
        end
        if (name == "vdd") vdd = value;
        if (name == "cf") cf = value;
        if (name == "carry_step") carry_step = value;
        if (name == "temp_cold") temp_cold = value;
        if (name == "temp_hot") temp_hot = value;
        if (name == "conv_n") conv_n = $rtoi(value);
        if (name == "pump_n") pump_n = $rtoi(value);
      end
    end
    $fclose(fd);
    if (conv_n < 2 || pump_n < 2 || vdd <= 0.0 || cf <= 0.0 || temp_hot <= temp_cold || timing_seen != 4) begin
      $display("mdll_model: FATAL parameter file %s is incomplete", path);
      $finish(2);
    end
  endtask

  // blend the two temperature ends
  function automatic real blend(input real cold, input real hot);
    real w;
    w = (temp_c - temp_cold) / (temp_hot - temp_cold);
    return cold + w * (hot - cold);
  endfunction

  // look up a table at vc, held flat beyond its ends
  function automatic real lookup(input integer which, input integer s, input real x);
    integer j, n;
    real x0, x1, y0, y1;
    n = (which == 0) ? conv_n : pump_n;
    for (j = 0; j < n - 1; j++) begin
      x0 = (which == 0) ? conv_vc[s][j] : pump_vc[s][j];
      x1 = (which == 0) ? conv_vc[s][j + 1] : pump_vc[s][j + 1];
      if (x <= x1 || j == n - 2) begin
        case (which)
          0: begin y0 = conv_i[s][j];   y1 = conv_i[s][j + 1];   end
          1: begin y0 = icp_up[s][j];   y1 = icp_up[s][j + 1];   end
          2: begin y0 = icp_dn[s][j];   y1 = icp_dn[s][j + 1];   end
          3: begin y0 = t_rst_up[s][j]; y1 = t_rst_up[s][j + 1]; end
          default: begin y0 = t_rst_dn[s][j]; y1 = t_rst_dn[s][j + 1]; end
        endcase
        if (x <= x0) return y0;
        if (x >= x1) return y1;
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
      end
    end
    return 0.0;
  endfunction

  function automatic real at_vc(input integer which, input real v);
    return blend(lookup(which, 0, v), lookup(which, 1, v));
  endfunction

  // converter current i(vc)
  function automatic real current(input real v);
    return at_vc(0, v);
  endfunction

  // ring period T = T_fix(k) + C(k) V / i(vc), in ps
  function automatic real period_ps(input integer k, input real v);
    real tf, kl;
    tf = blend(t_fix[0][k], t_fix[1][k]);
    kl = blend(k_line[0][k], k_line[1][k]);
    return 1.0e12 * (tf + kl / current(v));
  endfunction

  function automatic real tap(input integer which);
    case (which)
      1: return blend(vm_t[0], vm_t[1]);
      2: return blend(vl_t[0], vl_t[1]);
      default: return blend(vh_t[0], vh_t[1]);
    endcase
  endfunction

  // comparators with hysteresis
  task automatic compare();
    real lo, hi;
    lo = blend(lo_trip[0], lo_trip[1]) + cmp_offset_lo_v;
    hi = blend(hi_trip[0], hi_trip[1]) + cmp_offset_hi_v;
    if (vc < lo) vc_lo <= #100 1'b1;
    else if (vc > lo + blend(lo_hyst[0], lo_hyst[1])) vc_lo <= #100 1'b0;
    if (vc > hi) vc_hi <= #100 1'b1;
    else if (vc < hi - blend(hi_hyst[0], hi_hyst[1])) vc_hi <= #100 1'b0;
  endtask

  task automatic force_vc(input real volts, input real ns);
    forced = 1;
    vc = volts;
    compare();
    #(ns * 1000.0);
    forced = 0;
  endtask

  // stop the ring: no edges, so no comparison and no tc
  task automatic stop_ring(input real ns);
    stopped = 1;
    #(ns * 1000.0);
    stopped = 0;
  endtask

  task automatic set_vc(input real volts);
    vc = volts;
    compare();
  endtask

  // start-up
  string params_path;
  initial begin
    vc_lo = 0; vc_hi = 0; early = 0; lock_err = 0; tc = 0;
    if (!$value$plusargs("params=%s", params_path)) params_path = "model/params_tt.txt";
    load(params_path);
    vc = tap(1);
  end

  // one reference cycle a rising edge
  real    t_edge = 0.0, t_launch = 0.0, t_ref = 0.0, t_run = 0.0, e, up_w, dn_w, capture;
  bit     running = 0;
  integer k_run = 0;

  always @(posedge \ref ) begin
    t_ref = $realtime - t_edge;
    t_edge = $realtime;
    cycles = cycles + 1;

    // compare the 16th ring edge with this reference edge
    if (running && !stopped) begin
      e = t_launch + 16.0 * t_run - t_edge;
      capture = 0.5 * t_run;
      err_ps = e;
      // early is sel.fb sampled at this edge: the 16th edge must lead by the sampler's offset
      early <= #20 (e + 1.0e12 * blend(t_early[0], t_early[1]) < 0.0);
      lock_err <= #100 pd_en && (e > tau_ps || -e > tau_ps);
      if (pd_en && !forced) begin
        up_w = (e > capture ? capture : (e > 0.0 ? e : 0.0)) * 1.0e-12 + at_vc(3, vc);
        dn_w = (e < -t_ref ? t_ref : (e < 0.0 ? -e : 0.0)) * 1.0e-12 + at_vc(4, vc);
        dvc = (at_vc(1, vc) * up_w - at_vc(2, vc) * dn_w) / cf;
        vc = vc + dvc;
      end
    end else begin
      early <= #20 1'b0;
      lock_err <= #100 1'b0;
    end

    // presets and rails
    if (!forced && preset != 2'b00) vc = tap(preset);
    if (vc < 0.0) vc = 0.0;
    if (vc > vdd) vc = vdd;
    compare();

    // launch the next cycle: a late edge beyond capture is not replaced
    code = a + b;
    if (code > 62) code = 62;
    if (running && e > capture) begin
      t_launch = t_launch + 16.0 * t_run;
      slips = slips + 1;
    end else
      t_launch = t_edge;
    running = !hold && !stopped;
    if (running) begin
      k_run = code;
      t_run = period_ps(k_run, vc);
      t_out_ps = t_run;
      tau_ps = blend(tau_ratio[0], tau_ratio[1]) * 0.25 * t_run;
      tc_toggle(t_launch + 16.0 * t_run - $realtime, t_ref);
    end
  end

  // tc toggles at the 16th edge, or at the reference edge injected in its place
  task automatic tc_toggle(input real after_ps, input real t_ref_ps);
    real lag;
    lag = (after_ps < t_ref_ps ? after_ps : t_ref_ps) + 1.0e12 * blend(t_tc[0], t_tc[1]) + tc_lag_ps;
    if (lag < 1.0) lag = 1.0;
    fork
      begin
        #(lag);
        if (running && !stopped) tc = ~tc;
      end
    join_none
  endtask

endmodule
