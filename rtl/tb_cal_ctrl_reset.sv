// Reset testbench of cal_ctrl: no output may be unknown once en has been low

`timescale 1ns/1ps

module tb_cal_ctrl_reset;

  logic clk = 1'b0;
  logic en;
  logic cmp = 1'b0;
  logic aux = 1'b0;
  logic [4:0] code;
  logic [3:0] trim;
  logic half, cref, ready, mux, byp, int_rst, lock, aux_sel, pd_rst, pd_acq, strobe, astrobe, cal_on, latch, alatch;

  cal_ctrl dut (.*);

  always #500 clk = ~clk;

  // Comparators answer at random from a fixed seed
  int unsigned seed = 32'd20211;

  always @(posedge latch) cmp <= $urandom(seed) % 2;
  always @(posedge alatch) aux <= $urandom(seed) % 2;

  // Watch every output bit
  logic [23:0] outputs;
  logic [23:0] seen_unknown = '0;
  bit watching = 1'b0;

  assign outputs = {code, half, cref, trim, ready, mux, byp, int_rst, lock, aux_sel, pd_rst, pd_acq, strobe, astrobe, cal_on, latch,
                   alatch};

  task automatic look();
    if (watching)
      for (int i = 0; i < 24; i++)
        if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
  endtask

  always @(outputs) #0 look();

  initial forever begin
    #10;
    look();
  end

  // en low from the start, then released, dropped and glitched
  // en goes from unknown to low at time 0, as at power-up. A variable that is
  // born low makes no negedge, and the flops would wait for the first clock.
  initial begin
    en = 1'b0;
    #1;
    watching = 1'b1;
    #3210 en = 1'b1;
    #40000 en = 1'b0;
    #1700 en = 1'b1;
    #150000 en = 1'b0;
    #3 en = 1'b1;
    #290000 en = 1'b0;
    #500 en = 1'b1;
    #300000;
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish(0);
  end

endmodule
