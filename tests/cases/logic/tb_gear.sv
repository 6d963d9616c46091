`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_gear.sv: gear from entering tracking down to its floor
// ---------------------------------------------------------------------------
module tb_gear;
`include "tb_common.svh"
  integer acc_prev, acc_now, k;
  // 3 late, then alternating, steps in LSB:
  //   16 16 16 | 8 4 2 1 | 1/2 1/4 1/8 | 1/8 1/8 1/8 1/8
  function automatic integer exp_step(input integer i);
    integer steps [0:13];
    steps[0] = 128; steps[1] = 128; steps[2] = 128; steps[3] = 64;  steps[4] = 32;
    steps[5] = 16;  steps[6] = 8;   steps[7] = 4;   steps[8] = 2;   steps[9] = 1;
    steps[10] = 1;  steps[11] = 1;  steps[12] = 1;  steps[13] = 1;
    return steps[i];
  endfunction

  function automatic logic exp_sign(input integer i);
    return (i < 3) ? 1'b1 : ~i[0];
  endfunction

  initial begin
    #0.5 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    write_reg(2'd1, 16'd12);
    write_reg(2'd2, 16'd1000);
    start(2'd2);                                   // k
    repeat (3) begin @(posedge clk); #1; end       // k+1..k+3: tracking
    check(pen == 0, "pen still low on k+3");
    check(dut.u_integ.gear == 4'd7, "gear 16 LSB on entering tracking");
    // frozen cycles k+4..k+7 with the sign toggling every cycle
    for (k = 0; k < 4; k++) begin
      step(k[0]);
      check(code == 11'd1000, "code frozen");
      check(dut.u_integ.gear == 4'd7, "gear not halved while frozen");
    end
    acc_prev = dut.u_integ.acc;
    check(acc_prev == 8000, "accumulator at the preset");
    for (k = 0; k < 14; k++) begin
      step(exp_sign(k));
      acc_now = dut.u_integ.acc;
      if (exp_sign(k)) check(acc_now - acc_prev == exp_step(k), $sformatf("step %0d up by %0d/8", k, exp_step(k)));
      else             check(acc_prev - acc_now == exp_step(k), $sformatf("step %0d down by %0d/8", k, exp_step(k)));
      if (exp_step(k) >= 8)
        check(code == acc_now / 8, $sformatf("code follows whole-LSB step %0d", k));
      else
        check(code == acc_now / 8 || code == acc_now / 8 + 1, $sformatf("code dithers at step %0d", k));
      acc_prev = acc_now;
    end
    check(dut.u_integ.gear == 4'd0, "gear at its 1/8 LSB floor");
    // a long run of reversals keeps the floor
    for (k = 0; k < 8; k++) step(k[0]);
    check(dut.u_integ.gear == 4'd0, "gear stays at 1/8 LSB");
    finish("tb_gear");
  end
endmodule
