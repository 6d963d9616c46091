`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_unknown.sv: outputs known after reset with unknown inputs before it
// ---------------------------------------------------------------------------
module tb_unknown;
`include "tb_common.svh"

  integer k;

  task automatic all_known(input string what);
    check(outputs_known(), what);
  endtask

  initial begin
    // every input but the clock unknown until reset, sign unknown until a valid decision
    cfg_we = 1'bx; cfg_addr = 2'bxx; cfg_wdata = 16'hxxxx;
    sign = 1'bx; valid = 1'bx; fb = 1'bx;
    #30 rst_n = 1'b0;
    #1 all_known("outputs in reset");
    #20;
    cfg_we = 1'b0; cfg_addr = 2'd3; cfg_wdata = 16'd0; valid = 1'b0; fb = 1'b0;
    #20 rst_n = 1'b1;
    for (k = 0; k < 8268; k++) begin
      @(posedge clk); #1;
      all_known("outputs in BIAS_WAIT and SEARCH");
    end
    check(dut.state == 4'd2, "searching");

    // standby (presets are dropped in SEARCH), preset and restart into tracking: sign
    // still unknown, no decision yet
    write_reg(2'd0, 16'h0006);
    write_reg(2'd1, 16'd14);
    write_reg(2'd2, 16'd1000);
    start(2'd2);
    for (k = 0; k < 20; k++) begin
      @(posedge clk); #1;
      all_known("outputs in tracking before the first decision");
    end
    check(code == 11'd1000, "no code step without a decision");

    // the first decision
    @(negedge clk);
    valid = 1'b1; sign = 1'b0;
    for (k = 0; k < 20; k++) begin
      step(k[0]);
      all_known("outputs after the first decision");
    end
    finish("tb_unknown");
  end
endmodule
