`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_search.sv: band search from reset, open loop, nearest band wins
// ---------------------------------------------------------------------------
module tb_search;
`include "tb_common.svh"

  // A ring whose bands step 3.75% and whose code spans 11.7% of a band's low end, as
  // the tune bench's table at tt; band_at_target places the target between bands.
  real    band_at_target;
  integer k, best, cycles;
  logic [15:0] rd;

  function automatic real f_ring_ghz(input integer b, input integer c);
    return 0.6 / (1.0375 ** band_at_target) / (1.0 + 0.117 * 1024.0 / 2047.0)
           * (1.0375 ** b) * (1.0 + 0.117 * c / 2047.0);
  endfunction

  always @(band, code, en)
    if (en) fb_period_ns = 12.0 / f_ring_ghz(band, code);

  function automatic integer nearest();
    real e, e_best;
    e_best = 1.0e9;
    nearest = 0;
    for (int b = 0; b < 32; b++) begin
      e = f_ring_ghz(b, 1024) / 0.6 - 1.0;
      if (e < 0.0) e = -e;
      if (e < e_best) begin
        e_best = e;
        nearest = b;
      end
    end
  endfunction

  task automatic search_case(input real target);
    band_at_target = target;
    best = nearest();
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    @(posedge clk); #1;
    check(dut.state == 4'd1 && en == 0, "BIAS_WAIT after reset with en low");
    cycles = 0;
    while (dut.state == 4'd1) begin
      @(posedge clk); #1;
      cycles++;
      if (dut.state == 4'd1) check(en == 0, "en low while the bias settles");
    end
    check(cycles == 8192, $sformatf("BIAS_WAIT lasted %0d cycles, not 8192", cycles));
    check(dut.state == 4'd2 && en == 1, "SEARCH with en high");
    check(dut.band_kept == 0, "no band kept entering SEARCH");
    cycles = 0;
    while (dut.state == 4'd2 && cycles < 2000) begin
      check(pen == 0, "pen low in SEARCH");
      check(code == 11'd1024, "code at mid in SEARCH");
      @(posedge clk); #1;
      cycles++;
    end
    check(dut.state == 4'd8, "SEARCH ends in WAKE");
    check(search_fail == 0, "no search_fail on a band in range");
    check(band == best[4:0], $sformatf("target at %0.2f: band %0d chosen, nearest %0d",
                                       target, band, best));
    @(negedge clk); #1;
    check(div_rst == 1 && pen == 0, "divider reset again on leaving SEARCH");
    repeat (3) begin @(posedge clk); #1; end
    check(dut.state == 4'd3, "TRACK after the wake sequence");
    @(negedge clk); #1;
    check(pen == 1, "pen on the fall after TRACK's entry");
    read_reg(2'd1, rd);
    check(rd[4:0] == best[4:0], "BAND reads the band found");
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    search_case(14.3);   // two bands below mid
    search_case(20.7);   // four above
    search_case(3.45);
    search_case(30.6);
    finish("tb_search");
  end
endmodule
