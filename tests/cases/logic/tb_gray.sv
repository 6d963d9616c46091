`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_gray.sv: the fb Gray count, its resync on ref's fall and its difference
// ---------------------------------------------------------------------------
module tb_gray;
  logic       fb = 1'b0, clk_fall = 1'b0, rst_n = 1'b1;
  logic [2:0] delta;
  logic       delta_valid;
  logic [2:0] gray_before, moved;
  integer     errors = 0, k, n;
  integer     edges [0:11];

  txpll_fbcount dut (.fb, .clk_fall, .rst_n, .delta, .delta_valid);

  // clk_fall rises at 10, 30, 50 ... (ref's fall)
  always #10 clk_fall = ~clk_fall;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  initial begin
    edges[0] = 1; edges[1] = 1; edges[2] = 2; edges[3] = 0; edges[4] = 1; edges[5] = 3;
    edges[6] = 7; edges[7] = 1; edges[8] = 0; edges[9] = 0; edges[10] = 1; edges[11] = 1;
    #0.5 rst_n = 1'b0;
    #1;
    check(delta == 3'd0 && delta_valid == 1'b0, "reset: no difference, not valid");
    #20 rst_n = 1'b1;

    // in each cycle between two falls, edges[k] fb pulses, each keeping one bit moving
    @(posedge clk_fall);
    for (k = 0; k < 12; k++) begin
      #1;
      for (n = 0; n < edges[k]; n++) begin
        gray_before = dut.gray;
        fb = 1'b1; #1;
        moved = dut.gray ^ gray_before;
        check(moved != 3'd0 && (moved & (moved - 3'd1)) == 3'd0, "one Gray bit moves an fb edge");
        fb = 1'b0; #1;
      end
      @(posedge clk_fall);
    end
    #60 $finish;
  end

  // the cycle's count shows after two more falls
  integer cycle = -1;
  always @(posedge clk_fall) begin
    #0.1;
    cycle++;
    if (cycle >= 3 && cycle - 3 < 12) begin
      check(delta_valid, "valid from the third fall after reset");
      check(delta == edges[cycle - 3][2:0],
            $sformatf("cycle %0d: %0d edges counted as %0d", cycle - 3, edges[cycle - 3], delta));
    end
  end

  final begin
    if (errors == 0) $display("PASS tb_gray");
    else $display("FAIL tb_gray: %0d errors", errors);
  end
endmodule
