`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_writes.sv: register writes at random edges, the states' outputs checked each cycle
// ---------------------------------------------------------------------------
module tb_writes;
`include "tb_common.svh"

  integer k, seed, gap;
  logic [15:0] data;
  logic [1:0]  addr;
  integer      visits [0:15];

  // bands as in tb_search, the target at band 14.3 for N = 12
  function automatic real f_ring_ghz(input integer b, input integer c);
    return 0.6 / (1.0375 ** 14.3) / (1.0 + 0.117 * 1024.0 / 2047.0)
           * (1.0375 ** b) * (1.0 + 0.117 * c / 2047.0);
  endfunction

  always @(band, code, en, dut.ratio)
    if (en) fb_period_ns = (10.0 + dut.ratio) / f_ring_ghz(band, code);

  // every cycle, just before the fall: outputs against the state
  always @(posedge clk) if (rst_n) begin
    #5;
    visits[dut.state]++;
    check(outputs_known(), "outputs known");
    check(dut.state <= 4'd8, "state code in range");
    check(en == !(dut.state == 4'd0 || dut.state == 4'd1 || dut.state == 4'd6
                  || dut.state == 4'd7), $sformatf("en %b in state %0d", en, dut.state));
    check(dut.pen_arm == (dut.state == 4'd3 || dut.state == 4'd4),
          $sformatf("pen armed %b in state %0d", dut.pen_arm, dut.state));
    check(!lock || dut.state == 4'd4, "lock only in LOCKED");
    check(en || (band == 5'd0 && code == 11'd0), "DAC inputs zero with en low");
  end

  initial begin
    for (k = 0; k < 16; k++) visits[k] = 0;
    seed = 7;
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;

    // random writes, from a few cycles to a whole search apart
    for (k = 0; k < 400; k++) begin
      gap = $urandom(seed) % 4 == 0 ? 900 : $urandom % 60;
      repeat (gap) begin
        step($urandom % 2);
      end
      addr = $urandom % 3;
      case (addr)
        2'd0: data = {12'd0, 1'($urandom % 4 == 0), 1'($urandom % 3 == 0), 2'($urandom % 3)};
        2'd1: data = 16'($urandom % 32);
        default: data = 16'($urandom % 2048);
      endcase
      write_reg(addr, data);
    end
    check(visits[6] == 0, "no search fails with every target inside the bands");
    check(visits[2] > 0 && visits[3] > 0 && visits[4] > 0 && visits[7] > 0 && visits[8] > 0,
          "SEARCH, TRACK, LOCKED, STANDBY and WAKE all visited");
    $display("cycles in RESET..WAKE: %0d %0d %0d %0d %0d %0d %0d %0d %0d", visits[0], visits[1],
             visits[2], visits[3], visits[4], visits[5], visits[6], visits[7], visits[8]);
    finish("tb_writes");
  end
endmodule
