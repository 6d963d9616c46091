`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_restart.sv: the lock count's restarts before the flag
// ---------------------------------------------------------------------------
module tb_restart;
`include "tb_common.svh"

  integer k, first_lock, failed_at, written_at, flag_at, fell_at;

  // the edges from the first check edge (k = 0) on
  task automatic dither_until_lock(input integer from, input integer limit);
    first_lock = -1;
    for (k = from; k < limit && first_lock < 0; k++) begin
      step(k[0]);
      if (lock) first_lock = k;
    end
  endtask

  // one cycle without its fb edge; returns the edge that reads the count error
  task automatic drop_fb_edge(input integer from);
    failed_at = -1;
    fb_stop = 1'b1;
    step(from[0]);
    fb_stop = 1'b0;
    for (k = from + 1; k < from + 6 && failed_at < 0; k++) begin
      step(k[0]);
      if (dut.u_lockdet.error_now) failed_at = k;
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;

    // ---------------------------------------------------------------- from tracking's entry

    // The first check edge steps the code 16 LSB down and the next reads that step: it fails,
    // and the gear's descent keeps the code within 4 LSB from then on, so the flag rises on
    // the 32nd edge after it. Windows fixed from entry would have ended at k = 31 and 63.
    track_from(5'd14, 11'd1000);
    dither_until_lock(0, 200);
    check(first_lock == 33, $sformatf("flag at edge %0d from entry, not 33", first_lock));
    check(dut.state == 4'd4, "LOCKED with the flag");

    // ---------------------------------------------------------------- a count error

    track_from(5'd14, 11'd1000);
    dither_until_lock(0, 20);
    check(first_lock < 0 && dut.u_lockdet.count > 5'd10, "counting before the fb edge is dropped");
    drop_fb_edge(20);
    check(failed_at > 0, "the dropped fb edge is read as a count error");
    check(dut.state == 4'd3, "one dropped fb edge is not LOST");
    dither_until_lock(k, 200);
    check(first_lock == failed_at + 32,
          $sformatf("flag at edge %0d after a count error at %0d, not 32 edges on",
                    first_lock, failed_at));

    // ---------------------------------------------------------------- a code on a rail

    // Band 0 at code 0: edges 0 and 1 read the rail and fail, the code leaves it on edge 1.
    track_from(5'd0, 11'd0);
    dither_until_lock(0, 200);
    check(band == 5'd0, "band 0 kept");
    check(first_lock == 33, $sformatf("flag at edge %0d after the rail, not 33", first_lock));

    // ---------------------------------------------------------------- the code's span

    // CODE written while counting: the edge after the write reads the jump and fails.
    track_from(5'd14, 11'd1000);
    dither_until_lock(0, 20);
    @(negedge clk);
    sign = 1'b0;
    cfg_we = 1'b1; cfg_addr = 2'd2; cfg_wdata = 16'd1020;
    @(posedge clk); #1;
    cfg_we = 1'b0; cfg_addr = 2'd0; cfg_wdata = 16'd0;
    written_at = 20;
    check(dut.code_int == 11'd1020, "CODE written while tracking");
    dither_until_lock(21, 200);
    check(first_lock == written_at + 33,
          $sformatf("flag at edge %0d after the code written on %0d, not 33 edges on",
                    first_lock, written_at));

    // ---------------------------------------------------------------- reversals

    // After a count error, one sign for 40 cycles: the count's 32nd edge has no reversal and
    // fails, the count starts again after it and the flag rises 64 edges after the error.
    track_from(5'd14, 11'd1000);
    dither_until_lock(0, 12);
    drop_fb_edge(12);
    check(failed_at > 0, "the dropped fb edge is read as a count error");
    for (k = k; k < failed_at + 41; k++) begin
      step(1'b1);
      check(!lock, $sformatf("no flag without reversals (edge %0d)", k));
    end
    dither_until_lock(k, 200);
    check(first_lock == failed_at + 64,
          $sformatf("flag at edge %0d, not 64 edges after the count error at %0d",
                    first_lock, failed_at));

    // ---------------------------------------------------------------- windows after the flag

    // From the flag on, windows of 32 edges run on from it: a count error 5 edges after it
    // fails that window, and lock falls at its end, edge first_lock + 32, not LOST.
    flag_at = first_lock;
    for (k = k; k < flag_at + 6; k++) step(k[0]);
    drop_fb_edge(k);
    check(failed_at > 0 && lock, "a count error after the flag, lock held");
    fell_at = -1;
    for (k = k; k < flag_at + 40 && fell_at < 0; k++) begin
      step(k[0]);
      if (!lock) fell_at = k;
    end
    check(fell_at == flag_at + 32,
          $sformatf("lock fell at edge %0d, not at the window's end %0d", fell_at, flag_at + 32));
    check(dut.state == 4'd3, "back to TRACK at the failing window");
    dither_until_lock(k, 200);
    check(first_lock == fell_at + 32, $sformatf("flag again at edge %0d, 32 edges after %0d",
                                                first_lock, fell_at));
    finish("tb_restart");
  end
endmodule
