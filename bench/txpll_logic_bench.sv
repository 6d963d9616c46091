`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// bench/txpll_logic_bench.sv: txpll_logic with state deposit and dump
// ---------------------------------------------------------------------------
module txpll_logic_bench #(
  parameter bit          DEPOSIT   = 1'b0,
  parameter logic [1:0]  RATIO     = 2'd2,
  parameter logic [4:0]  BAND      = 5'd16,
  parameter logic [13:0] ACC       = 14'd8192,
  parameter logic [3:0]  GEAR      = 4'd0,
  parameter logic [2:0]  ERR       = 3'd0,
  parameter logic [10:0] CODE      = 11'd1024,
  parameter bit          LAST      = 1'b0,
  parameter bit          HAVE_LAST = 1'b0,
  parameter bit          PEN       = 1'b1,
  parameter              DUMP_FILE = ""
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        sign,
  input  logic        valid,
  input  logic        cfg_we,
  input  logic [1:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] cfg_rdata,
  output logic        en,
  output logic        pen,
  output logic        div_rst,
  output logic        r0,
  output logic        r1,
  output logic [4:0]  band,
  output logic [10:0] code,
  output logic        lock,
  output logic        search_fail
);
  localparam logic [3:0] ST_TRACK = 4'd3;

  integer fd;
  logic   rst_local = 1'b1;

  // A deposited run takes its reset from here, not from rst_n.
  txpll_logic u_logic (
    .clk         (clk),
    .rst_n       (DEPOSIT ? rst_local : rst_n),
    .fb          (fb),
    .sign        (sign),
    .valid       (valid),
    .cfg_we      (cfg_we),
    .cfg_addr    (cfg_addr),
    .cfg_wdata   (cfg_wdata),
    .cfg_rdata   (cfg_rdata),
    .en          (en),
    .pen         (pen),
    .div_rst     (div_rst),
    .r0          (r0),
    .r1          (r1),
    .band        (band),
    .code        (code),
    .lock        (lock),
    .search_fail (search_fail)
  );

  // ---- deposit ----
  // A reset at time 0 clears every register (window counters, fb count, search), then
  // each register of the state is forced and released at once, so it keeps the value
  // until its next clock edge: TRACK with the freeze over and the band kept.
  initial if (DEPOSIT) begin
    rst_local = 1'b0;
    #0.001 rst_local = 1'b1;
    #0.001;
    force u_logic.state              = ST_TRACK;
    force u_logic.frz                = 3'd0;
    force u_logic.wcnt               = 2'd0;
    force u_logic.en                 = 1'b1;
    force u_logic.div_hold           = 1'b0;
    force u_logic.div_rst            = 1'b0;
    force u_logic.pen_arm            = PEN;
    force u_logic.pen                = PEN;
    force u_logic.ratio              = RATIO;
    force u_logic.standby            = 1'b0;
    force u_logic.band_q             = BAND;
    force u_logic.band_kept          = 1'b1;
    force u_logic.lock               = 1'b0;
    force u_logic.search_fail        = 1'b0;
    force u_logic.u_integ.acc        = ACC;
    force u_logic.u_integ.gear       = GEAR;
    force u_logic.u_integ.last       = LAST;
    force u_logic.u_integ.have_last  = HAVE_LAST;
    force u_logic.u_integ.u_sdm.err  = ERR;
    force u_logic.u_integ.u_sdm.code = CODE;
    #0;
    release u_logic.state;
    release u_logic.frz;
    release u_logic.wcnt;
    release u_logic.en;
    release u_logic.div_hold;
    release u_logic.div_rst;
    release u_logic.pen_arm;
    release u_logic.pen;
    release u_logic.ratio;
    release u_logic.standby;
    release u_logic.band_q;
    release u_logic.band_kept;
    release u_logic.lock;
    release u_logic.search_fail;
    release u_logic.u_integ.acc;
    release u_logic.u_integ.gear;
    release u_logic.u_integ.last;
    release u_logic.u_integ.have_last;
    release u_logic.u_integ.u_sdm.err;
    release u_logic.u_integ.u_sdm.code;
  end

  // ---- dump ----
  // The line for a rising edge is written on the falling edge that follows, when
  // every register the edge loaded has settled, and flushed at once because
  // ngspice may end the run without closing the file.
  real  t_edge;
  logic sign_edge, valid_edge;

  initial if (DUMP_FILE != "") begin
    fd = $fopen(DUMP_FILE, "w");
    $fdisplay(fd, "time_ns state frz gear acc err code last have_last band ratio en pen div_rst sign valid");
    $fflush(fd);
  end

  always @(posedge clk) begin
    t_edge     = $realtime;
    sign_edge  = sign;
    valid_edge = valid;
  end

  always @(negedge clk) if (DUMP_FILE != "" && t_edge > 0.0) begin
    $fdisplay(fd, "%0.4f %0d %0d %0d %0d %0d %0d %b %b %0d %0d %b %b %b %b %b",
              t_edge, u_logic.state, u_logic.frz, u_logic.u_integ.gear,
              u_logic.u_integ.acc, u_logic.u_integ.u_sdm.err, u_logic.u_integ.u_sdm.code,
              u_logic.u_integ.last, u_logic.u_integ.have_last, u_logic.band_q,
              u_logic.ratio, u_logic.en, u_logic.pen, u_logic.div_rst, sign_edge, valid_edge);
    $fflush(fd);
  end
endmodule
