// Power-up calibration sequencer of leewaytune.
//
// From the release of en a cycle counter walks through the start, coarse,
// lock and fine phases and stops at ready. The coarse phase trims the poly
// open-loop by a 4-bit search on the aux comparator, and the lock phase
// places the tone's falling zero crossing within half a clock from ten aux
// samples. The fine phase runs a 5-bit search of the capacitor bank on the
// main comparator, with every peak-detector release on a half-clock grid a
// fixed time after the slave output's peak.

`timescale 1ns/1ps

module cal_ctrl #(
  parameter int COARSE_CODE = 13,
  parameter int RELEASE_HALVES = 5
) (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  input  logic       aux,
  output logic [4:0] code,
  output logic       half,
  output logic       cref,
  output logic [3:0] trim,
  output logic       ready,
  output logic       mux,
  output logic       byp,
  output logic       int_rst,
  output logic       lock,
  output logic       aux_sel,
  output logic       pd_rst,
  output logic       pd_acq,
  output logic       strobe,
  output logic       astrobe,
  output logic       cal_on,
  output logic       latch,
  output logic       alatch
);

  // Phase boundaries in clock cycles from the release of reset. The tone
  // samples and every fine step start on a multiple of 5, so the tone slot of
  // a cycle is its count modulo 5 throughout.
  localparam int COARSE_START = 10;
  localparam int COARSE_STEP = 10;
  localparam int COARSE_PACKETS = 8;
  localparam int LOCK_START = 50;
  localparam int TONE_START = 55;
  localparam int FINE_START = 70;
  localparam int FINE_STEP = 45;
  localparam int FINE_SETTLE = 25;
  localparam int ACQUIRE = 10;
  localparam int READ = 12;
  localparam int DONE_CYCLE = 292;

  // Reset synchroniser
  // en clears everything at once, but its release is asynchronous to clk, so
  // we let it through two flops and every other register sees it just after
  // a rising edge.
  logic [1:0] en_sync;
  logic rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // Cycle counter
  logic [8:0] cycle;
  logic [8:0] cycle_next;
  logic no_tone;

  always_comb
    if (cycle == DONE_CYCLE || (no_tone && cycle == FINE_START)) cycle_next = cycle;
    else cycle_next = cycle + 9'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cycle <= '0;
    else        cycle <= cycle_next;

  // Tone phase finder
  // tone_sign[k] is the aux decision on the tone sampled in cycle
  // TONE_START + k. The tone is positive for half a period, so each period
  // shows a run of two or three positive slots. A run of three puts the
  // falling crossing less than half a cycle after the sample of its last
  // slot, a run of two between half a cycle and a cycle after it.
  //
  // A sample close to a crossing may come out either way, and then the two
  // periods differ in that one slot at the end of the run. We take the slots
  // positive in both periods, which places the crossing at most 50 ns outside
  // its half cycle. Anything else no tone can make, so it means no tone.
  //
  // The release comes RELEASE_HALVES half cycles after the edge of the last
  // slot of a run of three, and half a cycle later after a run of two. Its
  // half-cycle slot in the tone period is release_half. The aux latch clock
  // rises half a cycle into each slot, and its decision reflects the tone as
  // it was 100 to 200 ns earlier (the preamp's input capacitance behind
  // 40 kohm on each tone line), so with the default of 2.5 us every release
  // falls 1.56 to 2.24 us after the output peak. Half a cycle less or more
  // would leave the window.
  logic [9:0] tone_sign;
  logic [4:0] first_period, second_period, both_positive;
  logic [3:0] release_half_found, release_half;
  logic tone_valid;
  int differ_count, positive_count;

  function automatic logic run_valid(input logic [4:0] signs);
    int ends, ones;
    ends = 0;
    ones = 0;
    for (int k = 0; k < 5; k++) begin
      ones += int'(signs[k]);
      if (signs[k] && !signs[(k + 1) % 5]) ends++;
    end
    return ends == 1 && (ones == 2 || ones == 3);
  endfunction

  assign first_period = tone_sign[4:0];
  assign second_period = tone_sign[9:5];
  assign both_positive = first_period & second_period;

  always_comb begin
    differ_count = 0;
    positive_count = 0;
    for (int k = 0; k < 5; k++) begin
      differ_count += int'(first_period[k] ^ second_period[k]);
      positive_count += int'(both_positive[k]);
    end
    tone_valid = run_valid(first_period) && run_valid(second_period) && differ_count <= 1;

    release_half_found = '0;
    for (int k = 0; k < 5; k++)
      if (both_positive[k] && !both_positive[(k + 1) % 5])
        release_half_found = 4'((2 * k + RELEASE_HALVES + (positive_count == 2 ? 1 : 0)) % 10);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tone_sign <= '0;
      release_half <= '0;
      no_tone <= 1'b0;
    end else begin
      if (cycle >= TONE_START && cycle < TONE_START + 10)
        tone_sign <= {aux, tone_sign[9:1]};
      if (cycle == TONE_START + 10) begin
        release_half <= release_half_found;
        no_tone <= !tone_valid;
      end
    end

  // Step position of the next cycle
  // Each fine bit runs from its release in cycle release_cycle to its read
  // READ cycles later, inside its step for every release slot, for the last
  // bit in cycle 291 at the latest, which is why done waits for cycle 292.
  logic coarse, done;
  logic [1:0] coarse_bit;
  logic [3:0] coarse_tick;
  logic [8:0] release_cycle;
  logic [2:0] release_tick;
  logic fine_window;
  logic [2:0] fine_bit;
  logic [3:0] fine_tick;
  logic late;

  assign late = release_half[0];
  assign release_tick = release_half[3:1];

  always_comb begin
    coarse = cycle_next >= COARSE_START && cycle_next < LOCK_START;
    done = cycle_next == DONE_CYCLE;
    coarse_bit = '0;
    coarse_tick = '0;
    fine_window = 1'b0;
    fine_bit = '0;
    fine_tick = '0;
    for (int i = 0; i < 4; i++)
      if (cycle_next >= COARSE_START + COARSE_STEP * i && cycle_next < COARSE_START + COARSE_STEP * (i + 1)) begin
        coarse_bit = 2'(3 - i);
        coarse_tick = 4'(cycle_next - (COARSE_START + COARSE_STEP * i));
      end
    for (int i = 0; i < 5; i++) begin
      release_cycle = 9'(FINE_START + FINE_STEP * i + FINE_SETTLE) + 9'(release_tick);
      if (!no_tone && cycle_next >= release_cycle && cycle_next <= release_cycle + READ) begin
        fine_window = 1'b1;
        fine_bit = 3'(4 - i);
        fine_tick = 4'(cycle_next - release_cycle);
      end
    end
  end

  // Search registers
  // The aux comparator is read at the edge that ends its strobe cycle, when
  // the step counter already points at the next bit, so the bit under
  // decision is kept from the strobe cycle. The main comparator is read 1 us
  // after its strobe rises. When that is a falling edge, cmp_fall holds the
  // decision until the next rising edge. The decision clears the bit and sets
  // the next trial bit at the same edge, so the bank never rests at a code
  // with no trial bit.
  logic coarse_read;
  logic [1:0] coarse_read_bit;
  logic fine_read;
  logic cmp_fall, cmp_read;

  assign fine_read = fine_window && fine_tick == READ;
  assign cmp_read = late ? cmp : cmp_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) cmp_fall <= 1'b0;
    else        cmp_fall <= cmp;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse_read <= 1'b0;
      coarse_read_bit <= '0;
    end else begin
      coarse_read <= coarse && coarse_tick == COARSE_STEP - 1;
      coarse_read_bit <= coarse_bit;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim <= 4'd8;
      code <= 5'd16;
    end else begin
      if (coarse_read && aux) trim[coarse_read_bit] <= 1'b0;
      if (coarse && coarse_tick == 0) trim[coarse_bit] <= 1'b1;

      if (cycle_next == COARSE_START) code <= 5'(COARSE_CODE);
      else if (cycle_next == LOCK_START) code <= 5'd16;
      else if (fine_read) begin
        if (cmp_read) code[fine_bit] <= 1'b0;
        if (fine_bit != 0) code[fine_bit - 3'd1] <= 1'b1;
      end
    end

  // Level outputs
  logic reset_rise, coarse_reset, coarse_release;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half <= 1'b0;
      cref <= 1'b1;
      byp <= 1'b1;
      ready <= 1'b0;
      mux <= 1'b1;
      cal_on <= 1'b1;
      reset_rise <= 1'b1;
      lock <= 1'b0;
      aux_sel <= 1'b0;
    end else begin
      half <= coarse || done;
      cref <= cycle_next < LOCK_START;
      byp <= cycle_next < LOCK_START;
      ready <= done;
      mux <= !done && !(no_tone && cycle_next >= FINE_START);
      cal_on <= !done && !(no_tone && cycle_next >= FINE_START);
      reset_rise <= cycle_next < COARSE_START || (coarse && coarse_tick == 0) || cycle_next == LOCK_START;
      lock <= cycle_next > LOCK_START || (coarse && coarse_tick > 0 && coarse_tick <= COARSE_PACKETS);
      aux_sel <= cycle_next >= LOCK_START;
    end

  // Integrator reset
  // A coarse decision integrates from the falling edge of its first cycle to
  // the falling edge COARSE_PACKETS cycles later, where the master's hold
  // takes its last sample, so the replica runs for exactly as long as the
  // packets that come in between. The release is taken from a falling-edge
  // copy, and the AND changes one input at a time.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) coarse_reset <= 1'b0;
    else        coarse_reset <= coarse && coarse_tick == 0;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) coarse_release <= 1'b0;
    else        coarse_release <= coarse_reset;

  assign int_rst = reset_rise & !coarse_release;

  // Peak detectors and main comparator clocks
  // Each signal is made on the rising edge, and for an odd release_half it is
  // taken from a falling-edge copy half a cycle later. late is static from
  // cycle 70 on, while all these flops rest, so the select cannot glitch.
  // The strobe enables the preamp for the whole cycle that starts half a cycle
  // after the freeze. The latch clock rises half a cycle later, on a settled
  // preamp, and falls with the strobe. It is the AND of a rising-edge flop
  // and the strobe's falling-edge flop, which never move at the same edge.
  logic acquire_rise, acquire_fall;
  logic hold_rise, hold_fall;
  logic strobe_rise, strobe_fall;
  logic latch_rise;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acquire_rise <= 1'b0;
      hold_rise <= 1'b0;
      strobe_rise <= 1'b0;
      latch_rise <= 1'b0;
    end else begin
      acquire_rise <= fine_window && fine_tick < ACQUIRE;
      hold_rise <= fine_window && fine_tick < READ;
      strobe_rise <= fine_window && fine_tick == ACQUIRE + 4'(late);
      latch_rise <= fine_window && fine_tick == ACQUIRE + 1;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      acquire_fall <= 1'b0;
      hold_fall <= 1'b0;
      strobe_fall <= 1'b0;
    end else begin
      acquire_fall <= acquire_rise;
      hold_fall <= hold_rise;
      strobe_fall <= strobe_rise;
    end

  assign pd_acq = late ? acquire_fall : acquire_rise;
  assign pd_rst = !(late ? hold_fall : hold_rise);
  assign strobe = late ? strobe_rise : strobe_fall;
  assign latch = latch_rise & strobe_fall;

  // Aux comparator clocks
  // astrobe enables the preamp for whole cycles, and it stays high through
  // the ten tone samples. alatch is high for the second half of each of its
  // cycles, so every sample gets its own rising edge. A falling-edge flop
  // toggles in each astrobe cycle and a rising-edge flop follows it half a
  // cycle later, and their XOR changes one input at a time.
  logic astrobe_next;
  logic alatch_fall, alatch_rise;

  assign astrobe_next = (coarse && coarse_tick == COARSE_STEP - 1) ||
                        (cycle_next >= TONE_START && cycle_next < TONE_START + 10);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) astrobe <= 1'b0;
    else        astrobe <= astrobe_next;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) alatch_fall <= 1'b0;
    else        alatch_fall <= alatch_fall ^ astrobe;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) alatch_rise <= 1'b0;
    else        alatch_rise <= alatch_fall;

  assign alatch = alatch_fall ^ alatch_rise;

endmodule
