// Self-checking testbench of cal_ctrl around a behavioural model of the analog side

`timescale 1ns/1ps

module tb_cal_ctrl;

  localparam real PERIOD = 1000.0;
  localparam real TONE_PERIOD = 5000.0;
  localparam real TRIM_STEP_PCT = 3.5;
  localparam real BANK_LSB_PCT = 0.64;
  localparam int COARSE_CODE = 13;
  localparam int LAST_CYCLE = 400;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic aux = 1'b0;
  logic [4:0] code;
  logic [3:0] trim;
  logic half, cref, ready, mux, byp, int_rst, lock, aux_sel, pd_rst, strobe, astrobe, cal_on;

  cal_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Model state
  real trim_true, code_true;
  real tone_zero;
  bit tone_on;
  bit idle_sign;
  int flip_sample;
  int tone_samples;
  real release_time;
  bit released;

  // Check bookkeeping
  int failures = 0;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // Cycle bookkeeping
  // Cycle 0 starts at the second rising edge after en rises, when the reset
  // synchroniser releases the logic.
  int edges;
  int cycle;
  real cycle0_time;
  real en_rise_time;

  always @(posedge clk or negedge en)
    if (!en) edges <= 0;
    else begin
      edges <= edges + 1;
      if (edges == 1) cycle0_time = $realtime;
    end

  assign cycle = edges - 2;

  always @(posedge en) en_rise_time = $realtime;

  // Per-cycle record, taken 100 ns into each cycle
  logic [4:0] rec_code [0:LAST_CYCLE];
  logic [3:0] rec_trim [0:LAST_CYCLE];
  logic [11:0] rec_flags [0:LAST_CYCLE];

  function automatic logic [11:0] flags_now();
    return {half, cref, ready, mux, byp, int_rst, lock, aux_sel, pd_rst, strobe, astrobe, cal_on};
  endfunction

  always @(posedge clk) begin
    #100;
    if (en && cycle >= 0 && cycle <= LAST_CYCLE) begin
      rec_code[cycle] = code;
      rec_trim[cycle] = trim;
      rec_flags[cycle] = flags_now();
    end
  end

  // Tone and slave output
  function automatic real tone_at(input real t);
    return $sin(2.0 * 3.14159265358979 * (t - tone_zero) / TONE_PERIOD);
  endfunction

  // Peaks of a waveform whose first peak after tone_zero is at lag, counted in (t0, t1]
  function automatic int peaks_in(input real t0, input real t1, input real lag);
    int n;
    real t;
    n = 0;
    t = tone_zero + lag;
    while (t > t0) t -= TONE_PERIOD;
    while (t <= t0) t += TONE_PERIOD;
    while (t <= t1) begin
      n++;
      t += TONE_PERIOD;
    end
    return n;
  endfunction

  // Aux comparator
  // In the coarse search it signs the integrator after the open-loop
  // transfer, poly against the switched-capacitor target. In lock it signs
  // tonep - tonen.
  int astrobe_edges, strobe_edges;

  always @(posedge astrobe) begin
    real poly_pct, target_pct;
    astrobe_edges++;
    if (!aux_sel) begin
      check(byp && cref && half && code == COARSE_CODE && !lock && !int_rst,
            $sformatf("bank and master state at coarse strobe, cycle %0d", cycle));
      poly_pct = TRIM_STEP_PCT * (real'(trim) - trim_true);
      target_pct = -BANK_LSB_PCT * (real'(code) + 0.5 * half - 16.0);
      aux <= poly_pct > target_pct;
    end else begin
      tone_samples++;
      if (tone_on) aux <= (tone_at($realtime) > 0.0) ^ (tone_samples == flip_sample);
      else aux <= idle_sign;
    end
  end

  // Main comparator and peak detectors
  // Each hold node creeps with every peak it sees, so a strobe after unequal
  // peak counts of output and reference gives the wrong answer.
  always @(negedge pd_rst) begin
    released = 1'b1;
    release_time = $realtime;
  end

  always @(posedge pd_rst) released = 1'b0;

  always @(posedge strobe) begin
    real corner_pct;
    int out_peaks, ref_peaks;
    bit wrong;
    strobe_edges++;
    check(mux && cal_on && lock && !byp && !cref && !half, $sformatf("slave state at strobe, cycle %0d", cycle));
    out_peaks = peaks_in(release_time, $realtime, TONE_PERIOD / 2.0);
    ref_peaks = peaks_in(release_time, $realtime, TONE_PERIOD / 4.0);
    wrong = !released || !tone_on || out_peaks != ref_peaks || out_peaks < 2;
    corner_pct = BANK_LSB_PCT * (real'(code) + 0.5 * half - code_true);
    cmp <= (corner_pct > 0.0) ^ wrong;
  end

  // Expected results
  function automatic int nearest_trim(input real t);
    int n;
    n = $rtoi(t + 0.5);
    if (t < 0.0) n = 0;
    return n > 15 ? 15 : n;
  endfunction

  function automatic int floor_code(input real c);
    if (c < 0.0) return 0;
    if (c >= 31.0) return 31;
    return $rtoi(c);
  endfunction

  // First slot at or after start_cycle whose edge is the second one after the
  // output peak
  function automatic int release_cycle(input int start_cycle);
    real since_peak;
    for (int c = start_cycle; c < start_cycle + 5; c++) begin
      since_peak = cycle0_time + PERIOD * c - (tone_zero + TONE_PERIOD / 2.0);
      while (since_peak <= 0.0) since_peak += TONE_PERIOD;
      while (since_peak > TONE_PERIOD) since_peak -= TONE_PERIOD;
      if (since_peak > PERIOD && since_peak <= 2.0 * PERIOD) return c;
    end
    return -1;
  endfunction

  // Expected release cycle of each fine bit
  int slot_cycles [0:4];

  // Expected flags of one cycle, in the order of flags_now
  function automatic logic [11:0] expected_flags(input int c, input bit phase_found);
    bit x_half, x_cref, x_ready, x_mux, x_byp, x_int_rst, x_lock, x_aux_sel, x_pd_rst, x_strobe, x_astrobe, x_cal_on;
    bit coarse, fine;
    int release_at;
    coarse = c >= 10 && c < 50;
    fine = c >= 80 && c < 280 && phase_found;
    x_half = coarse || (c >= 280 && phase_found);
    x_cref = c < 50;
    x_byp = c < 50;
    x_ready = c >= 280 && phase_found;
    x_mux = phase_found ? c < 280 : c < 80;
    x_cal_on = x_mux;
    x_int_rst = c < 10 || (coarse && (c - 10) % 10 == 0) || c == 50;
    x_lock = c > 50;
    x_aux_sel = c >= 50;
    x_astrobe = (coarse && (c - 10) % 10 == 9) || (c >= 60 && c < 70);
    x_pd_rst = 1'b1;
    x_strobe = 1'b0;
    if (fine) begin
      release_at = slot_cycles[(c - 80) / 40];
      x_pd_rst = !(c >= release_at && c <= release_at + 10);
      x_strobe = c == release_at + 10;
    end
    return {x_half, x_cref, x_ready, x_mux, x_byp, x_int_rst, x_lock, x_aux_sel, x_pd_rst, x_strobe, x_astrobe, x_cal_on};
  endfunction

  function automatic string flag_name(input int k);
    case (k)
      0: return "half";
      1: return "cref";
      2: return "ready";
      3: return "mux";
      4: return "byp";
      5: return "int_rst";
      6: return "lock";
      7: return "aux_sel";
      8: return "pd_rst";
      9: return "strobe";
      10: return "astrobe";
      default: return "cal_on";
    endcase
  endfunction

  // Reset values, checked right after en falls
  task automatic check_reset_state(input string where);
    #1;
    check(code == 16 && trim == 8 && flags_now() == 12'b010111001001 && !strobe && !astrobe,
          $sformatf("outputs not at reset values %s", where));
  endtask

  // One calibration from en rising, checked against the model
  task automatic calibrate(input string name, input real trim_model, input real code_model,
                           input bit tone, input real tone_offset, input int flip = 0, input bit idle = 1'b0);
    bit phase_found;
    logic [11:0] want;
    bit flag_bad [12];
    bit trial_bad;
    int ready_cycle;
    logic [3:0] trim_seen;
    logic [4:0] code_seen;

    case_name = name;
    for (int k = 0; k < 12; k++) flag_bad[k] = 1'b0;
    trim_true = trim_model;
    code_true = code_model;
    tone_on = tone;
    flip_sample = flip;
    idle_sign = idle;
    tone_samples = 0;
    astrobe_edges = 0;
    strobe_edges = 0;
    for (int c = 0; c <= LAST_CYCLE; c++) begin
      rec_code[c] = 'x;
      rec_trim[c] = 'x;
      rec_flags[c] = 'x;
    end

    // en rises at an arbitrary point of the cycle
    @(posedge clk);
    #(337);
    tone_zero = $realtime + 663.0 + 1000.0 + tone_offset;
    en = 1'b1;
    wait (edges == LAST_CYCLE + 3);
    #(200);

    phase_found = tone && flip == 0;
    for (int b = 0; b < 5; b++) slot_cycles[b] = release_cycle(80 + 40 * b + 25);

    // Sequence, cycle by cycle
    for (int c = 0; c <= LAST_CYCLE; c++) begin
      want = expected_flags(c, phase_found);
      for (int k = 0; k < 12; k++)
        if (rec_flags[c][11 - k] !== want[11 - k]) begin
          if (!flag_bad[k]) $display("  %s: %s is %b in cycle %0d, expected %b", name, flag_name(k),
                                     rec_flags[c][11 - k], c, want[11 - k]);
          flag_bad[k] = 1'b1;
        end
    end
    for (int k = 0; k < 12; k++) check(!flag_bad[k], {flag_name(k), " sequence"});

    // Trial bits and bank settings per phase
    trial_bad = 1'b0;
    for (int i = 0; i < 4; i++) begin
      trim_seen = rec_trim[10 + 10 * i];
      if (trim_seen[3 - i] !== 1'b1 || (trim_seen & ((4'd1 << (3 - i)) - 4'd1)) !== 4'd0) trial_bad = 1'b1;
    end
    check(!trial_bad, "coarse trial bits");
    check(rec_code[0] == 16 && rec_code[9] == 16 && rec_code[10] == COARSE_CODE && rec_code[49] == COARSE_CODE
          && rec_code[50] == 16 && rec_code[79] == 16, "bank code outside the fine search");
    check(rec_trim[0] == 8 && rec_trim[9] == 8, "trim at start");
    if (phase_found) begin
      trial_bad = 1'b0;
      for (int b = 0; b < 5; b++) begin
        code_seen = rec_code[80 + 40 * b];
        if (code_seen[4 - b] !== 1'b1 || (code_seen & ((5'd1 << (4 - b)) - 5'd1)) !== 5'd0) trial_bad = 1'b1;
      end
      check(!trial_bad, "fine trial bits");
    end

    // Each comparator decision needs its own rising edge
    check(astrobe_edges == 14, $sformatf("%0d aux strobes, expected 14", astrobe_edges));
    check(strobe_edges == (phase_found ? 5 : 0), $sformatf("%0d main strobes", strobe_edges));

    // Results
    check(trim == nearest_trim(trim_model),
          $sformatf("trim %0d, expected %0d for %.2f", trim, nearest_trim(trim_model), trim_model));
    if (phase_found) begin
      check(code == floor_code(code_model),
            $sformatf("code %0d, expected %0d for %.2f", code, floor_code(code_model), code_model));
      ready_cycle = -1;
      for (int c = LAST_CYCLE; c >= 0; c--) if (rec_flags[c][9] === 1'b1) ready_cycle = c;
      check(ready_cycle == 280, $sformatf("ready in cycle %0d", ready_cycle));
      check(cycle0_time + PERIOD * 280 - en_rise_time < 300000.0, "ready within 300 us of en");
      check(ready && half && !strobe && pd_rst && lock, "state held after ready");
    end else begin
      check(code == 16 && !ready && !half, "no tone leaves code 16 and ready low");
    end

    // Drop en between checks so that every case starts from reset
    #(123);
    en = 1'b0;
    check_reset_state("after the case");
    #(2000);
  endtask

  // en dropped in the middle of a search, then a full calibration
  task automatic drop_en(input string name, input int at_cycle, input real low_ns);
    case_name = name;
    trim_true = 4.2;
    code_true = 22.3;
    tone_on = 1'b1;
    tone_samples = 0;
    flip_sample = 0;
    @(posedge clk);
    #(411);
    tone_zero = $realtime + 1900.0;
    en = 1'b1;
    wait (edges == at_cycle + 2);
    #(613);
    en = 1'b0;
    check_reset_state($sformatf("after en falls in cycle %0d", at_cycle));
    #(low_ns);
    check_reset_state("while en is low");
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/tb_cal_ctrl.vcd");
      $dumpvars(0, tb_cal_ctrl);
    end

    #(3300);
    check_reset_state("before the first release");

    // Ten tone phases, two in each release slot
    calibrate("phase 100 ns", 9.7, 19.3, 1'b1, 100.0);
    calibrate("phase 700 ns", 0.2, 0.5, 1'b1, 700.0);
    calibrate("phase 1300 ns", 15.3, 31.6, 1'b1, 1300.0);
    calibrate("phase 1900 ns", 6.3, 7.8, 1'b1, 1900.0);
    calibrate("phase 2300 ns", 3.8, 16.2, 1'b1, 2300.0);
    calibrate("phase 2800 ns", 12.2, 15.9, 1'b1, 2800.0);
    calibrate("phase 3400 ns", 7.6, 24.4, 1'b1, 3400.0);
    calibrate("phase 3900 ns", 1.4, 3.3, 1'b1, 3900.0);
    calibrate("phase 4200 ns", 10.9, 11.7, 1'b1, 4200.0);
    calibrate("phase 4700 ns", 4.1, 28.1, 1'b1, 4700.0);

    // Codes beyond the ranges
    calibrate("trim and code below range", -1.0, -2.0, 1'b1, 1600.0);
    calibrate("trim and code above range", 17.0, 35.0, 1'b1, 3100.0);

    // No phase
    calibrate("no tone, aux low", 8.2, 20.0, 1'b0, 0.0, 0, 1'b0);
    calibrate("no tone, aux high", 5.6, 20.0, 1'b0, 0.0, 0, 1'b1);
    calibrate("periods disagree", 11.3, 20.0, 1'b1, 900.0, 8);

    // en dropped mid-search
    drop_en("en low in the coarse search", 27, 40.0);
    calibrate("after en low in the coarse search", 13.6, 9.4, 1'b1, 2600.0);
    drop_en("en low in the fine search", 163, 2700.0);
    calibrate("after en low in the fine search", 2.7, 26.9, 1'b1, 4100.0);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
