// Power-up calibration sequencer of leewaytune.
//
// From the release of en a cycle counter walks through the start, coarse,
// lock and fine phases and stops at ready. The coarse phase trims the poly
// open-loop by a 4-bit search on the aux comparator, the lock phase finds the
// tone's phase slot from ten aux samples, and the fine phase runs a 5-bit
// search of the capacitor bank on the main comparator, placing each
// peak-detector release and strobe in the slot after the slave output's peak.

`timescale 1ns/1ps

module cal_ctrl #(
  parameter int COARSE_CODE = 13,
  parameter int RELEASE_OFFSET = 1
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
  output logic       strobe,
  output logic       astrobe,
  output logic       cal_on
);

  // Phase boundaries in clock cycles from the release of reset. Every fine
  // step and the tone samples start on a multiple of 5, so the tone slot of a
  // cycle is its count modulo 5 throughout.
  localparam int COARSE_START = 10;
  localparam int COARSE_STEP = 10;
  localparam int LOCK_START = 50;
  localparam int TONE_START = 60;
  localparam int FINE_START = 80;
  localparam int FINE_STEP = 40;
  localparam int FINE_SETTLE = 25;
  localparam int ACQUIRE = 10;
  localparam int DONE_CYCLE = 280;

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
  // TONE_START + k. The release slot is the first negative sample after the
  // positive run, moved on by RELEASE_OFFSET. At f0 the output lags the tone
  // by 90 degrees, so its peak falls on the tone's falling zero crossing. The
  // detectors are creep detectors that must not catch the tail of that peak,
  // so the release waits one more slot, 0.9 to 1.9 us after the peak.
  logic [9:0] tone_sign;
  logic [4:0] first_period, second_period;
  logic [2:0] falling_count, release_slot_found;
  logic [2:0] release_slot;
  logic tone_valid;

  assign first_period = tone_sign[4:0];
  assign second_period = tone_sign[9:5];

  always_comb begin
    falling_count = '0;
    release_slot_found = '0;
    for (int k = 0; k < 5; k++)
      if (first_period[(k + 4) % 5] && !first_period[k]) begin
        falling_count = falling_count + 3'd1;
        release_slot_found = 3'((k + RELEASE_OFFSET) % 5);
      end
    tone_valid = first_period == second_period && falling_count == 3'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tone_sign <= '0;
      release_slot <= '0;
      no_tone <= 1'b0;
    end else begin
      if (cycle >= TONE_START && cycle < TONE_START + 10)
        tone_sign <= {aux, tone_sign[9:1]};
      if (cycle == TONE_START + 10) begin
        release_slot <= release_slot_found;
        no_tone <= !tone_valid;
      end
    end

  // Step position of the next cycle
  logic coarse, fine, done;
  logic [1:0] coarse_bit;
  logic [3:0] coarse_tick;
  logic [2:0] fine_bit;
  logic [5:0] fine_tick;

  always_comb begin
    coarse = cycle_next >= COARSE_START && cycle_next < LOCK_START;
    fine = cycle_next >= FINE_START && cycle_next < DONE_CYCLE && !no_tone;
    done = cycle_next == DONE_CYCLE;
    coarse_bit = '0;
    coarse_tick = '0;
    fine_bit = '0;
    fine_tick = '0;
    for (int i = 0; i < 4; i++)
      if (cycle_next >= COARSE_START + COARSE_STEP * i && cycle_next < COARSE_START + COARSE_STEP * (i + 1)) begin
        coarse_bit = 2'(3 - i);
        coarse_tick = 4'(cycle_next - (COARSE_START + COARSE_STEP * i));
      end
    for (int i = 0; i < 5; i++)
      if (cycle_next >= FINE_START + FINE_STEP * i && cycle_next < FINE_START + FINE_STEP * (i + 1)) begin
        fine_bit = 3'(4 - i);
        fine_tick = 6'(cycle_next - (FINE_START + FINE_STEP * i));
      end
  end

  // Strobe slots of the next cycle
  logic [5:0] release_tick;
  logic astrobe_next, strobe_next;

  assign release_tick = 6'(FINE_SETTLE) + 6'(release_slot);
  assign astrobe_next = (coarse && coarse_tick == COARSE_STEP - 1) ||
                        (cycle_next >= TONE_START && cycle_next < TONE_START + 10);
  assign strobe_next = fine && fine_tick == release_tick + ACQUIRE;

  // Search registers
  // A comparator is read at the edge that ends its strobe cycle, when the
  // step counters already point at the next bit, so the bit under decision is
  // kept from the strobe cycle.
  logic coarse_read, fine_read;
  logic [1:0] coarse_read_bit;
  logic [2:0] fine_read_bit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      coarse_read <= 1'b0;
      fine_read <= 1'b0;
      coarse_read_bit <= '0;
      fine_read_bit <= '0;
    end else begin
      coarse_read <= coarse && coarse_tick == COARSE_STEP - 1;
      fine_read <= strobe_next;
      coarse_read_bit <= coarse_bit;
      fine_read_bit <= fine_bit;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim <= 4'd8;
      code <= 5'd16;
    end else begin
      if (coarse_read && aux) trim[coarse_read_bit] <= 1'b0;
      if (coarse && coarse_tick == 0) trim[coarse_bit] <= 1'b1;

      if (fine_read && cmp) code[fine_read_bit] <= 1'b0;
      if (cycle_next == COARSE_START) code <= 5'(COARSE_CODE);
      else if (cycle_next == LOCK_START) code <= 5'd16;
      else if (fine && fine_tick == 0) code[fine_bit] <= 1'b1;
    end

  // Level outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half <= 1'b0;
      cref <= 1'b1;
      byp <= 1'b1;
      ready <= 1'b0;
      mux <= 1'b1;
      cal_on <= 1'b1;
      int_rst <= 1'b1;
      lock <= 1'b0;
      aux_sel <= 1'b0;
      pd_rst <= 1'b1;
    end else begin
      half <= coarse || done;
      cref <= cycle_next < LOCK_START;
      byp <= cycle_next < LOCK_START;
      ready <= done;
      mux <= !done && !(no_tone && cycle_next >= FINE_START);
      cal_on <= !done && !(no_tone && cycle_next >= FINE_START);
      int_rst <= cycle_next < COARSE_START || (coarse && coarse_tick == 0) || cycle_next == LOCK_START;
      lock <= cycle_next > LOCK_START;
      aux_sel <= cycle_next >= LOCK_START;
      pd_rst <= !(fine && fine_tick >= release_tick && fine_tick <= release_tick + ACQUIRE);
    end

  // Comparator clocks
  // Each strobe is high for the first half of its cycle only, so that the
  // ten consecutive tone samples each get a rising edge. A rising-edge flop
  // toggles and a falling-edge flop follows it half a cycle later, and their
  // XOR changes one input at a time, so it cannot glitch.
  logic strobe_rise, strobe_fall, astrobe_rise, astrobe_fall;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_rise <= 1'b0;
      astrobe_rise <= 1'b0;
    end else begin
      strobe_rise <= strobe_rise ^ strobe_next;
      astrobe_rise <= astrobe_rise ^ astrobe_next;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_fall <= 1'b0;
      astrobe_fall <= 1'b0;
    end else begin
      strobe_fall <= strobe_rise;
      astrobe_fall <= astrobe_rise;
    end

  assign strobe = strobe_rise ^ strobe_fall;
  assign astrobe = astrobe_rise ^ astrobe_fall;

endmodule
