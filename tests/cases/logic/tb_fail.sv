`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_fail.sv: a target beyond the end bands ends in FAIL with search_fail held
// ---------------------------------------------------------------------------
module tb_fail;
`include "tb_common.svh"

  // bands as in tb_search; scale moves every band together
  real    scale;
  integer k;
  logic [15:0] rd;

  function automatic real f_ring_ghz(input integer b, input integer c);
    return scale * (1.0375 ** b) * (1.0 + 0.117 * c / 2047.0);
  endfunction

  always @(band, code, en)
    if (en) fb_period_ns = (10.0 + dut.ratio) / f_ring_ghz(band, code);

  task automatic wait_search_end();
    k = 0;
    while (dut.state == 4'd2 && k < 2000) begin
      check(search_fail == 0, "search_fail low while searching");
      @(posedge clk); #1;
      k++;
    end
  endtask

  task automatic expect_fail(input string what);
    check(dut.state == 4'd6, {what, ": FAIL"});
    check(search_fail == 1 && en == 0, {what, ": search_fail high, en low"});
    read_reg(2'd3, rd);
    check(rd[4] == 1 && rd[3:0] == 4'd6, {what, ": STATUS reads FAIL and search_fail"});
    repeat (100) begin @(posedge clk); #1; end
    check(search_fail == 1 && dut.state == 4'd6, {what, ": search_fail held"});
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;

    // band 31 at mid code 6% short of 600 MHz (beyond the code's 3.9% at ss_hot)
    scale = 0.94 * 0.6 / (1.0375 ** 31) / (1.0 + 0.117 * 1024.0 / 2047.0);
    check(f_ring_ghz(31, 1024) <= 0.95 * 0.6, "the case lies at least 5% above the top band");
    wait (dut.state == 4'd2);
    @(posedge clk); #1;
    wait_search_end();
    check(band == 5'd0, "band outputs zero in FAIL");
    read_reg(2'd1, rd);
    check(rd[4:0] == 5'd31, "the search ended at the top band");
    expect_fail("above the top band");

    // a restart without a kept band clears the flag and searches again
    start(2'd2);
    check(search_fail == 0 && dut.state == 4'd2, "restart clears search_fail and searches");
    wait_search_end();
    expect_fail("again above the top band");

    // band 0 at mid code 6% over 500 MHz, and the new ratio 0 clears the flag
    scale = 1.06 * 0.5 / (1.0 + 0.117 * 1024.0 / 2047.0);
    check(f_ring_ghz(0, 1024) >= 1.05 * 0.5, "the case lies at least 5% below the bottom band");
    write_reg(2'd0, 16'd0);
    check(search_fail == 0 && dut.state == 4'd2, "a new ratio clears search_fail and searches");
    wait_search_end();
    read_reg(2'd1, rd);
    check(rd[4:0] == 5'd0, "the search ended at the bottom band");
    expect_fail("below the bottom band");

    // 3% beyond band 31 is within the code's reach: no failure
    scale = 0.97 * 0.5 / (1.0375 ** 31) / (1.0 + 0.117 * 1024.0 / 2047.0);
    start(2'd0);
    wait_search_end();
    check(dut.state == 4'd8 && search_fail == 0, "3% beyond the top band is not a failure");
    finish("tb_fail");
  end
endmodule
