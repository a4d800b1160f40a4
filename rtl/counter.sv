// Four-bit counter that checks the d_cosim port order in ngspice

`timescale 1ns/1ps

module counter (
  input  logic       clk,
  input  logic       en,
  output logic [3:0] count,
  output logic       wrap
);

  always_ff @(posedge clk or negedge en)
    if (!en) count <= '0;
    else     count <= count + 4'd1;

  assign wrap = count == 4'd15;

endmodule
