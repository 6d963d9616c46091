`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_rail.sv: band steps off the code's rails, locked and after a wake
// ---------------------------------------------------------------------------
module tb_rail;
`include "tb_common.svh"

  integer k;
  logic [10:0] code_before;

  task automatic lock_at(input logic [4:0] b, input logic [10:0] c);
    track_from(b, c);
    for (k = 0; k < 200 && !lock; k++) step(k[0]);
    check(lock == 1, "locked");
  endtask

  // write CODE while tracking; returns after the next edge, whose checks see it
  task automatic code_to(input logic [10:0] c);
    write_reg(2'd2, {5'd0, c});
    code_before = dut.code_int;
    @(posedge clk); #1;
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;

    // locked: 525 LSB from the top rail holds, 524 steps the band up and the code down
    lock_at(5'd14, 11'd1000);
    code_to(11'd1522);
    check(band == 5'd14 && dut.code_int >= 11'd1522, "locked, 525 LSB from the rail: no step");
    code_to(11'd1523);
    check(band == 5'd15, "locked, 524 LSB from the top rail: band up");
    check(dut.code_int == code_before - 11'd727, $sformatf("code down by 727 (%0d to %0d)", code_before, dut.code_int));
    check(lock == 1, "lock held through the band step");
    check(dut.u_integ.gear == 4'd7, "gear back at G_TOP after the step");

    // with no valid sign every window fails, and lock falls at the first window's end
    // after the hold
    valid = 1'b0;
    for (k = 1; k <= 400 && lock; k++) step(1'b1);
    check(k - 1 == (dut.STEP_HOLD_WINDOWS + 1) * dut.LOCK_WINDOW,
          $sformatf("lock held %0d edges after the step, not %0d windows", k - 1,
                    dut.STEP_HOLD_WINDOWS + 1));
    check(band == 5'd15 && dut.state == 4'd3, "back to TRACK in the new band");
    valid = 1'b1;

    // and at the bottom rail
    lock_at(5'd14, 11'd1000);
    code_to(11'd524);
    check(band == 5'd13 && dut.code_int == code_before + 11'd727, "locked, 524 LSB from zero: band down, code up");
    check(lock == 1, "lock held through the band step");

    // after a wake, until the next lock, only within 64 LSB of a rail
    lock_at(5'd14, 11'd1000);
    write_reg(2'd0, 16'h0006);
    write_reg(2'd0, 16'h0002);
    repeat (8) begin @(posedge clk); #1; end  // wake and frozen edges
    check(dut.state == 4'd3 && lock == 0, "tracking after the wake, not locked");
    code_to(11'd1900);
    check(band == 5'd14, "after a wake, 147 LSB from the rail: no step");
    code_to(11'd1983);
    check(band == 5'd15 && dut.code_int == code_before - 11'd727, "after a wake, 64 LSB from the rail: band up");

    // the end bands do not step further
    track_from(5'd31, 11'd1000);
    code_to(11'd2000);
    check(band == 5'd31, "band 31 stays at the top");
    track_from(5'd0, 11'd1000);
    code_to(11'd20);
    check(band == 5'd0, "band 0 stays at the bottom");
    finish("tb_rail");
  end
endmodule
