// Self-checking testbench of cal_ctrl around a behavioural model of the analog side

`timescale 1ns/1ps

module tb_cal_ctrl;

  localparam real PERIOD = 1000.0;
  localparam real TONE_PERIOD = 5000.0;
  localparam real TRIM_STEP_PCT = 3.5;
  localparam real BANK_LSB_PCT = 0.64;
  localparam int COARSE_CODE = 13;

  // The coarse decision sits half a trim step above the poly target. The bank
  // at COARSE_CODE with half set gives 1.6 % of it and the reference bit is
  // sized for the rest.
  localparam real COARSE_OFFSET_PCT = TRIM_STEP_PCT / 2.0;
  localparam int READY_CYCLE = 292;
  localparam int LAST_CYCLE = 310;
  localparam int LAST_HALF = 2 * LAST_CYCLE + 1;

  // Release window after the output peak, in ns
  // A release outside WINDOW_MIN to WINDOW_MAX fails. The detectors' first
  // window ended at TARGET_MAX, and a release between TARGET_MAX and
  // WINDOW_MAX is counted as a late release, listed but not failed, because
  // the half-clock grid cannot hold every tone phase inside 0.75 us.
  localparam real WINDOW_MIN = 1500.0;
  localparam real WINDOW_MAX = 2500.0;
  localparam real TARGET_MAX = 2250.0;

  // An aux decision on a tone within ZONE ns of a zero crossing is random
  localparam real ZONE = 50.0;

  // The release comes this many half cycles after the edge of the last of
  // three positive tone samples
  localparam int RELEASE_HALVES = 5;

  // cmp carries the decision only in this span after the strobe rises, in ns,
  // and the opposite outside it, so that a read at the wrong time shows
  localparam real CMP_FROM = 600.0;
  localparam real CMP_TO = 1050.0;

  // Sources of the aux answers in the lock phase
  localparam int AUX_TONE = 0;
  localparam int AUX_LOW = 1;
  localparam int AUX_HIGH = 2;
  localparam int AUX_PATTERN = 3;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic aux = 1'b0;
  logic [4:0] code;
  logic [3:0] trim;
  logic half, cref, ready, mux, byp, int_rst, lock, aux_sel, pd_rst, pd_acq, strobe, astrobe, cal_on, latch, alatch;

  cal_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Model state
  real trim_true, code_true;
  real tone_zero;
  real aux_lag = 150.0;
  localparam real AUX_OUT = 20.0;
  int aux_mode;
  logic [9:0] aux_pattern;
  int unsigned zone_seed;
  int tone_samples;
  int zone_samples;
  logic [9:0] aux_given;

  // Check bookkeeping
  int failures = 0;
  int rounding_misses = 0;
  int late_releases = 0;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // Cycle bookkeeping
  // Cycle 0 starts at the second rising edge after en rises, when the reset
  // synchroniser releases the logic. Half cycle 2c is the first half of
  // cycle c.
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

  // Record of every half cycle, taken 100 ns after its edge
  logic [4:0] rec_code [0:LAST_HALF];
  logic [3:0] rec_trim [0:LAST_HALF];
  logic [14:0] rec_flags [0:LAST_HALF];

  function automatic logic [14:0] flags_now();
    return {half, cref, ready, mux, byp, int_rst, lock, aux_sel, pd_rst, pd_acq, strobe, astrobe, cal_on, latch,
            alatch};
  endfunction

  task automatic record(input int h);
    if (en && h >= 0 && h <= LAST_HALF) begin
      rec_code[h] = code;
      rec_trim[h] = trim;
      rec_flags[h] = flags_now();
    end
  endtask

  always @(posedge clk) begin
    #100;
    record(2 * cycle);
  end

  always @(negedge clk) begin
    #100;
    record(2 * cycle + 1);
  end

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Tone
  // The tone rises through zero at tone_zero and falls through zero half a
  // period later, where the slave output peaks.
  function automatic real tone_time(input real t);
    real x;
    x = t - tone_zero;
    return x - TONE_PERIOD * $floor(x / TONE_PERIOD);
  endfunction

  function automatic real crossing_distance(input real t);
    real x, distance;
    x = tone_time(t);
    distance = x;
    if (magnitude(x - TONE_PERIOD / 2.0) < distance) distance = magnitude(x - TONE_PERIOD / 2.0);
    if (TONE_PERIOD - x < distance) distance = TONE_PERIOD - x;
    return distance;
  endfunction

  // Aux comparator
  // In the coarse search it signs the integrator after the open-loop
  // transfer, poly against the switched-capacitor target. In lock it signs
  // tonep - tonen as it was aux_lag before the latch clock rises, and answers
  // AUX_OUT after that edge. Every latch
  // edge needs a preamp that has been on for half a cycle.
  int alatch_edges;
  real astrobe_time;

  always @(posedge astrobe) astrobe_time = $realtime;

  always @(posedge alatch) begin
    real poly_pct, target_pct, sampled;
    bit answer;
    alatch_edges++;
    check(astrobe === 1'b1 && $realtime - astrobe_time >= 499.0,
          $sformatf("aux latch clock %.0f ns after the preamp enable, cycle %0d", $realtime - astrobe_time, cycle));
    if (!aux_sel) begin
      check(byp && cref && half && code == COARSE_CODE && !lock && !int_rst,
            $sformatf("bank and master state at coarse strobe, cycle %0d", cycle));
      poly_pct = TRIM_STEP_PCT * (real'(trim) - trim_true);
      target_pct = COARSE_OFFSET_PCT - BANK_LSB_PCT * (real'(code) + 0.5 * half - COARSE_CODE - 0.5);
      answer = poly_pct > target_pct;
    end else begin
      sampled = $realtime - aux_lag;
      case (aux_mode)
        AUX_TONE:
          if (crossing_distance(sampled) < ZONE) begin
            answer = $urandom(zone_seed) % 2;
            zone_samples++;
          end else answer = tone_time(sampled) < TONE_PERIOD / 2.0;
        AUX_LOW: answer = 1'b0;
        AUX_HIGH: answer = 1'b1;
        default: answer = tone_samples < 10 ? aux_pattern[tone_samples] : 1'b0;
      endcase
      if (tone_samples < 10) aux_given[tone_samples] = answer;
      tone_samples++;
    end
    aux <= #(AUX_OUT) answer;
  end

  // Peak detectors
  // The detectors are frozen by pd_acq and read by the main comparator.
  // Each acquisition is checked at its strobe and at the reset after it.
  real release_time, acquire_time, freeze_time, strobe_time;
  real delay_min, delay_max;
  bit released;
  int strobe_edges;
  bit answers [0:4];

  function automatic real release_delay(input real t);
    return tone_time(t - TONE_PERIOD / 2.0);
  endfunction

  always @(negedge pd_rst) begin
    released = 1'b1;
    release_time = $realtime;
  end

  always @(posedge pd_acq) acquire_time = $realtime;
  always @(negedge pd_acq) freeze_time = $realtime;

  // en low clears the detectors at any time, so these two are checked only
  // while it is high
  always @(posedge pd_rst) begin
    released = 1'b0;
    if (en) check($realtime - strobe_time >= 1000.0,
                  $sformatf("pd_rst rises %.0f ns after the strobe, before the read", $realtime - strobe_time));
  end

  always @(negedge strobe)
    if (en) check(magnitude($realtime - strobe_time - 1000.0) < 0.5,
                  $sformatf("strobe high for %.0f ns", $realtime - strobe_time));

  // The main latch clock is the second half of the strobe
  int latch_edges;

  always @(posedge latch) begin
    latch_edges++;
    check(magnitude($realtime - strobe_time - 500.0) < 0.5,
          $sformatf("latch rises %.0f ns after the strobe", $realtime - strobe_time));
  end

  always @(negedge latch)
    if (en) check(magnitude($realtime - strobe_time - 1000.0) < 0.5,
                  $sformatf("latch falls %.0f ns after the strobe", $realtime - strobe_time));

  // Main comparator
  // Its answer is right only after a proper acquisition inside the release
  // window, and inverted otherwise.
  always @(posedge strobe) begin
    real corner_pct, delay, grid;
    bit timing_ok;
    strobe_time = $realtime;
    delay = release_delay(release_time);
    grid = (release_time - cycle0_time) / 500.0;
    timing_ok = released && !pd_acq && acquire_time == release_time
                && magnitude(freeze_time - release_time - 10000.0) < 0.5
                && magnitude(strobe_time - freeze_time - 500.0) < 0.5;
    check(mux && cal_on && lock && !byp && !cref && !half, $sformatf("slave state at strobe, cycle %0d", cycle));
    check(timing_ok, $sformatf("acquisition from %.1f to %.1f ns, strobe at %.1f ns", acquire_time - cycle0_time,
                               freeze_time - cycle0_time, strobe_time - cycle0_time));
    check(magnitude(grid - $floor(grid + 0.5)) < 0.001, "release off the half-cycle grid");
    check(aux_mode == AUX_TONE, "strobe without a tone");
    check(delay >= WINDOW_MIN && delay <= WINDOW_MAX, $sformatf("release %.0f ns after the output peak", delay));
    if (delay > TARGET_MAX && delay <= WINDOW_MAX) late_releases++;
    if (delay < delay_min) delay_min = delay;
    if (delay > delay_max) delay_max = delay;

    corner_pct = BANK_LSB_PCT * (real'(code) + 0.5 * half - code_true);
    if (strobe_edges < 5)
      answers[strobe_edges] = (corner_pct > 0.0) ^ !(timing_ok && delay >= WINDOW_MIN && delay <= WINDOW_MAX);
    cmp <= !answers[strobe_edges % 5];
    cmp <= #(CMP_FROM) answers[strobe_edges % 5];
    cmp <= #(CMP_TO) !answers[strobe_edges % 5];
    strobe_edges++;
  end

  // Expected results
  // The trim must be the nearest step. A trim on the step below, which a
  // search without the half-step offset would give, is counted as a rounding
  // miss and listed, and any other wrong trim fails.
  function automatic int nearest_trim(input real t);
    int n;
    if (t + 0.5 < 0.0) return 0;
    n = $rtoi(t + 0.5);
    return n > 15 ? 15 : n;
  endfunction

  function automatic int floor_trim(input real t);
    if (t < 0.0) return 0;
    return t >= 15.0 ? 15 : $rtoi(t);
  endfunction

  function automatic int floor_code(input real c);
    if (c < 0.0) return 0;
    if (c >= 31.0) return 31;
    return $rtoi(c);
  endfunction

  // Signs of one period for a falling crossing in half cycle f after the
  // edge of slot 0, with ideal samples at the edges
  function automatic logic [4:0] ideal_signs(input int f);
    logic [4:0] signs;
    real falling, x;
    falling = 0.5 * f + 0.25;
    for (int k = 0; k < 5; k++) begin
      x = falling - k;
      if (x < 0.0) x += 5.0;
      signs[k] = x < 2.5;
    end
    return signs;
  endfunction

  // Half cycle of the falling crossing that one period shows, or -1
  function automatic int crossing_half(input logic [4:0] signs);
    int found;
    found = -1;
    for (int f = 0; f < 10; f++)
      if (signs === ideal_signs(f)) found = f;
    return found;
  endfunction

  // Release slot in half cycles from slot 0, or -1 for no phase. When the
  // periods differ by one slot, the one with a run of two positive slots
  // (an odd crossing half) is taken.
  function automatic int release_slot(input logic [9:0] signs);
    int first, second, apart;
    first = crossing_half(signs[4:0]);
    second = crossing_half(signs[9:5]);
    if (first < 0 || second < 0) return -1;
    apart = (first - second + 10) % 10;
    if (apart == 0) return (first + RELEASE_HALVES) % 10;
    if (apart != 1 && apart != 9) return -1;
    return ((first % 2 == 1 ? first : second) + RELEASE_HALVES) % 10;
  endfunction

  // Release half cycle of each fine bit, and the half cycle whose rising
  // edge takes its decision
  int release_at [0:4];
  int decided_at [0:4];

  // Expected flags of one half cycle, in the order of flags_now
  function automatic logic [14:0] expected_flags(input int h, input bit phase_found);
    bit x_half, x_cref, x_ready, x_mux, x_byp, x_int_rst, x_lock, x_aux_sel, x_pd_rst, x_pd_acq, x_strobe, x_astrobe, x_cal_on;
    bit x_latch, x_alatch;
    bit coarse;
    int c;
    c = h / 2;
    coarse = c >= 10 && c < 50;
    x_half = coarse || (c >= READY_CYCLE && phase_found);
    x_cref = c < 50;
    x_byp = c < 50;
    x_ready = c >= READY_CYCLE && phase_found;
    x_mux = phase_found ? c < READY_CYCLE : c < 70;
    x_cal_on = x_mux;
    x_int_rst = c < 10 || (coarse && (c - 10) % 10 == 0 && h % 2 == 0) || c == 50;
    x_lock = c > 50 || (coarse && (c - 10) % 10 >= 1 && (c - 10) % 10 <= 8);
    x_aux_sel = c >= 50;
    x_astrobe = (coarse && (c - 10) % 10 == 9) || (c >= 55 && c < 65);
    x_alatch = x_astrobe && h % 2 == 1;
    x_pd_rst = 1'b1;
    x_pd_acq = 1'b0;
    x_strobe = 1'b0;
    x_latch = 1'b0;
    if (phase_found)
      for (int b = 0; b < 5; b++) begin
        if (h >= release_at[b] && h < release_at[b] + 24) x_pd_rst = 1'b0;
        if (h >= release_at[b] && h < release_at[b] + 20) x_pd_acq = 1'b1;
        if (h == release_at[b] + 21 || h == release_at[b] + 22) x_strobe = 1'b1;
        if (h == release_at[b] + 22) x_latch = 1'b1;
      end
    return {x_half, x_cref, x_ready, x_mux, x_byp, x_int_rst, x_lock, x_aux_sel, x_pd_rst, x_pd_acq, x_strobe, x_astrobe, x_cal_on,
            x_latch, x_alatch};
  endfunction

  // Expected bank code of one half cycle
  function automatic logic [4:0] expected_code(input int h, input bit phase_found);
    logic [4:0] c;
    if (h < 20) return 5'd16;
    if (h < 100) return 5'(COARSE_CODE);
    c = 5'd16;
    if (phase_found)
      for (int b = 0; b < 5; b++)
        if (h >= decided_at[b]) begin
          if (answers[b]) c[4 - b] = 1'b0;
          if (b < 4) c[3 - b] = 1'b1;
        end
    return c;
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
      9: return "pd_acq";
      10: return "strobe";
      11: return "astrobe";
      12: return "cal_on";
      13: return "latch";
      default: return "alatch";
    endcase
  endfunction

  // Reset values, checked right after en falls
  task automatic check_reset_state(input string where);
    #1;
    check(code == 16 && trim == 8 && flags_now() == 15'b010111001000100,
          $sformatf("outputs not at reset values %s", where));
  endtask

  // Sweep bookkeeping, filled by every calibration
  int last_slot;
  bit last_ambiguous;
  bit last_lost;

  // One calibration from en rising, checked against the model. The tone
  // phase is that of tonep - tonen at the start of cycle 0.
  task automatic calibrate(input string name, input real trim_model, input real code_model, input int mode,
                           input real phase_deg, input logic [9:0] pattern = '0, input bit want_phase = 1'b1);
    bit phase_found, rtl_found;
    int slot;
    logic [14:0] want;
    bit flag_bad [15];
    bit bad;
    int ready_half, trial;
    logic [3:0] trim_seen;
    logic [4:0] code_seen;

    case_name = name;
    for (int k = 0; k < 15; k++) flag_bad[k] = 1'b0;
    trim_true = trim_model;
    code_true = code_model;
    aux_mode = mode;
    aux_pattern = pattern;
    tone_samples = 0;
    aux_given = 'x;
    alatch_edges = 0;
    strobe_edges = 0;
    latch_edges = 0;
    astrobe_time = -1.0e9;
    release_time = -1.0e9;
    acquire_time = -1.0e9;
    freeze_time = -1.0e9;
    strobe_time = -1.0e9;
    for (int b = 0; b < 5; b++) answers[b] = 1'b0;
    for (int h = 0; h <= LAST_HALF; h++) begin
      rec_code[h] = 'x;
      rec_trim[h] = 'x;
      rec_flags[h] = 'x;
    end

    // en rises at an arbitrary point of the cycle
    @(posedge clk);
    #(337);
    tone_zero = $realtime + 663.0 + 1000.0 - phase_deg / 360.0 * TONE_PERIOD;
    en = 1'b1;
    wait (edges == LAST_CYCLE + 3);
    #(200);

    // Phase the model expects from the aux answers it gave
    slot = release_slot(aux_given);
    phase_found = slot >= 0;
    check(phase_found == want_phase, $sformatf("testbench model finds %s phase in %b", phase_found ? "a" : "no",
                                                aux_given));
    for (int b = 0; b < 5; b++) begin
      release_at[b] = 2 * (70 + 45 * b + 25) + slot;
      decided_at[b] = release_at[b] + 23 + (slot % 2 == 0 ? 1 : 0);
    end

    // Sequence, half cycle by half cycle
    for (int h = 0; h <= LAST_HALF; h++) begin
      want = expected_flags(h, phase_found);
      for (int k = 0; k < 15; k++)
        if (rec_flags[h][14 - k] !== want[14 - k]) begin
          if (!flag_bad[k]) $display("  %s: %s is %b in cycle %0d.%0d, expected %b", name, flag_name(k),
                                     rec_flags[h][14 - k], h / 2, 5 * (h % 2), want[14 - k]);
          flag_bad[k] = 1'b1;
        end
    end
    for (int k = 0; k < 15; k++) check(!flag_bad[k], {flag_name(k), " sequence"});

    // Coarse trial bits and the bank outside the fine search
    bad = 1'b0;
    for (int i = 0; i < 4; i++) begin
      trim_seen = rec_trim[2 * (10 + 10 * i)];
      if (trim_seen[3 - i] !== 1'b1 || (trim_seen & ((4'd1 << (3 - i)) - 4'd1)) !== 4'd0) bad = 1'b1;
    end
    check(!bad, "coarse trial bits");
    check(rec_code[0] == 16 && rec_code[19] == 16 && rec_code[20] == COARSE_CODE && rec_code[99] == COARSE_CODE
          && rec_code[100] == 16 && rec_code[159] == 16, "bank code outside the fine search");
    check(rec_trim[0] == 8 && rec_trim[19] == 8, "trim at start");

    // Bank code in every half cycle, and a trial bit set between the fine
    // decisions
    bad = 1'b0;
    for (int h = 0; h <= LAST_HALF; h++)
      if (rec_code[h] !== expected_code(h, phase_found)) bad = 1'b1;
    check(!bad, "bank code against the search");
    if (phase_found) begin
      bad = 1'b0;
      for (int h = 100; h < decided_at[4]; h++) begin
        trial = 4;
        for (int b = 0; b < 4; b++) if (h >= decided_at[b]) trial = 3 - b;
        code_seen = rec_code[h];
        if (code_seen[trial] !== 1'b1 || (code_seen & ((5'd1 << trial) - 5'd1)) !== 5'd0) bad = 1'b1;
      end
      check(!bad, "no trial bit between fine decisions");
    end

    // Each comparator decision needs its own rising edge
    check(alatch_edges == 14, $sformatf("%0d aux latch clocks, expected 14", alatch_edges));
    check(strobe_edges == (phase_found ? 5 : 0), $sformatf("%0d main strobes", strobe_edges));
    check(latch_edges == strobe_edges, $sformatf("%0d main latch clocks for %0d strobes", latch_edges, strobe_edges));

    // Results
    rtl_found = rec_flags[2 * READY_CYCLE][12] === 1'b1;
    check(rtl_found == phase_found, phase_found ? "phase lost" : "phase taken from no tone");
    if (trim != nearest_trim(trim_model) && trim == floor_trim(trim_model)) begin
      rounding_misses++;
      $display("MISS %s: trim %0d for %.2f, nearest is %0d", case_name, trim, trim_model, nearest_trim(trim_model));
    end else
      check(trim == nearest_trim(trim_model),
            $sformatf("trim %0d, expected %0d for %.2f", trim, nearest_trim(trim_model), trim_model));
    if (phase_found) begin
      check(code == floor_code(code_model),
            $sformatf("code %0d, expected %0d for %.2f", code, floor_code(code_model), code_model));
      check(code[0] === !answers[4] && decided_at[4] < 2 * READY_CYCLE, "LSB decision not taken before ready");
      ready_half = -1;
      for (int h = LAST_HALF; h >= 0; h--) if (rec_flags[h][12] === 1'b1) ready_half = h;
      check(ready_half == 2 * READY_CYCLE, $sformatf("ready in half cycle %0d", ready_half));
      check(cycle0_time + PERIOD * READY_CYCLE - en_rise_time < 300000.0, "ready within 300 us of en");
      check(ready && half && !strobe && !latch && pd_rst && !pd_acq && lock, "state held after ready");
    end else begin
      check(code == 16 && !ready && !half && !mux && !cal_on, "no tone leaves code 16, ready low, mux and cal_on 0");
    end

    last_slot = slot;
    last_ambiguous = aux_given[4:0] !== aux_given[9:5];
    last_lost = phase_found && !rtl_found;

    // Drop en between checks so that every case starts from reset
    #(123);
    en = 1'b0;
    check_reset_state("after the case");
    #(2000);
  endtask

  // Tone phase in 1 degree steps at one aux lag
  task automatic sweep(input real lag, input int unsigned seed);
    int unsigned values_seed;
    bit [9:0] slots_seen;
    int zone_runs, ambiguous_runs, lost;
    int zone_before;
    real trim_model, code_model;

    aux_lag = lag;
    zone_seed = seed;
    values_seed = seed + 1;
    delay_min = 1.0e9;
    delay_max = -1.0e9;
    slots_seen = '0;
    zone_runs = 0;
    ambiguous_runs = 0;
    lost = 0;
    for (int deg = 0; deg < 360; deg++) begin
      trim_model = ($urandom(values_seed) % 1600) / 100.0 - 0.005;
      code_model = ($urandom(values_seed) % 3200) / 100.0 - 0.005;
      zone_before = zone_samples;
      calibrate($sformatf("lag %.0f ns, phase %0d deg", lag, deg), trim_model, code_model, AUX_TONE, deg);
      if (last_slot >= 0) slots_seen[last_slot] = 1'b1;
      if (zone_samples != zone_before) zone_runs++;
      if (last_ambiguous) ambiguous_runs++;
      if (last_lost) lost++;
    end
    case_name = $sformatf("sweep at lag %.0f ns", lag);
    check(slots_seen == 10'h3ff, $sformatf("release slots seen %b", slots_seen));
    check(ambiguous_runs > 0, "no run with differing periods");
    $display("sweep at lag %.0f ns: %0d runs with a sample in the zone, %0d with differing periods, %0d phases lost",
             lag, zone_runs, ambiguous_runs, lost);
    $display("release_delay_lag%0d_min_us = %.3f", $rtoi(lag), delay_min / 1000.0);
    $display("release_delay_lag%0d_max_us = %.3f", $rtoi(lag), delay_max / 1000.0);
  endtask

  // en dropped in the middle of a search
  task automatic drop_en(input string name, input int at_cycle, input real low_ns);
    case_name = name;
    trim_true = 4.2;
    code_true = 22.3;
    aux_mode = AUX_TONE;
    tone_samples = 0;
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

    zone_seed = 32'd4711;
    #(3300);
    check_reset_state("before the first release");

    // Codes beyond the ranges
    calibrate("trim and code below range", -1.0, -2.0, AUX_TONE, 115.0);
    calibrate("trim and code above range", 17.0, 35.0, AUX_TONE, 223.0);

    // No phase
    calibrate("no tone, aux low", 8.2, 20.0, AUX_LOW, 0.0, '0, 1'b0);
    calibrate("no tone, aux high", 5.6, 20.0, AUX_HIGH, 0.0, '0, 1'b0);
    calibrate("periods two slots apart", 11.3, 20.0, AUX_PATTERN, 0.0, 10'b01100_00011, 1'b0);
    calibrate("four positive slots", 7.1, 20.0, AUX_PATTERN, 0.0, 10'b01111_01111, 1'b0);
    calibrate("two positive runs", 9.9, 20.0, AUX_PATTERN, 0.0, 10'b00101_00101, 1'b0);
    calibrate("inner slot flipped", 3.4, 20.0, AUX_PATTERN, 0.0, 10'b00101_00111, 1'b0);
    calibrate("outer slot flipped away from the run", 12.6, 20.0, AUX_PATTERN, 0.0, 10'b01011_00011, 1'b0);

    // en dropped mid-search
    drop_en("en low in the coarse search", 27, 40.0);
    calibrate("after en low in the coarse search", 13.6, 9.4, AUX_TONE, 187.0);
    drop_en("en low in the fine search", 163, 2700.0);
    calibrate("after en low in the fine search", 2.7, 26.9, AUX_TONE, 295.0);

    // Tone phase sweeps at both ends of the aux lag
    sweep(100.0, 32'd1201);
    sweep(200.0, 32'd2003);

    $display("coarse_rounding_misses = %0d", rounding_misses);
    $display("late_releases = %0d", late_releases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
