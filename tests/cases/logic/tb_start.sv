`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_start.sv: reset, presets, read-back and the start sequence
// ---------------------------------------------------------------------------
module tb_start;
`include "tb_common.svh"
  logic [15:0] rd;

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5;
    check(outputs_known(),
          "an output is unknown in reset");
    check(en == 0 && pen == 0 && div_rst == 1, "reset levels of en, pen, div_rst");
    #40 rst_n = 1'b1;
    #1;
    check(outputs_known(),
          "an output is unknown after reset");

    write_reg(2'd0, 16'd1);            // ratio 1 first: a new ratio makes the band stale
    write_reg(2'd1, 16'd20);
    write_reg(2'd2, 16'd1000);
    check(band == 5'd0 && code == 11'd0, "DAC inputs held at zero while en is low");
    read_reg(2'd1, rd); check(rd == 16'd20, "BAND read-back");
    read_reg(2'd2, rd); check(rd == 16'd1000, "CODE read-back");
    read_reg(2'd3, rd); check(rd[3:0] == 4'd1, "STATUS state BIAS_WAIT before start");
    check(en == 0 && pen == 0 && div_rst == 1, "nothing starts on preset writes");

    sign = 1'b1;                       // late throughout: any integration shows
    start(2'd1);                       // edge k
    check(en == 1 && div_rst == 1 && pen == 0, "edge k: en high only");
    check(band == 5'd20 && code == 11'd1000, "edge k: preset band and code on the DAC's inputs");
    check(r0 == 1 && r1 == 0, "ratio 1 on r1 r0");
    @(posedge clk); #1;                // k+1
    check(en == 1 && div_rst == 1 && pen == 0, "edge k+1: div_rst still high");
    @(posedge clk); #1;                // k+2
    check(div_rst == 1 && pen == 0, "edge k+2: div_rst still high");
    @(negedge clk); #1;                // k+2.5
    check(div_rst == 0 && pen == 0, "fall k+2.5: div_rst released, pen low");
    @(posedge clk); #1;                // k+3
    check(div_rst == 0 && pen == 0, "edge k+3: pen still low (it rises on the fall)");
    read_reg(2'd3, rd); check(rd[3:0] == 4'd3, "STATUS state TRACK after k+3");
    // read_reg waited for the falling edge after k+3 (k+3.5)
    check(pen == 1, "pen high on the falling edge after k+3");
    repeat (4) begin                   // k+4 .. k+7
      @(posedge clk); #1;
      check(code == 11'd1000, "code frozen for 4 cycles after pen");
    end
    @(posedge clk); #1;                // k+8
    check(code == 11'd1016, "first integration on k+8 at 16 LSB");
    check(en == 1 && pen == 1 && div_rst == 0, "levels held in tracking");
    check(band == 5'd20, "band kept");
    check(lock == 0 && search_fail == 0, "flags low");
    finish("tb_start");
  end
endmodule
