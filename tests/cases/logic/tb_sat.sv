`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_sat.sv: the accumulator saturates at both rails
// ---------------------------------------------------------------------------
module tb_sat;
`include "tb_common.svh"
  integer k, top_seen;
  logic [10:0] prev;

  // A reset first: in tracking, the loop would integrate away a preset
  // written before the restart.
  task automatic track_from(input integer c);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    write_reg(2'd2, c[15:0]);
    start(2'd2);
    repeat (7) begin @(posedge clk); #1; end      // to k+7: the freeze is over
  endtask

  // 20 steps one way from a start near a rail: code and accumulator stay on it.
  task automatic hold_rail(input integer c, input logic s, input logic [10:0] c_rail,
                           input logic [13:0] acc_rail, input string what);
    track_from(c);
    for (k = 0; k < 20; k++) begin
      step(s);
      check(code == c_rail && dut.u_integ.acc == acc_rail, what);
    end
  endtask

  initial begin

    // top rail at 16 LSB steps, then the bottom rail
    hold_rail(2040, 1'b1, 11'd2047, 14'd16376, "top rail held at 2047.000");
    hold_rail(10, 1'b0, 11'd0, 14'd0, "bottom rail held at 0.000");

    // bring the gear to 1/8 LSB near the top, then climb into the rail:
    // the fraction dithers all the way and the code never passes 2047
    track_from(2046);
    for (k = 0; k < 10; k++) step(k[0] ? 1'b0 : 1'b1);
    check(dut.u_integ.gear == 4'd0, "gear at 1/8 LSB before the climb");
    prev = code;
    top_seen = 0;
    for (k = 0; k < 400; k++) begin
      step(1'b1);
      check(code <= 11'd2047 && code >= prev - 11'd1, "code climbs without wrapping");
      if (code == 11'd2047) top_seen++;
      prev = code;
    end
    check(dut.u_integ.acc == 14'd16376, "fine climb ends at 2047.000");
    check(top_seen > 0 && code == 11'd2047, "code reaches and holds 2047");

    // and down to the bottom at 1/8 LSB from near 0
    track_from(1);
    for (k = 0; k < 10; k++) step(k[0] ? 1'b1 : 1'b0);
    check(dut.u_integ.gear == 4'd0, "gear at 1/8 LSB before the descent");
    for (k = 0; k < 200; k++) begin
      step(1'b0);
      check(code <= 11'd40, "code descends without wrapping");
    end
    check(dut.u_integ.acc == 14'd0 && code == 11'd0, "fine descent ends at 0");
    finish("tb_sat");
  end
endmodule
