`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_lock.sv: the lock window, its loss, LOST on fb count errors, ratio writes
// ---------------------------------------------------------------------------
module tb_lock;
`include "tb_common.svh"

  integer k, first_lock;
  logic [15:0] rd;

  task automatic dither_until_lock(input integer limit);
    first_lock = -1;
    for (k = 0; k < limit && first_lock < 0; k++) begin
      step(k[0]);
      if (lock) first_lock = k;
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    track_from(5'd14, 11'd1000);

    // a dithering sign with one fb edge a cycle locks at a window's end
    check(lock == 0 && dut.state == 4'd3, "TRACK before any window");
    dither_until_lock(200);
    check(first_lock >= 31, $sformatf("lock after %0d cycles, not before a whole window", first_lock + 1));
    check(first_lock >= 0 && dut.state == 4'd4, "LOCKED with the lock pin high");
    read_reg(2'd3, rd);
    check(rd[5] == 1 && rd[3:0] == 4'd4, "STATUS reads lock and LOCKED");

    // one sign for a whole window: no reversal, so lock falls at its end, no search
    for (k = 0; k < 70 && lock; k++) step(1'b1);
    check(lock == 0 && dut.state == 4'd3, "lock falls at a failing window, back to TRACK");
    dither_until_lock(200);
    check(lock == 1, "lock again");

    // one fb edge missing is a count error: the window fails, but it is not LOST
    fb_stop = 1'b1;
    step(1'b0);
    fb_stop = 1'b0;
    for (k = 0; k < 40; k++) begin
      step(k[0]);
      check(dut.state != 4'd5, "one missing fb edge is not LOST");
    end
    check(lock == 0, "a count error fails the window");

    // two missing edges are LOST, which searches with pen low
    fb_stop = 1'b1;
    for (k = 0; k < 6 && dut.state != 4'd5; k++) step(k[0]);
    fb_stop = 1'b0;
    check(dut.state == 4'd5 && lock == 0, "two missing fb edges are LOST");
    @(posedge clk); #1;
    check(dut.state == 4'd2, "LOST searches");
    @(negedge clk); #1;
    check(pen == 0, "pen low in SEARCH");

    // a ratio write clears lock and searches
    track_from(5'd14, 11'd1000);
    dither_until_lock(200);
    check(lock == 1, "locked before the ratio write");
    write_reg(2'd0, 16'h0001);
    check(lock == 0 && dut.state == 4'd2 && dut.band_kept == 0, "a new ratio clears lock and searches");

    // the same ratio written again changes nothing
    track_from(5'd14, 11'd1000);
    dither_until_lock(200);
    write_reg(2'd0, 16'h0002);
    check(lock == 1 && dut.state == 4'd4, "the same ratio keeps lock");
    finish("tb_lock");
  end
endmodule
