// ---------------------------------------------------------------------------
// tb_common.svh: clock, reset and register tasks for the logic cases
// ---------------------------------------------------------------------------

  // DUT ports and stimulus
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;  // falls at 0.5 ns: a real edge for the asynchronous reset
  logic        fb = 1'b0;
  logic        sign = 1'b0;
  logic        valid = 1'b1;
  logic        cfg_we = 1'b0;
  logic [1:0]  cfg_addr = 2'd0;
  logic [15:0] cfg_wdata = 16'd0;
  logic [15:0] cfg_rdata;
  logic        en, pen, div_rst, r0, r1, lock, search_fail;
  logic [4:0]  band;
  logic [10:0] code;
  integer      errors = 0;

  always #10 clk = ~clk;  // 50 MHz

  txpll_logic dut (.*);

  // The divider: its first fb edge DIV_LEAD (5.5) ring cycles at 600 MHz after div_rst
  // falls, then one every fb_period_ns while en is high and div_rst low. A case may set
  // fb_period_ns from band and code, or stop fb with fb_stop.
  real fb_period_ns = 20.0;
  real fb_lead_ns   = 9.17;
  bit  fb_stop      = 1'b0;

  initial forever begin
    wait (en === 1'b1 && div_rst === 1'b0);
    #(fb_lead_ns);
    while (en === 1'b1 && div_rst === 1'b0) begin
      if (!fb_stop) fb = 1'b1;
      #(fb_period_ns / 2.0);
      fb = 1'b0;
      #(fb_period_ns / 2.0);
    end
  end

  // Any x or z bit makes the XOR reduction x. ($isunknown of a concatenation
  // returned 1 for all-known bits in Icarus 13, so it is not used.)
  function automatic bit known(input logic [63:0] v);
    return (^v) !== 1'bx;
  endfunction

  function automatic bit outputs_known();
    return known({cfg_rdata, en, pen, div_rst, r0, r1, band, code, lock, search_fail});
  endfunction

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // Inputs change on the falling edge, as the retiming flop's resync does.
  task automatic write_reg(input logic [1:0] addr, input logic [15:0] data);
    @(negedge clk);
    cfg_we = 1'b1; cfg_addr = addr; cfg_wdata = data;
    @(negedge clk);
    cfg_we = 1'b0; cfg_wdata = 16'd0;
  endtask

  task automatic read_reg(input logic [1:0] addr, output logic [15:0] data);
    @(negedge clk);
    cfg_addr = addr;
    #1 data = cfg_rdata;
  endtask

  // Write CTRL with restart; returns after the edge that takes it (edge k). With a
  // kept band the logic wakes into TRACK, without one it searches.
  task automatic start(input logic [1:0] ratio);
    @(negedge clk);
    cfg_we = 1'b1; cfg_addr = 2'd0; cfg_wdata = {12'd0, 1'b1, 1'b0, ratio};
    @(posedge clk); #1;
    cfg_we = 1'b0; cfg_wdata = 16'd0;
  endtask

  // Set the sign before the next rising edge and wait until just after it.
  task automatic step(input logic s);
    @(negedge clk);
    sign = s;
    @(posedge clk); #1;
  endtask

  // Reset, then preset band and code and restart into tracking; returns after edge k+7,
  // the last frozen edge.
  task automatic track_from(input logic [4:0] b, input logic [10:0] c);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    write_reg(2'd1, {11'd0, b});
    write_reg(2'd2, {5'd0, c});
    start(2'd2);
    repeat (7) begin @(posedge clk); #1; end
  endtask

  task automatic finish(input string name);
    if (errors == 0) $display("PASS %s", name);
    else $display("FAIL %s: %0d errors", name, errors);
    $finish;
  endtask
