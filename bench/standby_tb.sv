// ---------------------------------------------------------------------------
// standby_tb.sv: the mapped logic into standby, then a window dumped
// ---------------------------------------------------------------------------
`timescale 1ns/1ps
module tb;
  localparam real HALF_NS    = 10.0;
  localparam int  WAIT_MAX   = 16384; // past the bias wait (8192 cycles), which holds a standby write
  localparam int  WINDOW     = 16;
  localparam int  ST_STANDBY = 7;

  logic        ref_clk = 0, rst_n = 0, fb = 0, sign = 0, valid = 0, cfg_we = 0;
  logic [1:0]  cfg_addr = 0;
  logic [15:0] cfg_wdata = 0;
  logic [15:0] cfg_rdata;
  logic        en, pen, div_rst, r0, r1, lock, search_fail;
  logic [4:0]  band;
  logic [10:0] code;
  int          waited;

  txpll_logic_standby dut (.*);

  always #(HALF_NS) ref_clk = ~ref_clk;

  initial begin
    // ---- reset, then the standby write (ratio 2 kept) ----
    repeat (2) @(negedge ref_clk);
    rst_n = 1;
    repeat (8) @(negedge ref_clk);
    cfg_addr  = 2'd0;
    cfg_wdata = 16'h0006;
    cfg_we    = 1;
    @(negedge ref_clk);
    cfg_we    = 0;
    cfg_wdata = 16'h0000;
    cfg_addr  = 2'd3;

    // ---- wait for STANDBY ----
    waited = 0;
    while (cfg_rdata[3:0] !== ST_STANDBY && waited < WAIT_MAX) begin
      @(negedge ref_clk);
      waited++;
    end
    repeat (4) @(negedge ref_clk);
    $display("standby_state = %0d", cfg_rdata[3:0]);
    $display("standby_outputs en=%b pen=%b div_rst=%b r1=%b r0=%b band=%0d code=%0d",
             en, pen, div_rst, r1, r0, band, code);

    // ---- the window, inputs held ----
    $dumpfile("standby.vcd");
    $dumpvars(0, dut);
    repeat (WINDOW) @(negedge ref_clk);
    $dumpflush;
    $display("standby_window_ns = %0d", WINDOW * 2 * HALF_NS);
    $finish;
  end
endmodule
