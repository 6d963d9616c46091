`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tests/cases/transistor/tb_deposit.sv: drives the wrapper for six edges
// ---------------------------------------------------------------------------
// A second root beside txpll_logic_bench, which takes its parameters from -P.
module tb_deposit #(parameter bit SIGN = 1'b1);
  initial begin
    force txpll_logic_bench.rst_n     = 1'b1;
    force txpll_logic_bench.sign      = SIGN;
    force txpll_logic_bench.valid     = 1'b1;
    force txpll_logic_bench.cfg_we    = 1'b0;
    force txpll_logic_bench.cfg_addr  = 2'd0;
    force txpll_logic_bench.cfg_wdata = 16'd0;
    force txpll_logic_bench.clk       = 1'b0;
    force txpll_logic_bench.fb        = 1'b0;
    #0.1 $display("start en=%b pen=%b div_rst=%b band=%0d code=%0d",
                  txpll_logic_bench.en, txpll_logic_bench.pen, txpll_logic_bench.div_rst,
                  txpll_logic_bench.band, txpll_logic_bench.code);
    // one fb edge a cycle, 200 ps after ref's rise, as in lock
    repeat (6) begin
      #10   force txpll_logic_bench.clk = 1'b1;
      #0.2  force txpll_logic_bench.fb  = 1'b1;
      #9.8  force txpll_logic_bench.clk = 1'b0;
            force txpll_logic_bench.fb  = 1'b0;
    end
    #1 $finish;
  end
endmodule
