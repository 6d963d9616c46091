`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_standby.sv: standby levels, stopped clocks, wake order and a ratio written in standby
// ---------------------------------------------------------------------------
module tb_standby;
`include "tb_common.svh"

  integer n_core, n_fall, n_reg, k;
  bit     counting = 1'b0;
  logic [15:0] rd;

  always @(posedge dut.clk_core) if (counting) n_core++;
  always @(posedge dut.clk_fall) if (counting) n_fall++;
  always @(posedge dut.clk_reg)  if (counting) n_reg++;

  // bands as in tb_search, the target at band 14.3 for ratio 2
  function automatic real f_ring_ghz(input integer b, input integer c);
    return 0.6 / (1.0375 ** 14.3) / (1.0 + 0.117 * 1024.0 / 2047.0)
           * (1.0375 ** b) * (1.0 + 0.117 * c / 2047.0);
  endfunction

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    track_from(5'd14, 11'd1000);
    for (k = 0; k < 20; k++) step(k[0]);

    // standby: CTRL[2] = 1, ratio unchanged
    write_reg(2'd0, 16'h0006);
    #1;
    check(dut.state == 4'd7, "STANDBY");
    check(en == 0 && pen == 0 && div_rst == 1 && lock == 0, "standby levels");
    check(band == 5'd0 && code == 11'd0, "DAC inputs at zero in standby");

    // only the gate latches see ref while nothing is written
    repeat (2) @(posedge clk);
    n_core = 0; n_fall = 0; n_reg = 0;
    counting = 1'b1;
    repeat (50) @(posedge clk);
    counting = 1'b0;
    check(n_core == 0 && n_fall == 0 && n_reg == 0,
          $sformatf("gated clocks stopped in standby (%0d %0d %0d edges)", n_core, n_fall, n_reg));
    read_reg(2'd1, rd); check(rd[4:0] == 5'd14, "band kept through standby");
    read_reg(2'd2, rd); check(rd[10:0] == dut.code_int && rd[10:0] > 11'd950 && rd[10:0] < 11'd1050,
                              "code kept through standby");
    read_reg(2'd3, rd); check(rd[3:0] == 4'd7, "STATUS reads STANDBY");

    // wake: CTRL[2] back to 0; en on edge k, div_rst low on the fall after k+2,
    // pen on the fall after k+3, frozen to k+7
    @(negedge clk);
    cfg_we = 1'b1; cfg_addr = 2'd0; cfg_wdata = 16'h0002;
    @(posedge clk); #1;
    cfg_we = 1'b0; cfg_wdata = 16'd0;
    check(dut.state == 4'd8 && en == 1 && band == 5'd14, "edge k: WAKE, en high, kept band");
    @(posedge clk); #1;
    @(posedge clk); #1;
    check(div_rst == 1 && pen == 0, "edge k+2: divider still in reset");
    @(negedge clk); #1;
    check(div_rst == 0 && pen == 0, "fall k+2.5: divider released");
    @(posedge clk); #1;
    check(dut.state == 4'd3 && pen == 0 && dut.u_integ.gear == 4'd7, "edge k+3: TRACK at G_TOP");
    @(negedge clk); #1;
    check(pen == 1, "fall k+3.5: pen high");

    // V4: a new ratio written in standby keeps en low and searches after the wake
    for (k = 0; k < 10; k++) step(k[0]);
    write_reg(2'd0, 16'h0004);               // standby, ratio 0
    check(dut.state == 4'd7 && en == 0 && r0 == 0 && r1 == 0, "standby with ratio 0");
    check(dut.band_kept == 0, "band and code stale after the ratio write");
    repeat (1000) begin
      @(posedge clk); #1;
      check(en == 0 && search_fail == 0 && dut.state == 4'd7, "en low and no search in standby");
    end
    write_reg(2'd0, 16'h0000);               // wake at ratio 0
    check(dut.state == 4'd2 && en == 1 && pen == 0, "the wake searches");

    // the search at N = 10 ends on the band whose mid-code ring is nearest 500 MHz
    fb_period_ns = 10.0 / f_ring_ghz(16, 1024);
    k = 0;
    while (dut.state == 4'd2 && k < 2000) begin
      fb_period_ns = 10.0 / f_ring_ghz(band, code);
      @(posedge clk); #1;
      k++;
    end
    check(dut.state == 4'd8 && search_fail == 0, "the search at the new ratio ends in WAKE");
    check(band == 5'd9, $sformatf("band %0d found for 500 MHz, 9 expected", band));
    finish("tb_standby");
  end
endmodule
