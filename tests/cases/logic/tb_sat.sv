`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_sat.sv: the accumulator saturates at both rails
// ---------------------------------------------------------------------------
module tb_sat;
`include "tb_common.svh"
  integer k, top_seen;
  logic [10:0] prev;

  // The end bands keep the band steps out: only the rails act.

  // 20 steps one way from a start near a rail: code and accumulator stay on it.
  task automatic hold_rail(input logic [4:0] b, input integer c, input logic s,
                           input logic [10:0] c_rail, input logic [13:0] acc_rail,
                           input string what);
    track_from(b, c[10:0]);
    for (k = 0; k < 20; k++) begin
      step(s);
      check(code == c_rail && dut.u_integ.acc == acc_rail, what);
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;

    // top rail at 16 LSB steps, then the bottom rail
    hold_rail(5'd31, 2040, 1'b1, 11'd2047, 14'd16376, "top rail held at 2047.000");
    hold_rail(5'd0, 10, 1'b0, 11'd0, 14'd0, "bottom rail held at 0.000");

    // bring the gear to 1/8 LSB near the top, then climb into the rail:
    // the fraction dithers all the way and the code never passes 2047
    track_from(5'd31, 11'd2046);
    for (k = 0; k < 10; k++) step(k[0] ? 1'b0 : 1'b1);
    check(dut.u_integ.gear == 4'd0, "gear at 1/8 LSB before the climb");
    prev = code;
    top_seen = 0;
    for (k = 0; k < 60; k++) begin
      step(1'b1);
      check(code <= 11'd2047 && code >= prev - 11'd1, "code climbs without wrapping");
      if (code == 11'd2047) top_seen++;
      prev = code;
    end
    check(dut.u_integ.acc == 14'd16376, "fine climb ends at 2047.000");
    check(top_seen > 0 && code == 11'd2047, "code reaches and holds 2047");

    // and down to the bottom at 1/8 LSB from near 0
    track_from(5'd0, 11'd1);
    for (k = 0; k < 10; k++) step(k[0] ? 1'b1 : 1'b0);
    check(dut.u_integ.gear == 4'd0, "gear at 1/8 LSB before the descent");
    for (k = 0; k < 60; k++) begin
      step(1'b0);
      check(code <= 11'd40, "code descends without wrapping");
    end
    check(dut.u_integ.acc == 14'd0 && code == 11'd0, "fine descent ends at 0");

    // 32 cycles on the rail are LOST, which searches
    k = 0;
    while (dut.u_integ.code_int == 11'd0 && dut.state != 4'd5 && k < 40) begin
      step(1'b0);
      k++;
    end
    check(dut.state == 4'd5, "LOST after 32 cycles on the bottom rail");
    @(posedge clk); #1;
    check(dut.state == 4'd2 && pen == 0, "LOST searches with pen low");
    finish("tb_sat");
  end
endmodule
